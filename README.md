# Noalay

A Python library of laygo2 layout primitives for SKY130, drawn by the project's own device
templates (no kit cell or PCell), proved by a fully differential second-generation current
conveyor (FDCCII) with trim, for detector-readout front ends. The plan is in the project's
architecture page; the specification is the pair of locked tables in `signoff/*.limits.toml`.

## Set-up

    make        # creates .venv, installs the package and its dependencies, builds every cell into build/, one line per cell
    make test   # pytest, then `signoff run` on each configuration, then prints signoff/pending

Needs, on PATH: `signoff` (the project's sign-off command), ngspice, Magic, Netgen and KLayout,
and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). `signoff` judges what the project built;
its last line is the verdict, and **only `SIGNOFF PASS` is signed off**. `SIGNOFF OPEN` means that
all that failed stands in `signoff/pending`, which `make test` prints; nothing there is signed off.

## What is built (release 0.1, part 1)

| cells | template | sizes |
|---|---|---|
| `nfet_01v8_lvt_{s,m,l}` | n lvt transistor with its p-tap | 1 x 0.42/0.35, 4 x 1/0.5, 10 x 2/2 (fingers x W/L, um) |
| `pfet_01v8_lvt_{s,m,l}` | p lvt transistor in its n-well with its n-tap | as the n device |
| `nfet_03v3_nvt_{s,m,l}` | native transistor and its p-tap in one thick-oxide marker | 1 x 0.42/0.5, 4 x 1/0.6, 16 x 0.42/0.8 |
| `ptap_{s,m,l}`, `ntap_{s,m,l}` | contacted tap strips (the n-tap in its own n-well) | 1, 4 and 16 contacts |

`build/gds/CELL.gds` is written from the laygo2 layout; `build/spice/CELL.spice` is written from
the cell's parameters by a jinja2 template, apart from the layout. Ports are labelled on metal in
the top cell: D (met2), G, S, B (met1) on the transistors; VSUB or VNW on the taps.

Code: `noalay/tech/sky130/` (layer map read from the kit's Magic technology file, device-size
rules read from the kit's model files, drawing rules, laygo2 grids, device templates),
`noalay/export/` (GDS and SPICE writers), `noalay/primitives/` (one generator per primitive),
`noalay/build.py` (the cell list), `noalay/checks/` (the project's own checks).

## What stands in for what

- laygo2 exports GDS through gdspy. PyPI serves gdspy 1.6.13 here only as a source archive that
  is compiled at install, and gdspy is superseded by gdstk; so the project writes GDS through its
  own gdstk exporter (`noalay/export/gds.py`) and does not install gdspy. Where laygo2 stalls
  (boolean shapes, rings, MIM), klayout.db draws.
- laygo2 imports PyYAML and matplotlib when it is imported but does not declare them; the
  project lists both.
- The sign-off LVS fails a cell whose schematic holds no device, which a tap strip is by design;
  `noalay/checks/connectivity.py` stands in for the tap cells (see signoff/pending).

Docs: `doc/design.md` (choices and findings), `doc/design_review.md` (the review table),
`doc/ci_budget.md` (CI wall times).
