"""Cell library build"""
import argparse
import sys
from pathlib import Path

from noalay.export import gds
from noalay.primitives import array, ccpair, mirror, mos, quad, res, ring

# generator name: function(cell, **params) -> (laygo2 Design, SPICE text, summary)
GENERATORS = {
    "mos": mos.cell,
    "mirror": mirror.cell,
    "ccpair": ccpair.cell,
    "res": res.cell,
    "quad": quad.cell,
    "array": array.cell,
    "ring": ring.cell,
}

# Sizes s, m, l: one finger at minimum width, a few fingers, many fingers at long L (for the
# native, its longest bin). The odd cells have L an odd multiple of 5 nm, whose gate middle is
# off the manufacturing grid. The wide cells reach past one tap row: the n cell has a tap row
# above its one row of fingers, the p cell splits each finger into three rows.
MOS_SIZES = {
    "nfet_01v8_lvt": {"s": (0.42, 0.35, 1), "m": (1.0, 0.5, 4), "l": (2.0, 2.0, 10), "odd": (3.66, 1.835, 6),
                      "wide": (21.9, 0.475, 10)},
    "pfet_01v8_lvt": {"s": (0.42, 0.35, 1), "m": (1.0, 0.5, 4), "l": (2.0, 2.0, 10), "odd": (0.65, 3.655, 5),
                      "wide": (58.07, 1.405, 2)},
    "nfet_03v3_nvt": {"s": (0.42, 0.5, 1), "m": (1.0, 0.6, 4), "l": (0.42, 0.8, 16)},
}

# 1:4 mirrors and pairs: units of two fingers; s and l are n devices, m is a p device.
MIRROR_SIZES = {
    "mirror_1to4_s": dict(device="nfet_01v8_lvt", w=1.0, l=0.5, units_in=1, ratio=4, rows=1),
    "mirror_1to4_m": dict(device="pfet_01v8_lvt", w=2.0, l=1.0, units_in=1, ratio=4, rows=1),
    "mirror_1to4_l": dict(device="nfet_01v8_lvt", w=2.0, l=4.0, units_in=1, ratio=4, rows=2),
}
PAIR_SIZES = {
    "ccpair_s": dict(device="nfet_01v8_lvt", w=1.0, l=0.5, units_per_row=1),
    "ccpair_m": dict(device="pfet_01v8_lvt", w=2.0, l=1.0, units_per_row=2),
    "ccpair_l": dict(device="nfet_01v8_lvt", w=4.0, l=1.0, units_per_row=4),
}

# Cross-coupled quads A B over B A: units of two fingers, each device split in two halves
QUAD_SIZES = {
    "quad_s": dict(device="nfet_03v3_nvt", w=1.0, l=0.5, units=1),
    "quad_m": dict(device="pfet_01v8_lvt", w=2.0, l=1.0, units=2),
    "quad_l": dict(device="nfet_03v3_nvt", w=4.0, l=0.5, units=3),
}

# Unit arrays: equal units in named groups, each group's centroid on the array's middle
# (a 4-bit array in s, the trim DAC's groups in m, plus a dump group X in l). A group's name is its drain port.
ARRAY_SIZES = {
    "array_s": dict(device="nfet_01v8_lvt", w=2.0, l=0.5, groups=[["D1", 1], ["D2", 2], ["D4", 4], ["D8", 8]], rows=3),
    "array_m": dict(device="pfet_01v8_lvt", w=3.0, l=1.0,
                    groups=[["B0", 1], ["B1", 2], ["B2", 4], ["B3", 8], ["B4", 16], ["F", 16]], rows=1),
    "array_l": dict(device="pfet_01v8_lvt", w=4.0, l=2.0,
                    groups=[["B0", 1], ["B1", 2], ["B2", 4], ["B3", 8], ["B4", 16], ["F", 16], ["X", 2]], rows=7),
}

# Guard rings round one transistor that has no other tap: kind 'p' (p-tap), 'n' (n-tap in an n-well)
RING_SIZES = {
    "ptap_ring_s": dict(kind="p", device="nfet_01v8_lvt", w=1.0, l=0.5, nf=2),
    "ptap_ring_m": dict(kind="p", device="nfet_03v3_nvt", w=1.0, l=0.5, nf=4),
    "ptap_ring_l": dict(kind="p", device="nfet_01v8_lvt", w=4.0, l=1.0, nf=8),
    "nwell_ring_s": dict(kind="n", device="pfet_01v8_lvt", w=1.0, l=0.5, nf=2),
    "nwell_ring_m": dict(kind="n", device="pfet_01v8_lvt", w=2.0, l=1.0, nf=4),
    "nwell_ring_l": dict(kind="n", device="pfet_01v8_lvt", w=4.0, l=2.0, nf=8),
    "ptap_ring_odd": dict(kind="p", device="nfet_01v8_lvt", w=0.42, l=0.41, nf=1),
    "nwell_ring_odd": dict(kind="n", device="pfet_01v8_lvt", w=0.42, l=0.41, nf=1),
}

# res_xhigh_po at three of the kit's widths, W and L in um: 5, 10 and 30 squares
RES_SIZES = {"s": (0.35, 1.75), "m": (0.69, 6.9), "l": (1.41, 42.3)}


def cells():
    """cell name: (generator, parameters)"""
    table = {}
    for device, sizes in MOS_SIZES.items():
        for size, (w, l, nf) in sizes.items():
            table[f"{device}_{size}"] = ("mos", dict(device=device, w=w, l=l, nf=nf))
    table.update({name: ("mirror", params) for name, params in MIRROR_SIZES.items()})
    table.update({name: ("ccpair", params) for name, params in PAIR_SIZES.items()})
    for size, (w, l) in RES_SIZES.items():
        table[f"res_xhp_{size}"] = ("res", dict(w=w, l=l))
    table.update({name: ("quad", params) for name, params in QUAD_SIZES.items()})
    table.update({name: ("array", params) for name, params in ARRAY_SIZES.items()})
    table.update({name: ("ring", params) for name, params in RING_SIZES.items()})
    return table


def build(cell, kind, params, out):
    """Write one cell's GDS and SPICE; returns its summary line."""
    if kind not in GENERATORS:
        raise ValueError(f"{cell}: no generator {kind!r}")
    dsn, netlist, about = GENERATORS[kind](cell, **params)
    spice_path = Path(out) / "spice" / f"{cell}.spice"
    spice_path.parent.mkdir(parents=True, exist_ok=True)
    spice_path.write_text(netlist)
    path = gds.write(dsn, Path(out) / "gds" / f"{cell}.gds", cellname=cell)
    x0, y0, x1, y1 = gds.extent(dsn)
    return f"{cell:20s} {about}; {path} {(x1 - x0) / 1000:.3f} x {(y1 - y0) / 1000:.3f} um"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Build every cell of the library into OUT/gds and OUT/spice.")
    ap.add_argument("--out", default="build")
    ap.add_argument("--list", nargs="+", metavar="GENERATOR", help="print the cells of these generators and stop")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    table = cells()
    names = args.cells or list(table)

    # list cells by generator
    if args.list:
        unknown = sorted(set(args.list) - set(GENERATORS))
        if unknown:
            print(f"unknown generator(s): {' '.join(unknown)}", file=sys.stderr)
            return 2
        print(" ".join(name for name, (kind, _) in table.items() if kind in args.list))
        return 0

    # refuse unknown names before building any
    unknown = [n for n in names if n not in table]
    if unknown:
        print(f"unknown cell(s): {' '.join(unknown)}", file=sys.stderr)
        return 2

    for name in names:
        print(build(name, *table[name], Path(args.out)), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
