DCO tuning range, band overlap and fine DAC settling

* supplies, each through 2 ohms
Vavdd avdd_in 0 {vdd}
Ravdd avdd_in avdd 2
Vbias_vdd bias_vdd_in 0 {vdd}
Rbias_vdd bias_vdd_in bias_vdd 2
Vdvdd dvdd_in 0 {vdd}
Rdvdd dvdd_in dvdd 2

* enables, settle and the stepped fine bit, through kit buffers
Vbias_en bias_en_in 0 {vdd}
Ven en_in 0 pwl(0 0 0.2n 0 0.25n {vdd})
Vsettle settle_in 0 {vdd}
Vfine_t4 fine_t4_in 0 pulse(0 0 0 50p 50p 1u 2u)
Xb_bias_en bias_en bias_en_in dvdd 0 sg13g2_buf_1
Xb_en en en_in dvdd 0 sg13g2_buf_1
Xb_settle settle settle_in dvdd 0 sg13g2_buf_1
Xb_fine_t4 fine_t4 fine_t4_in dvdd 0 sg13g2_buf_1

* static control words, levels set by the control section
* A static bit is driven by a buffer's output stage alone (sg13g2_inv_1 holds the
* same two devices), which halves the cost of these drivers. Each source hangs from
* the supply, so the inverter's output takes the level that the source is given.
* The bias enable and settle keep whole buffers, because the filtered bias gate
* feels their drivers.
Vcrange0 dvdd_in crange0_in 0
Vcrange1 dvdd_in crange1_in 0
Vband0 dvdd_in band0_in 0
Vband1 dvdd_in band1_in 0
Vband2 dvdd_in band2_in 0
Vband3 dvdd_in band3_in 0
Vband4 dvdd_in band4_in 0
Vfine_t0 dvdd_in fine_t0_in 0
Vfine_t1 dvdd_in fine_t1_in 0
Vfine_t2 dvdd_in fine_t2_in 0
Vfine_t3 dvdd_in fine_t3_in 0
Vfine_t5 dvdd_in fine_t5_in 0
Vfine_t6 dvdd_in fine_t6_in 0
Vfine_b0 dvdd_in fine_b0_in 0
Vfine_b1 dvdd_in fine_b1_in 0
Vfine_b2 dvdd_in fine_b2_in 0
Vfine_b3 dvdd_in fine_b3_in 0
Vfine_b4 dvdd_in fine_b4_in 0
Vfine_b5 dvdd_in fine_b5_in 0
Xb_crange0 crange0 crange0_in dvdd 0 sg13g2_inv_1
Xb_crange1 crange1 crange1_in dvdd 0 sg13g2_inv_1
Xb_band0 band0 band0_in dvdd 0 sg13g2_inv_1
Xb_band1 band1 band1_in dvdd 0 sg13g2_inv_1
Xb_band2 band2 band2_in dvdd 0 sg13g2_inv_1
Xb_band3 band3 band3_in dvdd 0 sg13g2_inv_1
Xb_band4 band4 band4_in dvdd 0 sg13g2_inv_1
Xb_fine_t0 fine_t0 fine_t0_in dvdd 0 sg13g2_inv_1
Xb_fine_t1 fine_t1 fine_t1_in dvdd 0 sg13g2_inv_1
Xb_fine_t2 fine_t2 fine_t2_in dvdd 0 sg13g2_inv_1
Xb_fine_t3 fine_t3 fine_t3_in dvdd 0 sg13g2_inv_1
Xb_fine_t5 fine_t5 fine_t5_in dvdd 0 sg13g2_inv_1
Xb_fine_t6 fine_t6 fine_t6_in dvdd 0 sg13g2_inv_1
Xb_fine_b0 fine_b0 fine_b0_in dvdd 0 sg13g2_inv_1
Xb_fine_b1 fine_b1 fine_b1_in dvdd 0 sg13g2_inv_1
Xb_fine_b2 fine_b2 fine_b2_in dvdd 0 sg13g2_inv_1
Xb_fine_b3 fine_b3 fine_b3_in dvdd 0 sg13g2_inv_1
Xb_fine_b4 fine_b4 fine_b4_in dvdd 0 sg13g2_inv_1
Xb_fine_b5 fine_b5 fine_b5_in dvdd 0 sg13g2_inv_1

* bias and oscillator
Xbias bias_vdd 0 bias_en ibias shevrin_bias
Xdco avdd 0 en settle ibias crange0 crange1 band0 band1 band2 band3 band4
+ fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6
+ fine_b0 fine_b1 fine_b2 fine_b3 fine_b4 fine_b5 clk shevrin_dco

* next stages of clk, kit cells in place of the divider's and the output buffer's inputs
Xdiv_load div_in clk dvdd 0 sg13g2_inv_2
Xdiv_next div_out div_in dvdd 0 sg13g2_inv_1
Xout_load out_in clk dvdd 0 sg13g2_inv_1
Xout_next out_out out_in dvdd 0 sg13g2_inv_2

.csparam supply = {vdd}
* Every operating point here fails the direct Newton solve and converges by gmin
* stepping, so the direct attempt is skipped.
.options method=trap noopiter

.control
save v(clk) i(vavdd)
set wr_singlescale
setplot const
let hi = supply
let half = supply / 2
let period = 3n
let best = -1
let best_error = 1
let index = 0

