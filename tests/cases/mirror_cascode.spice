* mirror_cascode, written by hand in the form Magic extracts: G and D2 cascoded, D3 a plain stack of 2 on S
.subckt mirror_cascode G C S S2 D2 D3 B
X0 G C net_1_2 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.21 ps=2.21 w=2 l=0.5
X1 net_1_2 G S B sky130_fd_pr__nfet_01v8 ad=0.21 pd=2.21 as=0.28 ps=2.28 w=2 l=4
X2 S2 G net_5_2 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.21 ps=2.21 w=2 l=4
X3 net_5_2 C D2 B sky130_fd_pr__nfet_01v8 ad=0.21 pd=2.21 as=0.28 ps=2.28 w=2 l=0.5
X4 D3 G net_1_5 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.21 ps=2.21 w=2 l=4
X5 net_1_5 G S B sky130_fd_pr__nfet_01v8 ad=0.21 pd=2.21 as=0.28 ps=2.28 w=2 l=4
X6 f1 B G B sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.5 as=0.28 ps=2.28 w=2 l=0.15
X7 S B f2 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.5 ps=4.5 w=2 l=0.15
X8 f3 B S2 B sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.5 as=0.28 ps=2.28 w=2 l=0.15
X9 D2 B f4 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.5 ps=4.5 w=2 l=0.15
X10 f5 B D3 B sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.5 as=0.28 ps=2.28 w=2 l=0.15
X11 S B f6 B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.5 ps=4.5 w=2 l=0.15
X12 net_1_5 B f7 B sky130_fd_pr__nfet_01v8 ad=0.21 pd=2.21 as=0.5 ps=4.5 w=2 l=0.15
Cw0 B C 2.1e-15
Cw1 B G 4.3e-15
Rfloat0 untied_substrate 0 1e15
.ends mirror_cascode
