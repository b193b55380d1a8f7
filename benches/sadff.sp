* sigvtm_sadff block testbench, transient
.include corner.inc
.include sigvtm_sadff.sp
.include stimulus.inc

xdut dpin db clk q qb vdd vss sigvtm_sadff
vss vss 0 0

* static offset in series with D, zero but for the sensitivity runs
voffset dpin d {input_offset}

* The drivers have their own supply so that i(vdd) is the block's current alone.
* They follow the block supply during the power-up ramp.
edriver vdriver 0 vdd 0 1

* Bench devices carry no mismatch, so that a seeded run varies the block alone.

* clock chain
xclk1n clk1 clkin vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u mm_ok=0
xclk1p clk1 clkin vdriver vdriver sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
xclk2n clkout clk1 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
xclk2p clkout clk1 vdriver vdriver sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0
vclkpin clkout clk 0

* minimum inverters on D and DB, with a little wire
xdatan d datain vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u mm_ok=0
xdatap d datain vdriver vdriver sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
xdatabn db databin vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u mm_ok=0
xdatabp db databin vdriver vdriver sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
cwired d vss 2f
cwiredb db vss 2f

* output loads: 15 fF and one inverter each
cloadq q vss 15f
cloadqb qb vss 15f
xloadqn nq q vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
xloadqp nq q vdriver vdriver sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0
xloadqbn nqb qb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u mm_ok=0
xloadqbp nqb qb vdriver vdriver sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u mm_ok=0

.option method=gear reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk) v(d) v(db) v(q) v(qb) v(xdut.out_d) v(xdut.out_db) i(vdd) i(vclkpin)
quit
.endc

.end
