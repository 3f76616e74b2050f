# CI budget

CI runs `.ci/run`, which calls `make check` and must end within 60 minutes. We measure each stage on two cores with `taskset -c 0,1`, on a fresh clone beside the project.

## make corners, a benchmark

`make corners` ran at commit 1048f1a with `taskset -c 2-7 make corners JOBS=6`, six cores, from 06:52 to 08:20 UTC on 21 December 2026, while CI runs held cores 0 and 1. It took 88 min 20 s (5300 s). The stage times come from the file times of the run and from signoff's report.

| stage | wall time |
|---|---|
| layout, LEF and `signoff extract` (the layouts were built already) | about 10 s |
| characterisation of twelve cells at nine corners, 108 ngspice runs on six cores (9565 s of runs) | 26 min 44 s |
| merge of the nine libraries | 34 s |
| `signoff run signoff/corners.toml --only lock,logic,liberty,arcs,spec -j 6` | 60 min 49 s |
| of which the spec check (81 recovery runs and 9 static runs) | 3634 s |
| of which the arcs check, beside the spec check | 680 s |
| of which the logic check, beside both | 166 s |
| `python -m scrl.corners` | a few seconds |

The run ended with SIGNOFF FAIL, because the pending list then held only the locked row `corners:*`, which signoff says covers nothing by itself. The rows `corners:spec:ROW` that now stand in its place were written from this run's report, and `python -m scrl.corners` was run again on the same run folder to check them against its list. The signoff step alone was then run again at commit 0496f3b, with those rows and the same libraries and netlists (`taskset -c 2-7`, `-j 6`, 52 min 25 s). It ended with SIGNOFF PARTIAL, because `--only` leaves the other checks out, with lock, liberty, logic and arcs passing and spec OPEN, 30 of 57 items passing and every other one on the list. `python -m scrl.corners` on that run wrote `doc/corners.csv` equal byte for byte to the one from the run at 1048f1a. An earlier try at commit 3bd4d60 stopped in its characterisation, 36 minutes after it started, when one point of scrl_nand2_1 at ss -40 C stopped in ngspice (design review R40).

## With make corners

`make corners` is not part of CI. CI still characterises and judges only tt 27 C and ss 125 C. Its rebuilt check names the Liberty of those two corners only, so CI does not rebuild the seven libraries that `make corners` commits, and `make corners` compares nothing with them either: it overwrites them. The changes for `make corners` leave its work as it was, but for a rerun of a characterisation transient that stops short (design review R40), which no point of those two corners needs.

Three CI runs were made this way, each on a fresh clone beside the project with an empty HOME and `CI=true`, under `taskset -c 0,1`, on 21 December 2026. In each, work of `make corners` held the other six cores (`taskset -c 2-7`, six ngspice processes) for all but a few minutes: its characterisation and signoff step during the run at 3bd4d60, its signoff step during the run at bafe837, and the second signoff step, at 0496f3b (see above), during the run at 0496f3b. Each ended with SIGNOFF OPEN, every check passing but the spec rows of `signoff/pending`. The stage times come from their logs.

| stage | run at 3bd4d60 | run at bafe837 | run at 0496f3b |
|---|---|---|---|
| pytest | 115.7 s (800 tests) | 161.8 s (806 tests) | 107.3 s (809 tests) |
| signoff's spec check (the benches) | 1965 s | 1915 s | 1601 s |
| signoff's arcs check, beside the spec check | 1275 s | 1022 s | 1044 s |
| signoff's logic check, beside both | 393 s | 208 s | 305 s |
| signoff's faults check, after them | 191 s, 9 of 9 | 133 s, 9 of 9 | 182 s, 9 of 9 |
| whole run | 60 min 25 s | 59 min 35 s | 49 min 42 s |

The runs are 24 to 35 minutes shorter than the run at 8abd9a0, which had the machine to itself, though the cells, benches and checks of CI are the same; the spec check alone took 713 to 1077 s less. We have not traced the difference to a cause, so these runs do not show that CI meets the 60-minute limit, and the row `plan:miss:ci_budget` stands.

## With scrl_nand2dr_1

Two CI runs were made with the twelve cells and the block that uses them all, each on a fresh clone beside the project with an empty HOME and `CI=true`, under `taskset -c 0,1`. In the run at ccc0a0e, `make datasheet JOBS=6` ran on the other six cores for its whole length. The run at 8abd9a0 had the machine to itself. Both ended with SIGNOFF OPEN, every check passing but the spec rows of `signoff/pending`. The stage times come from the file times of each run and from signoff's report.

| stage | run at ccc0a0e | run at 8abd9a0 |
|---|---|---|
| set-up of `.venv` | 2 min 12 s | 2 min 18 s |
| pytest (746 tests) | 187.8 s | 191.9 s |
| characterisation of twelve cells at tt and ss | 26 min 13 s | 26 min 51 s |
| `make block gatesim` of `bbmca_pe` and `carry_lookahead` | 2 min 3 s | 2 min 3 s |
| signoff's spec check (the benches) | 2866 s | 2678 s |
| signoff's arcs check, beside the spec check | 1776 s | 1392 s |
| signoff's logic check, beside both | 649 s | 298 s |
| signoff's faults check, after them | 360 s, 9 of 9 | 317 s, 9 of 9 |
| whole run | 87 min 54 s | 84 min 52 s |

