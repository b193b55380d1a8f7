# sigvtm

sigvtm is a supply-telemetry converter hard macro for IHP SG13G2. It digitizes a 0.96 to 1.44 V SerDes rail with a
first-order time-domain sigma-delta modulator clocked at 256 MHz and gives a 25-level code every cycle. The rail
sets the discharge current of the two sampler stages (S1, S4) of a seven-stage current-starved ring. The ring
closes through a bank of 25 phase interpolators and a transmission-gate mux, so the code of one cycle sets how much
delay the ring gets in the next. The interpolator weights are non-uniform: each level is placed where the ring's
hyperbolic period-against-rail curve crosses an evenly spaced rail voltage, so the mean code is linear in the rail
without calibration. A second interpolator bank with the same weighting gives the 24 thresholds. Every other
starved delay is held at a fixed fraction of the clock period by a period lock, whose second cut still leaves a
static error of a few percent (signoff/pending). The feedback bank is placed against the closed ring's own periods,
and RUN waits 33 clock periods after power-down so that the ring starts on a settled bias and lock. At typical the
macro's mean code lay within a code of its placed levels at 0.96 V (1.81 against 2, on the bank before the
closed-ring placement) and at 1.08 V (6.16 against 7, on the present bank), but its loop is not shown stable at
every rail voltage yet (signoff/pending, loop_stability).

```
 VRAIL ─[hv pfet, level-shifted gate]─ rppd string ─► VDIV (sampler diode, mirror shared by S1 and S4)
                                                          │
      ┌──► S1 ─ S2 ─ S3 ─ S4 ─ S5 ─ S6 ─ S7 ─ tap chain ─┬─► 25 feedback interpolators ─► A0..A24
      │                                                   └─► RCK (late tap)
      │                                                                     │
      └──────────────── RING ◄── TG mux ◄── SEL0..SEL24 ◄── leading-ones decode, overrange hold
                                                                            │
 CLK ─► clock gate ─► CLKG ─► threshold chain ─► 24 threshold interpolators ─► 24 SA-DFF (clocked by RCK)
                        └─► period lock (replica line, PFD, pump, VCTL) ─► bias (NB)     │
                                                                 Q0..Q23, OVR, OVRHI ◄───┘
 PD ─► header (VDDC), bias, rail switch, synchroniser (RUN)
```

The design is described in doc/design.md, its review in doc/design_review.rst, and the failures met in
doc/failures.md.

## Results

Every figure below is from the transistor-level schematic in ngspice with the kit's models and estimated wire
loads, except the SNDR rows, which come from the real-number model. No block is drawn yet, so no figure comes
from an extracted layout. A row without a figure is open and listed, with its reason, in signoff/pending.

