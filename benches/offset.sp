twiline sense amplifier offset in its own column pair
* ==============================================================================
* offset.sp  sense-amplifier input offset by bisection
* ==============================================================================

.include $ROOT/cells/twiline_column_pair.spice

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
* Each bitline is set through 200 kOhm, so it floats through the decision as a
* read bitline does while the reference side is cut off by its switch. Its
* capacitance is the column's own (cells, precharge, write driver, the run to
* its amplifier and the wire estimate), so it follows the process corner while
* the reference MIM follows the cap corner. Both amplifiers of the pair are
* searched at once: A is the upper one, B the lower one.
VDD  vdd   0 {vdd}
VREF vrefs 0 {vdd-0.15}
RREF vrefs vref 1k
VBLA blas  0 {vdd-0.15}
RBLA blas  bla 200k
VBLB blbs  0 {vdd-0.15}
RBLB blbs  blb 200k

* precharge and write drivers idle, loop gates closed
VPRE pres  0 {vdd}
RPRE pres  pre_n 300
VWE  wes   0 0
RWE  wes   we 300
VLO  los   0 0
RLO  los   lo 300
VDIN dins  0 0
RDIN dins  din 300
VWL  wls   0 0
RWL  wls   wl 300

VSAE saes 0 pwl(0 0 0.3n 0 0.35n {vdd})
RSAE saes sae 300

* ------------------------------------------------------------------------------
* Column pair
* ------------------------------------------------------------------------------
Xpair bla blb lca lcb lcna lcnb din din we lo pre_n sae vref outa outb vdd 0 twiline_column_pair
XBUFA outbufa outa vdd 0 sg13g2_buf_1
XBUFB outbufb outb vdd 0 sg13g2_buf_1

Xload_a0  bla wl 0 twiline_cell_access
Xload_a1  bla wl 0 twiline_cell_access
Xload_a2  bla wl 0 twiline_cell_access
Xload_a3  bla wl 0 twiline_cell_access
Xload_a4  bla wl 0 twiline_cell_access
Xload_a5  bla wl 0 twiline_cell_access
Xload_a6  bla wl 0 twiline_cell_access
Xload_a7  bla wl 0 twiline_cell_access
Xload_a8  bla wl 0 twiline_cell_access
Xload_a9  bla wl 0 twiline_cell_access
Xload_a10 bla wl 0 twiline_cell_access
Xload_a11 bla wl 0 twiline_cell_access
Xload_a12 bla wl 0 twiline_cell_access
Xload_a13 bla wl 0 twiline_cell_access
Xload_a14 bla wl 0 twiline_cell_access
Xload_a15 bla wl 0 twiline_cell_access
Xgates_a lca lcna vdd 0 twiline_cell_gates wgate=9.6u

Xload_b0  blb wl 0 twiline_cell_access
Xload_b1  blb wl 0 twiline_cell_access
Xload_b2  blb wl 0 twiline_cell_access
Xload_b3  blb wl 0 twiline_cell_access
Xload_b4  blb wl 0 twiline_cell_access
Xload_b5  blb wl 0 twiline_cell_access
Xload_b6  blb wl 0 twiline_cell_access
Xload_b7  blb wl 0 twiline_cell_access
Xload_b8  blb wl 0 twiline_cell_access
Xload_b9  blb wl 0 twiline_cell_access
Xload_b10 blb wl 0 twiline_cell_access
Xload_b11 blb wl 0 twiline_cell_access
Xload_b12 blb wl 0 twiline_cell_access
Xload_b13 blb wl 0 twiline_cell_access
Xload_b14 blb wl 0 twiline_cell_access
Xload_b15 blb wl 0 twiline_cell_access
Xgates_b lcb lcnb vdd 0 twiline_cell_gates wgate=9.6u

* wire of 16 cells a column, per cell as in the array netlist (extracted 4 x 4 tile)
CWBLA  bla  0 11.84f
CWLCA  lca  0 17.60f
CWLCNA lcna 0 18.56f
CWBLB  blb  0 11.84f
CWLCB  lcb  0 17.60f
CWLCNB lcnb 0 18.56f

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* The input is BL - VR just before sae, so the bitline's leakage through its
* resistor does not count as offset.
.control
save v(outa) v(outb) v(bla) v(blb) v(xpair.xsa_a.vr) v(xpair.xsa_b.vr)
let half  = vsup / 2
let range = 0.08

