sigvtm bias mirror currents for one mismatch sample, after wake-up

* 1 us supply ramp with PD high, PD falls at 2 us, currents taken 0.5 us later
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
vpd pd 0 pwl(0 0 0.1u 0 1.1u {vdd} 2u {vdd} 2.0001u 0)

xbias vdd 0 pd nb pb sigvtm_bias

* The m=69 instances take one draw at 1/sqrt(69) of a device's sigma, so they read as the ring's mean.
xringn dringn nb 0 0 sg13_lv_nmos w=4u l=1u m=69 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vringn dringn 0 0.6
xmeasn dmeasn nb 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmeasn dmeasn 0 0.6
xringp dringp pb vdd vdd sg13_lv_pmos w=8u l=1u m=69 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vringp vdd dringp 0.6
xmeasp dmeasp pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vmeasp vdd dmeasp 0.6

.control
tran 1n 2.6u 0 200p
let t = time
let win = (t ge 2.5u) and (t le 2.6u)
let in_ua = 1e6 * mean(-i(vmeasn) * win) / mean(win)
let ip_ua = 1e6 * mean(-i(vmeasp) * win) / mean(win)
let ringn_ua = 1e6 * mean(-i(vringn) * win) / mean(win) / 69
let ringp_ua = 1e6 * mean(-i(vringp) * win) / mean(win) / 69
print in_ua ip_ua ringn_ua ringp_ua
.endc

.end
