# Design failures

Each entry is a failure met while designing sigvtm, with its cause and the fix. Open ones say so.

## Ring and sampler

**A 30 um pmos finger gave 11 uA where five 6 um fingers gave 26 uA.** The kit's PSP card is only valid up to
about 10 um of finger width, and a single wide finger falls outside it. Every device wider than 8 um is now
split with ng (or m), in every cell.

**The degenerated sampler in S1's discharge path ran out of headroom.** With VDIV at 0.72 of the rail, the
source of the degenerated nmos sits at up to 0.74 V while S1's output must still swing down to the next stage's
threshold, so the current collapsed at the top of the range. The divider string now feeds a diode-connected
nmos and S1 mirrors that current, so the string itself is the degeneration.

**Starvers placed next to the output loaded it with their channel capacitance.** A 10 um by 2 um starver in
triode adds about 150 fF to the integrating node, which made the ring run at a fifth of the expected frequency.
The starvers sit at the rails in every stage.

**S1's delay hardly depended on its current.** With both edges of S1 starved, its node never reached the rail
within half a period, so each edge started from wherever the last one left it and the delay followed the rest
of the ring instead of the current (span 216 ps instead of about 600). The sampler is now two stages, S1 and S4,
each discharging with the sampled current on one pass and reset by a strong pmos on the other, so every
integration starts from VDD. This also keeps the two halves of the period equal.

