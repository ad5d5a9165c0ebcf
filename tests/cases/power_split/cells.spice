* Cut-down cells of a power run: two devices of each group and one line driver a line
.subckt twiline_tile WL0 BL15 LC15 LC_N15 DIN15 WE LO PRE_N SAE VREF OUT15 VDD VSS
X0 qb_0_15 q_0_15 VDD VDD sg13_lv_pmos ad=0.125p pd=1.55u as=0.122p ps=1.16u w=0.2u l=0.13u
X1 VDD qb_0_15 xcell_0_15_qx VDD sg13_lv_pmos ad=0.122p pd=1.16u as=0.1555p ps=1.165u w=0.2u l=0.13u
X2 LC15 LO VDD VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.114p ps=0.98u w=0.6u l=0.13u
X3 BL15 PRE_N VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X4 VDD SAE xpair_14_xsa_b_r VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u
X5 VDD DIN15 xpair_14_xwd_b_pu_n VDD sg13_lv_pmos ad=0.114p pd=0.98u as=0.114p ps=0.98u w=0.6u l=0.13u
X6 q_0_15 WL0 BL15 VSS sg13_lv_nmos ad=0.159p pd=1.205u as=0.1485p ps=1.59u w=0.3u l=0.13u
Cw0 BL15 VDD 2.0e-15
.ends twiline_tile

.subckt twiline_column_pair BL_A BL_B LC_A LC_B LC_N_A LC_N_B DIN_A DIN_B WE LO PRE_N
+ SAE VREF OUT_A OUT_B VDD VSS
X0 BL_A xwd_a_pu_n VDD VDD sg13_lv_pmos ad=0.2375p pd=1.63u as=0.2375p ps=1.63u w=1.25u l=0.13u
X1 VDD xwd_a_lo_n LC_N_A VDD sg13_lv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.13u
X2 OUT_A xsa_a_l VDD VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u
X3 BL_B PRE_N VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X4 xsa_a_vr xsa_a_vf VSS rppd l=9.5u w=0.5u
.ends twiline_column_pair

.subckt twiline_linedrv A0 A1 WLEN WE LO PRE_N SAE DIN0 A0_LINE A1_LINE WLEN_LINE WE_LINE
+ LO_LINE PRE_N_LINE SAE_LINE DIN0_LINE VDD VSS
XSAE   SAE   SAE_LINE   VDD VSS twiline_linedrv_buf wfirst=0.8u wlast=4u
XPRE_N PRE_N PRE_N_LINE VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=1u
XWLEN  WLEN  WLEN_LINE  VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.8u
XWE    WE    WE_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=1.2u
XLO    LO    LO_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.8u
XA0    A0    A0_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.4u
XA1    A1    A1_LINE    VDD VSS twiline_linedrv_buf wfirst=0.3u wlast=0.4u
XDIN0  DIN0  DIN0_LINE  VDD VSS twiline_linedrv_buf
.ends twiline_linedrv
