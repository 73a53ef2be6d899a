"""Common-centroid pair"""
from noalay.primitives.rows import Unit, dummy_count, matched_cell, matched_netlist
from noalay.tech.sky130.devices import check_mos


def pair_rows(units_per_row):
    """Two rows A B B A ... and B A A B ...: each device's centroid on the middle of the two."""
    if units_per_row < 1:
        raise ValueError(f"{units_per_row} units of each device a row: at least 1")
    first = ["AB", "BA"]
    row = [first[(k // 2) % 2][k % 2] for k in range(2 * units_per_row)]
    swap = {"A": "B", "B": "A"}
    return [row, [swap[u] for u in row]]


def cell(name, device, w, l, units_per_row=1):
    """A source-coupled pair A, B: (Design, SPICE text, summary); ports DA DB GA GB S B."""
    rows = pair_rows(units_per_row)
    units = {"A": Unit("DA", "GA", name="A"), "B": Unit("DB", "GB", name="B")}
    ports = ["DA", "DB", "GA", "GB", "S"]
    dsn = matched_cell(name, device, w, l, rows, units, ["DA", "DB"], ["GA", "GB"], ports)
    dummies = dummy_count(check_mos(device, w, l)["l_nm"])
    about = (f"pair of {device} W={w} L={l}, units of two fingers, rows {''.join(rows[0])} over "
             f"{''.join(rows[1])}, {dummies} dummy gate(s) at each row end")
    netlist = matched_netlist(name, about, ports + ["B"], device, w, l, rows, units)
    return dsn, netlist, about
