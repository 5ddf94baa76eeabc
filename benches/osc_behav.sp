* Behavioural oscillator and divider

.subckt shevrin_osc_behav avdd avss en settle ibias crange0 crange1
+ band0 band1 band2 band3 band4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 clk rst_n n0 n1 n2 n3 out
+ f_fit=1e9 band_fit=16 fine_fit=256 lsb_hz=2.5e5 band_cap=0.068 phase0=0 delay=120p edge=40p
* f_fit: oscillator frequency at band_fit and fine word fine_fit, in the range the loop runs (Hz)
* lsb_hz: frequency step of one fine LSB there (Hz)
* band_cap: one band's bank capacitance as a share of the fixed stage load, f as 1/(1 + band_cap*band)
* phase0: oscillator cycles already counted when the divider leaves reset
* delay: oscillator edge to the divider's output crossing half the supply
* edge: 20 to 80% time of out

* Integrate phase only and emit the divided clock, so the time step can grow between
* its edges. clk is held low, and the output buffer behind it stays still.

* read the control pins against half the supply
Bband band 0 V = (v(band0,avss) > 0.5*v(avdd,avss)) + 2*(v(band1,avss) > 0.5*v(avdd,avss))
+ + 4*(v(band2,avss) > 0.5*v(avdd,avss)) + 8*(v(band3,avss) > 0.5*v(avdd,avss))
+ + 16*(v(band4,avss) > 0.5*v(avdd,avss))
Bfine fine 0 V = 64*((v(fine_t0,avss) > 0.5*v(avdd,avss)) + (v(fine_t1,avss) > 0.5*v(avdd,avss))
+ + (v(fine_t2,avss) > 0.5*v(avdd,avss)) + (v(fine_t3,avss) > 0.5*v(avdd,avss))
+ + (v(fine_t4,avss) > 0.5*v(avdd,avss)) + (v(fine_t5,avss) > 0.5*v(avdd,avss))
+ + (v(fine_t6,avss) > 0.5*v(avdd,avss)))
+ + (v(fine_b0,avss) > 0.5*v(avdd,avss)) + 2*(v(fine_b1,avss) > 0.5*v(avdd,avss))
+ + 4*(v(fine_b2,avss) > 0.5*v(avdd,avss)) + 8*(v(fine_b3,avss) > 0.5*v(avdd,avss))
+ + 16*(v(fine_b4,avss) > 0.5*v(avdd,avss)) + 32*(v(fine_b5,avss) > 0.5*v(avdd,avss))
Bratio ratio 0 V = (v(n0,avss) > 0.5*v(avdd,avss)) + 2*(v(n1,avss) > 0.5*v(avdd,avss))
+ + 4*(v(n2,avss) > 0.5*v(avdd,avss)) + 8*(v(n3,avss) > 0.5*v(avdd,avss))
* Follow the enable and the release through their edges, from 30 to 70% of the supply, instead of
* switching at a threshold. A switch between time steps would start the count up to one step late.
Brun running 0 V = min(max((v(en,avss)/v(avdd,avss) - 0.3)/0.4, 0), 1)
+ *min(max((v(rst_n,avss)/v(avdd,avss) - 0.3)/0.4, 0), 1)

* frequency in GHz
Bfreq freq 0 V = 1e-9*(f_fit + lsb_hz*(v(fine) - fine_fit))*(1 + band_cap*band_fit)/(1 + band_cap*v(band))

* Count oscillator cycles while running, and hold at phase0 in reset. The two branches
* are blended by the run level, which keeps the phase node in the operating point.
Bphase 0 phase I = 1e-3*(v(running)*v(freq) + (1 - v(running))*(phase0 - v(phase)))
Cphase phase 0 1p

* Divided clock, rising when the count passes a whole number of ratios and high for half
* of them. The first half ratio is blanked, so out stays low in reset as the divider's does.
Bout out_drive 0 V = v(avss) + v(avdd,avss)*(v(phase) > 0.75*v(ratio))
+ *0.5*(1 + tanh(1.386*v(ratio)/(6.2832*f_fit*edge)
+ *sin(6.2832*(v(phase) - delay*f_fit)/max(v(ratio), 1))))
Rout out_drive out 300

* clk at rest
Rclk clk avss 1k

* loads as the ring and the divider present them to the bias and the control lines
Xbias_diode ibias ibias avss avss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xw_settle settle avss cparasitic c=2f
Xw_crange0 crange0 avss cparasitic c=4f
Xw_crange1 crange1 avss cparasitic c=4f
Xw_band0 band0 avss cparasitic c=4f
Xw_band1 band1 avss cparasitic c=4f
Xw_band2 band2 avss cparasitic c=4f
Xw_band3 band3 avss cparasitic c=4f
Xw_band4 band4 avss cparasitic c=4f
Xw_fine_t0 fine_t0 avss cparasitic c=2f
Xw_fine_t1 fine_t1 avss cparasitic c=2f
Xw_fine_t2 fine_t2 avss cparasitic c=2f
Xw_fine_t3 fine_t3 avss cparasitic c=2f
Xw_fine_t4 fine_t4 avss cparasitic c=2f
Xw_fine_t5 fine_t5 avss cparasitic c=2f
Xw_fine_t6 fine_t6 avss cparasitic c=2f
Xw_fine_b0 fine_b0 avss cparasitic c=2f
Xw_fine_b1 fine_b1 avss cparasitic c=2f
Xw_fine_b2 fine_b2 avss cparasitic c=2f
Xw_fine_b3 fine_b3 avss cparasitic c=2f
Xw_fine_b4 fine_b4 avss cparasitic c=2f
Xw_fine_b5 fine_b5 avss cparasitic c=2f
Xw_en en avss cparasitic c=2f
Xw_rst rst_n avss cparasitic c=2f
Xw_n0 n0 avss cparasitic c=2f
Xw_n1 n1 avss cparasitic c=2f
Xw_n2 n2 avss cparasitic c=2f
Xw_n3 n3 avss cparasitic c=2f
.ends
