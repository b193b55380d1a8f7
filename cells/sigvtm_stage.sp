* sigvtm_stage: current-starved inverter of the ring, tap chain, threshold chain and lock replica

* Only the fall is starved, and PB is not used here. A starved pull-up that stays in saturation at
* 1.08 V and -20 C needs so wide a pmos that the charge on its drain, not NB, sets the delay. Rise and
* fall alternate along every chain, so the ring period and each even tap see one of each per pair.
.subckt sigvtm_stage A Y NB PB VDD VSS
* 60 to 100 uA at the lock over the corners
xns sn NB VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 2 um switches, so the delay follows NB rather than the switches
xnw Y A sn VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpw Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends sigvtm_stage

* double-strength stage for heavier loads
.subckt sigvtm_stage2 A Y NB PB VDD VSS
xns sn NB VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xnw Y A sn VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpw Y A VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends sigvtm_stage2
