* sigvtm: the macro's top level, with estimated wire loads on the long nets

.subckt sigvtm VDD VSS VRAIL CLK PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 OVR OVRHI

* power, rail and bias; the bias sits on VDDC so that PB is referred to the pmos starvers' own supply
xpg VDD VDDC PD VSS sigvtm_pgate
xbias VDDC VSS PD VCTL NB PB sigvtm_bias
xlock VDDC VSS PD CLKG VCTL sigvtm_lock
xdiv VRAIL VDIV PD VDD VSS sigvtm_div

* ring, feedback interpolators and mux
xring RING RUN VDIV NB PB B0 B2 B4 B6 B8 B10 RCK VDDC VSS sigvtm_ring
xfbank B0 B2 B4 B6 B8 B10 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 A24 NB PB VDDC VSS sigvtm_fbank
xmux A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23 A24 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23 SELB24 RING VDDC VSS sigvtm_mux

* thresholds from the gated clock
xtbank CLKG D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 DB16 DB17 DB18 DB19 DB20 DB21 DB22 DB23 DB24 NB PB VDDC VSS sigvtm_tbank

* Comparator n flags that CLK's edge reached threshold n before RCK. The code counts the thresholds not
* yet reached, so the word W is taken from the comparators in reverse order and W_k = QB of comparator 25-k.
xcmp1 D1 DB1 RCK WB24 Q23 VDDC VSS sigvtm_sadff
xcmp2 D2 DB2 RCK WB23 Q22 VDDC VSS sigvtm_sadff
xcmp3 D3 DB3 RCK WB22 Q21 VDDC VSS sigvtm_sadff
xcmp4 D4 DB4 RCK WB21 Q20 VDDC VSS sigvtm_sadff
xcmp5 D5 DB5 RCK WB20 Q19 VDDC VSS sigvtm_sadff
xcmp6 D6 DB6 RCK WB19 Q18 VDDC VSS sigvtm_sadff
xcmp7 D7 DB7 RCK WB18 Q17 VDDC VSS sigvtm_sadff
xcmp8 D8 DB8 RCK WB17 Q16 VDDC VSS sigvtm_sadff
xcmp9 D9 DB9 RCK WB16 Q15 VDDC VSS sigvtm_sadff
xcmp10 D10 DB10 RCK WB15 Q14 VDDC VSS sigvtm_sadff
xcmp11 D11 DB11 RCK WB14 Q13 VDDC VSS sigvtm_sadff
xcmp12 D12 DB12 RCK WB13 Q12 VDDC VSS sigvtm_sadff
xcmp13 D13 DB13 RCK WB12 Q11 VDDC VSS sigvtm_sadff
xcmp14 D14 DB14 RCK WB11 Q10 VDDC VSS sigvtm_sadff
xcmp15 D15 DB15 RCK WB10 Q9 VDDC VSS sigvtm_sadff
xcmp16 D16 DB16 RCK WB9 Q8 VDDC VSS sigvtm_sadff
xcmp17 D17 DB17 RCK WB8 Q7 VDDC VSS sigvtm_sadff
xcmp18 D18 DB18 RCK WB7 Q6 VDDC VSS sigvtm_sadff
xcmp19 D19 DB19 RCK WB6 Q5 VDDC VSS sigvtm_sadff
xcmp20 D20 DB20 RCK WB5 Q4 VDDC VSS sigvtm_sadff
xcmp21 D21 DB21 RCK WB4 Q3 VDDC VSS sigvtm_sadff
xcmp22 D22 DB22 RCK WB3 Q2 VDDC VSS sigvtm_sadff
xcmp23 D23 DB23 RCK WB2 Q1 VDDC VSS sigvtm_sadff
xcmp24 D24 DB24 RCK WB1 Q0 VDDC VSS sigvtm_sadff

* loop logic
xloop VDD VDDC VSS CLK PD CLKG RUN RUNB RCK DB12 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 WB16 WB17 WB18 WB19 WB20 WB21 WB22 WB23 WB24 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23 SELB24 OVR OVRHI sigvtm_loop

