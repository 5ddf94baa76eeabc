Bias current and start-up, en step, slow en edge and supply ramp

.include corner.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/bias.sp

* supplies through 2 ohms
Vsupply supply 0 {vdd}
Rlogic supply dvdd 2
Vmeter supply metered 0
Rstep metered avdd_step 2
Rslow supply avdd_slow 2
Vramp ramp 0 PWL(0 0 0.5u 0 1.5u {vdd})
Rramp ramp avdd_ramp 2
Rramp_logic ramp dvdd_ramp 2

* en with 50 ps edges, on at 0.5 us and off at 4 us
Ven_step en_step_src 0 PULSE(0 {vdd} 0.5u 50p 50p 3.5u 10u)
Xbuf_step en_step en_step_src dvdd 0 sg13g2_buf_1

* en ramping over 1 us
Ven_slow en_slow_src 0 PWL(0 0 0.5u 0 1.5u {vdd})
Xbuf_slow en_slow en_slow_src dvdd 0 sg13g2_buf_1

* en held high while the supply ramps
Xbuf_ramp en_ramp dvdd_ramp dvdd_ramp 0 sg13g2_buf_1

* references under test
Xbias_step avdd_step 0 en_step ibias_step shevrin_bias
Xbias_slow avdd_slow 0 en_slow ibias_slow shevrin_bias
Xbias_ramp avdd_ramp 0 en_ramp ibias_ramp shevrin_bias

* DCO input diodes, sensed by zero-volt sources
Vsense_step ibias_step diode_step 0
Vsense_slow ibias_slow diode_slow 0
Vsense_ramp ibias_ramp diode_ramp 0
Xdiode_step diode_step diode_step 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xdiode_slow diode_slow diode_slow 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xdiode_ramp diode_ramp diode_ramp 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xw_step diode_step 0 cparasitic c=10f
Xw_slow diode_slow 0 cparasitic c=10f
Xw_ramp diode_ramp 0 cparasitic c=10f

* Damp the trapezoidal rule slightly, because undamped trap holds a false
* capacitive current in the sense sources after the edge until the next
* breakpoint, although every node voltage has settled.
.options method=trap xmu=0.45
.tran 1n 5u 0 2n

.control
run
let failures = 0

* read the settled current and the supply power of the stepped reference
meas tran ibias avg i(vsense_step) from=3.5u to=3.95u
meas tran supply_current avg i(vmeter) from=3.5u to=3.95u
meas tran vdd_value avg v(supply) from=3.5u to=3.95u
let ibias_ua = ibias * 1e6
let power_uw = vdd_value * supply_current * 1e6
echo "ibias_ua = $&ibias_ua"
echo "power_uw = $&power_uw"

* read the supply current while en is low, before and after
meas tran off_before avg i(vmeter) from=0.1u to=0.45u
meas tran off_after avg i(vmeter) from=4.5u to=5u
let off_na = max(abs(off_before), abs(off_after)) * 1e9
echo "off_current_na = $&off_na"

* time from en to the last exit from a 1% band, one case at a time
foreach case step slow ramp
  meas tran final avg i(vsense_$case) from=3.5u to=3.95u
  let error = abs(i(vsense_$case) / final - 1)
  let leave = -1
  let start = 1
  meas tran leave when error=0.01 cross=last from=0 to=3.95u
  meas tran start when v(en_$case)=0.5*vdd_value rise=1
  if leave < start
    echo "$case settling not found"
    let failures = failures + 1
  else
    let settle_ns = (leave - start) * 1e9
    let final_ua = final * 1e6
    echo "settle_{$case}_ns = $&settle_ns"
    echo "ibias_{$case}_ua = $&final_ua"
  end
end

echo "failures = $&failures"
.endc

.end
