# Changelog

## Release 0.2, step 3 repair: the trim at -20 C (not released)

- The Vs servo's mirrors and amplifier are drawn at 8/8, and the beta multiplier's p mirror and its
  copy into the servo at 16/8, so that Vs, and with it the trim's LSB, spreads less from sample to
  sample. The DAC's units are 2.62/16, and mtc copies M19 at 1/29.8 of its W/L, for an LSB of
  about 2.15 mV at tt 1.5 V 27 C.
- `make nodesets` also writes a node set at tt 1.4 V, ss 1.4 V, ss 1.5 V and ff 1.4 V, all at
  -20 C, from the nominal part's power-up there, and the trim bench starts its ops from it.
- The row offset_trimmed_cold holds the trimmed offset at tt and ss, 1.4 V, -20 C, on 40 samples.
- `make nodesets` raises the supply for its slope test in a session that starts from the nominal
  state, and guards that op.
- benches/ac.sp sets the trim copy's resistor string and goes straight to gmin stepping, so that
  its ops do not pass through the kit resistor's overflow.

## Release 0.2, step 3: trim DAC and calibration (not released)

- The transconductor `ddt` holds a 5-bit trim DAC: a copy of M19's current at 1/32 of its W/L
  feeds a diode of 9 units, and a unit array from the array generator (groups 1, 2, 4, 8, 16 and a
  fixed 16, with its dummies, sa and sb) draws code units from F's side and 16 from E's side. The
  conveyor's TRIM4..0 pins are connected; code 16 is mid-scale.
- `python3 -m noalay.fdccii.calibrate` is the sign-off's trim bench: a successive approximation
  and the best of its neighbours in one ngspice session a sample, every op guarded against a dead
  or latched part. `--transfer` prints VX12 at all 32 codes. `make nodesets` writes its node set.
- `python -m noalay.fdccii.samples` runs the dc bench and the search on mismatch samples.
- The planted faults calibration_sign_flip, m3_double_width and trim_msb_open join no_startup; all
  four are caught in the step-3 run.
- The standing sinks of E and F and the Vs servo's tail are smaller, so the DAC's current leaves
  the supply budget where it was.
- The hand analyses print the DAC's LSB, its gate on the mirror node, and, for the whole cell, the
  offset sigma by matched group.
- The README says that the trimmed offset holds only at the point where the search ran, and
  signoff/pending lists the views of step 5 (LEF, symbol, Verilog-A model, datasheet) as not built.

Still open (signoff/pending): peaking at 1.006 dB, spurious operating points at three cold points,
the LSB's spread over samples, the search's time, and IZ/IX and gain on samples.

## Release 0.1, primitives: bar passed, not cut

Release 0.1 is the library of primitives: transistors, resistors, 1:4 mirrors, pairs,
cross-coupled quads, unit arrays and guard rings, with the geometry checks, their two faults and
the 1:4 mirror bench. Its bar passed on aa5e2c5 (2026-12-24). The release is not cut, so no tag
is set and the version stays 0.1.0.dev0. "Noalay architecture", section 8, cuts no release tag
while signoff/pending holds a row, and it still holds 34 rows, every one of them a part of the
conveyor of release 0.2.

### The bar

You run the bar from the project's root after `make build`:

    signoff run signoff/primitives.toml --release

On the `.ci/run` build of a clean clone of aa5e2c5, on 2 cores, it ended with:

    SIGNOFF PASS primitives: 6 passed; not applicable: lef, rebuilt, goals

| check | result |
|---|---|
| lock | the locked limits copied unchanged |
| spec | mirror_ratio_error at most 2 %: worst 1.680 % (mirror_1to4_s at ff) |
| drc, lvs, pex | 36 of 36 cells |
| faults | drop_dummy and open_ring both caught |

### Cells

| cells | what they are |
|---|---|
| `nfet_01v8_lvt_{s,m,l,odd,wide}`, `pfet_01v8_lvt_{s,m,l,odd,wide}`, `nfet_03v3_nvt_{s,m,l}` | one transistor with its body tap rows |
| `res_xhp_{s,m,l}` | res_xhigh_po, 5, 10 and 30 squares |
| `mirror_1to4_{s,m,l}` | 1:4 mirrors |
| `ccpair_{s,m,l}` | common-centroid pairs |
| `quad_{s,m,l}` | cross-coupled quads |
| `array_{s,m,l}` | unit arrays in common centroid |
| `ptap_ring_{s,m,l,odd}`, `nwell_ring_{s,m,l,odd}` | one transistor whose only body tap is a guard ring |

Their parameters and areas are in doc/primitives.md.

### Figures

| figure | value | run |
|---|---|---|
| mirror ratio error, extracted, tt / ss / ff | s 1.213 / 0.768 / 1.680 %, m 0.113 / 0.732 / 1.072 %, l 0.652 / 0.504 / 0.802 % | the bar above |
| context shift, worst of tt, ss, ff | mirrors -0.003, 0.044, -0.115 %; pairs and quads 0.000 %; arrays -0.108, -0.186, -0.155 % | `make context` on d8162f6 (doc/context.md) |
| centroid offset of every matched cell | 0.000 um | `make geometry` in `.ci/run` on aa5e2c5 |
| matched p gates to the nearest n-well edge | 1.320 um for every device | the same run |

### Misses and weaknesses

- A group placed in blocks (`PPQQQQPP`) passes the centroid check, since both centroids fall
  within one pitch. No check reads the spread from the GDS. tests/test_array.py keeps this as an
  expected failure.
- A ring opened by a gap of 270 nm or more with no contact in it would pass DRC and LVS. This
  comes from reasoning and was not run. The ring closure check is the only guard.
- The ring check passes stray tap pieces as long as exactly one tap polygon has a hole.
- No thick-oxide n-tap ring is built, so its 330 nm n-well enclosure has not been through DRC.
- `ring_round` keeps spacing to the block inside it, but latch-up reach inside the ring is left to
  the caller.
- Every array row holds a met2 drain track for every group, so W must be at least 0.46 um a group
  less 0.14 um.
- When every centroid offset is zero, the centroid line names its pair by the names' order.
- The sign-off's extraction carries no sa or sb, so the binding mirror_ratio_error is judged
  without the drawn context. Only the project's own `make context` sees it, on the schematic, at
  one bias point a kind, and without mismatch.
- array_m's context shift is -0.186 % at ss, within 0.014 % of the 0.2 % target.
- The kit has no well-proximity model. Matched p gates are held at one distance from their
  well's nearest edge by geometry alone, and that distance (1.320 um) is inside the range where
  well proximity usually acts.
- The geometry check counts the dummies it asks at the template's gate pitch, the gate length
  plus 290 nm. A row drawn at another pitch would be asked a count from the wrong pitch.
- The dummies cost area. mirror_1to4_s grew from 42.4 um2 to 80.3 um2 and array_l from 1839 um2
  to 2894 um2.
- A scan of ring widths here found 8 failing widths in every 340 nm (about 12 %) before the
  corner fix. The review counted 44 of 170 at W 0.42 um, and that count was not reproduced.
