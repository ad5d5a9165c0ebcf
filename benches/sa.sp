twiline sense amplifier delay and charge
* ==============================================================================
* sa.sp  sense-amplifier delay and charge per decision
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
VDD vdd    0 {vdd}
VSA vdd_sa 0 {vdd}

* BL starts 50 mV above the reference and is altered for each decision. It
* comes through 20 kOhm and 20 fF, the same network as the reference side.
VREF vrefs 0 {vdd-0.15}
RREF vrefs vref 1k
VBL  bls   0 {vdd-0.10}
RBL  bls   bl 20k
CBL  bl    0 20f

* SAE rises at 1 ns and falls at 3.5 ns, through 300 Ohm with 50 ps edges
VSAE saes 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0)
RSAE saes sae 300

* ------------------------------------------------------------------------------
* Amplifier and its load
* ------------------------------------------------------------------------------
XSA bl vref sae out vdd_sa 0 twiline_sa
XBUF outbuf out vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(sae) v(out) v(xsa.outb) i(vsa)
let half = vsup / 2

tran 2p 6n
meas tran delay_one trig v(sae) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran charge_one integ i(vsa) from=0.9n to=6n

let level = vsup - 0.20
alter vbl dc = $&level
tran 2p 6n
meas tran delay_zero trig v(sae) val=$&half rise=1 targ v(xsa.outb) val=$&half rise=1
meas tran out_zero max v(out) from=1n to=3.5n
meas tran charge_zero integ i(vsa) from=0.9n to=6n

* read levels: BL at VDD for a 1, and 200 mV under the reference for a 0
let level = vsup
alter vbl dc = $&level
tran 2p 6n
meas tran read_one trig v(sae) val=$&half rise=1 targ v(out) val=$&half rise=1

let level = vsup - 0.35
alter vbl dc = $&level
tran 2p 6n
meas tran read_zero trig v(sae) val=$&half rise=1 targ v(xsa.outb) val=$&half rise=1

let sa_delay_ns  = max(tran1.delay_one, tran2.delay_zero) * 1e9
let sa_read_ns   = max(tran3.read_one, read_zero) * 1e9
let sa_charge_fj = -0.5 * (tran1.charge_one + tran2.charge_zero) * vsup * 1e15
let sa_glitch_v  = tran2.out_zero
echo "sa_delay_ns = $&sa_delay_ns"
echo "sa_read_ns = $&sa_read_ns"
echo "sa_charge_fj = $&sa_charge_fj"
echo "sa_glitch_v = $&sa_glitch_v"
.endc
.end
