twiline sense amplifier offset in its own column
* ==============================================================================
* offset.sp  sense-amplifier input offset by bisection
* ==============================================================================

.include $ROOT/cells/twiline_column.spice

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------
* BL is set through 200 kOhm, so it floats through the decision as a read
* bitline does while the reference side is cut off by its switch. Its
* capacitance is the column's own (cells, precharge, write driver and the wire
* estimate), so it follows the process corner while the reference MIM follows
* the cap corner.
VDD  vdd   0 {vdd}
VREF vrefs 0 {vdd-0.15}
RREF vrefs vref 1k
VBL  bls   0 {vdd-0.15}
RBL  bls   bl 200k

* precharge and write driver idle, loop gates closed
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
* Column
* ------------------------------------------------------------------------------
Xcol bl lc lc_n din we lo pre_n sae vref out vdd 0 twiline_column
XBUF outbuf out vdd 0 sg13g2_buf_1

Xload0  bl wl 0 twiline_cell_access
Xload1  bl wl 0 twiline_cell_access
Xload2  bl wl 0 twiline_cell_access
Xload3  bl wl 0 twiline_cell_access
Xload4  bl wl 0 twiline_cell_access
Xload5  bl wl 0 twiline_cell_access
Xload6  bl wl 0 twiline_cell_access
Xload7  bl wl 0 twiline_cell_access
Xload8  bl wl 0 twiline_cell_access
Xload9  bl wl 0 twiline_cell_access
Xload10 bl wl 0 twiline_cell_access
Xload11 bl wl 0 twiline_cell_access
Xload12 bl wl 0 twiline_cell_access
Xload13 bl wl 0 twiline_cell_access
Xload14 bl wl 0 twiline_cell_access
Xload15 bl wl 0 twiline_cell_access
Xgates lc lc_n vdd 0 twiline_cell_gates wgate=9.6u

* wire of 16 cells, per cell as in the array netlist (extracted 4 x 4 tile)
CWBL  bl   0 11.84f
CWLC  lc   0 17.60f
CWLCN lc_n 0 18.56f

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* The input is BL - VR just before sae, so the bitline's leakage through RBL
* does not count as offset. Both ends of the range are tried first, and an
* offset outside it prints nan rather than a range end.
.control
save v(out) v(bl) v(xcol.xsa.vr)
let half  = vsup / 2
let range = 0.08

* Results are kept in variables, because destroy removes the vectors of a run.
let level = vsup - 0.15 + range
alter vbl dc = $&level
tran 10p 2n
let outv = -1
meas tran outv find v(out) at=1.9n
set top = 0
if outv > half
  set top = 1
end
destroy all

let level = vsup - 0.15 - range
alter vbl dc = $&level
tran 10p 2n
let outv = -1
meas tran outv find v(out) at=1.9n
set bottom = 1
if outv > -0.5
  if outv < half
    set bottom = 0
  end
end
destroy all

* Each pass applies BL = VREF + mid and fires once. OUT high means the
* threshold lies below mid.
set valid = 1
if $top = 1
  if $bottom = 0
    let low  = -range
    let high =  range
    set low  = "$&low"
    set high = "$&high"
    set input_low  = "$&low"
    set input_high = "$&high"
    let step = 0
    while step < 10
      let mid   = ($low + $high) / 2
      set mid   = "$&mid"
      let level = vsup - 0.15 + mid
      alter vbl dc = $&level
      tran 10p 2n
      let blv  = -1
      let vrv  = -1
      let outv = -1
      meas tran blv  find v(bl) at=0.29n
      meas tran vrv  find v(xcol.xsa.vr) at=0.29n
      meas tran outv find v(out) at=1.9n
      if blv < 0
        set valid = 0
      end
      if vrv < 0
        set valid = 0
      end
      if outv < -0.5
        set valid = 0
      end
      let input = blv - vrv
      if outv > half
        set high = $mid
        set input_high = "$&input"
      else
        set low = $mid
        set input_low = "$&input"
      end
      destroy all
      let step = step + 1
    end

* An end never crossed keeps the applied level, which differs from the
* measured input by the leakage drop alone.
    let offset_mv = ($input_low + $input_high) / 2 * 1000
    if $valid = 1
      echo "offset_mv = $&offset_mv"
    else
      echo "Error: a measure of the offset search failed"
    end
  else
    echo "Error: the offset lies below the search range"
    echo "offset_mv = nan"
  end
else
  echo "Error: the offset lies above the search range"
  echo "offset_mv = nan"
end
.endc
.end
