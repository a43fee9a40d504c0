* mirror_1_1_3, extracted by Magic
.subckt mirror_1_1_3 G S D2 D3 B
X0 net_48_15_1_375 G S B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X1 net_56_64_1_375 G G B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X2 S G net_73_62_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X3 net_65_13_1_375 G S B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X4 D3 G net_14_19_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X5 D3 G net_82_11_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X6 S G net_90_6_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X7 S G net_22_68_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X8 net_14_19_1_375 G S B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X9 D2 G net_31_17_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X10 net_73_62_1_375 G D3 B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X11 net_82_11_1_375 G S B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X12 net_90_6_1_375 G D3 B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X13 S S net_99_09_1_375 B sky130_fd_pr__nfet_01v8 ad=0.1425 pd=1.57 as=0.0525 ps=0.71 w=0.5 l=4
X14 net_22_68_1_375 G D3 B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X15 net_31_17_1_375 G S B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X16 S G net_39_66_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X17 net_99_09_1_375 S S B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X18 net_39_66_1_375 G D2 B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.07 ps=0.78 w=0.5 l=4
X19 G G net_48_15_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X20 S G net_56_64_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X21 D3 G net_65_13_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
X22 net_5_7_1_375 S S B sky130_fd_pr__nfet_01v8 ad=0.0525 pd=0.71 as=0.1425 ps=1.57 w=0.5 l=4
X23 S S net_5_7_1_375 B sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.0525 ps=0.71 w=0.5 l=4
Cw0 B D2 1.25071e-15
Cw11 G S 1.33115e-14
.ends mirror_1_1_3
