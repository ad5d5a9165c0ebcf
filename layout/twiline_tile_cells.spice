* ==============================================================================
* twiline_tile_cells.spice  4 x 4 cells of the drawn tile
* ==============================================================================
* Hand-written. Rows 0 to 3, columns 12 to 15, as placed by twiline_tile.py.

.subckt twiline_tile_cells WL0 WL1 WL2 WL3 BL12 BL13 BL14 BL15 LC12 LC13 LC14 LC15
+ LC_N12 LC_N13 LC_N14 LC_N15 VDD VSS

Xcell_0_12 BL12 WL0 LC12 LC_N12 q_0_12 qb_0_12 VDD VSS twiline_cell
Xcell_0_13 BL13 WL0 LC13 LC_N13 q_0_13 qb_0_13 VDD VSS twiline_cell
Xcell_0_14 BL14 WL0 LC14 LC_N14 q_0_14 qb_0_14 VDD VSS twiline_cell
Xcell_0_15 BL15 WL0 LC15 LC_N15 q_0_15 qb_0_15 VDD VSS twiline_cell
Xcell_1_12 BL12 WL1 LC12 LC_N12 q_1_12 qb_1_12 VDD VSS twiline_cell
Xcell_1_13 BL13 WL1 LC13 LC_N13 q_1_13 qb_1_13 VDD VSS twiline_cell
Xcell_1_14 BL14 WL1 LC14 LC_N14 q_1_14 qb_1_14 VDD VSS twiline_cell
Xcell_1_15 BL15 WL1 LC15 LC_N15 q_1_15 qb_1_15 VDD VSS twiline_cell
Xcell_2_12 BL12 WL2 LC12 LC_N12 q_2_12 qb_2_12 VDD VSS twiline_cell
Xcell_2_13 BL13 WL2 LC13 LC_N13 q_2_13 qb_2_13 VDD VSS twiline_cell
Xcell_2_14 BL14 WL2 LC14 LC_N14 q_2_14 qb_2_14 VDD VSS twiline_cell
Xcell_2_15 BL15 WL2 LC15 LC_N15 q_2_15 qb_2_15 VDD VSS twiline_cell
Xcell_3_12 BL12 WL3 LC12 LC_N12 q_3_12 qb_3_12 VDD VSS twiline_cell
Xcell_3_13 BL13 WL3 LC13 LC_N13 q_3_13 qb_3_13 VDD VSS twiline_cell
Xcell_3_14 BL14 WL3 LC14 LC_N14 q_3_14 qb_3_14 VDD VSS twiline_cell
Xcell_3_15 BL15 WL3 LC15 LC_N15 q_3_15 qb_3_15 VDD VSS twiline_cell
.ends twiline_tile_cells
