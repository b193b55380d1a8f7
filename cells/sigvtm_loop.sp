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

* NAND and NOR stacks list their inputs from the output down
.subckt loop_nand2 a b y vdd vss wn=0.4u wp=0.4u
Xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb n1 b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt loop_nand3 a b c y vdd vss wn=1.5u wp=0.8u
Xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc n2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt loop_nand4 a b c d y vdd vss wn=2u wp=0.8u
Xna y a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc n2 c n3 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnd n3 d vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt loop_nor2 a b y vdd vss wn=0.3u wp=0.8u
Xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt loop_nor3 a b c y vdd vss wn=0.4u wp=1.6u
Xna y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa y a p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb p1 b p2 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpc p2 c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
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

* y = !(a1 & a2 | b | c)
.subckt loop_aoi211 a1 a2 b c y vdd vss wn=0.3u wp=0.6u
Xna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb p2 b p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpc y c p2 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* y = !(a1 & a2 & a3 & a4 | b)
.subckt loop_aoi41 a1 a2 a3 a4 b y vdd vss wn=0.3u wp=0.45u
Xna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna2 n1 a2 n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna3 n2 a3 n3 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna4 n3 a4 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa3 p1 a3 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa4 p1 a4 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb y b p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* One path of the decode: selb = !(a & b & c & d), the stack ending on the shared footer f. In a hold
* or before RUN, f is high and the pmos on fb holds selb high.
.subckt loop_sel2 a b f fb selb sel vdd vss wn=1.5u wp=1.5u
Xna selb a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb n1 b f vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa selb a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb selb b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpf selb fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}
Xs selb sel vdd vss loop_inv wn=1u wp=2u
.ends

.subckt loop_sel3 a b c f fb selb sel vdd vss wn=1.5u wp=1.5u
Xna selb a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc n2 c f vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa selb a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb selb b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpc selb c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpf selb fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}
Xs selb sel vdd vss loop_inv wn=1u wp=2u
.ends

.subckt loop_sel4 a b c d f fb selb sel vdd vss wn=1.5u wp=1.5u
Xna selb a n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnc n2 c n3 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnd n3 d f vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa selb a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb selb b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpc selb c vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpd selb d vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpf selb fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as={0.6u*0.34u} ad={0.6u*0.34u} ps={2*(0.6u+0.34u)} pd={2*(0.6u+0.34u)}
Xs selb sel vdd vss loop_inv wn=1u wp=2u
.ends

* y = !(a1 & a2 | b1 & b2), an XOR or XNOR when both polarities come in
.subckt loop_aoi22 a1 a2 b1 b2 y vdd vss wn=0.3u wp=0.45u
Xna1 y a1 n1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xna2 n1 a2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb1 y b1 n2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xnb2 n2 b2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
Xpa1 p1 a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpa2 p1 a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb1 y b1 p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
Xpb2 y b2 p1 vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

* Flip-flop on the rising edge of ck, dynamic, for the clocks that run every cycle. While clr is
* high, ck must be held high; the master is then cleared and q is 0.
.subckt loop_dff d q qb ck ckb clr vdd vss
Xmn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xmp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xmi m mb vdd vss loop_inv wn=0.3u wp=0.45u
Xsn mb ck qb vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xsp mb ckb qb vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xsi qb q vdd vss loop_inv wn=0.3u wp=0.6u
Xc m clr vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
.ends

* Latch, dynamic, transparent while ck is low; clr high sets q to 0.
.subckt loop_latch d q qb ck ckb clr vdd vss
Xmn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xmp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xmi m qb vdd vss loop_inv wn=0.4u wp=0.8u
Xqi qb q vdd vss loop_inv wn=0.4u wp=0.8u
Xc m clr vss vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
.ends

* Static flip-flop on the rising edge of ck, for RCK, which can stop for many cycles when the rail
* collapses. RUN low clears it whatever the clock does.
.subckt loop_sff d q qb ck ckb run runb vdd vss
Xmn d ckb m vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xmp d ck m vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xmg m run mb vdd vss loop_nand2 wn=0.3u wp=0.3u
Xkn1 m ck k1 vss sg13_lv_nmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
Xkn2 k1 mb vss vss sg13_lv_nmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
Xkp1 m ckb k2 vdd sg13_lv_pmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
Xkp2 k2 mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
Xsn mb ck qb vss sg13_lv_nmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xsp mb ckb qb vdd sg13_lv_pmos w=0.3u l=0.13u as={0.3u*0.34u} ad={0.3u*0.34u} ps={2*(0.3u+0.34u)} pd={2*(0.3u+0.34u)}
Xsg qb runb q vdd vss loop_nor2 wn=0.3u wp=0.6u
Xln1 qb ckb l1 vss sg13_lv_nmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
Xln2 l1 q vss vss sg13_lv_nmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
Xlp1 qb ck l2 vdd sg13_lv_pmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
Xlp2 l2 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u as={0.15u*0.34u} ad={0.15u*0.34u} ps={2*(0.15u+0.34u)} pd={2*(0.15u+0.34u)}
.ends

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

