* twiline drawn sense amplifier with a fixed input
* ==============================================================================
* sa_resolve.sp  resolution time of the extracted sense amplifier
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Read of 1 at its smallest budgeted signal
* ------------------------------------------------------------------------------
* BL sits 50 mV below VDD, and VREF 36 mV above its nominal VDD - 150 mV, which
* is six sigma of offset. VR settles on VREF while SAE is low, SAE rises at
* 3 ns, and OUT drives about one standard-cell input.

VDD   vdd   0  {vdd}
VREF  vref  0  {vdd-0.114}
VBL   bl    0  {vdd-0.05}
VSAE  sae   0  PWL(0 0 3n 0 3.05n {vdd})
COUT  out   0  2f
Xsa   bl vref sae out vdd 0 twiline_sa

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
tran 2p 4.5n
meas tran start when v(sae)=vsup/2 rise=1
meas tran decided when v(out)=vsup/2 rise=1
let resolve = (decided - start) * 1e9
echo "sa_resolve_ns = $&resolve"
.endc

.end
