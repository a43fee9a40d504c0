* mirror_1_1_3, extracted by Magic
.subckt mirror_1_1_3 G S D2 D3 B
X0 D3 G net_9_355_2_095 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.105 ps=1.21 w=1 l=4
X1 S B net_0_825_5_905 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.25 ps=2.5 w=1 l=4
X2 D3 G net_9_355_0_825 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.105 ps=1.21 w=1 l=4
X3 net_17_845_2_095 B D3 B sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.5 as=0.14 ps=1.28 w=1 l=4
X4 net_17_845_0_825 B D3 B sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.5 as=0.14 ps=1.28 w=1 l=4
X5 u1_0_1 G S B sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.21 as=0.14 ps=1.28 w=1 l=4
X6 net_9_355_5_905 G S B sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.21 as=0.14 ps=1.28 w=1 l=4
X7 u0_0_1 G S B sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.21 as=0.14 ps=1.28 w=1 l=4
X8 S B net_0_825_2_095 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.25 ps=2.5 w=1 l=4
X9 D3 G net_9_355_5_905 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.105 ps=1.21 w=1 l=4
X10 S B net_0_825_0_825 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.25 ps=2.5 w=1 l=4
X11 D2 G u1_0_1 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.105 ps=1.21 w=1 l=4
X12 G G u0_0_1 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.105 ps=1.21 w=1 l=4
X13 f4 B D2 B sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.5 as=0.14 ps=1.28 w=1 l=4
X14 f6 B G B sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.5 as=0.14 ps=1.28 w=1 l=4
X15 net_17_845_5_905 B D3 B sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.5 as=0.14 ps=1.28 w=1 l=4
X16 net_9_355_2_095 G S B sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.21 as=0.14 ps=1.28 w=1 l=4
X17 S B net_0_825_4_635 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.25 ps=2.5 w=1 l=4
X18 net_9_355_0_825 G S B sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.21 as=0.14 ps=1.28 w=1 l=4
X19 S B net_0_825_3_365 B sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.25 ps=2.5 w=1 l=4
Cw0 B D2 7.382e-17
Cw1 B D3 4.4659e-16
Cw2 B G 5.11529e-15
Cw3 B S 4.1016e-16
Cw4 B f4 1.386e-17
Cw5 B f6 1.328e-17
Cw6 B net_0_825_0_825 1.952e-17
Cw7 B net_0_825_2_095 1.443e-17
Cw8 B net_0_825_3_365 1.328e-17
Cw9 B net_0_825_4_635 1.386e-17
Cw10 B net_0_825_5_905 1.741e-17
Cw11 B net_17_845_0_825 1.952e-17
Cw12 B net_17_845_2_095 1.443e-17
Cw13 B net_17_845_5_905 1.741e-17
Cw14 B net_9_355_0_825 6.95e-18
Cw15 B net_9_355_2_095 2.24e-18
Cw16 D2 D3 2.823e-17
Cw17 D2 G 8.817e-17
Cw18 D3 G 1.97574e-15
Cw19 D3 S 4.82e-18
Cw20 D3 net_9_355_0_825 2.48e-18
Cw21 D3 net_9_355_2_095 5.49e-18
Cw22 D3 net_9_355_5_905 7.1e-18
Cw23 D3 u0_0_1 5.87e-18
Cw24 D3 u1_0_1 5.07e-18
Cw25 G S 2.9999e-16
Cw26 G net_9_355_5_905 6.07e-18
Cw27 G u0_0_1 3.45e-18
Cw28 G u1_0_1 4.29e-18
.ends mirror_1_1_3