scrl_nand2dr_1 took 162 s a corner to characterise in the run at ccc0a0e, against 186 and 179 s for scrl_aoi21_1, and its bench adds about 940 s of ngspice to the spec check in CI's mode (282 s at tt and 654 s at ss in the runs of its deck at 9dcc55b-dirty, each on a core of its own). CI screens its three committed candidates, vectors 1, 2 and 3, and not vector 0 (design review R1). The project's issue tracker reports 2656 s for the CI of the last landing, at commit 9dcc55b. No run of that commit was measured on this machine, so the two figures are not compared here.

CI therefore misses the 60-minute limit on this machine by about 25 minutes, even with the machine to itself. Against the run at e1b90b9 (64 min 40 s, shared), characterisation grew by 6 min 24 s and the spec check by 755 s. scrl_nand2dr_1 accounts for about 2.7 minutes of the first and 8 of the second on two cores, and the rest was not traced to a cause. The lever that remains is the characteriser's step limit, which holds every transient to the pace of its input ramp, holds included, and would change every Liberty table. The miss is the row `plan:miss:ci_budget` of `signoff/pending`.

## With scrl_oai21_1 and scrl_aoi22_1

Two CI runs were made with the eleven cells, each on a fresh clone beside the project with an empty HOME and `CI=true`, under `taskset -c 0,1`. In both, other work ran on the machine's other six cores: `make datasheet` with four ngspice processes, and single bench runs. Neither run is a clean measurement of the final commit.

| stage | run at 271828f | run at e1b90b9 |
|---|---|---|
| set-up of `.venv` | 2 min 1 s | 1 min 50 s |
| pytest | 136.6 s | 131.6 s |
| characterisation of eleven cells at tt and ss | 22 min 32 s | 20 min 27 s |
| `make block gatesim` of `bbmca_pe` and `carry_lookahead` | about 2 min | 2 min 9 s |
| signoff's spec check (the benches) | 2450 s | 1923 s |
| signoff's arcs check, beside the spec check | 1365 s | 1075 s |
| signoff's logic check, beside both | 674 s | 384 s |
| signoff's faults check, after them | not finished | 324 s, 9 of 9 |
| whole run | stopped in the faults check at 73 min, when the run at e1b90b9 began | 64 min 40 s, SIGNOFF FAIL in the spec check |

Both runs failed in the spec check. At 271828f the recovery_inv_2 run at tt stopped in ngspice (design review R35). At e1b90b9, where CI swept a single candidate without screening it and compared two at 1 us alone, the recovery_oai21 run at ss found no bracketed minimum, and the triode slope of scrl_nor2_1 at ss rose from 0.120 to 0.151. Every candidate is screened at the three ramps again at commit af8fe6a, as at 271828f. No whole CI run of that commit was finished in this session. Its benches that the change touches were run by `signoff sim signoff/scrl.toml BENCH --corner CORNER` in CI's mode, each on one core of the machine while the run at e1b90b9 held two others: every row passed but the triode slopes of `signoff/pending`.

| bench | corner | wall time | triode slope |
|---|---|---|---|
| recovery_oai21 | tt | 214 s | 0.384 |
| recovery_oai21 | ss | 485 s | 0.143 |
| recovery_aoi22 | tt | 367 s | 0.350 |
| recovery_aoi22 | ss | 658 s | 0.1507 |
| recovery_aoi21 | ss | 453 s | 0.164 |
| recovery_nor2 | ss | 282 s | 0.120 |

The new cells cost CI about 25 minutes against the run at 706c039, so CI misses the 45-minute budget and, on this machine, the 60-minute limit. The characterisation of scrl_aoi22_1, twelve timing groups of 64 points, takes about 11 minutes a corner, against about 3.5 for scrl_aoi21_1 and scrl_oai21_1, and the two new benches add 1724 s of ngspice to the spec check (the four runs in the table above). We lightened CI by count where it did not change a figure's definition: each multi-input bench screens only its committed candidates in CI (2 fewer vectors for scrl_nand2_1 and scrl_nor2_1, 5 fewer for scrl_aoi21_1 and scrl_oai21_1, 14 fewer for scrl_aoi22_1 at each corner, 3 screening jobs each), and the characteriser starts its longest cells first. On the run of recovery_aoi21 at ss, screening the candidates alone took 389 s against 528 s for every vector. Dropping the screening of the candidates too broke the ss sweep of scrl_oai21_1, as above. The miss is the row `plan:miss:ci_budget` of `signoff/pending`.

## Measured before the new cells

