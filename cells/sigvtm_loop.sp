* sigvtm loop logic: clock gate, wake-up synchroniser, overrange hold and path decode

* small gates, minimum length, sizes set per instance
.subckt loop_inv a y vdd vss wn=0.3u wp=0.6u
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* inverter with a two-device stack on the side that is off in power-down
.subckt loop_invsn a y vdd vss wn=1u wp=1u
Xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb n1 a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt loop_invsp a y vdd vss wn=1u wp=1u
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb p1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt loop_nand2 a b y vdd vss wn=0.4u wp=0.4u
Xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt loop_nor2 a b y vdd vss wn=0.3u wp=0.8u
Xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = !(a1 & a2 | b)
.subckt loop_aoi21 a1 a2 b y vdd vss wn=0.3u wp=0.45u
Xna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = !((a1 | a2) & b)
.subckt loop_oai21 a1 a2 b y vdd vss wn=0.3u wp=0.45u
Xna1 n1 a1 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa1 y a1 p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = !(a1 & a2 & a3 | b)
.subckt loop_aoi31 a1 a2 a3 b y vdd vss wn=0.3u wp=0.45u
Xna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna2 n1 a2 n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna3 n2 a3 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa3 p1 a3 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = s ? d1 : d0
.subckt loop_mux s sb d1 d0 y vdd vss w=0.3u
Xn1 y s d1 vss sg13_lv_nmos w={w} l=0.13u as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
Xp1 y sb d1 vdd sg13_lv_pmos w={w} l=0.13u as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
Xn0 y sb d0 vss sg13_lv_nmos w={w} l=0.13u as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
Xp0 y s d0 vdd sg13_lv_pmos w={w} l=0.13u as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)}
.ends

* Flip-flop on the rising edge of RCK, q = d and qb its complement. The storage nodes are dynamic
* (qb while RCK is low, the master while it is high) and hold well over 50 ns at ff, 105 C.
* The slave nmos takes RCK itself, two gates ahead of the master closing, which saves that
* time on the way to SEL. d must then hold for about 50 ps after the edge at ff, which the
* hold logic behind it does.
.subckt loop_dff d q qb ck ckb rck vdd vss wn=0.3u wp=0.45u wt=0.3u wmn=0.3u wmp=0.45u
Xmn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmi m mb vdd vss loop_inv wn={wmn} wp={wmp}
Xsn mb rck qb vss sg13_lv_nmos w={wt} l=0.13u as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
Xsp mb ckb qb vdd sg13_lv_pmos w={wt} l=0.13u as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
Xsi qb q vdd vss loop_inv wn={wn} wp={wp}
.ends

* same, master cleared to 0 while clr is high (ck is held high then)
.subckt loop_dffr d q qb ck ckb rck clr vdd vss wn=0.3u wp=0.45u wt=0.3u wmn=0.3u wmp=0.45u
Xmn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmi m mb vdd vss loop_inv wn={wmn} wp={wmp}
Xsn mb rck qb vss sg13_lv_nmos w={wt} l=0.13u as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
Xsp mb ckb qb vdd sg13_lv_pmos w={wt} l=0.13u as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
Xsi qb q vdd vss loop_inv wn={wn} wp={wp}
Xc m clr vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* same, master set to 1 while setb is low
.subckt loop_dffs d q qb ck ckb rck setb vdd vss wn=0.3u wp=0.45u wt=0.3u wmn=0.3u wmp=0.45u
Xmn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmi m mb vdd vss loop_inv wn={wmn} wp={wmp}
Xsn mb rck qb vss sg13_lv_nmos w={wt} l=0.13u as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
Xsp mb ckb qb vdd sg13_lv_pmos w={wt} l=0.13u as={wt*0.34u} ad={wt*0.34u} ps={2*(wt+0.34u)} pd={2*(wt+0.34u)}
Xsi qb q vdd vss loop_inv wn={wn} wp={wp}
Xc m setb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends

* VDD side: clock gate, synchroniser, RUN and RUNB drivers
.subckt loop_wake clk pd clkg run runb vdd vss
Xpdb pd pdb vdd vss loop_inv wn=0.3u wp=0.15u ; pull-up off in PD, so minimum

* clock gate
* CLK drives the upper device of the stack. With CLK at the bottom the stack node is
* pumped below ground every cycle in power-down and draws about 10 nA from VDD at ff.
Xga clkb clk gn vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xgb gn pdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xgc clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; CLK pin about 1 fF
Xgd clkb pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xgg clkb clkg vdd vss loop_invsp wn=0.8u wp=2u ; about 20 fF, stacked pull-up off in PD

