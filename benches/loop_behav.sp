Shevrin closed loop at N = 10 on behavioural DCO, divider and TDC

.include /tmp/shevrin_sim/typical.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include dco_behav.sp
.include div_behav.sp
.include tdc_behav.sp
.include cosim.inc

.param tdc_step=40p

* supplies through 2 ohms each
Vavdd avdd_in 0 {vdd}
Ravdd avdd_in avdd 2
Vdvdd dvdd_in 0 {vdd}
Rdvdd dvdd_in dvdd 2

* 100 MHz reference with 50 ps edges through a kit buffer
Vref ref_in 0 PULSE(0 {vdd} 1n 50p 50p 4.95n 10n)
Xref_buffer ref ref_in dvdd 0 sg13g2_buf_1

* reset released after two reference cycles
Vrst rst_n 0 PWL(0 0 20n 0 20.05n {vdd})

* loop blocks
Xdco avdd 0 dco_en settle ibias crange0 crange1 band0 band1 band2 band3 band4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 clk shevrin_dco_behav phase0=-0.18
Xdiv avdd 0 clk div_rst_n n0 n1 n2 n3 div shevrin_div_behav
Xtdc avdd 0 ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 shevrin_tdc_behav step={tdc_step}

* logic
Xlogic dvdd 0 ref rst_n div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ bias_en dco_en settle crange0 crange1 band0 band1 band2 band3 band4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 n0 n1 n2 n3 div_rst_n
+ locked cal_done cal_fail shevrin_logic

.options method=trap
.save v(ref) v(div) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.meas tran tdc_step_ps param='tdc_step*1e12'
.meas tran supply_v param='vdd'

.control
set wr_singlescale
tran 5p 2u 0 20p
wrdata loop_behav.txt v(ref) v(div) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
quit
.endc
.end