The figures below come from one CI run at commit 706c039 (nine cells with their Liberty at tt and ss, `scrl check` and `scrl stacks`, the routed blocks `bbmca_pe` and `carry_lookahead` with their gate-level simulations, six charge-recovery benches and the static bench at tt and ss, and nine planted faults), on a fresh clone beside the project with an empty HOME and `CI=true`, under `taskset -c 0,1`. `.ci/run` is `make check` with its checks of the tools around it, so the whole run is the `taskset -c 0,1 make check` time of design review R11. It took 39 min 0 s and ended with SIGNOFF OPEN. The stage rows come from the file times of the same run and from signoff's report.

| stage | command | wall time |
|---|---|---|
| set-up of `.venv` | `make venv` | 1 min 31 s |
| pytest, layout, LEF, extraction and characterisation | `make test invariants verilog` | 7 min 47 s (pytest 83.7 s) |
| block flow and gate-level simulation of `bbmca_pe` | `make block gatesim` | 2 min 12 s |
| the same of `carry_lookahead` | `make block gatesim BLOCK=carry_lookahead` | 27 s |
| sign-off, whole | `signoff run signoff/scrl.toml` | 26 min 43 s |
| of which the spec check (the benches, 14 runs on the two cores) | | 1360 s |
| of which the arcs check, beside the spec check | | 922 s |
| of which the faults check | | 240 s |
| total | `taskset -c 0,1 bash .ci/run` | 2340 s |

The run at commit 110738d took 1680 s with the same cells, benches and faults and one block. Between the two commits no bench deck and no `[[bench]]` or `[spice]` setting changed, yet every bench took 1.2 to 1.9 times as long in this run, and the arcs check 1.4 times. We take that as the machine running slower, not as a cost of this change. The second block adds 27 s.

Each bench run inside that spec check, as wall time from its deck to the end of its log, with the two cores shared by every run. The longest, aoi21 at ss 125 C, took 9 min 13 s, which is under the 10 minutes on one core of design review R12 even on this slower run.

| bench | tt 27 C | ss 125 C | at 110738d, tt and ss |
|---|---|---|---|
| recovery (scrl_inv_1) | 106 s | 139 s | 62 s, 88 s |
| recovery_inv_2 | 114 s | 156 s | 75 s, 111 s |
| recovery_inv_4 | 158 s | 209 s | 94 s, 156 s |
| recovery_nand2 | 131 s | 229 s | 102 s, 189 s |
| recovery_nor2 | 139 s | 293 s | 112 s, 204 s |
| recovery_aoi21 | 229 s | 553 s | 171 s, 394 s |
| static | 29 s | 19 s | 15 s, 16 s |

## Block flow

The block flow is a benchmark, not a timed test. `taskset -c 0,1 make block` from an empty `build/block/bbmca_pe` took 4 min 38 s at commit 879a49c, and the detailed router took about 4 minutes of it. At commit 22e9749, with the met4 straps off the met4 tracks, the same command took 1 min 46 s. The router then spent about 36 s in its stubborn-tile passes, against about 3 min since the straps moved. It ends with no violation in both cases. Routing the same database on two other cores took 4 min 12 s, and lowering the global router's met2 capacity to half took 4 min 15 s, so the time is the detailed router's and repeats.

Other blocks, with two OpenROAD threads each and up to six flows at once on the machine, at commit 2a8058c (`make block gatesim`, or `make block` for the blocks of 24 input bits, until the track check):

| block | gates | time |
|---|---|---|
| `carry_lookahead` | 4 | 38 s |
| `majority5` | 18 | 51 s |
| `ripple_adder4` | 44 | 1 min 55 s |
| `wide_block` | 200 | 7 min 13 s |
| `unbalanced_block` | 153 | 12 min 30 s |

Characterisation time per cell and corner at commit 8f7e619, with two ngspice processes at once:

| cell | timing groups | tt 27 C | ss 125 C |
|---|---|---|---|
| scrl_inv_1 | 1 | 12.7 s | 14.8 s |
| scrl_nand2_1 | 2 | 33.5 s | 33.8 s |
| scrl_aoi21_1 | 5 | 122.7 s | 123.1 s |
| scrl_tap_1 (leakage only) | 0 | 5.2 s | 6.1 s |
| scrl_fill_1 (leakage only) | 0 | 7.4 s | 5.6 s |

The two aoi21 runs take most of it. About 9 s of each run is ngspice loading the kit's combined models. These times move by a third or so between runs.

## Charge-recovery benches

The benches are a benchmark, not a timed test. Each deck was run by itself in ngspice with one thread, with the header that signoff writes, while five other ngspice processes ran on the machine. The aoi21 run at ss 125 C used the sweep of commit 6f58b3a. The other runs were made just before it, when the search of R22 began with 50 mV steps instead of 20 mV, which changes only how many attempts an unclosed point takes:

| bench | tt 27 C | ss 125 C |
|---|---|---|
| recovery (scrl_inv_1) | 71 s | 112 s |
| recovery_nand2 | 123 s | 232 s |
| recovery_aoi21 | 240 s | 545 s |
| static | 30 s | 30 s |

The inverter's bench, the one the locked rows judge, finishes well within 10 minutes on one core at both corners, and so does every other bench. The ss 125 C runs take longer because the relaxed nodes drift and the bench searches for their periodic start (design review R22).
