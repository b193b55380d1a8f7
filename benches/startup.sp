sigvtm bias start-up after a slow supply ramp and after power-down

* 2 us supply ramp, then power-down from 4 us to 6 us with 100 ps edges
vdd vdd 0 pwl(0 0 0.1u 0 2.1u {vdd})
vpd pd 0 pwl(0 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)

vsupply vdd vddbias 0
xbias vddbias 0 pd nb pb sigvtm_bias

* the ring's 70 starving gates on each output, one of each measured
xringn dringn nb 0 0 sg13_lv_nmos w=4u l=1u m=69 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vringn dringn 0 0.6
xmeasn dmeasn nb 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmeasn dmeasn 0 0.6
xringp dringp pb vdd vdd sg13_lv_pmos w=8u l=1u m=69 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vringp vdd dringp 0.6
xmeasp dmeasp pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vmeasp vdd dmeasp 0.6

.control
* A 200 ps step cap agrees with a 20 ps one within 1 ns here and runs ten times faster.
tran 1n 8u 0 200p
let t = time
let in = -i(vmeasn)
let ip = -i(vmeasp)

* final values, averaged over the last 200 ns of each phase
let rampwin = (t ge 3.7u) and (t le 3.9u)
let pdwin = (t ge 7.8u) and (t le 8u)
let inramp = mean(in * rampwin) / mean(rampwin)
let ipramp = mean(ip * rampwin) / mean(rampwin)
let inpd = mean(in * pdwin) / mean(pdwin)
let ippd = mean(ip * pdwin) / mean(pdwin)

* last time outside 1% of the final value, after the ramp ends and after PD falls
let afterramp = (t gt 2.1u) and (t lt 3.9u)
let afterpd = (t gt 6.0001u) and (t lt 8u)
let n1 = vecmax(t * (afterramp and (abs(in - inramp) gt 0.01 * inramp))) - 2.1u
let p1 = vecmax(t * (afterramp and (abs(ip - ipramp) gt 0.01 * ipramp))) - 2.1u
let n2 = vecmax(t * (afterpd and (abs(in - inpd) gt 0.01 * inpd))) - 6.0001u
let p2 = vecmax(t * (afterpd and (abs(ip - ippd) gt 0.01 * ippd))) - 6.0001u
let ramp = (n1 + p1 + abs(n1 - p1)) / 2
let wake = (n2 + p2 + abs(n2 - p2)) / 2
let both = (ramp + wake + abs(ramp - wake)) / 2
let both = (both + abs(both)) / 2

* A core stuck at zero, or two finals that disagree, must fail rather than read as settled.
let bad = (inramp lt 5u) or (ipramp lt 5u) or (inpd lt 5u) or (ippd lt 5u)
let bad = bad or (abs(inpd - inramp) gt 0.01 * inramp) or (abs(ippd - ipramp) gt 0.01 * ipramp)
let settle_ns = 1e9 * both * (1 - bad) + 1e4 * bad
print settle_ns

* the block's own supply current, running and late in power-down, for the log only
let runwin = (t ge 3.5u) and (t le 3.9u)
let offwin = (t ge 5.5u) and (t le 6u)
let run_ua = 1e6 * mean(i(vsupply) * runwin) / mean(runwin)
let off_na = 1e9 * mean(i(vsupply) * offwin) / mean(offwin)
echo "supply current of the block: $&run_ua uA running, $&off_na nA in power-down"
.endc

.end
