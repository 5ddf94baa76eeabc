* Constant-gm bias

.subckt shevrin_bias avdd avss en ibias

* enable inverter
Xinv_p en_b en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xinv_n en_b en avss avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* beta multiplier, 10 uA a branch at typical
Xn_diode nbias nbias avss avss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn_wide pbias nbias degen avss sg13_lv_nmos w=2u l=2u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xr degen avss avss rppd w=1u l=46u
Xp_mirror nbias pbias avdd avdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xp_diode pbias pbias avdd avdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output mirror, twice the branch current
Xp_out ibias pbias avdd avdd sg13_lv_pmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* disable switches
Xp_off pbias en avdd avdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xn_off nbias en_b avss avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xs_off start en_b avss avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* start-up
* The weak pull-up on start draws about 1 uA while the core runs, and the
* core's own diode voltage holds start low against it.
Xs_up start en_b avdd avdd sg13_lv_pmos w=0.3u l=8u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_down start nbias avss avss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xs_kick pbias start nbias avss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads, estimated
Xw_pbias pbias avss cparasitic c=3f
Xw_nbias nbias avss cparasitic c=2f
Xw_degen degen avss cparasitic c=1f
Xw_start start avss cparasitic c=1f
Xw_ibias ibias avss cparasitic c=5f
.ends
