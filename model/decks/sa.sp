* twiline model block run: sense amplifier decision against its signal
* ==============================================================================
* sa.sp  Decision time at two signals of each polarity
* ==============================================================================
* BL sits at its level behind 100 kOhm and the measured bitline capacitance,
* so it floats through the decision as the real bitline does. sae rises with
* the edge of the macro's sae line. @NAME@ fields are filled by
* twiline/model_bench.py.

.csparam vsup={vdd}

VDD  vdd 0 {vdd}
VREFS vref_src 0 {vdd - 0.15}
RREF vref_src vref 1k
VBL  bl_src 0 {vdd - 0.15}
RBL  bl_src bl 100k
CBL  bl 0 @BITLINE_CAP_FF@f
VSAE sae_src 0 pwl(0 0 3n 0 {3n + @SAE_EDGE_NS@ * 1n} {vdd})
RSAE sae_src sae 100
VDDL vddl 0 {vdd}
XSA bl vref sae out vdd 0 twiline_sa
XRX rx out vddl 0 sg13g2_buf_1

.control
save v(sae) v(out) v(xsa.outb) v(bl) v(xsa.vr)
let half = $&vsup / 2
let levels = vector(4)
let levels[0] = $&vsup - 0.15 - @READ0_SMALL_V@
let levels[1] = $&vsup - 0.15 - @READ0_LARGE_V@
let levels[2] = $&vsup - 0.15 + @READ1_SMALL_V@
let levels[3] = $&vsup - 0.15 + @READ1_LARGE_V@
let times = vector(4)
let valid = 1
let n = 0
while n < 4
  let level = levels[n]
  alter vbl dc = $&level
  tran 2p 4.5n
  let t_out = -1
  let vr_sae = -1
  let bl_sae = -1
  meas tran vr_sae find v(xsa.vr) when v(sae)=$&half rise=1
  meas tran bl_sae find v(bl) when v(sae)=$&half rise=1
  if n < 2
    meas tran t_out trig v(sae) val=$&half rise=1 targ v(xsa.outb) val=$&half rise=1
  else
    meas tran t_out trig v(sae) val=$&half rise=1 targ v(out) val=$&half rise=1
  end
  if t_out <= 0
    let valid = 0
  end
  let times[n] = t_out * 1e9
  let signal = abs(vr_sae - bl_sae) * 1000
  echo "case $&n: signal $&signal mV, $&t_out s"
  let n = n + 1
end
let sa_read0_small_ns = times[0]
let sa_read0_large_ns = times[1]
let sa_read1_small_ns = times[2]
let sa_read1_large_ns = times[3]
if valid = 1
  echo "sa_read0_small_ns = $&sa_read0_small_ns"
  echo "sa_read0_large_ns = $&sa_read0_large_ns"
  echo "sa_read1_small_ns = $&sa_read1_small_ns"
  echo "sa_read1_large_ns = $&sa_read1_large_ns"
else
  echo "Error: a decision of the sense amplifier was not measured"
end
.endc
.end
