* twiline model block run: bitline capacitance, read current and leakage
* ==============================================================================
* bitline.sp  Bitline of column 15 held by a source
* ==============================================================================
* Precharge and the write driver are off and every cell of column 15 stores 0.
* BL15 is swept over the read-0 signal range, then held at its middle while
* WL15 rises. The gate charge of each control follows. @NAME@ fields are filled by twiline/model_bench.py.

* Energies and currents are read to a few tenths of a percent, so the deck
* uses the simulator's usual relative tolerance, as the access deck does.
.options reltol=1e-3
.csparam vsup={vdd}
.csparam swing=@SIGNAL_RANGE_V@

VDD  vdd  0 {vdd}
VREFS vref_src 0 {vdd - 0.15}
RREF vref_src vref 1k
* The controls pass 300 Ohm with 50 ps edges. After the read they rise one
* at a time from 10 ns, each on its own source, for their gate charge.
VPRE pre_src 0 pwl(0 {vdd} 9n {vdd} 9.05n 0 10n 0 10.05n {vdd})
VSAE sae_src 0 pwl(0 0 11n 0 11.05n {vdd})
VWE  we_src  0 pwl(0 0 12n 0 12.05n {vdd})
VLO  lo_src  0 pwl(0 0 13n 0 13.05n {vdd})
VDIN din_src 0 pwl(0 0 14n 0 14.05n {vdd})
RPRE pre_src pre_n 300
RSAE sae_src sae   300
RWE  we_src  we    300
RLO  lo_src  lo    300
RD14 din_src din14 300
RD15 din_src din15 300
VOFF off 0 0
VON  on  0 {vdd}
VWL  WL15 0 pwl(0 0 7n 0 7.05n {vdd} 8.6n {vdd} 8.65n 0)
VBL  BL15 0 pwl(0 {vdd} 5n {vdd} 6n {vdd - @SIGNAL_RANGE_V@} 6.5n {vdd - @SIGNAL_RANGE_V@ / 2})

@COLUMN_SLICE@

.ic v(q_15_14)={vdd} v(qb_15_14)=0 v(q_15_15)=0 v(qb_15_15)={vdd}
@STORED_ZEROS@

.control
save i(vbl) v(q_15_15) i(vpre) i(vsae) i(vwe) i(vlo) i(vdin)
tran 5p 15n
meas tran leak_current avg i(vbl) from=4.5n to=4.95n
meas tran sweep_charge integ i(vbl) from=5n to=6n
meas tran read_current avg i(vbl) from=8n to=8.5n
meas tran q_read max v(q_15_15) from=7n to=8.5n
meas tran pre_charge integ i(vpre) from=9.9n to=10.9n
meas tran sae_charge integ i(vsae) from=10.9n to=11.9n
meas tran we_charge  integ i(vwe)  from=11.9n to=12.9n
meas tran lo_charge  integ i(vlo)  from=12.9n to=13.9n
meas tran din_charge integ i(vdin) from=13.9n to=14.9n

* The source takes the bitline's charge as it falls, so the sweep charge is
* positive into the source.
let bitline_cap_ff        = (sweep_charge - leak_current * 1e-9) / $&swing * 1e15
let cell_read_current_ua  = -(read_current - leak_current) * 1e6
let cell_bitline_leak_na  = -leak_current * 1e9 / 16
let pair_pre_n_ff         = -pre_charge / $&vsup * 1e15
let pair_sae_ff           = -sae_charge / $&vsup * 1e15
let pair_we_ff            = -we_charge / $&vsup * 1e15
let pair_lo_ff            = -lo_charge / $&vsup * 1e15
let pair_din_ff           = -din_charge / $&vsup * 1e15 / 2
if q_read > 0.5 * $&vsup
  echo "Error: cell 15 of column 15 flipped during the read"
else
  echo "bitline_cap_ff = $&bitline_cap_ff"
  echo "cell_read_current_ua = $&cell_read_current_ua"
  echo "cell_bitline_leak_na = $&cell_bitline_leak_na"
  echo "pair_pre_n_ff = $&pair_pre_n_ff"
  echo "pair_sae_ff = $&pair_sae_ff"
  echo "pair_we_ff = $&pair_we_ff"
  echo "pair_lo_ff = $&pair_lo_ff"
  echo "pair_din_ff = $&pair_din_ff"
end
.endc
.end
