* twiline sense margin with the reference shifted by six sigma of offset
* ==============================================================================
* margin.sp  read margins on a column slice
* ==============================================================================

.include $ROOT/cells/twiline_column.spice

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
* VREF sits 36 mV below nominal for the read of 0 and 36 mV above it for the
* read of 1, which stands for six sigma of amplifier offset against each value.
* It moves at edge 4 of the read of 0, 15 ns ahead of the read of 1.

VDD   vdd   0  {vdd}
VREFS vrefs 0  PWL(0 {vdd-0.186}  18.475n {vdd-0.186}  18.525n {vdd-0.114})
RREF  vrefs vref  1k

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Four accesses to row 15 from 1 ns, 10 ns apart: write 0, read 0, write 1,
* read 1. Edges are 50 ps ramps centred on the clock edges.

VPRE  pres  0  PWL(0 0  0.975n 0  1.025n {vdd}  8.475n {vdd}  8.525n 0
+                       10.975n 0  11.025n {vdd}  18.475n {vdd}  18.525n 0
+                       20.975n 0  21.025n {vdd}  28.475n {vdd}  28.525n 0
+                       30.975n 0  31.025n {vdd}  38.475n {vdd}  38.525n 0)
VWLEN wlens 0  PWL(0 0  0.975n 0  1.025n {vdd}  5.975n {vdd}  6.025n 0
+                       10.975n 0  11.025n {vdd}  15.975n {vdd}  16.025n 0
+                       20.975n 0  21.025n {vdd}  25.975n {vdd}  26.025n 0
+                       30.975n 0  31.025n {vdd}  35.975n {vdd}  36.025n 0)
VWE   wes   0  PWL(0 0  0.975n 0  1.025n {vdd}  5.975n {vdd}  6.025n 0
+                       20.975n 0  21.025n {vdd}  25.975n {vdd}  26.025n 0)
VLO   los   0  PWL(0 0  0.975n 0  1.025n {vdd}  3.475n {vdd}  3.525n 0
+                       20.975n 0  21.025n {vdd}  23.475n {vdd}  23.525n 0)
VSAE  saes  0  PWL(0 0  13.475n 0  13.525n {vdd}  18.475n {vdd}  18.525n 0
+                       33.475n 0  33.525n {vdd}  38.475n {vdd}  38.525n 0)
VDIN  dins  0  PWL(0 0  18.475n 0  18.525n {vdd})
VADR  adrs  0  {vdd}

RPRE  pres  pre_n  200
RWLEN wlens wlen   200
RWE   wes   we     200
RLO   los   lo     200
RSAE  saes  sae    200
RDIN  dins  din    200
RA0   adrs  a0     200
RA1   adrs  a1     200
RA2   adrs  a2     200
RA3   adrs  a3     200

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------

Xdec a0 a1 a2 a3 wlen we
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 twiline_rowdec

* rest of row 15, on precharged bitlines with closed loops
VBLX  blxs 0  {vdd}
RBLX  blxs blx 200
VLCX  lcx  0  {vdd}
VLCNX lcnx 0  0
Xrow0  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow1  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow2  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow3  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow4  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow5  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow6  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow7  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow8  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow9  blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow10 blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow11 blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow12 blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow13 blx wl15 lcx lcnx vdd 0 twiline_cell_load
Xrow14 blx wl15 lcx lcnx vdd 0 twiline_cell_load

* wordline wire estimates
CWL0  wl0  0 11f
CWL1  wl1  0 11f
CWL2  wl2  0 11f
CWL3  wl3  0 11f
CWL4  wl4  0 11f
CWL5  wl5  0 11f
CWL6  wl6  0 11f
CWL7  wl7  0 11f
CWL8  wl8  0 11f
CWL9  wl9  0 11f
CWL10 wl10 0 11f
CWL11 wl11 0 11f
CWL12 wl12 0 11f
CWL13 wl13 0 11f
CWL14 wl14 0 11f
CWL15 wl15 0 11f

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------
* The cell under test sits at row 15, the far end of the bitline. The other
* 15 cells store 0, so they leak against a read of 1.

Xcol  bl lc lcn din we lo pre_n sae vref out vdd 0 twiline_column
Xbuf  outbuf out vdd 0 sg13g2_buf_1
Xcell bl wl15 lc lcn q qb vdd 0 twiline_cell

Xload0  bl wl0  lc lcn vdd 0 twiline_cell_load
Xload1  bl wl1  lc lcn vdd 0 twiline_cell_load
Xload2  bl wl2  lc lcn vdd 0 twiline_cell_load
Xload3  bl wl3  lc lcn vdd 0 twiline_cell_load
Xload4  bl wl4  lc lcn vdd 0 twiline_cell_load
Xload5  bl wl5  lc lcn vdd 0 twiline_cell_load
Xload6  bl wl6  lc lcn vdd 0 twiline_cell_load
Xload7  bl wl7  lc lcn vdd 0 twiline_cell_load
Xload8  bl wl8  lc lcn vdd 0 twiline_cell_load
Xload9  bl wl9  lc lcn vdd 0 twiline_cell_load
Xload10 bl wl10 lc lcn vdd 0 twiline_cell_load
Xload11 bl wl11 lc lcn vdd 0 twiline_cell_load
Xload12 bl wl12 lc lcn vdd 0 twiline_cell_load
Xload13 bl wl13 lc lcn vdd 0 twiline_cell_load
Xload14 bl wl14 lc lcn vdd 0 twiline_cell_load

* wire estimates
CBL  bl  0 9f
CLC  lc  0 9f
CLCN lcn 0 9f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Outputs are sampled 0.2 ns before edge 4. A read counts as correct only when
* OUT and OUTB both sit on the right side of VDD/2, so an unresolved latch
* is an error too.

.control
save v(bl) v(sae) v(out) v(xcol.xsa.outb)
tran 20p 39n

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
meas tran bl0   find v(bl) at=$&sae0
meas tran bl1   find v(bl) at=$&sae1
meas tran out0  find v(out) at=18.3n
meas tran out1  find v(out) at=38.3n
meas tran outb0 find v(xcol.xsa.outb) at=18.3n
meas tran outb1 find v(xcol.xsa.outb) at=38.3n

let valid = 1
if sae0 < 13e-9
  let valid = 0
end
if sae1 < 33e-9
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

if valid = 1
  echo "read0_errors = $&read0_errors"
  echo "read1_errors = $&read1_errors"
  echo "bl_signal_mv = $&bl_signal_mv"
  echo "bl_read1_drop_mv = $&bl_read1_drop_mv"
else
  echo "Error: a measure of the read margins failed"
end
.endc

.end
