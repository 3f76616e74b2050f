# CI budget

CI runs `.ci/run`, which calls `make check` and must end within 60 minutes. We measure each stage on two cores with `taskset -c 0,1`, on a fresh clone beside the project.

## Measured

The figures below come from one CI run at commit 879a49c (the five central cells with their Liberty at tt and ss, `scrl check`, the routed `bbmca_pe` block, its gate-level simulation and nine planted faults), on a fresh clone with an empty HOME and `CI=true`, under `taskset -c 0,1`. The whole run took 18 min 51 s. The stage rows come from the file times of the same run.

| stage | command | wall time |
|---|---|---|
| set-up of `.venv` (pip install of the pinned packages) | part of `.ci/run` | 142 s |
| pytest | `make test` | 70.4 s |
| layout, LEF and extraction | part of `make verilog` | about 22 s |
| characterisation at tt and ss, two ngspice processes at once | part of `make liberty` | about 320 s |
| block flow, from the cells' GDS to the merged block GDS | `make block` | 246 s, of which routing took 225 s |
| gate-level Bennett simulation | `make gatesim` | 11 s |
| sign-off, whole | `signoff run signoff/scrl.toml` | 320 s, of which faults took 296 s |
| total | `taskset -c 0,1 bash .ci/run` | 1131 s |

The faults check places and routes the block again for `gate_one_row_low`, because that patch changes the row tool. That is most of the rise of the faults check from 77 s at commit 8f7e619.

## Block flow

The block flow is a benchmark, not a timed test. `taskset -c 0,1 make block` from an empty `build/block/bbmca_pe` took 4 min 38 s at commit 879a49c, and the detailed router took about 4 minutes of it. At commit 22e9749, with the met4 straps off the met4 tracks, the same command took 1 min 46 s. The router then spent about 36 s in its stubborn-tile passes, against about 3 min since the straps moved. It ends with no violation in both cases. Routing the same database on two other cores took 4 min 12 s, and lowering the global router's met2 capacity to half took 4 min 15 s, so the time is the detailed router's and repeats.

Other blocks, with two OpenROAD threads and another flow running beside them at commit 9715603:

| block | gates | `make block` |
|---|---|---|
| `wide_block` | 200 | 8 min 22 s |
| `unbalanced_block` | 153 | 14 min 35 s |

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

The benches are a benchmark, not a timed test. Each deck was run by itself in ngspice, one thread, with the header that signoff writes, at commit a run before this note's (the decks as committed, the logs in `/tmp`, not kept), with five other ngspice processes on the machine:

| bench | tt 27 C | ss 125 C |
|---|---|---|
| recovery (scrl_inv_1) | 71 s | 112 s |
| recovery_nand2 | 123 s | 232 s |
| recovery_aoi21 | 240 s | over 8 min |
| static | 30 s | 30 s |

The inverter's bench, the one the locked rows judge, finishes well within 10 minutes on one core at both corners. The ss 125 C runs take longer because the relaxed nodes drift and the bench searches for their periodic start (design review R22). Inside `signoff run` the eight runs share the two cores of CI.
