"""Build every cell of the library into build/gds/CELL.gds and build/spice/CELL.spice.

    python -m noalay.build [--out build] [CELL ...]

Prints one line per cell. The SPICE is written from the cell's parameters, apart from the layout.
"""
import argparse
import sys
from pathlib import Path

from noalay.export import gds, spice
from noalay.primitives.mos import mos
from noalay.primitives.tap import tap

# cell: (generator, parameters). Sizes s, m, l: one finger at minimum width; a few fingers;
# many fingers at long L (for the native, its longest bin).
MOS_SIZES = {
    "nfet_01v8_lvt": {"s": (0.42, 0.35, 1), "m": (1.0, 0.5, 4), "l": (2.0, 2.0, 10)},
    "pfet_01v8_lvt": {"s": (0.42, 0.35, 1), "m": (1.0, 0.5, 4), "l": (2.0, 2.0, 10)},
    "nfet_03v3_nvt": {"s": (0.42, 0.5, 1), "m": (1.0, 0.6, 4), "l": (0.42, 0.8, 16)},
}
TAP_SIZES = {"s": 0.41, "m": 1.43, "l": 5.51}  # 1, 4 and 16 contacts


def cells():
    table = {}
    for device, sizes in MOS_SIZES.items():
        for size, (w, l, nf) in sizes.items():
            table[f"{device}_{size}"] = ("mos", dict(device=device, w=w, l=l, nf=nf))
    for kind, net in (("p", "VSUB"), ("n", "VNW")):
        for size, length in TAP_SIZES.items():
            table[f"{kind}tap_{size}"] = ("tap", dict(kind=kind, length_um=length, net=net))
    return table


def build(cell, kind, params, out):
    if kind == "mos":
        dsn = mos(cell, **params)
        about = f"{params['device']} W={params['w']} L={params['l']} fingers={params['nf']}, body tap inside"
        spice.write("mos.spice.j2", out / "spice" / f"{cell}.spice", cell=cell, about=about,
                    device=params["device"], w=params["w"], l=params["l"], nf=params["nf"])
    else:
        dsn = tap(cell, **params)
        about = f"{params['kind']}-tap strip {params['length_um']} um long"
        spice.write("tap.spice.j2", out / "spice" / f"{cell}.spice", cell=cell, about=about, net=params["net"])
    path = gds.write(dsn, out / "gds" / f"{cell}.gds", cellname=cell)
    bb = dsn.bbox
    return f"{cell:20s} {about}; {path} {(bb[1][0] - bb[0][0]) / 1000:.2f} x {(bb[1][1] - bb[0][1]) / 1000:.2f} um"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    table = cells()
    names = args.cells or list(table)
    unknown = [n for n in names if n not in table]
    if unknown:
        print(f"unknown cell(s): {' '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        print(build(name, *table[name], Path(args.out)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
