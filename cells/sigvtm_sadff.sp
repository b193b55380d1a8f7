* sigvtm_sadff: sense-amplifier flip-flop, the time comparator

.subckt sigvtm_sadff D DB CLK Q QB VDD VSS

* StrongARM latch, precharged while CLK is low
xtail tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; evaluation current, minimum length so it is off in precharge
xin_d mid_d D tail VSS sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 0.2u lowers Vt, so the pair conducts at the D/DB crossing at ss; 1u keeps kickback near 0.1 V
xin_db mid_db DB tail VSS sg13_lv_nmos w=1u l=0.2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xin_d
xlatn_d out_d out_db mid_d VSS sg13_lv_nmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; 0.2u for the lower Vt, since the metastable point leaves little overdrive at ss
xlatn_db out_db out_d mid_db VSS sg13_lv_nmos w=1.5u l=0.2u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xlatn_d
xlatp_d out_d out_db VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; restores the losing side, small to keep the outputs light
xlatp_db out_db out_d VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; as xlatp_d
xpre_d out_d CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; precharge done 1 ns after CLK falls at ss, light on the clock
xpre_db out_db CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xpre_d

* The mid nodes are equalized in precharge, else the last decision moves the next threshold by about 9 ps.
xequal mid_d CLK mid_db VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; leaves about 1 ps of memory

* D and DB swing fully through the aperture, so the input that wins early is off by the time the
* latch regenerates. The bridge gives that side a path to the other input and keeps near-balanced
* decisions under 1 ns at ss.
xbridge mid_d VDD mid_db VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half the pair, wider trades gain for faster near-balanced decisions

* NAND SR latch
xset_q Q out_d VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 15 fF and an inverter up in about 0.12 ns at ss
xhold_q Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; only holds Q high in precharge
xfeed_q Q QB stack_q VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; late input on top, for the second edge
xgate_q stack_q out_d VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; held on when Q falls, small to keep out_d light
xset_qb QB out_db VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; as xset_q
xhold_qb QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; as xhold_q
xfeed_qb QB Q stack_qb VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u ; as xfeed_q
xgate_qb stack_qb out_db VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xgate_q

.ends sigvtm_sadff
