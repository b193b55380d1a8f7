* sigvtm_bias: NB and PB for the ring and the interpolators, from the period lock's VCTL

.subckt sigvtm_bias VDD VSS PD VCTL NB PB

* NB
* The ring's stages are the lock's replica cell, so NB is VCTL itself and no mirror stands between
* the replica's current and the ring's. The 2 kOhm resistor keeps the ring's own edges, coupled
* through its starvers' gates, off the replica's VCTL. With the ring's 3 pF it filters at about 6 ns,
* and the lock takes that 3 pF as part of its loop capacitor.
xri VCTL NB VSS rppd w=2u l=15u b=0

* PB, for the interpolators' pmos starvers
* Half a stage current into a diode of 16u/1u density, which keeps the interpolators' n to p ratio.
xpc PB NB VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpr PB PB VDD VDD sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* power-down: NB to VSS, PB to VDD
xip pdb PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xin pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn NB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcp PB pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends sigvtm_bias