* synchroniser
* Every node changes only once after PD falls, so each pass device carries just that edge.
* The masters are pmos and close on CLKG high, the slaves are nmos and open on it.
* CLKG is high only while PD is low, so the first stage needs only the slave half.
Xs1 s1 clkg pd vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xs1c s1 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; clears only hold nodes in PD
Xq1 s1 q1 vdd vss loop_inv wn=0.15u wp=0.15u ; all synchroniser inverters minimum, one off device each in PD

Xm2 m2 clkg q1 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xm2c m2 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmb2 m2 mb2 vdd vss loop_inv wn=0.15u wp=0.3u
Xs2 s2 clkg mb2 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xs2c s2 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xq2 s2 q2 vdd vss loop_inv wn=0.15u wp=0.15u

Xm3 m3 clkg q2 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xm3c m3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmb3 m3 mb3 vdd vss loop_inv wn=0.3u wp=0.3u
Xs3 s3 clkg mb3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; s3 carries the RUN driver gates
Xs3c s3 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* run drivers, 150 fF each
Xrun s3 run vdd vss loop_invsp wn=1.5u wp=4u ; stacked pull-up, off in PD, about 9 nA at ff
Xrunb run runb vdd vss loop_invsn wn=3u wp=3u ; stacked pull-down, off in PD
.ends

* VDDC side: hold flags on the rising edge of RCK
.subckt loop_hold rck run runb w1 wb1 w24 wb24 hh hhb hl hlb vdd vss

* flop clock, forced high while RUNB so that the masters can be cleared without a fight
Xckb rck runb ckb vdd vss loop_nor2 wn=1.2u wp=2.4u ; eight TG gates and the ck inverter, about 10 fF
Xck ckb ck vdd vss loop_inv wn=0.8u wp=1.6u

* previous end bits
* P24 needs no clear: with P1 = 1 and both flags clear the first edge does not depend on it.
Xp1 w1 p1 p1b ck ckb rck run vdd vss loop_dffs
Xp24 w24 p24 p24b ck ckb rck vdd vss loop_dff

* next HH
Xhh1 wb24 p1 p24 hhb hh1 vdd vss loop_aoi31 wn=0.15u wp=0.2u ; next-state gates minimum, they have most of a cycle
Xhha p24b hhb p1b hha vdd vss loop_oai21
Xhh0 w24 wb24 hha hh hh0 vdd vss loop_mux w=0.15u
Xhhn w1 wb1 hh1 hh0 hhn vdd vss loop_mux w=0.15u

* next HL
Xhl1 wb24 p1b p24b hlb hl1 vdd vss loop_aoi31 wn=0.15u wp=0.2u
Xhla p24 hlb p1 hla vdd vss loop_aoi21
Xhl0 w24 wb24 hla hl hl0 vdd vss loop_mux w=0.15u
Xhln w1 wb1 hl1 hl0 hln vdd vss loop_mux w=0.15u

* flags
Xhh hhn hh hhb ck ckb rck runb vdd vss loop_dffr wn=1.2u wp=2.4u wt=2u wmn=2u wmp=3u ; OVRHI, 20 fF, and the decode
Xhl hln hl hlb ck ckb rck runb vdd vss loop_dffr wn=1.2u wp=2.4u wt=2u wmn=2u wmp=3u ; slave drives the f gate, about 20 fF
.ends

* one middle path: sel = !f & w & !wnext
.subckt loop_path w wbn fb f sel selb vdd vss wn=1.5u wp=2u
Xa selb w x vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xb x wbn f vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xc selb w vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; W and WB pins about 4.5 fF
Xd selb wbn vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xe selb fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; finishes the deselect that f starts through the nmos
Xs selb sel vdd vss loop_inv wn=1u wp=2.4u ; sized for the SEL/SELB skew
.ends

* path decode, OVR and the shared enable
.subckt loop_dec w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24
+ wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 wb16 wb17 wb18 wb19 wb20 wb21 wb22 wb23 wb24
+ hh hhb hl hlb run runb
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24
+ ovr vdd vss

