* nbias, written by goalbias.blocks.nbias from the sizing (goalbias size nbias)
.subckt nbias VDD VSS isnk_zcd_st isnk_zcd_dd isnk_ilim_ref isnk_ilim_sns isrc_mppt isrc_uvlo isrc_ldo_ea isrc_ldo_safe
* core: M1 and M2 on VBN, RB under M2, the M3 and M4 mirror on VBP, every device cascoded
XM1_1 n1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XM2_1 n2 vbn s2 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XM2_2 n2 vbn s2 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XM2_3 n2 vbn s2 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XM2_4 n2 vbn s2 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XM2_5 n2 vbn s2 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XM2_6 n2 vbn s2 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XM2_7 n2 vbn s2 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XM2_8 n2 vbn s2 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XRB_1 s2 rb_1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_2 rb_1 rb_2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_3 rb_2 rb_3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_4 rb_3 rb_4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_5 rb_4 rb_5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_6 rb_5 rb_6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_7 rb_6 rb_7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_8 rb_7 rb_8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_9 rb_8 rb_9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_10 rb_9 rb_10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_11 rb_10 rb_11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_12 rb_11 rb_12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_13 rb_12 rb_13 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_14 rb_13 rb_14 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_15 rb_14 rb_15 VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XRB_16 rb_15 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=55.85
XMC1_1 vbn vcn n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.6
XMC2_1 vbp vcn n2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.6
XM3_1 p3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16
XM4_1 p4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16
XMC3_1 vbn vcp p3 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6
XMC4_1 vbp vcp p4 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6
* cascode bias: half-units feeding diodes
XMBP_1_1 vcn vbp mbp_1_1 VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16
XMBP_1_2 mbp_1_1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16
XMDN_1_1 vcn vcn mdn_1_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9.5
XMDN_1_2 mdn_1_1 vcn mdn_1_2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9.5
XMDN_1_3 mdn_1_2 vcn mdn_1_3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9.5
XMDN_1_4 mdn_1_3 vcn mdn_1_4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9.5
XMDN_1_5 mdn_1_4 vcn mdn_1_5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9.5
XMDN_1_6 mdn_1_5 vcn mdn_1_6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9.5
XMDN_1_7 mdn_1_6 vcn mdn_1_7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9.5
XMDN_1_8 mdn_1_7 vcn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=9.5
XMBN_1_1 vcp vbn mbn_1_1 VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XMBN_1_2 mbn_1_1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XMDP_1_1 vcp vcp mdp_1_1 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=9.5
XMDP_1_2 mdp_1_1 vcp mdp_1_2 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=9.5
XMDP_1_3 mdp_1_2 vcp mdp_1_3 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=9.5
XMDP_1_4 mdp_1_3 vcp mdp_1_4 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=9.5
XMDP_1_5 mdp_1_4 vcp mdp_1_5 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=9.5
XMDP_1_6 mdp_1_5 vcp mdp_1_6 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=9.5
XMDP_1_7 mdp_1_6 vcp mdp_1_7 VDD sky130_fd_pr__pfet_01v8 W=0.5 L=9.5
XMDP_1_8 mdp_1_7 vcp VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=9.5
* start-up: X follows VDD up through CX, and a unit on VBN discharges it once the core runs
* while X is high, MS1 pulls VBP and MS2 pulls VCP towards VSS
XMSX_1 x vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XCX_1 x VDD sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XMS1_1_1 vbp x ms1_1_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=7.5
XMS1_1_2 ms1_1_1 x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=7.5
XMS2_1_1 vcp x ms2_1_1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=7.5
XMS2_1_2 ms2_1_1 x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=7.5
* sinks on VBN and VCN, sources on VBP and VCP
XMK_1 k1 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XMKC_1 isnk_zcd_st vcn k1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.6
XMK_2 k2 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XMKC_2 isnk_zcd_dd vcn k2 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.6
XMK_3 k3 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XMKC_3 isnk_ilim_ref vcn k3 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.6
XMK_4 k4 vbn VSS VSS sky130_fd_pr__nfet_01v8 W=5.5 L=16
XMKC_4 isnk_ilim_sns vcn k4 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.6
XMR_1 r1 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16
XMRC_1 isrc_mppt vcp r1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6
XMR_2 r2 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16
XMRC_2 isrc_uvlo vcp r2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6
XMR_3 r3 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16
XMRC_3 isrc_ldo_ea vcp r3 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6
XMR_4 r4 vbp VDD VDD sky130_fd_pr__pfet_01v8 W=7.5 L=16
XMRC_4 isrc_ldo_safe vcp r4 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.6
.ends nbias
