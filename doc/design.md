# Design notes

Choices made while building, and what the kit's files and runs on this machine showed. A
figure names the run that made it.

## Release 0.1, part 1: technology and device templates

### Layer map, device rules, grids

- `noalay/tech/sky130/layers.py` reads every GDS layer number from the `calma` lines of the
  kit's Magic technology file (`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, cifinput
  section); a missing file, section or layer is an error, and no number is typed in.
- `noalay/tech/sky130/devices.py` reads the size limits from the kit's model files at run time:
  the lvt devices from the continuous library, the native from its discrete bins (finding 1).
  Every template calls `check_mos` before drawing; an error names the rule and the value.
- `noalay/tech/sky130/rules.py` holds the drawing rules, named as the kit's rules name them.
  Where the templates draw more than a rule asks, the comment says so (for instance metal
  enclosure of via1 at 85 nm on all four sides, where via.4a asks 55 and via.5a asks 85 on two
  adjacent sides).
- `noalay/tech/sky130/grids.py`: a laygo2 placement grid per cell (x at the row's gate pitch,
  y at the row heights: tap row, then device row) and routing grids for li1, met1 and met2 at
  width + spacing, with the project's own mcon and via1 templates. The cells of this part are
  placed on the placement grid; no cell is routed on the routing grids yet (each template
  draws its own straps).

### The MOS template

One drawing for all three devices (`noalay/tech/sky130/templates.py`), bottom to top: body tap
row; source strap (met1); diffusion with nf gates between nf + 1 contact columns, sources on
the even columns and drains on the odd ones; a poly gate bar above the diffusion with one
contact per gate and a met1 strap. Drains join on a met2 strap across the diffusion, so no two
nets cross on one layer. Gate pitch = L + 2 x 60 nm + 170 nm (licon.11 asks 55 nm; 60 keeps
the pitch on the 10 nm grid).

- p device: one n-well round the p diffusion and its n-tap (180 nm, diff/tap.8 and .10).
- native: nsdm, lvtn round the gates, hvntm round the diffusion, one native-gate mark (81/60)
  per gate as Magic's own device generator places it, and one thick-oxide marker (75/20)
  round the whole device and its tap, 300 nm past both.
- The netlist writes a device of nf fingers as `W = per-finger width, m = nf`, never nf
  (finding 2).

Every coordinate the template draws lies on the 5 nm manufacturing grid, and `Drawing.rect`
refuses one that does not. A gate's contact sits at the grid point at or left of the gate's
middle, which is off the grid when L is an odd multiple of 5 nm (finding 4).

Each diffusion stays within 15 um of a tap of the other type (LU.2, LU.3). A finger up to
13.245 um wide has one tap row below it. A wider finger also has a tap row 0.825 um above its
gate strap, and a finger over 25 um is split into rows of equal width (within 5 nm), with a tap
row between every two (finding 5). The rows are joined by three rails: sources on met2 over the
first contact column, gates on met2 0.49 um right of the last column, drains on met3 over the
first drain column, each row's drain strap widened under its via2 so that via2.4a holds. Every
tap row's strap runs left to a body rail on met2, so that each tap reaches B through metal and
not only through the well or substrate, which LVS would also accept. Only the bottom row and
the bottom tap carry labels, so that a broken rail shows in LVS instead of being joined by a
repeated label. The SPICE keeps one line a device; LVS merges the rows.