* wake-up count
* The bias, the lock and VDIV take up to about 82 ns to settle (bias_startup, ss), and a ring started
* before that collects a phase error that takes some 60 cycles to work off near 0.96 V. RUN is held
* until 32 CLKG falling edges after the second rising one, so it rises on the 34th rising edge, about
* 129 ns after the first. The counter sits on its own header, off in PD, and is cleared by q2, which
* is low from PD until edge 2 and so holds the count while vw comes up.
Xhw1 hw pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pair, so it leaks little in PD
Xhw2 vw pd hw vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges vw within a CLKG half period
Xcw vss vw vss vss sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds vw through a count's ripple
Xenb q2 enb vw vss loop_inv wn=0.3u wp=0.6u

* A count is a rising edge of clkb. Once c5 is set, its d input closes the gate with clkb high, so ck0
* makes no further rising edge and the count stays at 32.
Xg0 clkb d5 ckb0 vw vss loop_nand2 wn=0.3u wp=0.3u
Xg1 ckb0 ck0 vw vss loop_inv wn=0.3u wp=0.6u

* ripple of toggle flops
* Each stage is clocked by the stage below with ckb leading ck by one inverter, as in loop_hold, and
* toggles from its own d, which is q through an inverter, so the toggle loop is four gates long.
Xc0 d0 q0 qb0 ck0 ckb0 q2 enb vw vss loop_sff
Xd0 q0 d0 vw vss loop_inv wn=0.15u wp=0.3u
Xc1 d1 q1c qb1 d0 q0 q2 enb vw vss loop_sff
Xd1 q1c d1 vw vss loop_inv wn=0.15u wp=0.3u
Xc2 d2 q2c qb2 d1 q1c q2 enb vw vss loop_sff
Xd2 q2c d2 vw vss loop_inv wn=0.15u wp=0.3u
Xc3 d3 q3c qb3 d2 q2c q2 enb vw vss loop_sff
Xd3 q3c d3 vw vss loop_inv wn=0.15u wp=0.3u
Xc4 d4 q4c qb4 d3 q3c q2 enb vw vss loop_sff
Xd4 q4c d4 vw vss loop_inv wn=0.15u wp=0.3u
Xc5 d5 done qb5 d4 q4c q2 enb vw vss loop_sff
Xd5 done d5 vw vss loop_inv wn=0.15u wp=0.3u

* last stage, retimed on CLKG
* done rises within about 0.6 ns of a CLKG falling edge, so m3 has it well before the next rise.
Xm3 m3 clkg done vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xm3c m3 pd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmb3 m3 mb3 vdd vss loop_inv wn=0.3u wp=0.3u
Xs3 s3 clkg mb3 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; s3 carries the RUN driver gates
Xs3c s3 pdb vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* s3 now waits some 130 ns after PD, so a keeper holds it at VDD until RUN. It is long, so the pass
* device pulls s3 well under the RUN driver's threshold against it.
Xs3k s3 run vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* run drivers, 150 fF each
Xrun s3 run vdd vss loop_invsp wn=1.5u wp=4u ; stacked pull-up, off in PD, about 9 nA at ff
Xrunb run runb vdd vss loop_invsn wn=3u wp=3u ; stacked pull-down, off in PD
.ends

* VDDC side: RCK edges counted between CLKD edges, and the hold flags
* CLKD is a threshold phase's complement. It rises about a threshold delay after CLK falls, so
* its rising edge lies between two in-range RCK windows and bounds the counting interval.
.subckt loop_hold rck clkd run runb lown highn hl hlb hh hhb ovr vdd vss

