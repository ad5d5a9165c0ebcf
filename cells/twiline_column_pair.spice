* ==============================================================================
* twiline_column_pair.spice  periphery of two columns, one unit
* ==============================================================================

.subckt twiline_column_pair BL_A BL_B LC_A LC_B LC_N_A LC_N_B DIN_A DIN_B WE LO PRE_N
+ SAE VREF OUT_A OUT_B VDD VSS

* column A, upper amplifier
XPRE_A BL_A PRE_N VDD twiline_precharge
XWD_A  DIN_A WE LO BL_A LC_A LC_N_A VDD VSS twiline_wdrv
XSA_A  BL_A VREF SAE OUT_A VDD VSS twiline_sa

* column B, lower amplifier
XPRE_B BL_B PRE_N VDD twiline_precharge
XWD_B  DIN_B WE LO BL_B LC_B LC_N_B VDD VSS twiline_wdrv
XSA_B  BL_B VREF SAE OUT_B VDD VSS twiline_sa
.ends twiline_column_pair
