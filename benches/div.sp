Program divider: count, duty and release latency for N = 5 to 10

* The slow corner (1.14 V) is clocked at 2.1 GHz, the typical and fast
* corners at 1 GHz.
.include corner.sp
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/tspc.sp
.include ../analog/div.sp
.param fclk={vdd < 1.17 ? 2.1e9 : 1e9}
.param tclk={1/fclk}
.csparam tclk={tclk}

* supplies through 2 ohm, the divider alone on avdd
Vsupply vs 0 {vdd}
Vsense vs avdd_in 0
Ravdd avdd_in avdd 2
Rdvdd vs dvdd 2

* clock from the DCO's squaring inverter, stood in for by a kit inverter
Vclk clk_src 0 PULSE(0 {vdd} {tclk/4} 50p 50p {tclk/2-50p} {tclk})
Rclk clk_src clk_in 50
Xclk clk clk_in dvdd 0 sg13g2_inv_2
Xwclk clk 0 cparasitic c=5f

* Release rst_n three times for every N, at phases spread over one clock
* period, and change N only while rst_n is low.
Vrst rst_src 0 PWL(
+ 0 0 {4.15*tclk} 0 {4.15*tclk+50p} {vdd} {19.00*tclk} {vdd}
+ {19.00*tclk+50p} 0 {23.45*tclk} 0 {23.45*tclk+50p} {vdd} {38.00*tclk} {vdd}
+ {38.00*tclk+50p} 0 {42.75*tclk} 0 {42.75*tclk+50p} {vdd} {57.00*tclk} {vdd}
+ {57.00*tclk+50p} 0 {61.15*tclk} 0 {61.15*tclk+50p} {vdd} {78.00*tclk} {vdd}
+ {78.00*tclk+50p} 0 {82.45*tclk} 0 {82.45*tclk+50p} {vdd} {99.00*tclk} {vdd}
+ {99.00*tclk+50p} 0 {103.75*tclk} 0 {103.75*tclk+50p} {vdd} {120.00*tclk} {vdd}
+ {120.00*tclk+50p} 0 {124.15*tclk} 0 {124.15*tclk+50p} {vdd} {143.00*tclk} {vdd}
+ {143.00*tclk+50p} 0 {147.45*tclk} 0 {147.45*tclk+50p} {vdd} {166.00*tclk} {vdd}
+ {166.00*tclk+50p} 0 {170.75*tclk} 0 {170.75*tclk+50p} {vdd} {189.00*tclk} {vdd}
+ {189.00*tclk+50p} 0 {193.15*tclk} 0 {193.15*tclk+50p} {vdd} {214.00*tclk} {vdd}
+ {214.00*tclk+50p} 0 {218.45*tclk} 0 {218.45*tclk+50p} {vdd} {239.00*tclk} {vdd}
+ {239.00*tclk+50p} 0 {243.75*tclk} 0 {243.75*tclk+50p} {vdd} {264.00*tclk} {vdd}
+ {264.00*tclk+50p} 0 {268.15*tclk} 0 {268.15*tclk+50p} {vdd} {291.00*tclk} {vdd}
+ {291.00*tclk+50p} 0 {295.45*tclk} 0 {295.45*tclk+50p} {vdd} {318.00*tclk} {vdd}
+ {318.00*tclk+50p} 0 {322.75*tclk} 0 {322.75*tclk+50p} {vdd} {345.00*tclk} {vdd}
+ {345.00*tclk+50p} 0 {349.15*tclk} 0 {349.15*tclk+50p} {vdd} {374.00*tclk} {vdd}
+ {374.00*tclk+50p} 0 {378.45*tclk} 0 {378.45*tclk+50p} {vdd} {403.00*tclk} {vdd}
+ {403.00*tclk+50p} 0 {407.75*tclk} 0 {407.75*tclk+50p} {vdd} {432.00*tclk} {vdd}
+ {432.00*tclk+50p} 0)
Xrst rst_n rst_src dvdd 0 sg13g2_buf_1
Vn0 n0_src 0 PWL(
+ 0 {vdd} {58.00*tclk} {vdd} {58.00*tclk+50p} 0 {121.00*tclk} 0
+ {121.00*tclk+50p} {vdd} {190.00*tclk} {vdd} {190.00*tclk+50p} 0 {265.00*tclk} 0
+ {265.00*tclk+50p} {vdd} {346.00*tclk} {vdd} {346.00*tclk+50p} 0)
Vn1 n1_src 0 PWL(
+ 0 0 {58.00*tclk} 0 {58.00*tclk+50p} {vdd} {190.00*tclk} {vdd}
+ {190.00*tclk+50p} 0 {346.00*tclk} 0 {346.00*tclk+50p} {vdd})
Vn2 n2_src 0 PWL(
+ 0 {vdd} {190.00*tclk} {vdd} {190.00*tclk+50p} 0)
Vn3 n3_src 0 PWL(
+ 0 0 {190.00*tclk} 0 {190.00*tclk+50p} {vdd})
Xn0 n0 n0_src dvdd 0 sg13g2_buf_1
Xn1 n1 n1_src dvdd 0 sg13g2_buf_1
Xn2 n2 n2_src dvdd 0 sg13g2_buf_1
Xn3 n3 n3_src dvdd 0 sg13g2_buf_1