**The mux path took 620 ps.** The interpolator node drove 25 transmission gates, and a NOR with the clamp input
drove RING. The interpolators got an output buffer, the gates shrank to 0.5/1 um, RING is driven by an inverter,
and the clamp moved to S1 (RUN low holds S1's node high, which settles every stage).

**The sampler's mirror gate was kicked by the edges of S1.** The diode's node has about 8 kOhm, and the
starvers' gate capacitance couples every edge into it. VDIV carries 1 pF of MIM, which still leaves 20 MHz.

**The mid-scale free-running period moved by +65% at ss_1v08_m20 and -32% at ff_1v32_105.** The bias is a
constant-gm beta multiplier, whose current moves 0.62 to 1.65 times over the corners, and the stage delays
follow it, so the corners fall outside the feedback range. The fix is the period lock (sigvtm_lock), which
holds a replica of the starved stage at one clock period.

**A 100 um^2 sampler mirror that was switched off between integrations dumped its channel charge.** With its
drain at 0 V it pulled S1's node from 1.2 to 0.28 V in 100 ps and kicked VDIV by 25 mV. The mirror now always
conducts and is steered to VDD between integrations, and each integration ends on the stage's own output.

**The sampler detector fired late with a weak pmos.** S1's node fell to about 0.4 V before the detector moved, so
the mirror left saturation and the delay stopped following the current. The detector pmos is 2u/0.25u.

**S1 was 30 ps slower than S4.** A series switch stack left an internal node on the shared mirror drain in one
stage's idle state only. A single switch driven by a gated enable fixed it.

**A 20 um rail switch dropped 9.5% of a 17 kOhm string at 0.96 V (tt).** The string is 40 kOhm with a 2x mirror,
and the switch is 160 um, which drops 0.45% (tt) and 0.57% (ss) at 0.96 V. The old 20 um switch with the
170 kOhm string worked out from its measured on-resistance to 0.9% (tt) and 1.2% (ss), not the 0.5% its comment
claimed.

**Long mirror devices leaked about 0.3 uA in power-down at 105 C through the steering device.** The steering
includes RUN, and the divider clamps VDIV in power-down.

**A W/L 1 mirror ran out of headroom at -20 C and lost 19% of A.** It is W/L 2 at 151 um^2.

**The rail switch took 296 ns to turn off after PD rose, and its pull-up drew about 1.2 uA while running.** The
gate of the 160 um switch rose through a 1 MOhm rppd pull-up. A cross-coupled level shifter on VRAIL, with
cascoded lv pull-downs, turns it off in 17.6 ns (ff, VRAIL 1.44 V) and draws nothing once switched.

**The sampler's reset edge was 234 ps and moved +73 ps at ss, and no bench measured it.** RING falling reset X
and waited for the weak detector nmos. The output is now a NAND of the detector and A, so A falling sets it at
once: 56.5 ps at typical, +29 ps at ss and -15 ps at ff.

**A balanced detector lifted A by 15.5% at ff.** The mirror drain sits at 0.69 V there, so X ran into the
switch's knee and the drain's charge joined the integration. The ratioed detector stays.

**Closing the sampler's gate from a starved output let the detector pull X and the mirror drain down with the
switch still on.** The VDIV ripple at ff and 1.44 V grew from 8.4 to 12.7 mV. The gate stays on the unstarved
output.

**The sampler's unlocked fixed delay bends the slow-corner curve by 1.29% of full scale (open).** The
detector fires 150 to 250 mV below its DC trip at ss, because it carries only 4 uA at its trip at 1.08 V and
-20 C, and that lag goes roughly as the square root of 1/I, so it does not fold into A. With a transmission-gate
enable and a NAND output the fixed part of RING to N1 moves +67 ps (ss) and -25 ps (ff) against typical
(benches/sampler.py curve), and the mapping onto the typical curve gives code gain 0.78 (ss) and 1.13 (ff) with
1.29% and 0.49% of full scale of bend. The sampler delay's mismatch is 4.8 ps sigma at ss (8 seeds) against
3.7 ps, set by the detector and the handover, not the mirror.

## Ring tracking to the lock

**With the lock's VCTL held, the ring period at 1.2 V moved +18.7% (ss) and -9.8% (ff) of T against typical.**
The budget outside the sampler is 1.5%. The old mux (25 gates on one node and an inverter) moved +394 and
-191 ps, and the ring stages moved with the unstarved edges that drive them (doc/ring_curve.md). First attempt,
below: a tree mux and replica loads on the ring stages. The drift outside the sampler is still +9.4% and -3.9%
for path 0 and +13.4% and -6.4% for path 24 (open, ring_drift).

**Half a tap buffer on S2, S5 and S6 took only 19 ps off the slow-corner drift.** S2 and S5 take their inputs
from the sampler's NAND outputs, which are unstarved, so their delay follows those edges (+49 and +34 ps at ss)
whatever their load. The loads stay because they make these stages the replica's cell. They add 259 ps to the
typical period.

**The interpolator path only looked locked because of the lock's static error.** With VCTL set so that the
replica has its typical delay, B0 to A0 moved -93 ps at ss and +41 ps at ff. Its core is starved on both edges
at a quarter of the stage current, so it follows 1/I more closely than the replica stage, whose rise is
unstarved.

**Two tri-state levels and the RING inverter took 649 ps against the old mux's 555 ps (tt, both edges).** Every
level sees the slow edge of the interpolator buffer and drives five drains through a two-device stack. The mux
is now a transmission gate onto one of five group nodes and one tri-state a group as the RING driver: 494 ps,
moving +253 and -148 ps.

**Every unstarved gate level in the loop moves about +55 ps at ss and -27 ps at ff.** An inverter chain with
8 fF loads moved +61% and -29% at L = 0.13 um. At 0.2 and 0.3 um the percentage falls, but the picoseconds
stay at +57 to +63 ps a stage. Four such levels remain in the loop (B0, the interpolator's buffer, the path
gate and the RING driver), about 920 ps at tt, so the next attempt puts a copy of that path into the replica
line or starves those levels.

**The new RING driver moved 27 ps of drift into the sampler segment.** RING to N1 grew by 24, 50 and 13 ps
(tt, ss, ff) because RING carries five drains driven through a stack. benches/sampler.py now models that
driver; its recorded figures predate it.

**Starving the RING driver's fall took only 34 ps off the slow corner's drift (attempt 2).** The period of path
0 at 1.2 V moved +863 and -431 ps at ss and ff against typical on the present cells (benches/ring_segments.py,
build/seg0 of the drift branch). A 16u/1u NB starver under the tri-state's pull-down, as in a ring stage, gave
+829 and -405 ps, and a tri-state twice as wide +925 ps, worse, because the group node then carries twice the
gate (scratch copies of the cells, same bench). Starving does not make a cell track the lock. Only the
replica's own stage does: S2 to S7 move +11% and -1% of their 992 ps, while the tap buffer, interpolator, path
gate and driver, 1304 ps at tt, move +38% and -20% (the starved interpolator alone +30% and -12%). Neither
change is kept. The third attempt matches the replica's make-up to the ring's, with copies of the tap buffer,
interpolator, path gate and driver in the replica line. A first estimate from this split, not run yet, asks for
about three copies and a lock current range near 3:1 instead of 1.5:1, which reopens the harmonic-lock case of
DR20.

## Loop timing and logic

**A ring-clocked 24-bit register with its decode needed 700 devices and missed the slow corner by 1.7 ns.** A
leading-ones decode in 350 ps at ss costs either a long ripple or a large prefix tree, and 25 select latches
after it added more. The comparators are now clocked by the ring's late tap RCK and sample threshold phases
derived from CLK, so their SR latches are the ring-clocked register and their outputs change right after the
latest feedback phase, inside the mux's safe window. The loop logic keeps only the hold flip-flops, the decode
and the wake-up logic.

**The leading-ones decode needed 744 devices in the loop cell against 310.** Each path takes Wk and W(k+1)
directly and a prefix of the bits below, so a step of one code is two gates deep, and RCK to the last SEL is
871 ps at tt and 1347 ps at ss (benches/decode.py, made on the loop cell before its last change of eight
devices). Whether 1.35 ns at ss ends before the next pass reaches the mux is not checked yet.

**The first macro run with the lock (tt, 1.08 and 1.2 V) cycled between code 0 and codes 5 to 15.** The feedback and threshold banks
were placed for the old four-transistor stage. With the fall-starved stage the thresholds come out of order (words
such as 111111111111110011001000), and the levels no longer bracket the lock's ring period. The banks are now
placed on the present cells (Interpolators, below).

**The ring started before the bias, the lock and VDIV had settled, and at 0.96 V the low hold lasted past
250 ns.** The synchroniser raised RUN on the third CLKG edge, about 10 ns after PD fell, while the bias and the
lock take 76 to 82 ns (bias_startup) and VDIV has an 18 ns time constant. Issue 20's run (tt, VRAIL 0.96 V, PD
released at 5 ns) read code 0 with OVR from 71 to 329 ns. RUN now waits for a ripple counter to count 32 CLKG
falling edges after edge 2, so it rises on the 34th edge, about 129 ns after PD (Power-down and wake-up in
design.md). In the wake-up run at tt with VRAIL 0.96 V (build/wake096) the loop read codes 0 to 9 for about 16 cycles after
RUN, then 1 to 3, and never entered the low hold.