* Results are kept in variables, because destroy removes the vectors of a run.
* Each pass applies BL = VREF + mid on both bitlines and fires once. OUT
* high means the threshold lies below mid. Eight halvings leave 0.63 mV
* between the ends, so their midpoint is within 0.31 mV of the threshold.
set valid = 1
let low  = -range
let high =  range
set low_a  = "$&low"
set high_a = "$&high"
set low_b  = "$&low"
set high_b = "$&high"
set input_low_a  = "$&low"
set input_high_a = "$&high"
set input_low_b  = "$&low"
set input_high_b = "$&high"
set seen_high_a = 0
set seen_low_a  = 0
set seen_high_b = 0
set seen_low_b  = 0
let step = 0
while step < 8
  let mid_a = ($low_a + $high_a) / 2
  let mid_b = ($low_b + $high_b) / 2
  set mid_a = "$&mid_a"
  set mid_b = "$&mid_b"
  let level = vsup - 0.15 + $mid_a
  alter vbla dc = $&level
  let level = vsup - 0.15 + $mid_b
  alter vblb dc = $&level
  tran 10p 2n
  let blav  = -1
  let blbv  = -1
  let vrav  = -1
  let vrbv  = -1
  let outav = -1
  let outbv = -1
  meas tran blav  find v(bla) at=0.29n
  meas tran blbv  find v(blb) at=0.29n
  meas tran vrav  find v(xpair.xsa_a.vr) at=0.29n
  meas tran vrbv  find v(xpair.xsa_b.vr) at=0.29n
  meas tran outav find v(outa) at=1.9n
  meas tran outbv find v(outb) at=1.9n
  if blav < 0
    set valid = 0
  end
  if blbv < 0
    set valid = 0
  end
  if vrav < 0
    set valid = 0
  end
  if vrbv < 0
    set valid = 0
  end
  if outav < -0.5
    set valid = 0
  end
  if outbv < -0.5
    set valid = 0
  end
  let input = blav - vrav
  if outav > half
    set high_a = $mid_a
    set input_high_a = "$&input"
    set seen_high_a = 1
  else
    set low_a = $mid_a
    set input_low_a = "$&input"
    set seen_low_a = 1
  end
  let input = blbv - vrbv
  if outbv > half
    set high_b = $mid_b
    set input_high_b = "$&input"
    set seen_high_b = 1
  else
    set low_b = $mid_b
    set input_low_b = "$&input"
    set seen_low_b = 1
  end
  destroy all
  let step = step + 1
end

* An end that the search never crossed is fired once, so that an offset
* outside the range prints nan rather than the end. Both amplifiers share
* the run, each at its own end.
set top_a    = 1
set bottom_a = 0
set top_b    = 1
set bottom_b = 0
set check_a  = 0
set check_b  = 0
let level_a  = vsup - 0.15
let level_b  = vsup - 0.15
if $seen_high_a = 0
  set check_a = 1
  let level_a = vsup - 0.15 + range
end
if $seen_low_a = 0
  set check_a = 2
  let level_a = vsup - 0.15 - range
end
if $seen_high_b = 0
  set check_b = 1
  let level_b = vsup - 0.15 + range
end
if $seen_low_b = 0
  set check_b = 2
  let level_b = vsup - 0.15 - range
end
let checks = $check_a + $check_b
if checks > 0
  alter vbla dc = $&level_a
  alter vblb dc = $&level_b
  tran 10p 2n
  let outav = -1
  let outbv = -1
  meas tran outav find v(outa) at=1.9n
  meas tran outbv find v(outb) at=1.9n
  if $check_a = 1
    set top_a = 0
    if outav > half
      set top_a = 1
    end
  end
  if $check_a = 2
    set bottom_a = 1
    if outav > -0.5
      if outav < half
        set bottom_a = 0
      end
    end
  end
  if $check_b = 1
    set top_b = 0
    if outbv > half
      set top_b = 1
    end
  end
  if $check_b = 2
    set bottom_b = 1
    if outbv > -0.5
      if outbv < half
        set bottom_b = 0
      end
    end
  end
  destroy all
end

* An end never crossed keeps the applied level, which differs from the
* measured input by the leakage drop alone. offset_mv is the lower amplifier
* (column B), which has the larger bitline of the extracted pair, and
* offset_upper_mv the upper one (column A).
let offset_mv       = ($input_low_b + $input_high_b) / 2 * 1000
let offset_upper_mv = ($input_low_a + $input_high_a) / 2 * 1000
if $valid = 1
  if $top_b = 1
    if $bottom_b = 0
      echo "offset_mv = $&offset_mv"
    else
      echo "Error: the offset of amplifier B lies below the search range"
      echo "offset_mv = nan"
    end
  else
    echo "Error: the offset of amplifier B lies above the search range"
    echo "offset_mv = nan"
  end
  if $top_a = 1
    if $bottom_a = 0
      echo "offset_upper_mv = $&offset_upper_mv"
    else
      echo "Error: the offset of amplifier A lies below the search range"
      echo "offset_upper_mv = nan"
    end
  else
    echo "Error: the offset of amplifier A lies above the search range"
    echo "offset_upper_mv = nan"
  end
else
  echo "Error: a measure of the offset search failed"
end
.endc
.end
