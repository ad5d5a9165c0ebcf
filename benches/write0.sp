* twiline write of 0 into a cell storing 1
* ==============================================================================
* write0.sp  write-0 margin through row decoder and write driver
* ==============================================================================

.param boost=1

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
* One write of 0 on row 15 from 1 ns, as the second write of the write1 bench.
* DIN stays low, so the write driver keeps LC high and the loop closed, and
* N1 pulls Q down against P4. Edges are 50 ps ramps centred on the clock
* edges of the access sequence. The decoder's WE is a separate source so that
* boost=0 leaves the wordline at VDD.

VDD   vdd   0  {vdd}

VPRE  pres  0  PWL(0 0  0.975n 0  1.025n {vdd}  8.475n {vdd}  8.525n 0)
VWLEN wlens 0  PWL(0 0  0.975n 0  1.025n {vdd}  5.975n {vdd}  6.025n 0)
VWE   wes   0  PWL(0 0  0.975n 0  1.025n {vdd}  5.975n {vdd}  6.025n 0)
VWEB  webs  0  PWL(0 0  0.975n 0  1.025n {boost*vdd}  5.975n {boost*vdd}  6.025n 0)
VLO   los   0  PWL(0 0  0.975n 0  1.025n {vdd}  3.475n {vdd}  3.525n 0)
VDIN  dins  0  0
VADR  adrs  0  {vdd}

RPRE  pres  pre_n  300
RWLEN wlens wlen   300
RWE   wes   we     300
RWEB  webs  we_dec 300
RLO   los   lo     300
RDIN  dins  din    300
RADR  adrs  adr    300

* ------------------------------------------------------------------------------
* Row decoder, row 15 selected
* ------------------------------------------------------------------------------

Xdec adr adr adr adr wlen we_dec
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 twiline_rowdec

* rest of row 15, bitlines held precharged
VBLX  blxs 0  {vdd}
RBLX  blxs blx 300
XrowA blx wl15 0 twiline_cell_access
XrowB blx wl15 0 twiline_cell_access
XrowC blx wl15 0 twiline_cell_access
XrowD blx wl15 0 twiline_cell_access
XrowE blx wl15 0 twiline_cell_access
XrowF blx wl15 0 twiline_cell_access
XrowG blx wl15 0 twiline_cell_access
XrowH blx wl15 0 twiline_cell_access
XrowI blx wl15 0 twiline_cell_access
XrowJ blx wl15 0 twiline_cell_access
XrowK blx wl15 0 twiline_cell_access
XrowL blx wl15 0 twiline_cell_access
XrowM blx wl15 0 twiline_cell_access
XrowN blx wl15 0 twiline_cell_access
XrowO blx wl15 0 twiline_cell_access
* loop gates held by sources, so the row's gate loads are left out
VLCX  lcx  0 {vdd}
VLCNX lcnx 0 0

* wire of 16 cells on row 15, per cell as in the array netlist (extracted 4 x 4 tile)
CWL15 wl15 0 12.96f

* ------------------------------------------------------------------------------
* Column 15
* ------------------------------------------------------------------------------

Xpre  bl pre_n vdd twiline_precharge
Xwdrv din we lo bl lc lcn vdd 0 twiline_wdrv
Xcell bl wl15 lc lcn q qb vdd 0 twiline_cell

Xload0  bl wl0 0 twiline_cell_access
Xload1  bl wl1 0 twiline_cell_access
Xload2  bl wl2 0 twiline_cell_access
Xload3  bl wl3 0 twiline_cell_access
Xload4  bl wl4 0 twiline_cell_access
Xload5  bl wl5 0 twiline_cell_access
Xload6  bl wl6 0 twiline_cell_access
Xload7  bl wl7 0 twiline_cell_access
Xload8  bl wl8 0 twiline_cell_access
Xload9  bl wl9 0 twiline_cell_access
Xload10 bl wl10 0 twiline_cell_access
Xload11 bl wl11 0 twiline_cell_access
Xload12 bl wl12 0 twiline_cell_access
Xload13 bl wl13 0 twiline_cell_access
Xload14 bl wl14 0 twiline_cell_access
Xgates lc lcn vdd 0 twiline_cell_gates wgate=9u

* CBL holds the SA input, the run through the column pair and the cells'
* wire. BL of column B in the extracted pair takes 54.7 fF at tt in an AC run
* of the offset deck, and this column without CBL 13.4 fF. LC and LC_N carry
* the wire of 16 cells as in the array netlist (extracted 4 x 4 tile).
CBL   bl  0 41.3f
CLC   lc  0 17.60f
CLCN  lcn 0 18.56f

* ------------------------------------------------------------------------------
* Stored 1 and trip point probe
* ------------------------------------------------------------------------------
* The cell starts from a stored 1 and holds it for 1 ns before the write. Q is
* forced only in the DC sweep after the transient: RQF is 1 TOhm until it is
* altered to 1 mOhm, so the trip point comes from the same mismatch draw.

.ic v(q)={vdd} v(qb)=0

VQF   qfs 0 0
RQF   qfs q 1e12

.csparam vsup={vdd}

.control
save v(q) v(qb)
tran 25p 10n

* cell state before the write, at edge 2 and after the precharge returns
let q_before = -1
let q_edge2  = -1
let qb_edge2 = -1
let q_end    = -1
meas tran q_before find v(q) at=0.9n
meas tran q_edge2  find v(q) at=3.5n
meas tran qb_edge2 find v(qb) at=3.5n
meas tran q_end    find v(q) at=10n

let valid = 1
if q_before < 0.9 * $&vsup
  echo "Error: the cell did not hold 1 before the write"
  let valid = 0
end
if q_edge2 < -0.5 | qb_edge2 < -0.5 | q_end < -0.5
  echo "Error: a level of the write of 0 not measured"
  let valid = 0
end
let q_before_mv = q_before * 1000
let q_edge2_mv  = q_edge2 * 1000
let qb_edge2_mv = qb_edge2 * 1000
let q_end_mv    = q_end * 1000
set valid = $&valid
set q_before_mv = $&q_before_mv
set q_edge2_mv = $&q_edge2_mv
set qb_edge2_mv = $&qb_edge2_mv
set q_end_mv = $&q_end_mv

* trip point of P2/N3
* 5 mV steps move the interpolated trip point by 0.03 mV against 1 mV.
alter RQF 1m
dc VQF 0 $&vsup 5m
let trip = -1
meas dc trip when v(qb)=v(q)
if trip <= 0 | trip >= $&vsup
  echo "Error: the trip point of P2/N3 not measured"
  set valid = 0
end

let trip_mv = trip * 1000
let margin = trip_mv - $q_edge2_mv
if $valid = 1
  echo "write0_q_before_mv = $q_before_mv"
  echo "write0_q_edge2_mv = $q_edge2_mv"
  echo "write0_qb_edge2_mv = $qb_edge2_mv"
  echo "write0_q_end_mv = $q_end_mv"
  echo "write0_trip_mv = $&trip_mv"
  echo "write0_margin_mv = $&margin"
else
  echo "Error: write-0 margin not measured"
end
.endc

.end
