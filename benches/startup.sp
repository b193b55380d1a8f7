sigvtm bias and period lock start-up after a slow supply ramp and after power-down

* 0.5 us supply ramp, then power-down from 1.0 us to 1.1 us with 100 ps edges
vdd vdd 0 pwl(0 0 0.1u 0 0.6u {vdd})
vpd pd 0 pwl(0 0 1.0u 0 1.0001u {vdd} 1.1u {vdd} 1.1001u 0)

* CLK through a 50-ohm source and a kit inverter, gated by PD as the macro's clock gate does
* (loop_wake is not a cell of its own, so the gate is written out here)
vclk csrc 0 pulse(0 {vdd} 1.5n 50p 50p 1.90313n 3.90625n)
rclk csrc c0 50
xc1n c1 c0 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xc1p c1 c0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg1n clkg c1 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.27p as=0.27p pd=2.28u ps=2.28u
xg2n clkg pd 0 0 sg13_lv_nmos w=0.8u l=0.13u ad=0.27p as=0.27p pd=2.28u ps=2.28u
xg1p gp c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg2p clkg pd gp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cclkg clkg 0 20f

* header, bias and lock
xpg vdd vddc pd 0 sigvtm_pgate
vsupply vddc vddbias 0
xbias vddbias 0 pd vctl nb pb sigvtm_bias
xlock vddc 0 pd clkg vctl sigvtm_lock

* ring and bank starver gates, 42 stage starvers (8u/1u) on NB and 14 of 16u/1u on PB, one of each
* measured
xringn dringn nb 0 0 sg13_lv_nmos w=8u l=1u m=41 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vringn dringn 0 0.6
xmeasn dmeasn nb 0 0 sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vmeasn dmeasn 0 0.6
xringp dringp pb vddc vddc sg13_lv_pmos w=16u l=1u ng=2 m=13 as=2.72p ad=2.72p ps=17.36u pd=17.36u
vringp vddc dringp 0.6
xmeasp dmeasp pb vddc vddc sg13_lv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
vmeasp vddc dmeasp 0.6

.control
tran 20p 1.5u 0 50p
let t = time
let in = -i(vmeasn)
let ip = -i(vmeasp)

* final values, averaged over the last 100 ns of each phase
let rampwin = (t ge 0.9u) and (t le 1.0u)
let pdwin = (t ge 1.4u) and (t le 1.5u)
let inramp = mean(in * rampwin) / mean(rampwin)
let ipramp = mean(ip * rampwin) / mean(rampwin)
let inpd = mean(in * pdwin) / mean(pdwin)
let ippd = mean(ip * pdwin) / mean(pdwin)

* last time outside 1% of the final value, after the ramp ends and after PD falls
let afterramp = (t gt 0.6u) and (t lt 1.0u)
let afterpd = (t gt 1.1001u) and (t lt 1.5u)
let n1 = vecmax(t * (afterramp and (abs(in - inramp) gt 0.01 * inramp))) - 0.6u
let p1 = vecmax(t * (afterramp and (abs(ip - ipramp) gt 0.01 * ipramp))) - 0.6u
let n2 = vecmax(t * (afterpd and (abs(in - inpd) gt 0.01 * inpd))) - 1.1001u
let p2 = vecmax(t * (afterpd and (abs(ip - ippd) gt 0.01 * ippd))) - 1.1001u
let ramp = (n1 + p1 + abs(n1 - p1)) / 2
let wake = (n2 + p2 + abs(n2 - p2)) / 2
let both = (ramp + wake + abs(ramp - wake)) / 2
let both = (both + abs(both)) / 2

* A bias stuck at zero, a lock settled on another multiple of the period, or two finals that disagree,
* must fail rather than read as settled.
let bad = (inramp lt 5u) or (ipramp lt 5u) or (inpd lt 5u) or (ippd lt 5u)
let bad = bad or (abs(inpd - inramp) gt 0.01 * inramp) or (abs(ippd - ipramp) gt 0.01 * ipramp)
let settle_ns = 1e9 * both * (1 - bad) + 1e4 * bad
print settle_ns

* the blocks' own supply current, running and late in power-down, for the log only
let runwin = (t ge 0.9u) and (t le 1.0u)
let offwin = (t ge 1.05u) and (t le 1.1u)
let run_ua = 1e6 * mean(i(vsupply) * runwin) / mean(runwin)
let off_na = 1e9 * mean(i(vsupply) * offwin) / mean(offwin)
let n_ua = 1e6 * inpd
let p_ua = 1e6 * ippd
echo "bias supply current: $&run_ua uA running, $&off_na nA in power-down; stage currents $&n_ua and $&p_ua uA"
.endc

.end
