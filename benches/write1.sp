* twiline write of 1 into a cell storing 0
* ==============================================================================
* write1.sp  write-1 margin through row decoder and write driver
* ==============================================================================

.param boost=1

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
* Two writes on row 15: a 0 from 1 ns, then a 1 from 11 ns. Edges are 50 ps
* ramps centred on the clock edges of the access sequence. The decoder's WE is
* a separate source so that boost=0 leaves the wordline at VDD.

VDD   vdd   0  {vdd}

VPRE  pres  0  PWL(0 0  0.975n 0  1.025n {vdd}  8.475n {vdd}  8.525n 0  10.975n 0  11.025n {vdd}  18.475n {vdd}  18.525n 0)
VWLEN wlens 0  PWL(0 0  0.975n 0  1.025n {vdd}  5.975n {vdd}  6.025n 0  10.975n 0  11.025n {vdd}  15.975n {vdd}  16.025n 0)
VWE   wes   0  PWL(0 0  0.975n 0  1.025n {vdd}  5.975n {vdd}  6.025n 0  10.975n 0  11.025n {vdd}  15.975n {vdd}  16.025n 0)
VWEB  webs  0  PWL(0 0  0.975n 0  1.025n {boost*vdd}  5.975n {boost*vdd}  6.025n 0  10.975n 0  11.025n {boost*vdd}  15.975n {boost*vdd}  16.025n 0)
VLO   los   0  PWL(0 0  0.975n 0  1.025n {vdd}  3.475n {vdd}  3.525n 0  10.975n 0  11.025n {vdd}  13.475n {vdd}  13.525n 0)
VDIN  dins  0  PWL(0 0  8.475n 0  8.525n {vdd})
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
* Trip point probe
* ------------------------------------------------------------------------------
* Q is forced only in the DC sweep after the transient: RQF is 1 TOhm until it
* is altered to 1 mOhm, so the trip point comes from the same mismatch draw.

VQF   qfs 0 0
RQF   qfs q 1e12

.csparam vsup={vdd}

.control
save v(q) v(qb)
* A 25 ps step moves the margin by 0.3 mV against 5 ps and halves the run.
tran 25p 20n

* cell state before the write and at edge 2 of the write of 1
meas tran q_before find v(q) at=10.9n
meas tran q_edge2  find v(q) at=13.5n
meas tran qb_edge2 find v(qb) at=13.5n
meas tran q_end    find v(q) at=20n

let q_before_mv = q_before * 1000
let qb_edge2_mv = qb_edge2 * 1000
let q_end_mv = q_end * 1000
let q_edge2_mv = q_edge2 * 1000
set q_edge2_mv = $&q_edge2_mv
echo "write1_q_before_mv = $&q_before_mv"
echo "write1_qb_edge2_mv = $&qb_edge2_mv"
echo "write1_q_end_mv = $&q_end_mv"

* trip point of P2/N3
* 5 mV steps move the interpolated trip point by 0.03 mV against 1 mV.
alter RQF 1m
dc VQF 0 $&vsup 5m
meas dc trip when v(qb)=v(q)

let trip_mv = trip * 1000
let margin = $q_edge2_mv - trip_mv
echo "write1_trip_mv = $&trip_mv"
echo "write1_margin_mv = $&margin"
.endc

.end
