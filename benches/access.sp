* twiline read access on cell 15,15 with all sense amplifiers active
* ==============================================================================
* access.sp  Read access from the wordline edge to valid output
* ==============================================================================

.include $ROOT/benches/twiline_harness.spice

* 400 MHz bench clock
VCLK clk_src 0 PULSE(0 {vdd} 0.2n 50p 50p 1.2n 2.5n)

* The extracted tile and columns took over 10 minutes a corner at the sign-off
* tolerance, so the deck uses the simulator's usual relative tolerance, with
* KLU and the trapezoidal rule. Against a run at the sign-off tolerance this
* reads 14 ps short at ss, 1.08 V, -40 C and 28 ps short at ff, 1.32 V, 125 C.
.options reltol=1e-3 klu method=trap

.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/access_seq.vvp"] delay=100p

* ------------------------------------------------------------------------------
* Report select
* ------------------------------------------------------------------------------
* Word 15 is written with 0000, 7FFF, FFFF and 8000, each followed by a read.
* Access k starts at 7.725 ns + k * 10 ns, so the reads start at 17.725,
* 37.725, 57.725 and 77.725 ns. Done is flagged at 87.725 ns.

VSEL1 sel1_src 0 PWL(0 0 91.9n 0 91.95n {vdd})
VSEL0 sel0_src 0 PWL(0 0 89.9n 0 89.95n {vdd} 91.9n {vdd} 91.95n 0 93.9n 0 93.95n {vdd})

.csparam vsup={vdd}

* The tile is simulated from its extracted layout, whose inner nets are flat
* (xpair_14_xsa_b_vr for xpair_14.xsa_b.vr).
.control
save v(report) v(wlen) v(sae) v(xmacro.wl15) v(xmacro.bl15) v(xmacro.sae_line) v(out15) v(vref)
+ v(xmacro.xtile.xpair_14_xsa_b_vr) v(xmacro.xtile.xpair_14_xsa_b_outb)
* ngspice drops trtol from 7 to 1 when XSPICE devices are present, which
* nearly doubles the time points. xtrtol keeps the usual 7.
set xtrtol=7
tran 100p 96n

let half   = $&vsup / 2
let bl_gap = v(xmacro.bl15) - v(xmacro.xtile.xpair_14_xsa_b_vr) + 0.036

* ------------------------------------------------------------------------------
* Co-simulation report
* ------------------------------------------------------------------------------

let done_level   = -1
let errors_level = -1
meas tran done_level   find v(report) at=89.5n
meas tran errors_level find v(report) at=91.5n
let done       = floor(done_level * 127 + 0.5)
let bit_errors = floor(errors_level * 127 + 0.5)
let valid      = 1
if done <> 1
  echo "Error: the access sequence did not finish (done = $&done)"
  let valid = 0
end
if bit_errors <> 0
  echo "Error: $&bit_errors bits of word 15 were read wrong"
  let valid = 0
end

* sae is taken on the line that the SAs see, after the macro's own driver.

* ------------------------------------------------------------------------------
* Reads
* ------------------------------------------------------------------------------
* Read n is access 2n + 1, the (2n + 2)th rise of WL15. A read of 1 is valid
* when OUT15 rises through VDD/2. OUT15 rests low through a read of 0, so that
* read is taken as valid when the latch's other output (OUTB) rises through
* VDD/2, and OUT15 must stay below VDD/2 from the sae edge to edge 3.

