* twiline checkerboard and inverse through the co-simulated controller
* ==============================================================================
* pattern.sp  Checkerboard and inverse on every transistor bit
* ==============================================================================

.include $ROOT/benches/twiline_harness.spice

* 400 MHz bench clock
VCLK clk_src 0 PULSE(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)

* The run is a functional check, so it uses the simulator's usual relative
* tolerance and trapezoidal integration to stay within its time budget. KLU
* and the trapezoidal rule cut the run by about a third together.
.options reltol=1e-3 klu method=trap

.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pattern_seq.vvp"] delay=100p

* ------------------------------------------------------------------------------
* Report select
* ------------------------------------------------------------------------------
* 64 accesses start at 7.725 ns, 10 ns apart, and the sequencer flags done
* at 647.725 ns. The report then shows done, bit_errors, words_correct and
* bits_checked in turn, each for 2 ns.

VSEL1 sel1_src 0 PWL(0 0 651.9n 0 651.95n {vdd})
VSEL0 sel0_src 0 PWL(0 0 649.9n 0 649.95n {vdd} 651.9n {vdd} 651.95n 0 653.9n 0 653.95n {vdd})

.control
save v(report)
* ngspice drops trtol from 7 to 1 when XSPICE devices are present, which
* nearly doubles the time points. xtrtol keeps the usual 7.
set xtrtol=7
tran 500p 656n

let done_level    = -1
let errors_level  = -1
let correct_level = -1
let checked_level = -1
meas tran done_level    find v(report) at=649.5n
meas tran errors_level  find v(report) at=651.5n
meas tran correct_level find v(report) at=653.5n
meas tran checked_level find v(report) at=655.5n

let done          = floor(done_level * 127 + 0.5)
let bit_errors    = floor(errors_level * 127 + 0.5)
let words_correct = floor(correct_level * 127 + 0.5)
let bits_checked  = floor(checked_level * 127 + 0.5)

let measured = errors_level >= 0 & correct_level >= 0 & checked_level >= 0
if done = 1 & measured
  echo "bit_errors = $&bit_errors"
  echo "words_correct = $&words_correct"
  echo "bits_checked = $&bits_checked"
else
  echo "Error: the access sequence did not finish (done = $&done)"
end
.endc

.end