* clocks
Xrb rck rb vdd vss loop_inv wn=0.3u wp=0.6u
Xrd rb rd vdd vss loop_inv wn=0.6u wp=1.2u
Xcb clkd cb vdd vss loop_inv wn=0.15u wp=0.3u ; light on the threshold phase
Xck cb run bk vdd vss loop_nand2 wn=1u wp=1u ; high while RUNB, so the dynamic flops can clear
Xckb bk bkb vdd vss loop_inv wn=0.6u wp=1.2u
Xd1 bk d1 vdd vss loop_inv wn=0.3u wp=0.6u
Xd2 d1 d2 vdd vss loop_inv wn=0.3u wp=0.6u
Xd3 d2 d3 vdd vss loop_inv wn=0.4u wp=0.8u
Xd4 d3 dk vdd vss loop_inv wn=0.8u wp=1.6u ; a sharp edge, or the flops on dk see their own new outputs
Xdkb dk dkb vdd vss loop_inv wn=0.6u wp=1.2u

* edge counter on RCK, a two-bit Johnson count so that a sample taken during a change is one count
* or the next
Xj0 j1b j0 j0b rd rb run runb vdd vss loop_sff
Xj1 j0 j1 j1b rd rb run runb vdd vss loop_sff

* The count follows the counter while CLKD is low and is held from its rising edge (s). It has settled
* by then whenever RCK is in range, so it is decided a few gates later (dk) against the count before
* (p), which p then takes over on the same edge.
Xs0 j0 s0 s0b bk bkb runb vdd vss loop_latch
Xs1 j1 s1 s1b bk bkb runb vdd vss loop_latch
Xp0 s0 p0 p0b dk dkb runb vdd vss loop_dff
Xp1 s1 p1 p1b dk dkb runb vdd vss loop_dff

* e: no edge in the interval, one: exactly one edge
Xx0 s0 p0 s0b p0b x0 vdd vss loop_aoi22
Xx1 s1 p1 s1b p1b x1 vdd vss loop_aoi22
Xy0 s0 p1b s0b p1 y0 vdd vss loop_aoi22
Xy1 s1 p0 s1b p0b y1 vdd vss loop_aoi22
Xe x0 x1 e vdd vss loop_nor2
Xo y0 y1 one vdd vss loop_nor2

* A count is used only once an earlier sample has seen the ring's first RCK edge after RUN (started).
* CLKD comes from the threshold chain and can start later than the ring, so the first count may span
* several intervals.
Xst startb s0b s1b startnext vdd vss loop_nand3 wn=0.3u wp=0.3u
Xstarted startnext started startb dk dkb runb vdd vss loop_dff

* next low hold: an empty interval, or held and not released
Xl1 e started l1 vdd vss loop_nand2
Xl2 one hlow lown l2 vdd vss loop_nand3 wn=0.3u wp=0.3u
Xl3 l1 l2 lownext vdd vss loop_nand2
Xhlow lownext hlow hlowb dk dkb runb vdd vss loop_dff

* next high hold: two or more edges, or held and not released
Xh1 hhigh highn h1 vdd vss loop_nand2
Xh2 one h1 e startb highnext vdd vss loop_aoi211
Xhhigh highnext hhigh hhighb dk dkb runb vdd vss loop_dff

* hold flags at the decode
* A low hold is applied as soon as it is decided, because switching to the earliest phase cannot
* cut an edge short. Its release and the high hold wait for the next RCK edge, so that they change
* the selection in the same window as the word does.
Xhlr hlow hlr hlrb rd rb run runb vdd vss loop_sff
Xhhr hhigh hhr hhrb rd rb run runb vdd vss loop_sff
Xhlb hlow hlr hlb vdd vss loop_nor2 wn=0.4u wp=1.2u
Xhl hlb hl vdd vss loop_inv wn=0.6u wp=1.2u
Xhhb hhr hlb hhb vdd vss loop_nand2 wn=0.6u wp=0.6u
Xhh hhb hh vdd vss loop_inv wn=1.2u wp=2.4u ; OVRHI, 20 fF
Xovr hlb hhrb ovr vdd vss loop_nand2 wn=0.8u wp=0.8u ; 20 fF
.ends

* leading-ones decode: SEL_k = W1 & ... & Wk & !W(k+1), path 0 in a low hold, 24 in a high hold,
* 12 until RUN
.subckt loop_dec w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24
+ wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15 wb16 wb17 wb18 wb19 wb20 wb21 wb22 wb23 wb24
+ hl hlb hh hhb run runb lown highn
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24
+ vdd vss

* enable footer
Xf run hlb hhb f vdd vss loop_nand3 wn=4u wp=2u ; sinks the edges of 22 paths
Xfb f fb vdd vss loop_inv wn=1.5u wp=3u ; 22 pull-ups and three enables

