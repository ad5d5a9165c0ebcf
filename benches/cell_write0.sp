* twiline write of 0 into one cell storing 1
* ==============================================================================
* cell_write0.sp  write-0 margin of one 7T cell
* ==============================================================================

.param boost=1.2

* ------------------------------------------------------------------------------
* Write condition
* ------------------------------------------------------------------------------
* At 1 ns the wordline rises to boost x VDD with a 50 ps edge through 300 Ohm.
* The loop gate stays closed, as the write driver leaves it on a write of 0,
* so N1 pulls Q down against P4. The bitline is held at 0 V as the write
* driver holds it for a 0, and carries a 20 fF column.

VDD   vdd  0    {vdd}
VWL   wls  0    PWL(0 0  0.975n 0  1.025n {boost*vdd})
RWL   wls  wl   300
VLC   lcs  0    {vdd}
RLC   lcs  lc   300
VLCN  lcns 0    0
RLCN  lcns lcn  300
VBL   bls  0    0
RBL   bls  bl   300
CBL   bl   0    20f

Xcell bl wl lc lcn q qb vdd 0 twiline_cell

.ic v(q)={vdd} v(qb)=0

* ------------------------------------------------------------------------------
* Trip point probe
* ------------------------------------------------------------------------------
* RQF is 1 TOhm in the transient and 1 mOhm in the DC sweep, so the trip point
* comes from the same cell.

VQF   qfs  0    0
RQF   qfs  q    1e12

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
* Edge 2 of the write falls 2.5 ns after the wordline edge, at 3.5 ns.

.control
if $&cell_wdrv > 0 | $&cell_wload > 0
  alterparam twiline_cell wdrv = $&cell_wdrv
  alterparam twiline_cell wload = $&cell_wload
  reset
end

save v(q) v(qb)
tran 5p 4n

* The DC sweep opens a new plot, so the transient checks are made first.
let q_before = -1
let q_edge2 = -1
meas tran q_before find v(q) at=0.9n
meas tran q_edge2  find v(q) at=3.5n
let valid = 1
if q_before < 0.9 * $&vsup
  echo "Error: the cell did not hold 1 before the write (Q at $&q_before V)"
  let valid = 0
end
if q_edge2 < -0.5
  echo "Error: Q at edge 2 not measured"
  let valid = 0
end
let q_edge2_mv = q_edge2 * 1000
set q_edge2_mv = $&q_edge2_mv
set valid = $&valid

* trip point of P2/N3
alter RQF 1m
dc VQF 0 $&vsup 1m
let trip = -1
meas dc trip when v(qb)=v(q)
if trip <= 0 | trip >= $&vsup
  echo "Error: the trip point of P2/N3 not measured"
  set valid = 0
end

let trip_mv = trip * 1000
let margin = trip_mv - $q_edge2_mv
if $valid = 1
  echo "cell_write0_q_edge2_mv = $q_edge2_mv"
  echo "cell_write0_trip_mv = $&trip_mv"
  echo "cell_write0_margin_mv = $&margin"
else
  echo "Error: write-0 margin not measured"
end
.endc

.end
