twiline row decoder delay
* ==============================================================================
* rowdec.sp  WLEN to far-end wordline delay
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
VDD vdd 0 {vdd}

* Row 15 is read at 10 ns. Edges are 50 ps and every control passes 300 Ohm,
* as from a standard-cell buffer.
VA   as    0 {vdd}
VEN  wlens 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
RA0  as    a0   300
RA1  as    a1   300
RA2  as    a2   300
RA3  as    a3   300
REN  wlens wlen 300
RWE  0     we   300

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
XDEC a0 a1 a2 a3 wlen we wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 twiline_rowdec

* ------------------------------------------------------------------------------
* Wordline loads
* ------------------------------------------------------------------------------
* Each row is 25 fF of wire in two halves and the 16 access devices at the far
* end. Every cell stores a zero, which gives the access gates their largest
* capacitance.
.subckt bench_row WL FAR LEVEL
CNEAR WL 0 12.5f
RWIRE WL FAR 20
CFAR FAR 0 12.5f
XC0  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC2  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC3  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC4  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC5  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC6  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC7  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC8  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC9  LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC10 LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC11 LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC12 LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC13 LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC14 LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC15 LEVEL FAR LEVEL 0 sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bench_row

XL0  wl0  far0  0   bench_row
XL1  wl1  far1  0   bench_row
XL2  wl2  far2  0   bench_row
XL3  wl3  far3  0   bench_row
XL4  wl4  far4  0   bench_row
XL5  wl5  far5  0   bench_row
XL6  wl6  far6  0   bench_row
XL7  wl7  far7  0   bench_row
XL8  wl8  far8  0   bench_row
XL9  wl9  far9  0   bench_row
XL10 wl10 far10 0   bench_row
XL11 wl11 far11 0   bench_row
XL12 wl12 far12 0   bench_row
XL13 wl13 far13 0   bench_row
XL14 wl14 far14 0   bench_row
XL15 wl15 far15 0   bench_row

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(wlen) v(far15)
tran 5p 20n

let half = vsup / 2
meas tran rise_delay trig v(wlen) val=$&half rise=1 targ v(far15) val=$&half rise=1
meas tran fall_delay trig v(wlen) val=$&half fall=1 targ v(far15) val=$&half fall=1
let wl_delay_ns = rise_delay * 1e9
let wl_off_ns   = fall_delay * 1e9
echo "wl_delay_ns = $&wl_delay_ns"
echo "wl_off_ns = $&wl_off_ns"
.endc
.end
