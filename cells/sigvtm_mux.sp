* sigvtm_mux: one-hot transmission-gate mux of the feedback phases, and the RING driver

.subckt sigvtm_mux A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 A24
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23 SELB24
+ RING VDD VSS
xg0 A0 SEL0 SELB0 M VDD VSS sigvtm_tgate
xg1 A1 SEL1 SELB1 M VDD VSS sigvtm_tgate
xg2 A2 SEL2 SELB2 M VDD VSS sigvtm_tgate
xg3 A3 SEL3 SELB3 M VDD VSS sigvtm_tgate
xg4 A4 SEL4 SELB4 M VDD VSS sigvtm_tgate
xg5 A5 SEL5 SELB5 M VDD VSS sigvtm_tgate
xg6 A6 SEL6 SELB6 M VDD VSS sigvtm_tgate
xg7 A7 SEL7 SELB7 M VDD VSS sigvtm_tgate
xg8 A8 SEL8 SELB8 M VDD VSS sigvtm_tgate
xg9 A9 SEL9 SELB9 M VDD VSS sigvtm_tgate
xg10 A10 SEL10 SELB10 M VDD VSS sigvtm_tgate
xg11 A11 SEL11 SELB11 M VDD VSS sigvtm_tgate
xg12 A12 SEL12 SELB12 M VDD VSS sigvtm_tgate
xg13 A13 SEL13 SELB13 M VDD VSS sigvtm_tgate
xg14 A14 SEL14 SELB14 M VDD VSS sigvtm_tgate
xg15 A15 SEL15 SELB15 M VDD VSS sigvtm_tgate
xg16 A16 SEL16 SELB16 M VDD VSS sigvtm_tgate
xg17 A17 SEL17 SELB17 M VDD VSS sigvtm_tgate
xg18 A18 SEL18 SELB18 M VDD VSS sigvtm_tgate
xg19 A19 SEL19 SELB19 M VDD VSS sigvtm_tgate
xg20 A20 SEL20 SELB20 M VDD VSS sigvtm_tgate
xg21 A21 SEL21 SELB21 M VDD VSS sigvtm_tgate
xg22 A22 SEL22 SELB22 M VDD VSS sigvtm_tgate
xg23 A23 SEL23 SELB23 M VDD VSS sigvtm_tgate
xg24 A24 SEL24 SELB24 M VDD VSS sigvtm_tgate

* RING driver, sized for S1, the threshold chain and the wire
xnm RING M VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpm RING M VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends sigvtm_mux

.subckt sigvtm_tgate A S SB M VDD VSS
xn A S M VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp A SB M VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends sigvtm_tgate
