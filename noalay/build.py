"""Cell library build"""
import argparse
import sys
from pathlib import Path

from noalay.export import gds
from noalay.primitives import ccpair, mirror, mos, res

# generator name: function(cell, **params) -> (laygo2 Design, SPICE text, summary)
GENERATORS = {
    "mos": mos.cell,
    "mirror": mirror.cell,
    "ccpair": ccpair.cell,
    "res": res.cell,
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
    bb = dsn.bbox
    return f"{cell:20s} {about}; {path} {(bb[1][0] - bb[0][0]) / 1000:.2f} x {(bb[1][1] - bb[0][1]) / 1000:.2f} um"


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