Measured: `signoff run signoff/primitives.toml` in `.ci/run` on a clean clone of ef30e7f
(2026-12-23): drc (KLayout sky130A_mr.drc and Magic's full rules), lvs and pex pass on all 13
cells. Gate area (poly AND diff read back from the GDS) equals W x L x fingers in every cell
(`tests/test_gds_devices.py`), and every vertex of every cell lies on the 5 nm grid.

| cell | fingers x W/L (um) | rows a finger | area um2 (run above) |
|---|---|---|---|
| nfet_01v8_lvt_s | 1 x 0.42/0.35 | 1 | 2.584 |
| nfet_01v8_lvt_m | 4 x 1/0.5 | 1 | 10.249 |
| nfet_01v8_lvt_l | 10 x 2/2 | 1 | 88.369 |
| nfet_01v8_lvt_odd | 6 x 3.66/1.835 | 1 | 72.165 |
| nfet_01v8_lvt_wide | 10 x 21.9/0.475 | 1, tapped above too | 209.07 |
| pfet_01v8_lvt_s | 1 x 0.42/0.35 | 1 | 3.019 |
| pfet_01v8_lvt_m | 4 x 1/0.5 | 1 | 11.125 |
| pfet_01v8_lvt_l | 10 x 2/2 | 1 | 92.316 |
| pfet_01v8_lvt_odd | 5 x 0.65/3.655 | 1 | 52.364 |
| pfet_01v8_lvt_wide | 2 x 58.07/1.405 | 3 | 304.53 |
| nfet_03v3_nvt_s | 1 x 0.42/0.5 | 1 | 6.468 |
| nfet_03v3_nvt_m | 4 x 1/0.6 | 1 | 18.003 |
| nfet_03v3_nvt_l | 16 x 0.42/0.8 | 1 | 58.998 |

### Findings

1. **Native bins depend on the model library.** "Noalay architecture", section 1, says any
   native finger off the listed bins fails in ngspice. That holds for the kit's discrete
   library (libs.tech/ngspice), not for the continuous one (libs.tech/combined), which the
   sign-off command simulates: its native cards cover W 0.42 to 101 um and L 0.5 to 0.908 um
   without gaps. Run: `tests/cases/models/native_bins.sh` (results below). The project keeps
   to the nine characterised bins, read from the discrete tt corner file and the model file
   it includes, because the kit's notes on its combined models say micro-binned models are
   accurate only at the sizes that were characterised.
2. **Fingers are written as m, not nf.** ngspice picks the lvt model bin from the instance's
   total W when nf is given, so W = 0.8 um with nf = 2 (0.4 um a finger, under the 0.42 um
   minimum) finds a model, and W = 0.42 or 0.6 um with nf = 2 stops on BSIM4 parameter errors;
   a native with nf = 2 finds no discrete bin. With W a finger and m fingers every size above
   runs, and `check_mos` judges W a finger. Runs: one ngspice `.op` per size, continuous and
   discrete libraries, 2026-12-23 (decks not kept; the case is the rule in `devices.py` and
   its tests).
3. **Tap strips are signed off inside cells with devices.** The sign-off LVS reports "the
   schematic holds no device" for a bare tap strip, which is a wire by design. Release 0.1
   part 1 listed six bare strips (ptap and ntap at three sizes) with 'tool:' rows and an own
   connectivity check in their place. They are no longer cells of the library: a strip is
   signed off where it is used, as the body tap of every transistor cell now and inside the
   guard-ring cells of release 0.1 part 3, each of which encloses a transistor, so LVS proves
   the strip is that device's body net. The strip generator (`noalay/primitives/tap.py`)
   stays for your own layouts. The connectivity check and its tests were removed, because
   with no bare strip left they would be a second LVS. What no cell signs off yet: an n-tap
   strip in a well of its own, away from a p device (the ring cells will).
4. **Gate contacts off the grid at odd L.** With L an odd multiple of 5 nm, the gate's middle
   is off the 5 nm grid, and the template centred each gate contact there. KLayout reported
   x.1b OFFGRID on npc, licon, li, mcon and m1 for 10 of 36 random sizes (issue report, on
   01f1781). The six sizes of that report, built as cells and run through
   `signoff run CONFIG --only drc,lvs` on a configuration listing only them, failed with
   01f1781's template and pass with the fix. The first n and p sizes are listed cells
   (`*_odd`).
5. **One tap row below reaches only 14.2 um of finger.** A random draw over the whole
   accepted range (`python -m noalay.random_cells --seed 20261223`, 36 sizes, W log-uniform
   0.42 to 1010 um) passed LVS on all 36 after finding 4's fix, but 11 cells failed Magic's
   LU.2 or LU.3 (diffusion more than 15 um from a tap), all with a finger wider than 14.2 um,
   and three very wide p cells also failed nwell.4. With the tap rows and split fingers above,
   the same 36 pass drc and lvs. Two of them are listed cells (`*_wide`).

Random draws at this review, `signoff run build/random_SEED.toml --only drc,lvs` after
`python -m noalay.random_cells --seed SEED --count 36` (a score, not a gate):

| seed | drawn on | drc | lvs |
|---|---|---|---|
| 20261223 | finding 4's fix only | 25 of 36 cells (11 fail LU.2 or LU.3, 3 of them nwell.4 too) | 36 of 36 |
| 20261223 | findings 4 and 5 fixed, tap rows on the body rail | 36 of 36 | 36 of 36 |
| 31 | as above, a seed not drawn before | 36 of 36 | 36 of 36 |

Native bins run (finding 1), `PDK_ROOT=/opt/pdk tests/cases/models/native_bins.sh`,
2026-12-23:

| W (um) | L (um) | continuous (libs.tech/combined) | discrete (libs.tech/ngspice) |
|---|---|---|---|
| 0.42 | 0.5 | runs | runs |
| 0.43 | 0.5 | runs | no model |
| 0.42 | 0.55 | runs | no model |
| 1 | 0.6 | runs | runs |
| 1 | 0.7 | runs | no model |
| 2 | 0.5 | runs | no model |
| 10 | 0.5 | runs | runs |
| 10 | 0.6 | runs | no model |
| 0.42 | 0.8 | runs | runs |
| 4 | 0.8 | runs | no model |

'no model' is ngspice's 'could not find a valid modelname'.

## Release 0.1, part 2: matched primitives

### The resistor

`noalay/tech/sky130/resistor.py` draws res_xhigh_po at the kit's widths (0.35, 0.69, 1.41, 2.85
and 5.73 um, read from the kit's model file): a poly body of width W under the poly resistor
marker between two contact heads of the kit's contact length (2 um), with psdm, npc and urpm
over the whole. The cell puts a p-tap strip, labelled B, 0.615 um below the poly, which keeps
poly.9 (0.48 um) and the psdm spacing (psd.2). The SPICE line is the kit's width-named
subcircuit with the drawn L, for instance `XR1 P M B sky130_fd_pr__res_xhigh_po_0p35 L=1.75`.
The shortest L is 0.51 um: at 0.50 um Magic's DRC flags P+ poly.1a, because it measures the
body without the marker's 80 nm reach into each head.

The sign-off LVS compares the resistor's width (by its subcircuit name) and L within 1 %. A
scratch run with L = 40 in the schematic against 42.3 drawn failed LVS, and so did the 0p69
subcircuit against a 0.35 um drawing. `tests/test_res.py` also holds the marker read back from
the GDS to the SPICE W and L to the nm.

| cell | W x L (um) | squares | by hand, tt (ohm) | ngspice .op, tt (ohm) |
|---|---|---|---|---|
| res_xhp_s | 0.35 x 1.75 | 5 | 12695 | 12695 |
| res_xhp_m | 0.69 x 6.9 | 10 | 21764 | 21764 |
| res_xhp_l | 1.41 x 42.3 | 30 | 62530 | 62530 |

The hand figure takes the tt model's own terms: 2000 ohm a square over an effective width
W - 0.056 um (less 0.0672 x (0.69 - W) below 0.69 um) and a body length L - 0.0592 um, plus
two heads of 188.2 / (W_eff + 1.41) ohm each. The plain 2000 L / W is 27 % low for the s cell.
The simulated figure is one `ngspice -b` run at tt with 1 uA into each cell; `tests/test_res.py`
repeats it for one size and allows 2 %.

### Matched rows

The mirror and the pair share one row drawing (`noalay/primitives/rows.py`). A row holds units
of two fingers that share a drain column (source, gate, drain, gate, source), so neighbouring
units share a source column and every drain belongs to one unit. A dummy gate at each end sits
between the outer source column and an end column. The end column's met1 runs from the source
strap up to the dummy's gate strap, so each dummy has its drain, gate and source on S.

- Drains meet on met2 tracks inside the diffusion, one track a drain net, 460 nm apart. A
  row with two drain nets therefore needs W >= 0.78 um, and the generator refuses less.
- Gate bars are split by unit. Gates meet on met2 tracks over the gate straps, one a gate net.
  The mirror's input units are diodes: their drain columns rise to their own gate strap.
- Sources meet on the met1 strap below the diffusion.
- Every track and the source strap run right to one met3 rail a net, 0.7 um apart, which
  joins the rows and carries the port label. Every row has a tap row below and above, and
  every tap row is tied to B on a met2 rail at the left.

The mirror puts its units in an order that reads the same from either end (`OOIOO` for 1:4),
so the input and output centroids both lie on the row's middle; a size where both unit counts
are odd has no such order and is refused. The pair draws two rows, `ABBA...` over `BAAB...`,
so both centroids lie on the middle of the two rows.

| cell | device | W/L a finger (um) | rows | order | ports |
|---|---|---|---|---|---|
| mirror_1to4_s | nfet_01v8_lvt | 1/0.5 | 1 | OOIOO | IN OUT S B |
| mirror_1to4_m | pfet_01v8_lvt | 2/1 | 1 | OOIOO | IN OUT S B |
| mirror_1to4_l | nfet_01v8_lvt | 2/4 | 2 | OOIOO | IN OUT S B |
| ccpair_s | nfet_01v8_lvt | 1/0.5 | 2 | AB / BA | DA DB GA GB S B |
| ccpair_m | pfet_01v8_lvt | 2/1 | 2 | ABBA / BAAB | DA DB GA GB S B |
| ccpair_l | nfet_01v8_lvt | 4/1 | 2 | ABBAABBA / BAABBAAB | DA DB GA GB S B |

The 1:1 (`OIIO`) and 1:2 (`OIO`) mirrors are built in `tests/test_matched.py`. A scratch
configuration listing an n 1:1, a p 1:2 and an n 1:2 mirror (W/L 1/0.5) passed
`signoff run --only drc,lvs,pex` on 2026-12-23.

### Geometry checks

`make geometry` runs `noalay/checks/geometry.py` on every mirror and pair cell. It reads the
written GDS and the cell's SPICE only. Gates are poly AND diff, and their nets come from a
connectivity extraction of the GDS (klayout.db, labels on li1 to met3). Each gate is matched
to the SPICE transistor with its gate and source/drain nets. A matched group is two or more
non-dummy transistors of one model, W and L. The check prints one line per check per cell:

| check | passes when |
|---|---|
| read | the GDS has one top cell of the cell's name, the SPICE one subckt, and every gate is a rectangle with diffusion on both sides |
| devices | every gate matches a transistor, no two non-dummy transistors share terminals, and each has m gates |
| centroid | the centroids of every group lie within one gate pitch of each other (the least centre distance of two neighbouring gates, read from the GDS) |
| dummies | every row with a gate of a group ends in a dummy gate at both ends and holds exactly two (the count the rule asks is twice the rows counted in the GDS) |

Only a failing dummies line says "dummy count", which the drop_dummy fault looks for.

### Measured

`signoff run signoff/primitives.toml` in `.ci/run` on a clean clone of ad8866c (2026-12-23):
drc, lvs and pex pass on all 22 cells, the drop_dummy fault is caught, and the geometry check
passes its 24 lines. The mirror ratio error is the bench's figure on the extracted netlists.

| cell | area um2 | cell | area um2 | cell | area um2 |
|---|---|---|---|---|---|
| mirror_1to4_s | 42.436 | ccpair_s | 65.431 | res_xhp_s | 11.61 |
| mirror_1to4_m | 86.893 | ccpair_m | 164.01 | res_xhp_m | 23.035 |
| mirror_1to4_l | 451.98 | ccpair_l | 364.22 | res_xhp_l | 123.71 |

| mirror | ratio error at tt | ss | ff |
|---|---|---|---|
| mirror_1to4_s | 1.213 % | 0.768 % | 1.680 % |
| mirror_1to4_m | 0.113 % | 0.732 % | 1.072 % |
| mirror_1to4_l | 0.652 % | 0.504 % | 0.802 % |

The stretch row asks at most 2 %, and the worst is 1.680 % (mirror_1to4_s at ff).

A second simulation of the s mirror's figure, the W = 1, L = 0.5 line of
`tests/cases/models/mirror_sizes.sh` (a schematic deck written apart from the bench), gave
1.2128 % against the bench's 1.2128 % on the extracted cell at tt, so the wiring adds no
measurable error at this current.

### Findings

6. **A mirror's ratio error is set by the drain voltage difference.** At 10 uA in and the
   output at 0.75 V, the input sits at its VGS, and the error grows as VGS falls below the
   output's VDS. The first mirror_1to4_l (W/L 4/2, 2 rows) gave 2.63 % at tt
   (`signoff sim signoff/primitives.toml mirror --corner tt`, 2026-12-23), above the 2 %
   stretch row, although its L was four times that of the s cell (1.21 %). One ngspice `.op`
   per size of a schematic 1:4 mirror (input m = 2, tt; `PDK_ROOT=/opt/pdk
   tests/cases/models/mirror_sizes.sh`, 2026-12-23) showed the trend: at W = 4 um, L = 0.5,
   1, 2 and 4 um gave VGS = 0.554, 0.558, 0.585 and 0.634 V and errors of 4.6, 3.6, 1.6 and
   0.66 %, and at W = 1 um, L = 2 um, VGS = 0.753 V gave -0.02 %. The l cell is now W/L 2/4.
7. **The primitives specification has no binding row.** Its one row, mirror_ratio_error, is
   stretch, and the sign-off spec check fails with "no binding row is measured by a bench"
   even though benches/mirror.sp runs and the row is met. The item stays in signoff/pending
   as a 'tool:' row, with the bench's figures, and the project adds no binding row of its own.
   The release bar of release 0.1 (`signoff run signoff/primitives.toml --release`, nothing
   open) cannot pass while this holds.
8. **A matched row is within tap reach only up to W = 26.4 um.** Its tap rows sit below and
   above it and the fingers are not split, so a 1:2 mirror at W = 32 um failed Magic's LU.2 at
   9 points near the row's middle (scratch run, 2026-12-23). The row generator now refuses a W
   that puts the row's middle more than 14 um from its tap rows: above 26.405 um for a mirror
   and 25.945 um for a pair, which has a second gate track. For wider devices, draw more rows.

Sizes at the generators' corners (odd L, the narrowest W, three rows, a 1:3 mirror, odd W and
the widest W of each generator): `.venv/bin/python tests/cases/matched/corner_sizes.py OUT`,
then the two commands it prints, on a62cb6a (2026-12-23). drc and lvs
passed 8 of 8 cells, and the geometry check passed its 32 lines.

## Release 0.1, part 3: quads, unit arrays and guard rings

### Native devices in matched rows

The row drawing of part 2 now takes the native nfet_03v3_nvt as well. Each native row gets the
same thick-oxide layers as the transistor template (hvntm 185 nm round the diffusion,
areaid_lvid over every gate), and the whole cell, tap rows included, lies in one hvi marker
300 nm past the cell's box. The tap rows sit where they sit for lvt rows, which already keeps
the 370 nm of diff/tap.15b between n-diffusion and p-tap. The lvt cells of part 2 did not
change: a klayout XOR of every layer of mirror_1to4_{s,m,l} and ccpair_{s,m,l}, built before and
after the change, was empty, and their SPICE was byte-identical.

### The cross-coupled quad

`noalay/primitives/quad.py` splits each of the two devices into two halves of `units` units and
puts them on the diagonals of two rows (`AAABBB` over `BBBAAA` for three units). Both centroids
lie on the middle of the two rows. The ports are those of the pair. S is the terminal that the
two devices share, which is the sources of a differential pair or the common drain of a pair of
followers (the transistor is symmetric). The conveyor's bias pairs M9-M16 are natives, so two of
the three listed sizes are native.

| cell | device | W/L a finger (um) | units a half | rows |
|---|---|---|---|---|
| quad_s | nfet_03v3_nvt | 1/0.5 | 1 | AB / BA |
| quad_m | pfet_01v8_lvt | 2/1 | 2 | AABB / BBAA |
| quad_l | nfet_03v3_nvt | 4/0.5 | 3 | AAABBB / BBBAAA |

### The unit array

