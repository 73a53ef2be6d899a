# CI budget

The limit: `.ci/run` ends within 60 minutes on 2 cores. Each figure is a whole `bash .ci/run`
(install into a new .venv, build, pytest, `signoff run signoff/primitives.toml`, print
signoff/pending) on a clean clone of main with a copy of the shared folder beside it, timed by
`/usr/bin/time`.

| date | commit | command | cores | wall time | what ran |
|---|---|---|---|---|---|
| 2026-12-23 | 9640734 | `taskset -c 0,1 bash .ci/run` | 2 | 43 s | 15 cells; 105 pytest cases; drc, lvs, pex of 15 cells; no bench yet |
| 2026-12-23 | f8b10f9 | `taskset -c 0,1 bash .ci/run` | 2 | 46.5 s | as above |
| 2026-12-23 | f8b10f9 | `bash .ci/run` | 8 | 40.9 s | as above |
| 2026-12-23 | 1f718cf | `taskset -c 0,1 bash .ci/run` | 2 | 69 s | 13 cells (taps inside them, two odd-L and two wide cells); 160 pytest cases; drc, lvs, pex of 13 cells; no bench yet |
| 2026-12-23 | 613cfd5 | `taskset -c 0,1 bash .ci/run` | 2 | 51.6 s | as 1f718cf, with the huge test finger drawn at one finger count only; 156 pytest cases |
| 2026-12-23 | ef30e7f | `taskset -c 0,1 bash .ci/run` | 2 | 40.7 s | as above, wide cells with their body rail; 157 pytest cases |
| 2026-12-23 | ad8866c | `taskset -c 0,1 bash .ci/run` | 2 | 63.6 s | 22 cells (resistors, mirrors, pairs added); 292 pytest cases; `make geometry` on 6 cells; drc, lvs, pex of 22 cells; benches/mirror.sp at tt, ss, ff; the drop_dummy fault |
| 2026-12-23 | ad0c346 | `taskset -c 0,1 bash .ci/run` | 2 | 53.4 s | as ad8866c, one contact-column drawing shared; 292 pytest cases |
| 2026-12-23 | b4d47c6 | `taskset -c 0,1 bash .ci/run` | 2 | 154.5 s | 34 cells (quads, arrays, rings added); 457 pytest cases; `make geometry` on 18 cells; drc, lvs, pex of 34 cells; benches/mirror.sp at tt, ss, ff; the drop_dummy and open_ring faults |
| 2026-12-23 | 75a5a33 | `taskset -c 0,1 bash .ci/run` | 2 | 118.6 s | as b4d47c6, with the cell table and the listed miss of groups in blocks; 457 pytest cases and 1 expected failure |
| 2026-12-23 | b0cefff | `taskset -c 0,1 bash .ci/run` | 2 | 156.9 s | as 75a5a33, with random sizes for the new generators and rings round tapped blocks; 464 pytest cases and 1 expected failure |
| 2026-12-23 | dfbbdbd | `taskset -c 0,1 bash .ci/run` | 2 | 122.3 s | as b0cefff, after the review of the diff |
| 2026-12-24 | aa5e2c5 | `taskset -c 0,1 bash .ci/run` | 2 | 203.8 s | 36 cells (two odd rings added), dummies to 6 um and one SPICE line a gate; 526 pytest cases and 1 expected failure, one of them a tt ngspice run of the context figure; the spec row binding |
| 2026-12-24 | a67cee4 | `taskset -c 0,1 bash .ci/run` | 2 | 249.7 s | as aa5e2c5, with the transconductor's hand analysis in pytest (its tt point and 16 mismatch samples); 618 pytest cases and 1 expected failure |
| 2026-12-24 | af8915d | `taskset -c 0,1 bash .ci/run` | 2 | 237.6 s | as a67cee4, with the hand analysis documented |
| 2026-12-24 | f2eea8d | `taskset -c 0,1 bash .ci/run` | 2 | 1643.8 s | release 0.2 step 2: the conveyor's sign-off (dc, ac, startup at 27 points, apps at 3, the no_startup fault); 693 pytest cases and 1 expected failure |
| 2026-12-24 | c045e59 | `taskset -c 0,1 bash .ci/run` | 2 | 1425.1 s | as f2eea8d, after the review of the diff |
| 2026-12-24 | 55fca71 | `taskset -c 0,1 bash .ci/run` | 2 | 1268 s | the bench repair: dc by held levels, crossings (4 points of dc, ac, startup), tc bench (18 points), psrr on 40 samples; 960 pytest cases and 3 expected failures |
| 2026-12-24 | 10b9995 | `taskset -c 0,1 bash .ci/run` | 2 | 1218 s | as 55fca71, with the bench repair documented |
| 2026-12-24 | 53e336a | `taskset -c 0,1 bash .ci/run` | 2 | 1185 s | as 10b9995, design notes 36 |
| 2026-12-24 | 87e0aa8 | `taskset -c 0,1 bash .ci/run` | 2 | 1227 s | as 53e336a, after the review of the diff |
| 2026-12-24 | 4224f28 | `taskset -c 0,1 bash .ci/run` | 2 | 1920 s | the common-mode repair; 1114 pytest cases and 4 expected failures |
| 2026-12-24 | 2190041 | `taskset -c 0,1 bash .ci/run` | 2 | 1830 s | as 4224f28, with its CI time recorded |
| 2026-12-24 | 7d0585e | `taskset -c 0,1 bash .ci/run` | 2 | 1562 s | as 2190041, after the review of the diff (one report_bandwidth for cell_hand) |
| 2026-12-25 | b5432fb | `taskset -c 0,1 bash .ci/run` | 2 | 3085 s | release 0.2 step 3: the trim bench on 40 samples and four faults; pytest 471 s (1260 cases, 4 expected failures), the conveyor's spec check 1922 s and its faults 609 s |
| 2026-12-25 | bc9ce07 | `taskset -c 0,1 bash .ci/run` | 2 | 2903 s | as b5432fb, design note 52; pytest 384 s, the conveyor's spec check 1816 s and its faults 621 s |
| 2026-12-25 | 7856e11 | `taskset -c 0,1 bash .ci/run` | 2 | 3113 s | as bc9ce07, after the review of the diff (one number reader in calibrate); the conveyor's spec check 1835 s and its faults 791 s |

