Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the requirements and the
plan. Their findings are DR1 to DR13. A second reading of the plan gave the cases SR1 to SR5. Three changes made
during the first cut changed the architecture, so they were reviewed the same way against the finished
circuits; they are AR1 to AR3. Each row gives the failing case, its severity, the fix (or the reason for none)
and the test or run that covers it. Results of the runs are in doc/results.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Both ring edges pass the selected phase, so a code moves the period by two phase steps; with thresholds
       one step apart the quantizer gain is 2, the loop has a pole at -1 and a DC input cycles through six codes.
     - serious
     - Threshold spacing is the period change of the code divided by g, with g = 1.25 over full scale and 1.5
       in the margins (cells/place_levels.py).
     - Code spread of every dc_nine point (benches/dc_points.py prints the least and greatest code).
   * - DR2
     - No instant timed from CLK is safe for changing the selection, because the opposite edge of the selected
       phase reaches the mux 0.8 to 2 ns after CLK depending on the rail.
     - serious
     - The selection changes on the ring's own late tap RCK, after the latest feedback phase of the RING-high
       pass, so alpha is 0.5 at every code (see AR1).
     - make dr2: transmission-gate control edges against the 10-90% windows of the old and new phases at 0.96,
       1.2 and 1.44 V.
   * - DR3
     - Q settles 0.1 to 0.6 ns after CLK and a digital capture on the rising edge splits the word over two cycles.
     - serious
     - The word is captured on CLK's falling edge. With AR1, Q settles after RCK, which comes 0.2 to 1.2 ns after
       CLK in lock, so the falling edge still has the margin; the digital block is not built yet.
     - Every modulator bench reads the pins on CLK's falling edge and fails on an undecided pin.
   * - DR4
     - 17 levels cannot hold full scale, margins, drift and averaging.
     - serious
     - 25 levels: 16 codes over full scale and four margin codes at each end on stepped-up spacing.
     - benches/ring_curve.py (range needed against range built at all three corners); dc_five prints the codes.
   * - DR5
     - Power-down with CLK running: a clock-gating cell and clocked synchroniser flops draw microamps, and lv
       leakage at 105 C allows only about 40 um of off width.
     - serious
     - Static gate on raw PD at the CLK pin, synchroniser clocked by the gated clock, a stacked header
       (sigvtm_pgate) in front of the whole core, minimum-length devices on every off path.
     - pdown at ff_1v32_105 with CLK running, by supply.
   * - DR6
     - A rail switch with its gate at VDD leaks at VDD 1.32 V and VRAIL 1.44 V, and a wide one leaks anyway.
     - serious
     - Gate and n-well go to VRAIL in power-down through 0.5 MOhm of rppd, released by a cascoded lv pull-down.
     - pdown reports the VRAIL current at ff_1v32_105 and VRAIL 1.44 V.
   * - DR7
     - A rail below what code 0 can follow makes the ring slip past CLK and the mean code folds back; below about
       0.8 V the ring stops.
     - serious
     - A floor current of about 0.5 uA in each sampler; the hold logic sees the slip as an inverted word after an
       end code, holds that end and raises OVR and OVRHI until an in-range word moves away from it.
     - benches/loop.py drives the slip sequences; a modulator run outside full scale is not run yet (pending).
   * - DR8
     - PD freezes the ring in flight and release can leave edges in flight.
     - serious
     - The whole core sits behind the header, so every node falls to VSS in power-down; on wake-up RUN stays low
       until the third gated clock edge and holds S1's node high, which settles every stage.
     - wakeup at every corner; the eight-phase entry run is not run yet (pending).
   * - DR9
     - The one-hot decode of a falling-burst word or an unresolved bit gives no path or two.
     - moderate
     - The decode gives exactly one path for every thermometer word and at least one for any other word; an
       undecided comparator holds its SR latch, so no path is ever lost.
     - benches/loop.py: every thermometer word, every single bubble and every inverted word.
   * - DR10
     - A small beta-multiplier core has a current sigma near 2.8%, which moves the mid-scale code by 11 to 14%.
     - serious
     - Core devices of 18 to 74 um^2 only, because 100 um^2 devices broke the 200 ns start-up; the ring-mean
       current sigma is 1.9 to 2.6% at the slow corner (open).
     - mismatch (six seeds at ss_1v08_m20) and benches/bias_mismatch.sp.
   * - DR11
     - At 15 uA one bias device's thermal noise alone limits SNDR to 48 to 50 dB.
     - serious
     - Bias at 62 uA a core branch; the measured stage-current noise is 0.04% in 1 MHz against 0.01% (open).
     - benches/bias_noise.sp; it feeds the model, which is not built yet.
   * - DR12
     - The CI table rested on no measured rate.
     - moderate
     - The rate was measured on the real netlist and the cycle counts were set from it (doc/results.md).
     - Every CI run prints the CPU time of each bench.
   * - DR13
     - If part of a code's effect lands a cycle late, the loop is stable only for g(1 - alpha) below 1.
     - moderate
     - Alpha is 0.5 at every code, as for DR2.
     - As DR1 and DR2.
   * - SR1
     - A badly timed capture of a one-hot select register stores all zeros and stops the ring for good.
     - serious
     - There is no select register: the comparators' SR latches hold the word and the decode gives at least one
       path for any word (AR1).
     - benches/loop.py (every inverted and bubble word).
   * - SR2
     - A collapsed rail is reported as top of scale, with OVR low or the wrong end held.
     - serious
     - Not fixed: a rail so low that the ring's period exceeds two clock periods can still give words that the
       hold rule reads as in range. Edge counting between clock edges is the planned fix.
     - Pending; no bench runs a rail outside full scale yet.
   * - SR3
     - A 10% drift budget allows a ring whose corner gain and INL fail once the weights are set.
     - serious
     - The drift measured is far worse (+65% and -32% of T at the slow and fast corners), so the corner rows are
       open; the bias must track the sampler before the corner weights are checked.
     - benches/ring_curve.py and dc_five.
   * - SR4
     - The digital block cannot recover the code that the loop fed back.
     - serious
     - Q is the word that the decode uses, with OVR and OVRHI giving the held end; the rule (leading ones, OVRHI
       gives 24, OVR alone gives 0) is measure.codes and must be the digital block's.
     - tests/test_codes.py; the digital block is not built yet.
   * - SR5
     - The threshold burst is limited to half a period while RING's low time is much shorter.
     - serious
     - With AR1 the thresholds come from CLK, whose high time (1.76 ns at 45% duty) bounds the burst, and the two
       samplers keep RING's halves equal.
     - place_levels prints the burst; ring_block prints the high time.
   * - AR1
     - (Change) The comparators are clocked by the ring's late tap and sample CLK-derived thresholds. A failing
       case would be a comparator output that changes while a feedback phase is moving.
     - serious
     - RCK is taken two stages after the last tap, so it follows every feedback phase of the pass; the outputs
       settle within about 0.5 ns, well before the next pass reaches the earliest phase.
     - make dr2.
   * - AR2
     - (Change) The sampler is split over S1 and S4, each integrating on one pass. A failing case would be an
       integration that does not start from VDD.
     - serious
     - Each sampler's reset pmos is unstarved, so its node is back at VDD long before the next integration.
     - benches/ring_curve.py (period against VRAIL at all corners).
   * - AR3
     - (Change) The divider string ends in the sampler diode instead of a high-impedance tap. A failing case would
       be the rail switch's resistance bending the transfer.
     - moderate
     - The switch is 20 um of hv pmos, under 0.5% of the 170 kOhm string at 0.96 V.
     - dc_nine INL at typical.
