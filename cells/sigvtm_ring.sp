* sigvtm_ring: sampler S1, starved stages S2 to S7 and the tap chain

.subckt sigvtm_ring RING RUN VDIV NB PB B0 B2 B4 B6 B8 B10 RCK VDD VSS

* sampler: diode, S1 and S4
xsampler RING N1 N3 N4 RUN VDIV NB VDD VSS sigvtm_sampler

xs2 N1 N2 NB PB VDD VSS sigvtm_stage
xs3 N2 N3 NB PB VDD VSS sigvtm_stage

xs5 N4 N5 NB PB VDD VSS sigvtm_stage
xs6 N5 N6 NB PB VDD VSS sigvtm_stage
xs7 N6 N7 NB PB VDD VSS sigvtm_stage

* Half a tap buffer on N2, N5 and N6, as on every replica stage, with the outputs left open as there.
* N3 already carries S4 and N7 the tap buffer B0.
xl2p l2 N2 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl2n l2 N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl5p l5 N5 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl5n l5 N5 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl6p l6 N6 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl6n l6 N6 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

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
* two integrating stages. S1 integrates while RING is high and S4 while N3 is high, each up to its own
* output edge, and those windows never overlap in the ring, so one mirror serves both. The mirror never
* turns off: between integrations its current is steered to VDD through xd, because a 100 um2 device
* dropped into triode dumps its channel charge onto the integrating node and kicks VDIV.
.subckt sigvtm_sampler RING N1 N3 N4 RUN VDIV NB VDD VSS

* Diode and 2x mirror, 151 um2 each, which held the mirror against the string within 0.45% in 8 seeds at
* ss. At W/L 1 the mirror ran out of headroom at -20 C (A fell 19%). The gates are VDIV's only capacitor.
xdn VDIV VDIV VSS VSS sg13_lv_nmos w=17.4u l=8.7u ng=3 ad=2.96p as=2.96p pd=18.76u ps=18.76u
xnsa sn VDIV VSS VSS sg13_lv_nmos w=17.4u l=8.7u ng=3 ad=2.96p as=2.96p pd=18.76u ps=18.76u
xnsb sn VDIV VSS VSS sg13_lv_nmos w=17.4u l=8.7u ng=3 ad=2.96p as=2.96p pd=18.76u ps=18.76u

* floor so the ring never stops
xnf sn NB VSS VSS sg13_lv_nmos w=0.15u l=3u ad=0.05p as=0.05p pd=0.98u ps=0.98u

* Steering, taken straight from RING and N3 so that xd lets go while the enable arrives. Each stage's GO
* falls with its output. RUN low turns xd off, because in power-down the long mirror devices leak about
* 0.2 uA at 105 C and xd is the only short device in their path.
xrp runb RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrn runb RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xsn1 steer RING s1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsn2 s1 go1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsn3 steer N3 s4 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsn4 s4 go4 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsn5 steer runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsp1 p1 RING VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsp2 p1 go1 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsp3 p2 N3 p1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsp4 p2 go4 p1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsp5 steer runb p2 VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd VDD steer sn VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* S1 and S4; S4 has RUN tied high so that the two stages stay identical
xs1 RING N1 RUN sn go1 VDD VSS sigvtm_sampler_stage
xs4 N3 N4 VDD sn go4 VDD VSS sigvtm_sampler_stage
.ends sigvtm_sampler

* One sampler stage. A high is passed to the integrating switch, the detector fires once X has fallen past
* its trip, and Y falls. Y falling closes the gate, which ends the integration, and the detector pulls X
* to ground so that it does not sit at its trip. A falling sets Y without waiting for X. RUN low holds X
* and Y high.
.subckt sigvtm_sampler_stage A Y RUN SN GO VDD VSS

* reset and hold
xp x A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xh x RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate, open while Y and RUN are high
xgp1 gob Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp2 gob RUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgn1 gob Y g1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgn2 g1 RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xop GO gob VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xon GO gob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* A passed to the switch by a transmission gate, so the integration starts one RC after A
xen en GO A VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xep en gob A VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xel en gob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xnw x en SN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Detector. Its gates are most of the integrating capacitance, so the charge to its trip scales with Cox
* and VDD - Vtrip, and A = R*Q/2 follows rppd and tox against VDD.
xtp z x VDD VDD sg13_lv_pmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtn z x VSS VSS sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Output NAND of Z and A. Its Z side is small because Z's load sets how long the detector lags X.
xyp1 Y z VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xyp2 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xyn1 Y z y1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xyn2 y1 A VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* X to ground once Z rises, which also sharpens the detector
xk1 x A k VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xk2 k z VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends sigvtm_sampler_stage
