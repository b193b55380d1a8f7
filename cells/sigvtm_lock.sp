* sigvtm_lock: period lock, a replica line of ring stages held at one CLK period

* small gates, minimum length
.subckt lock_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt lock_nand2 a b y vdd vss wn=0.4u wp=0.4u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt lock_nor2 a b y vdd vss wn=0.3u wp=0.8u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt lock_nand3 a b c y vdd vss wn=0.5u wp=0.4u
xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* static edge-triggered flip-flop with clear (clrb low), the six-gate form
.subckt lock_dff d ck clrb q qb vdd vss
x1 n4 n2 n1 vdd vss lock_nand2
x2 n1 ck clrb n2 vdd vss lock_nand3
x3 n2 ck n4 n3 vdd vss lock_nand3
x4 n3 d clrb n4 vdd vss lock_nand3
x5 n2 qb q vdd vss lock_nand2
x6 q n3 clrb qb vdd vss lock_nand3
.ends

.subckt sigvtm_lock VDDC VSS PD CLKG VCTL

xpd PD pdb VDDC VSS lock_inv wn=0.15u wp=0.3u

* clock in, one small gate on CLKG
xc1 CLKG ckb VDDC VSS lock_inv wn=0.3u wp=0.6u
xc2 ckb ck VDDC VSS lock_inv wn=0.8u wp=1.6u

* start
* The chain is held clear until the range servo has brought VCTL up to its preset, so the first
* replica edge comes out within 1.4T and no old edge is left in the line. The replica is launched on
* the second CLKG edge after that, and arm follows one period later: the PFD's reference side ignores
* the edge that launched the replica's first edge and pairs each replica edge with the next CLKG edge.
xw1 VDDC ckb clrw w1 wb1 VDDC VSS lock_dff
xw2 w1 ckb clrw w2 wb2 VDDC VSS lock_dff
xarm w2 ckb clrw arm armb VDDC VSS lock_dff
xlor sy ron nlow VDDC VSS lock_nor2
xlori nlow slow VDDC VSS lock_inv
xlow armb slow lowb VDDC VSS lock_nand2
xcw pdb slipb2 lowb clrwb VDDC VSS lock_nand3
xcwi clrwb clrw VDDC VSS lock_inv

* slip restart
* A reference edge that finds UP still set means the replica is more than 2T late, and the PFD would
* pair it with the wrong CLKG edge. UP still set half a period after the reference edge, with the
* current at the top of its range, means the PFD has paired a replica edge with the CLKG edge that
* launched it. Either clears the start sequence, and UP is held on until the replica is launched again.
xsl up ck pdb slip slipb VDDC VSS lock_dff
xupt up sxb uptb VDDC VSS lock_nand2
xupi uptb upt VDDC VSS lock_inv
xsl2 upt ckb pdb slip2 slip2b VDDC VSS lock_dff
xslb slipb slip2b slipo VDDC VSS lock_nand2
xslc slipo slipb2 VDDC VSS lock_inv
xrr w2 PD relb VDDC VSS lock_nor2
xrl1 slipb2 restb restart VDDC VSS lock_nand2
xrl2 relb restart restb VDDC VSS lock_nand2

* replica launch and the matching reference gate
xgr ck w2 ckrb VDDC VSS lock_nand2 wn=0.6u wp=0.6u
xgi ckrb ckr VDDC VSS lock_inv wn=0.6u wp=1.2u
xhr ck w2 refb VDDC VSS lock_nand2 wn=0.6u wp=0.6u
xhi refb ref VDDC VSS lock_inv wn=0.6u wp=1.2u

