twiline write driver settling
* ==============================================================================
* wdrv.sp  bitline and loop-gate settling of the write driver
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
VDD vdd 0 {vdd}

* Write 0 at 2 ns from a precharged bitline, then write 1 at 12 ns from the
* low bitline with precharge off. Edges are 50 ps through 300 Ohm.
VDIN dins 0 pwl(0 0 9.5n 0 9.55n {vdd})
VWE  wes  0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0)
VLO  los  0 pwl(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 12n 0 12.05n {vdd} 14.5n {vdd} 14.55n 0)
VPRE pres 0 pwl(0 0 2n 0 2.05n {vdd})
RDIN dins din 300
RWE  wes  we  300
RLO  los  lo  300
RPRE pres pre_n 300

* boosted wordline of the one cell that fights the write of 1
VWL wl 0 {1.2*vdd}

* ------------------------------------------------------------------------------
* Driver and column loads
* ------------------------------------------------------------------------------
XWD din we lo bl lc lc_n vdd 0 twiline_wdrv
XPC bl pre_n vdd twiline_precharge
XSA bl vref 0 sa_out vdd 0 twiline_sa
VREF vref 0 {vdd-0.15}

* bitline wire estimate and the access devices, one on and storing 0
CBL bl 0 20f
XFIGHT bl wl 0 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.subckt bench_access BL
XN BL 0 0 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bench_access
XA1  bl bench_access
XA2  bl bench_access
XA3  bl bench_access
XA4  bl bench_access
XA5  bl bench_access
XA6  bl bench_access
XA7  bl bench_access
XA8  bl bench_access
XA9  bl bench_access
XA10 bl bench_access
XA11 bl bench_access
XA12 bl bench_access
XA13 bl bench_access
XA14 bl bench_access
XA15 bl bench_access

* loop-gate lines, 20 fF of wire each and 16 N6 and P7 gates
.subckt bench_gates LC LC_N VDD
XN0  0 LC 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1  0 LC 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN2  0 LC 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN3  0 LC 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP0  VDD LC_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP1  VDD LC_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP2  VDD LC_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP3  VDD LC_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bench_gates
CLC   lc   0 20f
CLC_N lc_n 0 20f
XG1 lc lc_n vdd bench_gates
XG2 lc lc_n vdd bench_gates
XG3 lc lc_n vdd bench_gates
XG4 lc lc_n vdd bench_gates

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(we) v(lo) v(bl) v(lc) v(lc_n)
tran 5p 20n

let half = vsup / 2
let low  = 0.1 * vsup
let high = 0.9 * vsup
let bl_zero = -1
let bl_one  = -1
let lc_off  = -1
let lcn_on  = -1
let lc_on   = -1
let lcn_off = -1
let bl_held = -1
meas tran bl_zero trig v(we) val=$&half rise=1 targ v(bl)   val=$&low  fall=1
meas tran bl_held find v(bl) at=16.9n

* The loop gate opens on the write of 1 alone, so its edges are timed on the
* second LO pulse, and the lines must stay still through the write of 0.
meas tran lc_off  trig v(lo) val=$&half rise=2 targ v(lc)   val=$&low  fall=1
meas tran lcn_on  trig v(lo) val=$&half rise=2 targ v(lc_n) val=$&high rise=1
meas tran lc_on   trig v(lo) val=$&half fall=2 targ v(lc)   val=$&high rise=1
meas tran lcn_off trig v(lo) val=$&half fall=2 targ v(lc_n) val=$&low  fall=1
let lc_low   = -1
let lcn_high = -1
meas tran lc_low   min v(lc)   from=1.5n to=9n
meas tran lcn_high max v(lc_n) from=1.5n to=9n

* The write of 1 is timed to 0.9 x VDD, the level the settling row names. The
* fighting access device holds BL a little lower, and that sag is printed.
meas tran bl_one  trig v(we) val=$&half rise=2 targ v(bl)   val=$&high rise=1

let wdrv_bl_ns  = max(bl_zero, bl_one) * 1e9
let wdrv_lc_ns  = max(max(lc_off, lcn_on), max(lc_on, lcn_off)) * 1e9
let bl_droop_mv = (vsup - bl_held) * 1000
let wdrv_lc_still_mv = max(vsup - lc_low, lcn_high) * 1000
if bl_zero > 0 & bl_one > 0
  echo "wdrv_bl_ns = $&wdrv_bl_ns"
else
  echo "Error: the bitline did not settle within 10% of a rail"
end
if lc_off > 0 & lcn_on > 0 & lc_on > 0 & lcn_off > 0
  echo "wdrv_lc_ns = $&wdrv_lc_ns"
else
  echo "Error: the loop-gate lines did not settle"
end
if bl_held > 0
  echo "bl_droop_mv = $&bl_droop_mv"
end
if lc_low > -1 & lcn_high > -1
  echo "wdrv_lc_still_mv = $&wdrv_lc_still_mv"
else
  echo "Error: the loop-gate lines were not measured through the write of 0"
end
.endc
.end
