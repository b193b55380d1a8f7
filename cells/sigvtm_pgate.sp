* sigvtm_pgate: stacked header that makes the gated core supply VDDC, with its decoupling

* Two minimum-length headers in series: the stack's middle node rises in power-down and cuts the
* leakage of the lower one by about an order of magnitude at 105 C.
* 384 um each: the unstarved gates and the sampler move about 4 ps of period per mV of VDDC, and
* 96 um each dropped 65 mV at the core's 1.48 mA (typical); 768 um each leaked 1.39 uA in power-down at ff.
.subckt sigvtm_pgate VDD VDDC PD VSS
xh1 mid PD VDD VDD sg13_lv_pmos w=8u l=0.13u m=48 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xh2 VDDC PD mid VDD sg13_lv_pmos w=8u l=0.13u m=48 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* core decoupling, about 20 pF of gate
xdec VSS VDDC VSS VSS sg13_lv_nmos w=10u l=10u m=22 ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends sigvtm_pgate