* groups of four: a = first two, b = first three, t = all four, each inverted
Xa0 w2 w1 a0 vdd vss loop_nand2 wn=0.5u wp=0.4u
Xb0 w3 w2 w1 b0 vdd vss loop_nand3 wn=0.6u wp=0.4u
Xt0 w4 w3 w2 w1 t0 vdd vss loop_nand4 wn=2.5u wp=2u ; eight gates, about 25 fF
Xa1 w6 w5 a1 vdd vss loop_nand2 wn=0.5u wp=0.4u
Xb1 w7 w6 w5 b1 vdd vss loop_nand3 wn=0.6u wp=0.4u
Xt1 w8 w7 w6 w5 t1 vdd vss loop_nand4 wn=2.5u wp=2u
Xa2 w10 w9 a2 vdd vss loop_nand2 wn=0.5u wp=0.4u
Xb2 w11 w10 w9 b2 vdd vss loop_nand3 wn=0.6u wp=0.4u
Xt2 w12 w11 w10 w9 t2 vdd vss loop_nand4 wn=2.5u wp=2u
Xa3 w14 w13 a3 vdd vss loop_nand2 wn=0.5u wp=0.4u
Xb3 w15 w14 w13 b3 vdd vss loop_nand3 wn=0.6u wp=0.4u
Xt3 w16 w15 w14 w13 t3 vdd vss loop_nand4 wn=2.5u wp=2u
Xa4 w18 w17 a4 vdd vss loop_nand2 wn=0.5u wp=0.4u
Xb4 w19 w18 w17 b4 vdd vss loop_nand3 wn=0.6u wp=0.4u
Xt4 w20 w19 w18 w17 t4 vdd vss loop_nand4 wn=2.5u wp=2u
Xa5 w22 w21 a5 vdd vss loop_nand2 wn=0.5u wp=0.4u
Xb5 w23 w22 w21 b5 vdd vss loop_nand3 wn=0.6u wp=0.4u

* prefixes p_k = W1 & ... & Wk and u_k = W13 & ... & Wk
Xp2 a0 p2 vdd vss loop_inv wn=0.4u wp=0.8u
Xp3 b0 p3 vdd vss loop_inv wn=0.4u wp=0.8u
Xp4 t0 p4 vdd vss loop_inv wn=0.4u wp=0.8u
Xp5 wb5 t0 p5 vdd vss loop_nor2 wn=0.6u wp=1.2u
Xp6 a1 t0 p6 vdd vss loop_nor2 wn=0.6u wp=1.2u
Xp7 b1 t0 p7 vdd vss loop_nor2 wn=0.6u wp=1.2u
Xp8 t1 t0 p8 vdd vss loop_nor2 wn=0.6u wp=1.2u
Xp9 wb9 t1 t0 p9 vdd vss loop_nor3 wn=0.6u wp=1.8u
Xp10 a2 t1 t0 p10 vdd vss loop_nor3 wn=0.6u wp=1.8u
Xp11 b2 t1 t0 p11 vdd vss loop_nor3 wn=0.6u wp=1.8u
Xp12 t2 t1 t0 p12n vdd vss loop_nor3 wn=0.6u wp=1.8u
Xp12i p12n p12m vdd vss loop_inv wn=0.8u wp=1.6u
Xp12o p12m p12 vdd vss loop_inv wn=3u wp=6u ; 13 gates, 70 fF
Xu14 a3 u14 vdd vss loop_inv wn=0.4u wp=0.8u
Xu15 b3 u15 vdd vss loop_inv wn=0.4u wp=0.8u
Xu16 t3 u16 vdd vss loop_inv wn=0.4u wp=0.8u
Xu17 wb17 t3 u17 vdd vss loop_nor2 wn=0.6u wp=1.2u
Xu18 a4 t3 u18 vdd vss loop_nor2 wn=0.6u wp=1.2u
Xu19 b4 t3 u19 vdd vss loop_nor2 wn=0.6u wp=1.2u
Xu20 t4 t3 u20 vdd vss loop_nor2 wn=0.6u wp=1.2u
Xu21 wb21 t4 t3 u21 vdd vss loop_nor3 wn=0.6u wp=1.8u
Xu22 a5 t4 t3 u22 vdd vss loop_nor3 wn=0.6u wp=1.8u
Xu23 b5 t4 t3 u23 vdd vss loop_nor3 wn=0.6u wp=1.8u

