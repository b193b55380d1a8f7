* sigvtm_sadff input pair noise in evaluation
.include corner.inc
.include bias.inc

* Tail and input pair copied from the cell, with CLK high. The drains are held at a fixed
* voltage and their current difference is read through noiseless current sensors.
.subckt sadff_pair D DB CLK mid_d mid_db VSS
.include pair.inc
.ends

xpair d db clk mid_d mid_db vss sadff_pair
vss vss 0 0
vclk clk 0 {vdd}

* differential input around the crossing voltage
vin in 0 dc 0 ac 1
vcm cm 0 {vcm}
ed d cm in 0 0.5
edb db cm in 0 -0.5

vsensed drain mid_d 0
vsensedb drain mid_db 0
vdrain drain 0 {vdrain}
hd out half vsensed 1k
hdb half 0 vsensedb -1k

* KLU breaks .noise, so the Sparse solver is used
.option sparse

.control
noise v(out) vin dec 40 1k 1t
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata inoise.txt inoise_spectrum
quit
.endc

.end
