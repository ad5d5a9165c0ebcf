* twiline hold leakage per bit
* ==============================================================================
* leakage.sp  hold leakage of the whole macro, every cell as transistors
* ==============================================================================

.include $ROOT/cells/twiline_macro_hold.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/leakage_states.spice

.csparam vsup={vdd}

* KLU solves the two whole macros several times faster than the default solver.
.options klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each macro has its own VDD and VREF sources, so the two stored patterns are
* measured apart. The output receivers run from VDDL and are not counted.

VDD0   vdd0   0  {vdd}
VDD1   vdd1   0  {vdd}
VDDL   vddl   0  {vdd}
VREF0  vrefs0 0  {vdd - 0.15}
VREF1  vrefs1 0  {vdd - 0.15}
RREF0  vrefs0 vref0  1k
RREF1  vrefs1 vref1  1k

* ------------------------------------------------------------------------------
* Hold condition
* ------------------------------------------------------------------------------
* Every control pin is low through 200 Ohm: wordlines off, precharge on, loop
* gates closed, write drivers released and sense amplifiers in reset.

VLOW   lows   0  0
RLOW   lows   low  200

Xhold0 low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ vref0 out0_0 out0_1 out0_2 out0_3 out0_4 out0_5 out0_6 out0_7
+ out0_8 out0_9 out0_10 out0_11 out0_12 out0_13 out0_14 out0_15
+ vdd0 0 twiline_macro_hold

Xhold1 low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ vref1 out1_0 out1_1 out1_2 out1_3 out1_4 out1_5 out1_6 out1_7
+ out1_8 out1_9 out1_10 out1_11 out1_12 out1_13 out1_14 out1_15
+ vdd1 0 twiline_macro_hold

* ------------------------------------------------------------------------------
* Output receivers
* ------------------------------------------------------------------------------

.subckt leakage_receivers O0 O1 O2 O3 O4 O5 O6 O7 O8 O9 O10 O11 O12 O13 O14 O15 VDDL
X0  Y0  O0  VDDL 0 sg13g2_buf_1
X1  Y1  O1  VDDL 0 sg13g2_buf_1
X2  Y2  O2  VDDL 0 sg13g2_buf_1
X3  Y3  O3  VDDL 0 sg13g2_buf_1
X4  Y4  O4  VDDL 0 sg13g2_buf_1
X5  Y5  O5  VDDL 0 sg13g2_buf_1
X6  Y6  O6  VDDL 0 sg13g2_buf_1
X7  Y7  O7  VDDL 0 sg13g2_buf_1
X8  Y8  O8  VDDL 0 sg13g2_buf_1
X9  Y9  O9  VDDL 0 sg13g2_buf_1
X10 Y10 O10 VDDL 0 sg13g2_buf_1
X11 Y11 O11 VDDL 0 sg13g2_buf_1
X12 Y12 O12 VDDL 0 sg13g2_buf_1
X13 Y13 O13 VDDL 0 sg13g2_buf_1
X14 Y14 O14 VDDL 0 sg13g2_buf_1
X15 Y15 O15 VDDL 0 sg13g2_buf_1
.ends leakage_receivers

Xrcv0 out0_0 out0_1 out0_2 out0_3 out0_4 out0_5 out0_6 out0_7
+ out0_8 out0_9 out0_10 out0_11 out0_12 out0_13 out0_14 out0_15 vddl leakage_receivers
Xrcv1 out1_0 out1_1 out1_2 out1_3 out1_4 out1_5 out1_6 out1_7
+ out1_8 out1_9 out1_10 out1_11 out1_12 out1_13 out1_14 out1_15 vddl leakage_receivers

* ------------------------------------------------------------------------------
* One cell alone
* ------------------------------------------------------------------------------
* Printed beside the macro figure. Each cell has its own supply and a
* precharged bitline, and LC is fed from that supply so that the loop gate's
* gate leakage is counted.

VCELL0 vcell0 0  {vdd}
VCELL1 vcell1 0  {vdd}
RLC0   vcell0 lc0  300
RLC1   vcell1 lc1  300
Xpre0  bl0 low vcell0 twiline_precharge
Xcell0 bl0 low lc0 low q0 qb0 vcell0 0 twiline_cell
Xpre1  bl1 low vcell1 twiline_precharge
Xcell1 bl1 low lc1 low q1 qb1 vcell1 0 twiline_cell
.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The states are set by initial conditions on the first operating point and
* held for 100 ns, and the currents are averaged over the last 40 ns.

.control
save i(vdd0) i(vdd1) i(vref0) i(vref1) i(vcell0) i(vcell1)
+ v(lost_xhold0) v(lost_xhold1) v(q0) v(q1)
tran 200p 100n

let lost0 = -1
let lost1 = -1
let supply0 = 1
let supply1 = 1
let reference0 = 1
let reference1 = 1
let cell0 = 1
let cell1 = 1
meas tran lost0 find v(lost_xhold0) at=100n
meas tran lost1 find v(lost_xhold1) at=100n
meas tran supply0    avg i(vdd0)   from=60n to=100n
meas tran supply1    avg i(vdd1)   from=60n to=100n
meas tran reference0 avg i(vref0)  from=60n to=100n
meas tran reference1 avg i(vref1)  from=60n to=100n
meas tran cell0      avg i(vcell0) from=60n to=100n
meas tran cell1      avg i(vcell1) from=60n to=100n

let valid = 1
if lost0 <> 0 | lost1 <> 0
  echo "Error: cells lost their state (all 0: $&lost0, all 1: $&lost1)"
  let valid = 0
end
if supply0 >= 0 | supply1 >= 0 | cell0 >= 0 | cell1 >= 0
  echo "Error: a hold current was not measured"
  let valid = 0
end

* per bit, from VDD and VREF
let leak0 = -(supply0 + reference0) / 256 * 1e9
let leak1 = -(supply1 + reference1) / 256 * 1e9
let worst = (leak0 + leak1 + abs(leak0 - leak1)) / 2
let cell_leak0 = -cell0 * 1e9
let cell_leak1 = -cell1 * 1e9
let cell_worst = (cell_leak0 + cell_leak1 + abs(cell_leak0 - cell_leak1)) / 2
if valid = 1
  echo "hold_leak_all0_na = $&leak0"
  echo "hold_leak_all1_na = $&leak1"
  echo "hold_leak_na = $&worst"
  echo "hold_leak_cell_na = $&cell_worst"
else
  echo "Error: hold leakage not measured"
end
.endc

.end
