* twiline sense margin, read of 1 straight after a read of 0
* ==============================================================================
* margin.sp  read margins with 16 amplifiers on the shared reference
* ==============================================================================

.include $ROOT/cells/twiline_column_pair.spice

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* VREF sits 36 mV low for the read of 0 and 36 mV high for the read of 1, six
* sigma of amplifier offset against each value. It steps at edge 3 of the read
* of 0, once that decision is latched, so the step itself has settled by the
* next sae and the residual seen there is the reset kick alone.

VDD   vdd   0  {vdd}
VREFS vrefs 0  PWL(0 {vdd-0.186}  5.975n {vdd-0.186}  6.025n {vdd-0.114})
RREF  vrefs vref  1k

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Read of 0 on row 14 from edge 1 at 1 ns, then read of 1 on row 15 from
* 11 ns. Edges are 50 ps ramps through 200 Ohm. The address moves at edge 4.

VPRE  pres  0  PWL(0 0  0.975n 0  1.025n {vdd}  8.475n {vdd}  8.525n 0
+                       10.975n 0  11.025n {vdd}  18.475n {vdd}  18.525n 0)
VWLEN wlens 0  PWL(0 0  0.975n 0  1.025n {vdd}  5.975n {vdd}  6.025n 0
+                       10.975n 0  11.025n {vdd}  15.975n {vdd}  16.025n 0)
VSAE  saes  0  PWL(0 0  3.475n 0  3.525n {vdd}  8.475n {vdd}  8.525n 0
+                       13.475n 0  13.525n {vdd}  18.475n {vdd}  18.525n 0)
VA0   a0s   0  PWL(0 0  8.475n 0  8.525n {vdd})
VADR  adrs  0  {vdd}
VOFF  offs  0  0

RPRE  pres  pre_n  200
RWLEN wlens wlen   200
RSAE  saes  sae    200
RA0   a0s   a0     200
RA1   adrs  a1     200
RA2   adrs  a2     200
RA3   adrs  a3     200
RWE   offs  we     200
RLO   offs  lo     200
RDIN  offs  din    200

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------

Xdec a0 a1 a2 a3 wlen we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 twiline_rowdec

* wordline wire of 16 cells, per cell as in the array netlist
CWL0  wl0  0 12.96f
CWL1  wl1  0 12.96f
CWL2  wl2  0 12.96f
CWL3  wl3  0 12.96f
CWL4  wl4  0 12.96f
CWL5  wl5  0 12.96f
CWL6  wl6  0 12.96f
CWL7  wl7  0 12.96f
CWL8  wl8  0 12.96f
CWL9  wl9  0 12.96f
CWL10 wl10 0 12.96f
CWL11 wl11 0 12.96f
CWL12 wl12 0 12.96f
CWL13 wl13 0 12.96f
CWL14 wl14 0 12.96f
CWL15 wl15 0 12.96f

* ------------------------------------------------------------------------------
* Column pair
* ------------------------------------------------------------------------------
* Column B, on the lower amplifier, is the full column. Row 14 stores 0 and
* row 15 stores 1, both as 7T cells. The other 14 cells store 0, so together
* with row 14 they leak against the read of 1. Column A, on the upper
* amplifier, reads through access devices as a reduced column does, with its
* own cell loads and wire. It holds the opposite data, so its falling bitline
* pulls BL down through the coupling of the pair during the read of 1.

Xpair  bla bl lca lc lcna lcn din din we lo pre_n sae vref outa out vdd 0 twiline_column_pair
Xbuf   outbuf out vdd 0 sg13g2_buf_1
Xbufa  outbufa outa vdd 0 sg13g2_buf_1
Xzero  bl wl14 lc lcn q14 qb14 vdd 0 twiline_cell
Xone   bl wl15 lc lcn q15 qb15 vdd 0 twiline_cell
.ic v(q14)=0 v(qb14)={vdd} v(q15)={vdd} v(qb15)=0
XNA0   bla wl14 vdd 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNA1   bla wl15 0 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
Xgates lc lcn vdd 0 twiline_cell_gates wgate=8.4u
Xloada0  bla wl0 0 twiline_cell_access
Xloada1  bla wl1 0 twiline_cell_access
Xloada2  bla wl2 0 twiline_cell_access
Xloada3  bla wl3 0 twiline_cell_access
Xloada4  bla wl4 0 twiline_cell_access
Xloada5  bla wl5 0 twiline_cell_access
Xloada6  bla wl6 0 twiline_cell_access
Xloada7  bla wl7 0 twiline_cell_access
Xloada8  bla wl8 0 twiline_cell_access
Xloada9  bla wl9 0 twiline_cell_access
Xloada10 bla wl10 0 twiline_cell_access
Xloada11 bla wl11 0 twiline_cell_access
Xloada12 bla wl12 0 twiline_cell_access
Xloada13 bla wl13 0 twiline_cell_access
Xgates_a lca lcna vdd 0 twiline_cell_gates wgate=8.4u

* wire of 16 cells a column, per cell as in the array netlist (extracted 4 x 4 tile)
CBL   bl   0 11.84f
CLC   lc   0 17.60f
CLCN  lcn  0 18.56f
CBLA  bla  0 11.84f
CLCA  lca  0 17.60f
CLCNA lcna 0 18.56f

* ------------------------------------------------------------------------------
* Reduced columns
* ------------------------------------------------------------------------------
* Each keeps its SA, reference filter and precharge. The bitline reads 0 on
* row 14 through an access device with its source low and 1 on row 15 through
* one with its source high. The wire, the idle cells and the write driver are
* lumped into 29.8 fF, so that the amplifier kicks the shared VREF as a real
* column does. BL of column B in the extracted column pair takes 54.7 fF at tt
* in an AC run, and a reduced column without CBL 24.9 fF.

