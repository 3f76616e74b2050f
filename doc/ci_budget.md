# CI budget

CI runs `.ci/run`, which calls `make check` and must end within 60 minutes. We measure each stage on two cores with `taskset -c 0,1`, on a fresh clone beside the project.

## Measured

The figures below come from one CI run at commit 6f58b3a (the five central cells with their Liberty at tt and ss, `scrl check`, the routed `bbmca_pe` block, its gate-level simulation, the three charge-recovery benches at tt and ss and nine planted faults), on a fresh clone with an empty HOME and `CI=true`, under `taskset -c 0,1`. The whole run took 31 min 43 s. The stage rows come from the file times of the same run and from signoff's report.

| stage | command | wall time |
|---|---|---|
| set-up of `.venv`, pytest, layout, LEF, extraction and characterisation | `make test invariants verilog` | 7 min 48 s (pytest 79.8 s) |
| block flow and gate-level Bennett simulation | `make block gatesim` | 4 min 6 s |
| sign-off, whole | `signoff run signoff/scrl.toml` | 19 min 49 s |
| of which the spec check (the recovery benches, 6 runs on the two cores) | | 928 s |
| of which the arcs check, beside the spec check | | 502 s |
| of which the faults check | | 260 s |
| total | `taskset -c 0,1 bash .ci/run` | 1903 s |

Sign-off took 320 s at commit 879a49c, 296 s of it in the faults check, so the benches, and the checks that share the two cores with them, account for most of the rise. The static bench did not run in this CI run, because no spec row used it then; it adds about a minute of one core at each corner.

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

The benches are a benchmark, not a timed test. Each deck was run by itself in ngspice with one thread, with the header that signoff writes, while five other ngspice processes ran on the machine. The aoi21 run at ss 125 C used the sweep of commit 6f58b3a. The other runs were made just before it, when the search of R22 began with 50 mV steps instead of 20 mV, which changes only how many attempts an unclosed point takes:

| bench | tt 27 C | ss 125 C |
|---|---|---|
| recovery (scrl_inv_1) | 71 s | 112 s |
| recovery_nand2 | 123 s | 232 s |
| recovery_aoi21 | 240 s | 545 s |
| static | 30 s | 30 s |

The inverter's bench, the one the locked rows judge, finishes well within 10 minutes on one core at both corners, and so does every other bench. The ss 125 C runs take longer because the relaxed nodes drift and the bench searches for their periodic start (design review R22).
