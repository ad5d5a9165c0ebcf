* twiline hold power of one cell in each stored state
* ==============================================================================
* cell_hold.sp  hold power of one 7T cell, worst stored state
* ==============================================================================

* ------------------------------------------------------------------------------
* Hold condition
* ------------------------------------------------------------------------------
* Each cell has its own supply, which also feeds its precharge device and its
* LC line, so that the bitline leakage through N1 and the gate leakage of N6
* are counted. WL, PRE_N and LC_N are low through 300 Ohm.

VDD0  vdd0 0    {vdd}
VDD1  vdd1 0    {vdd}
VLOW  lows 0    0
RWL   lows wl   300
RPRE  lows pre_n 300
RLCN  lows lcn  300
RLC0  vdd0 lc0  300
RLC1  vdd1 lc1  300

Xpre0  bl0 pre_n vdd0 twiline_precharge
Xcell0 bl0 wl lc0 lcn q0 qb0 vdd0 0 twiline_cell
Xpre1  bl1 pre_n vdd1 twiline_precharge
Xcell1 bl1 wl lc1 lcn q1 qb1 vdd1 0 twiline_cell

.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0

* ------------------------------------------------------------------------------
* Cell widths
* ------------------------------------------------------------------------------
* Widths of zero keep the cell as drawn. Other widths (in metres) are set on
* the schematic cell with alterparam, as in the snm bench.

.param wdrv=0 wload=0

.csparam vsup={vdd}
.csparam cell_wdrv={wdrv}
.csparam cell_wload={wload}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The states are set by initial conditions and held for 200 ns, and the supply
* currents are averaged over the last 50 ns.

.control
if $&cell_wdrv > 0 | $&cell_wload > 0
  alterparam twiline_cell wdrv = $&cell_wdrv
  alterparam twiline_cell wload = $&cell_wload
  reset
end

save v(q0) v(q1) i(vdd0) i(vdd1)
tran 100p 200n

let q0_end = -1
let q1_end = -1
let supply0 = 1
let supply1 = 1
meas tran q0_end  find v(q0) at=200n
meas tran q1_end  find v(q1) at=200n
meas tran supply0 avg i(vdd0) from=150n to=200n
meas tran supply1 avg i(vdd1) from=150n to=200n

let valid = 1
if q0_end < -0.5 | q0_end > 0.1 * $&vsup
  echo "Error: the cell storing 0 lost its state (Q at $&q0_end V)"
  let valid = 0
end
if q1_end < 0.9 * $&vsup
  echo "Error: the cell storing 1 lost its state (Q at $&q1_end V)"
  let valid = 0
end
if supply0 >= 0 | supply1 >= 0
  echo "Error: a hold current was not measured"
  let valid = 0
end

let hold0 = -supply0 * $&vsup * 1e9
let hold1 = -supply1 * $&vsup * 1e9
let worst = (hold0 + hold1 + abs(hold0 - hold1)) / 2
if valid = 1
  echo "cell_hold0_nw = $&hold0"
  echo "cell_hold1_nw = $&hold1"
  echo "cell_hold_nw = $&worst"
else
  echo "Error: hold power not measured"
end
.endc

.end
