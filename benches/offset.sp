twiline sense amplifier offset
* ==============================================================================
* offset.sp  sense-amplifier input offset by bisection
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
VDD vdd 0 {vdd}

* BL comes through 20 kOhm with 19.4 fF, the column's bitline load outside the
* amplifier at tt, 1.2 V. Kickback is large, so the mean offset moves by about
* 7 mV for each fF of difference between the bitline and the reference
* capacitor (rppd included).
VREF vrefs 0 {vdd-0.15}
RREF vrefs vref 1k
VBL  bls   0 {vdd-0.15}
RBL  bls   bl 20k
CBL  bl    0 19.4f

VSAE saes 0 pwl(0 0 0.3n 0 0.35n {vdd})
RSAE saes sae 300

* ------------------------------------------------------------------------------
* Amplifier and its load
* ------------------------------------------------------------------------------
XSA bl vref sae out vdd 0 twiline_sa
XBUF outbuf out vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Each pass applies BL = VREF + mid and fires once. OUT high means BL reads
* above the latch threshold, so the threshold lies below mid.
.control
save v(out)
set low  = -0.08
set high =  0.08
let step = 0
while step < 10
  let mid = ($low + $high) / 2
  set mid = "$&mid"
  let level = vsup - 0.15 + $mid
  alter vbl dc = $&level
  tran 5p 2.5n
  meas tran outv find v(out) at=2.3n
  let half = vsup / 2
  if outv > half
    set high = $mid
  else
    set low = $mid
  end
  destroy all
  let step = step + 1
end

let offset_mv = ($low + $high) / 2 * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
