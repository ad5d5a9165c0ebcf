* twiline drawn tile hold leakage
* ==============================================================================
* tile_hold.sp  hold leakage per bit of the extracted 4 x 4 tile
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Hold condition
* ------------------------------------------------------------------------------
* Bitlines are held at VDD through 1 kOhm in place of the precharge devices,
* loop gates are closed through 300 Ohm and wordlines are low through 200 Ohm.

VTILE  vtile  0  {vdd}
VLOW   low    0  0
RBL12  vtile  bl12  1k
RBL13  vtile  bl13  1k
RBL14  vtile  bl14  1k
RBL15  vtile  bl15  1k
RLC    vtile  lc    300
RLN    low    lcn   200
RWL    low    wl    200

Xtile wl wl wl wl bl12 bl13 bl14 bl15 lc lc lc lc lcn lcn lcn lcn vtile 0 twiline_tile_cells

* checkerboard
.ic v(xtile.q_0_12)=0     v(xtile.qb_0_12)={vdd} v(xtile.q_0_13)={vdd} v(xtile.qb_0_13)=0
+   v(xtile.q_0_14)=0     v(xtile.qb_0_14)={vdd} v(xtile.q_0_15)={vdd} v(xtile.qb_0_15)=0
+   v(xtile.q_1_12)={vdd} v(xtile.qb_1_12)=0     v(xtile.q_1_13)=0     v(xtile.qb_1_13)={vdd}
+   v(xtile.q_1_14)={vdd} v(xtile.qb_1_14)=0     v(xtile.q_1_15)=0     v(xtile.qb_1_15)={vdd}
+   v(xtile.q_2_12)=0     v(xtile.qb_2_12)={vdd} v(xtile.q_2_13)={vdd} v(xtile.qb_2_13)=0
+   v(xtile.q_2_14)=0     v(xtile.qb_2_14)={vdd} v(xtile.q_2_15)={vdd} v(xtile.qb_2_15)=0
+   v(xtile.q_3_12)={vdd} v(xtile.qb_3_12)=0     v(xtile.q_3_13)=0     v(xtile.qb_3_13)={vdd}
+   v(xtile.q_3_14)={vdd} v(xtile.qb_3_14)=0     v(xtile.q_3_15)=0     v(xtile.qb_3_15)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save i(vtile) v(xtile.q_0_12) v(xtile.q_0_13) v(xtile.q_3_14) v(xtile.q_3_15)
tran 100p 40n

let supply = 1
let low0 = 0
let high0 = 0
let high3 = 0
let low3 = 0
meas tran supply avg i(vtile) from=20n to=40n
meas tran low0  find v(xtile.q_0_12) at=39.9n
meas tran high0 find v(xtile.q_0_13) at=39.9n
meas tran high3 find v(xtile.q_3_14) at=39.9n
meas tran low3  find v(xtile.q_3_15) at=39.9n

let valid = 1
if low0 > vsup / 2 | low3 > vsup / 2 | high0 < vsup / 2 | high3 < vsup / 2
  echo "Error: the checkerboard was lost"
  let valid = 0
end
if supply >= 0
  echo "Error: the hold current was not measured"
  let valid = 0
end

let leak = -supply / 16 * 1e9
if valid = 1
  echo "tile_leak_na = $&leak"
end
.endc

.end
