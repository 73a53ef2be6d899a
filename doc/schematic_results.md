# The conveyor on its schematic

These are the rows of the locked table for the conveyor `fdccii`, each at its worst point, measured
on the schematic netlist that `make fdccii` writes. The binding rows hold at tt, ss and ff at 1.4,
1.5 and 1.6 V and -20, 27 and 85 C (27 points). The crossing rows hold at ss_rclow (slow
transistors, low resistors and capacitors) and ff_rchigh (fast, high) at 1.4 V and -20 and 85 C.
The tc rows hold at -20 and 85 C with every res_xhigh_po body length scaled by sky130.lib.spice's
TC. The layout is release 0.2 step 4, so no row is signed off: each extracted item stands in
signoff/pending.

The figures come from `signoff run signoff/fdccii.toml -j 8` (signoff 1.6c, spec check 541 s), run
on 2026-12-25 on the tree of release 0.2 step 3, with the trim DAC ("the step-3 run"). Every
figure that a bench prints is judged.

| bench | deck | what it drives |
|---|---|---|
| dc | benches/dc.sp | a follower (10 kOhm across X) with VY12 held at each 25 mV level from -200 to +200 mV in one transient; a second conveyor with IX = -100 and +100 uA held and Z held at VCM |
| ac | benches/ac.sp | RX by AC current at 1 kHz; a follower with 2 pF on each X and 10 kOhm across X, whose supply is then driven for PSRR; .noise at 100 kHz |
| startup | benches/startup.sp, then `python3 -m noalay.fdccii.settle` | a follower from a 1 us supply ramp, then X forced to VDD at 12 us and to VSS at 24.5 us and released; end state from a .op at full supply, checked against benches/startup_expected.csv |
| apps | benches/apps.sp | gain-1, 2 and 4 amplifiers and a transimpedance stage, 2 pF on each X and on each Z |
| tc | `python3 -m noalay.fdccii.tc` | dc and ac on a copy of the netlist with the resistors' TC restored |
| trim | `python3 -m noalay.fdccii.calibrate` | the calibration search on each of the 40 mismatch samples at tt 1.5 V 27 C, VX12 at code 16 and at the code it chooses |

## Binding rows

| row | limit | worst | at | range | on the schematic |
|---|---|---|---|---|---|
| gain_xy (V/V), 432 step gains | 0.98 to 1.01 | 0.98861 | ff 1.4 V 85 C | 0.98861 to 0.99538 | met |
| current_gain_error (%) | at most 2 | 0.212 | ff 1.4 V 85 C | 0.001 to 0.212 | met |
| rx12 (Ohm) | at most 150 | 94.31 | ff 1.4 V 85 C | 42.48 to 94.31 | met |
| supply_current (uA) | at most 300 | 276.75 | ff 1.6 V 85 C | 172.7 to 276.75 | met |
| bandwidth (MHz) | at least 15 | 18.59 | ss 1.4 V 85 C | 18.59 to 48.70 | met |
| peaking (dB) | at most 1 | 1.006 | ff 1.4 V -20 C | 0 to 1.006 | missed at one point |
| startup (us) | at most 10 | 5.44 | ss 1.4 V -20 C | 3.42 to 5.44 | met |
| offset_trimmed (mV), 40 samples at tt | at most 1.5 | 1.464 | sample 25 | 0.033 to 1.464 | met |
| crossing_startup (us) | at most 10 | 20 | ss_rclow 1.4 V -20 C | 4.50 to 20 | missed at one point: a spurious .op |
| crossing_gain (V/V), 64 step gains | 0.98 to 1.01 | 0.98744 | ss_rclow 1.4 V 85 C | 0.98744 to 0.99429 | met |
| crossing_peaking (dB) | at most 1 | 2.578 | ss_rclow 1.4 V -20 C | 0 to 2.578 | missed at one point |
| supply_current_tc (uA) | at most 300 | -1429 | ss 1.4 V -20 C | 298.93 at most at the other 17 points (ff 1.6 V 85 C) | missed at one point: a spurious op |
| gain_xy_tc (V/V), 288 step gains | 0.98 to 1.01 | 0.00133 | ss 1.4 V -20 C | 0.98728 to 0.99530 at the other 17 points | missed at one point: the same op |
| current_gain_error_tc (%) | at most 2 | 0.250 | ff 1.4 V 85 C | 0.002 to 0.250 | met |
| rx12_tc (Ohm) | at most 150 | 102.72 | ff 1.4 V 85 C | 43.44 to 102.72 | met |
| bandwidth_tc (MHz) | at least 15 | 20.63 | ss 1.4 V 85 C | 20.63 to 46.76 | met |
| peaking_tc (dB) | at most 1 | 0.832 | ff 1.4 V -20 C | 0 to 0.832 | met |

The trim DAC's drains on the transconductor's cascode sources raise the peaking at ff 1.4 V
-20 C from 0.907 to 1.006 dB (doc/design.md, finding 46). At ss_rclow 1.4 V -20 C the follower
peaks 2.578 dB near 28 MHz, as in step 2 (finding 44). Three items fail on a spurious operating
point, not on the part's response: the start-up bench's reference .op at ss_rclow 1.4 V -20 C
(supply current -36 mA) and the tc bench's dc run at ss 1.4 V -20 C (-1429 uA), whose step gains
then read near 0.01 (finding 47). All four planted faults are caught: no_startup by startup (20 us
at all 27 points), and calibration_sign_flip, m3_double_width and trim_msb_open by offset_trimmed.

## Stretch rows

| row | limit | worst | at | range | on the schematic |
|---|---|---|---|---|---|
| psrr (dB), 40 samples at tt | at least 60 | 40.16 | sample 29 | 40.16 to 87.38, median 53.92 | missed on 25 samples; samples 20, 24 and 33 voided |
| input_noise (nV/sqrt(Hz)) | at most 50 | 196.4 | ss | 170.0 to 196.4 | missed |
| bandwidth_spread (%) | at most 10 | 89.27 | tt | 89.19 to 89.27 | missed |
| transimpedance_error (%) | at most 2 | 5.88 | tt | 5.85 to 5.88 | missed |
| offset_untrimmed (mV), 40 samples at tt | at most 7 | 30.08 | sample 18 | 0.58 to 30.08 | missed on 18 samples |
| area (um2) | at most 50000 | | | | not measured: step 4 |

## Reading the figures

- The gain's worst step sits at ff, 1.4 V, 85 C, where the DDT side of E and F has its least
  margin of the ff corner (28 mV with the TC; doc/cell_hand.md, headroom).
- Every bench sets starting values for each conveyor's inner nodes. signoff notes that some
  operating points still converged only through ngspice's transient fallback.
