# Noalay

A Python library of laygo2 layout primitives for SKY130, drawn by the project's own device
templates (no kit cell or PCell), proved by a fully differential second-generation current
conveyor (FDCCII) with trim, for detector-readout front ends. The plan is in the project's
architecture page; the specification is the pair of locked tables in `signoff/*.limits.toml`.

## Set-up

    make        # creates .venv, installs the package and its dependencies, builds every cell into build/, one line per cell
    make test   # pytest, make geometry, then `signoff run` on each configuration, then prints signoff/pending

Needs, on PATH: `signoff` (the project's sign-off command), ngspice, Magic, Netgen and KLayout,
and the sky130A kit under `$PDK_ROOT` (default /opt/pdk). `signoff` judges what the project built;
its last line is the verdict, and **only `SIGNOFF PASS` is signed off**. `SIGNOFF OPEN` means that
all that failed stands in `signoff/pending`, which `make test` prints; nothing there is signed off.

## What is built

### Transistors (release 0.1, part 1)

| cells | template | fingers x W/L (um) |
|---|---|---|
| `nfet_01v8_lvt_{s,m,l}` | n lvt transistor with its p-tap | 1 x 0.42/0.35, 4 x 1/0.5, 10 x 2/2 |
| `nfet_01v8_lvt_odd` | as above, L an odd multiple of 5 nm | 6 x 3.66/1.835 |
| `pfet_01v8_lvt_{s,m,l}` | p lvt transistor in its n-well with its n-tap | as the n device |
| `pfet_01v8_lvt_odd` | as above, L an odd multiple of 5 nm | 5 x 0.65/3.655 |
| `nfet_01v8_lvt_wide` | n lvt, tap rows below and above | 10 x 21.9/0.475 |
| `pfet_01v8_lvt_wide` | p lvt, each finger split into three rows between tap rows | 2 x 58.07/1.405 |
| `nfet_03v3_nvt_{s,m,l}` | native transistor and its p-tap in one thick-oxide marker | 1 x 0.42/0.5, 4 x 1/0.6, 16 x 0.42/0.8 |

`build/gds/CELL.gds` is written from the laygo2 layout; `build/spice/CELL.spice` is written from
the cell's parameters by a jinja2 template, apart from the layout. Ports are labelled on metal in
the top cell: D (met2), G, S, B (met1).

Every size that the kit models draws on the 5 nm grid; the template refuses a shape off it. Each
diffusion stays within 15 um of a tap of the other type (the kit's latch-up rules LU.2 and LU.3).
A finger up to 13.245 um wide has one tap row below it; a wider one also gets a tap row above,
and past 25 um it is split into rows of equal width with a tap row between every two, joined by
rails (sources, gates and every tap row on met2, drains on met3). The SPICE has one line a gate,
with the gate's drawn distances to its diffusion's ends (sa, sb), and LVS merges them. To try sizes of your own, `python -m noalay.random_cells --seed N` builds random transistor cells
and writes a configuration for `signoff run ... --only drc,lvs`. With `--generators quad array ring` it draws
quads, arrays and ring cells as well, and prints the `make geometry` command for them.

### Resistors, mirrors and pairs (release 0.1, part 2)

| cells | generator | size | ports |
|---|---|---|---|
| `res_xhp_{s,m,l}` | res_xhigh_po between two contact heads, over its p-tap | W x L 0.35 x 1.75, 0.69 x 6.9, 1.41 x 42.3 um (5, 10, 30 squares) | P, M (met1), B |
| `mirror_1to4_{s,m,l}` | 1:4 mirror, units of two fingers in the order OOIOO, dummy gates at each row end | n 1/0.5, p 2/1, n 2/4 (two rows) um | IN, OUT, S (met3), B (met2) |
| `ccpair_{s,m,l}` | source-coupled pair in two rows, ABBA... over BAAB..., dummies at the row ends | n 1/0.5, p 2/1, n 4/1 um; 1, 2, 4 units a device a row | DA, DB, GA, GB, S (met3), B (met2) |

The resistor's SPICE is the kit's width-named subcircuit with the drawn L; its resistance at tt
is 2000 ohm a square plus the heads (12.7, 21.8 and 62.5 kohm). The mirror and the pair draw
their rows with one row generator (`noalay/primitives/rows.py`): drains on met2 tracks inside
the diffusion, gates on met2 tracks over the gate straps, sources on a met1 strap, each net on
a met3 rail at the right, a tap row below and above every row.

`make geometry` reads each mirror's and pair's GDS and SPICE and prints, per cell, whether the
centroids of its matched transistors lie within one gate pitch and whether each row ends in
the dummies its rule asks. `benches/mirror.sp` gives the 1:4 mirrors' ratio error (10 uA in,
output at half the supply) at tt, ss and ff, which the specification binds at 2 %.

### Quads, unit arrays and guard rings (release 0.1, part 3)

| cells | generator | size | ports |
|---|---|---|---|
| `quad_{s,m,l}` | cross-coupled quad, A's half then B's below and B's then A's above | native 1/0.5, p 2/1, native 4/0.5 um; 1, 2, 3 units a half | DA, DB, GA, GB, S (met3), B (met2) |
| `array_{s,m,l}` | equal units in named groups, common centroid | n 2/0.5 groups 1, 2, 4, 8 in 3 rows; p 3/1 the trim DAC's groups 1, 2, 4, 8, 16 and a fixed 16 in one row; p 4/2 the same and a dump group of 2 in 7 rows | a drain a group, G, S (met3), B (met2) |
| `ptap_ring_{s,m,l}` | one n transistor whose only body tap is a p-tap ring round it | n lvt 2 x 1/0.5, native 4 x 1/0.5, n lvt 8 x 4/1 | D (met2), G, S, B (met1) |
| `nwell_ring_{s,m,l}` | one p transistor in an n-well whose only tap is an n-tap ring | 2 x 1/0.5, 4 x 2/1, 8 x 4/2 | D (met2), G, S, B (met1) |
| `ptap_ring_odd`, `nwell_ring_odd` | the same at a ring length whose corner contacts once lost li1 enclosure | n lvt and p lvt 1 x 0.42/0.41 | D (met2), G, S, B (met1) |

### Drawn context (release 0.1 repair)

Every matched row now holds enough dummy gates to keep its active gates 6 um of diffusion from
the row's ends, rows of p devices sit in one n-well each, and the SPICE carries each gate's sa
and sb. `make context` simulates every matched cell with and without sa and sb at tt, ss and ff
and prints the shift of its matched figure against a 0.2 % target (doc/context.md). The guard
ring's corner contacts keep li1's 80 nm enclosure at every ring length.

The matched rows now also draw the native nfet_03v3_nvt, under one thick-oxide marker. The
ring's tap is one closed loop, contacted all round and labelled B on its met1 loop; since it is
the cell's only body contact, LVS shows that it is the transistor's body. `make geometry` also
checks every quad and array for centroids and dummies, and every ring for closure (one tap
polygon with one hole that holds every gate). The guide to every cell and generator, with
examples and areas, is `doc/primitives.md`.

The tap strip generator (`noalay/primitives/tap.py`) draws a p-tap or an n-tap in its own
n-well. A strip holds no device, so the sign-off LVS cannot judge it alone: place it in a cell
with the transistors whose body it is, as every transistor cell here does.

### The transconductor, by hand analysis (release 0.2, step 1)

The conveyor's differential difference transconductor is the generated cell `ddt`
(`noalay/fdccii/netlist.py` through `noalay/templates/subckt.spice.j2`, sizes in
`noalay/fdccii/sizing.py`). It holds M1-M8 in halves a and b, the four native bias pairs with
their VB servo, both load mirrors with their degeneration and cascodes, and the cascodes on the
DDT drains.

| port | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.4 to 1.6 V, VSS = 0 |
| Y1, Y2, X1, X2 | in | the transconductor's inputs, about VCM |
| E, F | out | the two output currents, Ie_b - If_b and If_a - Ie_a |
| VCM, VCN, VCP | in | input common mode and the n and p cascode gates |
| IREF | in | reference current into the cell, for Vs = IREF x R_s |

`make hand` runs `python -m noalay.fdccii.hand` at the specification's 27 points (one ngspice
session a process corner), compares each hand figure with a second simulation and writes
`doc/hand_analysis.md`. It takes about 6 minutes on 3 cores and is not part of CI. pytest runs
its tt point and 16 mismatch samples.