**At the top of full scale the wake-up misses its window (open).** At tt with VRAIL 1.44 V the code stays at 24
without OVRHI through most of the 250 to 500 ns window after PD. The ring is released far from its balanced
phase to CLK, and path 24's closed-ring period is only slightly longer than T, so each cycle moves RCK only a
little toward balance. The wake-up run was made at 0.96 V only, and the DC benches preset the synchroniser and
the count, so this case was not seen here. No fix is made yet (signoff/pending, wakeup).

**The DC points stop in their operating point at some rail voltages (open).** The first Newton attempt warns
that the resistors of the bias, the lock and the divider are past their model's vmax and ends with NaN at every
node, and gmin stepping, source stepping and the transient operating point each fail the same way ('timestep too
small' at node vdd). Which rail voltages fail moves with the netlist and the starting point, so the cause is not
found. At tt on the old synchroniser 0.96 V failed (build/op096). With the wake-up counter, 0.96 and 1.2 V solved
(build/op096_r3new, build/dc120, RUN on the third edge) and 1.44 V failed (build/dc144). Starting guesses
(.nodeset) for the supplies, VCTL, NB, PB and the divider string (commit d45e963) made 0.96 and 1.44 V solve
(build/settled096, build/op144_ns) but 1.2 V fail (build/dc120_ns), so they were reverted.

## Bias

**A core of 100 um^2 devices settled in 400 to 800 ns.** The gate load on the core's mirror nodes with a loop
gain of about 0.67 is slow. The core devices are 18 to 74 um^2, and the mismatch cost is measured (ring-mean
current sigma of 1.9 to 2.6% at the slow corner, open against the 0.4% that DR10 asks for).

**The core crawled for 250 ns after power-down fell.** A pmos start-up from the pmos gate to the nmos gate turned
off with the core still near 1 uA. The start-up is an nmos from VDD gated by PB.

**Power-down current reached 97 nA at ff_1v32_105.** Minimum-length switches leak about 7 nA/um at 105 C. The
switches were narrowed and a slew booster and a clamp removed.

**A 1 um branch switch dropped 0.24 V and took I*R under 0.2 V.** It was widened to 2 um.

**The bias noise is 0.04% of the stage current in 1 MHz, against 0.01% (open).** Flicker in the L = 1 um
references and the core pmos dominates, and the beta multiplier's loop gain multiplies the core's noise by about
3. Reaching 0.01% would take about 1 mW.

## Period lock

These failures were met on the lock's first two cuts. The second cut is in the netlist, with its static error
still open.

**The stage's delay barely followed its current.** Its 0.5 um nmos and 1 um pmos switches were weaker than the
starvers, so a fit a + b/I gave a fixed part of 66 ps (tt), 115 ps (ss) and 39 ps (ff), and the slow corner needed
about three times the typical current. With switches four times wider the delay went close to 1/I and nearly
equal over the corners at one current (186, 214 and 212 ps at 62 uA). The second cut starves only the fall, with
2 um switches.

**The NB branch starved at the slow corner.** An nmos switch passed NB's 0.7 V poorly at 1.08 V. It is a pmos at
VDD.

**A PFD held in reset until the first replica edge would lock at 2T.** It pairs edges wrongly whenever the delay is
between T and 2T. The reference side now ignores the CLKG edge that launched the replica's first edge, and a
reference edge that finds UP still set clears the start and forces UP.

**The lock crawled at low gain and oscillated at higher gain.** The ring's 3 pF on NB and 5 pF on PB sat inside the
loop as its second pole. The replica gets its own small reference, and the ring's NB follows the same current
outside the loop.

**The UP pump ran out of headroom at 1.08 V and the lock stopped at 1.09T at the slow corner.** Open in the first
cut; the second cut's pump is rebuilt.

**A four-transistor stage with switches four times wider still took 117 ps at 260 uA at ss.** Its pmos starver
leaves saturation at 1.08 V and -20 C, and wide long pmos starvers made the lock current spread twice over the
corners because the charge on their drains set the delay. The second cut starves only the fall (8u/1u nmos,
2 um switches), and ss needs 1.44 times the typical current instead of three.

**Tap-buffer loads on every other fall-starved stage shrank the replica's low pulse by 90 ps a pair until edges
vanished.** Every replica stage now carries half a tap buffer. The tap and threshold chains still load every other
stage, so about 0.45 ns of duty distortion is expected there (open).

**The lock stuck at the top of its range with UP leading after slips left old edges in the line.** Launch is held
until the preset is done, a second slip detector fires when UP is still set half a period after the CLKG edge at
the top of the range, and the range servo blocks the pump towards either end.

**The second cut holds the replica at 0.961T (ff), 0.984T (tt) and 1.022T (ss) instead of T (open).** Charge
sharing on the pump's switched nodes, about 40 to 60 fC a pulse, sets the offset. Smaller sources and a shorter
reset brought it from -4.3, +1.3 and -6.3% to -1.6, +2.2 and -3.9%; switches at the rails made it worse. A
current-steering pump with a buffered dummy node is the next try. Its gain is 0.37 to 0.64 a cycle against 0.2 to
0.4, and the typical power of lock and bias is 525 uW against the 0.4 mW that also covers the divider.

**A 50 ps step cap showed 3.7 ps of ripple at tt and a 0.4% wander at ff that were numerical.** The lock bench
runs at 20 ps, where the ripple is 0.014 ps at tt.

## Interpolators

**Every interpolator weight above one half gave about the late tap's delay.** Two starved inverters on one
node pull against each other between the taps' edges, and a late branch stronger than the early one held Y at
the rail until IB arrived. With 2 um switches that never clipped, the delay (both edges) rose 240 ps from
w = 0.08 to 0.5 and then stayed within 20 ps up to 0.92, so a span-1 cell reached about half its interval.
The late branch is now a starved C-element on IA and IB, which cannot drive Y until both taps have switched,
and the delay rises over the whole weight range.

**The delay dipped by about 50 ps at w = 0.22 and 0.78.** widths() stretched the starvers' length by up to 20%
to hit small ratios, but at a fixed W/L the nmos starver's current rises about 0.45% for every 1% of length in
this kit, and at those two weights all four starvers took 1.125 um. Starvers keep L = 1 um now, the two
branches of a device add up to its total, and the span-1 bounds stop where the nmos starver reaches 0.15 um.

**The first cell of every phase run read about 120 ps an edge late.** phase_deck selected mux path 0, so A0
drove the whole mux node while every other output drove one gate that was off. The sweep tables got a false
point at the start of each batch, and the curve's reference was taken selected while codes 1 to 24 were not,
so those codes were placed for a period about 200 ps longer than code 0's. No path is selected now.

**Sweep tables jumped by up to 110 ps between neighbouring weights.** A tap is later by 4 to 8 ps an edge for
each interpolator on it, and sweep() filled its runs shape after shape, so one shape's points came from runs
in which its taps drove 4 or 14 inputs. Every run now holds two cells of each shape, at weights that add up to
one, and the same filler cells. Tap buffers of 8/4 um were tried and dropped: their input slowed the chain's
starved interval from 240 to 380 ps, and the tap still moved 2.5 to 6 ps a cell.

**Placement stalled at 80 ps.** The finished bank crowds its cells onto two or three taps, so it read up to
105 ps away from the sweep, and false position inside a bracket taken from the sweep's table could not leave
that bracket. place() now shifts each cell's table by its measured offset every round, and went from 105 ps to
1.0 ps worst in six rounds.

**Threshold D had not returned to ground when the next edge came.** With 10 fF on D and 2 um of nmos starver,
D fell for about 1.5 ns, and at the last taps the falling CLKG edge arrives several hundred ps later than the
rising one. D still sat at 0.2 to 0.3 V, the residue differed from cell to cell, and the last two span-1
shapes left gaps of 15 to 17 ps. The threshold cells now take 6 um of nmos starver, since only D's rise is
compared, and D is within 16 mV of ground at every rise.

**PB sags 94 mV while the threshold cells ramp (open).** PB carries only the interpolators' starver gates and
a diode fed by half a stage current, and each starver's channel charge changes as its switch closes. In the
threshold bench the later thresholds came up to 124 ps early against a PB held by an ideal 10 pF. The sag
repeats within one bank, but both banks share PB in the macro, so the feedback cells' edges will move the
thresholds with the ring's phase to CLKG. About 10 pF from PB to VDD, or a PB diode for each bank, is proposed
for sigvtm_bias.sp.

**Span-2 cells step about 1 ps on the width grid (open).** Between w = 0.3 and 0.45 a span-2 cell's delay
runs up to 1700 ps per unit weight, and the 5 nm grid moves the weight by 0.06%, so the 0.3 ps tolerance is
out of reach there. Preferring span-1 shapes in first_guess made a model of the tap loading oscillate, and
was not kept.

**On the new cells the feedback placement oscillated and stopped with code 1 before code 0.** Placed over the
typical range (25 levels, 24 mV a code), the worst error went 90, 35, 28, 49, 29 and 49 ps over six rounds
(build/place_levels, tt), and the last bank was not monotonic, so place_levels.py put the banks back. The
per-cell offset step moves every cell by its whole measured offset while the cells on a shared tap move each
other. The committed banks were still the ones placed for the old stage and interpolator (fixed by the tap
fill below).

**A half step per round brought the rms error down but not the worst code.** With each cell that keeps its shape
moving half way, the worst error went 90, 64, 43, 30, 27, 29, 32 and 30 ps over eight rounds while the rms fell
from 46 to 8 ps (build/place_levels_damped, tt), and the last bank had code 10 before code 9, so it was put back
too. The worst codes sat on taps whose load changed whenever a neighbour changed shape (fixed by the tap fill
below).

**Fixed tap loads.** IB carried only the share w of a cell's switches, and the number of cells on a tap changed
with every change of shape, so each tap's delay followed the placement. Every cell now loads IB with gate-only
dummies for the rest of the switch width (sigvtm_pi.sp), and the generator fills every tap with gate-only
devices up to a fixed number of inputs (25 on B0 to B4, 24 on C0 to C4). The feedback placement then went
from 40.6 to 0.87 ps worst in eight rounds, and the thresholds from 48 to 0.97 ps in three (build/place_fill
and build/place_thr, tt). With all 25 cells and the fill on B0, code 0's target lay 22 ps before the earliest
cell. In a run of 25 cells with the fill, starvers of 1.2 and 1.4 times 2 and 4 um put the earliest cell at
2861 and 2815 ps against the 2884 ps that code 0 needed, so the starvers went to 2.6 and 5.2 um.

**The ring curve was read before VDIV had settled.** VDIV falls with about 18 ns once the ring runs, and the
ring runs read the period from 20 to 64 ns, 42 ps short at 1.2 V and about 90 ps short at 0.9 V (a 120 ns run
that saved VDIV, made while building the model's bench). The curve is now read from 100 to 160 ns. The settled
curve, with the A wire loads, asks 2868 ps of code 0, and the earliest cell gave 2924 ps with 2.6 and 5.2 um
starvers and 2854 ps with 3.2 and 6.4 um. A 2/1 um output buffer made every cell slower, since its gate loads
Y. The starvers are now 4 and 8 um, which leaves room for the header's drop in the macro, and the placement
reached 1.1 ps worst (feedback, build/place3) and 0.68 ps (thresholds, build/place3thr).

**The macro's loop cycled with a period of four cycles at 1.08 V (open).** On those banks (commit 98b6f1c,
g = 1.25) the 32-cycle mean code at typical was 2.22 at 0.96 V and 7.22 at 1.08 V, on the placed levels 2 and 7,
but at 1.08 V the code ran through 0 to 18 and back every four or five cycles, and 1.44 V read 24 in every cycle
without OVRHI against 22 placed (build/dc_check2). With half of a code's step taken a cycle late, the loop's
poles reach the unit circle at a quantizer gain of 2, where they sit at a quarter of the clock rate, so the
macro's quantizer gain was about 1.6 times the 1.25 placed. The same banks in the model (benches/model.py,
tt) stayed within codes 4 to 22 on a full-scale tone, so the threshold bench misses what compresses the
thresholds in the macro (shared PB, CLKG's own load and the header's drop are candidates). The thresholds are
now placed with g = 0.7 (build/place4thr, worst 0.69 ps), and on them the 1.08 V point stays within codes 5 to
8, mean 6.44 against 7 placed (build/dc_check4, 32 cycles). The other rail voltages are not run on them yet.
The 1.32 V point of the same run stopped in its operating point (signoff/pending, dc_operating_point).

