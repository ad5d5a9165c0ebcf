* twiline model block run: column pair with its cells, four accesses
* ==============================================================================
* column.sp  Column energies and control gate loads for the model
* ==============================================================================
* Columns 14 and 15 as in the macro: the tile with its 4 x 4 cells and column
* pair, and rows 4 to 15 of both columns. Word 15 is written with 0, read,
* written with 1 and read. @NAME@ fields are filled by twiline/model_bench.py.

* Energies and currents are read to a few tenths of a percent, so the deck
* uses the simulator's usual relative tolerance, as the access deck does.
.options reltol=1e-3
.csparam vsup={vdd}

VDD  vdd  0 {vdd}
VREFS vref_src 0 {vdd - 0.15}
RREF vref_src vref 1k

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Each control passes 300 Ohm with 50 ps edges. Its gate charge comes from
* its own source, and the control run counts it on the line.
VPRE pre_src 0 pwl(0 0 2n 0 2.05n {vdd} 9.5n {vdd} 9.55n 0 12n 0 12.05n {vdd} 19.5n {vdd} 19.55n 0
+ 22n 0 22.05n {vdd} 29.5n {vdd} 29.55n 0 32n 0 32.05n {vdd} 39.5n {vdd} 39.55n 0)
VWE  we_src  0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 22n 0 22.05n {vdd} 27n {vdd} 27.05n 0)
VLO  lo_src  0 pwl(0 0 2n 0 2.05n {vdd} 4.5n {vdd} 4.55n 0 22n 0 22.05n {vdd} 24.5n {vdd} 24.55n 0)
VSAE sae_src 0 pwl(0 0 14.5n 0 14.55n {vdd} 19.5n {vdd} 19.55n 0 34.5n 0 34.55n {vdd} 39.5n {vdd} 39.55n 0)
VDIN din_src 0 pwl(0 0 20.75n 0 20.8n {vdd})
VWL  wl_src  0 pwl(0 0 2n 0 2.05n @WORDLINE_WRITE_V@ 7n @WORDLINE_WRITE_V@ 7.05n 0 12n 0 12.05n {vdd} 17n {vdd} 17.05n 0
+ 22n 0 22.05n @WORDLINE_WRITE_V@ 27n @WORDLINE_WRITE_V@ 27.05n 0 32n 0 32.05n {vdd} 37n {vdd} 37.05n 0)
RPRE pre_src pre_n 300
RWE  we_src  we    300
RLO  lo_src  lo    300
RSAE sae_src sae   300
RD14 din_src din14 300
RD15 din_src din15 300
RWL  wl_src  WL15  300
VOFF off 0 0
VON  on  0 {vdd}
VDDL vddl 0 {vdd}
XRX14 rx14 out14 vddl 0 sg13g2_buf_1
XRX15 rx15 out15 vddl 0 sg13g2_buf_1

@COLUMN_SLICE@

.ic v(q_15_14)={vdd} v(qb_15_14)=0 v(q_15_15)={vdd} v(qb_15_15)=0
@STORED_ZEROS@

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save i(vdd) v(out15) v(out14)
tran 10p 48n
let half = $&vsup / 2

meas tran hold_current avg i(vdd) from=44n to=48n
meas tran write0_charge integ i(vdd) from=2n to=12n
meas tran read0_charge  integ i(vdd) from=12n to=22n
meas tran write1_charge integ i(vdd) from=22n to=32n
meas tran read1_charge  integ i(vdd) from=32n to=42n
meas tran out_read0 find v(out15) at=16.9n
meas tran out_read1 find v(out15) at=36.9n
meas tran out14_read1 find v(out14) at=36.9n

* Two columns share each window. Energies are net of the hold current.
let leak_charge = hold_current * 10e-9
let column_write0_fj = -(write0_charge - leak_charge) * $&vsup * 1e15 / 2
let column_read0_fj  = -(read0_charge - leak_charge) * $&vsup * 1e15 / 2
let column_write1_fj = -(write1_charge - leak_charge) * $&vsup * 1e15 / 2
let column_read1_fj  = -(read1_charge - leak_charge) * $&vsup * 1e15 / 2

if out_read0 > half | out_read1 < half | out14_read1 < half
  echo "Error: the column slice read back the wrong data"
else
  echo "column_write0_fj = $&column_write0_fj"
  echo "column_read0_fj = $&column_read0_fj"
  echo "column_write1_fj = $&column_write1_fj"
  echo "column_read1_fj = $&column_read1_fj"
end
.endc
.end