let access_ns = vector(4)
let bl_mv     = vector(2)
let bitline_ns = vector(2)
let wordline_ns  = vector(4)
let discharge_ns = vector(2)
let sense_ns     = vector(4)
let vr_min    = vector(4)
let line_min  = vector(4)
let stored    = vector(4) * 0
let stored[2] = 1
let stored[3] = 1
let n = 0
while n < 4
  let start  = 17.725e-9 + n * 20e-9
  let edge3  = start + 5e-9
  let rises  = 2 * n + 2
  let t_wl     = -1
  let t_wlen   = -1
  let t_sae    = -1
  let t_pin    = -1
  let t_out    = -1
  let out_end  = -1
  let out_hi   = -1
  let bl_sae   = -1
  let vr_low   = -1
  let line_low = -1
  meas tran t_wl  when v(xmacro.wl15)=$&half rise=$&rises
  meas tran t_wlen when v(wlen)=$&half rise=1 td=$&start
  meas tran t_sae when v(xmacro.sae_line)=$&half rise=1 td=$&start
  meas tran t_pin when v(sae)=$&half rise=1 td=$&start
  meas tran out_end find v(out15) at=$&edge3
  meas tran vr_low min v(xmacro.xtile.xpair_14_xsa_b_vr) from=$&t_sae to=$&edge3
  meas tran line_low min v(vref) from=$&t_sae to=$&edge3
  let vr_min[n]   = vr_low
  let line_min[n] = line_low

  if stored[n] = 1
    meas tran t_out when v(out15)=$&half rise=1 td=$&t_sae
    if out_end < half
      echo "Error: read $&n of 1 ended low"
      let valid = 0
    end
  else
    meas tran bl_sae find v(xmacro.bl15) at=$&t_sae
    let bl_mv[n] = ($&vsup - bl_sae) * 1000
    meas tran out_hi max v(out15) from=$&t_sae to=$&edge3
    meas tran t_out when v(xmacro.xtile.xpair_14_xsa_b_outb)=$&half rise=1 td=$&t_sae
    if out_hi >= half
      echo "Error: OUT15 rose during read $&n of 0"
      let valid = 0
    end

    * Bitline-limited access: WL15 to BL15 at VR - 36 mV (six sigma of
    * offset), plus the SA's own sae to OUTB time in this read.
    let t_cross = -1
    meas tran t_cross when bl_gap=0 fall=1 td=$&t_wl
    if t_cross > t_wl & t_cross < t_sae & t_wl > 0 & t_out > t_sae
      let bitline_ns[n] = (t_cross - t_wl + t_out - t_sae) * 1e9
      let discharge_ns[n] = (t_cross - t_wl) * 1e9
    else
      echo "Error: BL15 did not reach VR - 36 mV before sae in read $&n"
      let valid = 0
    end
  end

  if t_wl < 0 | t_sae < 0 | t_out < 0 | t_wlen < 0 | t_pin < 0 | t_wl < t_wlen
    let valid = 0
  end
  let access_ns[n]   = (t_out - t_wl) * 1e9
  let wordline_ns[n] = (t_wl - t_wlen) * 1e9
  let sense_ns[n]    = (t_out - t_pin) * 1e9
  let this_access  = access_ns[n]
  let this_stored  = stored[n]
  echo "read $&n of $&this_stored: $&this_access ns"
  let n = n + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let worst_access = vecmax(access_ns)
let worst_bitline = vecmax(bitline_ns)
* Stages for the model bench: the WLEN pin to WL15, WL15 to BL15 at VR - 36 mV
* in a read of 0, and the sae pin to valid output.
let worst_wordline  = vecmax(wordline_ns)
let worst_discharge = vecmax(discharge_ns)
let worst_sense     = vecmax(sense_ns)
let worst_bl     = vecmin(bl_mv)
let worst_vr     = vecmin(vr_min)
let worst_line   = vecmin(line_min)
if valid = 1
  echo "read_access_ns = $&worst_access"
  echo "read_access_bl_ns = $&worst_bitline"
  echo "wordline_delay_ns = $&worst_wordline"
  echo "bitline_discharge_ns = $&worst_discharge"
  echo "sense_path_ns = $&worst_sense"
  echo "bl_at_sae_mv = $&worst_bl"
  echo "vref_min_v = $&worst_vr"
  echo "vref_line_min_v = $&worst_line"
else
  echo "Error: read access not measured"
end
wrdata access_waves.txt v(xmacro.wl15) v(xmacro.bl15) v(xmacro.xtile.xpair_14_xsa_b_vr) v(xmacro.sae_line) v(out15)
.endc

.end
