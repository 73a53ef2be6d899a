# Design review table

The project's record of what the plan's reviews found and which test or run must
show each point fixed. Limits are the specification's and do not move; a point
that is not built yet also stands on signoff/pending with its reason.

Release 0.2 steps, in the order of work of "Noalay architecture", section 8:
1 hand analysis as code (`make hand`, doc/hand_analysis.md, 27 points);
2 whole schematic netlist with X and Z common-mode feedback, bias reference and
start-up, and benches/dc.sp, ac.sp, startup.sp on it at 27 points;
3 trim DAC, calibration and 40-sample Monte Carlo on the schematic;
4 layout, extraction, re-simulation; 5 views.

## 1. Findings of "Design review of the plan"

| # | finding | test or run that must show it fixed | state | built in |
|---|---|---|---|---|
| R1 | Uncascoded loads and DDT drains leave about 0.28 MOhm at e and f, so Gm R_ef is near 7 and both RX and gain rows fail. | `make hand`: doc/hand_analysis.md prints R_ef from simulated gds and Gm R_ef gm_out (>= 20 mS) at 27 points; benches/dc.sp (dc.gain) and benches/ac.sp (ac.rx12_ohm) on the schematic at 27 points | fixed on the schematic: signoff run on the step-2 netlist (doc/schematic_results.md, 2026-12-24) gives rx12 at most 143.05 Ohm (ff 1.4 V 85 C) and every step's gain 0.9798 to 0.9927 by ramp; held levels give 0.98005 to 0.99272 in the repair run (section 5). The common-mode run (signoff run on e793c99, doc/schematic_results.md) gives gain_xy 0.98873 to 0.99528, gain_xy_tc at least 0.98748 and rx12_tc at most 102.08 Ohm (ff 1.4 V 85 C), all met on the schematic. Extracted: step 4 | 0.2 step 1 (hand), step 2 (benches) |
| R2 | Without a mirror per half, a common X move feeds back positively through the tail-less DDT and can latch X at a rail; Vcmirror must have a single owner. | benches/ac.sp X common-mode loop .ac at 27 points (gain and phase printed); benches/startup.sp from X = 0 and from X = VDD at 27 points; `make hand` prints Ve - Vf | fixed on the schematic: the hand run on e793c99 (doc/cell_hand.md) steps the X common-mode loop's reference at every point of both resistor passes, and the step decays at every point read (worst 0.344 a period at ss_rclow 1.4 V -20 C); the common-mode run (signoff run on e793c99, doc/schematic_results.md, 2026-12-24) gives startup 3.49 to 5.25 us at the 27 points and crossing_startup 4.53 to 4.70 us, each start and each release from a rail included. Two TC points of the hand run gave no operating point (pending noalay:design:hand_tc_refused_points) | 0.2 step 1 (Ve - Vf), step 2 |
| R3 | The followers' body effect lifts Vs above VB, and a free native VGS swings about 3 x over corners and may change sign, taking Gm with it. | `make hand`: doc/hand_analysis.md prints Vs, Gm and the M5-M8 overdrive at +-100 mV at 27 points | open, unmet: `make hand` on f738237 (doc/hand_analysis.md, 2026-12-24) gives Vs 115 to 161 mV (138 mV at tt) and Gm by three forms against the .dc slope. The least M5-M8 overdrive is 36.9 mV at ss, 1.6 V, -20 C against 50 mV with a flat reference current, and 59.2 mV with a beta-multiplier current, which step 2 builds | 0.2 step 1 |
| R4 | The offset budget left out its two largest terms, the load mirrors and the near-minimum natives, so about half the samples fall outside the trim range. | `make hand` prints offset sigma per matched group with the kit's slopes; 40-sample Monte Carlo on the schematic (`python3 -m noalay.fdccii.calibrate`, trim.offset_raw_mv) with its worst sample inside -38..+36 mV | open, unmet: `make hand` on the trim repair's netlist (2026-12-25, its document not kept, pending noalay:design:hand_docs_repair) gives the transconductor's untrimmed sigma 11.9 mV at tt (M1-M8, bias pairs, loads and the trim units) and 18.2 mV at ff 1.4 V 85 C against 10 mV, 11.13 mV over 40 samples of the transconductor. The repair runs' trim bench gives the whole conveyor 10.66 mV over 40 samples; cell_hand was not rerun on this netlist. The loads dominate by hand. The greatest untrimmed \|VX12\| is 28.26 mV (sample 18), inside the -33.94..+32.78 mV range at tt, and every sample trims at every point read (offset_trimmed 1.086 mV, offset_trimmed_cold 1.166 mV); 23 of 40 samples are over offset_untrimmed's 7 mV | 0.2 step 1, step 3, trim repair |
| R5 | A beta-multiplier reference grows 1.5 to 2 x at 85 C, taking the supply current past 300 uA. | `make hand` prints supply current at 27 points; dc.idd_ua from benches/dc.sp at 27 points | open: the common-mode run (signoff run on e793c99, doc/schematic_results.md, 2026-12-24) gives supply_current 172.1 to 277.0 uA and supply_current_tc 299.25 uA at ff 1.6 V 85 C, both met, the second with under 1 uA to spare (pending noalay:design:supply_current_tc_margin); the hand run on e793c99 (doc/cell_hand.md) gives 318.1 uA there with the combined model's tc1, a sensitivity (pending noalay:review:F5_reference_spread) | 0.2 step 1 (reference chosen), step 2 |
| R6 | One Miller capacitor cannot hold 15 MHz and 1 dB peaking across a 3 x Gm spread once C_ef (~0.2 pF) is counted. | benches/ac.sp on the schematic at 27 points: ac.f3db_mhz (worst at ss 85 C) and ac.peak_db (worst at ff -20 C, 1.6 V) | fixed on the schematic: signoff run on the step-2 netlist (doc/schematic_results.md, 2026-12-24) gives f3db 15.57 MHz at ss 1.4 V 85 C and peaking 0.87 dB at ff 1.6 V -20 C, with a Miller capacitor and a series resistor (doc/design.md, step 2, choice 7). Extracted: step 4 | 0.2 step 2 |
| R7 | settle_us judged against the run's own end, and an offset read from a latched .op, both pass a dead part. | benches/startup.sp case from a latched start; tests/test_calibrate.py dead .op case (must exit non-zero); the no_startup [[fault]] | fixed on the schematic: benches/startup.sp judges the .op against the hand analysis's VCM, supply current, NB and NBB at every point and crossing, and each window's end against the .op (section 5, B5 and P5); tests/test_settle.py has latched and dead traces that must give 20, and tests/test_startup_bench.py a netlist without the beta multiplier's start-up device; the no_startup [[fault]] is caught in the step-3 run (20 us at all 27 points of the patched netlist). calibrate guards every op (X's common mode within 20 mV of VCM, the supply current within 20 % of the hand value plus 2 \|VX12\| / 10 kOhm), and tests/test_calibrate.py has dead, latched and garbled ops that must end non-zero and do. The start-up bench's own .op at ss_rclow 1.4 V -20 C is spurious in the step-3 run (doc/design.md, finding 47) | 0.2 step 2 (startup, no_startup), step 3 (calibrate) |
| R8 | The drop_dummy and sign-flip faults were judged by references their own patches could move. | tests/faults/drop_dummy.patch with its pytest (GDS changes; dummy count from the check's fixed rule); tests/faults/calibration_sign_flip.patch with its pytest (chosen code changes); both [[fault]] entries | drop_dummy fixed: the patch changes only the row drawing, and tests/test_faults.py shows each mirror's GDS one gate short a row with its SPICE unchanged and the dummies check failing; `make geometry` takes the count it asks (two a row, rows counted in the GDS) from its own rule; the [[fault]] drop_dummy was caught in `.ci/run` on ad8866c. Sign flip fixed: tests/faults/calibration_sign_flip.patch flips the bit decision alone; tests/test_faults.py runs the patched search on a synthetic part and its code moves to an end; the [[fault]] is caught in the step-3 run (offset_trimmed 60.32 mV at sample 35, 40 of 40 samples over 1.5 mV) | drop_dummy: release 0.1 part 2; sign flip: 0.2 step 3 |
| R9 | The CI estimate rested on concurrency and transient times that had not been measured. | `taskset -c 0,1` timing of a whole `signoff run` (.ci/run), written into doc/ci_budget.md with its command | open: timed with the first bench, ad8866c: 63.6 s on 2 cores (doc/ci_budget.md); at the last part of release 0.1, b4d47c6: 154.5 s on 2 cores with 34 cells and both faults; benches/mirror.sp is one .op a corner, so the plan's estimate for the conveyor's transient benches is still not measured | first bench (release 0.1, benches/mirror.sp), then 0.2 step 2 and each release |

## 2. Second review of the plan

The five cases of the second review, each run as the shortest deck or worked by hand.

Runs: decks in tests/cases/review/, each started as
`cd tests/cases/review && OMP_NUM_THREADS=1 ngspice -b DECK` (ngspice 45,
sky130.lib.spice; one session per deck; mismatch by the tt_mm section, which
sets MC_MM_SWITCH=1, with `setseed 1..40` and `reset` per sample). The kit's
per-device VT matching constants, read in its continuous model library: pfet_01v8_lvt
10.89, nfet_01v8_lvt 5.456, native 6.0 mV um (a pair's difference is sqrt(2) x).
Only delvto carries mismatch in these models, so sigma VGS at a fixed current is
sigma VT. Nothing of the conveyor exists, so no case is shown on the block.

| # | case | run | figures | verdict | resolution | rule put on the part that will be built |
|---|---|---|---|---|---|---|
| 1 | Mismatch alone takes IZ/IX and VX12/VY12 past their limits, and no check looks before layout. | case1_mismatch.sp (tt_mm, 27 C, 1.5 V, seeds 1..40) | pfet_01v8_lvt 40/0.5 diode at 100 uA and its copy at equal VSD: sigma(IZ/IX) 2.66 %, worst \|IZ/IX - 1\| 6.56 %, 18 of 40 samples over 2 %; gm/ID 8.50 /V. nfet_01v8_lvt 10/2.5 (25 um2): sigma VT 1.13 mV (sigma VGS 1.12 mV). By hand from that: DDT gain sigma sqrt(8) x 1.13 mV / (2 x 0.15 V) = 1.07 % in a 3 % window; IZ/IX by hand 8.5 x sqrt(2) x 10.89 mV / sqrt(20) = 2.9 % | holds for the plan (worse than the case's 2.2 %: the copy is a pair and the kit's slope is 10.89) | built, unmet on samples: the sample run (build/samples/mc.md, 39 samples; sample 26's dc bench stopped with 'timestep too small') gives least gain 0.96457 (sample 24) and greatest 1.03209 (sample 13), 15 samples outside 0.98..1.01, and IZ/IX error greatest 8.909 % (sample 1), median 4.55 %, 37 samples over 2 %; only sample 40 has no miss (pending noalay:review:case1_mismatch_gain) | The 40-sample schematic Monte Carlo (0.2 step 3) also prints dc.gain and dc.iz_error_pct per sample, judged against 0.98..1.01 and 2 % before any layout (the specification judges those rows on the nominal part; this check is the project's own). Output devices and Z copies are sized for the loop (C_ef <= 0.24 pF per node, nMOS copies near W/L 4 and 30 um2), not for IZ/IX matching: the 480 um2 of pMOS that sigma(IZ/IX) <= 0.6 % would need puts about 3 pF on e and f and the second pole at 4 to 6 MHz (finding F3, section 3). Per-sample IZ/IX is the project's own measured figure; a miss stays listed with its analysis. A trimmed Z copy is the known way past it and is outside this release. M1-M8 and the bias-pair shifts sized so the gain sigma over all of them is <= 0.5 %: M1-M8 alone need about 105 um2 each at Vs = 0.15 V, and the shifts add to the same sum. The hand analysis redoes C_ef, Miller and bandwidth budgets with those areas. |
| 2 | After an overload X can stay at VDD, and no bench starts there. | case2_overload_current.sp (ss, -20 C, one nfet_01v8_lvt 5/5, VDS 0.7 V) | VT 0.50 V; M3 current at VGS = 1.4 V is 7.7 x its value at VT + 0.3 V; one DDT half (I1 + I4 + I5 + I7, Vs = 0.15 V) asks 5.7 x, i.e. 42.7 uA where the plan has 7.5 uA. The latch itself needs the block and was not run. | holds for the plan (the premise: a few uA of X feedback cannot absorb ~35 uA of excess per half) | fixed on the schematic: benches/startup.sp forces both X to each rail and releases each with 12 us before the next event, and every start and release settles within 3.49 to 5.25 us at the 27 points and 4.53 to 4.70 us at the crossings in the common-mode run (signoff run on e793c99, doc/schematic_results.md) | benches/startup.sp, at all 27 points: after the ramp and settling, forces X1 and X2 to VDD, releases them, then to 0 and releases; settle_us is printed as 20 unless X and Z both come back within 10 mV of their final values; the recovery time is printed under a name of its own. The X common-mode feedback current is sized against the DDT's excess with X at VDD (42.7 uA per half at ss -20 C here) or the bench shows recovery with less. The longer .tran is timed against R9's budget. |
| 3 | Matching the loads to 0.3 % puts the mirror pole near 4 MHz, inside a 15 MHz loop. | case3_mirror_pole.sp (tt, 27 C, 1.5 V): M19 diode + M18 copy, pfet_01v8_lvt 27/6.7 (181 um2) at 7.5 uA, f at AC ground | overdrive 0.300 V, gm 52.3 uS, cgg(M18) + cgg(M19) 1.86 pF; gm/(2 pi C) 4.48 MHz; .ac mirror pole 5.52 MHz (the diode's own Cgd does not load its node); with 13.3 kOhm degeneration (0.1 V) 4.63 MHz. Trim units' gates not yet counted. By hand from that run: a pair at 181 um2 gives sigma 1.14 mV, i.e. 0.80 % current mismatch undegenerated and 0.47 % degenerated, so 0.3 % needs ~450 um2 per device | holds for the plan (the pole sits below 15 MHz; 0.3 % is not even reached at 181 um2) | fixed: `make hand` on the step-3 tree (doc/hand_analysis.md, 2026-12-25) gives the mirror pole of half a with the trim copy's gate counted 48.4 MHz at tt and 42.6 MHz at ss 1.4 V 85 C (51.7 and 45.5 MHz without it); the copy's gate is 12.3 fF at tt, 6.4 % of the node. The loads are 25/1 (doc/design.md, release 0.2 step 2, choice 5), and the DAC's units hang on a diode of their own, so mtc is the only trim gate on the mirror | The hand analysis (0.2 step 1) puts the mirror pole, trim units' gates included, into the differential and X common-mode loop budgets at ss 85 C and ff -20 C 1.6 V. The load mismatch is a sizing outcome of both budgets, not a fixed 0.3 %: at ~1 % (~40 um2 per device, pole ~21 MHz scaled from this run) the load term is 5 to 7 mV of offset sigma and the RSS of all groups must still be <= 10 mV inside the -38..+36 mV trim range; the hand analysis prints both. |
| 4 | Printing the step furthest from 1 can hide a step above 1.01, since 0.98..1.01 is not centred on 1. | by hand | steps 1.012 (+200 mV) and 0.985 (-200 mV): \|g - 1\| is 0.012 and 0.015, so that rule prints 0.985 (0.005 inside 0.98) and passes, while 1.012 is 0.002 over 1.01. \|g - 0.995\| is 0.017 and 0.010 and picks 1.012, which fails; margins to the nearer limit are -0.002 and +0.005 | holds for the plan (the plan's "worst step" is not defined) | built: benches/dc.sp prints all 16 step gains a point, 432 judged over the 27 points (doc/schematic_results.md) | benches/dc.sp prints the gain of every 25 mV step of both signs under dc.gain (16 values per point), so each is judged against both limits and no selection rule exists; `signoff help spec`, read on this machine, says each value printed under a name is judged. The worst step is among those printed, as the row's words ask. The same for dc.iz_error_pct: both Z outputs at +100 and -100 uA, four values. |
| 5 | Start-up is judged against the block's own VCM, which may still be moving; the supply-current check has no tolerance. | by hand | a 164 mV VCM step with 20 us time constant reaches 10 mV at 56 us; in the plan's 12 us run it is still 90 mV off at the end, yet \|V(t) - V(12 us)\| <= 10 mV from 9.9 us, so settle_us meets 10 us and X tracking VCM passes the end-state check | holds for the plan | built: benches/startup.sp takes the end state from a .op checked against benches/startup_expected.csv (noalay.fdccii.cell_hand) within 20 mV and 20 %; tests/test_settle.py | benches/startup.sp takes the final X and Z common modes and the supply current from a .op at full supply of the same netlist and point, checks them against the hand analysis's VCM (within 20 mV) and supply current (within 20 %, the calibration's tolerances in "Noalay architecture", section 2.6), and measures the 10 mV band around those .op values; a miss of either check prints settle_us = 20. |

## 3. Review 2 findings

G1 came from a draw of random sizes through the sign-off DRC; F1 to F9 from short ngspice
runs and hand estimates on the plan (see "Design review of the plan", section "Review 2 finding").

| # | finding | test or run that must show it fixed | state | built in |
|---|---|---|---|---|
| G1 | The MOS template drew its gate contacts off the 5 nm grid when L was an odd multiple of 5 nm (KLayout x.1b on npc, licon, li, mcon and m1). | `signoff run signoff/primitives.toml` drc on nfet_01v8_lvt_odd (6 x 3.66/1.835) and pfet_01v8_lvt_odd (5 x 0.65/3.655) in every CI run; tests/test_gds_devices.py reads every vertex of every built cell back from the GDS; tests/test_templates.py draws odd sizes at the ends of the accepted range; `python -m noalay.random_cells --seed N` at each review | fixed: each gate contact sits at the grid point at or left of the gate's middle, and the template refuses any rectangle off the grid. The six failing sizes of the report pass drc and lvs (`signoff run --only drc,lvs` on a configuration listing them, 2026-12-23). The next random draw found a second fault, fingers over 14.2 um out of a tap's 15 um reach (LU.2, LU.3), now fixed with tap rows above and split fingers and listed as the `*_wide` cells; draws and figures in doc/design.md, findings 4 and 5 | repair before release 0.1 part 2 |
| F1 | With e and f on the class AB nMOS gates, e falls 16 mV under its 0.5 V floor at the 130 uA peak at ss, 1.4 V, -20 C. | `make hand` prints the gate window for driving either gate at 27 points and the netlist takes the one that holds; benches/dc.sp at ss 1.4 V -20 C with IX at +-100 uA | open: the common-mode run (signoff run on e793c99, doc/schematic_results.md, 2026-12-24) gives dc.iz_error_pct at most 0.209 % at +-100 uA at all 27 points; the 130 uA peak has no headroom row in the hand run on e793c99 (doc/cell_hand.md) | 0.2 step 1, step 2 |
| F2 | gm_out at 20 uA quiescence is 0.60 mS at ss 85 C, not 1 mS, so the RX and second-pole budgets were 1.7 x optimistic. | `make hand` prints gm_out, the second pole and RX at 27 points against Gm R_ef >= 33; benches/ac.sp (ac.rx12_ohm, ac.f3db_mhz) at 27 points | fixed on the schematic: ac.rx12_ohm at most 143.05 Ohm at 27 points (signoff run on the step-2 netlist (doc/schematic_results.md, 2026-12-24)) | 0.2 step 1, step 2 |
| F3 | Sizing the output and Z-copy devices for IZ/IX matching (the second review's case 1 remedy) puts about 3 pF on e and f and the second pole at 4 to 6 MHz. | `make hand` prints C_ef (<= 0.24 pF a node) and the second pole; the 40-sample schematic Monte Carlo prints IZ/IX of every sample, and a miss stays listed | open, unmet: `make hand` prints C_ef and the second pole (doc/hand_analysis.md); the sample run (build/samples/mc.md) prints each sample's IZ/IX error: greatest 8.909 % (sample 1), median 4.55 %, 37 of 39 samples over 2 %, with the outputs and Z copies sized for the loop (pending noalay:review:case1_mismatch_gain) | 0.2 step 1, step 3 |
| F4 | Holding Vs does not hold Gm: Gm = K Vs follows K, 7.33 to 12.83 uS a half over 27 points (spread 1.75). | `make hand` prints Gm at 27 points and its spread against the 1.4 target, with R_s fed from a current that follows 1/K; benches/ac.sp at 27 points | open, unmet: `make hand` on f738237 (doc/hand_analysis.md, 2026-12-24) gives Gm per half from 8.81 to 18.17 uS, a spread of 2.06 (2.55 with the resistor's TC) with a flat reference current, and 1.51 (1.63) with a beta-multiplier current | 0.2 step 1, step 2 |
| F5 | A beta multiplier moves 3.75 x over 27 points with the resistor's TC restored, and the resistor's corners are +-15 %. | `make hand` prints the supply current at 27 points as simulated and with each resistor's length scaled by the model's tc1 and tc2; dc.idd_ua from benches/dc.sp at 27 points | open, unmet: the hand run on e793c99 (doc/cell_hand.md) gives the supply current's max/min 1.61 as simulated and 1.88 with sky130.lib.spice's TC, 300.0 uA at ff 1.6 V 85 C (TC), against the plan's 1.58 | 0.2 step 1, step 2 |
| F6 | The transconductor's tightest headroom points are set by temperature: M5-M8 starve at -20 C and the e/f floor rises near 0.55 V at 85 C. | `make hand` headroom table at 27 points, each row at its own worst point, with Vov1 >= Vs + 0.15 at -20 C | open, unmet: the hand run on e793c99 (doc/cell_hand.md) prints each headroom row at its worst point: the M5-M8 overdrive less the swing is 54 mV or more at the specification's corners and 37 mV at ff_rchigh 1.4 V -20 C (TC) against 50; the DDT side of E and F has 28 mV to spare at ff 1.4 V 85 C (TC), and E lies 13 mV outside its window at ss_rclow 1.4 V 85 C (TC) | 0.2 step 1 |
| F7 | The native followers' pole (14 MHz at ss, 22 MHz at tt with 32 um2 M5-M8 gates) sits inside a 15 MHz loop. | `make hand` prints the followers' pole at 27 points; benches/ac.sp at 27 points | open, unmet: `make hand` on f738237 (doc/hand_analysis.md, 2026-12-24) gives the followers' pole 8.0 MHz at ss, 1.4 V, -20 C, 3.8 MHz with a beta-multiplier current. The ac bench is step 2 | 0.2 step 1, step 2 |
| F8 | The input common-mode transconductance is 4.5 to 6.3 x Gm, and the gain moves 0.15 to 0.17 % per mV of X-to-Y common-mode difference. | benches/dc.sp with Y driven from VCM; `make hand` prints the X common-mode error, held within +-5 mV of VCM at every point | fixed on the schematic: the hand run on e793c99 (doc/cell_hand.md) gives X common mode - VCM at most 0.4 mV at every point read, against +-5 mV; two TC points gave no operating point (pending noalay:design:hand_tc_refused_points) | 0.2 step 1, step 2 |
| F9 | ngspice applies no temperature coefficient to res_xhigh_po, so every simulation sees a flat resistor. | every resistor-based figure of `make hand`, and the reference's current ratio, printed both as simulated and with each resistor's length scaled by the model's tc1 and tc2 for the run's temperature | fixed: cell_hand (doc/cell_hand.md, regenerated 2026-12-24) prints the supply current, the headroom and the X common-mode loop both as simulated and with each resistor's length scaled by sky130.lib.spice's tc1 and tc2, and the supply current with the combined model's tc1 as a sensitivity; F9's wording was wrong for sky130.lib.spice, which applies the TC (review 4, B4), and the tc bench now carries it into the sign-off; the reference's unit current moves 1.47 and 1.49 (doc/design.md, step 2) | 0.2 step 1 (and each later resistor-based figure) |

## 4. Review 3 findings

A random draw through the sign-off DRC, and a reading of the matched cells with the mirror
simulated with each gate's sa and sb (see "Design review of the plan", section "Review 3
findings"). Both are fixed in the release 0.1 repair. The runs are in doc/design.md, "Release 0.1
repair".

| # | finding | test or run that must show it fixed | state | built in |
|---|---|---|---|---|
| L1 | The mirror's input and output units sit in different drawn contexts, and the sign-off's extraction carries no sa or sb, so its ratio figure cannot see the stress (-1.32 % at tt with one dummy a side). | `make context` (doc/context.md): every matched cell with and without its drawn sa and sb at tt, ss and ff, target 0.2 %; tests/test_context.py, whose tt point compares a one-dummy mirror_1to4_s with the review's second simulation (-1.32 %); `make geometry`'s dummy rule and the drop_dummy [[fault]] | fixed: every gate's SPICE line carries its drawn sa and sb, checked against the GDS; dummies hold every active gate 6 um in. On d8162f6 (2026-12-24) the worst shifts are mirror_1to4_s -0.003 %, mirror_1to4_m 0.044 %, mirror_1to4_l -0.115 %, every pair and quad 0.000 %, array_s -0.108 %, array_m -0.186 % (B0 at ss) and array_l -0.155 %. The one-dummy copy gives -1.323 % at tt. drop_dummy was caught in `.ci/run` on aa5e2c5. Rows of p devices now sit in one n-well each, so every matched gate's mean distance to its well's nearest edge is 1.320 um (`make geometry`, well) | release 0.1 repair |
| L2 | The guard ring's corner contacts lose li1's 80 nm enclosure (li.5) at some ring lengths. | `ptap_ring_odd` and `nwell_ring_odd` as listed cells of signoff/primitives.toml (drc in every CI run); tests/test_ring.py scans the corner enclosure over hole lengths on the 5 nm grid for both kinds, read from the drawn shapes; a random draw at each review | fixed: the bottom and top contact lines keep 140 nm from the tap's end. The 8 rings of the review and the 2 listed ones failed li.5 before the fix and pass drc and lvs after it (a scratch `signoff run --only drc,lvs`, 16 of 16, 2026-12-24). Both listed cells passed drc, lvs and pex in `.ci/run` on aa5e2c5 | release 0.1 repair |

## 5. Review 4 findings

The step-2 conveyor was run at the crossings of its corners and its benches were read against each
row's text (B1 to B8); a second reading of the changes followed (P1 to P6). The runs named below are
the repair of the benches: a `signoff run signoff/fdccii.toml` on 6 cores on 2026-12-24 of the tree
that became 55fca71 ("the repair run"), and the scratch runs of the same day named in each row.

| # | finding | test or run that must show it fixed | state | built in |
|---|---|---|---|---|
| B1 | The part oscillates at a crossing of the specification's corners. | the crossing rows crossing_startup, crossing_gain and crossing_peaking in every sign-off run | open, unmet: the common-mode run (signoff run on e793c99, doc/schematic_results.md, 2026-12-24) meets crossing_startup (4.70 us at worst) and crossing_gain (0.98756 at ss_rclow 1.4 V 85 C); crossing_peaking is 2.48 dB at ss_rclow 1.4 V -20 C, where the follower's loop, not the common mode, peaks (doc/design.md, finding 44; pending fdccii:spec:crossing_peaking/schematic with its attempts) | 0.2 step 2 repair (rows), common-mode repair (design) |
| B2 | The X common-mode loop's margin is misread, and its tail is out of saturation. | the project's own common-mode figure at every point (closed-loop poles or a common-mode step), the loop gain by double injection compared once with the L-C break, the tail in saturation | fixed on the schematic: tests/test_cmloop.py and the hand run on e793c99 (doc/cell_hand.md) read the loop on the closed loop by a 10 mV reference step at every point of both resistor passes: overshoot at most 104.7 %, decay at most 0.344 a period, settling at most 356 ns. At tt the double injection gives 91.7 dB and 8.91 MHz against the L-C break's 91.7 dB and 9.72 MHz, 8.3 % apart against the 5 % the test allows (a listed miss). The tail's drain finger keeps 23 mV or more over VDSAT at every point | common-mode repair |
| B3 | psrr cannot fail on a symmetric schematic. | the psrr row on 40 mismatch samples in every sign-off run; the bench also prints supply to X's common mode | built: benches/ac.sp measures supply rejection on the follower that gives the gain, so each sample is judged against its own gain, and prints psrr_xcm_db. The repair run gives psrr_db 37.36 least, 51.39 median and 90.09 greatest, 32 of 40 under 60 dB, so the stretch row is missed (pending noalay:stretch:psrr). psrr_xcm_db is about 40 dB on every sample, and tests/test_ac_bench.py holds it at tt within 1 dB of a transient with a 10 mV supply ripple (39.909 against 39.909 dB) | 0.2 step 2 repair |
| B4 | The sign-off's models drop res_xhigh_po's TC, so supply_current passes where silicon would not. | the tc rows in every sign-off run; the scaled resistor against sky130.lib.spice within 1 % | built: the tc bench (`python3 -m noalay.fdccii.tc`) scales every res_xhigh_po body length by sky130.lib.spice's TC and runs dc and ac on the copy. tests/test_tc.py gives R(T)/R(27 C) 1.07511 against 1.07483 at -20 C and 0.92370 against 0.92405 at 85 C. The common-mode run (signoff run on e793c99, doc/schematic_results.md, 2026-12-24) gives supply_current_tc 299.25 uA at ff 1.6 V 85 C, gain_xy_tc 0.98748 and rx12_tc 102.08 Ohm at ff 1.4 V 85 C, all met | 0.2 step 2 repair |
| B5 | The start-up figure is decided by a loose end-state check. | settle tests with a state off by 5 %, a beta multiplier left off, and a settle at 9.5 us | built: the expected state covers the 31 points of the table, crossings included, with NB and NBB. The .op is checked against it, and each window's end against the .op on supply current, NB, NBB, both half currents, E, F, the output gate drives and VX12. tests/test_settle.py fails every quantity 5 % off in each window. tests/test_startup_bench.py fails the netlist without the beta multiplier's start-up device (NBB 17 mV). ff_rchigh 1.4 V 85 C now passes (5.79 us) | 0.2 step 2 repair |
| B6 | gain_xy is read from a ramp whose error exceeds the row's margin. | dc.gain against a .dc sweep at one point, within 2e-5 | built: benches/dc.sp holds each of the 17 levels in one Gear transient. tests/test_dc_bench.py compares every step with a .dc sweep at tt 1.5 V 27 C within 2e-5. The ramp was off by up to 2.0e-4 there. In the repair run gain_xy is met on the schematic at 0.98005 (ff 1.4 V 85 C), where the ramp gave 0.97978 | 0.2 step 2 repair |
| B7 | The amplifier bench is unloaded, so bandwidth_spread says little. | the apps bench's text and its printed load | built: 2 pF on each X and 2 pF on each Z (the sampling capacitance of a 10-bit SAR ADC's input), printed as c_x_pf and c_z_pf. The repair run gives bw_spread_pct 86.4 to 88.1 % (pending noalay:stretch:bandwidth_spread) | 0.2 step 2 repair |
| B8 | The transimpedance error is Z's output resistance, not the bench. | apps.zt_error_pct | open, unmet: 5.66 to 5.88 % in the repair run (pending noalay:stretch:transimpedance_error) | later design work |
| P1 | A 'tool:' row cannot gate the TC, and a subcircuit parameter is missing from a flat extracted netlist. | the tc rows in every sign-off run | built: the tc bench rewrites lengths, in the schematic's braced form and in the extracted forms of Magic's ext2spice (tests/cases/tc/extracted.spice). The tc rows are judged, so no 'tool:' row stands | 0.2 step 2 repair |
| P2 | The CI budget left out the new benches. | doc/ci_budget.md after each issue | built: the 2-core `.ci/run` of this repair is in doc/ci_budget.md | each issue |
| P3 | The 300 uA budget no longer follows the reference. | supply_current_tc and bandwidth rows, a branch budget | built: the hand run on e793c99 (doc/cell_hand.md) prints the supply current by branch at every point, each branch's greatest and least and what it adds at ff 1.6 V 85 C (TC); the cuts came from the bias lines and Z tails, not from the class AB stages, Z copies or bias pairs that add most there (doc/design.md, finding 43). supply_current_tc is met at 299.25 uA, under 1 uA to spare (pending noalay:design:supply_current_tc_margin) | common-mode repair |
| P4 | The overload windows keep B5's blind spot. | a settle test at 9.5 us in each window | built: every window is 12 us (force at 12.0 and 24.5 us, 37 us in all); tests/test_settle.py passes 9.5 and 9.95 us and misses 10.05 us in each window | 0.2 step 2 repair |
| P5 | VX12 in the end-state check measures nothing. | settle tests with a state 5 % off in each of e and f, the output stages' quiescent current and the transconductor's half current | built: VX12 is held to 1 mV, and the state rests on E, F, the output gate drives (1.5 mV) and the half currents (3 %) | 0.2 step 2 repair |
| P6 | The trim DAC's step allowed a residual over the row. | the DAC's transfer and DNL at tt and its worst corner | met at the points read, unmet on samples: the transfer runs (`python3 -m noalay.fdccii.calibrate --transfer`, 2026-12-25, trim repair) give at tt 1.5 V 27 C an LSB of 2.152 mV, steps 2.101 to 2.222 mV, worst DNL 0.032 LSB and a range of -33.94..+32.78 mV; the greatest step of the nine points read is 2.369 mV at ff 1.6 V 85 C, and ss 1.4 V -20 C gives an LSB of 2.047 mV. Per sample 4 of 40 have a step over 2.5 mV (greatest 2.605 mV, seed 4; pending noalay:design:trim_lsb_spread), while the search's residual stays at 1.18 mV or less at seven points (doc/design.md, finding 50). ss_rclow 1.4 V -20 C gives no transfer (finding 51) | 0.2 step 3, trim repair |
| T1 | The trim could not reach the widest sample at -20 C. | offset_trimmed_cold, tt and ss, 1.4 V, -20 C, 40 samples | met on the schematic: 1.166 mV worst (search runs); Vs servo and beta path drawn large (doc/design.md, finding 50) | trim repair |
