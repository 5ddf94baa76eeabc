* Digitally controlled oscillator

.subckt shevrin_dco avdd avss en settle ibias crange0 crange1 band0 band1 band2 band3 band4 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 clk

* enable
* Stage 2 leaves reset one gate delay after the others, so the ring never starts
* in its symmetric state.
Xen_p en_b en avdd avdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xen_n en_b en avss avss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xlate1_p en_late en_b avdd avdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xlate1_n en_late en_b avss avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xlate2_p en_b_late en_late avdd avdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xlate2_n en_b_late en_late avss avss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* input diode and bias filter
* The input diode, the main mirror and the DAC use one unit device, so their
* ratios hold in weak inversion at every corner.
Xn_in ibias ibias avss avss sg13_lv_nmos w=0.3u l=0.7u m=500 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xr_filter ibias nbias avss rppd w=0.5u l=480u
Xc_filter nbias avss cap_cmim w=36.5u l=36.5u
Xs_settle ibias settle nbias avss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* main mirror
* The mirror and the DAC run while en is low, so starting the ring does not
* disturb the filtered gate.
Xn_main psum nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=2800 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* fine DAC, units of 64 LSB then binary bits
* An idle unit is steered into the dump diode rather than switched off, so its
* drain moves little on a code change and the filtered gate sees almost no kick.
Xn_dt0 dt0 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_dt0 psum fine_t0 dt0 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_dt0 dump fine_t0 dt0 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_dt1 dt1 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_dt1 psum fine_t1 dt1 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_dt1 dump fine_t1 dt1 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_dt2 dt2 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_dt2 psum fine_t2 dt2 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_dt2 dump fine_t2 dt2 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_dt3 dt3 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_dt3 psum fine_t3 dt3 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_dt3 dump fine_t3 dt3 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_dt4 dt4 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_dt4 psum fine_t4 dt4 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_dt4 dump fine_t4 dt4 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_dt5 dt5 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_dt5 psum fine_t5 dt5 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_dt5 dump fine_t5 dt5 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_dt6 dt6 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=64 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_dt6 psum fine_t6 dt6 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_dt6 dump fine_t6 dt6 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_db0 db0 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_db0 psum fine_b0 db0 avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xd_db0 dump fine_b0 db0 avdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xn_db1 db1 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_db1 psum fine_b1 db1 avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xd_db1 dump fine_b1 db1 avdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xn_db2 db2 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_db2 psum fine_b2 db2 avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xd_db2 dump fine_b2 db2 avdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xn_db3 db3 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_db3 psum fine_b3 db3 avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xd_db3 dump fine_b3 db3 avdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xn_db4 db4 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_db4 psum fine_b4 db4 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_db4 dump fine_b4 db4 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn_db5 db5 nbias avss avss sg13_lv_nmos w=0.3u l=0.7u m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_db5 psum fine_b5 db5 avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xd_db5 dump fine_b5 db5 avdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* dump diode and ring supply switches
Xp_dump dump dump avdd avdd sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xs_header vdd_ring en_b avdd avdd sg13_lv_pmos w=60u l=0.13u ad=20.4p as=20.4p pd=120.7u ps=120.7u
Xs_footer vss_ring en avss avss sg13_lv_nmos w=30u l=0.13u ad=10.2p as=10.2p pd=60.68u ps=60.68u

* summing diode in range segments
* Segments b, c and d are on below ranges 3, 2 and 1, which sets the ratio to
* the starving devices to 1, 1.26, 1.59 and 2. PMOS pairs decode crange directly.
Xp_sum_a psum psum avdd avdd sg13_lv_pmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_sum_b seg_b psum avdd avdd sg13_lv_pmos w=1.03u l=0.26u ad=0.3502p as=0.3502p pd=2.74u ps=2.74u
Xp_sum_c seg_c psum avdd avdd sg13_lv_pmos w=1.32u l=0.26u ad=0.4488p as=0.4488p pd=3.32u ps=3.32u
Xp_sum_d seg_d psum avdd avdd sg13_lv_pmos w=1.65u l=0.26u ad=0.561p as=0.561p pd=3.98u ps=3.98u
Xs_seg_b0 psum crange0 seg_b avdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xs_seg_b1 psum crange1 seg_b avdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xs_seg_c psum crange1 seg_c avdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xs_seg_d0 seg_dx crange0 seg_d avdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xs_seg_d1 psum crange1 seg_dx avdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* NMOS starving bias
Xp_leg nring psum avdd avdd sg13_lv_pmos w=5u l=0.26u ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xn_ring nring nring avss avss sg13_lv_nmos w=1.7u l=0.26u ad=0.578p as=0.578p pd=4.08u ps=4.08u

