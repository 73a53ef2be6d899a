# The conveyor on its schematic

These are the rows of the locked table for the conveyor `fdccii`, each at its worst point, measured
on the schematic netlist that `make fdccii` writes. The binding rows hold at tt, ss and ff at 1.4,
1.5 and 1.6 V and -20, 27 and 85 C (27 points). The crossing rows hold at ss_rclow (slow
transistors, low resistors and capacitors) and ff_rchigh (fast, high) at 1.4 V and -20 and 85 C.
The tc rows hold at -20 and 85 C with every res_xhigh_po body length scaled by sky130.lib.spice's
TC. The layout is release 0.2 step 4, so no row is signed off: each extracted item stands in
signoff/pending.

The figures come from the two sign-off runs of the trim repair (2026-12-25, "the repair runs";
doc/design.md, release 0.2 step 3, Measured) on the netlist with the repaired Vs servo and DAC.
Every figure that a bench prints is judged.

| bench | deck | what it drives |
|---|---|---|
| dc | benches/dc.sp | a follower (10 kOhm across X) with VY12 held at each 25 mV level from -200 to +200 mV in one transient; a second conveyor with IX = -100 and +100 uA held and Z held at VCM |
| ac | benches/ac.sp | RX by AC current at 1 kHz; a follower with 2 pF on each X and 10 kOhm across X, whose supply is then driven for PSRR; .noise at 100 kHz |
| startup | benches/startup.sp, then `python3 -m noalay.fdccii.settle` | a follower from a 1 us supply ramp, then X forced to VDD at 12 us and to VSS at 24.5 us and released; end state from a .op at full supply, checked against benches/startup_expected.csv |
| apps | benches/apps.sp | gain-1, 2 and 4 amplifiers and a transimpedance stage, 2 pF on each X and on each Z |
| tc | `python3 -m noalay.fdccii.tc` | dc and ac on a copy of the netlist with the resistors' TC restored |
| trim | `python3 -m noalay.fdccii.calibrate` | the calibration search on each of the 40 mismatch samples at tt 1.5 V 27 C and at tt and ss 1.4 V -20 C, VX12 at code 16 and at the code it chooses |

## Binding rows

| row | limit | worst | at | range | on the schematic |
|---|---|---|---|---|---|
| gain_xy (V/V), 432 step gains | 0.98 to 1.01 | 0.98839 | ff 1.4 V 85 C | 0.98839 to 0.99515 | met |
| current_gain_error (%) | at most 2 | 0.214 | ff 1.4 V 85 C | 0.000 to 0.214 | met |
| rx12 (Ohm) | at most 150 | 96.49 | ff 1.4 V 85 C | 44.54 to 96.49 | met |
| supply_current (uA) | at most 300 | 275.85 | ff 1.6 V 85 C | 172.4 to 275.85 | met |
| bandwidth (MHz) | at least 15 | 18.34 | ss 1.6 V 85 C | 18.34 to 48.54 | met |
| peaking (dB) | at most 1 | 1.060 | ff 1.4 V -20 C | 0 to 1.060 | missed at one point |
| startup (us) | at most 10 | 5.52 | ss 1.4 V -20 C | 3.47 to 5.52 | met |
| offset_trimmed (mV), 40 samples at tt | at most 1.5 | 1.086 | sample 25 | 0.029 to 1.086 | met |
| offset_trimmed_cold (mV), 40 samples at tt and at ss, 1.4 V -20 C | at most 1.5 | 1.166 | ss, sample 14 | 0.011 to 1.166 | met |
| crossing_startup (us) | at most 10 | 4.74 | ff_rchigh 1.4 V 85 C | 4.57 to 4.74 | met |
| crossing_gain (V/V), 64 step gains | 0.98 to 1.01 | 0.98783 | ss_rclow 1.4 V 85 C | 0.98783 to 0.99413 | met |
| crossing_peaking (dB) | at most 1 | 2.596 | ss_rclow 1.4 V -20 C | 0 to 2.596 | missed at one point |
| supply_current_tc (uA) | at most 300 | 298.09 | ff 1.6 V 85 C | 159.89 to 298.09 | met |
| gain_xy_tc (V/V), 288 step gains | 0.98 to 1.01 | 0.98716 | ff 1.4 V 85 C | 0.98716 to 0.99505 | met |
| current_gain_error_tc (%) | at most 2 | 0.251 | ff 1.4 V 85 C | 0.001 to 0.251 | met |
| rx12_tc (Ohm) | at most 150 | 103.96 | ff 1.4 V 85 C | 45.78 to 103.96 | met |
| bandwidth_tc (MHz) | at least 15 | 20.47 | ss 1.6 V 85 C | 20.47 to 46.59 | met |
| peaking_tc (dB) | at most 1 | 0.885 | ff 1.4 V -20 C | 0 to 0.885 | met |

The trim DAC's units on the transconductor's cascode sources raise the peaking at ff 1.4 V -20 C
to 1.060 dB, and longer units raise it more (doc/design.md, findings 46 and 50). At ss_rclow
1.4 V -20 C the follower peaks 2.596 dB near 28 MHz, as in step 2 (finding 44). All four planted
faults are caught: no_startup by startup (20 us at all 27 points), and calibration_sign_flip,
m3_double_width and trim_msb_open by offset_trimmed.

## Stretch rows

| row | limit | worst | at | range | on the schematic |
|---|---|---|---|---|---|
| psrr (dB), 40 samples at tt | at least 60 | 44.09 | sample 27 | 44.09 to 79.67 | missed on 28 samples |
| input_noise (nV/sqrt(Hz)) | at most 50 | 200.8 | ss | 176.7 to 200.8 | missed |
| bandwidth_spread (%) | at most 10 | 89.37 | tt | 89.24 to 89.37 | missed |
| transimpedance_error (%) | at most 2 | 5.88 | tt | 5.85 to 5.88 | missed |
| offset_untrimmed (mV), 40 samples at tt | at most 7 | 28.26 | sample 18 | 1.17 to 28.26 | missed on 23 samples |
| area (um2) | at most 50000 | | | | not measured: step 4 |

## Reading the figures

- The gain's worst step sits at ff, 1.4 V, 85 C, where the DDT side of E and F has its least
  margin of the ff corner (28 mV with the TC; doc/cell_hand.md, headroom).
- Every bench sets starting values for each conveyor's inner nodes. signoff notes that some
  operating points still converged only through ngspice's transient fallback.
