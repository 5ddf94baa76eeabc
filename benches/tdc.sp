TDC thresholds: one pass of ref-to-div offsets

* The TDC bench (model/shevrin/tdc_bench.py) runs this deck in passes: a coarse ramp first,
* as written here, then offsets placed only inside the intervals that still hold a threshold.
* It replaces the div source and the stop time for each pass, and reads the offsets and the
* q levels from the record that the deck writes.

* supplies
Vavdd avdd_source 0 {vdd}
Ravdd avdd_source avdd 2
Vdvdd dvdd_source 0 {vdd}
Rdvdd dvdd_source dvdd 2

* reference at twice the product's rate, rising at 2.5 ns and every 5 ns after, since a
* threshold depends only on the offset and the ramp then costs half the time
Vref ref_source 0 PULSE(0 {vdd} 2.5n 50p 50p 2.45n 5n)
Xref_buffer ref ref_source dvdd 0 sg13g2_buf_1
Xw_ref ref 0 cparasitic c=3f

* Hold div low through the first reference edge, so that every q starts at count 0.
* From the second edge on, div leads by 1.05 ns and arrives 40 ps later each cycle,
* over 31 cycles. It stays high 2.85 ns, past the sample and clear of the next edge.
Vdiv div_source 0 PULSE(0 {vdd} 6.45n 50p 50p 2.85n 5.04n)
Xdiv_buffer div div_source dvdd 0 sg13g2_buf_1
Xw_div div 0 cparasitic c=4f

Xdut avdd 0 ref div q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 shevrin_tdc

* one kit buffer's input on every output, as in the loop, as the 2.3 fF of the kit's
* typical Liberty. Twelve load cells would take a fifth of the run's time.
Xin_q0 q0 0 cparasitic c=2.3f
Xin_q1 q1 0 cparasitic c=2.3f
Xin_q2 q2 0 cparasitic c=2.3f
Xin_q3 q3 0 cparasitic c=2.3f
Xin_q4 q4 0 cparasitic c=2.3f
Xin_q5 q5 0 cparasitic c=2.3f
Xin_q6 q6 0 cparasitic c=2.3f
Xin_q7 q7 0 cparasitic c=2.3f
Xin_q8 q8 0 cparasitic c=2.3f
Xin_q9 q9 0 cparasitic c=2.3f
Xin_q10 q10 0 cparasitic c=2.3f
Xin_q11 q11 0 cparasitic c=2.3f
Xw_q0 q0 0 cparasitic c=2f
Xw_q1 q1 0 cparasitic c=2f
Xw_q2 q2 0 cparasitic c=2f
Xw_q3 q3 0 cparasitic c=2f
Xw_q4 q4 0 cparasitic c=2f
Xw_q5 q5 0 cparasitic c=2f
Xw_q6 q6 0 cparasitic c=2f
Xw_q7 q7 0 cparasitic c=2f
Xw_q8 q8 0 cparasitic c=2f
Xw_q9 q9 0 cparasitic c=2f
Xw_q10 q10 0 cparasitic c=2f
Xw_q11 q11 0 cparasitic c=2f

* Hold the truncation error to trtol=1.5, not ngspice's 7. On the drawn line the default read
* the step 28% long at typical, and trtol=3 read a DNL of 0.30 LSB at slow. Against trtol=1,
* trtol=2 moved the slow corner's thresholds by 2 to 17 ps, growing along the line, and read
* the step 1.4% long; trtol=1.5 moved them by 1 to 5 ps, nearly all by one amount, and read
* the step 0.8% short, with every code's width within the passes' 6.5 ps resolution.
.options method=trap trtol=1.5

.control
* run past the last sample, at 5 ns after each cycle's start, and cap the step at 1 ns,
* which avoids a collapse of the time step seen with longer steps
set wr_singlescale
tran 5n 161n 0 1n

* read the supply
meas tran vdd_value avg v(avdd_source) from=5n
let half = 0.5 * vdd_value

* compare rise and fall of one line inverter pair in the middle of the line
meas tran tap_before when v(xdut.tap4)=half rise=1 td=6.5n
meas tran mid_fall when v(xdut.mid5)=half fall=1 td=6.5n
meas tran tap_after when v(xdut.tap5)=half rise=1 td=6.5n
let fall_delay = mid_fall - tap_before
let rise_delay = tap_after - mid_fall
let rise_fall_pct = 200 * abs(rise_delay - fall_delay) / (rise_delay + fall_delay)
echo "rise_fall_pct = $&rise_fall_pct"

* read the TDC supply power over the pass
meas tran avdd_current avg i(vavdd) from=7.5n
let power_uw = -1e6 * vdd_value * avdd_current
echo "power_uw = $&power_uw"

* write ref, div and q at every time point; the bench finds the edges and reads q
* just before each falling edge of ref
wrdata tdc_pass.txt v(ref) v(div) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc

.end
