* moscap_stack2, written by hand in the form Magic extracts: two MOS capacitor units of two gates each on S
.subckt moscap_stack2 G S B
X0 S G net_3_1 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.21 ps=2.21 w=2 l=4
X1 net_3_1 G S B sky130_fd_pr__nfet_01v8 ad=0.21 pd=2.21 as=0.28 ps=2.28 w=2 l=4
X2 S G net_3_4 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.21 ps=2.21 w=2 l=4
X3 net_3_4 G S B sky130_fd_pr__nfet_01v8 ad=0.21 pd=2.21 as=0.28 ps=2.28 w=2 l=4
X4 f1 B S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.5 as=0.28 ps=2.28 w=2 l=0.15
X5 S B f2 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.5 ps=4.5 w=2 l=0.15
X6 f3 B S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.5 as=0.28 ps=2.28 w=2 l=0.15
X7 S B f4 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.5 ps=4.5 w=2 l=0.15
Cw0 B G 3.2e-15
.ends moscap_stack2
