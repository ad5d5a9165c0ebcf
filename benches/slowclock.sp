* twiline data retention with stretched first cycles
* ==============================================================================
* slowclock.sp  Stretched write and read cycles, then every word read back
* ==============================================================================

.include $ROOT/build/slowclock/slowclock_clock.spice
.include $ROOT/benches/twiline_harness.spice

* The run is a functional check, as the pattern is.
.options reltol=1e-3

.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/slowclock_seq.vvp"] delay=100p

.csparam vsup={vdd}
.csparam tdone={t_done}
.csparam tend={t_end}
.csparam stretch_write={write_stretch}
.csparam stretch_read={read_stretch}

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Every word is written with the inverse checkerboard. The first cycle of a
* write of word 15 is then stretched, while every loop gate of the array is
* open, and the first cycle of a read of word 15, while its bitline floats.
* All words are read back after them.

.control
save v(report) v(xmacro.bl15)
set xtrtol=7
tran 500p $&tend

let t_first  = tdone + 1.775e-9
let t_second = tdone + 3.775e-9
let t_third  = tdone + 5.775e-9
let t_fourth = tdone + 7.775e-9
let done_level    = -1
let errors_level  = -1
let correct_level = -1
let checked_level = -1
meas tran done_level    find v(report) at=$&t_first
meas tran errors_level  find v(report) at=$&t_second
meas tran correct_level find v(report) at=$&t_third
meas tran checked_level find v(report) at=$&t_fourth

let done          = floor(done_level * 127 + 0.5)
let bit_errors    = floor(errors_level * 127 + 0.5)
let words_correct = floor(correct_level * 127 + 0.5)
let bits_checked  = floor(checked_level * 127 + 0.5)
let write_us      = stretch_write * 1e6
let read_us       = stretch_read * 1e6

let measured = errors_level >= 0 & correct_level >= 0 & checked_level >= 0
if done = 1 & measured
  echo "write_cycle_us = $&write_us"
  echo "read_cycle_us = $&read_us"
  echo "slow_bit_errors = $&bit_errors"
  echo "slow_words_correct = $&words_correct"
  echo "slow_bits_checked = $&bits_checked"
else
  echo "Error: the access sequence did not finish (done = $&done)"
end
.endc

.end
