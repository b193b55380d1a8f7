# sigvtm design

## How the loop converts

The rail VRAIL drives a 40 kOhm rppd string through the rail switch into a 151 um^2 diode-connected nmos (VDIV),
so the string current is (VRAIL - Vgs) / R. Two stages of the seven-stage ring, S1 and S4, take their current
from one 2x mirror of that diode, S1 on the pass that starts when RING rises and S4 on the pass that starts when
it falls. The two integrations never overlap, so one mirror serves both and their currents are equal by
construction. Between integrations the mirror is steered to VDD instead of being switched off, because a 100 um^2
device dropped into triode dumps its channel charge onto the integrating node. Each stage integrates onto the gate
of its own detector, so the charge to the trip scales with Cox and with VDD - Vtrip, which move against the rppd
over the corners. The sampler's scale A then stays within 3% (benches/sampler.py, first cut) to 7% (second cut)
of typical. The detector's own lag and the sampler's logic are not starved, and they still move the sampler's
fixed delay by +67 ps at ss and -25 ps at ff (doc/failures.md). The other five stages, the tap chain and the
interpolators are starved from the bias (NB, PB).

The ring's free-running period is close to a hyperbola in VRAIL (doc/ring_curve.md). The loop adds a feedback
delay chosen by the last code: path n of the mux carries an interpolator between two taps of the chain, and both
edges of RING pass it, so path n adds twice its phase a_n to the period. In lock the mean of the added delay
equals T - P(VRAIL), where T is the 3906 ps clock period.

We place a_n so that code n balances the loop exactly at one voltage of an evenly spaced set along the typical
ring curve, with no stepped margin: cells/place_levels.py takes the range that full scale needs at every corner
(as typical-equivalent voltages), widens it by the drift that the lock leaves and by two spare codes each end,
and places the levels on the hyperbola across all of it. The mean code then interpolates linearly between those
voltages, and the hyperbola's curvature only shows between them. While the ring still drifts over the corners
(doc/ring_curve.md), the range is taken from the typical curve alone. The range step then gives 25 levels from
0.912 to 1.488 V, 24 mV a code, 20 codes over full scale. Every tap of a bank drives a fixed load (each cell
loads both its taps alike, and gate-only fill makes up the rest), so moving one cell does not move the others,
and the phase runs carry the top level's wire loads on A.

The feedback bank is placed against the closed ring, since in the loop the closed-ring periods of the selected
paths set the levels. With the ring running closed at 1.2 V, path n must read T plus the typical curve's fall from
its level's voltage to 1.2 V (path 12, whose level is 1.2 V, must read T itself). The phase runs of the placement
drive RING at T and take every A through a copy of a selected mux path, because the selected path's load adds 81 to
124 ps to a period, more behind the slower Y ramp of a span-2 cell. Even so they read 155 to 177 ps less than the
closed ring, and the offset differs from path to path by up to 23 ps, so each path's phase goal is its closed-ring
goal less its own offset from the last closed-ring run. The feedback step repeats this in rounds. A round takes up
to four phase runs (about 4.5 CPU-minutes each) and 25 closed-ring runs of 120 ns (about 3 CPU-minutes each). The
closed-ring goals are read from a fourth-order fit of the typical ring curve, because its points scatter about 2 ps
rms at reltol 1e-3 and, read point by point, that scatter went straight into the level steps. Two closed rounds
from the first run's offsets (`place_levels.py feedback --rounds 4 --closed-rounds 2` at commit 0ae5aa9,
build/place_smooth, tt, five jobs, about 75 minutes) leave the bank within 4.90 ps of its closed-ring goals (rms
1.82 ps), with every closed-ring step between 9.8 and 28.7 ps against goals of 9.2 to 30.9 ps. The next round
starts from the offsets stored in levels.json. The thresholds were placed within 0.7 ps in their own runs on goals
from the raw curve (commit b355d6a) and are not placed again on the fitted one. In the macro they sit 45 to 79 ps
later than placed (doc/failures.md).

