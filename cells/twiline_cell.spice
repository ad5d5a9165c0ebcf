* ==============================================================================
* twiline_cell.spice  single-ended 7T storage cell
* ==============================================================================

.subckt twiline_cell BL WL LC LC_N Q QB VDD VSS wdrv=0.6u wload=0.2u wgate=0.6u

* access
* N1 at 0.30 um stays clear of the narrow-width threshold rise, which costs write-1 margin
XN1 BL WL Q VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* inverter Q to QB
* P2 at wload is kept weak so that the trip point stays low enough for a write of 1
XP2 QB Q VDD VDD sg13_lv_pmos w={wload} l=0.13u as={wload*0.34e-6} ad={wload*0.34e-6} ps={2*(wload+0.34e-6)} pd={2*(wload+0.34e-6)}
* N3 at wdrv pulls the trip point down against P2
XN3 QB Q VSS VSS sg13_lv_nmos w={wdrv} l=0.13u as={wdrv*0.34e-6} ad={wdrv*0.34e-6} ps={2*(wdrv+0.34e-6)} pd={2*(wdrv+0.34e-6)}

* inverter QB to QX
* P4 at wload only restores a stored 1 through the loop gate
XP4 QX QB VDD VDD sg13_lv_pmos w={wload} l=0.13u as={wload*0.34e-6} ad={wload*0.34e-6} ps={2*(wload+0.34e-6)} pd={2*(wload+0.34e-6)}
* N5 at wdrv sinks the read-0 current in series with N6
XN5 QX QB VSS VSS sg13_lv_nmos w={wdrv} l=0.13u as={wdrv*0.34e-6} ad={wdrv*0.34e-6} ps={2*(wdrv+0.34e-6)} pd={2*(wdrv+0.34e-6)}

* loop gate QX to Q, closed while LC is high
* N6 at twice N1 sets the read ratio, because a read of 0 flows through N1, N6 and N5
XN6 QX LC Q VSS sg13_lv_nmos w={wgate} l=0.13u as={wgate*0.34e-6} ad={wgate*0.34e-6} ps={2*(wgate+0.34e-6)} pd={2*(wgate+0.34e-6)}
* P7 matches N6 so that the gate passes a full 1 back to Q
XP7 QX LC_N Q VDD sg13_lv_pmos w={wgate} l=0.13u as={wgate*0.34e-6} ad={wgate*0.34e-6} ps={2*(wgate+0.34e-6)} pd={2*(wgate+0.34e-6)}
.ends twiline_cell