* replica, starved from VCTL through a 1 ns filter
* The PFD's pulses fall on the CLKG edge that launches the next replica edge. Unfiltered, the pump's
* switching steps on VCTL reached the first stages while that edge passed them, and at ff the lock
* went into a two-cycle oscillation of 0.5% of T around its point.
xrf VCTL vrep VSS rppd w=4u l=7.7u b=0
xr1 ckr r1 vrep VDDC VDDC VSS sigvtm_stage
xr2 r1 r2 vrep VDDC VDDC VSS sigvtm_stage
xr3 r2 r3 vrep VDDC VDDC VSS sigvtm_stage
xr4 r3 r4 vrep VDDC VDDC VSS sigvtm_stage
xr5 r4 r5 vrep VDDC VDDC VSS sigvtm_stage
xr6 r5 r6 vrep VDDC VDDC VSS sigvtm_stage
xr7 r6 r7 vrep VDDC VDDC VSS sigvtm_stage
xr8 r7 r8 vrep VDDC VDDC VSS sigvtm_stage
xr9 r8 r9 vrep VDDC VDDC VSS sigvtm_stage
xr10 r9 r10 vrep VDDC VDDC VSS sigvtm_stage
xr11 r10 r11 vrep VDDC VDDC VSS sigvtm_stage
xr12 r11 r12 vrep VDDC VDDC VSS sigvtm_stage
xr13 r12 r13 vrep VDDC VDDC VSS sigvtm_stage
xr14 r13 r14 vrep VDDC VDDC VSS sigvtm_stage
xr15 r14 r15 vrep VDDC VDDC VSS sigvtm_stage
xr16 r15 r16 vrep VDDC VDDC VSS sigvtm_stage
xr17 r16 r17 vrep VDDC VDDC VSS sigvtm_stage
xr18 r17 r18 vrep VDDC VDDC VSS sigvtm_stage
xr19 r18 r19 vrep VDDC VDDC VSS sigvtm_stage
xr20 r19 r20 vrep VDDC VDDC VSS sigvtm_stage
xr21 r20 r21 vrep VDDC VDDC VSS sigvtm_stage
xr22 r21 r22 vrep VDDC VDDC VSS sigvtm_stage
xr23 r22 r23 vrep VDDC VDDC VSS sigvtm_stage
xr24 r23 r24 vrep VDDC VDDC VSS sigvtm_stage
xr25 r24 r25 vrep VDDC VDDC VSS sigvtm_stage
xr26 r25 r26 vrep VDDC VDDC VSS sigvtm_stage
xr27 r26 r27 vrep VDDC VDDC VSS sigvtm_stage
xr28 r27 r28 vrep VDDC VDDC VSS sigvtm_stage
xr29 r28 r29 vrep VDDC VDDC VSS sigvtm_stage
xr30 r29 r30 vrep VDDC VDDC VSS sigvtm_stage
xr31 r30 r31 vrep VDDC VDDC VSS sigvtm_stage
xr32 r31 r32 vrep VDDC VDDC VSS sigvtm_stage
xr33 r32 r33 vrep VDDC VDDC VSS sigvtm_stage
xr34 r33 r34 vrep VDDC VDDC VSS sigvtm_stage
xr35 r34 r35 vrep VDDC VDDC VSS sigvtm_stage
xr36 r35 r36 vrep VDDC VDDC VSS sigvtm_stage

* half a tap buffer on every stage, the tap chains' load spread evenly
* With the buffers on every other stage, as in the tap chains, the starved falls and the fast rises
* of a rising edge land on different loads from those of a falling edge, and the replica's low pulse
* shrank by 90 ps a pair until it vanished at the end of the line.
xl1p t1 r1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl1n t1 r1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl2p t2 r2 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl2n t2 r2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl3p t3 r3 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl3n t3 r3 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl4p t4 r4 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl4n t4 r4 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl5p t5 r5 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl5n t5 r5 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl6p t6 r6 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl6n t6 r6 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl7p t7 r7 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl7n t7 r7 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl8p t8 r8 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl8n t8 r8 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl9p t9 r9 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl9n t9 r9 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl10p t10 r10 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl10n t10 r10 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl11p t11 r11 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl11n t11 r11 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl12p t12 r12 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl12n t12 r12 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl13p t13 r13 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl13n t13 r13 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl14p t14 r14 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl14n t14 r14 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl15p t15 r15 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl15n t15 r15 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl16p t16 r16 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl16n t16 r16 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl17p t17 r17 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl17n t17 r17 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl18p t18 r18 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl18n t18 r18 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl19p t19 r19 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl19n t19 r19 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl20p t20 r20 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl20n t20 r20 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl21p t21 r21 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl21n t21 r21 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl22p t22 r22 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl22n t22 r22 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl23p t23 r23 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl23n t23 r23 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl24p t24 r24 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl24n t24 r24 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl25p t25 r25 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl25n t25 r25 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl26p t26 r26 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl26n t26 r26 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl27p t27 r27 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl27n t27 r27 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl28p t28 r28 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl28n t28 r28 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl29p t29 r29 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl29n t29 r29 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl30p t30 r30 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl30n t30 r30 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl31p t31 r31 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl31n t31 r31 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl32p t32 r32 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl32n t32 r32 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl33p t33 r33 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl33n t33 r33 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl34p t34 r34 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl34n t34 r34 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl35p t35 r35 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl35n t35 r35 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xl36p t36 r36 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xl36n t36 r36 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* power-down clamps, each node at its level for a low input
xk1 r1 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk2 r2 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk3 r3 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk4 r4 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk5 r5 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk6 r6 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk7 r7 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk8 r8 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk9 r9 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk10 r10 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk11 r11 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk12 r12 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk13 r13 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk14 r14 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk15 r15 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk16 r16 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk17 r17 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk18 r18 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk19 r19 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk20 r20 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk21 r21 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk22 r22 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk23 r23 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk24 r24 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk25 r25 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk26 r26 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk27 r27 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk28 r28 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk29 r29 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk30 r30 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk31 r31 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk32 r32 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk33 r33 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk34 r34 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk35 r35 pdb VDDC VDDC sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xk36 r36 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* PFD
xbr1 ref refi VDDC VSS lock_inv
xbr2 refi refc VDDC VSS lock_inv
xbf1 r36 fbi VDDC VSS lock_inv
xbf2 fbi fbc VDDC VSS lock_inv
xup VDDC refc clrup up upb VDDC VSS lock_dff
xdn VDDC fbc clrdn dn dnb VDDC VSS lock_dff
xrs up dn rst VDDC VSS lock_nand2
xru rst arm clrupb VDDC VSS lock_nand2
xrui clrupb clrup VDDC VSS lock_inv
xrn rst w2 clrdnb VDDC VSS lock_nand2
xrni clrdnb clrdn VDDC VSS lock_inv