Xdiv avdd 0 clk rst_n n0 n1 n2 n3 out shevrin_div

* next stage: the TDC's first inverter and one logic input
Xtdc tdc_in out dvdd 0 sg13g2_inv_2
Xlogic logic_in out dvdd 0 sg13g2_inv_1
Xwout out 0 cparasitic c=5f

.options method=trap
.control
set num_threads=1
let failures = 0

* run at 50 steps a clock period
let tstep = tclk/50
let tstop = 432.00*tclk
echo "div: transient to $&tstop s in steps of $&tstep s"
tran $&tstep $&tstop
meas tran vdd_run avg v(vs)
let half = vdd_run/2
let clk_ghz = 1e-9/tclk
echo "div_clk_ghz = $&clk_ghz"
let period = tclk

* check every release
let release = 1
foreach n 5 6 7 8 9 10
  let lat_min = 100
  let lat_max = -100
  let duty_min = 100
  let duty_max = 0
  let count_err = 0
  foreach phase 1 2 3
    let t_rel = -1
    let t_up1 = -1
    let t_up2 = -1
    let t_down = -1
    meas tran t_rel when v(rst_n)=$&half rise=$&release
    meas tran t_up1 when v(out)=$&half rise=1 td=$&t_rel
    meas tran t_up2 when v(out)=$&half rise=2 td=$&t_rel
    meas tran t_down when v(out)=$&half fall=1 td=$&t_up1
    * a failed measure keeps the sentinel and counts as a failed check
    let latency = (t_up1 - t_rel)/period - $n
    let cycles = (t_up2 - t_up1)/period
    let duty = 100*(t_down - t_up1)/(t_up2 - t_up1)
    if t_rel < 0 | t_up1 < t_rel | t_up2 < t_up1 | t_down < t_up1
      echo "div_missing_edge_n$n = $&release"
      let latency = 100
      let cycles = 0
      let duty = 0
    end
    let miss = abs(cycles - $n)
    if miss > count_err
      let count_err = miss
    end
    if latency < lat_min
      let lat_min = latency
    end
    if latency > lat_max
      let lat_max = latency
    end
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    let release = release + 1
  end
  echo "div_count_error_n$n = $&count_err"
  echo "div_duty_min_n$n = $&duty_min"
  echo "div_duty_max_n$n = $&duty_max"
  echo "div_latency_min_n$n = $&lat_min"
  echo "div_latency_max_n$n = $&lat_max"
  if count_err > 0.05
    let failures = failures + 1
  end
  if duty_min < 40
    let failures = failures + 1
  end
  if duty_max > 60
    let failures = failures + 1
  end
  if lat_min < -1
    let failures = failures + 1
  end
  if lat_max > 1
    let failures = failures + 1
  end
end

* power at N = 10 over the last full divided cycle, typical corner only
let i_avg = 1
meas tran i_avg avg i(Vsense) from=$&t_up1 to=$&t_up2
let power_mw = 1000*vdd_run*abs(i_avg)
echo "div_power_mw = $&power_mw"
if abs(vdd_run - 1.2) < 0.01
  if power_mw > 0.4
    let failures = failures + 1
  end
end

echo "div_failures = $&failures"
.endc
.end
