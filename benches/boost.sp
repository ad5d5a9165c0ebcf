twiline wordline boost
* ==============================================================================
* boost.sp  boosted rail and wordline levels
* ==============================================================================

.csparam vsup={vdd}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
VDD vdd 0 {vdd}

* Row 15 reads (10 ns), row 15 writes (20 ns), row 14 writes (30 ns). Edges are
* 50 ps and every control passes 300 Ohm, as from a standard-cell buffer.
VA0  a0s   0 {vdd}
VA1  a1s   0 {vdd}
VA2  a2s   0 {vdd}
VA3  a3s   0 {vdd}
VA0S a0d   0 pwl(0 {vdd} 27.5n {vdd} 27.55n 0)
VEN  wlens 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0
+                20n 0 20.05n {vdd} 25n {vdd} 25.05n 0
+                30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)
VWE  wes   0 pwl(0 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0
+                30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)
RA0  a0d  a0   300
RA1  a1s  a1   300
RA2  a2s  a2   300
RA3  a3s  a3   300
REN  wlens wlen 300
RWE  wes  we   300

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------
XDEC a0 a1 a2 a3 wlen we wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 twiline_rowdec

* ------------------------------------------------------------------------------
* Wordline loads
* ------------------------------------------------------------------------------
* Each row is the array's 11 fF wire estimate in two halves and the 16 access
* devices at the far end, with drain and source at the stored level. Row 15 stores all ones, the
* lightest load, so it sets the peak. Row 14 stores all zeros, the heaviest,
* so it sets the lowest boosted level.
.subckt bench_row WL FAR LEVEL
CNEAR WL 0 5.5f
RWIRE WL FAR 20
CFAR FAR 0 5.5f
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
XL15 wl15 far15 vdd bench_row

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
save v(xdec.vboost) v(wl15) v(wl14) v(far15) v(far14) v(wl13) v(wl11) v(wl0)
* A 20 ps step moves the levels by 2 mV or less against 5 ps at a third of
* the run time.
tran 20p 40n

meas tran rail_peak_15 max v(xdec.vboost) from=20n to=30n
meas tran rail_peak_14 max v(xdec.vboost) from=30n to=40n
meas tran wl_peak_15   max v(wl15)        from=20n to=30n
meas tran wl_peak_14   max v(wl14)        from=30n to=40n
meas tran wl_read      find v(far15) at=14.9n
meas tran wl_write_15  find v(far15) at=24.9n
meas tran wl_write_14  find v(far14) at=34.9n
meas tran rail_min     min v(xdec.vboost) from=25n to=30n
meas tran wl_min_15    min v(wl15)        from=25n to=30n
meas tran wl_min_14    min v(wl14)        from=35n to=40n
meas tran idle_13      max v(wl13)        from=20n to=40n
meas tran idle_11      max v(wl11)        from=20n to=40n
meas tran idle_0       max v(wl0)         from=20n to=40n

let vboost_peak_v = max(rail_peak_15, rail_peak_14)
let wl_peak_v     = max(wl_peak_15, wl_peak_14)
let wl_write_v    = min(wl_write_15, wl_write_14)
let wl_read_v     = wl_read
let vboost_min_v  = rail_min
let wl_min_v      = min(wl_min_15, wl_min_14)
let wl_idle_max_v = max(max(idle_13, idle_11), idle_0)
echo "vboost_peak_v = $&vboost_peak_v"
echo "wl_peak_v = $&wl_peak_v"
echo "wl_write_v = $&wl_write_v"
echo "wl_read_v = $&wl_read_v"
echo "vboost_min_v = $&vboost_min_v"
echo "wl_min_v = $&wl_min_v"
echo "wl_idle_max_v = $&wl_idle_max_v"
.endc
.end
