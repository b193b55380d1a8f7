# CI time

CI runs `.ci/run` on a clean clone: it makes a venv with the pinned packages, then `make test` runs the unit tests,
`signoff run signoff/sigvtm.toml` and prints signoff/pending. The figures below come from one such run on a clean
clone of commit c5ccc6d, the first with the period lock in the netlist (8 cores, while other simulations shared
the machine).

| Part | Wall time |
|---|---|
| `make test` (unit tests, signoff, pending list) | 1626 s |
| spec check: startup at three corners (bias and lock, 1.5 us each) and pdown at ff_1v32_105 (whole macro, 80 ns) | 1616 s |

signoff ran two corners at a time, so the three startup runs, each over 21 CPU-minutes, took two rounds. The next
CI run, on a clean clone of commit 6bbde69 (the C-element interpolator and the tree mux), took 1704 s for
`make test` and 1690 s for the spec check, with the same startup and pdown figures.

## Simulation rate of the whole macro

A 30 ns run of the whole macro at tt_1v20_27 (VRAIL 1.2 V, PD low from the operating point, the deck of
benches/dc_points.py) took 268 CPU-seconds with the 20 ps step cap and only the pins saved, 337 s with every node
saved, and 211 s with a 40 ps cap. Nearly all of it is device evaluation: the netlist holds about 2100 PSP
transistors, and each Newton iteration took about 36 ms to load. At about 9 CPU-seconds a simulated nanosecond,
dc_nine (nine points of 153 cycles) would take about 800 CPU-minutes, four times what CI can spend on its
transistor runs, so it is not in CI yet. A step chosen by halving has not been measured on the converting macro,
because the macro does not convert yet.

CI is sensitive to other load on the machine, because signoff's time-outs are wall-clock. Two runs of .ci/run
this session shared the machine with block runs and both failed on time-outs: on f61e928 the typical model_sndr
run passed its 20 minutes, and on fc4250a two of the three startup runs (about 22 CPU-minutes each) passed their
30 minutes. The fc4250a run also stopped the model bench in its own settle check at tt and ff (the ring window
from 100 ns moved 6.3 and 3.4 ps between its halves on the new bank), which commit 6bd755f answers with
220 ns ring runs read from 140 ns. CI should run on an otherwise idle machine.
