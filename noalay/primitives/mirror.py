"""Ratioed current mirror"""
from noalay.primitives.rows import Unit, dummy_count, matched_cell, matched_netlist
from noalay.tech.sky130.devices import check_mos


def spread(count, slots):
    """Indices of count items spread evenly over slots."""
    return [int((i + 0.5) * slots / count) for i in range(count)]


def mirror_sequence(units_in, ratio):
    """One row's unit order, the same read from either end: 'I' input, 'O' output.

    A row the same both ways puts the input and output centroids on its middle.
    """
    n_in, n_out = units_in, units_in * ratio
    if units_in < 1 or ratio < 1:
        raise ValueError(f"1:{ratio} with {units_in} input units: both must be at least 1")
    if n_in % 2 and n_out % 2:
        raise ValueError(f"{n_in} input and {n_out} output units are both odd: no order is the same both ways")
    half = ["O"] * (n_in // 2 + n_out // 2)
    for i in spread(n_in // 2, len(half)):
        half[i] = "I"
    middle = ["I"] if n_in % 2 else ["O"] if n_out % 2 else []
    return half + middle + half[::-1]


def cell(name, device, w, l, units_in=1, ratio=4, rows=1):
    """A 1:ratio mirror: (Design, SPICE text, summary); ports IN (diode) OUT S B."""
    sequence = mirror_sequence(units_in, ratio)
    units = {"I": Unit("IN", "IN", diode=True, name="IN"), "O": Unit("OUT", "IN", name="OUT")}
    dsn = matched_cell(name, device, w, l, [sequence] * rows, units, ["OUT"], ["IN"], ["IN", "OUT", "S"])
    dummies = dummy_count(check_mos(device, w, l)["l_nm"])
    about = (f"1:{ratio} mirror of {device} W={w} L={l}, units of two fingers in {rows} row(s) "
             f"{''.join(sequence)}, {dummies} dummy gate(s) at each row end")
    netlist = matched_netlist(name, about, ["IN", "OUT", "S", "B"], device, w, l, [sequence] * rows, units)
    return dsn, netlist, about
