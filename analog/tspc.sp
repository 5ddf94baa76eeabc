* TSPC flip-flops

* Positive-edge true single-phase flop with a static output inverter, so q
* follows d and is driven in both clock phases.
.subckt shevrin_tspc vdd vss clk d q
* input stage, transparent while clk is low
Xp1 x1 d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xp2 a clk x1 vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn1 a d vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
* precharge stage
Xp3 b clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn2 b a x2 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn3 x2 clk vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
* evaluate stage, qb floats while clk is low
Xp4 qb b vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
Xn4 qb clk x3 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn5 x3 b vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
* output inverter
Xp5 q qb vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
Xn6 q qb vss vss sg13_lv_nmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
.ends

* Reset variant, q low while rst_n is low
.subckt shevrin_tspc_r vdd vss clk d rst_n q
Xp1 x1 d vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xp2 a clk x1 vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn1 a d vss vss sg13_lv_nmos w=0.42u l=0.13u ad=0.143p as=0.143p pd=1.52u ps=1.52u
Xp3 b clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn2 b a x2 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn3 x2 clk vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
* reset pulls qb high and opens its pull-down
Xp4 qb b vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
Xpr qb rst_n vdd vdd sg13_lv_pmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn4 qb clk x3 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xn5 x3 b x4 vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xnr x4 rst_n vss vss sg13_lv_nmos w=0.84u l=0.13u ad=0.286p as=0.286p pd=2.36u ps=2.36u
Xp5 q qb vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
Xn6 q qb vss vss sg13_lv_nmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
.ends
