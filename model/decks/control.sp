* twiline model block run: line drivers, row decoder and boost
* ==============================================================================
* control.sp  Line drivers, decoder and wordlines for the model
* ==============================================================================
* @NAME@ fields are filled by twiline/model_bench.py from earlier block runs.

* Energies and currents are read to a few tenths of a percent, so the deck
* uses the simulator's usual relative tolerance, as the access deck does.
.options reltol=1e-3
.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDD  vdd  0 {vdd}
VDDL vddl 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* Row 15 is selected. Each pin is a kit buffer on the logic supply, as in the
* macro's harness. A read starts at 2 ns and a write at 12 ns. The DIN lines
* toggle alone from 22 ns and the A3 line from 26 ns.
VA    a_src    0 {vdd}
VAT   at_src   0 pwl(0 {vdd} 26n {vdd} 26.05n 0 28n 0 28.05n {vdd})
VWLEN wlen_src 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0)
VPRE  pre_src  0 pwl(0 0 2n 0 2.05n {vdd} 9.5n {vdd} 9.55n 0 12n 0 12.05n {vdd} 19.5n {vdd} 19.55n 0)
VSAE  sae_src  0 pwl(0 0 4.5n 0 4.55n {vdd} 9.5n {vdd} 9.55n 0)
VWE   we_src   0 pwl(0 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0)
VLO   lo_src   0 pwl(0 0 12n 0 12.05n {vdd} 14.5n {vdd} 14.55n 0)
VDIN  din_src  0 pwl(0 0 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0)

Xba0  a0  a_src    vddl 0 sg13g2_buf_1
Xba1  a1  a_src    vddl 0 sg13g2_buf_1
Xba2  a2  a_src    vddl 0 sg13g2_buf_1
Xba3  a3  at_src   vddl 0 sg13g2_buf_1
Xbwl  wlen wlen_src vddl 0 sg13g2_buf_1
Xbpre pre_n pre_src vddl 0 sg13g2_buf_1
Xbsae sae  sae_src  vddl 0 sg13g2_buf_2
Xbwe  we   we_src   vddl 0 sg13g2_buf_1
Xblo  lo   lo_src   vddl 0 sg13g2_buf_1
Xbd0  din0  din_src vddl 0 sg13g2_buf_1
Xbd1  din1  din_src vddl 0 sg13g2_buf_1
Xbd2  din2  din_src vddl 0 sg13g2_buf_1
Xbd3  din3  din_src vddl 0 sg13g2_buf_1
Xbd4  din4  din_src vddl 0 sg13g2_buf_1
Xbd5  din5  din_src vddl 0 sg13g2_buf_1
Xbd6  din6  din_src vddl 0 sg13g2_buf_1
Xbd7  din7  din_src vddl 0 sg13g2_buf_1
Xbd8  din8  din_src vddl 0 sg13g2_buf_1
Xbd9  din9  din_src vddl 0 sg13g2_buf_1
Xbd10 din10 din_src vddl 0 sg13g2_buf_1
Xbd11 din11 din_src vddl 0 sg13g2_buf_1
Xbd12 din12 din_src vddl 0 sg13g2_buf_1
Xbd13 din13 din_src vddl 0 sg13g2_buf_1
Xbd14 din14 din_src vddl 0 sg13g2_buf_1
Xbd15 din15 din_src vddl 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Line drivers and lines
* ------------------------------------------------------------------------------
Xdrv a0 a1 a2 a3 wlen we lo pre_n sae
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ a0_line a1_line a2_line a3_line wlen_line we_line lo_line pre_n_line sae_line
+ din0_line din1_line din2_line din3_line din4_line din5_line din6_line din7_line
+ din8_line din9_line din10_line din11_line din12_line din13_line din14_line din15_line
+ vdd 0 twiline_linedrv

* Wire as in the macro netlist, and the gates of the eight column pairs as
* measured in the column run
Csae_line sae_line 0 @SAE_LINE_FF@f
Cpre_line pre_n_line 0 @PRE_N_LINE_FF@f
Cwe_line  we_line 0 @WE_LINE_FF@f
Clo_line  lo_line 0 @LO_LINE_FF@f
Cwlen_line wlen_line 0 @WLEN_WIRE_FF@f
Ca0_line a0_line 0 @ADDRESS_WIRE_FF@f
Ca1_line a1_line 0 @ADDRESS_WIRE_FF@f
Ca2_line a2_line 0 @ADDRESS_WIRE_FF@f
Ca3_line a3_line 0 @ADDRESS_WIRE_FF@f
Cdin0  din0_line  0 @DIN_LINE_FF@f
Cdin1  din1_line  0 @DIN_LINE_FF@f
Cdin2  din2_line  0 @DIN_LINE_FF@f
Cdin3  din3_line  0 @DIN_LINE_FF@f
Cdin4  din4_line  0 @DIN_LINE_FF@f
Cdin5  din5_line  0 @DIN_LINE_FF@f
Cdin6  din6_line  0 @DIN_LINE_FF@f
Cdin7  din7_line  0 @DIN_LINE_FF@f
Cdin8  din8_line  0 @DIN_LINE_FF@f
Cdin9  din9_line  0 @DIN_LINE_FF@f
Cdin10 din10_line 0 @DIN_LINE_FF@f
Cdin11 din11_line 0 @DIN_LINE_FF@f
Cdin12 din12_line 0 @DIN_LINE_FF@f
Cdin13 din13_line 0 @DIN_LINE_FF@f
Cdin14 din14_line 0 @DIN_LINE_FF@f
Cdin15 din15_line 0 @DIN_LINE_FF@f

