Design review
=============

The plan was reviewed before design by reviewers who had no part in it and saw only the requirements and the
plan. Their findings are DR1 to DR13. A second reading of the plan gave the cases SR1 to SR5. Three changes made
during the first cut changed the architecture, so they were reviewed the same way against the finished
circuits; they are AR1 to AR3. The first cut's netlists and a ring block run at three corners were then read
again, and the revised plan (period lock, levels along the hyperbola, leading-ones decode, overrange by counting
RCK edges) was reviewed in turn; those findings are DR14 to DR25. Each row gives the failing case, its severity,
the fix (or the reason for none) and the test or run that covers it. A row whose run has not been made says so.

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
     - The comparators now take RCK, so Q changes 1.6 to 2.1 ns after CLK rises at typical, across the falling
       edge. sigvtm_dig and every modulator bench capture Q on CLK's rising edge. The window at ss and ff is not
       measured yet (signoff/pending, capture_edge).
     - Every modulator bench reads the pins on CLK's rising edge and fails on an undecided pin; the flow times
       Q with 0.1 to 2.2 ns of input delay.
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
     - There is no select register: the comparators' SR latches hold the word and the decode is combinational from
       it, so every word, however badly timed, selects a path (AR1). The leading-ones decode that replaces the
       landed one selects exactly one path for any word; it is not landed yet (decode_leading_ones in
       signoff/pending).
     - benches/loop.py on the landed decode; benches/decode.py on the new one (0 failures over 584 words at
       typical, on an earlier revision of the cell).
   * - SR2
     - A collapsed rail is reported as top of scale, with OVR low or the wrong end held.
     - serious
     - As DR22: RCK edges counted between CLKG edges, one empty interval holds code 0 with OVR. Built in a cut of
       the loop cell that is not landed; the landed hold still reads end-code jumps (overrange_edge_count in
       signoff/pending).
     - benches/overrange.py: a RING period of 2.5 T held code 0 with OVR for 32 of 32 cycles at typical, OVRHI
       low. The macro at VRAIL 0, 0.5, 0.8 and 1.5 V is not run yet.
   * - SR3
     - A 10% drift budget allows a ring whose corner gain and INL fail once the weights are set.
     - serious
     - The drift budget outside the sampler is 1.5% of T, held by the period lock (not landed), and
       cells/place_levels.py places the levels over the corners' typical-equivalent range widened by that drift
       and predicts INL and gain at the dc_five inputs from each corner's curve before the weights are frozen.
       The sampler's own fixed delay still moves +67 ps at ss (sampler_drift in signoff/pending).
     - place_levels.py predict; dc_five. Neither is run yet on a locked ring.
   * - SR4
     - The digital block cannot recover the code that the loop fed back.
     - serious
     - The leading-ones decode makes the selected path exactly the reported code, and OVRHI gives the held end
       (measure.codes has the rule). Open until the decode lands and the capture edge is chosen (capture_edge in
       signoff/pending).
     - tests/test_codes.py; benches/decode.py; benches/logic.py checks that sigvtm_dig gives the measure.codes
       code for every thermometer, single-bubble and inverted word.
   * - SR5
     - The threshold burst is limited to half a period while RING's low time is much shorter.
     - serious
     - Each threshold phase must be high over the whole window in which RCK can arrive, for every in-range code
       at every corner. No bench prints that clearance yet (threshold_window in signoff/pending).
     - Not run yet: it needs the placed thresholds on the locked chain.
   * - SR6
     - After power-down near the bottom of full scale, OVR stays high with the rail in range.
     - moderate
     - RUN now waits for 32 CLKG edges after edge 2 (edge 34, 129 ns). At tt and 0.96 V the loop never
       entered the low hold, window mean 1.81. Fails at 1.44 V at typical (code 24 without OVRHI into the
       window). Open at ss and ff.
     - wake_power.py wakeup, wake run only (build/wake096); the settled run did not finish.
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
   * - DR14
     - Free-running period at a 1.2 V rail of 3025 ps typical, 5018 ps slow and 2035 ps fast (ring block run, code 0),
       because the starved stages follow a beta multiplier that moves 0.62 to 1.65 times over the corners. The loop
       balances at neither extreme.
     - serious
     - Period lock (sigvtm_lock): a replica of the starved stage held at one clock period sets NB and PB, so every
       starved delay is a fixed fraction of T. The first cut of the lock did not settle; the stage's switches were
       too weak for its delay to follow its current, and the ring's NB/PB capacitance sat inside the loop.
     - benches/lock.py at three corners; benches/ring_curve.py with the lock. Open while the lock is open.
   * - DR15
     - Margin codes on stepped spacing leave the hyperbola, so a corner that moves full scale into them bends the
       transfer.
     - serious
     - Every level lies on the typical curve over the whole level range, equally spaced in typical-equivalent volts
       (cells/place_levels.py range and feedback).
     - place_levels.py predict passes each corner's curve through the placed levels; dc_five.
   * - DR16
     - Placement targets below code 0's own position, free Newton steps that diverged, and a committed bank whose
       positions went back and forth along the chain. Measured on that bank: the sum of the two RING-to-A delays
       runs 2699, 2562, 2644, ... and falls by 1349 ps from code 22 to code 23.
     - serious
     - Each target is first checked against what every cell shape can reach; each weight then moves by false
       position inside a bracket from a swept table, and the script stops with the offending code if the placed
       delays do not rise with the code.
     - place_levels.py feedback and thresholds, run in full; the bank is generated, committed with its generator.
   * - DR17
     - A word with one bubble selects two paths while measure/ counts the leading ones, so the fed-back code differs
       from the reported one.
     - serious
     - Leading-ones decode: exactly one path for any word, and it is the reported code.
     - benches/decode.py over every thermometer word, every single bubble and every inverted word.
   * - DR18
     - Q changes 0.1 to about 2 ns after CLK rises in range, so a capture on CLK's falling edge can land in the
       change window.
     - moderate
     - The capture edge is chosen from Q's measured change window at three corners, with 0.3 ns of clearance.
     - Not run yet: it needs the integrated modulator at three corners.
   * - DR19
     - A 2u/2u sampler diode gives a current sigma of 4 to 5%, about 2% of full scale for each 1% at the slow corner.
     - serious
     - Diode and a 2x mirror shared by S1 and S4 at 151 um^2 each. Eight seeds at ss gave 0.17% sigma of the mirror
       against the string current; the whole sampler delay still has 5.4 ps sigma from the detector's trip (open).
     - benches/sampler.py mismatch; mismatch at the slow corner.
   * - DR20
     - The PFD sees the replica's delay modulo T. With a wide current range a discharged VCTL at the slow corner
       settles at 2T.
     - serious
     - Current range limited so the replica stays between 0.6T and 1.4T, VCTL preset in power-down, and a start
       sequence in which the reference side ignores the CLKG edge that launched the replica's first edge. Holding
       the PFD in reset until the first replica edge, as first planned, pairs edges wrongly for a delay between T
       and 2T and was replaced.
     - benches/lock.py prints locked_at_t from the slow end of the range at three corners.
   * - DR21
     - A pump reference that falls with the bias, and 0.1 of the error corrected a cycle, take the slow-corner lock
       to 190 to 260 ns after a 142 ns bias start.
     - serious
     - 0.2 to 0.4 of the error corrected a cycle at every corner, pump current proportional to the controlled
       current (which rises at the slow corner), settled to 0.3% within 150 ns.
     - startup (bias_startup) and wakeup at three corners.
   * - DR22
     - A rail just below range drops one RCK edge every T/d cycles, never two in a row, so OVR never rises and the
       early words decode to 24 (about 9% of full scale of fold-back).
     - serious
     - RCK edges are counted between CLKG edges over an interval that the in-range RCK window never straddles. One
       empty interval holds code 0 with OVR, two edges hold 24 with OVR and OVRHI, and only a thermometer word
       near the held end releases the hold.
     - benches/overrange.py; the macro at VRAIL 0, 0.5, 0.8 and 1.5 V is not run yet.
   * - DR23
     - With the sampler's scale moving 30% the level range is 2.45 times full scale and 25 levels leave 7 to 8
       codes over full scale.
     - serious
     - The sampler's scale follows Cox and VDD - Vtrip against rppd, so A moves under 3% over the corners
       (benches/sampler.py). N is set by place_levels.py range from the corners' typical-equivalent range.
     - benches/sampler.py curve; place_levels.py range; dc_nine.
   * - DR24
     - Code gain goes as 1/A, so a scale of 0.7 times typical puts gain 43% above typical.
     - moderate
     - A within 3% of typical; the sampler's unlocked fixed delay still moves the corner gain to 0.675 (ss) and
       1.241 (ff) of typical by the bench's mapping (open).
     - dc_five at three corners (gain_corners).
   * - DR25
     - At the slow corner 1% of sampler current is 2.0% of full scale and 1% of replica-to-ring current 3.4%.
     - moderate
     - Sampler mirror at 0.17% sigma; the replica has its own reference pair, matched to the ring's pair.
     - mismatch at the slow corner, six seeds; not run yet.
