* ==============================================================================
* twiline_precharge.spice  PMOS bitline precharge
* ==============================================================================

.subckt twiline_precharge BL PRE_N VDD
* 1.0 um pulls a 25 fF bitline from 0 V to VDD - 10 mV in about 1 ns at ss, -40 C
XMP BL PRE_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends twiline_precharge
