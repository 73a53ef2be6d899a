"""Matched and ring sizes at the generators' corners"""
import json
import sys
from pathlib import Path

from noalay.build import GENERATORS, MIRROR_SIZES, QUAD_SIZES, build
from noalay.export import gds
from noalay.primitives import ring

SIZES = [
    ("corner_mirror_odd_l", "mirror", dict(device="nfet_01v8_lvt", w=3.66, l=1.835, units_in=1, ratio=4, rows=1)),
    ("corner_mirror_narrow", "mirror", dict(device="pfet_01v8_lvt", w=0.42, l=0.35, units_in=1, ratio=2, rows=3)),
    ("corner_mirror_1to3", "mirror", dict(device="nfet_01v8_lvt", w=13.0, l=0.355, units_in=2, ratio=3, rows=1)),
    ("corner_mirror_wide_p", "mirror", dict(device="pfet_01v8_lvt", w=26.0, l=0.5, units_in=1, ratio=4, rows=1)),
    ("corner_mirror_widest", "mirror", dict(device="nfet_01v8_lvt", w=26.405, l=0.5, units_in=1, ratio=2, rows=1)),
    ("corner_pair_narrow", "ccpair", dict(device="pfet_01v8_lvt", w=0.78, l=3.655, units_per_row=3)),
    ("corner_pair_odd_w", "ccpair", dict(device="nfet_01v8_lvt", w=7.07, l=0.505, units_per_row=2)),
    ("corner_pair_widest", "ccpair", dict(device="pfet_01v8_lvt", w=25.945, l=1.0, units_per_row=1)),
    ("corner_quad_native_w10", "quad", dict(device="nfet_03v3_nvt", w=10.0, l=0.5, units=1)),
    ("corner_quad_native_l06", "quad", dict(device="nfet_03v3_nvt", w=1.0, l=0.6, units=2)),
    ("corner_mirror_native", "mirror", dict(device="nfet_03v3_nvt", w=0.42, l=0.8, units_in=1, ratio=4, rows=2)),
    ("corner_pair_native", "ccpair", dict(device="nfet_03v3_nvt", w=1.0, l=0.5, units_per_row=2)),
    ("corner_array_native", "array", dict(device="nfet_03v3_nvt", w=4.0, l=0.5, groups=[["P", 2], ["Q", 4], ["R", 6]],
                                          rows=3)),
    ("corner_array_column", "array", dict(device="nfet_01v8_lvt", w=1.0, l=0.5, groups=[["P", 1], ["Q", 2]], rows=3)),
]

# guard rings: the shortest and an odd L, wide and many-finger natives, and n and p at the reach limit
RINGS = [
    ("corner_ring_n_min", dict(kind="p", device="nfet_01v8_lvt", w=0.42, l=0.35, nf=1)),
    ("corner_ring_n_odd", dict(kind="p", device="nfet_01v8_lvt", w=3.66, l=1.835, nf=6)),
    ("corner_ring_native_wide", dict(kind="p", device="nfet_03v3_nvt", w=10.0, l=0.5, nf=1)),
    ("corner_ring_native_many", dict(kind="p", device="nfet_03v3_nvt", w=0.42, l=0.8, nf=16)),
    ("corner_ring_p_min", dict(kind="n", device="pfet_01v8_lvt", w=0.42, l=0.35, nf=1)),
    ("corner_ring_p_odd", dict(kind="n", device="pfet_01v8_lvt", w=0.65, l=3.655, nf=5)),
    ("corner_ring_n_reach", dict(kind="p", device="nfet_01v8_lvt", w=26.62, l=0.5, nf=35)),
    ("corner_ring_p_reach", dict(kind="n", device="pfet_01v8_lvt", w=26.62, l=0.5, nf=35)),
]

# rings put round whole matched cells, which keep their own tap rows and n-well
BLOCKS = [
    ("corner_ringed_mirror_n", "mirror", MIRROR_SIZES["mirror_1to4_s"], "p"),
    ("corner_ringed_mirror_p", "mirror", MIRROR_SIZES["mirror_1to4_m"], "n"),
    ("corner_ringed_quad_native", "quad", QUAD_SIZES["quad_s"], "p"),
]


def build_ringed(name, kind, params, ring_kind, out):
    """One matched cell with a ring round it; returns its summary line."""
    dsn, netlist, about = GENERATORS[kind](name, **params)
    ring.ring_round(dsn, ring_kind, thick_oxide=params["device"] == "nfet_03v3_nvt")
    (out / "spice").mkdir(parents=True, exist_ok=True)
    (out / "spice" / f"{name}.spice").write_text(netlist)
    gds.write(dsn, out / "gds" / f"{name}.gds", cellname=name)
    return f"{name} {about}, in a {ring_kind} ring"


def main(out):
    """Build the cells into out, write out/corner_sizes.toml, print the commands that judge them.

    Run from the project's root: .venv/bin/python tests/cases/matched/corner_sizes.py OUT
    """
    out = Path(out).resolve()
    for name, kind, params in SIZES:
        print(build(name, kind, params, out), flush=True)
    for name, params in RINGS:
        print(build(name, "ring", params, out), flush=True)
    for name, kind, params, ring_kind in BLOCKS:
        print(build_ringed(name, kind, params, ring_kind, out), flush=True)

    # write the scratch configuration
    blocks = [name for name, _, _, _ in BLOCKS]
    names = [name for name, _, _ in SIZES] + blocks
    rings = [name for name, _ in RINGS] + blocks
    (out / "corner_sizes.toml").write_text(
        'include = "signoff/primitives.limits.toml"\nname = "corner_sizes"\n[library]\n'
        f"cells = {json.dumps(names + rings[:len(RINGS)])}\nlayout = \"{out}/gds/{{cell}}.gds\"\n"
        f"schematic = \"{out}/spice/{{cell}}.spice\"\nparasitics = \"c\"\n")
    print(f"signoff run {out}/corner_sizes.toml --only drc,lvs,pex")
    print(f".venv/bin/python -m noalay.checks.geometry --gds {out}/gds --spice {out}/spice {' '.join(names)} "
          f"--ring {' '.join(rings)}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/corner_sizes")
