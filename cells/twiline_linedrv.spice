* ==============================================================================
* twiline_linedrv.spice  macro line drivers for control, address and data
* ==============================================================================

* ------------------------------------------------------------------------------
* Buffer
* ------------------------------------------------------------------------------
* Two inverters, PMOS twice the NMOS. The first stage stays small because it is
* the load that the logic supply sees at the pin.
.subckt twiline_linedrv_buf A Y VDD VSS wfirst=0.3u wlast=0.3u
XN1 M A VSS VSS sg13_lv_nmos w={wfirst} l=0.13u as={wfirst*0.34e-6} ad={wfirst*0.34e-6} ps={2*(wfirst+0.34e-6)} pd={2*(wfirst+0.34e-6)}
XP1 M A VDD VDD sg13_lv_pmos w={2*wfirst} l=0.13u as={wfirst*0.68e-6} ad={wfirst*0.68e-6} ps={2*(2*wfirst+0.34e-6)} pd={2*(2*wfirst+0.34e-6)}
XN2 Y M VSS VSS sg13_lv_nmos w={wlast} l=0.13u as={wlast*0.34e-6} ad={wlast*0.34e-6} ps={2*(wlast+0.34e-6)} pd={2*(wlast+0.34e-6)}
XP2 Y M VDD VDD sg13_lv_pmos w={2*wlast} l=0.13u as={wlast*0.68e-6} ad={wlast*0.68e-6} ps={2*(2*wlast+0.34e-6)} pd={2*(2*wlast+0.34e-6)}
.ends twiline_linedrv_buf

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
.subckt twiline_linedrv A0 A1 A2 A3 WLEN WE LO PRE_N SAE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ A0_LINE A1_LINE A2_LINE A3_LINE WLEN_LINE WE_LINE LO_LINE PRE_N_LINE SAE_LINE
+ DIN0_LINE DIN1_LINE DIN2_LINE DIN3_LINE DIN4_LINE DIN5_LINE DIN6_LINE DIN7_LINE
+ DIN8_LINE DIN9_LINE DIN10_LINE DIN11_LINE DIN12_LINE DIN13_LINE DIN14_LINE DIN15_LINE
+ VDD VSS

* Loads are measured at tt on the extracted column pair and the schematic
* decoder, with the estimated line wire. Widths are the last stage's NMOS, and
* the optimum puts that stage's input at the root of the first stage's input
* times the load. Above it a stage costs more charge than it saves, and below
* it slow edges drive crowbar current through the gates on the line.

* sense enable
* 190 fF, 16 SAs (tail, reset and reference switch gates) with 94 fF of pair wire
* 4 um is near the optimum of 5 um, 8 um added 3 uW
XSAE   SAE   SAE_LINE   VDD VSS twiline_linedrv_buf wfirst=0.8u wlast=4u

* precharge, wordline enable, write enable and loop control
* 39 fF, 16 precharge gates, 1 um is near the optimum of 1.4 um at less charge
XPRE_N PRE_N PRE_N_LINE VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=1u
* 28 fF, four NAND3 enable inputs and the decoder latch clock
* 0.8 um is near the optimum of about 1.2 um
XWLEN  WLEN  WLEN_LINE  VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.8u
* 109 fF, 16 write drivers and the boost, at the optimum of 2.4 um
* 1.2 um left a slow edge through the write drivers' NAND gates
XWE    WE    WE_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=2.4u
* 81 fF with the former inverters, now 16 loop-gate NAND inputs, optimum 2 um
* 0.8 um left a slow edge through the loop-gate drivers
XLO    LO    LO_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=2u

* address, about 15 fF a line, the wire and one decoder latch
* 0.4 um, the address settles half a cycle ahead
XA0    A0    A0_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.4u
XA1    A1    A1_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.4u
XA2    A2    A2_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.4u
XA3    A3    A3_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.4u

* data, 9 fF a line, one write driver
* minimum, a last stage at the optimum of 0.6 um added 0.8 uW over 16 lines
XDIN0  DIN0  DIN0_LINE  VDD VSS twiline_linedrv_buf
XDIN1  DIN1  DIN1_LINE  VDD VSS twiline_linedrv_buf
XDIN2  DIN2  DIN2_LINE  VDD VSS twiline_linedrv_buf
XDIN3  DIN3  DIN3_LINE  VDD VSS twiline_linedrv_buf
XDIN4  DIN4  DIN4_LINE  VDD VSS twiline_linedrv_buf
XDIN5  DIN5  DIN5_LINE  VDD VSS twiline_linedrv_buf
XDIN6  DIN6  DIN6_LINE  VDD VSS twiline_linedrv_buf
XDIN7  DIN7  DIN7_LINE  VDD VSS twiline_linedrv_buf
XDIN8  DIN8  DIN8_LINE  VDD VSS twiline_linedrv_buf
XDIN9  DIN9  DIN9_LINE  VDD VSS twiline_linedrv_buf
XDIN10 DIN10 DIN10_LINE VDD VSS twiline_linedrv_buf
XDIN11 DIN11 DIN11_LINE VDD VSS twiline_linedrv_buf
XDIN12 DIN12 DIN12_LINE VDD VSS twiline_linedrv_buf
XDIN13 DIN13 DIN13_LINE VDD VSS twiline_linedrv_buf
XDIN14 DIN14 DIN14_LINE VDD VSS twiline_linedrv_buf
XDIN15 DIN15 DIN15_LINE VDD VSS twiline_linedrv_buf
.ends twiline_linedrv
