twiline sense amplifier resolution and charge
* ==============================================================================
* sa.sp  sense-amplifier resolution and charge per decision
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
* Levels are set for each decision by alter. The defaults are the read of 1
* with the smallest budgeted signal: BL 50 mV below VDD after leakage, against
* a reference 36 mV high for six sigma of offset.
VDD vdd    0 {vdd}
VSA vdd_sa 0 {vdd}

* BL is held through 1 MOhm, so it floats through the decision like a read
* bitline and takes the kick as the floating reference does. CBL is the
* bitline of column B in the extracted column pair at tt, outside the SA:
* 54.7 fF at its BL in an AC run of the offset deck's pair, less the 23.2 fF
* that the extracted SA puts there itself.
VREF vrefs 0 {vdd-0.114}
RREF vrefs vref 1k
VBL  bls   0 {vdd-0.05}
RBL  bls   bl 1meg
CBL  bl    0 31.5f

* sae at 3.5 ns and reset at 8.5 ns, edge 2 and edge 4 of an access, through
* 300 Ohm with 50 ps edges
VSAE saes 0 pwl(0 0 3.5n 0 3.55n {vdd} 8.5n {vdd} 8.55n 0)
RSAE saes sae 300

* ------------------------------------------------------------------------------
* Amplifier and its load
* ------------------------------------------------------------------------------
XSA bl vref sae out vdd_sa 0 twiline_sa
XBUF outbuf out vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Charge counts the SA's supply over a whole decision and reset, and the gate
* charge that its sae input takes from the macro's line driver.
.control
save v(sae) v(out) v(xsa.outb) i(vsa) i(vsae)
let half = vsup / 2
set valid = 1

* read of 1
tran 2p 11n
let read_one = -1
let supply_one = 1
let sae_one = 1
meas tran read_one trig v(sae) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran supply_one integ i(vsa) from=3.4n to=11n
meas tran sae_one integ i(vsae) from=3.4n to=8.4n
if read_one < 0
  set valid = 0
end
if supply_one > 0
  set valid = 0
end
if sae_one > 0
  set valid = 0
end
let charge_one = supply_one + sae_one
set read_one   = "$&read_one"
set charge_one = "$&charge_one"
destroy all

* read of 0, BL 400 mV low against a reference 36 mV low
let level = vsup - 0.186
alter vref dc = $&level
let level = vsup - 0.40
alter vbl dc = $&level
tran 2p 11n
let read_zero = -1
let glitch = -1
let supply_zero = 1
let sae_zero = 1
meas tran read_zero trig v(sae) val=$&half rise=1 targ v(xsa.outb) val=$&half rise=1
meas tran glitch max v(out) from=3.5n to=8.5n
meas tran supply_zero integ i(vsa) from=3.4n to=11n
meas tran sae_zero integ i(vsae) from=3.4n to=8.4n
if read_zero < 0
  set valid = 0
end
if glitch < 0
  set valid = 0
end
if supply_zero > 0
  set valid = 0
end
if sae_zero > 0
  set valid = 0
end
let charge_zero = supply_zero + sae_zero
let charge_fj = -0.5 * ($charge_one + charge_zero) * vsup * 1e15
let one_ns  = $read_one * 1e9
let zero_ns = read_zero * 1e9
let sa_read_ns = (one_ns + zero_ns + abs(one_ns - zero_ns)) / 2
if $valid = 1
  echo "sa_read_one_ns = $&one_ns"
  echo "sa_read_zero_ns = $&zero_ns"
  echo "sa_read_ns = $&sa_read_ns"
  echo "sa_charge_fj = $&charge_fj"
  echo "sa_glitch_v = $&glitch"
else
  echo "Error: a measure of the sense amplifier failed"
end
.endc
.end
