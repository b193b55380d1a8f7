# Ring curve with the period lock

The ring runs free with feedback path 0 selected, and its period is read against VRAIL at 25 points from 0.90
to 1.50 V. VCTL is held at the value that the period lock reaches at each corner (a 140 ns lock run from PD, then
the mean over its last eight cycles), so the ring starts locked and the runs carry no lock ripple. VDIV settles
with about 18 ns after the ring starts, so each run lasts 160 ns and its period is read from 100 ns on. The A
outputs carry the top level's 5 fF wire loads. The table, doc/ring_curve.csv and doc/ring_curve.png come from
one run of `benches/ring_curve.py` on the cells of commit 3838e3f (the lock's second cut, the tree mux, the
C-element interpolator with its tap fill, and the banks as placed in c75523f).

| Corner | Locked VCTL (V) | Span 0.96 to 1.44 V (ps) | Slope ratio, 0.96 to 1.44 V | Period at 1.2 V (ps) | Against typical (% of T) |
|---|---|---|---|---|---|
| tt_1v20_27 | 0.4404 | 367 | 2.90 | 3726 | 0 |
| ss_1v08_m20 | 0.5251 | 406 | 2.95 | 4550 | +21.1 |
| ff_1v32_105 | 0.3768 | 299 | 2.80 | 3303 | -10.8 |

![Ring period against VRAIL](ring_curve.png)

The lock was meant to leave only the sampler's share of the period moving over the corners, within 1.5% of T
elsewhere. It does not yet. Runs at 1.2 V that saved the ring's internal nodes (160 ns, the last 80 ns read;
a study script, not a committed bench) split the period of path 0, both edges summed, before and after the tree
mux and the replica loads on S2, S5 and S6. Both columns use the earlier interpolator.

| Segment | before, tt | ss | ff | after, tt | ss | ff |
|---|---|---|---|---|---|---|
| RING to N1, sampler S1 | 591 | 727 | 517 | 614 | 777 | 530 |
| N1 to N3, stages S2 and S3 | 273 | 347 | 271 | 348 | 418 | 354 |
| N3 to N4, sampler S4 | 688 | 756 | 615 | 686 | 758 | 604 |
| N4 to N7, stages S5 to S7 | 465 | 526 | 457 | 647 | 682 | 664 |
| N7 to B0, tap buffer | 137 | 178 | 94 | 137 | 178 | 95 |
| B0 to A0, interpolator of path 0 | 820 | 774 | 820 | 754 | 721 | 768 |
| A0 to RING, mux and RING driver | 554 | 946 | 367 | 494 | 747 | 346 |
| Outside the two samplers | 2248 | 2770 | 2010 | 2380 | 2746 | 2227 |

Outside the samplers the drift fell from +13.4% and -6.1% of T to +9.4% and -3.9%. Four unstarved gate levels
remain in the loop (B0, the interpolator's buffer, the path gate and the RING driver), and each moves about +55 ps
at ss and -27 ps at ff. The replica itself sits 4.2% slow at ss and 2.5% fast at ff at these VCTL values, which
is the lock's static error. With this drift the corners need about 1392 ps of level range (ss) against a typical
span of 367 ps, so the banks are placed over the typical range for now, and the range, N and the sampler's A and
V0 at each corner are not set from these curves yet (signoff/pending, ring_drift and level_range).

On the present cells (the placed banks with their tap fill, commit f61e928), `benches/ring_segments.py` splits
the period of path 0 at 1.2 V the same way, both edges summed, in ps:

| Segment | tt_1v20_27 | ss_1v08_m20 | ff_1v32_105 |
|---|---|---|---|
| S1 | 617 | 784 | 533 |
| S2 and S3 | 361 | 427 | 354 |
| S4 | 680 | 762 | 604 |
| S5 to S7 | 631 | 678 | 632 |
| tap buffer | 338 | 385 | 289 |
| interpolator | 469 | 608 | 413 |
| path gate | 162 | 259 | 111 |
| RING driver | 335 | 553 | 228 |
| period | 3595 | 4457 | 3164 |

Only the stages that are the replica's own cell (S2 to S7) follow the lock. The second attempt on the drift
and its results are in doc/failures.md.

