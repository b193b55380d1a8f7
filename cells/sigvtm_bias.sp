* sigvtm bias: beta multiplier with start-up and power-down, NB and PB for the ring's starving devices

.subckt sigvtm_bias VDD VSS PD NB PB

* beta multiplier core
* Core devices stay well under 100 um2 because the gate load on NG and PG sets the wake-up time.
* At four times these areas the wake-up takes 420 ns at the slow corner, against 140 ns here.
* Mismatch is the price: at the slow corner the ring's mean PB current has a sigma of 1.9% here
* and 1.1% at four times the area.
* xn1: W/L 1.5 holds it in strong inversion at 62 uA, so I*R reaches 0.21 V with K = 4
xn1 ng ng VSS VSS sg13_lv_nmos w=1.75u l=3.5u m=3 as=0.595p ad=0.595p ps=4.18u pd=4.18u
* xn2: K = 4 against xn1, same unit
xn2 d2 ng src VSS sg13_lv_nmos w=1.75u l=3.5u m=12 as=0.595p ad=0.595p ps=4.18u pd=4.18u
* 3.4 kOhm: 62 uA a branch at typical, 0.21 V across it
xr src VSS VSS rppd w=2u l=26u b=0
* xs2: opens branch B in power-down, where xn2 alone would leak about 0.4 uA at 105 C.
* At 2 um its 0.15 V drop still leaves xn2 saturated at the slow corner.
xs2 pg pdb d2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* xp1, xp2: W/L 24 keeps PG above 0.45 V at 1.08 V and -20 C, so xn2 stays saturated
xp1 ng pg VDD VDD sg13_lv_pmos w=5u l=1.25u m=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xp2 pg pg VDD VDD sg13_lv_pmos w=5u l=1.25u m=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* NB reference, 62 uA
xp3 NB pg VDD VDD sg13_lv_pmos w=5u l=1.25u m=6 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* xnr: 1.5 times the ring's 4u/1u device at its current density
xnr NB NB VSS VSS sg13_lv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* PB reference, 103 uA
* xn3: 5 units against 3 in xn1, so PB slews the ring's 5 pF of pmos gates in time at the slow corner
xn3 d3 ng VSS VSS sg13_lv_nmos w=1.75u l=3.5u m=5 as=0.595p ad=0.595p ps=4.18u pd=4.18u
* xs3: opens the PB branch in power-down; 3 um keeps xn3 saturated with PB at 0.41 V
xs3 PB pdb d3 VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* xpr: about 2.5 times the ring's 8u/1u device, trimmed to 40 uA in that device at typical
xpr PB PB VDD VDD sg13_lv_pmos w=9.8u l=1u m=2 as=3.332p ad=3.332p ps=20.28u pd=20.28u

* decoupling against the ring's kickback
* 2 pF with the ring's 2.3 pF of gates holds a 10-device kick to about 7 mV on NB
xcn NB VSS cap_cmim w=36.5u l=36.5u
* 1 pF only: the ring's pmos gates already put 5 pF on PB, and more slows the wake-up
xcp VDD PB cap_cmim w=25.8u l=25.8u

* power-down
xip pdb PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xin pdb PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcg ng PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb NB PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp2 PB pdb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* xsu1 pushes NG up while PB is still high. Running, PB sits 0.2 to 0.3 V below NG, so it is off.
* 2 um brings NG to about 0.4 V within 10 ns after power-down falls.
xsu1 VDD PB su VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* xsu2: breaks the start-up path in power-down, when PB is at VDD and NG is clamped
xsu2 su pdb ng VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sigvtm_bias