**The first macro run converted to the wrong codes.** At typical, with the banks placed as above, the 32-cycle
mean code was 0.63, 3.97 and 7.06 at 1.20, 1.32 and 1.44 V against 12, 17 and 22 placed, and 1.08 V read 0
(build/dc_check). The phase runs had no wire load on A, while the top level puts 5 fF on each. Those 5 fF
alone move the RING-to-A sums by 92 ps at code 0 and 69 ps at code 24, because the interpolator's output
buffer is small and Y's ramp is slow. The phase and threshold runs now take their wire loads from sigvtm.sp.

**The core ran 65 mV below VDD.** In the same macro run at 1.2 V, VDDC averaged 1.135 V, because the stacked
header (96 um each) carried the core's 1.48 mA. The block runs all sit on VDD itself. At 1.135 V the feedback
sums of the bank are 95 to 106 ps longer and the ring period with path 0 171 ps longer than at 1.2 V
(scratch runs of the phase deck and of the ring block at tt), about 4 ps of period a mV, which with the A
wire loads accounts for the codes above. A 10 pF capacitor on PB cut PB's ripple from 66 to 39 mV and moved
the codes by less than half a code, so PB was not the cause. The header is now 384 um each (768 um leaked
1.39 uA in power-down at ff, over the 1 uA row).