`noalay/primitives/array.py` places N equal units, each of two fingers sharing its drain, in
named groups with a common gate G and source S. Each group's name is its drain port. Slot s of
the array (row-major) is paired with slot N - 1 - s, its mirror through the middle, and the
pairs are dealt to the groups in proportion to their counts (Tijdeman's chairman assignment), so
every group's centroid lies exactly on the middle and no group sits in one block. A group with
an odd count takes the middle slot. Only one group may be odd, and the array must then have an
odd number of rows and of units a row. The trim DAC's groups (1, 2, 4, 8, 16 and a fixed 16)
total 47 units, which is prime, so they fill one row. Adding a dump group of 2 makes 49, a
square of 7 x 7.

| cell | device | W/L (um) | groups | rows | slot map, bottom row first |
|---|---|---|---|---|---|
| array_s | nfet_01v8_lvt | 2/0.5 | D1 1, D2 2, D4 4, D8 8 | 3 | D8 D4 D8 D8 D2 / D4 D8 D1 D8 D4 / D2 D8 D8 D4 D8 |
| array_m | pfet_01v8_lvt | 3/1 | B0 1, B1 2, B2 4, B3 8, B4 16, F 16 | 1 | B0 in the middle of 47 units |
| array_l | pfet_01v8_lvt | 4/2 | as array_m, and X 2 | 7 | B0 in the middle of 7 x 7 units |

Each row holds a met2 drain track for every group, even a group that has no unit in that row,
so W must be at least 0.46 um a group less 0.14 um (1.7 um for four groups, 2.62 um for six).
The generator refuses a narrower W and names the group count.

### Guard rings

`noalay/primitives/ring.py` draws a tap ring round an inner box: four tap sides that overlap at
the corners, contacted all round, with an li1 loop and a met1 loop that carries the label B. A
p-tap ring lies in psdm; an n-tap ring lies in nsdm in one n-well that also covers everything
inside. `ring_round` puts a ring round a laygo2 design, 145 nm past its drawn shapes (245 nm
with thick oxide, for diff/tap.15b). The ring cells hold one transistor drawn by the template
without its own tap, so the ring is the only body contact and LVS proves that the ring is the
device's body net. The generator refuses a device whose diffusion lies more than 14 um inside
the ring, which keeps latch-up reach with 1 um to spare.

### Ring closure check

`make geometry` runs the ring check on every ring cell. It merges the cell's tap shapes from the
GDS and passes when exactly one merged polygon has holes, that polygon has exactly one hole, and
every gate (poly AND diff) lies inside the hole. Only an opened ring's line says "ring open",
which the open_ring fault looks for. `tests/faults/open_ring.patch` stops the right side of the
tap 100 nm short of the top side. `tests/test_faults.py` builds ptap_ring_s and nwell_ring_s
with and without it and shows that the patched tap has no polygon with a hole, the SPICE is
unchanged, and the check fails. `tests/test_ring.py` writes rings by hand: a gap of one grid
step fails, the same ring closed passes, a ring round no device fails, two loops fail, and a
loop with two holes fails.

### Measured

`.ci/run` on a clean clone of b4d47c6, pinned to 2 cores (2026-12-23): pytest 457 passed;
`make geometry` printed 60 PASS lines and no FAIL; `signoff run signoff/primitives.toml` passed
drc, lvs and pex on all 34 cells and caught both faults (drop_dummy and open_ring). Its verdict
was `SIGNOFF OPEN primitives (not signed off): 5 passed; open: spec; not applicable: lef,
rebuilt, goals`. The areas are in the cell table of doc/primitives.md. As a hand check, the
area of quad_s (74.659 um2) is the product of the GDS box that the build prints, 9.535 x 7.830
um.

The release bar, `signoff run signoff/primitives.toml --release`, run on the same build
(2026-12-23), ended `SIGNOFF FAIL primitives (not signed off): 5 passed; failed: spec; not
applicable: lef, rebuilt, goals`. The spec check is the only failure, for the reason of finding
7, so release 0.1 is not cut.

Sizes at the generators' corners: `tests/cases/matched/corner_sizes.py` now also builds native
quads (W 10 um, and L 0.6 um), a native mirror, pair and array, an array of one unit a row, and
eight ring cells (the shortest L, an odd L, a 10 um and a 16-finger native, and n and p devices
at the reach limit, 35 fingers of 26.62 um). On the tree of b4d47c6 (2026-12-23) drc, lvs and pex
passed 22 of 22 of these cells and the geometry check passed its 72 lines. From 9e273a7 it also
puts rings round three whole matched cells (the n and p mirrors mirror_1to4_s and _m, and the
native quad quad_s). On 9e273a7 (2026-12-23) drc, lvs and pex passed 25 of 25 and the geometry
check passed its 90 lines.

Random sizes, a score and not a gate: `python -m noalay.random_cells --seed 4 --count 8
--generators quad array ring` draws eight sizes of each of the three generators over their whole
accepted range (lvt W and L even in log, native bins, one to three units a half, two to five
groups of up to nine units, one to sixteen fingers in a ring, up to a 527 um finger). With the
generators of 9e273a7 and the random module of e14b1ba (2026-12-23), `signoff run --only drc,lvs` passed 24 of 24 and the
geometry check passed its 80 lines. The transistor draws of earlier seeds are unchanged.

### Findings

9. **laygo2's Design.bbox does not give the drawn box.** It counts only instances, by their
   origin and size, so it leaves out plain Rects (an n-well, the hvi marker, the body rail) and
   shapes below an instance's origin. On b4d47c6's first build the build printed 8.70 x 7.23 um
   for quad_s, whose GDS was 9.535 x 7.830 um. The build now prints the box of the shapes as the GDS writer places them
   (`noalay.export.gds.extent`), and `tests/test_export.py` compares it with klayout's box of
   the written GDS for three cells.
10. **An open ring can pass DRC and LVS.** The patch's 100 nm gap breaks diff/tap.3 in DRC. A gap
    of 270 nm or more with no contact in it would break no spacing rule, and the substrate or
    n-well still joins both ends, so LVS would pass. This is reasoning and was not run. The ring
    check is the guard.
11. **The centroid rule does not see groups placed in blocks.** Centroids within one pitch hold
    for `PPQQQQPP` as well as for a spread order. The array generator spreads its groups, but
    no check reads the spread from the GDS. `tests/test_array.py` keeps the case as a listed
    miss (an expected failure).
12. **A ring round a block with its own taps broke the implant spacing.** `ring_round` kept
    145 nm from the block's shapes, which is enough for a single transistor but leaves the
    ring's psdm 20 nm from the psdm of the block's own p-tap rows, where psd.2 asks 380 nm.
    The first corner run with the ringed blocks, on b4d47c6's ring generator (2026-12-23),
    failed KLayout's psdm.1 and nsdm.1 on all three of them. `ring_round` now keeps 505 nm (380 nm plus the implant's 125 nm
    past the ring's tap) from the block's shapes on the ring's own implant. The six ring cells
    did not change (a klayout XOR of every layer against the b4d47c6 build was empty), and
    `tests/test_ring.py` measures the psdm spacing round mirror_1to4_s on the written GDS.
13. **The thick-oxide marker sat off its cell.** The transistor and matched-row generators placed
    hvi 300 nm round laygo2's Design.bbox, which starts at the first instance's origin rather than
    at the lowest shape. In nfet_03v3_nvt_s the marker reached 115 nm past the shapes on the left and
    175 nm below them, but 485 nm past them on the right and 790 nm above. DRC passed both ways. From
    dfbbdbd the marker lies 300 nm past every drawn shape (`noalay.primitives.mos.wrap_thick_oxide`,
    from the writer's extent). A klayout XOR against the b4d47c6 build changed only hvi, and only
    in the five native cells: nfet_03v3_nvt_{s,m,l}, quad_s and quad_l. Their areas in `.ci/run`
    on dfbbdbd are 5.7195, 16.243, 52.173, 75.559 and 220.87 um2. Before, they were 6.4677, 18.003,
    58.998, 74.659 and 219.27 um2, and the part-1 table above gives the earlier run's figures.
    drc, lvs and pex passed on all five.

## Release 0.1 repair: drawn context and ring corners

### Drawn context

The kit's BSIM4 models shift a gate's current with its distance to the two ends of its
diffusion (the instance parameters sa and sb, in um under the kit's `.option scale=1u`). For
nfet_01v8_lvt the lod parameters are kvth0 7.9e-9 and ku0 -2.7e-8, referred to 3 um. The
sign-off's extraction writes neither parameter, so the extracted ratio of benches/mirror.sp cannot
see this stress. An ngspice probe here (tt, one transistor of W 1 um and L 0.5 um at VGS 0.7 V)
gave 14 % less current with sa = sb = 0.29 um than without sa and sb, and 8 % more with both at
100 um.

Every generator now writes one SPICE line a gate, `NAME_k ... nf=1 sa=.. sb=..`, with the distances
taken from the same gate positions that the row is drawn from. The sign-off's LVS merges the lines.
It passed on all 36 cells, and on the 12 matched and 21 transistor and ring cells in scratch runs
before that. Each matched row holds enough dummy gates at each end to put every active gate 6 um
of diffusion in, counted at the row's gate pitch (`noalay.primitives.rows.dummy_count`). The
geometry check holds its own copy of that count (`noalay.checks.geometry.dummy_count`) and reads
the gate length from the GDS, never the dummies.

Rows of p devices now sit in one n-well each, with their own tap rows below and above, 1.27 um
apart (nwell.2a). Every gate's nearest n-well edge is then the bottom of its own well, 1.320 um
away, in every row. The kit has no well-proximity model, so this is kept by geometry alone.

### Context figure

`make context` (`python -m noalay.context`) reads each matched cell's SPICE and GDS and checks
every gate's sa and sb against the drawing to the nm. It then runs one ngspice deck a corner with
each cell twice, as written and without sa and sb, and prints the shift of the cell's figure:
the mirror's ratio, the pair's and quad's imbalance at equal gate voltage, and each array group's
current a gate against the array's mean. The target is 0.2 % at tt, ss and ff. doc/context.md is
its page, generated on d8162f6.

The first reach was 4 um, and four cells missed at it (742a58a, 2026-12-24). Their worst shifts were mirror_1to4_l -0.241 %, array_s -0.256 %,
array_m -0.250 % and array_l -0.240 %. A sweep of the reach, with every matched cell rebuilt
(`tests/cases/matched/reach_sweep.py REACH OUT`, which builds at the given reach and runs the
context figure, on 742a58a), then gave these worst shifts:

| reach | mirror_1to4_s | mirror_1to4_m | mirror_1to4_l | array_s | array_m | array_l |
|---|---|---|---|---|---|---|
| 4 um | -0.134 | 0.189 | -0.241 | -0.256 | -0.250 | -0.240 |
| 5 um | -0.072 | 0.098 | -0.115 | -0.186 | -0.213 | -0.155 |
| 6 um | -0.003 | 0.044 | -0.115 | -0.108 | -0.186 | -0.155 |

The pairs and quads stay at 0.000 %, since A and B hold the same set of sa and sb. In an array the
group of fewest units (D2, B0 and X) moves most, because it sits near the row's middle while the
mean takes in units nearer the ends.

As a second simulation, `tests/test_context.py` builds mirror_1to4_s again with one dummy a side
and runs both at tt in one deck. The one-dummy copy gives -1.323 %, the review's own ngspice run
gave -1.32 %, and an exploration deck here gave -1.323 % at tt, -1.219 % at ss and -1.405 % at ff.
The test asks for -1.32 % within 0.15 % and the built cell within 0.2 %.

### Ring corners

The bottom and top contact lines of a guard ring kept only licon.7's 120 nm from the tap's end,
while their li1 strip starts 60 nm in. At ring widths where (width - 170 nm) mod 340 nm falls in
0 to 35 nm, the corner contact was then only 60 nm from the li1 end, against li.5's 80 nm. The
lines now keep 140 nm (`LINE_END`). A layer-by-layer XOR showed the six earlier ring cells
unchanged. A scan on the 5 nm grid found 8 failing widths in every 340 nm for both kinds, about
12 %, not the review's 44 of 170 at W 0.42, which was not reproduced. `ptap_ring_odd` and
`nwell_ring_odd` (1 x 0.42/0.41 um) are listed cells at such a width.

### Measured

`.ci/run` on a clean clone of aa5e2c5, pinned to 2 cores (2026-12-24), took 203.8 s: pytest
526 passed and 1 expected failure (the listed miss of finding 11), `make geometry` printed 76 PASS
lines and no FAIL, and `signoff run signoff/primitives.toml` ended `SIGNOFF PASS primitives: 6
passed; not applicable: lef, rebuilt, goals`. The release bar, `signoff run
signoff/primitives.toml --release`, run on that CI build on the same 2 cores, ended with the same
line in 58.5 s. drc, lvs and pex passed on all 36 cells, and both faults were caught. The mirror
ratio errors, now a binding row (at most 2 %), were:

| cell | tt | ss | ff |
|---|---|---|---|
| mirror_1to4_s | 1.213 % | 0.768 % | 1.680 % |
| mirror_1to4_m | 0.113 % | 0.732 % | 1.072 % |
| mirror_1to4_l | 0.652 % | 0.504 % | 0.802 % |

They are the sign-off's extracted figures, without sa and sb, and match the part-2 figures.

On d8162f6 (2026-12-24), `tests/cases/matched/corner_sizes.py` with `signoff run --only
drc,lvs,pex` passed 25 of 25 cells, and its geometry check printed 107 PASS lines and no FAIL.
A new random draw, `python -m noalay.random_cells --seed 20261226 --count 8 --generators mos quad
array ring`, passed drc 32 of 32 and lvs 32 of 32, and its geometry check printed 96 PASS lines
and no FAIL. It is a score, not a gate. The ring draw of the corner fix (seed 20261225, 8 rings)
passed drc and lvs 8 of 8, though none of its rings fell on a width that failed before.

### Findings

14. **The drawn context moved matched figures by up to 1.4 %.** With one dummy a side the 1:4
    mirror's ratio moved by -1.32 % at tt through sa and sb alone. Dummies to 6 um hold every
    matched cell within 0.186 % (array_m at ss). The cost is area, as the table below shows.
15. **Ring corner contacts lost li1 enclosure at some widths.** See Ring corners above.
16. **One n-well round seven rows left matched p devices at unequal distances from its edge.**
    In array_l, the group means of each gate's distance to the nearest edge ran from 1.320 um to
    18.790 um (B0, in the middle row). With one well a row every group's mean is 1.320 um.
17. **The release bar passes, but release 0.1 is not cut.** "Noalay architecture", section 8,
    cuts no release tag while signoff/pending holds a row, and it still holds the 34 rows of the
    conveyor. The version stays 0.1.0.dev0, and CHANGELOG.md records the bar's run.

Areas, um2, from the sign-off reports of the `.ci/run` of dfbbdbd (one dummy a side) and of
aa5e2c5 (dummies to 6 um, one well a p row):

| cell | dfbbdbd | aa5e2c5 |
|---|---|---|
| mirror_1to4_s | 42.436 | 80.316 |
| mirror_1to4_m | 86.893 | 135.65 |
| mirror_1to4_l | 451.98 | 523.28 |
| ccpair_s | 65.431 | 145.4 |
| ccpair_m | 164.01 | 320.45 |
| ccpair_l | 364.22 | 500.76 |
| quad_s | 75.559 | 162.16 |
| quad_m | 164.01 | 320.45 |
| quad_l | 220.87 | 373.82 |
| array_s | 176.71 | 311.58 |
| array_m | 745.68 | 804.76 |
| array_l | 1839 | 2893.9 |

## Release 0.2, step 1: the transconductor by hand analysis

### The cell

The cell `ddt` is written by `noalay/fdccii/netlist.py` from `noalay/templates/ddt.spice.j2`, with
the sizes of `noalay/fdccii/sizing.py`. Its ports are in the README. Device names follow the
paper's Section 2 where the role is the same.

| group | devices | device | size, W/L (um) | what it does |
|---|---|---|---|---|
| DDT, halves a and b | m1a-m8a, m1b-m8b | nfet_01v8_lvt | 3/8 (24 um2) | M1-M4 take Y2, Y1, X2, X1, M5-M8 the shifted b, a, c, d; Ie = I1 + I4 + I5 + I7, If = I2 + I3 + I6 + I8 |
| n cascodes | mcea, mcfa, mceb, mcfb | nfet_01v8_lvt | 16/1 | hold all four DDT drains at VCN less one VGS |
| load mirrors | m19 (diode), m18 (copy); m37 (diode), m17 (copy) | pfet_01v8_lvt | 50/2, each in its own n-well tied to its source | half a copies Ie_a into F, half b copies If_b into E |
| degeneration | r19, r18, r37, r17 | res_xhigh_po, W 5.73 | L 30 (about 10.6 kOhm) | 0.14 V at tt |
| p cascodes | mc19, mc18, mc37, mc17 | pfet_01v8_lvt | 20/0.5 | gates at VCP; the diode's gate is taken from its cascode's drain |
| bias pairs | followers m9-m12, sinks m13-m16 | nfet_03v3_nvt | 32 fingers of 4/0.5 in series (64 um2) | shift Y1, X1, Y2, X2 down by Vs to b, d, a, c |
| VB servo | mrf, mrs (replica pair), mvb (VB diode), rs, mn0-mn3, mp0, mp1, mia, mib, mla, mlb, mvp | natives as the pairs, lvt 2/2 and 2/1 | rs: res_xhigh_po W 0.69, L 21 | a five-transistor amplifier sets VB until the replica follower at VCM drops IREF x R_s |

The servo's amplifier compares t, which sits R_s x IREF above the replica's source, with VCM and
drives a pMOS into the native VB diode, so the sinks copy the replica pair's current. An nMOS
copy of IREF takes the R_s current back out of the replica's source.

### The bench

The cell's bench (`noalay/templates/ddt_bench.sp.j2`) drives Y and X about VCM from ideal
sources and holds E and F at 0.7 V. VCM is the gate of an lvt replica of M1 fed by an ideal
5 uA, so Vov1 follows the temperature as the plan's reference would make it. VCN comes from a
1/8 lvt diode at 5.5 uA, and VCP sits 0.3 V under the gate of a degenerated load replica at
13 uA. IREF is an ideal 2 uA. These bias sources belong to the bias block of step 2.

The first bench took VCP from a pMOS diode at 3 uA. At ss, 1.4 V, -20 C it left M19 0.11 V from
source to drain against a VDSAT of 0.17 V, and M19 in triode pulled the diode node down by about
0.1 V. A bench source that followed the mirror's own gate settled in spurious states (see
finding 18). The replica has neither fault.

### What the analysis computes

`python -m noalay.fdccii.hand` runs one ngspice session a process corner on the kit's
continuous models, alters the supply and temperature inside it and prints every device's
operating point. For each device it takes K = gm^2 / (2 ID) and VT = VGS - 2 ID / gm, the
square-law device with the same current and gm. A series string of fingers is folded into one
device by solving its inner nodes.

- Gm by the paper's Eq. 18, K VB; by K Vs; and from the devices, (gm1 + gm2) / 2 - (eta5 gm5 +
  eta6 gm6) / 2 per half, with each follower's gain eta = gm / (gm + gmbs + gds + gds of its
  sink). All three are compared with the slope of If - Ie over VY12 = +-10 mV.
