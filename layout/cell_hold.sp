* twiline drawn cell hold leakage
* ==============================================================================
* cell_hold.sp  hold leakage of the extracted cell, both stored states
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Hold condition
* ------------------------------------------------------------------------------
* Each cell has its own supply. The bitline is held at VDD through 1 kOhm in
* place of the precharge device, and LC through 300 Ohm, so that bitline and
* gate leakage are counted with the supply current.

VCELL0 vcell0 0  {vdd}
VCELL1 vcell1 0  {vdd}
VLOW   low    0  0
RBL0   vcell0 bl0  1k
RBL1   vcell1 bl1  1k
RLC0   vcell0 lc0  300
RLC1   vcell1 lc1  300
RWL0   low    wl0  200
RWL1   low    wl1  200
RLN0   low    lcn0 200
RLN1   low    lcn1 200
Xcell0 bl0 wl0 lc0 lcn0 q0 qb0 vcell0 0 twiline_cell
Xcell1 bl1 wl1 lc1 lcn1 q1 qb1 vcell1 0 twiline_cell
.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save i(vcell0) i(vcell1) v(q0) v(q1)
tran 100p 40n

let cell0 = 1
let cell1 = 1
let state0 = 0
let state1 = 0
meas tran cell0 avg i(vcell0) from=20n to=40n
meas tran cell1 avg i(vcell1) from=20n to=40n
meas tran state0 find v(q0) at=39.9n
meas tran state1 find v(q1) at=39.9n

let valid = 1
if state0 > vsup / 2 | state1 < vsup / 2
  echo "Error: a cell lost its state (Q at $&state0 V and $&state1 V)"
  let valid = 0
end
if cell0 >= 0 | cell1 >= 0
  echo "Error: a hold current was not measured"
  let valid = 0
end

let leak0 = -cell0 * 1e9
let leak1 = -cell1 * 1e9
let worst = (leak0 + leak1 + abs(leak0 - leak1)) / 2
if valid = 1
  echo "cell_leak_q0_na = $&leak0"
  echo "cell_leak_q1_na = $&leak1"
  echo "cell_leak_na = $&worst"
end
.endc

.end