**The documents said more than the closed macro shows.** README and design.md said the banks sit within 1.1 ps
of their goals and that the macro lands on its placed levels at 0.96 and 1.08 V. A run of the closed ring with
each SEL path held in turn (issue 20, on commit b8322ca; not repeated in this tree) shows the period step from
path 6 to 7, where the cells move from taps B0 and B2 to B0 and B4, at about three times its neighbours and the
step from 18 to 19 at about a quarter. The placement's phase runs drive RING at T with no mux path, and the
model takes its delays from the same kind of run, so neither sees it. The same issue's macro run left
power-down at 0.96 V and held code 0 with OVR past 250 ns, into the wakeup row's window; benches/dc_points.py
solves its operating point with PD low and presets the synchroniser, so none of its runs goes through a
wake-up. The macro's mean code at 1.2 V lay several codes below the model's. The documents and
signoff/pending now say this; a closed-ring step bench, the wakeup bench and dc_five are not built.

**The closed-ring steps did not follow the placement at the span boundaries.** The phase runs took every A
unselected, but the selected path's gate, group node and RING driver load the interpolator's small output
buffer, and the delay that load adds grows with the slope of Y. Span-2 cells ramp Y more slowly. In runs of
paths 6 and 7 with their nodes saved (build/diag, tt, 1.2 V, the bank of 98b6f1c), Y to A took 195 and 236 ps
(both edges) unselected, 276 and 360 ps with the path selected in the phase run, and 274 and 359 ps in the
closed ring. So selecting the path added 81 ps to path 6 (B0 and B2) and 124 ps to path 7 (B0 and B4), while
the taps, the ring stages and the RING edge moved both paths alike within 5 ps. The period, the rail and the
cells' recovery played no part. The phase runs now take each A through a copy of a selected mux path, which
gave steps of 20.9, 78.5 and 23.7 ps from path 5 to 8 and 1.7 ps from 18 to 19 (build/diag/loaded),
against 17.7, 76.9, 16.7 and 2.1 ps in the closed ring.
The closed-ring period still differs from the new phase sums, and not smoothly along the bank (path 8
read 7 ps less than path 7 and path 12 21 ps more than path 8, on the old bank), so the feedback step now
places against closed-ring runs of every path with each path's own offset. Its first round (seeded from paths
0, 12 and 24 of the old bank) came within 16.6 ps worst and 6.1 ps rms (build/place_levels/closed0), where the
old bank was 15 to 35 ps off at the seven paths measured. The offsets of that round run from 156 to 179 ps, and the
worst path (9) sits 10 ps below its neighbours, so the cause of the spread is still open. The RING edge from
the mux's driver and S4's integration on the falling pass take about 80 and 40 ps longer in the closed ring
than in the phase run (build/diag) and are the first places to look.

