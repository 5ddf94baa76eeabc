* Behavioural DCO

.subckt shevrin_dco_behav avdd avss en settle ibias crange0 crange1
+ band0 band1 band2 band3 band4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 clk
+ f_center=1e9 band_cap=0.068 range_step=1.26 lsb_share=2.5e-4 phase0=0 edge=30p
* f_center: frequency at range 0, band 16 and fine word 256 (Hz)
* band_cap: one band's bank capacitance as a share of the fixed stage load, so f goes as 1/(1 + band_cap*band)
* range_step: current ratio between adjacent coarse ranges
* lsb_share: one fine LSB as a share of f
* phase0: ring phase at enable in cycles, with clk rising at a quarter cycle past every whole cycle
* edge: 20 to 80% time of clk at f_center

* read the control pins against half the supply
Brange range 0 V = (v(crange0,avss) > 0.5*v(avdd,avss)) + 2*(v(crange1,avss) > 0.5*v(avdd,avss))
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
Ben enabled 0 V = v(en,avss) > 0.5*v(avdd,avss)

* frequency in GHz
Bfreq freq 0 V = 1e-9*f_center*pwr(range_step, v(range))*(1 + 16*band_cap)/(1 + band_cap*v(band))
+ *(1 + lsb_share*(v(fine) - 256))

* integrate the phase in cycles, held at phase0 while disabled
* Blend the two branches by the enable level instead of a conditional, to keep the phase node
* in the operating point's matrix.
Bphase 0 phase I = 1e-3*(v(enabled)*v(freq) + (1 - v(enabled))*(phase0 - v(phase)))
Cphase phase 0 1p

* square the phase into clk with finite edges
Bclk clk_drive 0 V = v(avss) + v(avdd,avss)*v(enabled)
+ *0.5*(1 + tanh(-1.386/(6.2832*f_center*edge)*cos(6.2832*v(phase))))
Rclk clk_drive clk 200

* loads as the ring presents them to the bias and the control lines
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
.ends
