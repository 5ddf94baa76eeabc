* Behavioural TDC

.subckt shevrin_tdc_behav avdd avss ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ step=40p ref_delay=60p clk_to_q=150p edge=40p
* step: delay of one inverter of the line
* ref_delay: ref crossing half the supply to the samplers' clock edge, the TDC's own driver
* clk_to_q: samplers' clock edge to q crossing half the supply
* edge: 0 to 100% ramp of q

* read ref and div as fractions of the supply
Bref ref_level 0 V = v(ref,avss)/v(avdd,avss)
Bdiv div_level 0 V = v(div,avss)/v(avdd,avss)
Ain [ref_level div_level] [r d] level_in
.model level_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* sampling clock
Aclock r sample driver
.model driver d_buffer(rise_delay={ref_delay} fall_delay={ref_delay})

* inverter line, tap k behind k + 1 inverters
Aline0 d t0 stage
Aline1 t0 t1 stage
Aline2 t1 t2 stage
Aline3 t2 t3 stage
Aline4 t3 t4 stage
Aline5 t4 t5 stage
Aline6 t5 t6 stage
Aline7 t6 t7 stage
Aline8 t7 t8 stage
Aline9 t8 t9 stage
Aline10 t9 t10 stage
Aline11 t10 t11 stage
.model stage d_inverter(rise_delay={step} fall_delay={step})

* non-inverting samplers
As0 t0 sample NULL NULL s0 NULL sampler
As1 t1 sample NULL NULL s1 NULL sampler
As2 t2 sample NULL NULL s2 NULL sampler
As3 t3 sample NULL NULL s3 NULL sampler
As4 t4 sample NULL NULL s4 NULL sampler
As5 t5 sample NULL NULL s5 NULL sampler
As6 t6 sample NULL NULL s6 NULL sampler
As7 t7 sample NULL NULL s7 NULL sampler
As8 t8 sample NULL NULL s8 NULL sampler
As9 t9 sample NULL NULL s9 NULL sampler
As10 t10 sample NULL NULL s10 NULL sampler
As11 t11 sample NULL NULL s11 NULL sampler
.model sampler d_dff(clk_delay=1p rise_delay={clk_to_q - edge/2 - 1p} fall_delay={clk_to_q - edge/2 - 1p})

* drive q between the rails
Aout [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11]
+ [l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11] level_out
.model level_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={edge} t_fall={edge})
Bq0 d0 0 V = v(avss) + v(avdd,avss)*v(l0)
Bq1 d1 0 V = v(avss) + v(avdd,avss)*v(l1)
Bq2 d2 0 V = v(avss) + v(avdd,avss)*v(l2)
Bq3 d3 0 V = v(avss) + v(avdd,avss)*v(l3)
Bq4 d4 0 V = v(avss) + v(avdd,avss)*v(l4)
Bq5 d5 0 V = v(avss) + v(avdd,avss)*v(l5)
Bq6 d6 0 V = v(avss) + v(avdd,avss)*v(l6)
Bq7 d7 0 V = v(avss) + v(avdd,avss)*v(l7)
Bq8 d8 0 V = v(avss) + v(avdd,avss)*v(l8)
Bq9 d9 0 V = v(avss) + v(avdd,avss)*v(l9)
Bq10 d10 0 V = v(avss) + v(avdd,avss)*v(l10)
Bq11 d11 0 V = v(avss) + v(avdd,avss)*v(l11)
Rq0 d0 q0 300
Rq1 d1 q1 300
Rq2 d2 q2 300
Rq3 d3 q3 300
Rq4 d4 q4 300
Rq5 d5 q5 300
Rq6 d6 q6 300
Rq7 d7 q7 300
Rq8 d8 q8 300
Rq9 d9 q9 300
Rq10 d10 q10 300
Rq11 d11 q11 300

* input loads of the ref driver and the first inverter
Xw_ref ref avss cparasitic c=3f
Xw_div div avss cparasitic c=3f
.ends
