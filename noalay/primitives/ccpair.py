"""Common-centroid pair"""
from noalay.primitives.rows import pair_cell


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
    return pair_cell(name, device, w, l, rows, "pair")
