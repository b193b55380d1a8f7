# CI time

CI runs `.ci/run` on a clean clone: it makes a venv with the pinned packages, then `make test` runs the unit tests,
`signoff run signoff/sigvtm.toml` and prints signoff/pending. The figures below come from one such run on a clean
clone of the commit that added the pdown bench (8 cores, two ngspice runs at a time).

| Part | Wall time | CPU time |
|---|---|---|
| Whole `.ci/run`, venv and package install included | 5 min 23 s | 6 min 16 s |
| `make test` | 285 s | |
| startup, three corners (beta-multiplier bias alone) | part of the 271 s of the spec check | |
| pdown, ff_1v32_105 at VRAIL 1.44 V (whole macro, 80 ns) | part of the same 271 s | 4.3 min in a separate run of the same bench |

The whole modulator does not convert yet, so neither its simulation rate nor a step chosen by halving has been
measured on the landed netlist.
