* twiline read static noise margin butterfly
* ==============================================================================
* snm.sp  read butterfly curves of one 7T cell
* ==============================================================================

* ------------------------------------------------------------------------------
* Read condition
* ------------------------------------------------------------------------------
* WL and BL sit at VDD through the driver and precharge resistance, the loop is
* closed, and the read-0 disturb appears on Q through N1.

VDD  vdd 0   {vdd}
VWL  wls 0   {vdd}
RWL  wls wl  300
VBL  bls 0   {vdd}
RBL  bls bl  300
VLC  lcs 0   {vdd}
RLC  lcs lc  300
VLCN lcns 0  0
RLCN lcns lcn 300

Xcell bl wl lc lcn q qb vdd 0 twiline_cell

* ------------------------------------------------------------------------------
* Forcing sources
* ------------------------------------------------------------------------------
* Each node is forced through a resistor that is switched between 1 mOhm and
* 1 TOhm with alter, so both sweeps see the same cell and the same mismatch draw.

VQ   qs  0   0
RQ   qs  q   1m
VQB  qbs 0   0
RQB  qbs qb  1e12

* ------------------------------------------------------------------------------
* Cell widths
* ------------------------------------------------------------------------------
* Widths of zero keep the cell as drawn, which the extracted cell needs because
* it has no parameters. Other widths (in metres) are set on the schematic cell
* with alterparam, because ngspice checks instance parameters even in a dead
* .if branch.

.param wdrv=0 wload=0

.csparam vsup={vdd}
.csparam cell_wdrv={wdrv}
.csparam cell_wload={wload}

.control
set wr_singlescale
set wr_vecnames

if $&cell_wdrv > 0 | $&cell_wload > 0
  alterparam twiline_cell wdrv = $&cell_wdrv
  alterparam twiline_cell wload = $&cell_wload
  reset
end

* Q forced, QB recorded
dc VQ 0 $&vsup 2m
wrdata snm_q_to_qb.txt v(qb)

* QB forced, Q recorded
alter RQ 1e12
alter RQB 1m
dc VQB 0 $&vsup 2m
wrdata snm_qb_to_q.txt v(q)
.endc

.end
