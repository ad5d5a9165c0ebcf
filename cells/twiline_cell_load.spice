* ==============================================================================
* twiline_cell_load.spice  unsimulated cell as bitline and gate loads
* ==============================================================================

* Q and QX are taken as a stored 0, so N1's source and the loop gate's
* channel sit at VSS. The two parts leak and load BL, WL, LC and LC_N as a
* real cell does.

* access
* N1 of twiline_cell, with the junctions of the drawn cell (BL side 0.1485 um2
* and 1.59 um, Q side 0.159 um2 and 1.205 um)
.subckt twiline_cell_access BL WL VSS
XN1 BL WL VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.159p ad=0.1485p ps=1.205u pd=1.59u
.ends twiline_cell_access

* loop gate loads
* Same as N6 and P7 of twiline_cell. The loads of several cells on one pair of
* loop-gate lines can share one device of their summed width, because their
* gates, sources and drains all sit on the same nodes.
.subckt twiline_cell_gates LC LC_N VDD VSS wgate=0.6u
XN6 VSS LC VSS VSS sg13_lv_nmos w={wgate} l=0.13u as={wgate*0.34e-6} ad={wgate*0.34e-6} ps={2*(wgate+0.34e-6)} pd={2*(wgate+0.34e-6)}
XP7 VSS LC_N VSS VDD sg13_lv_pmos w={wgate} l=0.13u as={wgate*0.34e-6} ad={wgate*0.34e-6} ps={2*(wgate+0.34e-6)} pd={2*(wgate+0.34e-6)}
.ends twiline_cell_gates
