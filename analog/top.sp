* Shevrin loop netlist

.subckt shevrin_top avdd avss dvdd dvss ref ref_d bias_en_d dco_en_d settle_d crange0_d crange1_d band0_d
+ band1_d band2_d band3_d band4_d fine_t0_d fine_t1_d fine_t2_d fine_t3_d fine_t4_d fine_t5_d
+ fine_t6_d fine_b0_d fine_b1_d fine_b2_d fine_b3_d fine_b4_d fine_b5_d n0_d n1_d n2_d n3_d
+ div_rst_n_d tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7 tdc_q8 tdc_q9 tdc_q10 tdc_q11
+ div_clk_d clk_out

* control lines from the logic, one kit buffer each
Xbuf_bias_en bias_en bias_en_d dvdd dvss sg13g2_buf_1
Xw_bias_en bias_en dvss cparasitic c=2f
Xbuf_dco_en dco_en dco_en_d dvdd dvss sg13g2_buf_1
Xw_dco_en dco_en dvss cparasitic c=2f
Xbuf_settle settle settle_d dvdd dvss sg13g2_buf_1
Xw_settle settle dvss cparasitic c=2f
Xbuf_crange0 crange0 crange0_d dvdd dvss sg13g2_buf_1
Xw_crange0 crange0 dvss cparasitic c=2f
Xbuf_crange1 crange1 crange1_d dvdd dvss sg13g2_buf_1
Xw_crange1 crange1 dvss cparasitic c=2f
Xbuf_band0 band0 band0_d dvdd dvss sg13g2_buf_1
Xw_band0 band0 dvss cparasitic c=2f
Xbuf_band1 band1 band1_d dvdd dvss sg13g2_buf_1
Xw_band1 band1 dvss cparasitic c=2f
Xbuf_band2 band2 band2_d dvdd dvss sg13g2_buf_1
Xw_band2 band2 dvss cparasitic c=2f
Xbuf_band3 band3 band3_d dvdd dvss sg13g2_buf_1
Xw_band3 band3 dvss cparasitic c=2f
Xbuf_band4 band4 band4_d dvdd dvss sg13g2_buf_1
Xw_band4 band4 dvss cparasitic c=2f
Xbuf_fine_t0 fine_t0 fine_t0_d dvdd dvss sg13g2_buf_1
Xw_fine_t0 fine_t0 dvss cparasitic c=2f
Xbuf_fine_t1 fine_t1 fine_t1_d dvdd dvss sg13g2_buf_1
Xw_fine_t1 fine_t1 dvss cparasitic c=2f
Xbuf_fine_t2 fine_t2 fine_t2_d dvdd dvss sg13g2_buf_1
Xw_fine_t2 fine_t2 dvss cparasitic c=2f
Xbuf_fine_t3 fine_t3 fine_t3_d dvdd dvss sg13g2_buf_1
Xw_fine_t3 fine_t3 dvss cparasitic c=2f
Xbuf_fine_t4 fine_t4 fine_t4_d dvdd dvss sg13g2_buf_1
Xw_fine_t4 fine_t4 dvss cparasitic c=2f
Xbuf_fine_t5 fine_t5 fine_t5_d dvdd dvss sg13g2_buf_1
Xw_fine_t5 fine_t5 dvss cparasitic c=2f
Xbuf_fine_t6 fine_t6 fine_t6_d dvdd dvss sg13g2_buf_1
Xw_fine_t6 fine_t6 dvss cparasitic c=2f
Xbuf_fine_b0 fine_b0 fine_b0_d dvdd dvss sg13g2_buf_1
Xw_fine_b0 fine_b0 dvss cparasitic c=2f
Xbuf_fine_b1 fine_b1 fine_b1_d dvdd dvss sg13g2_buf_1
Xw_fine_b1 fine_b1 dvss cparasitic c=2f
Xbuf_fine_b2 fine_b2 fine_b2_d dvdd dvss sg13g2_buf_1
Xw_fine_b2 fine_b2 dvss cparasitic c=2f
Xbuf_fine_b3 fine_b3 fine_b3_d dvdd dvss sg13g2_buf_1
Xw_fine_b3 fine_b3 dvss cparasitic c=2f
Xbuf_fine_b4 fine_b4 fine_b4_d dvdd dvss sg13g2_buf_1
Xw_fine_b4 fine_b4 dvss cparasitic c=2f
Xbuf_fine_b5 fine_b5 fine_b5_d dvdd dvss sg13g2_buf_1
Xw_fine_b5 fine_b5 dvss cparasitic c=2f
Xbuf_n0 n0 n0_d dvdd dvss sg13g2_buf_1
Xw_n0 n0 dvss cparasitic c=2f
Xbuf_n1 n1 n1_d dvdd dvss sg13g2_buf_1
Xw_n1 n1 dvss cparasitic c=2f
Xbuf_n2 n2 n2_d dvdd dvss sg13g2_buf_1
Xw_n2 n2 dvss cparasitic c=2f
Xbuf_n3 n3 n3_d dvdd dvss sg13g2_buf_1
Xw_n3 n3 dvss cparasitic c=2f
Xbuf_div_rst_n div_rst_n div_rst_n_d dvdd dvss sg13g2_buf_1
Xw_div_rst_n div_rst_n dvss cparasitic c=2f

