* mirror_p_1_1, extracted by Magic
.subckt mirror_p_1_1 G S D2 B
X0 net_25_69_0_88 B S B sky130_fd_pr__pfet_01v8 ad=0.5 pd=4.5 as=0.28 ps=2.28 w=2 l=8
X1 D2 B f3 B sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.5 ps=4.5 w=2 l=8
X2 S G D2 B sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=8
X3 net_25_69_3_15 B S B sky130_fd_pr__pfet_01v8 ad=0.5 pd=4.5 as=0.28 ps=2.28 w=2 l=8
X4 G B f1 B sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.5 ps=4.5 w=2 l=8
X5 S G G B sky130_fd_pr__pfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=8
Cw0 B D2 2.1647e-16
Cw1 B G 4.27265e-15
Cw2 B S 4.1878e-16
Cw3 B f1 3.302e-17
Cw4 B f3 3.564e-17
Cw5 B net_25_69_0_88 3.564e-17
Cw6 B net_25_69_3_15 3.302e-17
Cw7 B untied_substrate 2.31612e-14
Cw8 D2 G 1.3312e-16
Cw9 D2 untied_substrate 1.695e-17
Cw10 G S 2.1581e-16
Cw11 G untied_substrate 3.0316e-16
Cw12 S untied_substrate 3.467e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mirror_p_1_1
