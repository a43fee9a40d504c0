* nbias, written by goalbias.blocks.nbias from its primitive requests (goalbias build nbias)
* nbias_nunits, written by goalbias from the request
.subckt nbias_nunits G C S S2 D2 D3 D4 D5 D6 D7 D8 B
XM1 D2 C u1_c B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM2 u1_c G S2 B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM3 S2 G u2_c B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM4 u2_c C D2 B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM5 D2 B f1 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM6 D2 B f2 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM7 D2 C u4_c B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM8 u4_c G S2 B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM9 S2 G u3_c B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM10 u3_c C D2 B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM11 D2 B f3 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM12 D2 B f4 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM13 S G i13_1 B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM14 i13_1 G D7 B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM15 S B f5 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM16 D7 B f6 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM17 G C u0_c B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM18 u0_c G S B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM19 S G u9_c B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM20 u9_c C D3 B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM21 G B f7 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM22 D3 B f8 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM23 D5 C u11_c B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM24 u11_c G S B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM25 S G u12_c B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM26 u12_c C D6 B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM27 D5 B f9 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM28 D6 B f10 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM29 D8 G S B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM30 S G u10_c B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM31 u10_c C D4 B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM32 D8 B f11 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM33 D4 B f12 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM34 D2 C u5_c B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM35 u5_c G S2 B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM36 S2 G u6_c B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM37 u6_c C D2 B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM38 D2 B f13 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM39 D2 B f14 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM40 D2 C u8_c B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM41 u8_c G S2 B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM42 S2 G u7_c B sky130_fd_pr__nfet_01v8 L=16 W=5.5
XM43 u7_c C D2 B sky130_fd_pr__nfet_01v8 L=0.6 W=5.5
XM44 D2 B f15 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
XM45 D2 B f16 B sky130_fd_pr__nfet_01v8 L=0.165 W=5.5
.ends nbias_nunits
* nbias_punits, written by goalbias from the request
.subckt nbias_punits G C S D2 D3 D4 D5 D6 D7 B
XM1 D3 C u2_c B sky130_fd_pr__pfet_01v8 L=0.6 W=7.5
XM2 u2_c G S B sky130_fd_pr__pfet_01v8 L=16 W=7.5
XM3 S G u1_c B sky130_fd_pr__pfet_01v8 L=16 W=7.5
XM4 u1_c C D2 B sky130_fd_pr__pfet_01v8 L=0.6 W=7.5
XM5 D3 B f1 B sky130_fd_pr__pfet_01v8 L=0.165 W=7.5
XM6 D2 B f2 B sky130_fd_pr__pfet_01v8 L=0.165 W=7.5
XM7 D4 C u3_c B sky130_fd_pr__pfet_01v8 L=0.6 W=7.5
XM8 u3_c G S B sky130_fd_pr__pfet_01v8 L=16 W=7.5
XM9 S G u0_c B sky130_fd_pr__pfet_01v8 L=16 W=7.5
XM10 u0_c C G B sky130_fd_pr__pfet_01v8 L=0.6 W=7.5
XM11 D4 B f3 B sky130_fd_pr__pfet_01v8 L=0.165 W=7.5
XM12 G B f4 B sky130_fd_pr__pfet_01v8 L=0.165 W=7.5
XM13 D5 C u4_c B sky130_fd_pr__pfet_01v8 L=0.6 W=7.5
XM14 u4_c G S B sky130_fd_pr__pfet_01v8 L=16 W=7.5
XM15 S G u5_c B sky130_fd_pr__pfet_01v8 L=16 W=7.5
XM16 u5_c C D6 B sky130_fd_pr__pfet_01v8 L=0.6 W=7.5
XM17 D5 B f5 B sky130_fd_pr__pfet_01v8 L=0.165 W=7.5
XM18 D6 B f6 B sky130_fd_pr__pfet_01v8 L=0.165 W=7.5
XM19 D7 G i6_1 B sky130_fd_pr__pfet_01v8 L=16 W=7.5
XM20 i6_1 G S B sky130_fd_pr__pfet_01v8 L=16 W=7.5
XM21 D7 B f7 B sky130_fd_pr__pfet_01v8 L=0.165 W=7.5
XM22 S B f8 B sky130_fd_pr__pfet_01v8 L=0.165 W=7.5
.ends nbias_punits
* nbias_ndiode, written by goalbias from the request
.subckt nbias_ndiode G S B
XM1 S G i0_1 B sky130_fd_pr__nfet_01v8 L=9.5 W=0.5
XM2 S B f1 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM3 i0_1 B f2 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM4 i0_2 G i0_1 B sky130_fd_pr__nfet_01v8 L=9.5 W=0.5
XM5 i0_2 B f3 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM6 i0_1 B f4 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM7 i0_2 G i0_3 B sky130_fd_pr__nfet_01v8 L=9.5 W=0.5
XM8 i0_2 B f5 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM9 i0_3 B f6 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM10 i0_4 G i0_3 B sky130_fd_pr__nfet_01v8 L=9.5 W=0.5
XM11 i0_4 B f7 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM12 i0_3 B f8 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM13 i0_4 G i0_5 B sky130_fd_pr__nfet_01v8 L=9.5 W=0.5
XM14 i0_4 B f9 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM15 i0_5 B f10 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM16 i0_6 G i0_5 B sky130_fd_pr__nfet_01v8 L=9.5 W=0.5
XM17 i0_6 B f11 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM18 i0_5 B f12 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM19 i0_6 G i0_7 B sky130_fd_pr__nfet_01v8 L=9.5 W=0.5
XM20 i0_6 B f13 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM21 i0_7 B f14 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM22 G G i0_7 B sky130_fd_pr__nfet_01v8 L=9.5 W=0.5
XM23 G B f15 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM24 i0_7 B f16 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
.ends nbias_ndiode
* nbias_pdiode, written by goalbias from the request
.subckt nbias_pdiode G S B
XM1 S G i0_1 B sky130_fd_pr__pfet_01v8 L=9.5 W=0.5
XM2 S B f1 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM3 i0_1 B f2 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM4 i0_2 G i0_1 B sky130_fd_pr__pfet_01v8 L=9.5 W=0.5
XM5 i0_2 B f3 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM6 i0_1 B f4 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM7 i0_2 G i0_3 B sky130_fd_pr__pfet_01v8 L=9.5 W=0.5
XM8 i0_2 B f5 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM9 i0_3 B f6 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM10 i0_4 G i0_3 B sky130_fd_pr__pfet_01v8 L=9.5 W=0.5
XM11 i0_4 B f7 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM12 i0_3 B f8 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM13 i0_4 G i0_5 B sky130_fd_pr__pfet_01v8 L=9.5 W=0.5
XM14 i0_4 B f9 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM15 i0_5 B f10 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM16 i0_6 G i0_5 B sky130_fd_pr__pfet_01v8 L=9.5 W=0.5
XM17 i0_6 B f11 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM18 i0_5 B f12 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM19 i0_6 G i0_7 B sky130_fd_pr__pfet_01v8 L=9.5 W=0.5
XM20 i0_6 B f13 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM21 i0_7 B f14 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM22 G G i0_7 B sky130_fd_pr__pfet_01v8 L=9.5 W=0.5
XM23 G B f15 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
XM24 i0_7 B f16 B sky130_fd_pr__pfet_01v8 L=0.165 W=0.5
.ends nbias_pdiode
* nbias_kick, written by goalbias from the request
.subckt nbias_kick G S D1 D2 B
XM1 D1 G i0_1 B sky130_fd_pr__nfet_01v8 L=7.5 W=0.5
XM2 D1 B f1 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM3 i0_1 B f2 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM4 S G i0_1 B sky130_fd_pr__nfet_01v8 L=7.5 W=0.5
XM5 S B f3 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM6 i0_1 B f4 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM7 S G i1_1 B sky130_fd_pr__nfet_01v8 L=7.5 W=0.5
XM8 S B f5 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM9 i1_1 B f6 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM10 D2 G i1_1 B sky130_fd_pr__nfet_01v8 L=7.5 W=0.5
XM11 D2 B f7 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
XM12 i1_1 B f8 B sky130_fd_pr__nfet_01v8 L=0.165 W=0.5
.ends nbias_kick
* nbias_cx, written by goalbias from the request
.subckt nbias_cx TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends nbias_cx
* nbias_rb, written by goalbias from the request
.subckt nbias_rb R0 R1 B
XR1 B B B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR2 R0 n1 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR3 n2 n1 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR4 n2 n3 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR5 n4 n3 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR6 n4 n5 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR7 n6 n5 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR8 n6 n7 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR9 n8 n7 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR10 n8 n9 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR11 n10 n9 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR12 n10 n11 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR13 n12 n11 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR14 n12 n13 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR15 n14 n13 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR16 n14 n15 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR17 n16 n15 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR18 n16 n17 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR19 n18 n17 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR20 n18 n19 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR21 R1 n19 B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
XR22 B B B sky130_fd_pr__res_xhigh_po_0p35 L=44.685 W=0.35
.ends nbias_rb
.subckt nbias VDD VSS isnk_zcd_st isnk_zcd_dd isnk_ilim_ref isnk_ilim_sns isrc_mppt isrc_uvlo isrc_ldo_ea isrc_ldo_safe
Xnunits vbn vcn VSS s2 vbp isnk_zcd_st isnk_zcd_dd isnk_ilim_ref isnk_ilim_sns vcp x VSS nbias_nunits
Xpunits vbp vcp VDD vbn isrc_mppt isrc_uvlo isrc_ldo_ea isrc_ldo_safe vcn VDD nbias_punits
Xndiode vcn VSS VSS nbias_ndiode
Xpdiode vcp VDD VDD nbias_pdiode
Xkick x VSS vbp vcp VSS nbias_kick
Xcx x VDD nbias_cx
Xrb s2 VSS VSS nbias_rb
.ends nbias
