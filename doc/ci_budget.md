# CI budget

CI runs `.ci/run`, which calls `make check` and must end within 60 minutes. We measure each stage on two cores with `taskset -c 0,1`, on a fresh clone beside the project.

## Measured

The figures below come from one CI run at commit 43381b7 (scrl_inv_1, scrl_tap_1 and scrl_fill_1, with `scrl check` and six planted faults), with an empty HOME and `CI=true`, under `taskset -c 0,1`. The layout and `scrl check` rows were timed afterwards in the same clone, from an empty `build/gds` and `build/lef`.

| stage | command | wall time |
|---|---|---|
| set-up of `.venv` (pip install of the pinned packages) | part of `.ci/run` | about 155 s |
| pytest | `make test` | 18.9 s |
| layout and LEF, all cells | `make lef` from an empty `build/` | 9.8 s |
| `scrl check`, all cells | `make invariants` less `make lef` | 5.1 s |
| sign-off, whole | `signoff run signoff/scrl.toml` | about 115 s, of which the faults check took 113 s |
| total | `taskset -c 0,1 bash .ci/run` | 303.9 s |

The set-up figure is the total less the other stages. It depends on the package registry's speed. Each planted fault rebuilds the layouts in its own copy of the project, and the six entries took 19 s each on average.

## Not measured yet

Characterisation at two corners, the block flow and the charge-recovery bench are not built yet, so they have no figures here. The plan's budgets for them are 10, 5 and 20 minutes on two cores.