On 1f718cf pytest took 22 s, most of it drawing a 1010 um test finger at three finger counts;
from 613cfd5 it is drawn at one, and pytest took 6 s. On ef30e7f pytest took 4 s and the
sign-off checks printed drc 7 s, lvs 6 s and pex 6 s. Of the 46.5 s on f8b10f9, pytest took 6 s and the sign-off checks printed drc 8 s, pex 7 s and
lvs 4 s (they run side by side); the rest is the install into the new .venv and the build. On ad8866c pytest took 13 s and the sign-off checks printed spec 6 s, drc 7 s, lvs 8 s, pex 8 s
and faults 13 s (the fault rebuilds a copy of the project and runs `make geometry` in it). The
first bench, benches/mirror.sp, is one `.op` a corner, so the plan's estimate for the
conveyor's transient benches (section 7 of "Noalay architecture") is still not measured.
On b4d47c6 pytest took 46.6 s for 457 cases, no single case above 6 s in `pytest --durations`,
and the sign-off checks printed spec 14 s, drc 17 s, lvs 20 s,
pex 20 s and faults 36 s (each fault rebuilds a copy of the project and runs `make geometry`).
On aa5e2c5 pytest took 90.8 s, about 20 s of it the context figure's tt run, and the sign-off
checks printed spec 13 s, drc 16 s, lvs 17 s, pex 17 s and faults 42 s. `make context` (three
ngspice runs, one a corner) is not part of `.ci/run`: it took 65 s on 4 cores on d8162f6.
On af8915d pytest took 116.7 s. The hand analysis's cases run one tt point and 16 mismatch
samples of the transconductor, about 30 s on one core. `make hand` (27 points, both resistor
passes, the beta-multiplier and composite variants and 40 mismatch samples) is not part of
`.ci/run`: it took 677 s on 4 cores, three sessions at once, on f738237.
On cf3b9b3 (release 0.2 step 2) `signoff run signoff/fdccii.toml` took 726 s on 6 cores (cores 2 to
7, 2026-12-24): spec 530 s (27 points each of dc, ac and startup, 3 of apps) and faults 195 s (the
no_startup copy's start-up bench at 27 points). Single-core runs of one point under the sign-off's
ngspice settings: dc 20.5 s, ac 7.4 s, startup 25.5 s. `python -m noalay.fdccii.cell_hand` is not part
of `.ci/run`: it took 695 s on 2 cores. The 2-core `.ci/run` of this step ran after this page was
written; its wall time goes into the next row.

On 55fca71 (the bench repair) pytest took 190.5 s, the primitives' sign-off about 70 s, and the
conveyor's sign-off printed spec 828 s and faults 181 s on 2 cores, which leaves 32 minutes under
the limit. The same `signoff run signoff/fdccii.toml` took 477 s on 6 cores (cores 2 to 7). Single-core
times of one point under the sign-off's settings, measured by `signoff sim` on 2026-12-24 with other
runs on the machine: the held dc bench 15.1 s at tt 1.5 V 27 C and 15.8 s at ss 1.4 V -20 C (the step-2
ramp 7.6 s at tt), ac 3.2 s at tt and 8.3 s on a mismatch sample, startup 16.7 s at tt and 59 s at
ss_rclow 1.4 V -20 C (the .op falls back on the transient there), tc 18.5 s at tt 1.5 V 85 C.
`python -m noalay.fdccii.cell_hand` (31 points, three resistor passes) took 471 s on 2 cores, and its
`--expected-only` mode 7 s.

On 4224f28 (the common-mode repair) pytest took 280.7 s, and the conveyor's sign-off printed spec
1301 s and faults 261 s on 2 cores, which leaves 28 minutes under the limit. The same sign-off took
spec 272 s and faults 63 s on e793c99 with the machine's 8 cores. `python -m noalay.fdccii.cell_hand`
with `--bandwidth` and `--jobs 3` took 575 s, and `python -m noalay.fdccii.cmloop` 15 s at tt.

On b5432fb (release 0.2 step 3) the 2-core run took 3085 s, 51 of the 60 minutes, and on bc9ce07
2903 s. Four cold
points carry most of the growth: the ac bench at ss 1.4 V -20 C and ss_rclow 1.4 V -20 C and the
tc bench at ss 1.4 V -20 C reach their ops only through ngspice's transient fallback, about
140 s each beside 5 s for a point that converges directly (the step-3 run on 8 cores). pytest
runs on one core while the other waits. The layout's extraction and re-simulation (step 4) must
find its time there.
