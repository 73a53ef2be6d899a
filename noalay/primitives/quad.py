"""Cross-coupled quad"""
from noalay.primitives.rows import pair_cell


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
    return pair_cell(name, device, w, l, rows, "cross-coupled quad")
