* loads and drivers around sigvtm_loop in its testbenches

* one mux path: TG nmos gate on sel, pmos gate on selb, 10 fF of wire each
.subckt loop_path_load sel selb vdd vss
Xn vss sel vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp vdd selb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cs sel vss 10f
Csb selb vss 10f
.ends

* threshold chain input on CLKG
.subckt loop_clkg_load clkg vdd vss
Xn y clkg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp y clkg vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cy y vss 2f
Cw clkg vss 10f
.ends

* comparator output: SR-latch output stage, inverting, with 5 fF of wire
.subckt loop_w_drive in w vdd vss
Xn w in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xp w in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw w vss 5f
.ends

* flag driver for the decode bench: two inverters give the flag and its complement
.subckt loop_flag_drive in x xb vdd vss
Xa in xb vdd vss loop_inv wn=0.6u wp=1.2u
Xb xb x vdd vss loop_inv wn=0.6u wp=1.2u
.ends
