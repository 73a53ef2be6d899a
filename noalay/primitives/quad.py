"""Cross-coupled quad"""
from noalay.primitives.rows import Unit, dummy_count, matched_cell, matched_netlist
from noalay.tech.sky130.devices import check_mos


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
    cells = {"A": Unit("DA", "GA", name="A"), "B": Unit("DB", "GB", name="B")}
    ports = ["DA", "DB", "GA", "GB", "S"]
    dsn = matched_cell(name, device, w, l, rows, cells, ["DA", "DB"], ["GA", "GB"], ports)
    dummies = dummy_count(check_mos(device, w, l)["l_nm"])
    about = (f"cross-coupled quad of {device} W={w} L={l}, units of two fingers, rows {''.join(rows[0])} "
             f"over {''.join(rows[1])}, {dummies} dummy gate(s) at each row end")
    netlist = matched_netlist(name, about, ports + ["B"], device, w, l, rows, cells)
    return dsn, netlist, about