- Vs from the node voltages, the least M5-M8 overdrive (VGS - VTH of the model) with VY12 and
  VX12 both at +200 and at -200 mV, and every DDT device's saturation margin.
- Vcmirror by Eq. 20 on one supply, with Keff by Eq. 21, and Ve - Vf at the DDT drains.
- R_ef from the devices' gds through the cascode formula, against the slope of the held
  output's current over +-10 mV.
- Offset sigma per matched group from the kit's matching constants (`noalay/fdccii/mismatch.py`),
  referred through each device's gm over the halves' Gm, and checked against 40 mismatch samples.
- The cell's current summed over the devices, against the supply source less the bench's own.
- The followers' pole, the mirror pole, and the window of E and F inside which both of the
  output's cascodes stay saturated.

Every figure that rests on a resistor is printed twice: as simulated, and with each resistor's
body length scaled by the kit's own tc1 and tc2 (tc1 = -2.47e-3/K at the nominal sheet
resistance), because ngspice applies none (finding F9). A third pass feeds IREF with the current
a beta multiplier would give, scaled by K R_s^2 at the typical point over K R_s^2 at each point.

### Choices

1. **Vs is 138 mV at tt** (2 uA into R_s). Over the 27 points the servo holds Vs between 115 and
   161 mV, because R_s follows the kit's resistor corner. The first sizing, at 170 mV, left M5-M8
   at 2 mV of overdrive at ss, 1.6 V, -20 C, where Vov1 falls to 286 mV.