The phase error is read by 24 sense-amplifier flip-flops. They are clocked by RCK, a buffered late tap of the
ring, and sample 24 threshold phases of the gated clock CLKG. A comparator's output is 1 when CLK's edge reached
its threshold before RCK, and the code is the number of thresholds not yet reached. The threshold spacing of each
code is its period change divided by g = 0.7. The loop is unstable for a quantizer gain of 2 or more, and with
g = 1.25 the macro cycled with a period of four cycles at 1.08 V (doc/failures.md).

Because RCK follows the latest feedback phase of the RING-high pass, the comparators change the selection right
after every phase has finished its edge and long before the next pass reaches the mux. So the RING-low pass of a
cycle uses the new code and its RING-high pass the one before (alpha = 0.5), whatever the code.

## Blocks

| Block | File | Devices | Notes |
|---|---|---|---|
| Divider | sigvtm_div.sp | 10 MOS, 5 rppd | 160 um hv pmos rail switch, its gate driven by a level shifter on VRAIL, 40 kOhm string |
| Bias | sigvtm_bias.sp | 6 MOS, 1 rppd | NB from VCTL through 2 kOhm, PB from a half-current pmos diode, power-down clamps |
| Period lock | sigvtm_lock.sp | 574 MOS | 36-stage replica line, PFD, charge pump, range servo and preset, start and slip logic |
| Ring | sigvtm_ring.sp | | sampler (diode, shared mirror, S1 and S4 with detectors); S2, S3, S5 to S7 and the tap chain from sigvtm_stage |
| Interpolator | sigvtm_pi.sp | 14 MOS | starved inverter on the early tap and starved C-element on both taps on one node, weights by device size, gate-only dummies on the late tap, buffer |
| Feedback bank | sigvtm_fbank.sp | 25 cells | generated by cells/place_levels.py |
| Threshold bank | sigvtm_tbank.sp | 12 stages, 24 cells | generated by cells/place_levels.py |
| Mux | sigvtm_mux.sp | 135 MOS | 25 transmission gates onto five group nodes, a tri-state RING driver a group, enabled by the OR of its selects |
| Comparator | sigvtm_sadff.sp | 19 MOS | StrongARM latch and NAND SR latch |
| Loop logic | sigvtm_loop.sp | 744 MOS | clock gate, synchroniser, RCK edge count and hold, leading-ones decode |
| Power gate | sigvtm_pgate.sp | 2 MOS and a decap | stacked header that makes VDDC |

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VRAIL | analog in | sensed rail, 0.96 to 1.44 V full scale |
| CLK | in | 256 MHz reference clock |
| PD | in | power-down, high is off |
| Q0..Q23 | out | thermometer word of the code: Q[k-1] is 1 for k up to the code |
| OVR, OVRHI | out | the rail is outside what the loop can follow; OVRHI says the top end is held |

