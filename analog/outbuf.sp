* Output clock buffer

.subckt shevrin_outbuf dvdd dvss in out

* first stage, small to keep the load on the DCO's squaring inverter low
Xp1 s1 in dvdd dvdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xn1 s1 in dvss dvss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* taper by about three a stage
Xp2 s2 s1 dvdd dvdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xn2 s2 s1 dvss dvss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

Xp3 s3 s2 dvdd dvdd sg13_lv_pmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u
Xn3 s3 s2 dvss dvss sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u

* output stage
* Fingers share their drains, so the junction areas are the kit's values for
* ng fingers. Separate single-finger devices would add about 0.05 mW at 1 GHz
* and 6 ps to the slow edge.
Xp4 out s3 dvdd dvdd sg13_lv_pmos w=28u l=0.13u ng=8 ad=5.32p as=6.37p pd=31.04u ps=38.64u
Xn4 out s3 dvss dvss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u

* wire loads, estimated
Xw_s1 s1 dvss cparasitic c=1f
Xw_s2 s2 dvss cparasitic c=2f
Xw_s3 s3 dvss cparasitic c=3f
.ends
