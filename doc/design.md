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

Measured: `signoff run signoff/primitives.toml` on commit 9640734 (2026-12-23): drc (KLayout
sky130A_mr.drc and Magic's full rules) and pex pass on all 15 cells; lvs passes on the nine
transistor cells, sizes within 1 %. The tap cells' lvs is open (finding 3). Gate area
(poly AND diff read back from the GDS) equals W x L x fingers in every transistor cell,
`tests/test_gds_devices.py`.

| cell | fingers x W/L (um) | area um2 (run above) |
|---|---|---|
| nfet_01v8_lvt_s | 1 x 0.42/0.35 | 2.584 |
| nfet_01v8_lvt_m | 4 x 1/0.5 | 10.249 |
| nfet_01v8_lvt_l | 10 x 2/2 | 88.369 |
| pfet_01v8_lvt_s | 1 x 0.42/0.35 | 3.019 |
| pfet_01v8_lvt_m | 4 x 1/0.5 | 11.125 |
| pfet_01v8_lvt_l | 10 x 2/2 | 92.316 |
| nfet_03v3_nvt_s | 1 x 0.42/0.5 | 6.468 |
| nfet_03v3_nvt_m | 4 x 1/0.6 | 18.003 |
| nfet_03v3_nvt_l | 16 x 0.42/0.8 | 58.998 |
| ptap_s, _m, _l | 1, 4, 16 contacts | 0.356, 0.907, 3.110 |
| ntap_s, _m, _l | 1, 4, 16 contacts, own n-well | 0.706, 1.504, 4.931 |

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
3. **The sign-off LVS cannot judge a tap strip.** It reports "the schematic holds no device"
   for the six tap cells, which hold no device by design. The rows stand in signoff/pending
   with a 'tool:' reason; the project's own `noalay/checks/connectivity.py` stands in: each
   port label lands on metal and reaches every tap shape of the cell through licon1, li1, mcon
   and met1, with no second label on that net (`tests/test_connectivity.py`, which also plants
   a removed mcon layer, a second label and a label off metal, each of which must fail). It
   does not follow the n-well, so for an n-tap it shows the port reaches the tap diffusion,
   not the well itself.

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