2. **M20/M21 (M38/M39) leave the cell.** The cascodes hold the DDT drains alike: without the
   composite shift Ve - Vf stays within 10.9 mV at every point. With two native diodes in the
   mirror's diode branch, the branch drops about 0.1 V more, and at ss, 1.4 V, -20 C Ve - Vf
   is -73.5 mV and a DDT device leaves saturation by 4.5 mV (`make hand`, section "With the
   composite shift"). The paper needs the composite because it has no cascodes.
3. **Load degeneration of 0.14 V at 0.14 V of overdrive.** The mismatch of a degenerated load goes
   as sigma VT / (Vov / 2 + I R), so the voltage is spent on the resistor rather than the
   overdrive. The diode branch is the tight path at 1.4 V: VDD - I R - VSG(M19) must clear the
   diode-side cascode and the DDT drain, and at ss, 1.4 V, -20 C it leaves Vcmirror at 0.487 V,
   with the diode-side cascode near the edge of saturation (Ve - Vf -10.9 mV at ss 1.4 V 27 C).
   Each load sits in its own n-well tied to its source, which takes the body effect out of that
   path.
4. **Offset budget.** By hand the untrimmed sigma is 7.8 mV at tt (M1-M8 4.1, bias pairs 3.8,
   loads 5.4 mV), and 40 mismatch samples give 7.65 mV about a mean of 0.95 mV. The worst point is
   ff, 1.4 V, 85 C at 11.4 mV, over the 10 mV budget, where Gm is lowest. The trim range of
   -38..+36 mV reaches 3.2 sigma there and 4.6 sigma at tt, on its shorter side.
5. **The reference current for R_s must follow 1/K.** With a flat IREF, Gm per half runs from
   8.81 to 18.17 uS (spread 2.06, or 2.55 with the resistor's TC). With a beta-multiplier current
   the spread is 1.51 as simulated and 1.63 with the TC, the least M5-M8 overdrive rises to
   59.2 mV, and the worst sigma is 10.3 mV at ss, 1.4 V, -20 C. The rest of the spread is the
   resistor's own corner and TC, since Gm then follows 1 / R. Step 2 builds that multiplier.

Three sizings were run through `make hand`'s analysis (scratch runs on 2026-12-24, flat IREF):

| sizing | DDT | natives | loads, degeneration | Vs at tt | least M5-M8 overdrive | worst sigma | least Gm R_ef |
|---|---|---|---|---|---|---|---|
| 1 (first bench VCP) | 3/8 | 16 x 1/0.5 in series, 2 strings | 40/2, L 40 | 170 mV | 2.2 mV | 11.4 mV | 33 |
| 2 (first bench VCP) | 3/8, Icm 6.5 uA | 32 x 4/0.5 in series | 40/1, L 32 | 137 mV | 80.6 mV | 16.2 mV | 13 |
| 3 (the cell) | 3/8 | 32 x 4/0.5 in series | 50/2 in own wells, L 30 | 138 mV | 36.9 mV | 11.4 mV | 57 |

### Measured

`make hand` on f738237 (2026-12-24, cores 2 to 5, three sessions at once) wrote
doc/hand_analysis.md. Its figures:

| figure | tt 1.5 V 27 C | worst | worst at | plan's target |
|---|---|---|---|---|
| Gm per half, simulated | 12.71 uS | 8.81 / 18.17 uS | ff 1.4 V 85 C / ss 1.6 V -20 C | spread <= 1.4 |
| Gm from the devices against the .dc slope | +0.4 % | 0.7 % | ss 1.4 V -20 C | |
| K Vs, K VB against the slope | -11.5 %, -41.5 % | 13.4 %, 46.3 % | | |
| Vs | 137.8 mV | 114.9 / 161.4 mV | ff 1.4 V -20 C / ss 1.6 V 85 C | 100 to 200 mV |
| least M5-M8 overdrive at +-100 mV an input | 95.6 mV | 36.9 mV | ss 1.6 V -20 C | >= 50 mV |
| Vcmirror | 0.751 V | 0.487 V | ss 1.4 V -20 C | |
| Ve - Vf at the DDT drains | 0.7 mV | 10.9 mV | ss 1.4 V 27 C | |
| R_ef, simulated (hand within 1.0 %) | 15.45 MOhm | 6.52 MOhm | ff 1.4 V 85 C | |
| Gm R_ef | 196 | 57 | ff 1.4 V 85 C | >= 33 |
| offset sigma | 7.8 mV (40 samples: 7.65) | 11.4 mV | ff 1.4 V 85 C | <= 10 mV |
| current of the cell | 72.5 uA | 84.6 uA | ff 1.6 V 85 C | 30 + 12 uA in the plan |
| followers' pole | 11.5 MHz | 8.0 MHz | ss 1.4 V -20 C | above the loop |
| mirror pole | 12.7 MHz | 11.2 MHz | ss 1.4 V 85 C | above the loop |

The cell's 72.5 uA includes 54 uA in M1-M8 (the plan had 30) and 9.5 uA in the four pairs and the
replica, 16.9 uA at ff 85 C. pytest runs the tt point and 16 mismatch samples on every CI run.

### Findings

18. **The resistor model admits spurious operating points.** res_xhigh_po's body resistance is
    rbody (1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2)) with bp2 = -0.1228, so it falls through zero
    at about 155 V across R_s and 185 V across a degeneration resistor, and turns negative.
    ngspice settled in such states at a few points (a degeneration node at -6e7 V, or 6.4 kV
    across R_s). The analysis
    refuses any point or step with a node more than 50 mV outside the rails, or a slope of the
    wrong sign, and runs that point again alone with other convergence options. The sign-off's
    benches in step 2 meet the same model.
19. **The native's mismatch is larger than the plan's 6 mV um.** The kit's nfet_03v3_nvt scales
    the constant by 1.37 x (0.26/W + 0.974), 8.5 mV um at W 4 and 10.1 mV um at W 1.
20. **Eq. 21 as printed is the square root of the composite K.** Two square-law diodes in series
    act as one device with 1/sqrt(Keff) = 1/sqrt(K20) + 1/sqrt(K21). Eq. 20 with that Keff gives
    the simulated Vcmirror to 0.1 mV at every point of the composite variant.
21. **Gm is K (Vov1 - eta Vov5), not K Vs.** The followers' gain is about 0.93, so K Vs reads
    11.5 % low at tt and up to 13.4 % low. Eq. 18 reads 41.5 % low at tt and up to 46.3 %, because
    the followers' body effect puts Vs 47 mV above VB at tt.
22. **Two poles sit inside a 15 MHz loop.** The followers' pole is 8.0 MHz at ss, 1.4 V, -20 C
    (3.8 MHz with the beta-multiplier current, whose lower Vs starves the pairs), and the mirror
    pole is 11.2 MHz. Step 2's loop budget must carry them, or the pairs' current and the loads'
    area change.

## Release 0.2, step 2: the whole conveyor on its schematic

### The cell

`python -m noalay.fdccii.netlist` (`make fdccii`) writes build/spice/fdccii.spice from the sizes
of `noalay/fdccii/sizing.py`. The file holds three subcircuits: `ddt` (step 1's transconductor,
mirrors and Vs servo), `bias` (the reference) and the top cell `fdccii`, whose ports are those
of "Noalay architecture", section 2.1. Every device is a kit device, one SPICE line a finger;
the capacitors are cap_mim_m3_1 and the resistors res_xhigh_po. TRIM4..0 are ports that reach
nothing yet: the DAC is step 3, so a trim code has no effect on this netlist.

| block | devices | what it does |
|---|---|---|
| reference | mp1-mp3, m1, m2, r1 (5 x 34.2 um of res_xhigh_po_1p41), cmr (0.8 pF) | I0 = VGS(m1)/R1 held by m2's common-source feedback, Miller-compensated across m1; 2 uA a unit at tt |
| start-up | mp6, mn6 (sense), msu (12 x 0.42/8 pMOS, gate at VSS), msense, mstart | while the core draws nothing, rs rises and mstart lifts rb1; once the core runs, msense holds rs low |
| unit gates | mp4/mn4 (NB), mn5/mp5 (PB) | each gate from its own diode, so the conveyor's gate load stays out of the core loop; units are pfet 8/4 and three nfet 8/4 in series |
| beta multiplier | mbp1-mbp3, mbn1-mbn3, mbn2 (4x), rbt (2 x 13.7 um), mbsu, mbsense, mbstart | NBB, a current that follows 1 / (K R^2), feeds R_s of the Vs servo through mibb, mpbb, miref |
| bias lines | micm + mcm (VCM: 5 uA into an lvt 3/8 replica of M1), micn + mcn (VCN: 5.5 uA into lvt 1.46/8), micp + mcp (VCP: 4 uA through pfet 0.6/2) | VCM is the block's output and the Y drivers' common mode |
| class AB stacks | mivbn, m23n, m24 (VBN); m22, m23p, mivbp (VBP) | translinear replicas of one output finger and one floating device, 2 uA each |
| class AB stages | mt1/mt2 (top sources, 2 x pfet 48/8), mb1/mb2 (bottom sinks, 2 x nfet 1/8), mfn/mfp (floating nMOS 4/1 and pMOS 8/1), mop/mon (10 x pfet 2/0.5, 10 x nfet 0.5/0.5) | F drives X1's stage and E drives X2's; E and F are the nMOS gates, ET and FT the pMOS gates above them |
| Z copies | mzp1/mzn1, mzp2/mzn2 | 1:1 with the output devices |
| Miller compensation | cc1, cc2 (11.5 x 11.5 um MIM) with rc1, rc2 (4 um of res_xhigh_po_1p41) | X to F and X to E |
| X common-mode feedback | rx1, rx2 (res_xhigh_po_0p35, 35 um, about 240 kOhm each), mq1/mq2 pair, mqd/mqo load, rxz + cxo (2 x 31.5 um MIM, about 4 pF), mie/mif injectors, mse/msf standing sinks | an integrating pair with a zero drives equal pMOS currents into E and F |
| Z common-mode feedback | mza/mzb pairs against VCM, mzdz/mzdv diodes, mzu/mzd | equal currents into Z1 and Z2, no resistor on Z |

### Choices

1. **Class AB with a floating pair driven from one side.** E and F carry the transconductor's
   error current and sit at the output nMOS gate. A top source (4 uA) feeds ET above each of
   them, and a floating nMOS and pMOS pass that current down to E; a bottom sink takes it out
   again. The pair's gates come from the two stacks, so VGS(mon) + VGS(mfn) equals the n stack
   and VSG(mop) + VSG(mfp) the p stack, and the quiescent current is ten times the stack's
   2 uA. The first draft split E into a mirror-side and a DDT-side node around the pair
   (Monticelli's form); the pMOS gate then had to sit at the mirror copy's ceiling, VDD less
   0.62 V, which a pMOS output at ff 85 C (VSG 0.36 V) cannot use.
2. **The floating devices are lvt, not native.** A native floating nMOS at L 0.5 um runs at
   0.3 V of VDS while its replica in the stack runs at its own VGS; its DIBL put 114 uA into the
   outputs where the stack asked for 20 uA. lvt devices at L 1 um track their replicas.
3. **Replicas use the output devices' finger width.** A replica of W 1 um against an output of
   W 10 um was 28 % off by narrow-width effect alone; every replica is one finger of the device
   it copies.
4. **The X common-mode loop integrates.** A one-stage pair into E and F had to trade its error
   against its crossing: at the gm that holds X within 5 mV of VCM it crossed near 13 MHz with
   16 to 27 degrees of margin. The pair now drives its own output node xo, which holds 4 pF in
   series with 35 kOhm to VDD, and xo drives equal pMOS injectors into E and F. The tail of
   8 uA slews xo fast enough that a release from either rail comes back in about 2 us.
5. **The loads are 25/1, not 50/2.** The transconductor's common-mode transconductance (4.5 to
   6.3 x Gm, finding F8) is cancelled only below the mirror pole; above it the common mode feeds
   back positively into E and F. With 50/2 loads the mirror pole (about 11 MHz) let the X
   common mode ring and bang between the rails. 25/1 loads raise the pole about fourfold; their
   offset term roughly doubles (step 3 measures it).
6. **The Vs servo has a dominant pole.** Without one, the servo oscillated near 170 kHz, VB
   swung 0.07 to 0.16 V and the X and Z common modes wandered by 0.6 V. A 0.8 pF MIM from its
   amplifier's output to VDD settles it.
7. **Miller compensation with a zero.** 11.5 x 11.5 um MIM (about 0.27 pF) with 4 um of
   res_xhigh_po_1p41 (about 6 kOhm) in series. Without the resistor, a capacitor that holds
   1 dB of peaking at ff, 1.6 V, -20 C leaves 12.3 MHz at ss, 1.4 V, 85 C; with it both rows hold
   at those points (scratch runs of benches/ac.sp, 2026-12-24).
8. **VCN sits lower.** The 1/8 diode of step 1's bench put the DDT drains at 0.47 V and left
   E at 0.60 V too close to its cascodes; a 1.46/8 diode puts the drains near 0.36 V.
9. **No overload clamp.** A detector on xs driving pMOS clamps into E and F turned the
   overload into a relaxation oscillation with the slow common-mode loop; the integrating loop
   recovers from either rail by itself.
10. **The benches steer the operating point.** Each bench sets `.nodeset` values for every
    conveyor's inner nodes (finding 25).

### Findings

23. **The X common mode latched at VDD on the first drafts.** With X at a rail the DDT asks
    several times its current, the diode side of each mirror runs out, and E and F fall to
    0.1 V, which holds X at VDD (the second review's case 2). Only a loop that can inject tens of
    uA into E and F gets out; the integrating loop's injectors do.
24. **The VB servo of step 1 oscillates in the whole cell.** Step 1 ran it at DC only.
25. **Newton fails on the whole cell from an unguided start.** An unguided .op passes through
    states far outside the rails (the resistor model's power overflows, "out of range for ^",
    which voids a sign-off run), and a .dc sweep with two conveyors in the deck needed gmin
    stepping at every step: 80 s a point, 100 CPU minutes for the dc bench over 27 points.
    With nodesets on the reference's, servo's and stacks' nodes and the other instance powered
    down, the same sweep takes 21 s.
26. **The sign-off's ngspice settings change how the cell converges.** Under `ngbehavior=hsa`
    a .dc sweep of the whole cell fails Newton at every 25 mV step and falls back on gmin
    stepping, and a transient with `uic` starts from the `.nodeset` values, not from 0 V. So
    benches/dc.sp measures its sweeps as slow ramps and holds in one transient (20 s a point;
    at tt, 1.5 V, 27 C its step gains are within 2e-4 of the .dc sweep's, and its IZ/IX and
    supply current equal them), the nodesets that hang from the supply are written against
    {vdd}, and benches/startup.sp sets `.ic` of 0 V on every node it steers and takes the .op
    with a flat supply before it writes the ramp into the source. The repair replaced the ramp by
    held levels (finding 30).
27. **The quiescent current falls at ss, 1.4 V, -20 C.** The p stack (VSG of one output pMOS
    finger plus the floating pMOS's, about 1.35 V there) leaves VBP at 0.03 V, its sink drops
    out and the output stages run at 7.4 uA instead of 20 uA. The hand analysis, which counts
    ten stack currents, is then 34 % over the simulated supply current, and the start-up
    bench's end-state check fails at that point. Wider floating devices (16/1 and 32/1) raised
    it to 11.2 uA in a scratch run; that change is not in this netlist.
28. **The no_startup fault cannot be judged by signoff yet.** Without mstart the reference stays
    off from a 1 us ramp: the start-up bench prints 20 at tt, 1.5 V, 27 C and at ss, 1.4 V, 85 C
    (the supply holds at 17 uA; scratch runs of the patched netlist through benches/startup.sp
    and `python3 -m noalay.fdccii.settle`, 2026-12-24), against 5.52 us on the clean netlist at
    tt. The .op of the patched netlist still lands in the working state, since the nodesets
    steer it there; only the transient shows the dead start. signoff refuses the [[fault]] while
    the clean netlist misses spec:startup at ss, 1.4 V, -20 C.

### Measured

Every row at its worst point is in doc/schematic_results.md (`signoff run signoff/fdccii.toml`
on the step-2 netlist), and the whole cell's hand analysis in doc/cell_hand.md. The reference
alone (a scratch study of four candidates over the 27 points, both ways of the resistor) moves its
unit current 1.47 times as simulated and 1.49 times with the TC restored; with `mstart` deleted it
starts at none of the 27 points, and with it every unit current is within 1 % of its DC value by
3.3 us.

## Release 0.2, step 2 repair: benches that can fail

The netlist is unchanged. The benches were rewritten so that every figure of the conveyor's
sign-off can fail when the part is wrong, and the locked table gained the crossings, the tc rows
and psrr on 40 samples. The figures below come from `signoff run signoff/fdccii.toml` on 6 cores,
2026-12-24, on the tree of 55fca71 ("the repair run"), unless a row names another run.

| bench | what changed |
|---|---|
| dc | VY12 is held at each of the 17 levels in one transient (Gear, 100 ns steps, 1.5 us a level, 2 us for the first), so each step gain is read on a settled level. A 1 TOhm shunt on every node lets the two conveyors' .op converge at ss, 1.4 V, -20 C. |
| ac | Supply rejection is measured on the follower that gives the gain (a last one-point .ac with the supply driven), so each mismatch sample is held against its own gain. psrr_xcm_db gives the supply's reach to X's common mode. |
| startup | Windows of 12 us. The .op is checked against the hand analysis's VCM, supply current, NB and NBB at the same corner and point, and each window's end against the .op on the supply current, NB, NBB, both half currents, E, F, the output gate drives and VX12. startup_us and recovery_us are printed beside settle_us. |
| apps | 2 pF on each X and on each Z. |
| tc | New command bench: dc and ac on a copy of the netlist with every res_xhigh_po body length scaled by sky130.lib.spice's TC. |

### Findings

29. **The crossings break the X common-mode loop.** At ss with low passives, 1.4 V, -20 C, X's
    common mode cycles at 10.4 MHz in the start-up bench, the .op reaches only the transient
    fallback, and the ac bench peaks 4.31 dB. The dc bench, with no 2 pF on X, stays quiet there
    (0.98022), and its worst crossing step, 0.9799999869 at 85 C, misses by 1.3e-8. The
    ff_rchigh points pass all three crossing rows. The bandwidth row is not held at the crossings,
    but the step-2 ac bench gave 13.0 MHz at ff_rchigh 1.4 V 85 C (a scratch `signoff sim`).
30. **The held gain clears the ramp's miss, and the TC takes it back.** Held levels give
    0.98005 at ff 1.4 V 85 C where the ramp gave 0.97978. With the resistors' TC restored the
    same point gives 0.97874 and RX 150.55 Ohm, both over their limits.
31. **The combined models' res_xhigh_po is not sky130.lib.spice's even at 27 C.** A w 0.35, l 35
    resistor reads 257.9 kOhm at tt in the sign-off's models, against 200.6 kOhm through
    sky130.lib.spice; the 219.25 kOhm of the plan is its value at the low resistor corner. The tc
    bench therefore scales by the ratio to 27 C, which agrees within 0.04 % at -20 and 85 C
    (tests/test_tc.py). Scaling the length also scales the body's capacitance (-7.3 % at 85 C),
    a listed miss of that test.
32. **Supply rejection is poor on real samples.** psrr_db is 37.36 to 90.09 dB over 40 samples,
    median 51.39, with 32 under 60 dB. Three samples are voided by the sign-off because the
    kit resistor's body prints "out of range for ^" while the .op is searched.
33. **The X resistance has two states on some samples.** RX reads 612 and 578 Ohm on samples 5
    and 10 at tt, and 78.5 and 89.4 Ohm when ngspice takes another convergence path. No row
    runs RX on samples, so this is the project's own pending item.
34. **A dead beta multiplier hides from the common modes.** Without its start-up device the
    multiplier stays off, yet X and Z settle and the supply is only 4.6 % low. NBB (17 mV), the
    half currents (+27 %) and the supply current show it, which is why the start-up bench now
    holds them (a scratch run of tests/test_startup_bench.py's patched netlist).
35. **Resistor TC by the library.** With sky130.lib.spice's TC the supply current reaches
    291.5 uA at ff 1.6 V 85 C (doc/cell_hand.md) and the tc bench 291.1 uA there, both under
    300 uA. The combined model's tc1, kept as a sensitivity, gives 310.1 uA.
36. **The dc bench has a second state and leans on a fallback at one crossing.** Solved as a cold
    .op at VY12 = -200 mV under the sign-off's settings, the follower twice settled with VX12
    near 0, which is why the dc bench holds its levels in one transient. At ss_rclow, 1.4 V, -20 C
    the bench's .op still needs ngspice's transient fallback, whose state is right today but not
    guaranteed (a listed miss of tests/test_dc_bench.py). The sign-off's `ngbehavior=hsa` and
    ngspice's defaults give step gains 2e-6 apart at 27 C but about 1e-4 apart at ss, 1.4 V, -20 C,
    so the .dc comparison of the test holds at 27 C only. The bench's own accuracy is about 1e-6
    (against 3 us holds and 20 ns steps), so crossing_gain's 1.3e-8 miss at ss_rclow, 1.4 V, 85 C
    is within it; the row stays listed as missed.

## Release 0.2, step 2 second repair: common mode, class AB bias and supply current

This repair changes the netlist. The X common-mode loop is read on the closed loop, the class AB
stacks lose their body effect, and the bias branches give back current for the resistor's TC.
The figures come from `signoff run signoff/fdccii.toml` on the tree of e793c99, 2026-12-24 ("the
common-mode run"), and from `python -m noalay.fdccii.cell_hand --work build/cell_hand --doc
doc/cell_hand.md --expected benches/startup_expected.csv --jobs 3 --bandwidth` on the same
netlist ("the hand run", 575 s), unless a finding names a scratch run.

| part | step 2 | now | why |
|---|---|---|---|
| floating pair | nMOS 4/1, pMOS 8/1, pMOS well at VDD | nMOS 16/0.5, pMOS 8/0.5, pMOS well at its source | VBP at ss 1.4 V -20 C (finding 37) |
| stack replicas m23n, m23p | the floating devices' size, m23p's well at VDD | 32/0.5 and 16/0.5, at the floating devices' current density, m23p's well at its source | the same |
| n stack feed mivbn | a PB unit | a copy of the top source (48/8) on PT | saturated at ss 1.4 V -20 C (finding 38) |
| top and bottom sources | two fingers a side | one finger a side | class AB current for the TC budget |
| Miller resistors rc1, rc2 | 4 um | 10 um | peaking at the crossings (finding 44) |
| X common-mode tail mqt | four NB units | six nfet 32/1 on a diode QN of its own, fed by a PB unit | tail in saturation (finding 41) |
| X common-mode pair, loads, injectors | 2/4, 2/2, 4/2 | 3/4, 24/2, 8/2 | loads at the injectors' current density, so xo sits at qd with X at VCM |
| X common-mode sense | rx1, rx2 only | rx1, rx2 each bypassed by 10 x 10 um MIM | the sense node's pole (finding 42) |
| X common-mode integrator | 2 x 31.5 um MIM, 24 um zero | 3 x 31.5 um MIM, 11 um zero | closed-loop decay at ss_rclow 1.4 V -20 C |
| VCN and VCP lines | feed 22/4, diode 1.46/8; two sinks, diode 0.6/2 | feed 8/4, diode 0.53/8; one sink, diode 0.6/4 | current budget (finding 43) |
| Z common-mode tails | an NB unit | nfet 8/4, 6 in series | current budget |

### Reading the common-mode loop

`python -m noalay.fdccii.cmloop` runs one point. On an analysis copy of the netlist it steps the
reference of the X common-mode pair (mq2's gate) by 10 mV and prints the overshoot, the decay per
period and the settling of X's common mode, and at tt it also takes the loop gain by double
injection (a voltage and a current source at mq1's gate) beside the L-C break. The hand run does
the step at every point of both resistor passes and prints the table in doc/cell_hand.md.

### Findings

37. **The floating pMOS carried a body effect.** With its well at VDD and its source near
    VDD - 0.5 V, its threshold rose, and at ss 1.4 V -20 C the p stack took VBP to 0.03 V. With both wells at their
    sources VBP sits near 0.14 V there and the output stage's quiescent current is 14.25 uA
    (0.686 of tt's 20.79 uA) as simulated and 13.38 uA (0.644) with the TC. Over the points the
    hand run reads, the ratio to tt lies between 0.644 and 1.482. Two points with the TC gave no
    operating point in the hand run (finding 45).
38. **The n stack's feed dropped out at the cold slow point.** A PB unit feeding VBN at 1.13 V
    leaves its pMOS out of saturation at ss 1.4 V -20 C. A copy of the top source, whose gate
    line PT has a low VDSAT, stays saturated there.
39. **The loop's open-loop phase is no guide.** The transconductor's common-mode
    transconductance through E and F is a positive path, so the open loop holds a right-half-plane
    pole (at tt its gain at 1 Hz is -6.2e4 at 180 degrees). The closed-loop step decays at every
    point read: the worst decay per period is 0.344 with 104.7 % overshoot at ss_rclow
    1.4 V -20 C, and the longest settling to 2 % is 356 ns at ff 1.4 V 85 C (hand run). The
    integrator's zero (rxz with cxo) lies in the path from the reference, so a step there
    overshoots even where the loop is damped; the decay is the figure of stability.
40. **Double injection and the L-C break agree on gain, not quite on crossing.** At tt both give
    91.7 dB at 10 Hz and 36.9 degrees. The double injection crosses unity at 8.91 MHz and the
    break at 9.72 MHz, 8.3 % apart, since the break leaves xs without mq1's gate. The 5 % the
    test allows is not met, and the case stays as a listed miss of tests/test_cmloop.py.
41. **The tail needed its own diode.** Four NB units left the tail 66 to 87 mV short of
    saturation under the pair. Six wide units on a diode of their own keep VDS - VDSAT of the
    drain finger at 23 mV or more at every point (least at ff_rchigh 1.4 V 85 C), and X's common
    mode within 0.4 mV of VCM at every point read (hand run), against +-5 mV (review 2, F8).
42. **The sense node adds a pole to the loop.** rx1 and rx2 in parallel (about 120 kOhm) with
    mq1's gate (2/3 of its 12 um2 of oxide) put a pole near 19 MHz by hand, two octaves from a
    crossing near 10 MHz. A 10 x 10 um MIM across each resistor bypasses it.
43. **The supply current by branch.** At ff 1.6 V 85 C with the TC, the branches add over tt
    1.5 V 27 C: class AB stages +20.6 uA, Z copies +20.1, bias pairs +15.7, Vs servo +6.8,
    reference +6.2, bias lines +6.1, transconductor +5.6, X common mode +2.5 and Z common mode
    +0.7 uA (hand run, doc/cell_hand.md). The class AB stages and Z copies set gm_out and the bias
    pairs set the followers' pole, so the cuts came from the VCN and VCP lines, the Z tails and
    the top sources' second finger. With `--bandwidth` the hand analysis runs the ac bench at
    ss 1.4 V 85 C on the netlist it reads, so a cut's bandwidth is printed before the cut goes in;
    for this netlist it gives 18.31 MHz, and 20.39 MHz with the TC. The common-mode run gives
    supply_current 277.0 uA and supply_current_tc 299.25 uA, both at ff 1.6 V 85 C. The margin
    under 1 uA stays listed.
44. **The follower peaks at ss_rclow 1.4 V -20 C.** crossing_peaking is 2.48 dB there in the
    common-mode run. A scratch loop-gain run (a voltage source in series with each X input of the
    transconductor) gives 22.5 MHz at unity with 54 degrees, but the phase falls to -168 degrees
    by 40 MHz, and there |T| is still 0.7. The native followers' pole lies near 2.5 MHz, so above
    it the follower path no longer subtracts from M3 and M4, and the transconductor's Gm rises
    2.4 times over its DC value. That raises the loop's crossing at the cold corner, and at
    ss 1.4 V 85 C it leaves a droop of 2.2 dB near 6 MHz ahead of the roll-off, which is what
    holds the bandwidth row near 18 MHz. Bypass capacitors across the four followers flatten Gm
    and remove the peaking, but then the Miller capacitor that holds 15 MHz at ss 85 C peaks
    2 to 3 dB at ff and ss_rclow -20 C (scratch runs). With the bypass capacitors the
    DC Gm sets the crossing, and its spread over the corners (review 2, F4) splits the rows
    instead: 9 um Miller capacitors with twice the floating pair's current give 0.58 dB at the
    crossing but 1.91 dB at ff 1.4 V -20 C and 13.9 MHz at ss 1.4 V 85 C. The bandwidth row is
    fragile for the same reason. Without the bypass, twice the floating pair's current or a
    10 um MIM from E to ET takes ss 1.4 V 85 C from 18.3 to 13.0 and 13.1 MHz, because the droop
    then passes -3 dB near 6 MHz. The attempts are listed with the pending row. A follower pole
    well above the loop's crossing, or a Gm that spreads less, is the next design step.
45. **Spurious operating points.** Several points settle in a second state unless the nodesets
    lie near the working state. The benches' nodesets were moved to this netlist's state (VBN
    1.13 V, VBP VDD - 0.88 V, xo VDD - 0.60 V, the DDT's ea and fb 0.5 V). With the TC the hand
    run still refuses ss 1.5 V -20 C and ss_rclow 1.4 V -20 C (E at -0.87 V and F at 2.25 V
    after every set of options); the sign-off's tc bench reads ss 1.5 V -20 C.

### Measured

| row | worst | at | result |
|---|---|---|---|
| gain_xy | 0.98873 | ff 1.4 V 85 C | met |
| crossing_gain | 0.98756 | ss_rclow 1.4 V 85 C | met |
| gain_xy_tc | 0.98748 | ff 1.4 V 85 C | met |
| startup | 5.25 us | ss 1.4 V -20 C | met |
| crossing_startup | 4.70 us | ss_rclow 1.4 V 85 C | met |
| supply_current | 277.0 uA | ff 1.6 V 85 C | met |
| supply_current_tc | 299.25 uA | ff 1.6 V 85 C | met |
| bandwidth | 18.30 MHz | ss 1.6 V 85 C | met |
| crossing_peaking | 2.48 dB | ss_rclow 1.4 V -20 C | unmet |

With the start-up row met, the sign-off judges the no_startup fault, and catches it: the patched
netlist prints 20 us at every point. Every row is in doc/schematic_results.md.

## Release 0.2, step 3: trim DAC and calibration

This step adds the 5-bit trim DAC to the transconductor `ddt` and the calibration search that
sets it, with the repair that lets the trim reach every sample at -20 C. The tables and findings
50, 51 and 53 give the repaired netlist's figures: two `signoff run signoff/fdccii.toml` runs
(2026-12-25, "the repair runs", described under Measured), `python3 -m noalay.fdccii.calibrate
--transfer` at each point named ("the transfer runs"), `python3 -m noalay.fdccii.calibrate
--seed N` on seeds 1 to 40 at each point of the trimmed-offset table ("the search runs"), and
`make hand` on this netlist (its document is not kept, signoff/pending). Findings 46 to 49 and 52 give the figures of the tree before
the repair (`signoff run signoff/fdccii.toml -j 8`, "the step-3 run", and `python -m
noalay.fdccii.samples --samples 40 --jobs 2 --trim`, "the sample run"), unless a finding names a
scratch run.

### The DAC

| part | device | size | role |
|---|---|---|---|
| mtc, rtc | pfet_01v8_lvt, res_xhigh_po_0p69 | 1.68/2; 4 segments of 26.9 um | copy of M19 at 1/29.8 of its W/L, degenerated by 29.8 times R19 |
| mtd | nfet_01v8_lvt | 18 fingers of 2.62/16 (9 units) | the DAC's diode on tg |
| trim_dac | nfet_01v8_lvt | units of two fingers of 2.62/16 | groups B0 to B4 of 1, 2, 4, 8 and 16 units and a fixed F of 16, from the array generator with its dummies, sa and sb |
| mts0 to mts4 | nfet_01v8_lvt | 1/0.5 | pass group Bk to df_a, under F's cascode, with TRIMk at VDD |
| mtp0 to mtp4 | pfet_01v8 | 1/0.5 | feed group Bk from VDD with TRIMk at VSS |
| mtsf | nfet_01v8_lvt | 1/0.5, gate at VDD | passes F to de_b, under E's cascode |
| mse, msf | nfet_01v8_lvt | 4.8/4, 3 in series (was 8/4) | standing sinks of E and F, less what the DAC's 16 units draw at mid-scale |
| mn1 | nfet_01v8_lvt | 4/8 | the Vs servo's amplifier tail, half the reference's current |
| mn0, mn2, mn3, mia, mib | nfet_01v8_lvt | 8/8 | the Vs servo's IREF mirror and amplifier inputs |
| mp0, mp1, mla, mlb | pfet_01v8_lvt | 8/8 | the Vs servo's R_s source and amplifier loads |
| mbp1, mbp2, mbp3, mpbb, miref | pfet_01v8_lvt | 16/8 | the beta multiplier's p mirror and the beta current's copy into the servo |

Code c draws c units from F's side and 16 from E's side, so the net current is (c - 16) units
and VX12 rises by about 2.15 mV a code. The unit current follows M19's, so the LSB, I_u / (2 Gm),
holds between 1.98 and 2.29 mV over the nine points of the transfer runs. The standing sinks and
the servo's tail give back the DAC's current to the supply budget. The servo's and the beta
mirror's devices are large because Vs sets the LSB (finding 50).

### Choices

1. **The units sink under the cascodes.** df_a and de_b sit at about 0.42 V and are
   low-impedance, so the units keep their VDS and the high-impedance nodes E and F see no
   switched drain.
2. **The dump switches are standard VT.** With pfet_01v8_lvt dumps, a dump with its gate at VDD
   leaked 47 nA at ff 1.6 V 85 C, about one unit; bit 0's step fell to 0.30 mV, the worst step
   was 7.36 mV and the worst DNL 3.08 LSB there (scratch transfer run). A pfet_01v8 of the same
   size leaks 1.6e-14 A, and the transfer holds.
3. **The search keeps one ngspice session a sample.** benches/trim.sp is sourced once, each code
   is an `alter` of the Vtrim sources and an op, under KLU and a node set of the whole cell
   (`make nodesets`).

### Findings

46. **The DAC's drains raise the peaking.** peaking was 0.907 dB at ff 1.4 V -20 C before this
    step and is 1.006 dB with the DAC (the step-3 run), over the row's 1 dB. Scratch runs of the
    ac bench there split it: the DAC with its copy's gate through an ideal low-pass gives
    0.988 dB, and with no DAC current at all 0.997 dB, so most of the rise comes from the units'
    and switches' drains on df_a and de_b. Attempts, each a scratch run at ff 1.4 V -20 C:
    mtc split in two halves, one on ea and one on fb, so that their signals cancel: 1.017 dB;
    units of 1/10.48 (the same area): 0.970 dB, but the array generator refuses a unit under
    2.62 um wide for six groups' drain tracks; a cascode of the DAC's own on each side (gate at
    VCN): 0.958 dB, but the sign-off's benches then settled in spurious operating points at
    tt 1.5 V 85 C (peaking 9.88 dB), ss 1.5 V -20 C (start-up) and ss 1.4 V -20 C with the TC
    (an op that took ngspice's transient fallback for minutes); Miller resistors of 8, 9, 12 and
    14 um: 1.141, 1.055, 1.025 and 1.189 dB. The row stays listed at 1.006 dB. The schematic
    has no junction areas (AD, AS, PD and PS default to 0 in the kit's models), so the
    extracted drains will load these nodes more.
47. **Spurious operating points at the cold corners.** Without junction areas no diode holds a
    node near the rails, and the kit resistor's voltage terms let a node sit far outside them.
    In the step-3 run the start-up bench's .op at ss_rclow 1.4 V -20 C settles with the supply
    current at -36 mA and R19's far end at -7.8e7 V, and the tc bench's dc run at ss 1.4 V
    -20 C at -1429 uA. ngspice reaches both through its transient fallback. Small changes to the
    netlist move which point lands there: with msf and mse back at 8 um, mn1 at 2 um, or mtc's
    gate tied off, the same .op settles at 236 uA (scratch runs). A node set on tg and stc in
    every bench fixed the tc bench's dc run at that point when run alone, but a `signoff run
    --only spec` with it moved the spurious states elsewhere: start-up at ss 1.6 V -20 C,
    crossing_gain 0.0047 at ss_rclow 1.4 V -20 C, and the kit resistor's overflow ("out of range
    for ^") in the tc bench's ac run at tt 1.5 V -20 C. The benches keep the node sets of step 2,
    and the three rows of the step-3 run stay listed with their reason.
48. **The search's time is over its target.** Each op takes 10 Newton iterations from the node
    set at about 12 ms an iteration (770 BSIM4 instances). The source takes 0.7 to 1.0 s, and a
    sample of 5 to 7 ops 1.5 to 1.9 s, which is 2.2 to 2.4 model loads against the 1.3 of the
    plan when it runs alone, and 2.46 to 3.34 in the step-3 run's trim bench with 8 runs at
    once. KLU took it from 2.85 to 2.2; ngspice's bypass gave nothing; without the node set each
    op took 746 iterations.
49. **The working-part check counted the load current as a fault.** M3 at double width gives
    VX12 near 233 mV, which drives 23 uA through the bench's 10 kOhm and as much again through
    the Z copies. In a sign-off run of the netlist with the DAC cascode of finding 46, 7 of 40
    samples drew more than 20 % over the quiescent supply current and the search refused them
    as dead parts, so the sign-off saw no values rather than a failing row and the fault was not
    caught. The check now adds 2 |VX12| / 10 kOhm to the expected current: at +233.18 mV that is
    262.6 uA against 261.4 uA simulated. A part with VX12 near 0 is held to the quiescent value
    as before.
50. **The LSB follows Vs from sample to sample.** The transconductor's Gm toward X is the
    difference between the gm of M3 and M4 at VCM and that of M7 and M8 at VCM - Vs, about K Vs
    for square-law devices. An error in Vs therefore moves Gm in proportion, and it moves the
    unit current the other way, because M5 and M7 carry more of I19 when Vs falls. Vs is the beta
    current times R_s, so the mismatch of every mirror from the beta multiplier to R_s (the
    multiplier's p mirror, the copy miref, the servo's IREF mirror and its amplifier) spreads the
    LSB. These devices are drawn at 8/8 in the servo and 16/8 in the beta path for that reason.
    The units' length trades the step at the MSB against the peaking: at ff 1.4 V -20 C the
    follower peaks 0.998, 1.007, 1.016, 1.037 and 1.060 dB with units of L 4, 6, 8, 12 and 16
    (scratch ac runs), because a unit's drain charge grows with its area, and the worst DNL over
    40 samples is 0.41, 0.47 and 0.26 LSB at L 4, 6 and 16. Units of L 16 are drawn; with L 6 the
    sign-off's benches also settled in spurious states at four more points (a scratch signoff
    run). The transfer at seeds 1 to 40
    (`python3 -m noalay.fdccii.calibrate --corner tt --vdd 1.5 --temp 27 --seed N --transfer`,
    2026-12-25, "the sample transfer runs") gives an LSB of 2.162 mV on average with a sigma of
    0.159 mV, least 1.796 mV (seed 27) and greatest 2.414 mV (seed 26). 4 of 40 samples have a
    step over the plan's 2.5 mV (greatest 2.605 mV, seed 4), and one a DNL past 0.25 LSB (0.263,
    seed 9). The LSB is set above the plan's 2.0 mV so that the 16 codes below mid-scale reach
    the sample of greatest offset at -20 C with two codes to spare, while the search's residual
    stays at 1.18 mV or less at the seven points read (table below).
51. **The cold points need node sets of their own.** From the tt node set the trim bench's ops at
    1.4 V -20 C can settle in a spurious state (X's common mode far off VCM, the supply current
    negative) or reach the working state only by gmin stepping. `make nodesets` therefore takes
    a node set at tt 1.4 V, ss 1.4 V, ss 1.5 V and ff 1.4 V, all at -20 C, from the nominal
    part's power-up there. ss_rclow 1.4 V -20 C has none, and its transfer still stops on a
    spurious state.

52. **Junction areas change the picture.** With AD and AS at W x 0.29 um and PD and PS at
    W + 0.58 um on every transistor (one finger's drain and source, a scratch copy of the
    netlist), the start-up bench at ss_rclow 1.4 V -20 C finds its working .op (233.8 uA) and
    starts in 4.82 us, but the peaking at ff 1.4 V -20 C rises to 1.350 dB and the bandwidth at
    ss 1.4 V 85 C reads 19.09 MHz; the ac bench at ss_rclow 1.4 V -20 C stops on the kit
    resistor's overflow ("out of range for ^"). The extracted netlist of step 4 carries its
    junctions, so the peaking needs a design step before the layout is judged.
53. **The guard's reference is the hand analysis.** The trim bench refuses an op whose supply
    current lies more than 20 % from the value of benches/startup_expected.csv. That value sits
    9.5 % under the dc bench's nominal part at ff 1.6 V 85 C (249.57 against 275.85 uA), so mismatch
    sample 26 there, at 300.4 uA in a working state (X's common mode 3 mV from VCM), is refused as
    a dead part (the search runs). No row reads that point, and no sample of the rows' points is
    refused; the case stands in signoff/pending.

### Trimmed offset at the points read

Each of the 40 samples is calibrated at the point where it is read (the search runs). The least
code shows how far the sample of greatest offset, sample 18 at +28 to +30 mV, sits from code 0.

| point | worst offset (mV) | sample | least code |
|---|---|---|---|
| tt 1.5 V 27 C | 1.086 | 25 | 3 |
| tt 1.4 V -20 C | 1.106 | 32 | 2 |
| ss 1.4 V -20 C | 1.166 | 14 | 2 |
| ss 1.5 V -20 C | 1.101 | 14 | 2 |
| ff 1.4 V -20 C | 1.073 | 32 | 3 |
| ss 1.4 V 85 C | 1.178 | 30 | 3 |
| ff 1.6 V 85 C | 1.069 | 30 | 4 |

At ff 1.6 V 85 C the guard refuses sample 26 (finding 53), so that line holds 39 samples.

### Measured

| figure | value | run |
|---|---|---|
| offset_trimmed, worst of 40 samples | 1.086 mV (sample 25), codes 3 to 22 | the repair runs |
| offset_trimmed_cold, worst of 80 | 1.166 mV (ss 1.4 V -20 C, sample 14), codes 2 to 22 | the search runs |
| offset_untrimmed, 40 samples | 1.17 to 28.26 mV (sample 18), 23 over 7 mV | the repair runs |
| untrimmed VX12 over 40 samples | mean +4.11 mV, sigma 10.66 mV | the repair runs' trim bench |
| LSB at tt 1.5 V 27 C | 2.152 mV simulated, 2.026 mV by hand (-5.9 %) | transfer run; `make hand` |
| steps at tt 1.5 V 27 C | 2.101 to 2.222 mV, worst DNL 0.032 LSB | transfer run |
| range at tt 1.5 V 27 C | -33.94 to +32.78 mV | transfer run |
| LSB at ss 1.5 V -20 C, ss 1.4 V -20 C, tt 1.4 V -20 C, ff 1.4 V -20 C | 1.978, 2.047, 2.076, 2.154 mV | transfer runs |
| greatest step of the points read | 2.369 mV at ff 1.6 V 85 C (LSB 2.293 mV) | transfer runs |
| LSB over 40 samples at tt | 2.162 mV mean, 0.159 mV sigma, 1.796 to 2.414 mV | the sample transfer runs |
| peaking at ff 1.4 V -20 C | 1.060 dB | the repair runs |
| supply_current_tc at ff 1.6 V 85 C | 298.09 uA | the repair runs |
| calibration_sign_flip | caught: offset_trimmed 30.21 to 59.93 mV, 40 of 40 samples over 1.5 mV | the repair runs |
| m3_double_width | caught: offset_trimmed 185.42 to 225.41 mV, 40 of 40 over | the repair runs |
| trim_msb_open | caught: offset_trimmed up to 15.56 mV, 14 of 40 over | the repair runs |
| no_startup | caught: startup 20 us at all 27 points | the repair runs |

The repair runs are two `signoff run signoff/fdccii.toml` runs on this netlist (2026-12-25): one
with the benches of step 3 gives the dc, startup, apps and trim figures and catches all four
faults, and one with the ac bench's gmin-stepping start and node set gives the ac and tc figures.
The sample run and cell_hand were not rerun on this netlist (signoff/pending).
