* array with columns 0 and 1 only
.subckt twiline_array WL0 BL0 BL1 LC0 LC1 LC_N0 LC_N1 VDD VSS
Xcell_0_0 BL0 WL0 LC0 LC_N0 q_0_0 qb_0_0 VDD VSS twiline_cell
Xcell_0_1 BL1 WL0 LC1 LC_N1 q_0_1 qb_0_1 VDD VSS twiline_cell
Cwire_bl0 BL0 VSS 8.88f
.ends twiline_array
