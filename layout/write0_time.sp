* twiline drawn write driver on a precharged bitline
* ==============================================================================
* write0_time.sp  bitline pull-down time of the extracted write driver
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Write of 0
* ------------------------------------------------------------------------------
* BL starts at VDD with 25 fF, LC and LC_N carry their 25 fF and LO stays low.

VDD   vdd   0  {vdd}
VDIN  din   0  0
VWE   we    0  PWL(0 0 0.2n 0 0.25n {vdd})
VLO   lo    0  0
CBL   bl    0  25f
CLC   lc    0  25f
CLN   lc_n  0  25f
Xwd   din we lo bl lc lc_n vdd 0 twiline_wdrv
.ic v(bl)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
tran 2p 2n
meas tran start when v(we)=vsup/2 rise=1
meas tran written when v(bl)=vsup*0.1 fall=1
let write0 = (written - start) * 1e9
echo "write0_ns = $&write0"
.endc

.end
