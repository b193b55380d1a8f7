* sigvtm_mux: one-hot mux of the feedback phases onto RING, a transmission gate per path and a tri-state per group

* Each phase reaches RING through one gate onto its group node and one tri-state, which is the RING
* driver, so every path sees the same two stages and only five drains on each node. A deselected group
* node is held high, the level every phase has while the selection changes, so a change of group cannot
* glitch RING and a new group starts from the level its phase already has.
.subckt sigvtm_mux A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 A24
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23 SELB24
+ RING VDD VSS

* path gates
xg0 A0 SEL0 SELB0 G0 VDD VSS sigvtm_tgate
xg1 A1 SEL1 SELB1 G0 VDD VSS sigvtm_tgate
xg2 A2 SEL2 SELB2 G0 VDD VSS sigvtm_tgate
xg3 A3 SEL3 SELB3 G0 VDD VSS sigvtm_tgate
xg4 A4 SEL4 SELB4 G0 VDD VSS sigvtm_tgate
xg5 A5 SEL5 SELB5 G1 VDD VSS sigvtm_tgate
xg6 A6 SEL6 SELB6 G1 VDD VSS sigvtm_tgate
xg7 A7 SEL7 SELB7 G1 VDD VSS sigvtm_tgate
xg8 A8 SEL8 SELB8 G1 VDD VSS sigvtm_tgate
xg9 A9 SEL9 SELB9 G1 VDD VSS sigvtm_tgate
xg10 A10 SEL10 SELB10 G2 VDD VSS sigvtm_tgate
xg11 A11 SEL11 SELB11 G2 VDD VSS sigvtm_tgate
xg12 A12 SEL12 SELB12 G2 VDD VSS sigvtm_tgate
xg13 A13 SEL13 SELB13 G2 VDD VSS sigvtm_tgate
xg14 A14 SEL14 SELB14 G2 VDD VSS sigvtm_tgate
xg15 A15 SEL15 SELB15 G3 VDD VSS sigvtm_tgate
xg16 A16 SEL16 SELB16 G3 VDD VSS sigvtm_tgate
xg17 A17 SEL17 SELB17 G3 VDD VSS sigvtm_tgate
xg18 A18 SEL18 SELB18 G3 VDD VSS sigvtm_tgate
xg19 A19 SEL19 SELB19 G3 VDD VSS sigvtm_tgate
xg20 A20 SEL20 SELB20 G4 VDD VSS sigvtm_tgate
xg21 A21 SEL21 SELB21 G4 VDD VSS sigvtm_tgate
xg22 A22 SEL22 SELB22 G4 VDD VSS sigvtm_tgate
xg23 A23 SEL23 SELB23 G4 VDD VSS sigvtm_tgate
xg24 A24 SEL24 SELB24 G4 VDD VSS sigvtm_tgate

* group enables, EN = OR of the group's selects
xe0 SELB0 SELB1 SELB2 SELB3 SELB4 EN0 VDD VSS mux_nand5
xe1 SELB5 SELB6 SELB7 SELB8 SELB9 EN1 VDD VSS mux_nand5
xe2 SELB10 SELB11 SELB12 SELB13 SELB14 EN2 VDD VSS mux_nand5
xe3 SELB15 SELB16 SELB17 SELB18 SELB19 EN3 VDD VSS mux_nand5
xe4 SELB20 SELB21 SELB22 SELB23 SELB24 EN4 VDD VSS mux_nand5
xeb0 EN0 ENB0 VDD VSS mux_inv
xeb1 EN1 ENB1 VDD VSS mux_inv
xeb2 EN2 ENB2 VDD VSS mux_inv
xeb3 EN3 ENB3 VDD VSS mux_inv
xeb4 EN4 ENB4 VDD VSS mux_inv

* deselected group nodes held high
* Minimum-sized, since the node is already high whenever the group is switched off.
xh0 G0 EN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xh1 G1 EN1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xh2 G2 EN2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xh3 G3 EN3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xh4 G4 EN4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* RING drivers, one a group
xd0 G0 EN0 ENB0 RING VDD VSS mux_tristate
xd1 G1 EN1 ENB1 RING VDD VSS mux_tristate
xd2 G2 EN2 ENB2 RING VDD VSS mux_tristate
xd3 G3 EN3 ENB3 RING VDD VSS mux_tristate
xd4 G4 EN4 ENB4 RING VDD VSS mux_tristate
.ends sigvtm_mux

.subckt sigvtm_tgate A S SB M VDD VSS
xn A S M VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp A SB M VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends sigvtm_tgate

* Data devices at the rails and enables at the output, so a phase moving in a deselected group does
* not reach RING through the stack node. Wider devices gained nothing, because RING carries five of
* these drains and the group node the gates.
.subckt mux_tristate A EN ENB Y VDD VSS
xna na A VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xne Y EN na VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpa pa A VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpe Y ENB pa VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends mux_tristate

* enables switch only with the selection, so small
.subckt mux_nand5 A B C D E Y VDD VSS
xna Y A n1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb n1 B n2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnc n2 C n3 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnd n3 D n4 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xne n4 E VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpa Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpb Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpc Y C VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpd Y D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpe Y E VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends mux_nand5

.subckt mux_inv A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends mux_inv