**In the macro the thresholds sit 45 to 79 ps late and move 19 to 43 ps from cycle to cycle.** A run of the
macro at typical and 1.2 V, woken from PD (benches/macro_thresholds.py, last 60 ns of 180 ns), read every
threshold against its placed time. The offset grows in steps of 7 to 9 ps at D10, D15, D19 and D23 and D2
follows D1 by 3.8 ps against 13.7 placed, which points at loads the threshold bench lacks (the comparator's
input gate on D) acting on the slower ramps of some cells. PB swung 68 mV in the same window. The loop had not
settled by then, since RCK walked through 1.5 to 2.8 ns after CLKG's rise, so the cycle-to-cycle figure
includes the ring's phase sweeping past the thresholds. Not mended yet (signoff/pending, pb_sag and
threshold_window).

## Comparator

**At the slow corner the latch had 80 ps of dead time and -130 ps of offset.** The minimum-length input pair and
latch nmos are nearly off at the 0.66 V crossing at -20 C. Both use L = 0.2 um, whose threshold is lower.

**Near-balanced decisions took 1.0 to 1.2 ns at ss.** Full-swing D/DB reverse during regeneration and leave the
winning side without a discharge path. An always-on nmos bridge between the internal nodes fixes it.

**The threshold moved 9 ps with the previous decision.** The internal nodes precharged only to VDD - Vt and kept
the last imbalance. A pmos equalizer gated by the clock leaves about 1 ps.

