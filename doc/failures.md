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
such as 111111111111110011001000), and the levels no longer bracket the lock's ring period. The banks are
regenerated by cells/place_levels.py on a ring curve made with the lock's VCTL.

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

## Comparator

**At the slow corner the latch had 80 ps of dead time and -130 ps of offset.** The minimum-length input pair and
latch nmos are nearly off at the 0.66 V crossing at -20 C. Both use L = 0.2 um, whose threshold is lower.

**Near-balanced decisions took 1.0 to 1.2 ns at ss.** Full-swing D/DB reverse during regeneration and leave the
winning side without a discharge path. An always-on nmos bridge between the internal nodes fixes it.

**The threshold moved 9 ps with the previous decision.** The internal nodes precharged only to VDD - Vt and kept
the last imbalance. A pmos equalizer gated by the clock leaves about 1 ps.

**A 2 um input pair kicked D/DB by up to 245 mV.** The pair is 1 um now, about 0.1 V of kickback.
