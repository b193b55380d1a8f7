# Ring curve with the period lock

The ring runs free with feedback path 0 selected, and its period is read against VRAIL at 25 points from 0.90
to 1.50 V. VCTL is held at the value that the period lock reaches at each corner (a 140 ns lock run from PD, then
the mean over its last eight cycles), so the ring starts locked and the runs carry no lock ripple. The table and
doc/ring_curve.csv, doc/ring_curve.png come from one run of `benches/ring_curve.py` on the cells of the commit that
added this file, with the lock's second cut.

| Corner | Locked VCTL (V) | Span 0.96 to 1.44 V (ps) | Slope ratio, 0.96 to 1.44 V | Period at 1.2 V (ps) | Against typical (% of T) |
|---|---|---|---|---|---|
| tt_1v20_27 | 0.4404 | 325 | 2.89 | 3479 | 0 |
| ss_1v08_m20 | 0.5251 | 367 | 3.68 | 4208 | +18.7 |
| ff_1v32_105 | 0.3768 | 267 | 2.42 | 3097 | -9.8 |

![Ring period against VRAIL](ring_curve.png)

The lock was meant to leave only the sampler's share of the period moving over the corners, within 1.5% of T
elsewhere. It does not yet. A one-off run at 1.2 V that saved the ring's internal nodes (not a committed bench)
split the period, both edges summed, as follows.

| Segment | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| RING to N1, sampler S1 | 573 | 710 | 496 |
| N1 to N3, stages S2 and S3 | 269 | 346 | 272 |
| N3 to N4, sampler S4 | 668 | 736 | 591 |
| N4 to N7, stages S5 to S7 | 466 | 526 | 458 |
| N7 to B0, tap buffer | 138 | 178 | 95 |
| B0 to A0, interpolator of path 0 | 820 | 773 | 832 |
| A0 to RING, mux and RING driver (the period less the rest) | 545 | 939 | 354 |

The interpolator path tracks the lock. The mux, whose 25 transmission gates load one node, is unstarved and moves
+394 and -191 ps, and the ring stages, lightly loaded where the replica's stages carry half a tap buffer, move
+137 and -5 ps. With this drift the corners need about 1243 ps of level range (ss) against a typical span of 325 ps, so
the range, N and the sampler's A and V0 at each corner are not set from these curves yet (signoff/pending,
ring_drift).
