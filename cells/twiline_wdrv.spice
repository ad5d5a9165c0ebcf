* ==============================================================================
* twiline_wdrv.spice  single-ended write driver and loop-gate driver
* ==============================================================================

.subckt twiline_wdrv DIN WE LO BL LC LC_N VDD VSS

* ------------------------------------------------------------------------------
* Bitline driver
* ------------------------------------------------------------------------------
* The pull-up gate is a NAND of WE and DIN, so it moves only on a write of 1
* and WE no longer swings an inverted copy into a wide PMOS on every write.
* minimum, DIN_N drives only the data device of the pull-down
XNI  DIN_N DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPI  DIN_N DIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* the precharged bitline is already high, so the NAND only sets how soon the pull-up holds it
XNU1 PU_N  WE  MU  VSS sg13_lv_nmos w=1.0u l=0.13u as=0.17p ad=0.34p ps=0.34u pd=2.68u
XNU2 MU    DIN VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=0.34u
XPU1 PU_N  WE  VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPU2 PU_N  DIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* The 5 um pull-up keeps the bitline junction of the former enable device, so
* the bitline capacitance that the SA reference is matched to does not change.
* As a single device it holds BL higher than the former 5 um pair.
XPB  BL    PU_N  VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 1.5 um pair discharges a 25 fF bitline in about 0.1 ns at ss
XNB2 BL    WE    PD  VSS sg13_lv_nmos w=1.5u l=0.13u as=0.255p ad=0.51p ps=1.67u pd=3.68u
XNB1 PD    DIN_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.255p ps=3.68u pd=1.67u

* ------------------------------------------------------------------------------
* Loop-gate drivers
* ------------------------------------------------------------------------------
* LC is a NAND of LO and DIN, so the loop opens only in a column that writes a
* 1. A write of 0 pulls Q down through N1 against P4 with the loop closed, and
* the column's LC and LC_N lines stay still. LC_N follows LC through one
* inverter. The loop has until the boost completes to open and until WL falls
* to close, so the drivers are kept small, because their own gate and drain
* charge is spent on every write of 1.
* NAND pair at twice the inverter width, so LC falls about as fast as from one 0.3 um NMOS
XNC1 LC   LO   MC  VSS sg13_lv_nmos w=0.6u l=0.13u as=0.102p ad=0.204p ps=0.34u pd=1.88u
XNC2 MC   DIN  VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.34u
* one 0.6 um PMOS closes the loop well before WL falls
XPC1 LC   LO   VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPC2 LC   DIN  VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* 0.6 um NMOS shares the NAND's diffusion, and lowers LC_N as fast as the PMOS lifts it
XNC3 LC_N LC   VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPC3 LC_N LC   VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends twiline_wdrv