* overrange, and the path enable
* The middle paths' pull-downs end on f instead of a footer, so the shared node is driven
* high in a hold and a W edge there cannot pull a SELB down by charge sharing.
Xovr hhb hlb ovr vdd vss loop_nand2 wn=0.8u wp=0.8u ; 20 fF
Xfn1 f hhb fn1 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; f carries the path edges and the release, 22 branches on it
Xfn2 fn1 hlb fn2 vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xfn3 fn2 run vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xfp1 f hhb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; f is about 70 fF
Xfp2 f hlb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xfp3 f run vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; RUN edge is not timed, but f must be up within a few hundred ps
Xfb f fb vdd vss loop_inv wn=2.5u wp=5u ; 22 path pull-ups and three enables

* path 0: HL | fb & !W1
Xa0 selb0 hl vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xb0 selb0 wb1 n0 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xc0 n0 fb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xd0 p0 hl vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; HL is static here, so its pull-up is wide
Xe0 selb0 wb1 p0 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xf0 selb0 fb p0 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xi0 selb0 sel0 vdd vss loop_inv wn=1u wp=2.4u

* middle paths
Xp1 w1 wb2 fb f sel1 selb1 vdd vss loop_path wn=1.2u wp=1.5u ; W1 also feeds the hold logic
Xp2 w2 wb3 fb f sel2 selb2 vdd vss loop_path
Xp3 w3 wb4 fb f sel3 selb3 vdd vss loop_path
Xp4 w4 wb5 fb f sel4 selb4 vdd vss loop_path
Xp5 w5 wb6 fb f sel5 selb5 vdd vss loop_path
Xp6 w6 wb7 fb f sel6 selb6 vdd vss loop_path
Xp7 w7 wb8 fb f sel7 selb7 vdd vss loop_path
Xp8 w8 wb9 fb f sel8 selb8 vdd vss loop_path
Xp9 w9 wb10 fb f sel9 selb9 vdd vss loop_path
Xp10 w10 wb11 fb f sel10 selb10 vdd vss loop_path
Xp11 w11 wb12 fb f sel11 selb11 vdd vss loop_path
Xp13 w13 wb14 fb f sel13 selb13 vdd vss loop_path
Xp14 w14 wb15 fb f sel14 selb14 vdd vss loop_path
Xp15 w15 wb16 fb f sel15 selb15 vdd vss loop_path
Xp16 w16 wb17 fb f sel16 selb16 vdd vss loop_path
Xp17 w17 wb18 fb f sel17 selb17 vdd vss loop_path
Xp18 w18 wb19 fb f sel18 selb18 vdd vss loop_path
Xp19 w19 wb20 fb f sel19 selb19 vdd vss loop_path
Xp20 w20 wb21 fb f sel20 selb20 vdd vss loop_path
Xp21 w21 wb22 fb f sel21 selb21 vdd vss loop_path
Xp22 w22 wb23 fb f sel22 selb22 vdd vss loop_path
Xp23 w23 wb24 fb f sel23 selb23 vdd vss loop_path wn=1.1u wp=1.4u ; WB24 also feeds the hold logic

* The end paths and path 12 have a branch to VSS and so keep their own enable device,
* because a branch to f would short f to VSS in a hold.

* path 12: also selected while RUNB
Xa12 selb12 runb vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xb12 selb12 w12 n12 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xc12 n12 wb13 m12 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xd12 m12 fb vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xe12 p12 runb vdd vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xf12 selb12 w12 p12 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xg12 selb12 wb13 p12 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xh12 selb12 fb p12 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xi12 selb12 sel12 vdd vss loop_inv wn=1u wp=2.4u

* path 24: HH | fb & W24
Xa24 selb24 hh vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xb24 selb24 w24 n24 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xc24 n24 fb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xd24 p24 hh vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xe24 selb24 w24 p24 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xf24 selb24 fb p24 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xi24 selb24 sel24 vdd vss loop_inv wn=1u wp=2.4u
.ends

.subckt sigvtm_loop VDD VDDC VSS CLK PD CLKG RUN RUNB RCK
+ W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24
+ WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 WB16 WB17 WB18 WB19 WB20 WB21 WB22 WB23 WB24
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23 SELB24
+ OVR OVRHI
Xwake CLK PD CLKG RUN RUNB VDD VSS loop_wake
Xhold RCK RUN RUNB W1 WB1 W24 WB24 OVRHI hhb hl hlb VDDC VSS loop_hold
Xdec W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24
+ WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 WB16 WB17 WB18 WB19 WB20 WB21 WB22 WB23 WB24
+ OVRHI hhb hl hlb RUN RUNB
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23 SELB24
+ OVR VDDC VSS loop_dec
.ends sigvtm_loop