.subckt margin_column WL14 WL15 PRE_N SAE VREF VDD VSS
XSA  BL VREF SAE OUT VDD VSS twiline_sa
XBUF OUTBUF OUT VDD VSS sg13g2_buf_1
XPRE BL PRE_N VDD twiline_precharge
XN0  BL WL14 VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN1  BL WL15 VDD VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
CBL  BL VSS 29.8f
.ends margin_column

Xcol1  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol2  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol3  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol4  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol5  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol6  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol7  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol8  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol9  wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol10 wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol11 wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol12 wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol13 wl14 wl15 pre_n sae vref vdd 0 margin_column
Xcol14 wl14 wl15 pre_n sae vref vdd 0 margin_column

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Outputs are sampled 0.2 ns before edge 3, where the data is latched. A read
* counts as correct only when OUT and OUTB both sit on the right side of
* VDD/2, so an unresolved latch is an error too. The reference residual is VR
* less the VREF source just before the second sae.

* Q of the cell read as 1 is forced only in the DC sweep after the transient:
* RQF is 1 TOhm until it is altered to 1 mOhm, so the P2/N3 trip point comes
* from the same mismatch draw.
VQF   qfs  0  0
RQF   qfs  q15 1e12

* reltol is relaxed for this deck alone to halve the run time. Against 1e-4
* it moved the reference residual by 0.1 mV at ss and ff, nominal.
.option reltol=1e-3 klu

* Some mismatch draws at ss, -40 C leave the SA tails, held in reset by
* subthreshold currents alone, below the solver's conductance floor, and the
* operating point fails (sample 29). 1 TOhm from every node to ground is a
* 1 pA/V leak, far below any device current the figures depend on.
.option rshunt=1e12

.control
save v(bl) v(sae) v(out) v(xpair.xsa_b.outb) v(xpair.xsa_b.vr) v(q15) v(qb15)
* The run goes on past the fall of WL15, so that the stored 1 is seen after the read.
tran 50p 17n

let half = vsup / 2

* Every measure starts at -100, so one that fails is caught below instead of
* leaving an old value.
let sae0  = -100
let sae1  = -100
meas tran sae0 when v(sae)=$&half rise=1
meas tran sae1 when v(sae)=$&half rise=2

let bl0   = -100
let bl1   = -100
let out0  = -100
let out1  = -100
let outb0 = -100
let outb1 = -100
let vr1   = -100
let q1min = -100
let q1end = -100
meas tran bl0   find v(bl) at=$&sae0
meas tran bl1   find v(bl) at=$&sae1
meas tran out0  find v(out) at=5.8n
meas tran out1  find v(out) at=15.8n
meas tran outb0 find v(xpair.xsa_b.outb) at=5.8n
meas tran outb1 find v(xpair.xsa_b.outb) at=15.8n
meas tran vr1   find v(xpair.xsa_b.vr) at=13.45n
meas tran q1min min  v(q15) from=11n to=16.2n
meas tran q1end find v(q15) at=17n

let valid = 1
if sae0 < 3e-9
  let valid = 0
end
if sae1 < 13e-9
  let valid = 0
end
if bl0 < -50
  let valid = 0
end
if bl1 < -50
  let valid = 0
end
if out0 < -50
  let valid = 0
end
if out1 < -50
  let valid = 0
end
if outb0 < -50
  let valid = 0
end
if outb1 < -50
  let valid = 0
end
if vr1 < -50
  let valid = 0
end
if q1min < -50
  let valid = 0
end
if q1end < -50
  let valid = 0
end

let read0_errors = 1
if out0 < half
  if outb0 > half
    let read0_errors = 0
  end
end
let read1_errors = 1
if out1 > half
  if outb1 < half
    let read1_errors = 0
  end
end

let bl_signal_mv     = (vsup - bl0) * 1000
let bl_read1_drop_mv = (vsup - bl1) * 1000
let vr_residual_mv   = (vr1 - (vsup - 0.114)) * 1000

if valid = 1
  echo "read0_errors = $&read0_errors"
  echo "read1_errors = $&read1_errors"
  echo "bl_signal_mv = $&bl_signal_mv"
  echo "bl_read1_drop_mv = $&bl_read1_drop_mv"
  echo "vr_residual_mv = $&vr_residual_mv"
else
  echo "Error: a measure of the read margins failed"
end

* stored 1 through the read, against the trip point of P2/N3
let q1min_mv = q1min * 1000
let q1end_mv = q1end * 1000
set q1min_mv = $&q1min_mv
set q1end_mv = $&q1end_mv
set valid = $&valid
* The sweep covers the middle half of the supply in 10 mV steps, because each
* point solves the whole deck. A trip point outside it fails the run.
alter RQF 1m

* The whole deck's operating point at the first sweep point failed for some
* draws at ss (sample 3). 0.1 nS of gmin is a 50 pA leak at the trip point,
* where P2 and N3 carry microamperes, and the transient is already done.
option gmin=1e-10
let sweep_low  = 0.25 * vsup
let sweep_high = 0.75 * vsup
dc VQF $&sweep_low $&sweep_high 10m
let trip = -1
meas dc trip when v(qb15)=v(q15)
if trip <= 0 | trip >= $&vsup
  set valid = 0
end
let trip_mv = trip * 1000
let q1margin_mv = $q1min_mv - trip_mv
if $valid = 1
  echo "read1_q_min_mv = $q1min_mv"
  echo "read1_q_end_mv = $q1end_mv"
  echo "read1_trip_mv = $&trip_mv"
  echo "read1_q_margin_mv = $&q1margin_mv"
else
  echo "Error: the stored 1 or the trip point of the read cell not measured"
end
.endc

.end
