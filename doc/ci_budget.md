# CI budget

CI runs `.ci/run`, which calls `make check` and must end within 60 minutes. We measure each stage on two cores with `taskset -c 0,1`, on a fresh clone beside the project.

## Measured

The figures below come from one CI run at commit 8f7e619 (scrl_inv_1, scrl_nand2_1, scrl_aoi21_1, scrl_tap_1 and scrl_fill_1 with their Liberty at tt and ss, `scrl check`, the inner-node test and seven planted faults), on a fresh clone with an empty HOME and `CI=true`, under `taskset -c 0,1`. The whole run took 432.5 s. The stage rows come from the same run's log.

| stage | command | wall time |
|---|---|---|
| set-up of `.venv` (pip install of the pinned packages) | part of `.ci/run` | about 75 s |
| pytest | `make test` | 24.1 s |
| characterisation at tt and ss, two ngspice processes at once | part of `make liberty` | about 182 s |
| sign-off, whole | `signoff run signoff/scrl.toml` | about 150 s by the checks' own times, of which faults took 77 s, arcs 17 s and logic 14 s |
| total | `taskset -c 0,1 bash .ci/run` | 432.5 s |

Characterisation time per cell and corner, with two ngspice processes at once:

| cell | timing groups | tt 27 C | ss 125 C |
|---|---|---|---|
| scrl_inv_1 | 1 | 12.7 s | 14.8 s |
| scrl_nand2_1 | 2 | 33.5 s | 33.8 s |
| scrl_aoi21_1 | 5 | 122.7 s | 123.1 s |
| scrl_tap_1 (leakage only) | 0 | 5.2 s | 6.1 s |
| scrl_fill_1 (leakage only) | 0 | 7.4 s | 5.6 s |

The ten runs add up to 364.9 s, so the stage row above is that sum over two cores. The two aoi21 runs take most of it. About 9 s of each run is ngspice loading the kit's combined models. At commit 42f96fb the same inverter runs took 20.5 s each on the same cores, so these times move by a third or so between runs.

The set-up figure is the total less the other stages, with layout, LEF, `scrl check` and extraction (about 15 s) in it. It depends on the package registry's speed.

## Not measured yet

The block flow and the charge-recovery bench are not built yet, so they have no figures here. The plan's budgets for them are 5 and 20 minutes on two cores.