### The conveyor on its schematic (release 0.2, step 2)

`make fdccii` writes build/spice/fdccii.spice: the top cell `fdccii` with the transconductor
`ddt` and the reference `bias` as subcircuits. Every element is a kit device. You feed it only a
supply; it makes its own reference, with a start-up circuit, and its own VCM.

| port | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.4 to 1.6 V, VSS = 0 |
| Y1, Y2 | in | voltage inputs; drive them about VCM |
| X1, X2 | in/out | VX12 follows VY12; the current into each X is copied to its Z |
| Z1, Z2 | out | current outputs, IZ1 = IX1 and IZ2 = IX2, common mode held at VCM |
| VCM | out | the common mode that X and Z are held to |
| TRIM4..0 | in | trim code, each pin at VDD (1) or VSS (0); 16 (TRIM4 high) is mid-scale |

`signoff run signoff/fdccii.toml` runs the benches of the locked table on the schematic at the
27 points, at the crossings (ss_rclow and ff_rchigh at 1.4 V, -20 and 85 C) and, for psrr, on 40
mismatch samples at tt:

| bench | what you get |
|---|---|
| `benches/dc.sp` | the gain of every 25 mV step with VY12 held at each level, IZ/IX at +-100 uA, supply current |
| `benches/ac.sp` | RX, bandwidth and peaking with 2 pF on each X, PSRR to VX12 and to X's common mode, noise |
| `benches/startup.sp` | power-up and recovery from each rail, 12 us a window, judged by `python3 -m noalay.fdccii.settle` |
| `benches/apps.sp` | gain-1, 2 and 4 amplifiers with 2 pF on each X and Z, transimpedance |
| `python3 -m noalay.fdccii.tc` | dc and ac again with every res_xhigh_po body length scaled by sky130.lib.spice's TC |
| `python3 -m noalay.fdccii.calibrate` | the trim search on each mismatch sample at tt, VX12 before and after it |