* charge pump, five times the stage current each way
* Both sources follow VCTL, so the charge a cycle scales with the stage current, and 0.4 to 0.6 of the
* error is corrected a cycle at every corner although the lock current moves 1.6 times.
* Past an end of the range the servo's flag blocks the pump towards it, because the pump, which grows
* with the current, would overrun the servo.
xpug up restart upn VDDC VSS lock_nor2 wn=0.3u wp=0.8u
xpuw upn want VDDC VSS lock_inv
xhok sxb okhi VDDC VSS lock_inv
xpuq want okhi upg VDDC VSS lock_nand2 wn=0.6u wp=0.6u
xdnq dn syb dnq VDDC VSS lock_nand2
xdni dnq dng VDDC VSS lock_inv wn=0.6u wp=1.2u
xpbc pbl VCTL VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpbl pbl pbl VDDC VDDC sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpu pu pbl VDDC VDDC sg13_lv_pmos w=40u l=0.3u ng=5 ad=4.08p as=4.08p pd=29.04u ps=29.04u
xpus VCTL upg pu VDDC sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnds VCTL dng nd VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xnd nd VCTL VSS VSS sg13_lv_nmos w=40u l=1u ng=5 ad=4.08p as=4.08p pd=29.04u ps=29.04u

* loop capacitor, with the replica's and the ring's starver gates
xcv VCTL VSS cap_cmim w=36u l=36u

* range reference, I = Vgs(xm1)/R
* A threshold-referenced current rises at the slow corner and falls at the fast one, as the lock
* current does: about 12.0, 10.6 and 8.4 uA at ss, tt and ff against lock currents of 1.44, 1 and
* 0.90 times typical.
xrr1 rg VSS VSS rppd w=0.5u l=60u b=0
xm1 rd1 rg VSS VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2 rd2 rd1 rg VSS sg13_lv_nmos w=20u l=1u ng=4 ad=1.7p as=1.7p pd=11.36u ps=11.36u
xma rd2 rd2 VDDC VDDC sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmb rd1 rd2 VDDC VDDC sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* reference start-up
* ron is pulled low by a copy of xm1, which conducts only once current flows in the resistor, so the
* start-up device pulls rd2 only while the reference is off, whatever state the logic came up in.
xron ron rg VSS VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrof ron VSS VDDC VDDC sg13_lv_pmos w=0.3u l=5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xronb ron ronb VDDC VSS lock_inv
xst ronb PD stb VDDC VSS lock_nor2
xsu rd2 stb VSS VSS sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* range servo
* Each end compares a 2 um wide starver on VCTL with a copy of the reference and, past the end, pulls
* VCTL back and blocks the pump towards it. The ends hold the replica between 0.73T and 1.28T at
* typical. Until arm the slow end is raised by half, which presets VCTL from VSS to about the lock
* current of each corner. The sense devices are 2 um wide because narrower ones did not follow the
* 8 um starvers over the corners.
xlr sy rd2 VDDC VDDC sg13_lv_pmos w=4.9u l=0.5u ad=1.67p as=1.67p pd=10.48u ps=10.48u
xlp sy arm lpre VDDC sg13_lv_pmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xlb lpre rd2 VDDC VDDC sg13_lv_pmos w=2.4u l=0.5u ad=0.82p as=0.82p pd=5.48u ps=5.48u
xls sy VCTL VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xly sy syb VDDC VSS lock_inv wn=0.3u wp=0.6u
xlu VCTL syb VDDC VDDC sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhr1 sx rd2 VDDC VDDC sg13_lv_pmos w=12.2u l=0.5u ng=2 ad=2.07p as=2.07p pd=13.56u ps=13.56u
xhs sx VCTL VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xhx sx sxb VDDC VSS lock_inv wn=0.3u wp=0.6u
xhd VCTL sxb VSS VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* power-down: VCTL at VSS, which draws nothing and stops every starver
xclv VCTL PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends sigvtm_lock
