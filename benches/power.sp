* twiline analog power for alternating reads and writes at 100 MHz
* ==============================================================================
* power.sp  Analog supply power, reads and writes on word 15
* ==============================================================================

.include $ROOT/benches/twiline_harness.spice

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

let done_level   = -1
let errors_level = -1
let supply       = 1
let reference    = 1
meas tran done_level   find v(report) at=249.5n
meas tran errors_level find v(report) at=251.5n
meas tran supply    avg i(vdd)   from=87.725n to=247.725n
meas tran reference avg i(vrefs) from=87.725n to=247.725n
let done       = floor(done_level * 127 + 0.5)
let bit_errors = floor(errors_level * 127 + 0.5)

* VDD and the VREF source are counted. Drivers and receivers run from VDDL.
let power_uw = -(supply * $&vsup + reference * ($&vsup - 0.15)) * 1e6
if done = 1 & bit_errors = 0 & supply < 0 & abs(reference) < 1e-3
  echo "analog_power_uw = $&power_uw"
else
  echo "Error: power not measured (done = $&done, bit errors = $&bit_errors)"
end
.endc

.end
