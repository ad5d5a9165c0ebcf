* twiline drawn precharge against a bitline load
* ==============================================================================
* precharge_time.sp  bitline precharge time of the extracted precharge
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Bitline from 0 V
* ------------------------------------------------------------------------------
* 25 fF is the upper end of the bitline estimate.

VDD   vdd   0  {vdd}
VPRE  pre_n 0  PWL(0 {vdd} 0.2n {vdd} 0.25n 0)
CBL   bl    0  25f
Xpre  bl pre_n vdd twiline_precharge
.ic v(bl)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
tran 5p 5n
meas tran start when v(pre_n)=vsup/2 fall=1
meas tran settled when v(bl)=vsup-0.01 rise=1
let precharge = (settled - start) * 1e9
echo "precharge_ns = $&precharge"
.endc

.end
