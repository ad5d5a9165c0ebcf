* ==============================================================================
* twiline_rowdec.spice  NAND-NOR row decoder with wordline drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Address inverter
* ------------------------------------------------------------------------------
.subckt twiline_rowdec_inv A Y VDD VSS
* drives two predecoder gates, not on the wordline path
XN Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XP Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends twiline_rowdec_inv

* ------------------------------------------------------------------------------
* Predecoder gates
* ------------------------------------------------------------------------------
.subckt twiline_rowdec_nand2 A B Y VDD VSS
* the address settles a cycle ahead of WLEN, so only the load of four NOR gates matters
XNA Y A M VSS sg13_lv_nmos w=1.0u l=0.13u as=0.17p ad=0.34p ps=0.34u pd=2.68u
XNB M B VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.17p ps=2.68u pd=0.34u
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends twiline_rowdec_nand2

.subckt twiline_rowdec_nand3 A B EN Y VDD VSS
* EN arrives last, so its device sits at the output and the stack below is already discharged
* 1.6 um per device pulls four NOR inputs and the line down in about 60 ps at ss
XNE Y EN M1 VSS sg13_lv_nmos w=1.6u l=0.13u as=0.272p ad=0.544p ps=0.34u pd=3.88u
XNA M1 A M2 VSS sg13_lv_nmos w=1.6u l=0.13u as=0.272p ad=0.272p ps=0.34u pd=0.34u
XNB M2 B VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.272p ps=3.88u pd=0.34u
* pull-ups only restore the line after WLEN falls
XPE Y EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends twiline_rowdec_nand3

* ------------------------------------------------------------------------------
* Row: NOR2, pre-driver and wordline driver
* ------------------------------------------------------------------------------
.subckt twiline_rowdec_row PA_N PB_N WL VBOOST VDD VSS
* PB_N carries the WLEN edge, so its PMOS sits at the output
* 1.5 um series pair lifts the pre-driver input in about 60 ps at ss
XPA M PA_N VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.255p ps=3.68u pd=0.34u
XPB SEL PB_N M VDD sg13_lv_pmos w=1.5u l=0.13u as=0.255p ad=0.51p ps=0.34u pd=3.68u
* minimum pull-downs, they only reset the row at the end of the access
XNA SEL PA_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNB SEL PB_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* The pre-driver runs from VBOOST, so an unselected row holds the driver's PMOS
* gate at the boosted rail and its wordline stays at 0 V during a boost.
* 1 um NMOS pulls the 4 um driver gate down in about 40 ps at ss
XNPD DRV_N SEL VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPPD DRV_N SEL VBOOST VBOOST sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* 4 um charges 25 fF of wire and 16 access gates in about 80 ps at ss
XPDRV WL DRV_N VBOOST VBOOST sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 um holds unselected wordlines at 0 V against bitline coupling
XNDRV WL DRV_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends twiline_rowdec_row

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
.subckt twiline_rowdec A0 A1 A2 A3 WLEN WE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XI0 A0 A0_N VDD VSS twiline_rowdec_inv
XI1 A1 A1_N VDD VSS twiline_rowdec_inv
XI2 A2 A2_N VDD VSS twiline_rowdec_inv
XI3 A3 A3_N VDD VSS twiline_rowdec_inv

* low predecode, PA_N<i> low for A1 A0 = i
XPA0 A0_N A1_N PA_N0 VDD VSS twiline_rowdec_nand2
XPA1 A0   A1_N PA_N1 VDD VSS twiline_rowdec_nand2
XPA2 A0_N A1   PA_N2 VDD VSS twiline_rowdec_nand2
XPA3 A0   A1   PA_N3 VDD VSS twiline_rowdec_nand2

* high predecode gated by WLEN, PB_N<j> low for A3 A2 = j
XPB0 A2_N A3_N WLEN PB_N0 VDD VSS twiline_rowdec_nand3
XPB1 A2   A3_N WLEN PB_N1 VDD VSS twiline_rowdec_nand3
XPB2 A2_N A3   WLEN PB_N2 VDD VSS twiline_rowdec_nand3
XPB3 A2   A3   WLEN PB_N3 VDD VSS twiline_rowdec_nand3

* predecode wire estimates, PA lines span all rows, PB lines four rows
CPA0 PA_N0 VSS 8f
CPA1 PA_N1 VSS 8f
CPA2 PA_N2 VSS 8f
CPA3 PA_N3 VSS 8f
CPB0 PB_N0 VSS 3f
CPB1 PB_N1 VSS 3f
CPB2 PB_N2 VSS 3f
CPB3 PB_N3 VSS 3f

* rows, WL<4j+i>
XR0  PA_N0 PB_N0 WL0  VBOOST VDD VSS twiline_rowdec_row
XR1  PA_N1 PB_N0 WL1  VBOOST VDD VSS twiline_rowdec_row
XR2  PA_N2 PB_N0 WL2  VBOOST VDD VSS twiline_rowdec_row
XR3  PA_N3 PB_N0 WL3  VBOOST VDD VSS twiline_rowdec_row
XR4  PA_N0 PB_N1 WL4  VBOOST VDD VSS twiline_rowdec_row
XR5  PA_N1 PB_N1 WL5  VBOOST VDD VSS twiline_rowdec_row
XR6  PA_N2 PB_N1 WL6  VBOOST VDD VSS twiline_rowdec_row
XR7  PA_N3 PB_N1 WL7  VBOOST VDD VSS twiline_rowdec_row
XR8  PA_N0 PB_N2 WL8  VBOOST VDD VSS twiline_rowdec_row
XR9  PA_N1 PB_N2 WL9  VBOOST VDD VSS twiline_rowdec_row
XR10 PA_N2 PB_N2 WL10 VBOOST VDD VSS twiline_rowdec_row
XR11 PA_N3 PB_N2 WL11 VBOOST VDD VSS twiline_rowdec_row
XR12 PA_N0 PB_N3 WL12 VBOOST VDD VSS twiline_rowdec_row
XR13 PA_N1 PB_N3 WL13 VBOOST VDD VSS twiline_rowdec_row
XR14 PA_N2 PB_N3 WL14 VBOOST VDD VSS twiline_rowdec_row
XR15 PA_N3 PB_N3 WL15 VBOOST VDD VSS twiline_rowdec_row

* write boost
XBOOST WE VBOOST VDD VSS twiline_wlboost
.ends twiline_rowdec
