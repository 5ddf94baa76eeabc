TDC thresholds from a ramp of ref-to-div offsets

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
* From the second edge on, div leads by 1.05 ns and arrives 8 ps later each cycle,
* over 151 cycles. Its falling edge is placed near that of ref, so that the two
* settle in the same stretch of time steps.
Vdiv div_source 0 PULSE(0 {vdd} 6.45n 50p 50p 2.85n 5.008n)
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

* Hold the truncation error to trtol=2, not ngspice's 7. On the drawn line the default read
* the step 28% long at typical, and trtol=3 still read a DNL of 0.30 LSB at slow where
* trtol=1 shows none beyond the ramp's own 8 ps. trtol=2 costs about half as much again.
.options method=trap trtol=2

.control
* keep one point every 5 ns, each just before a falling edge of ref, and cap the
* step at 1 ns, which avoids a collapse of the time step seen with longer steps
tran 5n 761n 0 1n

* read the supply
meas tran vdd_value avg v(avdd_source) from=5n to=760n
let half = 0.5 * vdd_value

* measure the offsets at the first, middle and last ramp cycles
meas tran ref_first when v(ref)=half rise=2
meas tran div_first when v(div)=half rise=1
meas tran ref_middle when v(ref)=half rise=77
meas tran div_middle when v(div)=half rise=76
meas tran ref_last when v(ref)=half rise=152
meas tran div_last when v(div)=half rise=151
let offset_first = div_first - ref_first
let increment = (div_last - ref_last - offset_first) / 150
let bend = div_middle - ref_middle - offset_first - 75 * increment
let increment_ps = 1e12 * increment
let offset_bend_ps = 1e12 * bend
echo "increment_ps = $&increment_ps"
echo "offset_bend_ps = $&offset_bend_ps"

* time q from the second reference edge, where every q changes
let q_valid = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran q_delay trig v(ref) val=$&half rise=2 targ v(q$k) val=$&half cross=1 td=7n
  if q_delay > q_valid
    let q_valid = q_delay
  end
end
let q_valid_ps = 1e12 * q_valid
echo "q_valid_ps = $&q_valid_ps"

* compare rise and fall of one line inverter pair in the middle of the line
meas tran tap_before when v(xdut.tap4)=half rise=1 td=6.5n
meas tran mid_fall when v(xdut.mid5)=half fall=1 td=6.5n
meas tran tap_after when v(xdut.tap5)=half rise=1 td=6.5n
let fall_delay = mid_fall - tap_before
let rise_delay = tap_after - mid_fall
let rise_fall_pct = 200 * abs(rise_delay - fall_delay) / (rise_delay + fall_delay)
echo "rise_fall_pct = $&rise_fall_pct"

* read the TDC supply power over the ramp
meas tran avdd_current avg i(vavdd) from=7.5n to=760n
let power_uw = -1e6 * vdd_value * avdd_current
echo "power_uw = $&power_uw"

* write q at every point of the 5 ns grid, with the offset of each ramp cycle
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
let offsets = tran1.offset_first + (time / 5n - 2) * tran1.increment
wrdata tdc_samples.txt offsets v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11)
.endc

.end