* estimated wire loads
cw_ring RING VSS 10f
cw_rck RCK VSS 30f
cw_clkg CLKG VSS 10f
cw_nb NB VSS 50f
cw_pb PB VSS 50f
cw_vdiv VDIV VSS 20f
cw_run RUN VSS 20f
cw_a0 A0 VSS 5f
cw_a1 A1 VSS 5f
cw_a2 A2 VSS 5f
cw_a3 A3 VSS 5f
cw_a4 A4 VSS 5f
cw_a5 A5 VSS 5f
cw_a6 A6 VSS 5f
cw_a7 A7 VSS 5f
cw_a8 A8 VSS 5f
cw_a9 A9 VSS 5f
cw_a10 A10 VSS 5f
cw_a11 A11 VSS 5f
cw_a12 A12 VSS 5f
cw_a13 A13 VSS 5f
cw_a14 A14 VSS 5f
cw_a15 A15 VSS 5f
cw_a16 A16 VSS 5f
cw_a17 A17 VSS 5f
cw_a18 A18 VSS 5f
cw_a19 A19 VSS 5f
cw_a20 A20 VSS 5f
cw_a21 A21 VSS 5f
cw_a22 A22 VSS 5f
cw_a23 A23 VSS 5f
cw_a24 A24 VSS 5f
cw_s0 SEL0 VSS 10f
cw_s1 SEL1 VSS 10f
cw_s2 SEL2 VSS 10f
cw_s3 SEL3 VSS 10f
cw_s4 SEL4 VSS 10f
cw_s5 SEL5 VSS 10f
cw_s6 SEL6 VSS 10f
cw_s7 SEL7 VSS 10f
cw_s8 SEL8 VSS 10f
cw_s9 SEL9 VSS 10f
cw_s10 SEL10 VSS 10f
cw_s11 SEL11 VSS 10f
cw_s12 SEL12 VSS 10f
cw_s13 SEL13 VSS 10f
cw_s14 SEL14 VSS 10f
cw_s15 SEL15 VSS 10f
cw_s16 SEL16 VSS 10f
cw_s17 SEL17 VSS 10f
cw_s18 SEL18 VSS 10f
cw_s19 SEL19 VSS 10f
cw_s20 SEL20 VSS 10f
cw_s21 SEL21 VSS 10f
cw_s22 SEL22 VSS 10f
cw_s23 SEL23 VSS 10f
cw_s24 SEL24 VSS 10f
cw_sb0 SELB0 VSS 10f
cw_sb1 SELB1 VSS 10f
cw_sb2 SELB2 VSS 10f
cw_sb3 SELB3 VSS 10f
cw_sb4 SELB4 VSS 10f
cw_sb5 SELB5 VSS 10f
cw_sb6 SELB6 VSS 10f
cw_sb7 SELB7 VSS 10f
cw_sb8 SELB8 VSS 10f
cw_sb9 SELB9 VSS 10f
cw_sb10 SELB10 VSS 10f
cw_sb11 SELB11 VSS 10f
cw_sb12 SELB12 VSS 10f
cw_sb13 SELB13 VSS 10f
cw_sb14 SELB14 VSS 10f
cw_sb15 SELB15 VSS 10f
cw_sb16 SELB16 VSS 10f
cw_sb17 SELB17 VSS 10f
cw_sb18 SELB18 VSS 10f
cw_sb19 SELB19 VSS 10f
cw_sb20 SELB20 VSS 10f
cw_sb21 SELB21 VSS 10f
cw_sb22 SELB22 VSS 10f
cw_sb23 SELB23 VSS 10f
cw_sb24 SELB24 VSS 10f
cw_d1 D1 VSS 3f
cw_d2 D2 VSS 3f
cw_d3 D3 VSS 3f
cw_d4 D4 VSS 3f
cw_d5 D5 VSS 3f
cw_d6 D6 VSS 3f
cw_d7 D7 VSS 3f
cw_d8 D8 VSS 3f
cw_d9 D9 VSS 3f
cw_d10 D10 VSS 3f
cw_d11 D11 VSS 3f
cw_d12 D12 VSS 3f
cw_d13 D13 VSS 3f
cw_d14 D14 VSS 3f
cw_d15 D15 VSS 3f
cw_d16 D16 VSS 3f
cw_d17 D17 VSS 3f
cw_d18 D18 VSS 3f
cw_d19 D19 VSS 3f
cw_d20 D20 VSS 3f
cw_d21 D21 VSS 3f
cw_d22 D22 VSS 3f
cw_d23 D23 VSS 3f
cw_d24 D24 VSS 3f
cw_db1 DB1 VSS 3f
cw_db2 DB2 VSS 3f
cw_db3 DB3 VSS 3f
cw_db4 DB4 VSS 3f
cw_db5 DB5 VSS 3f
cw_db6 DB6 VSS 3f
cw_db7 DB7 VSS 3f
cw_db8 DB8 VSS 3f
cw_db9 DB9 VSS 3f
cw_db10 DB10 VSS 3f
cw_db11 DB11 VSS 3f
cw_db12 DB12 VSS 3f
cw_db13 DB13 VSS 3f
cw_db14 DB14 VSS 3f
cw_db15 DB15 VSS 3f
cw_db16 DB16 VSS 3f
cw_db17 DB17 VSS 3f
cw_db18 DB18 VSS 3f
cw_db19 DB19 VSS 3f
cw_db20 DB20 VSS 3f
cw_db21 DB21 VSS 3f
cw_db22 DB22 VSS 3f
cw_db23 DB23 VSS 3f
cw_db24 DB24 VSS 3f
cw_q0 Q0 VSS 10f
cw_q1 Q1 VSS 10f
cw_q2 Q2 VSS 10f
cw_q3 Q3 VSS 10f
cw_q4 Q4 VSS 10f
cw_q5 Q5 VSS 10f
cw_q6 Q6 VSS 10f
cw_q7 Q7 VSS 10f
cw_q8 Q8 VSS 10f
cw_q9 Q9 VSS 10f
cw_q10 Q10 VSS 10f
cw_q11 Q11 VSS 10f
cw_q12 Q12 VSS 10f
cw_q13 Q13 VSS 10f
cw_q14 Q14 VSS 10f
cw_q15 Q15 VSS 10f
cw_q16 Q16 VSS 10f
cw_q17 Q17 VSS 10f
cw_q18 Q18 VSS 10f
cw_q19 Q19 VSS 10f
cw_q20 Q20 VSS 10f
cw_q21 Q21 VSS 10f
cw_q22 Q22 VSS 10f
cw_q23 Q23 VSS 10f
.ends sigvtm
