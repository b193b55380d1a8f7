* sigvtm_stage: current-starved inverter of the ring, tap chain and threshold chain

.subckt sigvtm_stage A Y NB PB VDD VSS
* starvers at the rails, 60 uA each from the NB/PB mirror density
xps sp PB VDD VDD sg13_lv_pmos w=12u l=1u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u
xns sn NB VSS VSS sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* small switches keep the next stage's load light
xpw Y A sp VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnw Y A sn VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends sigvtm_stage

* double-strength stage for tap buffers and heavier loads
.subckt sigvtm_stage2 A Y NB PB VDD VSS
xps sp PB VDD VDD sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u
xns sn NB VSS VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpw Y A sp VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnw Y A sn VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends sigvtm_stage2
