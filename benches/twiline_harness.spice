* ==============================================================================
* twiline_harness.spice  Macro with co-simulated controller and logic drivers
* ==============================================================================
* The including deck defines the d_cosim model seq, the clock source clk_src,
* the report select sources sel1_src and sel0_src, and the analysis.

.include $ROOT/cells/twiline_macro.spice
.include $ROOT/benches/twiline_host.spice

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

Xmacro a0 a1 a2 a3 wlen we lo pre_n sae
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ vref out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15
+ vdd 0 twiline_macro