The start-up bench's end state is a .op at full supply. It must agree with the hand analysis's
VCM, supply current, NB and NBB at the same corner and point (`benches/startup_expected.csv`), and
each window must end on that state: supply current, bias lines, both half currents, E, F, the
output gate drives and VX12. The sign-off's models hold res_xhigh_po flat over temperature, so
the tc bench stands in for the TC at -20 and 85 C. The results, each row at its worst point, are
in `doc/schematic_results.md`. The layout, and so every extracted item, is step 4 and stands in
signoff/pending.

`python -m noalay.fdccii.cell_hand --work build/cell_hand --doc doc/cell_hand.md --expected
benches/startup_expected.csv` is the whole cell's hand analysis: supply current by branch, the
headroom table, the X common-mode loop and the start-up bench's expected end state, at the 31
points of the locked table (crossings included), with the resistors flat, with sky130.lib.spice's
TC and, for the supply current, with the combined model's tc1. It also steps the X common-mode
loop's reference at every point and prints the overshoot, decay and settling, and its quiescent
current and supply current by branch. With `--bandwidth` it runs the ac bench at ss 1.4 V 85 C, so
that you see a current cut's bandwidth before the cut goes in. It took 575 s with `--jobs 3` and
is not part of CI; pytest runs its tt point. Add `--expected-only` to rewrite only
`benches/startup_expected.csv`, in seconds, after a change to the reference or the bias lines.

`python -m noalay.fdccii.cmloop --corner tt --process tt --vdd 1.5 --temp 27 --work build/cmloop`
reads the X common-mode loop at one point in about 15 s: the closed loop's response to a 10 mV reference step
and, at tt, the loop gain by double injection beside the L-C break. Add `--res` and `--cap` for a
crossing and `--tc` for the resistors' TC.

