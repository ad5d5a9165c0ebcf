* ==============================================================================
* twiline_rowdec.spice  NAND-NOR row decoder with wordline drivers
* ==============================================================================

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
* Address latch
* ------------------------------------------------------------------------------
* A reset clears the address while WLEN may still be high, so the predecoders
* take the address from latches. WLEN cuts the input stage directly on the PMOS
* side and through one inverter on the NMOS side, ahead of PB_N falling. HOLD
* and HOLD_N open it again only once PB_N is back at VDD.
.subckt twiline_rowdec_latch D WLEN WLEN_N HOLD HOLD_N Q Q_N VDD VSS
* input stage
* 0.3 um stacks settle Q_N long before WLEN, the address leads it by half a cycle
XPD P1  D      VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.34u
XPH P2  HOLD   P1  VDD sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.34u pd=0.34u
XPE Q_N WLEN   P2  VDD sg13_lv_pmos w=0.3u l=0.13u as=0.051p ad=0.102p ps=0.34u pd=1.28u
* 0.2 um keeps WLEN_N light, so the NMOS side is cut before PB_N falls at ff
XNE Q_N WLEN_N N2  VSS sg13_lv_nmos w=0.2u l=0.13u as=0.034p ad=0.068p ps=0.34u pd=1.08u
XNH N2  HOLD_N N1  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.051p ad=0.051p ps=0.34u pd=0.34u
XND N1  D      VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.051p ps=1.28u pd=0.34u

* output, two predecoder gates as the former address inverter
XNO Q Q_N VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPO Q Q_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* keeper, minimum, off while the input stage drives Q_N
XPK P3  Q      VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.34u
XPG Q_N HOLD_N P3  VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.34u pd=0.98u
XNG Q_N HOLD   N3  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.0255p ad=0.051p ps=0.34u pd=0.98u
XNK N3  Q      VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0255p ps=0.98u pd=0.34u
.ends twiline_rowdec_latch

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------
* HOLD_N falls three stages after WLEN rises but rises only through a long PMOS
* after WLEN falls, so the latches stay shut while PB_N returns to VDD.
.subckt twiline_rowdec_hold WLEN WLEN_N HOLD HOLD_N VDD VSS
* 0.6 um pulls WLEN_N below 0.4 V before PB_N falls to VDD - 0.4 V
XN1 WLEN_N WLEN   VSS VSS sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP1 WLEN_N WLEN   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* minimum, it keeps the long gate below off WLEN_N
XN2 WLEN_D WLEN_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP2 WLEN_D WLEN_N VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* 1 um PMOS holds HOLD_N below 0.4 V for at least twice the PB_N rise time
XN3 HOLD_N WLEN_D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP3 HOLD_N WLEN_D VDD VDD sg13_lv_pmos w=0.15u l=1u    as=0.051p ad=0.051p ps=0.98u pd=0.98u

* small, HOLD only follows HOLD_N
XN4 HOLD   HOLD_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP4 HOLD   HOLD_N VDD VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends twiline_rowdec_hold

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
.subckt twiline_rowdec A0 A1 A2 A3 WLEN WE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address latches
XHOLD WLEN WLEN_N HOLD HOLD_N VDD VSS twiline_rowdec_hold
XL0 A0 WLEN WLEN_N HOLD HOLD_N A0_L A0_N VDD VSS twiline_rowdec_latch
XL1 A1 WLEN WLEN_N HOLD HOLD_N A1_L A1_N VDD VSS twiline_rowdec_latch
XL2 A2 WLEN WLEN_N HOLD HOLD_N A2_L A2_N VDD VSS twiline_rowdec_latch
XL3 A3 WLEN WLEN_N HOLD HOLD_N A3_L A3_N VDD VSS twiline_rowdec_latch

* latch clock wire estimates, each line passes four latches
CWN WLEN_N VSS 1f
CH  HOLD   VSS 1f
CHN HOLD_N VSS 1f

* low predecode, PA_N<i> low for A1 A0 = i
XPA0 A0_N A1_N PA_N0 VDD VSS twiline_rowdec_nand2
XPA1 A0_L A1_N PA_N1 VDD VSS twiline_rowdec_nand2
XPA2 A0_N A1_L PA_N2 VDD VSS twiline_rowdec_nand2
XPA3 A0_L A1_L PA_N3 VDD VSS twiline_rowdec_nand2

* high predecode gated by WLEN, PB_N<j> low for A3 A2 = j
XPB0 A2_N A3_N WLEN PB_N0 VDD VSS twiline_rowdec_nand3
XPB1 A2_L A3_N WLEN PB_N1 VDD VSS twiline_rowdec_nand3
XPB2 A2_N A3_L WLEN PB_N2 VDD VSS twiline_rowdec_nand3
XPB3 A2_L A3_L WLEN PB_N3 VDD VSS twiline_rowdec_nand3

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
