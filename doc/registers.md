# Loop control registers

The loop control logic (`shevrin_ctrl`) holds sixteen 16-bit registers on a 4-bit address. You write a register by presenting `reg_addr` and `reg_wdata` with `reg_we` asserted, and the write takes effect on the next falling edge of `clk_ref`. A read returns the addressed register on `reg_rdata` after the next falling edge. Bits not listed read as zero.

## Register map

| Address | Name | Bits | Reset | Use |
|---|---|---|---|---|
| 0x0 | CTRL | 0 `bias_en`, 1 `dco_en`, 2 `settle`, 3 `div_run`, 4 `loop_run`, 5 `locked`, 6 `cal_done`, 7 `cal_fail` | 0x0000 | Start-up and status outputs. `div_run` releases the divider through `div_rst_n` on the next rising edge of `clk_ref`. `loop_run` lets the filter update. Bits 5 to 7 drive the status outputs until the sequencer takes them over. |
| 0x1 | NDIV | 3:0 | 10 | Target N, driven on `n_sel`. A write outside 5 to 10 is clamped to the nearer end. |
| 0x2 | RANGE | 1:0 | 0 | Coarse current range, driven on `crange`. |
| 0x3 | BAND | 4:0 | 16 | Live band word, driven on `band`. PRESET overwrites it. |
| 0x4 | TSEL | 3:0 | 5 | N of the table entry that TBAND, TINTEG, TFRAC and TGAIN address, clamped to 5 to 10. |
| 0x5 | TBAND | 4:0 | 16 | Stored band of the selected N. |
| 0x6 | TINTEG | 8:0 | 256 | Integer part of the stored integrator of the selected N. |
| 0x7 | TFRAC | 9:0 | 0 | Fraction of the stored integrator, in 1/1024 LSB. |
| 0x8 | TGAIN | 7:0 | 64 | Stored normalisation gain g of the selected N. |
| 0x9 | KP | 7:0 `kp`, 11:8 `kshift` | 0x0717 | Proportional gain and integrator shift. |
| 0xA | SAT | 5:0 | 32 | Saturation code S, in steps, for the proportional path. A write above 56 stores 56. The integrator takes -11 or +9 half steps on a saturated code. |
| 0xB | PRESET | | | A write of any value loads the band, integrator and g stored for the current N into the live loop. A read returns the live g. |
| 0xC | FINE | 8:0 | 256 | Live fine word (read only). |
| 0xD | CODE | 15:0 | 0 | Last TDC code in half steps, sign-extended (read only). |
| 0xE | INTEG | 8:0 | 256 | Integer part of the live integrator (read only). |
| 0xF | IFRAC | 9:0 | 0 | Fraction of the live integrator (read only). |

INTEG and IFRAC are read in two accesses. Clear `loop_run` first if you need a consistent pair.

## Word formats

| Word | Width | Format | Note |
|---|---|---|---|
| TDC code | 8 bits signed | half steps | 2 count - 13 for a count of 1 to 11, -2S at count 0 and +2S at count 12 |
| g | 8 bits unsigned | 2 integer, 6 fractional bits | 64 is a gain of 1 |
| kp | 8 bits unsigned | 4 integer, 4 fractional bits | LSB per full TDC step at g = 1, reset 23 (1.4375) |
| kshift | 4 bits | | ki = kp / 2^kshift |
| Integrator | 19 bits unsigned | 9 integer, 10 fractional bits | clamped to 0 and 511.0 |
| Fine word | 9 bits unsigned | | `fine_t` is the thermometer of bits 8:6, `fine_b` is bits 5:0 |

## Loop arithmetic

The TDC outputs are captured on the falling edge half a cycle after the rising edge that sampled them. Even taps arrive inverted and are flipped back before the ones are counted, so a bubble in the line changes nothing. A positive code means that the divided clock is early.

On the next falling edge the filter computes, in this order:

1. e = code · g, in units of 2^-7 TDC steps.
2. p = -kp · e, in units of 2^-11 fine LSB.
3. The integrator adds p / 2^(kshift+1) rounded half up to its 2^-10 LSB, then clamps.
4. The fine word is the new integrator plus p, rounded half up to a whole LSB and clamped to 0 to 511.

The band and fine words therefore change 1.5 reference cycles after the sample. With `loop_run` low the integrator holds and the fine word is the integrator rounded. A higher fine word is a faster DCO.