* paths
* Each path takes Wk and W(k+1) directly and the prefix below k, so a step of one code is two gates
* deep and only a jump or a bubble waits for the prefix.
Xs0 wb1 fb hl selb0 vdd vss loop_aoi21 wn=1.5u wp=1.5u
Xi0 selb0 sel0 vdd vss loop_inv wn=1u wp=2u
Xs1 w1 wb2 f fb selb1 sel1 vdd vss loop_sel2
Xs2 w2 wb3 w1 f fb selb2 sel2 vdd vss loop_sel3
Xs3 w3 wb4 p2 f fb selb3 sel3 vdd vss loop_sel3
Xs4 w4 wb5 p3 f fb selb4 sel4 vdd vss loop_sel3
Xs5 w5 wb6 p4 f fb selb5 sel5 vdd vss loop_sel3
Xs6 w6 wb7 p5 f fb selb6 sel6 vdd vss loop_sel3
Xs7 w7 wb8 p6 f fb selb7 sel7 vdd vss loop_sel3
Xs8 w8 wb9 p7 f fb selb8 sel8 vdd vss loop_sel3
Xs9 w9 wb10 p8 f fb selb9 sel9 vdd vss loop_sel3
Xs10 w10 wb11 p9 f fb selb10 sel10 vdd vss loop_sel3
Xs11 w11 wb12 p10 f fb selb11 sel11 vdd vss loop_sel3
Xs12 w12 wb13 p11 fb runb selb12 vdd vss loop_aoi41 wn=2u wp=3u
Xi12 selb12 sel12 vdd vss loop_inv wn=1u wp=2u
Xs13 w13 wb14 p12 f fb selb13 sel13 vdd vss loop_sel3
Xs14 w14 wb15 w13 p12 f fb selb14 sel14 vdd vss loop_sel4 wn=2u
Xs15 w15 wb16 u14 p12 f fb selb15 sel15 vdd vss loop_sel4 wn=2u
Xs16 w16 wb17 u15 p12 f fb selb16 sel16 vdd vss loop_sel4 wn=2u
Xs17 w17 wb18 u16 p12 f fb selb17 sel17 vdd vss loop_sel4 wn=2u
Xs18 w18 wb19 u17 p12 f fb selb18 sel18 vdd vss loop_sel4 wn=2u
Xs19 w19 wb20 u18 p12 f fb selb19 sel19 vdd vss loop_sel4 wn=2u
Xs20 w20 wb21 u19 p12 f fb selb20 sel20 vdd vss loop_sel4 wn=2u
Xs21 w21 wb22 u20 p12 f fb selb21 sel21 vdd vss loop_sel4 wn=2u
Xs22 w22 wb23 u21 p12 f fb selb22 sel22 vdd vss loop_sel4 wn=2u
Xs23 w23 wb24 u22 p12 f fb selb23 sel23 vdd vss loop_sel4 wn=2u
Xs24 w24 u23 p12 fb hh selb24 vdd vss loop_aoi41 wn=2u wp=3u
Xi24 selb24 sel24 vdd vss loop_inv wn=1u wp=2u

* release checks
* A low hold is released by a thermometer code of 1 or 2, a high hold by 22 or 23. Only an RCK edge
* inside the threshold span gives these words. The end codes also come from an RCK far outside it, and
* W24 low and W1 high reject the inverted words that an RCK after the thresholds fall gives.
Xlow w1 b0 wb24 lown vdd vss loop_nand3 wn=0.3u wp=0.3u
Xtop u23 w24 top vdd vss loop_nand2 wn=0.3u wp=0.3u
Xhigh p12 u22 top highn vdd vss loop_nand3 wn=0.3u wp=0.3u
.ends

.subckt sigvtm_loop VDD VDDC VSS CLK PD CLKG RUN RUNB RCK CLKD
+ W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24
+ WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 WB16 WB17 WB18 WB19 WB20 WB21 WB22 WB23 WB24
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23 SELB24
+ OVR OVRHI
Xwake CLK PD CLKG RUN RUNB VDD VSS loop_wake
Xhold RCK CLKD RUN RUNB lown highn hl hlb OVRHI hhb OVR VDDC VSS loop_hold
Xdec W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 W16 W17 W18 W19 W20 W21 W22 W23 W24
+ WB1 WB2 WB3 WB4 WB5 WB6 WB7 WB8 WB9 WB10 WB11 WB12 WB13 WB14 WB15 WB16 WB17 WB18 WB19 WB20 WB21 WB22 WB23 WB24
+ hl hlb OVRHI hhb RUN RUNB lown highn
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24
+ SELB0 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6 SELB7 SELB8 SELB9 SELB10 SELB11 SELB12 SELB13 SELB14 SELB15 SELB16 SELB17 SELB18 SELB19 SELB20 SELB21 SELB22 SELB23 SELB24
+ VDDC VSS loop_dec
.ends sigvtm_loop
