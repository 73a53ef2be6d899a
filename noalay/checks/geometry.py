"""Geometry checks of matched primitives and guard rings"""
import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from noalay.checks.spice_netlist import SpiceError, Transistor, read_subckt, transistors
from noalay.tech.sky130.layers import KitError, gds_layer

CHECKS = ("read", "devices", "centroid", "dummies", "well")
RING_CHECKS = ("read", "ring")
METALS = ("li1", "met1", "met2", "met3")

# Dummy rule: enough dummy gates at each row end to hold every active gate DUMMY_REACH of
# diffusion from the end, counted at the rows' own gate pitch, gate length plus GATE_SPACE.
DUMMY_REACH = 6000  # nm
GATE_SPACE = 290    # nm: two contact-to-gate spaces and a contact; also the end to the first gate
WELL_SPREAD = 5     # nm: matched devices' mean distances to the n-well edge agree within one grid step

# lower layer, cut, upper layer
STACK = (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"))


class GdsError(ValueError):
    """A GDS file the check cannot read."""


@dataclass(frozen=True)
class Result:
    cell: str
    name: str
    passed: bool
    figure: float
    text: str

    def line(self):
        return f"geometry {self.cell} {self.name} {'PASS' if self.passed else 'FAIL'} {self.text}"


@dataclass
class Gate:
    x: Fraction
    y: Fraction
    area: int
    net: str
    left: str
    right: str
    row: int
    length: int = 0
    sa: int = 0
    sb: int = 0
    device: str = None

    @property
    def dummy(self):
        return self.net == self.left == self.right


def load(gds_path, cell):
    """The layout and its top cell, which must be the file's only top cell and named cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise GdsError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = [c.name for c in layout.top_cells()]
    if tops != [cell]:
        raise GdsError(f"{path}: top cells {tops or 'none'}, not exactly {cell}")
    top = layout.top_cells()[0]
    top.flatten(True)
    return layout, top


def extract(layout, top):
    """Nets of the cell, and the poly and source/drain layers to probe them on."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def drawn(name):
        return l2n.make_layer(layout.layer(*gds_layer(name)), name)

    poly, diff, tap, licon = drawn("poly"), drawn("diff"), drawn("tap"), drawn("licon1")
    metals = {name: drawn(name) for name in METALS}
    cuts = {cut: drawn(cut) for _, cut, _ in STACK}

    # cut source and drain out of the diffusion
    sd = diff - poly
    l2n.register(sd, "sd")

    # connect front end to li1
    for layer in (poly, sd, tap, licon, *metals.values(), *cuts.values()):
        l2n.connect(layer)
    for layer in (poly, sd, tap):
        l2n.connect(layer, licon)
    l2n.connect(licon, metals["li1"])

    # connect the metal stack
    for lower, cut, upper in STACK:
        l2n.connect(metals[lower], cuts[cut])
        l2n.connect(cuts[cut], metals[upper])

    # attach labels
    for name in METALS:
        for purpose in ("label", "pin"):
            text = l2n.make_text_layer(layout.layer(*gds_layer(name, purpose)), f"{name}_{purpose}")
            l2n.connect(metals[name], text)

    l2n.extract_netlist()
    return l2n, poly, sd


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def net_name(l2n, layer, point):
    net = l2n.probe_net(layer, point)
    return None if net is None else net.expanded_name()


def read_gates(layout, top):
    """Gates (poly AND diff) with their nets and row; rows are merged diff polygons with gates."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(name)))).merged()

    poly = region("poly")
    l2n, poly_layer, sd_layer = extract(layout, top)
    gates, faults = [], []
    for row, diff in enumerate(region("diff").each()):
        ends = diff.bbox()
        for polygon in (poly & db.Region(diff)).merged().each():
            box = polygon.bbox()
            where = f"gate at ({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f}) um"

            # A bent gate has no single left and right diffusion, so only stripes are read.
            if not polygon.is_box():
                faults.append(f"{where} is not a rectangle")
                continue

            # probe the gate net and the diffusion just outside each side
            middle = box.center().y
            net = net_name(l2n, poly_layer, box.center())
            left = net_name(l2n, sd_layer, db.Point(box.left - 1, middle))
            right = net_name(l2n, sd_layer, db.Point(box.right + 1, middle))
            if None in (net, left, right):
                faults.append(f"{where} has no diffusion on a side")
                continue
            gates.append(Gate(Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2),
                              box.area(), net, left, right, row, box.width(), box.left - ends.left,
                              ends.right - box.right))
    return gates, faults


def pitch(gates):
    """Least centre-to-centre x of two neighbouring gates in one row; None without such a pair."""
    steps = []
    for _, members in itertools.groupby(sorted(gates, key=lambda g: (g.row, g.x)), key=lambda g: g.row):
        xs = [g.x for g in members]
        steps += [b - a for a, b in zip(xs, xs[1:])]
    return min(steps) if steps else None


def stem(name):
    """Device name of a SPICE line: the lines of one device's gates are NAME_0, NAME_1, ..."""
    return re.sub(r"_\d+$", "", name)


def merge(lines):
    """One transistor for each device, its count the sum over its lines; unequal lines fail."""
    table = {}
    for t in lines:
        name = stem(t.name)
        first = table.get(name)
        if first is None:
            table[name] = Transistor(name, t.d, t.g, t.s, t.b, t.model, t.w, t.l, t.m)
        elif (first.model, first.w, first.l, first.b, first.terminals) != (t.model, t.w, t.l, t.b, t.terminals):
            raise SpiceError(f"{t.name} is a line of {name} but differs from its first line in terminals, model, "
                             f"W or L")
        else:
            table[name] = Transistor(name, first.d, first.g, first.s, first.b, first.model, first.w, first.l,
                                     first.m + t.m)
    return list(table.values())


def assign(gates, devices):
    """Tie each gate to its SPICE transistor; returns the faults found."""
    faults = []
    owners = {}
    for t in sorted(devices, key=lambda t: t.name):
        if t.terminals in owners and not t.dummy:
            faults.append(f"{owners[t.terminals].name} and {t.name} have the same terminals")
        owners.setdefault(t.terminals, t)
    for g in gates:
        owner = owners.get((g.net, tuple(sorted((g.left, g.right)))))
        if owner is None:
            faults.append(f"a gate on {g.net} between {g.left} and {g.right} matches no transistor")
        else:
            g.device = owner.name
    for t in devices:
        count = sum(g.device == t.name for g in gates)
        if not t.dummy and count != t.m:
            faults.append(f"{t.name} has {count} gates, m={t.m}")
    return faults


def groups(devices):
    """Matched groups: two or more non-dummy transistors of one model, W and L."""
    table = {}
    for t in devices:
        if not t.dummy:
            table.setdefault((t.model, t.w, t.l), []).append(t)
    return [sorted(members, key=lambda t: t.name) for _, members in sorted(table.items()) if len(members) > 1]


def centroids(group, gates):
    """Area-weighted gate centre of each transistor of a group, in database units, or a fault text."""
    centres = {}
    for t in group:
        own = [g for g in gates if g.device == t.name]
        if not own:
            return f"{t.name} has no gate in the GDS"
        area = sum(g.area for g in own)
        centres[t.name] = (sum(g.area * g.x for g in own) / area, sum(g.area * g.y for g in own) / area)
    return centres


def group_offset(group, gates):
    """(squared offset, the two transistor names) of a group, or a fault text."""
    centres = centroids(group, gates)
    if isinstance(centres, str):
        return centres
    worst = (Fraction(-1), ())
    for a, b in itertools.combinations(sorted(centres), 2):
        squared = (centres[a][0] - centres[b][0]) ** 2 + (centres[a][1] - centres[b][1]) ** 2
        worst = max(worst, (squared, (a, b)))
    return worst


def check_centroid(cell, matched, gates, dbu):
    step = pitch(gates)
    if step is None:
        return Result(cell, "centroid", False, math.nan, "no row holds two gates, so there is no pitch")
    limit = float(step) * dbu
    offsets = []
    for group in matched:
        found = group_offset(group, gates)
        if isinstance(found, str):
            return Result(cell, "centroid", False, math.nan, f"{found}; limit {limit:.3f} um")
        offsets.append(found)

    # Ties are broken by the names, so the worst is the same in any order of the SPICE lines.
    squared, names = max(offsets)
    offset = math.sqrt(squared) * dbu
    text = f"offset {offset:.3f} um ({', '.join(names)}), limit {limit:.3f} um"
    if len(matched) > 1:
        text += f", worst of {len(matched)} groups"
    return Result(cell, "centroid", squared <= step * step, offset, text)


def dummy_count(length):
    """Dummy gates the rule asks at each row end for a gate length in database units (nm)."""
    return max(1, -(-(DUMMY_REACH - GATE_SPACE) // (length + GATE_SPACE)))


def end_run(line):
    """Number of dummies at the start of a row's gates."""
    return next((k for k, g in enumerate(line) if not g.dummy), len(line))


def check_dummies(cell, matched, gates, dbu):
    members = {t.name for group in matched for t in group}
    rows = sorted({g.row for g in gates if g.device in members})
    if not rows:
        return Result(cell, "dummies", False, math.nan, "dummy count not taken: no row holds a gate of a matched group")
    count, asked, faults = 0, 0, []
    for row in rows:
        line = sorted((g for g in gates if g.row == row), key=lambda g: g.x)
        dummies = sum(g.dummy for g in line)
        count += dummies
        where = f"row at y {float(line[0].y) * dbu:.3f} um"
        need = dummy_count(max(g.length for g in line))
        asked += 2 * need
        left, right = end_run(line), end_run(line[::-1])
        if (left, right) != (need, need) or dummies != 2 * need:
            faults.append(f"{where} holds {counted(dummies, 'dummy gate')}, {left} at its left end and {right} "
                          f"at its right, {need} asked at each")
    # Only a failing line names the dummy count, which the fault entry looks for.
    found = f"{counted(count, 'dummy gate')} in {counted(len(rows), 'row')}"
    if faults:
        text = f"dummy count wrong: {found}; the rule asks {asked}; " + "; ".join(faults)
    else:
        text = f"{found}, as the rule asks for {DUMMY_REACH / 1000:g} um of diffusion past every active gate"
    return Result(cell, "dummies", not faults, count, text)


def well_distance(gate, well):
    """Distance from a gate to the nearest edge of the n-well box round it, database units."""
    half_w, half_h = gate.length / 2, gate.area / gate.length / 2
    return min(gate.x - half_w - well.left, well.right - gate.x - half_w,
               gate.y - half_h - well.bottom, well.top - gate.y - half_h)


def check_well(cell, matched, gates, wells, dbu):
    """Each matched p device's mean gate distance to its n-well's nearest edge, equal within a group."""
    members = [t for group in matched for t in group]
    if not any("pfet" in t.model for t in members):
        return Result(cell, "well", True, math.nan, "n devices: no n-well distance to judge")
    if wells is None:
        return Result(cell, "well", False, math.nan, "p devices but no n-well in the cell")
    means, faults = {}, []
    for t in members:
        own = [g for g in gates if g.device == t.name]
        distances = []
        for g in own:
            inside = [w for w in wells if w.contains(db.Point(int(g.x), int(g.y)))]
            if len(inside) != 1:
                faults.append(f"{t.name}: a gate at ({float(g.x) * dbu:.3f}, {float(g.y) * dbu:.3f}) um lies in "
                              f"{len(inside)} n-well boxes, one asked")
                break
            distances.append(well_distance(g, inside[0]))
        else:
            if not own:
                faults.append(f"{t.name} has no gate in the GDS")
            else:
                means[t.name] = sum(distances) / len(distances)
    if faults:
        return Result(cell, "well", False, math.nan, "; ".join(faults))

    # Ties go to the larger names, so the widest pair is the same in any order of the groups.
    worst = (-1, ())
    for group in matched:
        values = sorted((means[t.name], t.name) for t in group)
        worst = max(worst, (values[-1][0] - values[0][0], (values[0][1], values[-1][1])))
    spread, names = worst
    text = ", ".join(f"{name} {float(means[name]) * dbu:.3f} um" for name in sorted(means))
    text = f"mean distance to the n-well edge: {text}; spread {float(spread) * dbu:.3f} um " \
           f"({', '.join(names)}), at most {WELL_SPREAD * dbu:.3f} um"
    return Result(cell, "well", spread <= WELL_SPREAD, float(spread) * dbu, text)


def not_run(cell, reason):
    return [Result(cell, name, False, math.nan, f"not run: {reason}") for name in CHECKS[1:]]


def check_cell(gds_path, spice_path, cell):
    """Results of the read, devices, centroid, dummies and well checks of one cell."""
    try:
        subckt = read_subckt(spice_path, cell)
        devices = merge(transistors(subckt, spice_path))
        layout, top = load(gds_path, cell)
        gates, faults = read_gates(layout, top)
    except (SpiceError, GdsError, KitError) as error:
        return [Result(cell, "read", False, math.nan, str(error))] + not_run(cell, "an input cannot be read")
    dbu = layout.dbu
    rows = len({g.row for g in gates})
    results = [Result(cell, "read", not faults, len(gates),
                      "; ".join(faults) or f"{counted(len(gates), 'gate')} in {counted(rows, 'row')}, "
                      f"{counted(len(devices), 'transistor')}")]

    # match gates to transistors
    faults = assign(gates, devices)
    matched_count = sum(g.device is not None for g in gates)
    results.append(Result(cell, "devices", not faults, matched_count,
                          "; ".join(faults) or f"{counted(matched_count, 'gate')} matched to "
                          f"{counted(len(devices), 'transistor')}"))

    matched = groups(devices)
    if not matched:
        return results + [Result(cell, name, False, math.nan, "no matched group in the SPICE")
                          for name in CHECKS[2:]]
    return results + [check_centroid(cell, matched, gates, dbu), check_dummies(cell, matched, gates, dbu),
                      check_well(cell, matched, gates, read_wells(layout, top), dbu)]


def read_wells(layout, top):
    """Boxes of the cell's merged n-well polygons, or None without n-well."""
    wells = db.Region(top.begin_shapes_rec(layout.layer(*gds_layer("nwell")))).merged()
    return None if wells.is_empty() else [polygon.bbox() for polygon in wells.each()]


def read_ring(layout, top):
    """Merged tap polygons and gates (poly AND diff) of the cell."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*gds_layer(name)))).merged()

    return region("tap"), (region("poly") & region("diff")).merged()


def check_closure(cell, taps, gates):
    """One tap polygon with holes, exactly one hole, and every gate inside that hole."""
    loops = [polygon for polygon in taps.each() if polygon.holes()]

    # Only an open ring's text says "ring open", which the fault entry looks for.
    if not loops:
        return Result(cell, "ring", False, 0, f"ring open: no tap polygon closes round the devices, "
                                              f"{counted(taps.count(), 'tap polygon')}")
    if len(loops) > 1:
        return Result(cell, "ring", False, len(loops), f"{len(loops)} closed tap loops, exactly one asked")
    (loop,) = loops
    if loop.holes() != 1:
        return Result(cell, "ring", False, 1, f"the tap loop has {loop.holes()} holes, exactly one asked")
    if gates.is_empty():
        return Result(cell, "ring", False, 1, "no gate (poly over diffusion) for the tap loop to enclose")

    # test every gate against the hole
    hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    outside = gates.not_inside(hole).count()
    if outside:
        return Result(cell, "ring", False, 1, f"{outside} of {counted(gates.count(), 'gate')} not inside "
                                              f"the tap loop's hole")
    return Result(cell, "ring", True, 1, f"one tap loop with one hole, all {counted(gates.count(), 'gate')} inside")


def check_ring(gds_path, cell):
    """Results of the read and ring checks of one guard-ring cell."""
    try:
        layout, top = load(gds_path, cell)
        taps, gates = read_ring(layout, top)
    except (GdsError, KitError) as error:
        return [Result(cell, "read", False, math.nan, str(error)),
                Result(cell, "ring", False, math.nan, "not run: the GDS cannot be read")]
    read = Result(cell, "read", True, gates.count(),
                  f"{counted(taps.count(), 'tap polygon')}, {counted(gates.count(), 'gate')}")
    return [read, check_closure(cell, taps, gates)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroid and dummy checks of matched primitives, read from GDS "
                                                 "and SPICE, and closure checks of guard rings, read from GDS.")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--spice", help="folder of CELL.spice, for matched cells")
    parser.add_argument("--ring", nargs="+", default=[], metavar="CELL", help="guard-ring cells")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="matched cells")
    args = parser.parse_args(argv)
    if not args.cells and not args.ring:
        parser.error("no cell given")
    if args.cells and not args.spice:
        parser.error("matched cells need --spice")

    # run the matched cells, then the rings, printing each as it ends
    matched = (check_cell(Path(args.gds) / f"{cell}.gds", Path(args.spice) / f"{cell}.spice", cell)
               for cell in args.cells)
    rings = (check_ring(Path(args.gds) / f"{cell}.gds", cell) for cell in args.ring)
    failed = 0
    for result in itertools.chain.from_iterable(itertools.chain(matched, rings)):
        print(result.line(), flush=True)
        failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
