* twiline hold leakage per bit
* ==============================================================================
* leakage.sp  hold leakage of one cell, both stored states
* ==============================================================================

* ------------------------------------------------------------------------------
* Hold condition
* ------------------------------------------------------------------------------
* One cell per stored state, each with its own supply source and precharged
* bitline. WL and PRE_N are held low and the loop is closed. LC is fed from the
* cell's own supply, so the loop gate's gate leakage is counted.

VDD0  vdd0 0  {vdd}
VDD1  vdd1 0  {vdd}
VLOW  lows 0  0
RWL   lows wl   300
RPRE  lows pre_n 300
RLCN  lows lcn  300
RLC0  vdd0 lc0  300
RLC1  vdd1 lc1  300

Xpre0  bl0 pre_n vdd0 twiline_precharge
Xcell0 bl0 wl lc0 lcn q0 qb0 vdd0 0 twiline_cell

Xpre1  bl1 pre_n vdd1 twiline_precharge
Xcell1 bl1 wl lc1 lcn q1 qb1 vdd1 0 twiline_cell

* ------------------------------------------------------------------------------
* Stored states
* ------------------------------------------------------------------------------
* The states are written by initial conditions on the first operating point,
* then held for 200 ns, and the current is averaged over the last 50 ns.

.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0

.control
save v(q0) v(q1) i(vdd0) i(vdd1)
tran 100p 200n

meas tran q0_end find v(q0) at=200n
meas tran q1_end find v(q1) at=200n
meas tran i0 avg i(vdd0) from=150n to=200n
meas tran i1 avg i(vdd1) from=150n to=200n

if q0_end > 0.1 * $&vsup
  echo "Error: the cell storing 0 lost its state"
end
if q1_end < 0.9 * $&vsup
  echo "Error: the cell storing 1 lost its state"
end

let leak0 = -i0 * 1e9
let leak1 = -i1 * 1e9
let worst = (leak0 + leak1 + abs(leak0 - leak1)) / 2
echo "hold_leak_q0_na = $&leak0"
echo "hold_leak_q1_na = $&leak1"
echo "hold_leak_na = $&worst"
.endc

.csparam vsup={vdd}

.end
