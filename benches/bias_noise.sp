sigvtm bias noise in the ring's stage current, 1 kHz to 1 MHz

vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd nb pb sigvtm_bias

* the ring's 70 starving gates on each output, one of each measured
xringn dringn nb 0 0 sg13_lv_nmos w=4u l=1u m=69 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vringn dringn 0 0.6
xmeasn dmeasn nb 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmeasn dmeasn 0 0.6
xringp dringp pb vdd vdd sg13_lv_pmos w=8u l=1u m=69 as=2.72p ad=2.72p ps=16.68u pd=16.68u
vringp vdd dringp 0.6
xmeasp dmeasp pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vmeasp vdd dmeasp 0.6

* Twins of the measured devices, gates on ideal sources at the same bias, give the devices' own noise.
xtwinn dtwinn gtwinn 0 0 sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vtwinn dtwinn 0 0.6
vgtwinn gtwinn 0 0.48
xtwinp dtwinp gtwinp vdd vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vtwinp vdd dtwinp 0.6
vgtwinp gtwinp 0 0.5

* Unit AC currents into the drain sources make each drain current's gain exactly 1.
iacmeasn dmeasn 0 dc 0 ac 1
iactwinn dtwinn 0 dc 0 ac 1
iacmeasp dmeasp 0 dc 0 ac 1
iactwinp dtwinp 0 dc 0 ac 1
houtmeasn outmeasn 0 vmeasn 1
houttwinn outtwinn 0 vtwinn 1
houtmeasp outmeasp 0 vmeasp 1
houttwinp outtwinp 0 vtwinp 1

.control
op
let vnb = v(nb)
let vpb = v(pb)
let in = -i(vmeasn)
let ip = -i(vmeasp)
set in = "$&in"
set ip = "$&ip"
alter vgtwinn dc = vnb
alter vgtwinp dc = vpb

noise v(outmeasn) iacmeasn dec 20 1k 1meg
set totn = "$&onoise_total"
noise v(outtwinn) iactwinn dec 20 1k 1meg
set ownn = "$&onoise_total"
noise v(outmeasp) iacmeasp dec 20 1k 1meg
set totp = "$&onoise_total"
noise v(outtwinp) iactwinp dec 20 1k 1meg
set ownp = "$&onoise_total"

* noise due to the bias alone, in percent of each device's current
let noise_nb_pct = 100 * sqrt($totn^2 - $ownn^2) / $in
let noise_pb_pct = 100 * sqrt($totp^2 - $ownp^2) / $ip
print noise_nb_pct noise_pb_pct
.endc

.end