* range pick, band 16 and fine word 256, each range from the lowest current up
alter vband4 dc = $&hi
alter vfine_t0 dc = $&hi
alter vfine_t1 dc = $&hi
alter vfine_t2 dc = $&hi
alter vfine_t3 dc = $&hi
let code = 0
while code < 4
  let level0 = hi * (code - 2 * floor(code / 2))
  let level1 = hi * floor(code / 2)
  alter vcrange0 dc = $&level0
  alter vcrange1 dc = $&level1
  let tstep = period / 50
  let tstop = 4n + 9 * period
  tran $&tstep $&tstop
  meas tran cycles4 trig v(clk) val=$&const.half rise=3 targ v(clk) val=$&const.half rise=7
  set measured = "$&cycles4"
  set name = "$&const.code"
  wrdata range{$name}.txt v(clk) i(vavdd)
  destroy all
  setplot const
  let period = $measured / 4
  let error = abs(1 / period / 600e6 - 1)
  if error < best_error
    let best_error = error
    let best = code
    let best_period = period
  end
  let code = code + 1
end
print best > picked.txt

* every band at fine words 0 and 511 in the picked range
let level0 = hi * (best - 2 * floor(best / 2))
let level1 = hi * floor(best / 2)
alter vcrange0 dc = $&level0
alter vcrange1 dc = $&level1
alter vband4 dc = 0
alter vfine_t0 dc = 0
alter vfine_t1 dc = 0
alter vfine_t2 dc = 0
alter vfine_t3 dc = 0
* the bank spans about 2.2 to 1 from band 16 to band 0
let period = best_period / 2.4
let pass = 0
while pass < 2
  let level = hi * pass
  alter vfine_t0 dc = $&level
  alter vfine_t1 dc = $&level
  alter vfine_t2 dc = $&level
  alter vfine_t3 dc = $&level
  alter vfine_t4 pulse = [ $&level $&level 0 50p 50p 1u 2u ]
  alter vfine_t5 dc = $&level
  alter vfine_t6 dc = $&level
  alter vfine_b0 dc = $&level
  alter vfine_b1 dc = $&level
  alter vfine_b2 dc = $&level
  alter vfine_b3 dc = $&level
  alter vfine_b4 dc = $&level
  alter vfine_b5 dc = $&level
  let step = 0
  while step < 32
    let band = step + pass * (31 - 2 * step)
    let level0 = hi * (band - 2 * floor(band / 2))
    let level1 = hi * (floor(band / 2) - 2 * floor(band / 4))
    let level2 = hi * (floor(band / 4) - 2 * floor(band / 8))
    let level3 = hi * (floor(band / 8) - 2 * floor(band / 16))
    let level4 = hi * floor(band / 16)
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    alter vband3 dc = $&level3
    alter vband4 dc = $&level4
    * A band point reads only its mean frequency, so it runs at 25 steps a period.
    * Against 50 steps, that lowers the band frequencies by up to 0.35% and the least
    * overlap by up to 1.5 points. The range pick keeps 50, because its period also
    * times the settling runs.
    let tstep = period / 25
    let tstop = 3.5n + 9 * period
    tran $&tstep $&tstop 0 $&tstep
    meas tran cycles4 trig v(clk) val=$&const.half rise=3 targ v(clk) val=$&const.half rise=7
    set measured = "$&cycles4"
    set name = "$&const.band"
    set fine = "$&const.pass"
    wrdata band{$name}_fine{$fine}.txt v(clk) i(vavdd)
    destroy all
    setplot const
    let period = $measured / 4
    let step = step + 1
  end
  let pass = pass + 1
end

* band 16 at fine word 256 for the settling runs
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vband3 dc = 0
alter vband4 dc = $&hi
alter vfine_t4 pulse = [ 0 0 0 50p 50p 1u 2u ]
alter vfine_t5 dc = 0
alter vfine_t6 dc = 0
alter vfine_b0 dc = 0
alter vfine_b1 dc = 0
alter vfine_b2 dc = 0
alter vfine_b3 dc = 0
alter vfine_b4 dc = 0
alter vfine_b5 dc = 0
let tstep = best_period / 50
let step_at = 0.3n + 10 * best_period

* start and a 64-LSB fine step (256 to 320), with settle high and then low
* The bias runs from time zero, as it does 2 us ahead of en in the start-up sequence.
let pass = 0
while pass < 2
  let level = hi * (1 - pass)
  alter vsettle dc = $&level
  alter vfine_t4 pulse = [ 0 0 0 50p 50p 1u 2u ]
  let tstop = 0.3n + 25 * best_period
  tran $&tstep $&tstop
  set name = "$&const.pass"
  wrdata start{$name}.txt v(clk) i(vavdd)
  destroy all
  setplot const
  alter vfine_t4 pulse = [ 0 $&hi $&step_at 50p 50p 1u 2u ]
  let tstop = step_at + 25 * best_period
  tran $&tstep $&tstop
  set name = "$&const.pass"
  wrdata step{$name}.txt v(clk) i(vavdd)
  destroy all
  setplot const
  let pass = pass + 1
end
let step_time = step_at + 50p
print step_time > step_time.txt
.endc
.end