| Row | Limit | tt_1v20_27 | ss_1v08_m20 | ff_1v32_105 | Source and run |
|---|---|---|---|---|---|
| bias_startup | at most 200 ns | 76.0 to 81.8 ns over the three corners, worst 81.8 ns at ff | | | schematic, CI's `signoff run` on commit b355d6a, bench startup (bias and period lock) |
| inl_typ | at most 0.2% FS | fails | | | fails: the macro's loop is not stable at every rail voltage (loop_stability); dc_nine is not in CI, since the macro runs at about 9 CPU-seconds a simulated ns (doc/ci.md) |
| monotonic_corners, inl_corners, gain_corners | | inl_corners fails | not run | not run | inl_corners fails at typical for the same reason; the other rows and corners are not run (dc_five is not built, and the ring drifts +21.1% and -10.8% of T at ss and ff, doc/ring_curve.md) |
| wakeup | within 1% FS of settled | fails at 1.44 V | open | open | at 0.96 V at typical the 64-cycle window mean is 1.81 with no low hold after PD (schematic, benches/wake_power.py on commit ef7f48f, build/wake096 of the wake branch), but the settled run did not finish, so the row's figure is not taken; at 1.44 V the code stays at 24 without OVRHI through most of the window; not in CI |
| power_typ | at most 2.4 mW | open | | | the power bench is not in CI yet (loop_stability) |
| pd_current | at most 1 uA | | | 0.717 uA | schematic, `signoff run` of CI on commit fc4250a (with the wake-up counter; that run failed elsewhere, doc/ci.md), bench pdown at VRAIL 1.44 V; 0.715 uA on b355d6a; the header is 384 um each since commit 3838e3f (0.201 uA with 96 um on 6bbde69) |
| mismatch rows | | | open | | not built |
| sndr_typ | at least 48 dB | 37.50 dB | | | model, benches/model.py at typical with ring points read settled (build/model160 of the sndr branch, on the bank before the closed-ring placement); fails from distortion by level errors (model/budget.py, signoff/pending); no CI figure on the present bank yet |
| sndr_corners | at least 38 dB | | no figure | no figure | the model holds code 0 at ss and 24 at ff at every input, because the ring drifts (ring_drift); the bench exits with no SNDR there (CI on b355d6a) |
| model_agreement | at most 0.3% FS | fails | | | fails at typical: at 1.2 V the macro's mean code lies several codes below the model's; dc_five is not built yet |
| logic_bench | 0 failures | 0 | | | RTL in Icarus 13, bench logic (benches/logic.py), 9258 cycles and 138 decimated words, CI's `signoff run` on commit b355d6a |
| logic_setup_slack, logic_hold_slack | at least 0 ns | | 0.325 ns setup | 0.072 ns hold | routed in the stock OpenROAD flow (flow/run.sh), slow and fast Liberty with RC scaled by 1.11 and 0.89, 5% derate, same run |
| logic_violations | 0 | 0 | | | routing, antenna, slew, capacitance, fanout and the platform's minimal DRC deck, same run; the deck's 9 global-density markers are printed as density_markers and not counted, because density rules need the die around the block |

## Use

| Command | What it does |
|---|---|
| `make test` | The test command: the measurement code's unit tests (`pytest`), then `signoff run signoff/sigvtm.toml`, then the pending list. |
| `make demo` | Runs a 1.2 V DC input and a slow ramp across full scale at typical, prints the codes and writes doc/demo.png. |
| `make logic-bench` | Simulates the digital block sigvtm_dig in Icarus against codes from measure.codes and a numpy sinc3, and prints `failures = N`. |
| `make flow` | Takes sigvtm_dig through the stock OpenROAD flow for ihp-sg13g2 at 256 MHz on one thread in build/flow (about 7 minutes) and prints the worst setup and hold slack of the slow and fast corners and the number of violations. |

`signoff` is a tool the project needs. It is installed on the machine (`signoff help`) and judges every row of the
specification's locked limits (signoff/sigvtm.limits.toml, a copy of the lock that is never edited) at the corners
the rows name. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending with its reason, and CI prints that list at the end.

The block benches behind the design are make targets or plain commands, and their results are recorded in doc/:
`make ring-curve`, `make ring-segments`, `make macro-thresholds`, `make levels`, `make thresholds`,
`make lock-bench`, `make decode-bench`, `make overrange-bench`, `make sadff-bench`, `make dr2`, and
`python3 benches/sampler.py curve` (with mismatch, wake and pdown) for the sampler.

## Requirements

ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, the `signoff` command, Python 3.11,
Icarus Verilog 13, Yosys, OpenROAD, KLayout and the OpenROAD flow scripts under `$FLOW_HOME`. `.ci/run` makes a venv in build/venv with the pinned packages of requirements.txt and runs `make test` in it.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, the generated interpolator banks with their generator, sigvtm.sp on top |
| benches/ | ngspice decks and the Python scripts that run and measure them |
| measure/ | the measurement package: simulator output and code-stream readers, INL fit, SNDR estimator |
| rtl/, flow/ | the digital block sigvtm_dig with its testbench, and its OpenROAD flow script |
| model/ | the real-number SystemVerilog model of the loop and its testbench |
| signoff/ | sigvtm.toml, the locked limits copy and the pending list |
| doc/ | design notes, review, failures and plots |
| tests/ | pytest for measure/ and the benches' measurements; cases/ written here |
