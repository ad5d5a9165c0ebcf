* twiline reset in the first cycle of a write through the co-simulated controller
* ==============================================================================
* reset.sp  Reset during a write, other words read back
* ==============================================================================

.include $ROOT/benches/twiline_harness.spice

* 400 MHz bench clock
VCLK clk_src 0 PULSE(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)

* A functional check, at the pattern run's tolerance and integration
.options reltol=1e-3 klu method=trap
.csparam vsup={vdd}

.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/reset_seq.vvp"] delay=100p

* ------------------------------------------------------------------------------
* Stored words
* ------------------------------------------------------------------------------
* The transistor bits of words 0 to 3 (the tile) and of words 7, 11, 13 and 14
* (one address bit away from 15) start at 1, and the host expects FFFF there.

.ic v(xmacro.xtile.q_0_12)={vdd} v(xmacro.xtile.qb_0_12)=0
.ic v(xmacro.xtile.q_0_13)={vdd} v(xmacro.xtile.qb_0_13)=0
.ic v(xmacro.xtile.q_0_14)={vdd} v(xmacro.xtile.qb_0_14)=0
.ic v(xmacro.xtile.q_0_15)={vdd} v(xmacro.xtile.qb_0_15)=0
.ic v(xmacro.xtile.q_1_12)={vdd} v(xmacro.xtile.qb_1_12)=0
.ic v(xmacro.xtile.q_1_13)={vdd} v(xmacro.xtile.qb_1_13)=0
.ic v(xmacro.xtile.q_1_14)={vdd} v(xmacro.xtile.qb_1_14)=0
.ic v(xmacro.xtile.q_1_15)={vdd} v(xmacro.xtile.qb_1_15)=0
.ic v(xmacro.xtile.q_2_12)={vdd} v(xmacro.xtile.qb_2_12)=0
.ic v(xmacro.xtile.q_2_13)={vdd} v(xmacro.xtile.qb_2_13)=0
.ic v(xmacro.xtile.q_2_14)={vdd} v(xmacro.xtile.qb_2_14)=0
.ic v(xmacro.xtile.q_2_15)={vdd} v(xmacro.xtile.qb_2_15)=0
.ic v(xmacro.xtile.q_3_12)={vdd} v(xmacro.xtile.qb_3_12)=0
.ic v(xmacro.xtile.q_3_13)={vdd} v(xmacro.xtile.qb_3_13)=0
.ic v(xmacro.xtile.q_3_14)={vdd} v(xmacro.xtile.qb_3_14)=0
.ic v(xmacro.xtile.q_3_15)={vdd} v(xmacro.xtile.qb_3_15)=0
.ic v(xmacro.xarray.q_7_15)={vdd} v(xmacro.xarray.qb_7_15)=0
.ic v(xmacro.xarray.q_11_15)={vdd} v(xmacro.xarray.qb_11_15)=0
.ic v(xmacro.xarray.q_13_15)={vdd} v(xmacro.xarray.qb_13_15)=0
.ic v(xmacro.xarray.q_14_15)={vdd} v(xmacro.xarray.qb_14_15)=0

* ------------------------------------------------------------------------------
* Report select
* ------------------------------------------------------------------------------
* The write of 0000 into word 15 starts at 7.725 ns and the host resets the
* controller at 8.975 ns, with the loop gates open, until 11.475 ns. The eight
* words are read back from 17.725 ns and done is flagged at 97.725 ns. The
* report then shows done, bit_errors, words_correct and bits_checked in turn,
* each for 2 ns.

VSEL1 sel1_src 0 PWL(0 0 101.9n 0 101.95n {vdd})
VSEL0 sel0_src 0 PWL(0 0 99.9n 0 99.95n {vdd} 101.9n {vdd} 101.95n 0 103.9n 0 103.95n {vdd})

.control
save v(report) v(xmacro.wl15) v(xmacro.wl0)
set xtrtol=7
tran 500p 106n

let done_level    = -1
let errors_level  = -1
let correct_level = -1
let checked_level = -1
meas tran done_level    find v(report) at=99.5n
meas tran errors_level  find v(report) at=101.5n
meas tran correct_level find v(report) at=103.5n
meas tran checked_level find v(report) at=105.5n

* The cut write's wordline must have been up when the reset fell.
let wl15_level = -1
meas tran wl15_level find v(xmacro.wl15) at=8.9n

let done          = floor(done_level * 127 + 0.5)
let bit_errors    = floor(errors_level * 127 + 0.5)
let words_correct = floor(correct_level * 127 + 0.5)
let bits_checked  = floor(checked_level * 127 + 0.5)

let measured = errors_level >= 0 & correct_level >= 0 & checked_level >= 0
if done = 1 & measured & wl15_level > 0.9 * $&vsup
  echo "reset_bit_errors = $&bit_errors"
  echo "reset_words_correct = $&words_correct"
  echo "reset_bits_checked = $&bits_checked"
else
  echo "Error: the reset sequence did not finish (done = $&done, WL15 at the reset $&wl15_level V)"
end
.endc

.end
