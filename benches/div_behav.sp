* Behavioural program divider

.subckt shevrin_div_behav avdd avss clk rst_n n0 n1 n2 n3 out delay=120p edge=40p
* delay: clk rising through half the supply to out crossing half the supply
* edge: 0 to 100% ramp of out

* read the inputs as fractions of the supply
Bclk clk_level 0 V = v(clk,avss)/v(avdd,avss)
Brst rst_level 0 V = v(rst_n,avss)/v(avdd,avss)
Bn0 n0_level 0 V = v(n0,avss)/v(avdd,avss)
Bn1 n1_level 0 V = v(n1,avss)/v(avdd,avss)
Bn2 n2_level 0 V = v(n2,avss)/v(avdd,avss)
Bn3 n3_level 0 V = v(n3,avss)/v(avdd,avss)
Ain [clk_level rst_level n0_level n1_level n2_level n3_level] [c r m0 m1 m2 m3] level_in
.model level_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* increment the count s
Ainc1 [s1 s0] inc1 xor1
Acarry1 [s1 s0] carry1 and1
Ainc2 [s2 carry1] inc2 xor1
Acarry2 [s2 carry1] carry2 and1
Ainc3 [s3 carry2] inc3 xor1

* terminal count when s + 1 equals N
Aeq0 [sb0 m0] eq0 xnor1
Aeq1 [inc1 m1] eq1 xnor1
Aeq2 [inc2 m2] eq2 xnor1
Aeq3 [inc3 m3] eq3 xnor1
Aterminal [eq0 eq1 eq2 eq3] terminal and1

* half count when s + 1 equals N/2, rounded down
Ahalf0 [sb0 m1] half0 xnor1
Ahalf1 [inc1 m2] half1 xnor1
Ahalf2 [inc2 m3] half2 xnor1
Ahalf3 inc3 half3 inv1
Ahalf [half0 half1 half2 half3] half and1

* next count, held at 0 in reset so that the first output edge comes N clocks after release
Anot_terminal terminal not_terminal inv1
Akeep [r not_terminal] keep and1
Anext0 [keep sb0] next0 and1
Anext1 [keep inc1] next1 and1
Anext2 [keep inc2] next2 and1
Anext3 [keep inc3] next3 and1
As0 next0 c NULL NULL s0 sb0 count_flop
As1 next1 c NULL NULL s1 sb1 count_flop
As2 next2 c NULL NULL s2 sb2 count_flop
As3 next3 c NULL NULL s3 sb3 count_flop

* output high from the terminal count until the half count
Anot_half half not_half inv1
Ahold [o not_half] hold and1
Aset [terminal hold] set or1
Anext_out [r set] next_out and1
Aout next_out c NULL NULL o NULL out_flop

* drive out between the rails
Aout_dac [o] [out_level] level_out
.model level_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
Bout out_drive 0 V = v(avss) + v(avdd,avss)*v(out_level)
Rout out_drive out 300

.model xor1 d_xor(rise_delay=1p fall_delay=1p)
.model xnor1 d_xnor(rise_delay=1p fall_delay=1p)
.model and1 d_and(rise_delay=1p fall_delay=1p)
.model or1 d_or(rise_delay=1p fall_delay=1p)
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
.model count_flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p)
.model out_flop d_dff(clk_delay=1p rise_delay={delay - edge/2 - 2p} fall_delay={delay - edge/2 - 2p})

* clock input of the first flop, and its wire
Xw_clk clk avss cparasitic c=3f
Xw_rst rst_n avss cparasitic c=2f
Xw_n0 n0 avss cparasitic c=2f
Xw_n1 n1 avss cparasitic c=2f
Xw_n2 n2 avss cparasitic c=2f
Xw_n3 n3 avss cparasitic c=2f
.ends
