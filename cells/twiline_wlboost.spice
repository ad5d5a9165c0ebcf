* ==============================================================================
* twiline_wlboost.spice  write-only wordline boost rail
* ==============================================================================

.subckt twiline_wlboost WE VBOOST VDD VSS

* ------------------------------------------------------------------------------
* Delay chain
* ------------------------------------------------------------------------------
* The pump must not start before the selected wordline has reached VDD, or the
* pump charge lands on the bare rail and overshoots. Long-channel inverters
* track the decoder over the corners at about twice its delay.
* 0.4 um channels give about 0.15 ns a stage at ss, -40 C
XND1 WED1 WE VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD1 WED1 WE VDD VDD sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XND2 WED2 WED1 VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD2 WED2 WED1 VDD VDD sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XND3 WED3 WED2 VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD3 WED3 WED2 VDD VDD sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XND4 OPEN WED3 VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD4 OPEN WED3 VDD VDD sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* pump lags the switch opening by two stages
XND5 OPEN_N OPEN VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD5 OPEN_N OPEN VDD VDD sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XND6 ARM OPEN_N VSS VSS sg13_lv_nmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPD6 ARM OPEN_N VDD VDD sg13_lv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Pump
* ------------------------------------------------------------------------------
* WE gates the pump directly, so the plate falls while the switch is still open
* and the rail drops back near VDD instead of being pulled below it.
* minimum NAND, it only drives the pump inverter
XNP1 PUMP_N WE NP VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.102p ps=1.88u pd=0.6u
XNP2 NP ARM VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.102p ad=0.204p ps=0.6u pd=1.88u
XPP1 PUMP_N WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPP2 PUMP_N ARM VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* weak on purpose: a slow plate edge lets the wordline share the charge as it comes
XNPD PUMP PUMP_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPPD PUMP PUMP_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XCB VBOOST PUMP cap_cmim w=5.2u l=5.2u

* ------------------------------------------------------------------------------
* Rail switch
* ------------------------------------------------------------------------------
* minimum inverter in the VDD domain
XNS1 CLOSE OPEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPS1 CLOSE OPEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* The gate driver runs from VBOOST, so the open switch sees its gate at the
* boosted level and cannot leak the boost back into VDD.
* 1 um turns the 8 um switch around in a few tens of ps
XNS2 GATE CLOSE VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPS2 GATE CLOSE VBOOST VBOOST sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 8 um keeps the rail within a few tens of mV of VDD while a wordline charges on a read
XPSW VBOOST GATE VDD VBOOST sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* rail wire and boosted n-well estimate
CRAIL VBOOST VSS 15f
.ends twiline_wlboost
