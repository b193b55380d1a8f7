* sigvtm_pi: phase interpolator cell, a starved inverter on the early tap and a starved C-element on both taps

* Branch a is an inverter on the early tap IA. Branch b conducts only once the late tap IB has followed
* IA, so it never pulls against branch a between the two edges. With two plain inverters, a late branch
* stronger than the early one held Y at the rail until IB arrived, and every weight above one half gave
* about the late tap's delay. The bank generator gives every width, branch b taking the share w of each
* device, so IA always carries the full switch width and IB the share w of it, plus gate-only dummies for
* the rest.
.subckt sigvtm_pi IA IB Y YB NB PB VDD VSS wna=0.5u wnb=0.5u wpa=0.5u wpb=0.5u wsna=1u wsnb=1u wspa=2u wspb=2u

* branch a
xpsa spa PB VDD VDD sg13_lv_pmos w={wspa} l=1u ad={wspa*0.34u} as={wspa*0.34u} pd={2*(wspa+0.34u)} ps={2*(wspa+0.34u)} ; 1 um like PB's diode, which it mirrors
xpwa Y IA spa VDD sg13_lv_pmos w={wpa} l=0.13u ad={wpa*0.34u} as={wpa*0.34u} pd={2*(wpa+0.34u)} ps={2*(wpa+0.34u)}
xnwa Y IA sna VSS sg13_lv_nmos w={wna} l=0.13u ad={wna*0.34u} as={wna*0.34u} pd={2*(wna+0.34u)} ps={2*(wna+0.34u)}
xnsa sna NB VSS VSS sg13_lv_nmos w={wsna} l=1u ad={wsna*0.34u} as={wsna*0.34u} pd={2*(wsna+0.34u)} ps={2*(wsna+0.34u)} ; 1 um like the stage's starver, so the current tracks the lock

* branch b
* IB's switches sit next to Y, so the stack below them is already settled when IB arrives.
xpsb spb PB VDD VDD sg13_lv_pmos w={wspb} l=1u ad={wspb*0.34u} as={wspb*0.34u} pd={2*(wspb+0.34u)} ps={2*(wspb+0.34u)} ; as xpsa
xpfb pmb IA spb VDD sg13_lv_pmos w={wpb} l=0.13u ad={wpb*0.34u} as={wpb*0.34u} pd={2*(wpb+0.34u)} ps={2*(wpb+0.34u)}
xpwb Y IB pmb VDD sg13_lv_pmos w={wpb} l=0.13u ad={wpb*0.34u} as={wpb*0.34u} pd={2*(wpb+0.34u)} ps={2*(wpb+0.34u)}
xnwb Y IB nmb VSS sg13_lv_nmos w={wnb} l=0.13u ad={wnb*0.34u} as={wnb*0.34u} pd={2*(wnb+0.34u)} ps={2*(wnb+0.34u)}
xnfb nmb IA snb VSS sg13_lv_nmos w={wnb} l=0.13u ad={wnb*0.34u} as={wnb*0.34u} pd={2*(wnb+0.34u)} ps={2*(wnb+0.34u)}
xnsb snb NB VSS VSS sg13_lv_nmos w={wsnb} l=1u ad={wsnb*0.34u} as={wsnb*0.34u} pd={2*(wsnb+0.34u)} ps={2*(wsnb+0.34u)} ; as xnsa

* IB dummies, gate only: IB then carries the same width as IA at every weight, so a cell's load on its taps
* does not follow its weight. With the bare C-element a tap moved 4 to 8 ps an edge as its neighbours'
* weights changed, and the placement chased its own tail.
xdnb VSS IB VSS VSS sg13_lv_nmos w={wna} l=0.13u
xdpb VDD IB VDD VDD sg13_lv_pmos w={wpa} l=0.13u

* buffer, drives one mux input or a comparator
xpo YB Y VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small, since its gate is half of Y's load and its crowbar on Y's slow ramp half the cell's current
xno YB Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; as xpo
.ends sigvtm_pi
