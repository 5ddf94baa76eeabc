* Inverter-line TDC

.include tspc.sp

* line inverter, two fingers each around a shared drain
.subckt shevrin_tdc_stage vdd vss in out
Xp out in vdd vdd sg13_lv_pmos w=5.4u l=0.13u ng=2
Xn out in vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
.ends

* output inverter for the taps that the loop reads inverted
.subckt shevrin_tdc_invert vdd vss in out
Xp out in vdd vdd sg13_lv_pmos w=1.26u l=0.13u ad=0.4284p as=0.4284p pd=3.2u ps=3.2u
Xn out in vss vss sg13_lv_nmos w=0.64u l=0.13u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u
.ends

.subckt shevrin_tdc avdd avss ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11

* local supply decoupling, about 1 pF, folded to the block's height
Xdecouple avdd avss cap_cmim w=56.8u l=11u

* shape the divided clock's edge like the line's own
Xdiv_in1 avdd avss div div_1 shevrin_tdc_stage
Xdiv_in2 avdd avss div_1 line_in shevrin_tdc_stage

* Sample every second inverter, so that every flop sees a rising edge. A TSPC flop
* needs about 80 ps more setup for falling data than for rising data, which on
* alternate taps would move thresholds past each other.
Xline0 avdd avss line_in mid0 shevrin_tdc_stage
Xline1 avdd avss mid0 tap0 shevrin_tdc_stage
Xline2 avdd avss tap0 mid1 shevrin_tdc_stage
Xline3 avdd avss mid1 tap1 shevrin_tdc_stage
Xline4 avdd avss tap1 mid2 shevrin_tdc_stage
Xline5 avdd avss mid2 tap2 shevrin_tdc_stage
Xline6 avdd avss tap2 mid3 shevrin_tdc_stage
Xline7 avdd avss mid3 tap3 shevrin_tdc_stage
Xline8 avdd avss tap3 mid4 shevrin_tdc_stage
Xline9 avdd avss mid4 tap4 shevrin_tdc_stage
Xline10 avdd avss tap4 mid5 shevrin_tdc_stage
Xline11 avdd avss mid5 tap5 shevrin_tdc_stage
Xline12 avdd avss tap5 mid6 shevrin_tdc_stage
Xline13 avdd avss mid6 tap6 shevrin_tdc_stage
Xline14 avdd avss tap6 mid7 shevrin_tdc_stage
Xline15 avdd avss mid7 tap7 shevrin_tdc_stage
Xline16 avdd avss tap7 mid8 shevrin_tdc_stage
Xline17 avdd avss mid8 tap8 shevrin_tdc_stage
Xline18 avdd avss tap8 mid9 shevrin_tdc_stage
Xline19 avdd avss mid9 tap9 shevrin_tdc_stage
Xline20 avdd avss tap9 mid10 shevrin_tdc_stage
Xline21 avdd avss mid10 tap10 shevrin_tdc_stage
Xline22 avdd avss tap10 mid11 shevrin_tdc_stage
Xline23 avdd avss mid11 tap11 shevrin_tdc_stage
* dummy stage, so the last tap sees the same load as the others
Xline_end avdd avss tap11 line_end shevrin_tdc_stage

* sampling clock, one driver for all twelve flops, in fingers that fit the sampler row
Xclk_p1 clk_b ref avdd avdd sg13_lv_pmos w=6u l=0.13u ng=6
Xclk_n1 clk_b ref avss avss sg13_lv_nmos w=3u l=0.13u ng=6
Xclk_p2 clk clk_b avdd avdd sg13_lv_pmos w=16u l=0.13u ng=16
Xclk_n2 clk clk_b avss avss sg13_lv_nmos w=8u l=0.13u ng=16

* samplers, with even q inverted as the loop's decode expects
Xflop0 avdd avss clk tap0 sample0 shevrin_tspc
Xinvert0 avdd avss sample0 q0 shevrin_tdc_invert
Xflop1 avdd avss clk tap1 q1 shevrin_tspc
Xflop2 avdd avss clk tap2 sample2 shevrin_tspc
Xinvert2 avdd avss sample2 q2 shevrin_tdc_invert
Xflop3 avdd avss clk tap3 q3 shevrin_tspc
Xflop4 avdd avss clk tap4 sample4 shevrin_tspc
Xinvert4 avdd avss sample4 q4 shevrin_tdc_invert
Xflop5 avdd avss clk tap5 q5 shevrin_tspc
Xflop6 avdd avss clk tap6 sample6 shevrin_tspc
Xinvert6 avdd avss sample6 q6 shevrin_tdc_invert
Xflop7 avdd avss clk tap7 q7 shevrin_tspc
Xflop8 avdd avss clk tap8 sample8 shevrin_tspc
Xinvert8 avdd avss sample8 q8 shevrin_tdc_invert
Xflop9 avdd avss clk tap9 q9 shevrin_tspc
Xflop10 avdd avss clk tap10 sample10 shevrin_tspc
Xinvert10 avdd avss sample10 q10 shevrin_tdc_invert
Xflop11 avdd avss clk tap11 q11 shevrin_tspc
.ends
