* twiline analog power for alternating reads and writes at 100 MHz
* ==============================================================================
* power.sp  Analog supply power, reads and writes on word 15
* ==============================================================================

.include $ROOT/benches/twiline_harness.spice

* 400 MHz bench clock
VCLK clk_src 0 PULSE(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)

* The extracted tile and columns took over 15 minutes at the sign-off
* tolerance, so the deck uses the simulator's usual relative tolerance.
.options reltol=1e-3

.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/power_seq.vvp"] delay=100p

* ------------------------------------------------------------------------------
* Report select
* ------------------------------------------------------------------------------
* Word 15 is written with AAAA and 5555 in turn, each write followed by a read,
* so eight bitlines swing in every access. Word 15 is used because all of its
* cells are transistors, and a load cell's fixed level would fight the write
* driver. Access k starts at 7.725 ns + k * 10 ns. The first eight accesses
* warm up, the next sixteen (eight read and write pairs) are averaged, and done
* is flagged at 247.725 ns.

VSEL1 sel1_src 0 PWL(0 0 251.9n 0 251.95n {vdd})
VSEL0 sel0_src 0 PWL(0 0 249.9n 0 249.95n {vdd} 251.9n {vdd} 251.95n 0 253.9n 0 253.95n {vdd})

.csparam vsup={vdd}

.control
save v(report) i(vdd) i(vrefs)
* ngspice drops trtol from 7 to 1 when XSPICE devices are present, which
* nearly doubles the time points. xtrtol keeps the usual 7.
set xtrtol=7
tran 500p 256n

* ------------------------------------------------------------------------------
* Energy over the sixteen averaged accesses
* ------------------------------------------------------------------------------
* Counted: VDD, which feeds the cells, the periphery and the macro's own line
* drivers, and the VREF source. Not counted: the controller and the logic
* buffers on VDDL that feed the macro's pins, and the output receivers.
* The net figure nets out the charge that the boost rail returns to VDD after a
* write. The drawn figure counts only current taken from VDD, so it is the
* larger of the two.

let done_level   = -1
let errors_level = -1
let supply       = 1
let drawn        = 1
let reference    = 1
meas tran done_level   find v(report) at=249.5n
meas tran errors_level find v(report) at=251.5n
meas tran supply    avg i(vdd)   from=87.725n to=247.725n
meas tran reference avg i(vrefs) from=87.725n to=247.725n
let supply_drawn = (i(vdd) - abs(i(vdd))) / 2
meas tran drawn     avg supply_drawn from=87.725n to=247.725n
let done       = floor(done_level * 127 + 0.5)
let bit_errors = floor(errors_level * 127 + 0.5)

let power_uw = -(supply * $&vsup + reference * ($&vsup - 0.15)) * 1e6
let drawn_uw = -(drawn * $&vsup + reference * ($&vsup - 0.15)) * 1e6
if done = 1 & bit_errors = 0 & supply < 0 & drawn <= supply & abs(reference) < 1e-3
  echo "analog_power_uw = $&power_uw"
  echo "analog_power_drawn_uw = $&drawn_uw"
else
  echo "Error: power not measured (done = $&done, bit errors = $&bit_errors)"
end
.endc

.end