Code: `noalay/tech/sky130/` (layer map read from the kit's Magic technology file, device-size
rules read from the kit's model files, drawing rules, laygo2 grids, device templates),
`noalay/export/` (GDS and SPICE writers), `noalay/primitives/` (one generator per primitive),
`noalay/build.py` (the cell list), `noalay/checks/` (the geometry check), `noalay/celltable.py` (the
cell table of doc/primitives.md), `noalay/fdccii/` (the conveyor's sizes, netlist, hand analysis and
the kit's mismatch figures), `noalay/sim/` (ngspice decks and runs), `benches/` (ngspice decks).

### Trim DAC and calibration (release 0.2, step 3)

The trim DAC sits inside `ddt`. A copy of M19's current (mtc, 1/29.8 of its W/L) feeds a diode of
9 units, and a unit array of nfet_01v8_lvt 2.62/16 drawn by the array generator (groups 1, 2, 4, 8
and 16, a fixed 16, and dummies) mirrors it. Bit k passes its group to F's side of the
transconductor under the cascode, or feeds it from VDD when the bit is 0. The fixed 16 always draw
from E's side, so code 16 balances the two. The netlist takes the array's own SPICE, with each
gate's sa and sb.

The 5-bit trim (TRIM4 is the MSB, and a pin at VDD is a 1) raises VX12 as the code rises, by about
2.15 mV a code at tt 1.5 V 27 C. Mid-scale is code 16. `python3 -m noalay.fdccii.calibrate` finds
the code of one part at one supply and temperature. It runs `benches/trim.sp`, the follower of dc.sp at
VY12 = 0, in one ngspice session in pipe mode. The deck is sourced once, and each trial code is set
by altering the sources Vtrim4..Vtrim0 and solving an op. The search is a successive approximation
from the MSB that keeps a bit while VX12 is still below zero. The final code and its two neighbours
are then compared, and the code of least |VX12| is chosen (on an exact tie, the one nearer 16, then
the lower). The first trial is code 16, which is also the untrimmed reading.

| figure | what it is |
|---|---|
| `offset_mv` | \|VX12\| at the chosen code |
| `offset_raw_mv` | \|VX12\| at code 16 |
| `vx_raw_mv` | VX12 at code 16, with its sign |
| `code` | the chosen code |

Every op is guarded. X's common mode must lie within 20 mV of VCM, and the supply current within
20 % of the hand analysis's value at the same point (`benches/startup_expected.csv`) plus the
current that VX12 drives: VX12 / 10 kOhm through the bench's load and the same again through the
Z copies, 2 |VX12| / 10 kOhm in all. A guard that
trips, an ngspice error, an op that does not converge, a print that is missing or not a finite
number, or an ngspice that exits or stops answering ends the run with a non-zero exit. A dead or
latched part therefore never passes with VX12 = 0. A further line gives the number of ops, the
time of the `source` (one model load), the time of the search and the whole sample's time in
model loads.

The sign-off runs it as the command bench `trim` on the mismatch samples of offset_trimmed and
offset_untrimmed. To run one sample yourself, give the point and the seed:

    python3 -m noalay.fdccii.calibrate --corner tt --vdd 1.5 --temp 27 --seed 5

The header is then the project's own (the corner's process, res and cap from
`signoff/fdccii.limits.toml`, mismatch on with `.option seed=5`), and `--seed 1` reproduces the
sign-off's sample 1. `--netlist` picks another netlist (default `build/spice/fdccii.spice`) and
`--work` the run folder (default `build/calibrate/CORNER_VDD_TEMP_seedN`). Add `--transfer` to
measure VX12 at all 32 codes in one session. It prints a table of VX12 and each step, the end-point
LSB (`lsb_mv`), the greatest and least step, the worst DNL with its code, and the range below and
above mid-scale. It exits non-zero when a step is over 2.5 mV or a DNL is past 0.25 LSB.

Each op starts from `benches/trim_nodeset.spice`, a `.nodeset` on every node of the cell at tt
1.5 V 27 C and code 16, so that it converges by direct Newton in about 10 iterations. With dc.sp's
coarse nodesets alone, every op falls back on gmin stepping. A node that rises with the supply is
set against `{vdd}`, so that the set also serves 1.4 and 1.6 V. The TRIM pins and the DAC's switch
nodes follow the code and are left out, because a value from code 16 on them sent code 15 of seed 5
into a state with VX12 at -4.7 V. `make nodesets` rewrites the file after `make fdccii` (`make test`
does both), and you must rewrite it after every change to the netlist. A run without the file stops
with an error. The deck solves with KLU, which halves each op's time against Sparse 1.3. The source
takes 0.7 to 1.0 s and each op about 0.15 s, so a sample of 5 to 7 ops takes 1.5 to 2 s, or about
2.3 model loads. `--transfer` takes about 6 s.

The tt file serves tt and every point above -20 C. At tt 1.4 V, ss 1.4 V, ss 1.5 V and ff 1.4 V,
all at -20 C, the search starts instead from a node set of its own point
(`benches/trim_nodeset_ss_1.4_-20.spice` and the like), because from the tt file the schematic can
settle in a spurious state there or reach its op only by gmin stepping. `make nodesets` writes each
of these files from the nominal part's power-up at that point (the supply and TRIM4 ramped from 0
in 1 us, 30 us in all), leaves out the nodes that follow the code, and checks the state with
guarded ops at codes 16 and 15. A listed point whose file is missing or garbled stops with an
error. ss_rclow 1.4 V -20 C has no file, and its transfer stops on a spurious state. The
offset_trimmed_cold row reads the trimmed offset at tt and ss at 1.4 V -20 C.