The code of a cycle is 24 when OVRHI is high, 0 when only OVR is high, and otherwise the number of leading ones
of Q. Q is captured on CLK's rising edge, because at typical it changes 1.6 to 2.1 ns after CLK rises, across the
falling edge. The window at the other corners is not measured yet (signoff/pending, capture_edge). A ring
that starts before the bias and the lock have settled can hold OVR high near the bottom of full scale for some
66 cycles (issue 20's run, 71 to 329 ns), which is why RUN waits for a count after power-down (below).

## Power-down and wake-up

PD high turns off the stacked header, so every node of the core falls to VSS, opens the rail switch (its gate and
n-well go to VRAIL), and holds CLKG low at a static gate on the raw PD. When PD falls, the header and bias start.
The synchroniser passes the falling PD through two CLKG edges, and then a six-stage ripple counter counts 32 falling
edges of CLKG before the last stage raises RUN on the next rising edge. RUN therefore rises on the 34th rising edge
of CLKG after PD falls, 33 periods (129 ns) after the first. By then the bias and the lock have settled (76 to 82 ns
in bias_startup) and VDIV is seven of its 18 ns time constants in. RUN low holds S1's node high, which settles
every stage, so the ring's first edge has a fixed phase to CLK.
At the top of full scale the count is not enough. The ring starts far from its balanced phase and path 24 is
barely longer than T, so at tt with VRAIL 1.44 V the code stays at 24 without OVRHI through most of the wakeup
window (signoff/pending, wakeup).

The counter runs from its own supply vw, which a stacked pair of 1 um pmos gated by PD makes from VDD, so in
power-down only that stack leaks. Its clear is q2, which stays low from PD until edge 2, so the counter comes up cleared
however vw rises. Once the top bit is set, it closes the counter's clock gate, and the count stays at 32 until the
next power-down.

`python3 benches/wake_power.py release` runs loop_wake alone with the macro's loads on CLKG, RUN and RUNB, PD
falling at 6.5 ns (CLK high, so the first CLKG edge is a short one). The figures below come from it on commit
ef7f48f (build/wp/release), and the current before the counter from the same deck on the cell of f61e928:

| Corner | RUN after PD falls | CLKG rising edge | vw while counting | Power-down current of the cell |
|---|---|---|---|---|
| tt_1v20_27 | 128.8 ns | 34 | at least 1.084 V | 1.1 nA |
| ss_1v08_m20 | 129.4 ns | 34 | at least 0.909 V | -2.7 nA, within the clock's coupled charge |
| ff_1v32_105 | 128.5 ns | 34 | at least 1.197 V | 30.5 nA (28.0 nA before the counter) |

The DC benches (benches/dc_points.py) solve their operating point with PD low. They preset the synchroniser as if
edges 1 and 2 had passed and the counter at 30, so RUN is low in that solution and rises on the third CLKG edge,
which the release bench also checks (run_edge_preset).

## Period lock

Every starved stage takes its current from VCTL. NB is VCTL through 2 kOhm, which keeps the ring's edges off the
lock, and PB is a pmos diode fed by half a stage current for the interpolators' pmos starvers. The stage starves
only its fall (an 8u/1u nmos starver under 2 um switches), so a rise and a fall alternate along every chain and
each pair of stages sees one of each.

The lock holds a replica line of 36 such stages at one CLK period. CLKG launches an edge into the line, and a
phase-frequency detector compares the line's output with the next CLKG edge. Its charge pump, about five times the
stage current each way, moves VCTL on a 36 x 36 um MIM capacitor, so about half of the error is corrected a cycle.
The PFD sees the delay only modulo T, so a range servo holds the replica between about 0.7T and 1.3T at typical
and presets VCTL from VSS while PD falls. The line is held clear until the preset is done, the reference side
ignores the CLKG edge that launched the first replica edge, and a slip detector restarts the sequence when the PFD
pairs the wrong edges.

In benches/lock.py the second cut settles from the preset in 52, 76 and 44 ns (tt, ss, ff), but holds the replica
at 0.984T, 1.022T and 0.961T instead of T. The error is charge sharing on the pump's switched source nodes, about
40 to 60 fC a pulse. Its gain is 0.37 to 1.16 a cycle against 0.2 to 0.4, and lock and bias take 525 uW at tt.
These are open in signoff/pending, with the figures of the run that made them.

## Loop logic

The comparators' SR latches hold the word W between RCK edges, and the decode is combinational: SEL_k is
W1 & ... & Wk & !W(k+1), which is exactly the path whose code measure/ counts from the pins, for any word. Each
path takes Wk and W(k+1) directly and a prefix of the bits below, so a one-code step is two gates deep.

Overrange is found by counting RCK edges between rising edges of CLKD, the complement of threshold 12, which lies
between two in-range RCK windows. An empty interval holds code 0 with OVR; two or more edges hold code 24 with OVR
and OVRHI. The hold is released only by a thermometer word of code 1 or 2 (low hold) or 22 or 23 (high hold), so a
collapsed rail reads as code 0 with OVR in the loop cell's bench; the macro does not show it yet
(signoff/pending, overrange_edge_count).

## Digital block

The digital block sigvtm_dig (rtl/sigvtm_dig.sv) turns the comparator outputs into codes and decimates them
to 4 MS/s. It runs on CLK alone. Q, OVR and OVRHI are captured on the rising edge of CLK, in one register
block, so the edge can move once capture_edge is settled. The code of a cycle follows measure/codes.py: 24
while OVRHI is high, 0 while only OVR is high, and otherwise the number of leading ones of Q from Q0. For
example Q = 0x000ff7 gives code 3, since Q3 is low.

While EN is high the codes feed a sinc3 (CIC) decimator by 64. Its three integrators and three combs are
23 bits wide, since the largest word is 24 x 64^3 = 6291456, and the integrators wrap by design, because the
combs' differences are exact modulo 2^23. The combs run in three consecutive cycles of each 64-cycle frame,
so no path holds more than one 23-bit adder. A DC code c gives DATA = c x 262144 once the filter has filled,
so DATA / 262144 is the mean code.

| Pin | Direction | Use |
|---|---|---|
| CLK | in | 256 MHz reference clock, rising edge |
| RST_N | in | reset, low active; clears every register at once and is released on the second rising edge after it rises |
| EN | in | enable, through a two-flop synchroniser; low clears the filter, DATA, STROBE and VALID |
| Q[23:0], OVR, OVRHI | in | comparator word and overrange flags from the loop |
| CODE[4:0] | out | code of each cycle, one edge after its capture |
| CODE_OVR | out | OVR or OVRHI of that cycle |
| DATA[22:0] | out | decimated word, 0 to 6291456 |
| STROBE | out | high for one cycle with each new DATA |
| DATA_OVR | out | an overrange cycle lies in the word's window |
| VALID | out | high from the third word until EN falls |

Counted in rising CLK edges from the edge n that first samples EN high, the first word (k = 0) appears at
n + 70 with STROBE, the next ones every 64 edges, and VALID rises with the third word at n + 198. Word k is the
sinc3 sum of the codes of input cycles 64k - 126 to 64k + 63, where cycle 0 is the word sampled at edge n and
earlier cycles count as zero, so words 0 and 1 still hold part of the empty history. DATA_OVR is set when any
of the 192 cycles 64k - 128 to 64k + 63 had OVR or OVRHI high.

The testbench (rtl/sigvtm_dig_tb.sv, run by benches/logic.py) applies every thermometer word, every
single-bubble and inverted word, the hand-typed words of tests/cases/dig_words.txt, OVR and OVRHI in every
combination, DC streams at codes 0, 1, 12, 23 and 24, a ramp, random codes, overrange bursts and a reset in
the middle of a run. It checks CODE every cycle, every decimated word with its DATA_OVR and VALID, the count of
198 to VALID, and that no output is unknown or left uncleared in reset, also with unknown inputs.

The flow (flow/run.sh) constrains CLK at 3.906 ns with 50 ps uncertainty and a 5% derate, gives Q, OVR, OVRHI,
EN and RST_N an input delay of 0.1 ns (min) and 2.2 ns (max) after CLK rises at the port, and asks the outputs
1.0 ns before the next edge. Because the comparators and this block take CLK from the same pin, the input
delays count from the port, and the clock tree's latency is taken from hold. The flow repairs the slow and
fast corners together.

## Model

The model in model/ is real-number SystemVerilog that steps the loop once a CLK cycle. We keep the RCK
lead e, which is how far RCK comes ahead of the threshold chain's origin. Each cycle e gains the clock
period and loses the ring's own period at VRAIL and the two feedback passes. The RING-high pass uses last
cycle's code and the RING-low pass this cycle's code, so

    e(k+1) = e(k) + T - ring(V) - a_fall[D(k-1)] - a_rise[D(k)] + jitter

and the code D(k) is the number of thresholds that RCK beat. A pass is named by the RING edge that ends
it, so a_rise is the delay from RING's fall to A's fall.

benches/model.py fills in every parameter from schematic block runs at the corner under test: the lock's
VCTL, the ring's period with path 0 at four rail voltages, the rise and fall RING-to-A delay of every
feedback code and the threshold times of the committed banks. The ring's VDIV settles with a time
constant of about 18 ns and then creeps more slowly, so each ring run lasts 160 ns and its period is read
from 100 ns on, and the four points are fitted with a hyperbola. The ring's own period is that curve less
path 0's two passes (2868 ps at typical in build/model160). The jitter is an estimate from .noise of the sampler's mirror current,
since ngspice has no periodic noise analysis, and comes out at 1.45 ps rms a period at typical.

The bench prints `sndr_db` from a -3 dBFS tone at 99.6 kHz over 131072 cycles, measured by
measure.spectrum in 1 MHz, and the mean codes at 0.96, 1.08, 1.20, 1.32 and 1.44 V as `code_0960` to
`code_1440` for the agreement with dc_five. A stream that never leaves one code has no SNDR, and the bench
then fails.

### Where the SNDR goes

At typical the bench gives 37.50 dB (`benches/model.py --work build/model160` on commit ec67875, seed
20251). `model/budget.py` reruns the same tone on that run's parameters with one departure from ideal at a
time (build/budget160). The static INL is the best fit over 49 inputs of the mean code that the levels and the
ring curve give.

| Case | SNDR (dB) | Harmonics 2 to 10 (dBc) | Static INL (% FS) |
|---|---|---|---|
| straight ring, evenly spaced levels, ideal thresholds, g = 1 | 81.58 | -86.5 | 0 |
| the same with g = 0.7 | 74.08 | -75.2 | 0 |
| model ring, levels placed on it, ideal thresholds, g = 0.7 | 71.04 | -71.7 | 0.03 |
| the same with the jitter estimate (1.45 ps rms) | 55.57 | -63.1 | 0.03 |
| model ring, levels at the placement's goals, ideal thresholds | 37.63 | -37.6 | 1.19 |
| measured levels, ideal thresholds | 37.65 | -37.7 | 1.19 |
| measured levels, ideal thresholds, g = 1.25 | 38.24 | -38.3 | 1.19 |
| measured levels and thresholds, jitter (the bench) | 37.50 | -37.6 | 1.19 |
| levels off the model ring by 0.25 of the goals' error, jitter | 46.93 | -47.4 | 0.34 |
| the same with 0.15 of the error | 50.24 | -51.4 | 0.21 |

The loop itself behaves as a first-order loop should. The textbook figure for 20 codes over full scale at an
oversampling ratio of 128 is 82.8 dB (79.7 dB with g = 0.7), and the ideal runs come within 1 to 6 dB of it.
The thresholds, their placement errors and g move the result by under 0.6 dB, and the jitter estimate alone
allows about 56 dB. Nearly all of the loss is distortion, because the levels are not placed on the ring that
the committed banks make. They were placed on doc/ring_curve.csv, which was run with the bank before the
present one and is read between its 25 mV points by linear interpolation. After gain and offset are removed
the level sums lie 1.9 ps rms (4.9 ps at worst) off the model's ring curve. The curve's points scatter about
2.5 ps rms around a hyperbola, and this is the simulator's error rather than the ring's. One 160 ns run at
1.3 V moved by 3 ps when VCTL changed by 2 uV, and at 1.35 and 1.375 V a reltol of 1e-4 instead of the 1e-3
of every block run shortened the period by 12.5 and 18.4 ps and took the step between the two points from
7.6 to 13.5 ps, where the model's hyperbola has 12.6 ps (build/ringcheck).

48 dB needs the harmonics below about -49 dBc, which the runs put at a fifth of the present error, about
0.4 ps rms against the ring's own curve (a static INL near 0.25% FS). That is a placement change, not a
loop change. The ring curve must be run on the committed banks, with a reltol of 1e-4 or with enough points
for a smooth fit to average the scatter, and the levels placed on that fit rather than on the raw points,
repeated until the curve stops moving by more than about 0.5 ps. Note that the model's own curve rests on
four points at reltol 1e-3 with a 3 ps rms hyperbola residual, so its verdict near 48 dB is no finer than
that. The model also takes its delays from phase runs at T, so it does not see the closed-ring step at
path 6 to 7.

## Departures from the plan

The plan clocked the comparators with CLK and re-timed their word in a 24-bit ring-clocked register. That
register with its decode took 700 devices and missed the slow corner, so the comparators now take the ring's
late tap as their clock and the CLK-derived phases as data (review item AR1). The sampler is two stages instead
of S1 alone (AR2), and the divider string ends in the sampler diode instead of a tap (AR3). The decode selects at
least one path for any word and exactly one for every thermometer word, and a non-thermometer word selects
through its own bits instead of keeping the last selection; with no register there is no stored state to keep.
