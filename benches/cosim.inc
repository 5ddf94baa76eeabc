* Co-simulated loop logic

* Every input is read by an adc_bridge at half the supply and every output leaves
* through a dac_bridge and a kit buffer. Run from the folder that holds shevrin_cosim.vvp.
.subckt shevrin_logic dvdd dvss ref rst_n div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ bias_en dco_en settle crange0 crange1 band0 band1 band2 band3 band4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 n0 n1 n2 n3 div_rst_n
+ locked cal_done cal_fail

* clock, divided clock and TDC outputs, each into one kit cell input
Xin_ref ref_cell ref dvdd dvss sg13g2_buf_1
Xin_div div_cell div dvdd dvss sg13g2_buf_1
Xin_q0 q0_cell q0 dvdd dvss sg13g2_buf_1
Xin_q1 q1_cell q1 dvdd dvss sg13g2_buf_1
Xin_q2 q2_cell q2 dvdd dvss sg13g2_buf_1
Xin_q3 q3_cell q3 dvdd dvss sg13g2_buf_1
Xin_q4 q4_cell q4 dvdd dvss sg13g2_buf_1
Xin_q5 q5_cell q5 dvdd dvss sg13g2_buf_1
Xin_q6 q6_cell q6 dvdd dvss sg13g2_buf_1
Xin_q7 q7_cell q7 dvdd dvss sg13g2_buf_1
Xin_q8 q8_cell q8 dvdd dvss sg13g2_buf_1
Xin_q9 q9_cell q9 dvdd dvss sg13g2_buf_1
Xin_q10 q10_cell q10 dvdd dvss sg13g2_buf_1
Xin_q11 q11_cell q11 dvdd dvss sg13g2_buf_1

* bridge into the logic, most significant bit first
Ain [rst_n ref_cell div_cell q11_cell q10_cell q9_cell q8_cell q7_cell q6_cell q5_cell q4_cell
+ q3_cell q2_cell q1_cell q0_cell]
+ [d_rst_n d_ref d_div d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* logic, with 200 ps from the clock edge to its outputs
Alogic [d_rst_n d_ref d_div d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [d_bias_en d_dco_en d_settle d_crange1 d_crange0 d_band4 d_band3 d_band2 d_band1 d_band0
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0
+ d_fine_b5 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_n3 d_n2 d_n1 d_n0
+ d_div_rst_n d_locked d_cal_done d_cal_fail] logic
.model logic d_cosim simulation="ivlng" sim_args=["shevrin_cosim.vvp"] delay=200p

* bridge out of the logic
Aout [d_bias_en d_dco_en d_settle d_crange1 d_crange0 d_band4 d_band3 d_band2 d_band1 d_band0
+ d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3 d_fine_t2 d_fine_t1 d_fine_t0
+ d_fine_b5 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_n3 d_n2 d_n1 d_n0
+ d_div_rst_n d_locked d_cal_done d_cal_fail]
+ [a_bias_en a_dco_en a_settle a_crange1 a_crange0 a_band4 a_band3 a_band2 a_band1 a_band0
+ a_fine_t6 a_fine_t5 a_fine_t4 a_fine_t3 a_fine_t2 a_fine_t1 a_fine_t0
+ a_fine_b5 a_fine_b4 a_fine_b3 a_fine_b2 a_fine_b1 a_fine_b0 a_n3 a_n2 a_n1 a_n0
+ a_div_rst_n a_locked a_cal_done a_cal_fail] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* kit buffers onto the control lines
Xout_bias_en bias_en a_bias_en dvdd dvss sg13g2_buf_1
Xout_dco_en dco_en a_dco_en dvdd dvss sg13g2_buf_1
Xout_settle settle a_settle dvdd dvss sg13g2_buf_1
Xout_crange0 crange0 a_crange0 dvdd dvss sg13g2_buf_1
Xout_crange1 crange1 a_crange1 dvdd dvss sg13g2_buf_1
Xout_band0 band0 a_band0 dvdd dvss sg13g2_buf_1
Xout_band1 band1 a_band1 dvdd dvss sg13g2_buf_1
Xout_band2 band2 a_band2 dvdd dvss sg13g2_buf_1
Xout_band3 band3 a_band3 dvdd dvss sg13g2_buf_1
Xout_band4 band4 a_band4 dvdd dvss sg13g2_buf_1
Xout_fine_t0 fine_t0 a_fine_t0 dvdd dvss sg13g2_buf_1
Xout_fine_t1 fine_t1 a_fine_t1 dvdd dvss sg13g2_buf_1
Xout_fine_t2 fine_t2 a_fine_t2 dvdd dvss sg13g2_buf_1
Xout_fine_t3 fine_t3 a_fine_t3 dvdd dvss sg13g2_buf_1
Xout_fine_t4 fine_t4 a_fine_t4 dvdd dvss sg13g2_buf_1
Xout_fine_t5 fine_t5 a_fine_t5 dvdd dvss sg13g2_buf_1
Xout_fine_t6 fine_t6 a_fine_t6 dvdd dvss sg13g2_buf_1
Xout_fine_b0 fine_b0 a_fine_b0 dvdd dvss sg13g2_buf_1
Xout_fine_b1 fine_b1 a_fine_b1 dvdd dvss sg13g2_buf_1
Xout_fine_b2 fine_b2 a_fine_b2 dvdd dvss sg13g2_buf_1
Xout_fine_b3 fine_b3 a_fine_b3 dvdd dvss sg13g2_buf_1
Xout_fine_b4 fine_b4 a_fine_b4 dvdd dvss sg13g2_buf_1
Xout_fine_b5 fine_b5 a_fine_b5 dvdd dvss sg13g2_buf_1
Xout_n0 n0 a_n0 dvdd dvss sg13g2_buf_1
Xout_n1 n1 a_n1 dvdd dvss sg13g2_buf_1
Xout_n2 n2 a_n2 dvdd dvss sg13g2_buf_1
Xout_n3 n3 a_n3 dvdd dvss sg13g2_buf_1
Xout_div_rst_n div_rst_n a_div_rst_n dvdd dvss sg13g2_buf_1
Xout_locked locked a_locked dvdd dvss sg13g2_buf_1
Xout_cal_done cal_done a_cal_done dvdd dvss sg13g2_buf_1
Xout_cal_fail cal_fail a_cal_fail dvdd dvss sg13g2_buf_1
.ends
