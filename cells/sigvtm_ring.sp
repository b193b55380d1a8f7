* sigvtm_ring: sampler S1, starved stages S2 to S7 and the tap chain

* VDIV is the gate of the sampler diode, fed by the divider's current. S1 and S4 are the sampler: each
* discharges its node with a mirror of that current on one pass of the edge (S1 when RING rises, S4 when
* it falls) and resets it at once on the other pass, so every integration starts from VDD and the two
* halves of the period stay equal.
.subckt sigvtm_ring RING RUN VDIV NB PB B0 B2 B4 B6 B8 B10 RCK VDD VSS

* sampler diode, held by 1 pF against the kick of the sampler edges (20 MHz of bandwidth)
xdn VDIV VDIV VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcd VDIV VSS cap_cmim w=25.8u l=25.8u

* S1. RUN low holds N1 high, which stops every stage at a defined level, and releasing it starts the
* first integration.
xs1p N1 RING VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs1h N1 RUN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1nw N1 RING s1r VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs1nr s1r RUN s1n VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* five times the diode current, and a floor of about 0.5 uA so the ring never stops
xs1ns s1n VDIV VSS VSS sg13_lv_nmos w=10u l=2u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
xs1nf s1n NB VSS VSS sg13_lv_nmos w=0.15u l=3u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc1 N1 VSS cap_cmim w=4.3u l=4.3u

xs2 N1 N2 NB PB VDD VSS sigvtm_stage
xs3 N2 N3 NB PB VDD VSS sigvtm_stage

* S4, the same as S1 on the other pass
xs4p N4 N3 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xs4nw N4 N3 s4n VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xs4ns s4n VDIV VSS VSS sg13_lv_nmos w=10u l=2u ng=2 ad=1.7p as=1.7p pd=11.36u ps=11.36u
xs4nf s4n NB VSS VSS sg13_lv_nmos w=0.15u l=3u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xc4 N4 VSS cap_cmim w=4.3u l=4.3u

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
