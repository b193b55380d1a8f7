* sigvtm_ring: sampler S1, starved stages S2 to S7 and the tap chain

.subckt sigvtm_ring RING RUN VDIV NB PB B0 B2 B4 B6 B8 B10 RCK VDD VSS

* sampler: diode, S1 and S4
xsampler RING N1 N3 N4 RUN VDIV NB VDD VSS sigvtm_sampler

xs2 N1 N2 NB PB VDD VSS sigvtm_stage
xs3 N2 N3 NB PB VDD VSS sigvtm_stage

xs5 N4 N5 NB PB VDD VSS sigvtm_stage
xs6 N5 N6 NB PB VDD VSS sigvtm_stage
xs7 N6 N7 NB PB VDD VSS sigvtm_stage

* tap chain
xt1 N7 T1 NB PB VDD VSS sigvtm_stage
xt2 T1 T2 NB PB VDD VSS sigvtm_stage
xt3 T2 T3 NB PB VDD VSS sigvtm_stage
xt4 T3 T4 NB PB VDD VSS sigvtm_stage
xt5 T4 T5 NB PB VDD VSS sigvtm_stage
xt6 T5 T6 NB PB VDD VSS sigvtm_stage
xt7 T6 T7 NB PB VDD VSS sigvtm_stage
xt8 T7 T8 NB PB VDD VSS sigvtm_stage
xt9 T8 T9 NB PB VDD VSS sigvtm_stage
xt10 T9 T10 NB PB VDD VSS sigvtm_stage
xt11 T10 T11 NB PB VDD VSS sigvtm_stage

* Tap buffers are plain inverters: strong enough that the interpolators' inputs barely change their
* delay, so moving one interpolator does not move the others' levels.
xb0p B0 N7 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb0n B0 N7 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb2p B2 T2 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb2n B2 T2 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb4p B4 T4 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb4n B4 T4 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb6p B6 T6 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb6n B6 T6 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb8p B8 T8 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb8n B8 T8 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xb10p B10 T10 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xb10n B10 T10 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* comparator clock, rises one stage after the latest feedback phase of the RING-high pass and drives 24
* comparators; it is taken early so that the new selection settles before the next pass reaches the mux
xr1p rck1 T11 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xr1n rck1 T11 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xr2p RCK rck1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
xr2n RCK rck1 VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u
.ends sigvtm_ring

* Sampler: the diode that takes the divider's string current, one mirror shared by S1 and S4, and the
* two integrating stages. S1 integrates while RING is high and S4 while N3 is high, which never overlap in
* the ring, so one mirror serves both and their currents are equal by construction. The mirror never turns
* off: between integrations its current is steered to VDD through xd, because a 100 um2 device dropped
* into triode dumps its channel charge onto the integrating node and kicks VDIV.
.subckt sigvtm_sampler RING N1 N3 N4 RUN VDIV NB VDD VSS

* Diode and 2x mirror, 151 um2 each, which held the mirror against the string within 0.45% in 8 seeds at
* ss. At W/L 1 the mirror ran out of headroom at -20 C (A fell 19%). The gates are VDIV's only capacitor,
* and it settles to 0.1% in 153 ns after power-down falls.
xdn VDIV VDIV VSS VSS sg13_lv_nmos w=17.4u l=8.7u ng=3 ad=2.96p as=2.96p pd=18.76u ps=18.76u
xnsa sn VDIV VSS VSS sg13_lv_nmos w=17.4u l=8.7u ng=3 ad=2.96p as=2.96p pd=18.76u ps=18.76u
xnsb sn VDIV VSS VSS sg13_lv_nmos w=17.4u l=8.7u ng=3 ad=2.96p as=2.96p pd=18.76u ps=18.76u

* floor so the ring never stops
xnf sn NB VSS VSS sg13_lv_nmos w=0.15u l=3u ad=0.05p as=0.05p pd=0.98u ps=0.98u

* Steering to VDD while neither stage integrates. RUN low turns it off, because in power-down the long
* mirror devices leak about 0.2 uA at 105 C and xd is the only short device in their path.
xa1 steerb idle1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xa2 steerb idle4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xa7 steerb RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xa3 steerb idle1 a VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa4 a idle4 b VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa8 b RUN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa5 steer steerb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xa6 steer steerb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xd VDD steer sn VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* S1 and S4; S4 has RUN tied high so that the two stages stay identical
xs1 RING N1 RUN sn idle1 VDD VSS sigvtm_sampler_stage
xs4 N3 N4 VDD sn idle4 VDD VSS sigvtm_sampler_stage
.ends sigvtm_sampler

* One sampler stage. A high starts the integration of X from VDD, the detector and the inverter after it
* pull Y low once X crosses the detector's trip, and Y falling ends the integration and pulls X to ground,
* so the mirror is back on xd before it leaves saturation and the detector does not sit at its trip.
* RUN low holds X and Y high.
.subckt sigvtm_sampler_stage A Y RUN SN IDLE VDD VSS

* reset and hold
xp x A VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xh x RUN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Integrate while A, RUN and Y are high. One switch only, because a series stack leaves an internal node
* on SN in one stage's idle state and not in the other's, which made S1 30 ps slower than S4.
xgp1 IDLE A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp2 IDLE RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp3 IDLE Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgn1 IDLE A g1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgn2 g1 RUN g2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgn3 g2 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xep en IDLE VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xen en IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnw x en SN VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* Detector. Its gates are most of the integrating capacitance, so the charge to its trip scales with Cox
* and VDD - Vtrip, and A = R*Q/2 stays within 3% over the corners (rppd and tox against VDD). The short
* pmos pulls z up before X runs into the mirror's knee.
xtp z x VDD VDD sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtn z x VSS VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xop Y z VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xon Y z VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* X to ground after Y falls
xbp yb Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbn yb Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1 x A k VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xk2 k yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends sigvtm_sampler_stage