The trimmed offset is held to 1.5 mV only at the supply and temperature where the search ran. The
offset_trimmed row calibrates each sample at the point where it is read, and nothing binds a code
that is carried to another point. A code found at 1.5 V and 27 C and kept at -20 C, or at another
supply, fails that limit on some mismatch samples: the offset left at the search's point moves
with Gm and the unit current, so a sample trimmed to just under 1.5 mV at 27 C ends above it when
it is cooled or its supply is lowered with the same code. Run the search at the point of use.

### Planted faults

Each fault is a patch in `tests/faults/` that the sign-off applies to a copy of the project. The
design never carries a switch for it.

| fault | what the patch does | row that must fail |
|---|---|---|
| no_startup | removes the reference's start-up device | startup |
| calibration_sign_flip | flips the search's bit decision, so it runs to code 0 or 31 | offset_trimmed |
| m3_double_width | draws M3 of both halves at twice the width | offset_trimmed |
| trim_msb_open | cuts the MSB group's drain from its switches | offset_trimmed |

### Mismatch samples of the whole conveyor

`python -m noalay.fdccii.samples` runs the dc bench, and with `--trim` the calibration search, on
mismatch samples 1 to N at tt 1.5 V 27 C under the sign-off's own header (`.option seed=N`). It
prints each sample's least and greatest gain, IZ/IX error, supply current, untrimmed VX12, code and
trimmed offset against the rows' limits, and a summary with the untrimmed sigma. A sample whose
bench fails, or whose dc bench draws a supply current more than 20 % from the hand analysis's
value at tt 1.5 V 27 C (a spurious operating point), is reported and the run goes on, and the
command exits non-zero at the end.

    python -m noalay.fdccii.samples --samples 40 --jobs 2 --trim --work build/samples --out build/samples/mc.md

## What stands in for what

- laygo2 exports GDS through gdspy. PyPI serves gdspy 1.6.13 here only as a source archive that
  is compiled at install, and gdspy is superseded by gdstk; so the project writes GDS through its
  own gdstk exporter (`noalay/export/gds.py`) and does not install gdspy. Where laygo2 stalls
  (boolean shapes, rings, MIM), klayout.db draws.
- laygo2 imports PyYAML and matplotlib when it is imported but does not declare them; the
  project lists both.

Docs: `doc/primitives.md` (every cell and generator, with examples), `doc/design.md` (choices
and findings), `doc/design_review.md` (the review table), `doc/context.md` (the context figure,
generated by `make context`), `doc/hand_analysis.md` (the transconductor's figures, generated by
`make hand`), `doc/cell_hand.md` (the whole cell's hand analysis), `doc/schematic_results.md` (the
conveyor's rows on its schematic), `doc/ci_budget.md` (CI wall times), `CHANGELOG.md` (the release 0.1
bar and its misses).
