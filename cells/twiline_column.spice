* ==============================================================================
* twiline_column.spice  column periphery unit
* ==============================================================================

.subckt twiline_column BL LC LC_N DIN WE LO PRE_N SAE VREF OUT VDD VSS
XPRE BL PRE_N VDD twiline_precharge
XWD  DIN WE LO BL LC LC_N VDD VSS twiline_wdrv
XSA  BL VREF SAE OUT VDD VSS twiline_sa
.ends twiline_column
