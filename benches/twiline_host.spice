* ==============================================================================
* twiline_host.spice  Co-simulated controller, logic drivers and receivers
* ==============================================================================
* The including deck places the macro on these nets and defines the d_cosim
* model seq, the clock source clk_src, the report select sources sel1_src and
* sel0_src, and the analysis.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* VDD feeds the macro alone, its line drivers included. The logic buffers that
* feed its pins and the receivers run from VDDL.

VDD   vdd      0  {vdd}
VDDL  vddl     0  {vdd}
VREFS vref_src 0  {vdd - 0.15}
RREF  vref_src vref  1k

* ------------------------------------------------------------------------------
* Clock, reset and report select
* ------------------------------------------------------------------------------
* Rising clock edges at 0.225 ns + k * 2.5 ns, reset released at 1.5 ns. The
* first access is taken on the third edge and starts on the fourth (7.725 ns).

RCLK  clk_src  clk   200
CCLK  clk      0     5f
VRST  rst_src  0  PWL(0 0 1.5n 0 1.55n {vdd})
RRST  rst_src  rst_n 200
CRST  rst_n    0     5f
RSEL1 sel1_src sel1  200
CSEL1 sel1     0     5f
RSEL0 sel0_src sel0  200
CSEL0 sel0     0     5f

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* d_cosim takes the first node of a vector as its most significant bit.

Ain   [clk rst_n sel1 sel0 sa15 sa14 sa13 sa12 sa11 sa10 sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0]
+     [d_clk d_rst_n d_sel1 d_sel0 d_sa15 d_sa14 d_sa13 d_sa12 d_sa11 d_sa10 d_sa9 d_sa8
+      d_sa7 d_sa6 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0] logic_in

Aseq  [d_clk d_rst_n d_sel1 d_sel0 d_sa15 d_sa14 d_sa13 d_sa12 d_sa11 d_sa10 d_sa9 d_sa8
+      d_sa7 d_sa6 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0]
+     [d_pre_n d_wl_en d_we d_lo d_sae d_a3 d_a2 d_a1 d_a0
+      d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+      d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0
+      d_rep6 d_rep5 d_rep4 d_rep3 d_rep2 d_rep1 d_rep0] seq

Aout  [d_pre_n d_wl_en d_we d_lo d_sae d_a3 d_a2 d_a1 d_a0
+      d_din15 d_din14 d_din13 d_din12 d_din11 d_din10 d_din9 d_din8
+      d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0]
+     [l_pre_n l_wl_en l_we l_lo l_sae l_a3 l_a2 l_a1 l_a0
+      l_din15 l_din14 l_din13 l_din12 l_din11 l_din10 l_din9 l_din8
+      l_din7 l_din6 l_din5 l_din4 l_din3 l_din2 l_din1 l_din0] logic_out

.model logic_in  adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2}
+                           input_load=1e-15 t_rise=50p t_fall=50p

* ------------------------------------------------------------------------------
* Logic drivers
* ------------------------------------------------------------------------------
* Each pin is one inverter input of the macro's line drivers, so the smallest
* buffers do. sae gets the buf_2 because its first stage is wider.

Xbuf_pre_n pre_n l_pre_n vddl 0 sg13g2_buf_1
Xbuf_wl_en wlen  l_wl_en vddl 0 sg13g2_buf_1
Xbuf_we    we    l_we    vddl 0 sg13g2_buf_1
Xbuf_lo    lo    l_lo    vddl 0 sg13g2_buf_1
Xbuf_sae   sae   l_sae   vddl 0 sg13g2_buf_2
Xbuf_a3    a3    l_a3    vddl 0 sg13g2_buf_1
Xbuf_a2    a2    l_a2    vddl 0 sg13g2_buf_1
Xbuf_a1    a1    l_a1    vddl 0 sg13g2_buf_1
Xbuf_a0    a0    l_a0    vddl 0 sg13g2_buf_1
Xbuf_din0  din0  l_din0  vddl 0 sg13g2_buf_1
Xbuf_din1  din1  l_din1  vddl 0 sg13g2_buf_1
Xbuf_din2  din2  l_din2  vddl 0 sg13g2_buf_1
Xbuf_din3  din3  l_din3  vddl 0 sg13g2_buf_1
Xbuf_din4  din4  l_din4  vddl 0 sg13g2_buf_1
Xbuf_din5  din5  l_din5  vddl 0 sg13g2_buf_1
Xbuf_din6  din6  l_din6  vddl 0 sg13g2_buf_1
Xbuf_din7  din7  l_din7  vddl 0 sg13g2_buf_1
Xbuf_din8  din8  l_din8  vddl 0 sg13g2_buf_1
Xbuf_din9  din9  l_din9  vddl 0 sg13g2_buf_1
Xbuf_din10 din10 l_din10 vddl 0 sg13g2_buf_1
Xbuf_din11 din11 l_din11 vddl 0 sg13g2_buf_1
Xbuf_din12 din12 l_din12 vddl 0 sg13g2_buf_1
Xbuf_din13 din13 l_din13 vddl 0 sg13g2_buf_1
Xbuf_din14 din14 l_din14 vddl 0 sg13g2_buf_1
Xbuf_din15 din15 l_din15 vddl 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Output receivers
* ------------------------------------------------------------------------------

Xrcv0  sa0  out0  vddl 0 sg13g2_buf_1
Xrcv1  sa1  out1  vddl 0 sg13g2_buf_1
Xrcv2  sa2  out2  vddl 0 sg13g2_buf_1
Xrcv3  sa3  out3  vddl 0 sg13g2_buf_1
Xrcv4  sa4  out4  vddl 0 sg13g2_buf_1
Xrcv5  sa5  out5  vddl 0 sg13g2_buf_1
Xrcv6  sa6  out6  vddl 0 sg13g2_buf_1
Xrcv7  sa7  out7  vddl 0 sg13g2_buf_1
Xrcv8  sa8  out8  vddl 0 sg13g2_buf_1
Xrcv9  sa9  out9  vddl 0 sg13g2_buf_1
Xrcv10 sa10 out10 vddl 0 sg13g2_buf_1
Xrcv11 sa11 out11 vddl 0 sg13g2_buf_1
Xrcv12 sa12 out12 vddl 0 sg13g2_buf_1
Xrcv13 sa13 out13 vddl 0 sg13g2_buf_1
Xrcv14 sa14 out14 vddl 0 sg13g2_buf_1
Xrcv15 sa15 out15 vddl 0 sg13g2_buf_1

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
* The seven report bits are summed with binary-weighted resistors, so that
* v(report) is the selected count divided by 127 V.

Arep  [d_rep6 d_rep5 d_rep4 d_rep3 d_rep2 d_rep1 d_rep0]
+     [rep6 rep5 rep4 rep3 rep2 rep1 rep0] report_out

.model report_out dac_bridge out_low=0 out_high=1 out_undef=0.5
+                            input_load=1e-15 t_rise=50p t_fall=50p

RREP6 rep6 report   2k
RREP5 rep5 report   4k
RREP4 rep4 report   8k
RREP3 rep3 report  16k
RREP2 rep2 report  32k
RREP1 rep1 report  64k
RREP0 rep0 report 128k