* ------------------------------------------------------------------------------
* Decoder and wordlines
* ------------------------------------------------------------------------------
XDEC a0_line a1_line a2_line a3_line wlen_line we_line
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 twiline_rowdec

* Every wordline carries its wire. Row 15 also carries its 16 cells, each
* storing 0, with the bitlines precharged. The other rows stay low, so their
* access gates are left out.
@WORDLINE_WIRE@

VBL15 bl15 0 {vdd}
VLC15 lc15 0 {vdd}
VLCN15 lcn15 0 0
XW0  bl15 wl15 lc15 lcn15 q0  qb0  vdd 0 twiline_cell
XW1  bl15 wl15 lc15 lcn15 q1  qb1  vdd 0 twiline_cell
XW2  bl15 wl15 lc15 lcn15 q2  qb2  vdd 0 twiline_cell
XW3  bl15 wl15 lc15 lcn15 q3  qb3  vdd 0 twiline_cell
XW4  bl15 wl15 lc15 lcn15 q4  qb4  vdd 0 twiline_cell
XW5  bl15 wl15 lc15 lcn15 q5  qb5  vdd 0 twiline_cell
XW6  bl15 wl15 lc15 lcn15 q6  qb6  vdd 0 twiline_cell
XW7  bl15 wl15 lc15 lcn15 q7  qb7  vdd 0 twiline_cell
XW8  bl15 wl15 lc15 lcn15 q8  qb8  vdd 0 twiline_cell
XW9  bl15 wl15 lc15 lcn15 q9  qb9  vdd 0 twiline_cell
XW10 bl15 wl15 lc15 lcn15 q10 qb10 vdd 0 twiline_cell
XW11 bl15 wl15 lc15 lcn15 q11 qb11 vdd 0 twiline_cell
XW12 bl15 wl15 lc15 lcn15 q12 qb12 vdd 0 twiline_cell
XW13 bl15 wl15 lc15 lcn15 q13 qb13 vdd 0 twiline_cell
XW14 bl15 wl15 lc15 lcn15 q14 qb14 vdd 0 twiline_cell
XW15 bl15 wl15 lc15 lcn15 q15 qb15 vdd 0 twiline_cell
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
+ v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
+ v(qb0)={vdd} v(qb1)={vdd} v(qb2)={vdd} v(qb3)={vdd} v(qb4)={vdd} v(qb5)={vdd}
+ v(qb6)={vdd} v(qb7)={vdd} v(qb8)={vdd} v(qb9)={vdd} v(qb10)={vdd} v(qb11)={vdd}
+ v(qb12)={vdd} v(qb13)={vdd} v(qb14)={vdd} v(qb15)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(wlen) v(wl15) v(sae) v(sae_line) i(vdd) v(xdec.vboost)
tran 10p 34n
let half = $&vsup / 2
let lo10 = 0.1 * $&vsup
let hi90 = 0.9 * $&vsup

meas tran wordline_delay trig v(wlen) val=$&half rise=1 targ v(wl15) val=$&half rise=1
meas tran wordline_off   trig v(wlen) val=$&half fall=1 targ v(wl15) val=$&half fall=1
meas tran wordline_rise  trig v(wl15) val=$&lo10 rise=1 targ v(wl15) val=$&hi90 rise=1
meas tran sae_delay      trig v(sae) val=$&half rise=1 targ v(sae_line) val=$&half rise=1
meas tran sae_rise       trig v(sae_line) val=$&lo10 rise=1 targ v(sae_line) val=$&hi90 rise=1
meas tran wl_write       find v(wl15) at=14n
meas tran hold_current   avg i(vdd) from=31n to=34n
meas tran read_charge    integ i(vdd) from=2n to=12n
meas tran write_charge   integ i(vdd) from=12n to=22n
meas tran din_charge     integ i(vdd) from=22n to=26n
meas tran address_charge integ i(vdd) from=26n to=30n

* Energies are net of the hold current, which the model counts apart.
let hold_current_na   = -hold_current * 1e9
let control_read_fj   = (-read_charge - hold_current_na * 1e-9 * 10e-9) * $&vsup * 1e15
let control_write_fj  = (-write_charge - hold_current_na * 1e-9 * 10e-9) * $&vsup * 1e15
let din_cycle_fj      = (-din_charge - hold_current_na * 1e-9 * 4e-9) * $&vsup * 1e15 / 16
let address_cycle_fj  = (-address_charge - hold_current_na * 1e-9 * 4e-9) * $&vsup * 1e15
let wordline_delay_ns = wordline_delay * 1e9
let wordline_off_ns   = wordline_off * 1e9
let wordline_rise_ns  = wordline_rise * 1e9
let sae_line_delay_ns = sae_delay * 1e9
let sae_line_rise_ns  = sae_rise * 1e9

echo "wordline_delay_ns = $&wordline_delay_ns"
echo "wordline_off_ns = $&wordline_off_ns"
echo "wordline_rise_ns = $&wordline_rise_ns"
echo "sae_line_delay_ns = $&sae_line_delay_ns"
echo "sae_line_rise_ns = $&sae_line_rise_ns"
echo "wordline_write_v = $&wl_write"
echo "control_hold_na = $&hold_current_na"
echo "control_read_fj = $&control_read_fj"
echo "control_write_fj = $&control_write_fj"
echo "din_cycle_fj = $&din_cycle_fj"
echo "address_cycle_fj = $&address_cycle_fj"
.endc
.end
