* Co-simulated loop logic

* Inputs are read by an adc_bridge at half the supply and outputs leave through a
* dac_bridge; the kit cells on both sides are in the loop netlist. Run ngspice from
* the folder that holds shevrin_cosim.vvp.
.subckt shevrin_logic rst_n ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ bias_en dco_en settle crange0 crange1 band0 band1 band2 band3 band4 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_b0
+ fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 n0 n1 n2 n3 div_rst_n locked cal_done cal_fail

* bridge into the logic, most significant bit first
Ain [rst_n ref div q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [d_rst_n d_ref d_div d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* logic, with 200 ps from the clock edge to its outputs
Alogic [d_rst_n d_ref d_div d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_bias_en d_dco_en d_settle d_crange1 d_crange0 d_band4 d_band3 d_band2 d_band1 d_band0
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0 d_fine_b5 d_fine_b4
+ d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_n3 d_n2 d_n1 d_n0 d_div_rst_n d_locked d_cal_done
+ d_cal_fail] logic
.model logic d_cosim simulation="ivlng" sim_args=["shevrin_cosim.vvp"] delay=200p

* bridge out of the logic
Aout [d_bias_en d_dco_en d_settle d_crange1 d_crange0 d_band4 d_band3 d_band2 d_band1 d_band0
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0 d_fine_b5 d_fine_b4
+ d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_n3 d_n2 d_n1 d_n0 d_div_rst_n d_locked d_cal_done
+ d_cal_fail]
+ [bias_en dco_en settle crange1 crange0 band4 band3 band2 band1 band0 fine_t6 fine_t5 fine_t4
+ fine_t3 fine_t2 fine_t1 fine_t0 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0 n3 n2 n1 n0
+ div_rst_n locked cal_done cal_fail] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
.ends
