# sigvtm

sigvtm is a supply-telemetry converter hard macro for IHP SG13G2. It digitizes a 0.96 to 1.44 V SerDes rail
with a first-order time-domain sigma-delta modulator clocked at 256 MHz, and gives a 25-level code every cycle.
The rail sets the discharge current of two sampler stages in a seven-stage current-starved ring. The ring closes
through a bank of 25 phase interpolators and a transmission-gate mux, so the code of one cycle sets how much
delay the ring gets in the next. The interpolator weights are non-uniform: they are placed where the ring's
hyperbolic period-against-rail curve crosses evenly spaced voltages, so the mean code is linear in the rail
without calibration. Its thresholds come from a second interpolator bank with the same non-uniform weighting.

```
 VRAIL ──[hv pfet]── rppd string ──► VDIV (sampler diode)
                                      │
      ┌──► S1 ─ S2 ─ S3 ─ S4 ─ S5 ─ S6 ─ S7 ─ tap chain ─┬─► 25 feedback interpolators ─► A0..A24
      │    (S1, S4 integrate the sampled current)        └─► RCK (late tap)
      │                                                                     │
      └──────────────── RING ◄── TG mux ◄── SEL0..SEL24 ◄── decode, hold ◄──┤
                                                                            │
 CLK ─► clock gate ─► CLKG ─► threshold chain ─► 24 threshold interpolators ─► 24 SA-DFF (clocked by RCK)
                                                                                 │
                                                      Q0..Q23, OVR, OVRHI ◄──────┘
 PD ─► header (VDDC), bias, rail switch, synchroniser (RUN)
```

The design is described in doc/design.md, its review in doc/design_review.rst, and the failures met in
doc/failures.md.

## Results

Every figure below is from the transistor-level schematic, simulated in ngspice with the kit's models and
estimated wire loads. No block is drawn yet. A row that has no figure is open and listed in signoff/pending.

| Row | Limit | tt_1v20_27 | ss_1v08_m20 | ff_1v32_105 | Run |
|---|---|---|---|---|---|
| bias_startup | 200 ns | 105.6 ns | 141.8 ns | 84.4 ns | `signoff run signoff/sigvtm.toml`, bench startup |
| inl_typ, dc_five rows, wakeup, pd_current, power_typ, mismatch | | open | open | open | signoff/pending |
| model and logic rows | | open | open | open | signoff/pending |

## Use

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make demo` | Converts a 1.2 V DC input and a slow ramp across full scale at typical, prints the codes and writes doc/demo.png. |
| `make test` | The test command: the unit tests of the measurement code (`pytest`) and `signoff run signoff/sigvtm.toml`. |

`signoff` is a tool the project needs, installed on the machine (`signoff help`). It judges every row of the
specification's locked limits (signoff/sigvtm.limits.toml, copied from the lock and never edited) at the corners
they name. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending with its reason, which CI prints at the end.

Other make targets run the block benches behind the design: `ring-curve`, `levels`, `thresholds`, `loop-bench`,
`sadff-bench` and `dr2`. They take from minutes to hours, and their results are recorded in doc/.

## Requirements

ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `$PDK_ROOT`, the `signoff` command, and Python
3.11 with the packages in requirements.txt. `.ci/run` installs the Python packages and runs `make test`.

## Layout of the repository

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, the generated interpolator banks, their generator and sigvtm.sp on top |
| benches/ | ngspice decks and the Python scripts that run and measure them |
| measure/ | the measurement package: simulator output and code-stream readers, INL fit, SNDR estimator |
| signoff/ | sigvtm.toml, the locked limits copy and the pending list |
| doc/ | design notes, review, results, failures and plots |
| tests/ | pytest for measure/ and the benches' measurements; cases/ written here |