* stage 1
* Every ring node rests low, which is where the floating plates of its switched
* capacitors sit when the ring runs, so those plates need no charging at start.
Xp_starve1 vp1 psum vdd_ring avdd sg13_lv_pmos w=50u l=0.26u ad=17p as=17p pd=100.7u ps=100.7u
Xp_core1 ring1 ring3 vp1 avdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xn_core1 ring1 ring3 vn1 avss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_starve1 vn1 nring vss_ring avss sg13_lv_nmos w=17u l=0.26u ad=5.78p as=5.78p pd=34.68u ps=34.68u
Xc1_b0 ring1 bank1_0 cap_cmim w=1.5u l=1.5u
Xs1_b0 bank1_0 band0 avss avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xc1_b1 ring1 bank1_1 cap_cmim w=3u l=1.5u
Xs1_b1 bank1_1 band1 avss avss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xc1_b2 ring1 bank1_2 cap_cmim w=6u l=1.5u
Xs1_b2 bank1_2 band2 avss avss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xc1_b3 ring1 bank1_3 cap_cmim w=12u l=1.5u
Xs1_b3 bank1_3 band3 avss avss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xc1_b4 ring1 bank1_4 cap_cmim w=24u l=1.5u
Xs1_b4 bank1_4 band4 avss avss sg13_lv_nmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u
Xc1_fixed ring1 avss cap_cmim w=3.6u l=3.6u
Xn_rest1 ring1 en_b avss avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp_square1 clk ring1 avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_square1 clk ring1 avss avss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stage 2
Xp_starve2 vp2 psum vdd_ring avdd sg13_lv_pmos w=50u l=0.26u ad=17p as=17p pd=100.7u ps=100.7u
Xp_core2 ring2 ring1 vp2 avdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xn_core2 ring2 ring1 vn2 avss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_starve2 vn2 nring vss_ring avss sg13_lv_nmos w=17u l=0.26u ad=5.78p as=5.78p pd=34.68u ps=34.68u
Xc2_b0 ring2 bank2_0 cap_cmim w=1.5u l=1.5u
Xs2_b0 bank2_0 band0 avss avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xc2_b1 ring2 bank2_1 cap_cmim w=3u l=1.5u
Xs2_b1 bank2_1 band1 avss avss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xc2_b2 ring2 bank2_2 cap_cmim w=6u l=1.5u
Xs2_b2 bank2_2 band2 avss avss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xc2_b3 ring2 bank2_3 cap_cmim w=12u l=1.5u
Xs2_b3 bank2_3 band3 avss avss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xc2_b4 ring2 bank2_4 cap_cmim w=24u l=1.5u
Xs2_b4 bank2_4 band4 avss avss sg13_lv_nmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u
Xc2_fixed ring2 avss cap_cmim w=3.6u l=3.6u
Xn_rest2 ring2 en_b_late avss avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp_square2 square2 ring2 avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_square2 square2 ring2 avss avss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* stage 3
Xp_starve3 vp3 psum vdd_ring avdd sg13_lv_pmos w=50u l=0.26u ad=17p as=17p pd=100.7u ps=100.7u
Xp_core3 ring3 ring2 vp3 avdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xn_core3 ring3 ring2 vn3 avss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xn_starve3 vn3 nring vss_ring avss sg13_lv_nmos w=17u l=0.26u ad=5.78p as=5.78p pd=34.68u ps=34.68u
Xc3_b0 ring3 bank3_0 cap_cmim w=1.5u l=1.5u
Xs3_b0 bank3_0 band0 avss avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xc3_b1 ring3 bank3_1 cap_cmim w=3u l=1.5u
Xs3_b1 bank3_1 band1 avss avss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xc3_b2 ring3 bank3_2 cap_cmim w=6u l=1.5u
Xs3_b2 bank3_2 band2 avss avss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xc3_b3 ring3 bank3_3 cap_cmim w=12u l=1.5u
Xs3_b3 bank3_3 band3 avss avss sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xc3_b4 ring3 bank3_4 cap_cmim w=24u l=1.5u
Xs3_b4 bank3_4 band4 avss avss sg13_lv_nmos w=4.8u l=0.13u ad=1.632p as=1.632p pd=10.28u ps=10.28u
Xc3_fixed ring3 avss cap_cmim w=3.6u l=3.6u
Xn_rest3 ring3 en_b avss avss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xp_square3 square3 ring3 avdd avdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_square3 square3 ring3 avss avss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* dummy next stages, matching the load on clk
Xload2_p load2 square2 avdd avdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xload2_n load2 square2 avss avss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xload3_p load3 square3 avdd avdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xload3_n load3 square3 avss avss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* wire loads, estimated
Xw_ring1 ring1 avss cparasitic c=3f
Xw_ring2 ring2 avss cparasitic c=3f
Xw_ring3 ring3 avss cparasitic c=3f
Xw_psum psum avss cparasitic c=5f
Xw_nring nring avss cparasitic c=4f
Xw_vdd_ring vdd_ring avss cparasitic c=6f
Xw_vss_ring vss_ring avss cparasitic c=6f
Xw_dump dump avss cparasitic c=3f
Xw_en_b_late en_b_late avss cparasitic c=3f
Xw_nbias nbias avss cparasitic c=3f
Xw_ibias ibias avss cparasitic c=2f
Xw_clk clk avss cparasitic c=2f
Xw_square2 square2 avss cparasitic c=2f
Xw_square3 square3 avss cparasitic c=2f
.ends
