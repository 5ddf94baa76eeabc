Output buffer edges, duty, delay and power at 1 GHz

.include corner.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/outbuf.sp

* supplies through 2 ohms, the buffer's own metered
Vsupply supply 0 {vdd}
Rdrive supply dvdd_drive 2
Vmeter supply metered 0
Rbuffer metered dvdd 2

* 1 GHz clock at 50% duty, squared by a kit inverter as in the DCO
Vclock clock 0 PULSE(0 {vdd} 0.2n 50p 50p 450p 1n)
Xsquare in clock dvdd_drive 0 sg13g2_inv_1

Xbuffer dvdd 0 in out shevrin_outbuf

* tile clock input and the wire to it
Xload out 0 cap_cmim w=11.5u l=11.5u
Xw_out out 0 cparasitic c=10f

.options method=trap
.tran 5p 24n 0 5p

.control
run
let failures = 0

* clear every timing result, so a measure that fails reads as zero below
foreach name rise fall in_up in_down out_up out_down out_next delay_up delay_down
  let $name = 0
end

meas tran vdd_value avg v(supply) from=10n to=20n
let low = 0.2 * vdd_value
let mid = 0.5 * vdd_value
let high = 0.8 * vdd_value

* read edges over one cycle late in the run
meas tran rise trig v(out) val=$&low rise=12 targ v(out) val=$&high rise=12
meas tran fall trig v(out) val=$&high fall=12 targ v(out) val=$&low fall=12

* read duty from the 50% crossings, where the clock starts high
meas tran in_up when v(in)=$&mid rise=12
meas tran in_down when v(in)=$&mid fall=13
meas tran out_up when v(out)=$&mid rise=12
meas tran out_down when v(out)=$&mid fall=13
meas tran out_next when v(out)=$&mid rise=13

* read delay from the buffer's input to its output
meas tran delay_up trig v(in) val=$&mid rise=12 targ v(out) val=$&mid rise=12
meas tran delay_down trig v(in) val=$&mid fall=12 targ v(out) val=$&mid fall=12

* read supply power over ten whole cycles
meas tran supply_current avg i(vmeter) from=10.2n to=20.2n

* count the measures that failed
foreach name rise fall in_up in_down out_up out_down out_next delay_up delay_down
  if $name <= 0
    echo "$name not found"
    let failures = failures + 1
  end
end

let rise_ps = rise * 1e12
let fall_ps = fall * 1e12
let period = out_next - out_up
let period_ps = period * 1e12
let in_duty_pct = 100 * (in_down - in_up) / period
let duty_pct = 100 * (out_down - out_up) / period
let delay_rise_ps = delay_up * 1e12
let delay_fall_ps = delay_down * 1e12
let power_mw = vdd_value * supply_current * 1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "period_ps = $&period_ps"
echo "in_duty_pct = $&in_duty_pct"
echo "duty_pct = $&duty_pct"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "power_mw = $&power_mw"
echo "failures = $&failures"
.endc

.end
