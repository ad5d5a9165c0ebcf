* twiline analog power for alternating reads and writes at 100 MHz
* ==============================================================================
* power.sp  Analog supply power, reads and writes on words 15 and 0
* ==============================================================================

.include $ROOT/cells/twiline_macro_power.spice
.include $ROOT/benches/twiline_host.spice

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* Rows 0 and 15 are transistors in this netlist, so no write fights the fixed
* level of a load cell.

Xmacro a0 a1 a2 a3 wlen we lo pre_n sae
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ vref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd 0 twiline_macro_power

* 400 MHz bench clock
VCLK clk_src 0 PULSE(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)

* The extracted tile and columns took over 15 minutes at the sign-off
* tolerance, so the deck uses the simulator's usual relative tolerance. KLU
* takes a fifth off the run and moves the figures by about 0.01 uW.
.options reltol=1e-3 klu

.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/power_seq.vvp"] delay=100p

* ------------------------------------------------------------------------------
* Report select
* ------------------------------------------------------------------------------
* The program repeats every eight accesses (80 ns): write 15 AAAA, read 15,
* write 0 AAAA, read 0, write 15 5555, read 15, write 0 5555, read 0. Every
* address line moves before each write, every written cell flips and every
* read returns eight zeros. Access k starts at 7.725 ns + k * 10 ns. The first
* period warms up, the next two (accesses 8 to 23) are averaged, two more
* accesses follow the window, and done is flagged at 267.725 ns.

VSEL1 sel1_src 0 PWL(0 0 271.9n 0 271.95n {vdd})
VSEL0 sel0_src 0 PWL(0 0 269.9n 0 269.95n {vdd} 271.9n {vdd} 271.95n 0 273.9n 0 273.95n {vdd})

.csparam vsup={vdd}

.control
save v(report) i(vdd) i(vrefs)
* ngspice drops trtol from 7 to 1 when XSPICE devices are present, which
* nearly doubles the time points. xtrtol keeps the usual 7.
set xtrtol=7
tran 500p 276n

* ------------------------------------------------------------------------------
* Energy over two periods of the program
* ------------------------------------------------------------------------------
* The figures are for words 15 and 0 written with AAAA and 5555 in turn, each
* write followed by a read of the same word.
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
meas tran done_level   find v(report) at=269.5n
meas tran errors_level find v(report) at=271.5n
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
