# CI budget

CI runs `.ci/run`, which calls `make check` and must end within 60 minutes. We measure each stage on two cores with `taskset -c 0,1`, on a fresh clone beside the project.

## Measured

The figures below come from one CI run at commit 42f96fb (scrl_inv_1, scrl_tap_1 and scrl_fill_1 with their Liberty at tt and ss, `scrl check` and six planted faults), on a fresh clone with an empty HOME and `CI=true`, under `taskset -c 0,1`. The whole run took 336.1 s. The characterisation rows come from the same run's log, and the row for `make liberty` from a separate run at commit fe807ed under `taskset -c 0,1` with `JOBS=2`. Both runs wrote Liberty files byte for byte equal to the committed ones.

| stage | command | wall time |
|---|---|---|
| set-up of `.venv` (pip install of the pinned packages) | part of `.ci/run` | about 90 s |
| pytest | `make test` | 17.8 s |
| layout, LEF, extraction and characterisation at tt and ss | `make liberty` from an empty `build/` | 58.6 s |
| sign-off, whole | `signoff run signoff/scrl.toml` | about 165 s by the checks' own times, of which faults took 92.4 s, arcs 14.2 s and logic 13.4 s |
| total | `taskset -c 0,1 bash .ci/run` | 336.1 s |

Characterisation time per cell and corner, with two ngspice processes at once:

| cell | tt 27 C | ss 125 C |
|---|---|---|
| scrl_inv_1 (64 grid points, 2 input states) | 20.5 s | 20.5 s |
| scrl_tap_1 (leakage only) | 9.8 s | 8.3 s |
| scrl_fill_1 (leakage only) | 8.7 s | 9.6 s |

About 9 s of each is ngspice loading the kit's combined models, which a cell with no signal pins spends on one operating point. The six runs add up to 77.4 s, or about 39 s of wall time on two cores. A cell with more arcs adds about 11 s per arc at each corner.

The set-up figure is the total less the other stages, with `scrl check` (about 5 s) in it. It depends on the package registry's speed.

## Not measured yet

The block flow and the charge-recovery bench are not built yet, so they have no figures here. The plan's budgets for them are 5 and 20 minutes on two cores.
