# The conveyor on its schematic

These are the rows of the locked table for the conveyor `fdccii`, each at its worst point of the
specification's 27 (tt, ss and ff at 1.4, 1.5 and 1.6 V and -20, 27 and 85 C), measured on the
schematic netlist that `make fdccii` writes. The layout is release 0.2 step 4, so no row is signed
off: each extracted item stands in signoff/pending.

The figures come from `signoff run signoff/fdccii.toml` (signoff 1.6c, 6 cores), run on
2026-12-24 on the working tree that became the commit that adds this page, after commit 31ccd07.
The benches are those of the table below; every figure that a bench prints is judged.

| bench | deck | what it drives |
|---|---|---|
| dc | benches/dc.sp | a follower (10 kOhm across X) ramped through VY12 = -210 to +210 mV at 50 mV/us; a second conveyor with IX = -100 and +100 uA held and Z held at VCM |
| ac | benches/ac.sp | RX by AC current at 1 kHz; a follower with 2 pF on each X and 10 kOhm across X; a supply-driven follower for PSRR; .noise at 100 kHz |
| startup | benches/startup.sp, then `python3 -m noalay.fdccii.settle` | a follower from a 1 us supply ramp, then X forced to VDD and to VSS and released; end state from a .op at full supply, checked against benches/startup_expected.csv |
| apps | benches/apps.sp | gain-1, 2 and 4 amplifiers; a transimpedance stage with res_xhigh_po on Z |

## Binding rows

| row | limit | worst | at | least | greatest | on the schematic |
|---|---|---|---|---|---|---|
| gain_xy (V/V), every step of 432 | 0.98 to 1.01 | 0.97978 | ff 1.4 V 85 C | 0.97978 | 0.99273 | missed by 2e-5 at one step |
| current_gain_error (%) | at most 2 | 0.446 | ff 1.4 V 85 C | 0.011 | 0.446 | met |
| rx12 (Ohm) | at most 150 | 143.05 | ff 1.4 V 85 C | 61.1 | 143.05 | met |
| supply_current (uA) | at most 300 | 268.7 | ff 1.6 V -20 C | 149.7 | 268.7 | met |
| bandwidth (MHz) | at least 15 | 15.57 | ss 1.4 V 85 C | 15.57 | 43.86 | met |
| peaking (dB) | at most 1 | 0.870 | ff 1.6 V -20 C | 0 | 0.870 | met |
| startup (us) | at most 10 | 20 | ss 1.4 V -20 C | 4.35 | 20 | missed at one point |
| offset_trimmed (mV) | at most 1.5 | | | | | not measured: the trim DAC and the calibration are step 3 |

The supply current moves 1.79 times over the 27 points (268.7 / 149.7 uA) as simulated.

At ss, 1.4 V, -20 C the start-up bench prints 20 because the end-state check fails, not because
the part fails to start: the .op draws 149.8 uA against the hand analysis's 201.4 uA, 34 % under it,
while the transient settles. The class AB quiescent current falls there (doc/design.md, finding
27). The other 26 points settle within 4.35 to 6.38 us from all three starts.

## Stretch rows

| row | limit | worst | at | least | greatest | on the schematic |
|---|---|---|---|---|---|---|
| psrr (dB) | at least 60 | 232.3 | tt | 232.3 | 236.8 | met; the netlist is symmetric, so only numerical noise reaches VX12 |
| input_noise (nV/sqrt(Hz)) | at most 50 | 200.3 | ss | 170.9 | 200.3 | missed |
| bandwidth_spread (%) | at most 10 | 6.20 | tt | 2.76 | 6.20 | met |
| transimpedance_error (%) | at most 2 | 5.88 | ss | 5.66 | 5.88 | missed |
| offset_untrimmed (mV) | at most 7 | | | | | not measured: step 3 |
| area (um2) | at most 50000 | | | | | not measured: step 4 |

psrr, input_noise, bandwidth_spread and transimpedance_error run at the three corners only, as the
locked table asks. Mismatch was not simulated; the 40-sample Monte Carlo is step 3.

## Reading the figures

- The gain's worst step sits at ff, 1.4 V, 85 C, where E is 13 mV inside its window and the
  transconductor's drain cascodes are near their edge (doc/cell_hand.md, headroom).
- The dc bench measures by ramp, not by .dc sweep, under the sign-off's ngspice settings
  (doc/design.md, finding 26). At tt, 1.5 V, 27 C the ramp's step gains agree with a .dc sweep of
  the same netlist to 2e-4, and IZ/IX and the supply current to the printed digits.
- Every bench sets starting values for each conveyor's inner nodes; signoff notes that some
  operating points still converged only through ngspice's transient fallback.
