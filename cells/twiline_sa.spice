* ==============================================================================
* twiline_sa.spice  StrongARM latch sense amplifier
* ==============================================================================

.subckt twiline_sa BL VREF SAE OUT VDD VSS

* ------------------------------------------------------------------------------
* Local reference
* ------------------------------------------------------------------------------
* The reference side carries its own filter, matched to the bitline, so the
* kickback of the latch moves both inputs alike and the 16 amplifiers do not
* load the shared VREF line when they fire.
XRREF VREF VF VSS rppd w=0.5u l=38u
* Sized from the extracted bitline of the lower amplifier in the column pair,
* which has the same neighbours as in the array. 3.80 x 5.24 um puts its
* nominal offset near 0 mV at tt. It follows the cap corner while the bitline
* follows the process, so the mean runs from +9 mV at ss to -9 mV at ff.
XCREF VR VSS cap_cmim w=3.80u l=5.24u

* The switch opens while sae is high, so VR floats through the decision as the
* bitline does and reset hands the kick charge back to VR. A VR that recovered
* through the filter during the decision overshot by 0.3 V at reset and was
* still 37 mV high at the next sae. 0.5 um keeps the channel charge on VR to a
* few mV.
XSW VR SAE VF VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* 4 um2 per device gives 2.8 mV of pair threshold sigma (5.5 mV um). The wide,
* short shape keeps the pair near weak inversion, and its gain before the latch
* commits is what divides the cross pair mismatch. That gain is lowest at ff,
* 1.32 V, 125 C, which sets the width.
XM1 X1 BL TAIL VSS sg13_lv_nmos w=22u l=0.18u as=7.48p ad=7.48p ps=44.68u pd=44.68u
XM2 X2 VR TAIL VSS sg13_lv_nmos w=22u l=0.18u as=7.48p ad=7.48p ps=44.68u pd=44.68u

* 2 um tail: 3 and 4 um resolve faster but raise the offset sigma at ff
XMT TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 1.5 um2 cross pair, its mismatch is referred to the input nearly one to one
XM3 L R X1 VSS sg13_lv_nmos w=6u l=0.25u as=2.04p ad=1.14p ps=13.36u pd=6.76u
XM4 R L X2 VSS sg13_lv_nmos w=6u l=0.25u as=2.04p ad=1.14p ps=13.36u pd=6.76u
* strong pull-ups hold L and R high until the input has decided, so OUT does not glitch
XM5 L R VDD VDD sg13_lv_pmos w=3u l=0.25u as=0.57p ad=0.57p ps=3.76u pd=3.76u
XM6 R L VDD VDD sg13_lv_pmos w=3u l=0.25u as=0.57p ad=0.57p ps=3.76u pd=3.76u

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* The input pair, the cross pair and the pull-ups are each drawn as one stack
* in ABBA order with a dummy gate at each end. M3 and M4 share no node, so the
* cross pair's diffusion is broken between their fingers. The cross pair's
* dummies have drain and source on L or R and the gate on VSS, because L and R
* sit at VDD through every hold and a dummy to VSS leaked 0.4 uA an amplifier
* at ff, 125 C. The middle of the pull-up stack is a VDD row between two
* dummies, so L, R, X1 and X2 carry equal diffusion. The pull-ups are the cross
* pair's mirror image, with R at the ends. Dummies with drain and source on
* one net are dropped by LVS and kept here for their gate load.
XDI1 TAIL TAIL TAIL VSS sg13_lv_nmos w=2.75u l=0.18u as=0.5225p ad=0.5225p ps=3.13u pd=3.13u
XDI2 TAIL TAIL TAIL VSS sg13_lv_nmos w=2.75u l=0.18u as=0.5225p ad=0.5225p ps=3.13u pd=3.13u
XDN1 L  VSS L   VSS sg13_lv_nmos w=3u l=0.25u as=1.02p ad=0.57p ps=3.68u pd=3.38u
XDN2 L  VSS L   VSS sg13_lv_nmos w=3u l=0.25u as=1.02p ad=0.57p ps=3.68u pd=3.38u
XDN3 R  VSS R   VSS sg13_lv_nmos w=3u l=0.25u as=0.57p ad=0.57p ps=3.38u pd=3.38u
XDN4 R  VSS R   VSS sg13_lv_nmos w=3u l=0.25u as=0.57p ad=0.57p ps=3.38u pd=3.38u
XDP1 R  VDD VDD VDD sg13_lv_pmos w=1.5u l=0.25u as=0.51p ad=0.285p ps=2.18u pd=1.88u
XDP2 R  VDD VDD VDD sg13_lv_pmos w=1.5u l=0.25u as=0.51p ad=0.285p ps=2.18u pd=1.88u
XDP3 L  VDD VDD VDD sg13_lv_pmos w=1.5u l=0.25u as=0.285p ad=0.285p ps=1.88u pd=1.88u
XDP4 L  VDD VDD VDD sg13_lv_pmos w=1.5u l=0.25u as=0.285p ad=0.285p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* minimum devices restore all four nodes within the 2.5 ns reset phase
XR1 L  SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR2 R  SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR3 X1 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XR4 X2 SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* L falls when BL is above VR, so OUT rises for a read of 1 and rests low in reset.
* R gets an equal inverter to keep the latch loads balanced.
* sized for one standard-cell input and its wire
XNO OUT  L VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPO OUT  L VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XND OUTB R VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XPD OUTB R VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends twiline_sa
