* ==============================================================================
* twiline_wdrv.spice  single-ended write driver and loop-gate driver
* ==============================================================================

.subckt twiline_wdrv DIN WE LO BL LC LC_N VDD VSS

* ------------------------------------------------------------------------------
* Local inversions
* ------------------------------------------------------------------------------
* minimum inverters, each drives one pair of gates in the bitline driver
XNI1 DIN_N DIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI1 DIN_N DIN VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI2 WE_N  WE  VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI2 WE_N  WE  VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Bitline driver
* ------------------------------------------------------------------------------
* Tristate inverter on DIN_N. The enable devices sit next to BL, so a released
* bitline carries only their drains and the data side is settled before WE.
* 5 um pair holds BL near VDD against a boosted access device storing 0
XPB1 PU   DIN_N VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=0.85p ps=10.68u pd=5.34u
XPB2 BL   WE_N  PU  VDD sg13_lv_pmos w=5u l=0.13u as=0.85p ad=1.7p ps=5.34u pd=10.68u
* 1.5 um pair discharges a 25 fF bitline in about 0.1 ns at ss
XNB2 BL   WE    PD  VSS sg13_lv_nmos w=1.5u l=0.13u as=0.255p ad=0.51p ps=1.67u pd=3.68u
XNB1 PD   DIN_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.255p ps=3.68u pd=1.67u

* ------------------------------------------------------------------------------
* Loop-gate drivers
* ------------------------------------------------------------------------------
* LC falls one stage after LO and LC_N rises one stage later, so the two lines
* cross within a gate delay.
* each line is about 20 fF of wire and 16 gate loads
XNC1 LC   LO   VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPC1 LC   LO   VDD VDD sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

XNC2 LO_N LO   VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPC2 LO_N LO   VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNC3 LC_N LO_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XPC3 LC_N LO_N VDD VDD sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends twiline_wdrv
