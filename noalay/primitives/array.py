"""Unit array"""
import re
from fractions import Fraction

from noalay.primitives.rows import Unit, dummy_count, matched_cell, matched_netlist, track_span
from noalay.tech.sky130.devices import check_mos, too_narrow

RESERVED = ("G", "S", "B", "DUM")  # the common ports, the body and the dummy device's name
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


def read_groups(groups):
    """[(name, count)] from a list of [name, count] pairs, or ValueError naming the bad entry."""
    if not isinstance(groups, (list, tuple)) or not groups:
        raise ValueError(f"groups = {groups!r}: a non-empty list of [name, count] pairs")
    table, seen = [], set()
    for entry in groups:
        if not isinstance(entry, (list, tuple)) or len(entry) != 2:
            raise ValueError(f"group {entry!r}: not a [name, count] pair")
        name, count = entry
        if not isinstance(name, str) or not name:
            raise ValueError(f"group {entry!r}: the name must be a non-empty string")
        if not NAME.match(name):
            raise ValueError(f"group {name!r}: a name is a letter then letters, digits or '_'")
        if name.upper() in RESERVED:
            raise ValueError(f"group {name!r}: {', '.join(RESERVED)} are taken by the common ports, body and dummies")
        if name.upper() in seen:
            raise ValueError(f"group {name!r} is listed twice")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"group {name!r}: count = {count!r}, a whole number of units, at least 1")
        seen.add(name.upper())
        table.append((name, count))
    if len(table) < 2:
        raise ValueError(f"one group {table[0][0]!r}: a unit array matches at least two groups")
    return table


def deal(shares):
    """A sequence holding each name shares[name] times, each spread evenly along it.

    Tijdeman's chairman assignment: a name may take step k once it is owed at least 1/(2n - 2)
    of a step, and of those the one whose next step falls due first takes it. Every name then
    stays within 1 - 1/(2n - 2) of its share shares * k / total at every step. Ties go to the
    larger share and then to the name, so the order listed does not matter.
    """
    total = sum(shares.values())
    slack = Fraction(1, 2 * len(shares) - 2) if len(shares) > 1 else Fraction(0)
    given = dict.fromkeys(shares, 0)
    sequence = []
    for k in range(1, total + 1):
        ready = [n for n in shares if Fraction(shares[n] * k, total) - given[n] >= slack]
        name = min(ready, key=lambda n: (Fraction((given[n] + 1 - slack) * total, shares[n]), -shares[n], n))
        given[name] += 1
        sequence.append(name)
    return sequence


def slot_map(groups, rows=1):
    """Group name of every slot, rows bottom first, each group's centroid on the array's middle.

    Slot s (row-major) is paired with slot N - 1 - s, its mirror through the middle, and the pairs
    are dealt to the groups in proportion. A group of odd count takes the middle slot, which only
    an array of odd rows and odd columns has.
    """
    table = read_groups(groups)
    total = sum(count for _, count in table)
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise ValueError(f"rows = {rows!r}: a whole number of rows, at least 1")
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} rows evenly")
    cols = total // rows

    # find the group that takes the middle slot
    # One odd group makes the total odd, so rows and columns are then odd and the middle slot exists.
    odd = [name for name, count in table if count % 2]
    if len(odd) > 1:
        raise ValueError(f"groups {', '.join(odd)} have odd counts: only one group may be odd, and it takes "
                         f"the middle slot of an array of odd rows and odd columns")

    # deal the mirrored pairs, outermost slot first
    slots = [None] * total
    for s, name in enumerate(deal({name: count // 2 for name, count in table if count > 1})):
        slots[s] = slots[total - 1 - s] = name
    if odd:
        slots[total // 2] = odd[0]
    return [slots[i * cols:(i + 1) * cols] for i in range(rows)]


def cell(name, device, w, l, groups, rows=1):
    """An array of equal units in named groups: (Design, SPICE text, summary).

    Ports are the groups' drains (by group name), G and S common to every unit, and B. Every
    unit has two fingers that share its drain.
    """
    table = read_groups(groups)
    layout = slot_map(groups, rows)
    size = check_mos(device, w, l, cell=name)
    span = track_span(len(table))
    if span > size["w_nm"]:
        raise too_narrow(name, size["w_nm"], span, f"the least that holds the met2 drain tracks of {len(table)} groups")
    names = [group for group, _ in table]
    units = {group: Unit(group, "G", name=group) for group in names}
    ports = names + ["G", "S"]
    dsn = matched_cell(name, device, w, l, layout, units, names, ["G"], ports)
    about = (f"unit array of {device} W={w} L={l}, groups {', '.join(f'{g} {c}' for g, c in table)}, "
             f"units of two fingers in {rows} row(s) {' / '.join(' '.join(row) for row in layout)}, "
             f"{dummy_count(size['l_nm'])} dummy gate(s) at each row end")
    netlist = matched_netlist(name, about, ports + ["B"], device, w, l, layout, units)
    return dsn, netlist, about
