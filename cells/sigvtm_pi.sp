* sigvtm_pi: phase interpolator cell, two starved inverters on one node and a buffer

* Branch a takes the early tap IA and branch b the late tap IB. Each device width is given on the
* 5 nm grid by the bank generator, so a weight w is the share of branch b in every device. A starver
* that would fall under the minimum width keeps it and takes a longer channel instead, so small
* weights stay continuous.
.subckt sigvtm_pi IA IB Y YB NB PB VDD VSS wna=0.5u wnb=0.5u wpa=1u wpb=1u wsna=2u wsnb=2u wspa=4u wspb=4u
+ lsna=1u lsnb=1u lspa=1u lspb=1u

* branch a
xpsa spa PB VDD VDD sg13_lv_pmos w={wspa} l={lspa} ad={wspa*0.34u} as={wspa*0.34u} pd={2*(wspa+0.34u)} ps={2*(wspa+0.34u)}
xpwa Y IA spa VDD sg13_lv_pmos w={wpa} l=0.13u ad={wpa*0.34u} as={wpa*0.34u} pd={2*(wpa+0.34u)} ps={2*(wpa+0.34u)}
xnwa Y IA sna VSS sg13_lv_nmos w={wna} l=0.13u ad={wna*0.34u} as={wna*0.34u} pd={2*(wna+0.34u)} ps={2*(wna+0.34u)}
xnsa sna NB VSS VSS sg13_lv_nmos w={wsna} l={lsna} ad={wsna*0.34u} as={wsna*0.34u} pd={2*(wsna+0.34u)} ps={2*(wsna+0.34u)}

* branch b
xpsb spb PB VDD VDD sg13_lv_pmos w={wspb} l={lspb} ad={wspb*0.34u} as={wspb*0.34u} pd={2*(wspb+0.34u)} ps={2*(wspb+0.34u)}
xpwb Y IB spb VDD sg13_lv_pmos w={wpb} l=0.13u ad={wpb*0.34u} as={wpb*0.34u} pd={2*(wpb+0.34u)} ps={2*(wpb+0.34u)}
xnwb Y IB snb VSS sg13_lv_nmos w={wnb} l=0.13u ad={wnb*0.34u} as={wnb*0.34u} pd={2*(wnb+0.34u)} ps={2*(wnb+0.34u)}
xnsb snb NB VSS VSS sg13_lv_nmos w={wsnb} l={lsnb} ad={wsnb*0.34u} as={wsnb*0.34u} pd={2*(wsnb+0.34u)} ps={2*(wsnb+0.34u)}

* buffer, drives one mux input or a comparator
xpo YB Y VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xno YB Y VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends sigvtm_pi
