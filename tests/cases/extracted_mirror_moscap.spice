* mirror_moscap, extracted by Magic
.subckt mirror_moscap G S B
X0 S G S B sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=8.4 ps=63.36 w=5 l=10
X1 S G S B sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=10
X2 S B net_0_825_0_825 B sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=1.25 ps=10.5 w=5 l=0.15
X3 S B net_0_825_6_095 B sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=1.25 ps=10.5 w=5 l=0.15
X4 S G S B sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=10
X5 S G S B sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0 ps=0 w=5 l=10
X6 net_22_215_0_825 B S B sky130_fd_pr__nfet_01v8 ad=1.25 pd=10.5 as=0.7 ps=5.28 w=5 l=0.15
X7 net_22_215_6_095 B S B sky130_fd_pr__nfet_01v8 ad=1.25 pd=10.5 as=0.7 ps=5.28 w=5 l=0.15
Cw0 B G 1.04647e-14
Cw1 B S 1.5305e-15
Cw2 B net_0_825_0_825 7.042e-17
Cw3 B net_0_825_6_095 6.932e-17
Cw4 B net_22_215_0_825 7.042e-17
Cw5 B net_22_215_6_095 6.932e-17
Cw6 G S 5.76726e-15
Cw7 S net_0_825_0_825 3.342e-17
Cw8 S net_0_825_6_095 3.518e-17
Cw9 S net_22_215_0_825 3.342e-17
Cw10 S net_22_215_6_095 3.518e-17
.ends mirror_moscap
