* Cut-down deck of a power run
.include cells.spice
.subckt twiline_array_power WL0 BL15 LC15 LC_N15 VDD VSS
Xcell_15_0 BL15 WL0 LC15 LC_N15 q_15_0 qb_15_0 VDD VSS twiline_cell
.ends twiline_array_power
.subckt twiline_macro_power A0 A1 WLEN WE LO PRE_N SAE DIN0 VREF OUT0 VDD VSS
Xlinedrv A0 A1 WLEN WE LO PRE_N SAE DIN0 A0_LINE A1_LINE WLEN_LINE WE_LINE LO_LINE PRE_N_LINE SAE_LINE DIN0_LINE VDD VSS twiline_linedrv
Cline_sae SAE_LINE VSS 13.0f
Xrowdec A0_LINE A1_LINE WLEN_LINE WE_LINE WL0 VDD VSS twiline_rowdec
Xarray WL0 BL0 LC0 LC_N0 VDD VSS twiline_array_power
Xtile WL0 BL0 LC0 LC_N0 DIN0_LINE WE_LINE LO_LINE PRE_N_LINE SAE_LINE VREF OUT0 VDD VSS twiline_tile
Xpair_0 BL0 BL1 LC0 LC1 LC_N0 LC_N1 DIN0_LINE DIN0_LINE WE_LINE LO_LINE PRE_N_LINE SAE_LINE VREF OUT0 OUT1 VDD VSS twiline_column_pair
.ends twiline_macro_power
VDD   vdd      0  {vdd}
Xmacro a0 a1 wlen we lo pre_n sae din0 vref out0 vdd 0 twiline_macro_power
.model seq d_cosim simulation="ivlng" sim_args=["./cosim1234"] delay=100p
.csparam vsup={vdd}
.control
save v(report) i(vdd) i(vrefs)
set xtrtol=7
tran 500p 276n
meas tran done_level   find v(report) at=269.5n
meas tran errors_level find v(report) at=271.5n
meas tran supply    avg i(vdd)   from=87.725n to=247.725n
echo "analog_power_uw = $&power_uw"
.endc
.end