**A 2 um input pair kicked D/DB by up to 245 mV.** The pair is 1 um now, about 0.1 V of kickback.

## Model

**The model bench read its ring points before VDIV had settled.** benches/model.py ran each ring point for
56 ns and fitted one exponential to the periods, but VDIV settles with about 18 ns and then creeps more
slowly. At 1.1 V the fit read 3689.8 ps where a 160 ns run read 3677.2 ps from 100 ns on (build/ringcheck,
tt). The bench now runs 160 ns, reads from 100 ns on, and fails if the two halves of that window differ by
more than 3 ps. On settled points the model gives 37.50 dB instead of 39.87 dB at typical (build/model160).

**The model's SNDR at typical is 37.50 dB against 48 (open).** With levels placed on the model's own ring
the same loop gives 71.0 dB, and 55.6 dB with the jitter estimate, while the thresholds and g move it by
under 0.6 dB (model/budget.py, build/budget160). The loss is harmonic distortion from the feedback levels,
which were placed on doc/ring_curve.csv. That curve was run with the previous bank, and it is read between
its points by linear interpolation, so the points' simulator scatter of about 2.5 ps rms goes into the
levels (at 1.35 and 1.375 V, reltol 1e-4 moved the period by 12.5 and 18.4 ps against 1e-3, build/ringcheck).
After gain and offset the level sums lie 1.9 ps rms off the committed ring, and 48 dB needs about 0.4 ps rms.
The fix is in the placement: a ring curve on the committed banks at reltol 1e-4 or with enough points to
average the scatter, levels on a smooth fit of it, and a repeat until the curve stops moving. The second part
is made (closed-ring goals from a fourth-order fit of the typical curve, fit residual 1.9 ps rms,
build/place_smooth), and the bank was placed again on it. The curve itself is still the old bank's at reltol 1e-3,
where a 160 ns run takes about a third of the CPU time that 1e-4 does (9.6 against 3.4 CPU-minutes a closed
ring run, scratch runs of paths 6 and 7, which moved by 12.9 and 11.4 ps alike).
