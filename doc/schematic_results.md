# The conveyor on its schematic

These are the rows of the locked table for the conveyor `fdccii`, each at its worst point, measured
on the schematic netlist that `make fdccii` writes. The binding rows hold at tt, ss and ff at 1.4,
1.5 and 1.6 V and -20, 27 and 85 C (27 points). The crossing rows hold at ss_rclow (slow
transistors, low resistors and capacitors) and ff_rchigh (fast, high) at 1.4 V and -20 and 85 C.
The tc rows hold at -20 and 85 C with every res_xhigh_po body length scaled by sky130.lib.spice's
TC. The layout is release 0.2 step 4, so no row is signed off: each extracted item stands in
signoff/pending.

The figures come from `signoff run signoff/fdccii.toml` (signoff 1.6c, 6 cores, 477 s wall), run on
2026-12-24 on the tree of commit 55fca71. Every figure that a bench prints is judged.

| bench | deck | what it drives |
|---|---|---|
| dc | benches/dc.sp | a follower (10 kOhm across X) with VY12 held at each 25 mV level from -200 to +200 mV in one transient; a second conveyor with IX = -100 and +100 uA held and Z held at VCM |
| ac | benches/ac.sp | RX by AC current at 1 kHz; a follower with 2 pF on each X and 10 kOhm across X, whose supply is then driven for PSRR; .noise at 100 kHz |
| startup | benches/startup.sp, then `python3 -m noalay.fdccii.settle` | a follower from a 1 us supply ramp, then X forced to VDD at 12 us and to VSS at 24.5 us and released; end state from a .op at full supply, checked against benches/startup_expected.csv |
| apps | benches/apps.sp | gain-1, 2 and 4 amplifiers and a transimpedance stage, 2 pF on each X and on each Z |
| tc | `python3 -m noalay.fdccii.tc` | dc and ac on a copy of the netlist with the resistors' TC restored |

## Binding rows

| row | limit | worst | at | range | on the schematic |
|---|---|---|---|---|---|
| gain_xy (V/V), 432 step gains | 0.98 to 1.01 | 0.98005 | ff 1.4 V 85 C | 0.98005 to 0.99272 | met |
| current_gain_error (%) | at most 2 | 0.446 | ff 1.4 V 85 C | 0.011 to 0.446 | met |
| rx12 (Ohm) | at most 150 | 143.05 | ff 1.4 V 85 C | 61.1 to 143.05 | met |
| supply_current (uA) | at most 300 | 268.7 | ff 1.6 V -20 C | 149.7 to 268.7 | met |
| bandwidth (MHz) | at least 15 | 15.57 | ss 1.4 V 85 C | 15.57 to 43.87 | met |
| peaking (dB) | at most 1 | 0.870 | ff 1.6 V -20 C | 0 to 0.870 | met |
| startup (us) | at most 10 | 20 | ss 1.4 V -20 C | 4.35 to 20 | missed at one point |
| offset_trimmed (mV) | at most 1.5 | | | | not measured: step 3 |
| crossing_startup (us) | at most 10 | 20 | ss_rclow 1.4 V -20 C | 5.38 to 20 | missed at one point |
| crossing_gain (V/V), 64 step gains | 0.98 to 1.01 | 0.9799999869 | ss_rclow 1.4 V 85 C | 0.98000 to 0.99056 | missed by 1.3e-8 |
| crossing_peaking (dB) | at most 1 | 4.31 | ss_rclow 1.4 V -20 C | 0 to 4.31 | missed at one point |
| supply_current_tc (uA) | at most 300 | 291.1 | ff 1.6 V 85 C | 140.3 to 291.1 | met |
| gain_xy_tc (V/V), 288 step gains | 0.98 to 1.01 | 0.97874 | ff 1.4 V 85 C | 0.97874 to 0.99261 | missed, 4 steps |
| current_gain_error_tc (%) | at most 2 | 0.513 | ff 1.4 V 85 C | 0.009 to 0.513 | met |
| rx12_tc (Ohm) | at most 150 | 150.55 | ff 1.4 V 85 C | 62.3 to 150.55 | missed at one point |
| bandwidth_tc (MHz) | at least 15 | 16.92 | ss 1.4 V 85 C | 16.92 to 41.91 | met |
| peaking_tc (dB) | at most 1 | 0.722 | ff 1.6 V -20 C | 0 to 0.722 | met |

At ss, 1.4 V, -20 C the start-up bench prints 20 because the end-state check fails: the .op draws
151.5 uA against the hand analysis's 201.4 uA, since the class AB quiescent current falls there
(doc/design.md, finding 27). At ss_rclow, 1.4 V, -20 C the X common mode oscillates near 10.4 MHz
(doc/design.md, finding 29).

## Stretch rows

| row | limit | worst | at | range | on the schematic |
|---|---|---|---|---|---|
| psrr (dB), 40 samples at tt | at least 60 | 37.36 | sample 4 | 37.36 to 90.09, median 51.39 | missed on 32 samples; 3 samples voided |
| input_noise (nV/sqrt(Hz)) | at most 50 | 200.3 | ss | 170.9 to 200.3 | missed |
| bandwidth_spread (%) | at most 10 | 88.1 | ff | 86.4 to 88.1 | missed |
| transimpedance_error (%) | at most 2 | 5.88 | ss | 5.66 to 5.88 | missed |
| offset_untrimmed (mV) | at most 7 | | | | not measured: step 3 |
| area (um2) | at most 50000 | | | | not measured: step 4 |

Supply to X's common mode (psrr_xcm_db, the project's own figure) is 39.73 to 40.20 dB over the
40 samples.

## Reading the figures

- The gain's worst step sits at ff, 1.4 V, 85 C, where E is close to its window's edge and the
  transconductor's drain cascodes are near theirs (doc/cell_hand.md, headroom). With the TC
  restored it falls under the limit.
- Every bench sets starting values for each conveyor's inner nodes. signoff notes that some
  operating points still converged only through ngspice's transient fallback.
- On three psrr samples the kit resistor's body prints "out of range for ^" during the .op search,
  and the sign-off voids those runs.
