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
* which has the same neighbours as in the array. 3.80 x 4.64 um puts its mean
* offset near -1 mV at tt. It follows the cap corner while the bitline follows
* the process, so the mean runs from +10 mV at ss to -12 mV at ff.
XCREF VR VSS cap_cmim w=3.80u l=4.64u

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
XM3 L R X1 VSS sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4 R L X2 VSS sg13_lv_nmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* strong pull-ups hold L and R high until the input has decided, so OUT does not glitch
XM5 L R VDD VDD sg13_lv_pmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM6 R L VDD VDD sg13_lv_pmos w=3u l=0.25u as=1.02p ad=1.02p ps=6.68u pd=6.68u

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