* blocks
Xbias avdd avss bias_en ibias shevrin_bias
Xdco avdd avss dco_en settle ibias crange0 crange1 band0 band1 band2 band3 band4 fine_t0 fine_t1
+ fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 clk
+ shevrin_dco
Xdiv avdd avss clk div_rst_n n0 n1 n2 n3 div_clk shevrin_div
Xtdc avdd avss ref div_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 shevrin_tdc
Xout dvdd dvss clk clk_out shevrin_outbuf

* wires between blocks, estimated
Xw_ibias ibias avss cparasitic c=3f
Xw_clk clk avss cparasitic c=4f
Xw_div_clk div_clk avss cparasitic c=4f
Xw_ref ref avss cparasitic c=3f

* logic inputs, a kit cell input on every TDC output and on both clocks
Xin_q0 tdc_q0 q0 dvdd dvss sg13g2_buf_1
Xw_q0 q0 dvss cparasitic c=2f
Xin_q1 tdc_q1 q1 dvdd dvss sg13g2_buf_1
Xw_q1 q1 dvss cparasitic c=2f
Xin_q2 tdc_q2 q2 dvdd dvss sg13g2_buf_1
Xw_q2 q2 dvss cparasitic c=2f
Xin_q3 tdc_q3 q3 dvdd dvss sg13g2_buf_1
Xw_q3 q3 dvss cparasitic c=2f
Xin_q4 tdc_q4 q4 dvdd dvss sg13g2_buf_1
Xw_q4 q4 dvss cparasitic c=2f
Xin_q5 tdc_q5 q5 dvdd dvss sg13g2_buf_1
Xw_q5 q5 dvss cparasitic c=2f
Xin_q6 tdc_q6 q6 dvdd dvss sg13g2_buf_1
Xw_q6 q6 dvss cparasitic c=2f
Xin_q7 tdc_q7 q7 dvdd dvss sg13g2_buf_1
Xw_q7 q7 dvss cparasitic c=2f
Xin_q8 tdc_q8 q8 dvdd dvss sg13g2_buf_1
Xw_q8 q8 dvss cparasitic c=2f
Xin_q9 tdc_q9 q9 dvdd dvss sg13g2_buf_1
Xw_q9 q9 dvss cparasitic c=2f
Xin_q10 tdc_q10 q10 dvdd dvss sg13g2_buf_1
Xw_q10 q10 dvss cparasitic c=2f
Xin_q11 tdc_q11 q11 dvdd dvss sg13g2_buf_1
Xw_q11 q11 dvss cparasitic c=2f
Xin_div_clk div_clk_d div_clk dvdd dvss sg13g2_buf_1
Xin_ref ref_d ref dvdd dvss sg13g2_buf_1
.ends
