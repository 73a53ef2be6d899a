"""Cross-coupled quad"""
from noalay.export import spice
from noalay.primitives.rows import Unit, matched_cell


def quad_rows(units):
    """Two rows, A's half then B's below and B's half then A's above: the halves sit on the diagonals."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ValueError(f"units = {units!r}: a whole number of units in each half, at least 1")
    return [["A"] * units + ["B"] * units, ["B"] * units + ["A"] * units]


def cell(name, device, w, l, units=1):
    """A cross-coupled pair A, B: (Design, SPICE text, summary); ports DA DB GA GB S B.

    Each device is split into two halves of units units (two fingers each) on the diagonals of
    two rows. S is the terminal the two devices share: the pair's sources, or the shared drain of
    a pair of followers, since the transistor is symmetric and either end may take the drain.
    """
    rows = quad_rows(units)
    cells = {"A": Unit("DA", "GA"), "B": Unit("DB", "GB")}
    ports = ["DA", "DB", "GA", "GB", "S"]
    dsn = matched_cell(name, device, w, l, rows, cells, ["DA", "DB"], ["GA", "GB"], ports)
    m = 2 * 2 * units
    devices = [("A", "DA", "GA", "S", m), ("B", "DB", "GB", "S", m), ("DUM", "S", "S", "S", 2 * len(rows))]
    about = (f"cross-coupled quad of {device} W={w} L={l}, units of two fingers, rows {''.join(rows[0])} "
             f"over {''.join(rows[1])}, a dummy gate at each row end")
    netlist = spice.render("matched.spice.j2", cell=name, about=about, ports=ports + ["B"],
                           device=device, w=w, l=l, devices=devices)
    return dsn, netlist, about
