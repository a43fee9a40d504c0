* mirror_p_1_1, extracted by Magic
.subckt mirror_p_1_1 G S D2 B
X0 D2 G S B sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=8
X1 S G G B sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=8
X2 S S S B sky130_fd_pr__pfet_01v8 ad=0.285 pd=2.57 as=1.41 ps=12.82 w=1 l=8
X3 S S S B sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0 ps=0 w=1 l=8
X4 G G S B sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=8
X5 S G D2 B sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=8
Cw1 B G 1.14568e-14
Cw3 B untied_substrate 3.21329e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mirror_p_1_1
