* twiline model block run: hold currents of a cell and a column pair
* ==============================================================================
* hold.sp  Hold currents with the bitlines precharged
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Cells storing 0 and 1
* ------------------------------------------------------------------------------
* Each cell and its precharged bitline have their own supply.
VC0  vc0 0 {vdd}
VB0  vb0 0 {vdd}
VC1  vc1 0 {vdd}
VB1  vb1 0 {vdd}
VLC  lc  0 {vdd}
VLCN lcn 0 0
VWL  wl  0 0
XC0 vb0 wl lc lcn q0 qb0 vc0 0 twiline_cell
XC1 vb1 wl lc lcn q1 qb1 vc1 0 twiline_cell
.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0

* ------------------------------------------------------------------------------
* Column pair in idle
* ------------------------------------------------------------------------------
* Precharge on, loop closed, sae low, as in reset and idle.
VP   vp 0 {vdd}
VDDL vddl 0 {vdd}
VREFS vref_src 0 {vdd - 0.15}
RREF vref_src vref 1k
VOFF off 0 0
XPAIR bla blb lca lcb lcna lcnb off off off off off off vref outa outb vp 0 twiline_column_pair
XRXA rxa outa vddl 0 sg13g2_buf_1
XRXB rxb outb vddl 0 sg13g2_buf_1

.control
save i(vc0) i(vb0) i(vc1) i(vb1) i(vp) v(q0) v(q1)
tran 10p 6n
meas tran i_c0 avg i(vc0) from=5n to=6n
meas tran i_b0 avg i(vb0) from=5n to=6n
meas tran i_c1 avg i(vc1) from=5n to=6n
meas tran i_b1 avg i(vb1) from=5n to=6n
meas tran i_pair avg i(vp) from=5n to=6n
meas tran q0_end find v(q0) at=6n
meas tran q1_end find v(q1) at=6n
let hold0 = -(i_c0 + i_b0) * 1e9
let hold1 = -(i_c1 + i_b1) * 1e9
let cell_hold_na = (hold0 + hold1 + abs(hold0 - hold1)) / 2
let column_hold_na = -i_pair * 1e9 / 2
if q0_end > 0.1 * $&vsup | q1_end < 0.9 * $&vsup
  echo "Error: a cell lost its state in hold"
else
  echo "cell_hold_stored0_na = $&hold0"
  echo "cell_hold_stored1_na = $&hold1"
  echo "cell_hold_na = $&cell_hold_na"
  echo "column_hold_na = $&column_hold_na"
end
.endc
.end
