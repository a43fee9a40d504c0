* mirror_wide_fingers, extracted by Magic
.subckt mirror_wide_fingers G S D2 B
X0 D2 G S B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16
X1 S B net_0_88_79_9 B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=6.25 ps=50.5 w=25 l=0.15
X2 S G G B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16
X3 S B net_0_88_0_88 B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=6.25 ps=50.5 w=25 l=0.15
X4 S G G B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16
X5 G G S B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16
X6 S G D2 B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16
X7 G G S B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16
X8 S B net_0_88_27_22 B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=6.25 ps=50.5 w=25 l=0.15
X9 net_34_27_53_56 B S B sky130_fd_pr__pfet_01v8 ad=6.25 pd=50.5 as=3.5 ps=25.28 w=25 l=0.15
X10 D2 G S B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16
X11 net_34_27_27_22 B S B sky130_fd_pr__pfet_01v8 ad=6.25 pd=50.5 as=3.5 ps=25.28 w=25 l=0.15
X12 S B net_0_88_53_56 B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=6.25 ps=50.5 w=25 l=0.15
X13 S G D2 B sky130_fd_pr__pfet_01v8 ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=16
X14 net_34_27_79_9 B S B sky130_fd_pr__pfet_01v8 ad=6.25 pd=50.5 as=3.5 ps=25.28 w=25 l=0.15
X15 net_34_27_0_88 B S B sky130_fd_pr__pfet_01v8 ad=6.25 pd=50.5 as=3.5 ps=25.28 w=25 l=0.15
Cw0 B D2 1.9169e-15
Cw1 B G 5.25396e-14
Cw2 B S 1.47486e-14
Cw3 B net_0_88_0_88 2.9574e-16
Cw4 B net_0_88_27_22 2.8746e-16
Cw5 B net_0_88_53_56 2.8746e-16
Cw6 B net_0_88_79_9 2.9419e-16
Cw7 B net_34_27_0_88 2.9574e-16
Cw8 B net_34_27_27_22 2.8746e-16
Cw9 B net_34_27_53_56 2.8746e-16
Cw10 B net_34_27_79_9 2.9419e-16
Cw11 B untied_substrate 4.6045e-13
Cw12 D2 G 9.55972e-15
Cw13 D2 S 4.3382e-16
Cw14 D2 untied_substrate 6.6127e-16
Cw15 G S 4.08996e-14
Cw16 G untied_substrate 3.00034e-15
Cw17 S net_0_88_0_88 1.7165e-16
Cw18 S net_0_88_27_22 1.7126e-16
Cw19 S net_0_88_53_56 1.7126e-16
Cw20 S net_0_88_79_9 1.7165e-16
Cw21 S net_34_27_0_88 1.7165e-16
Cw22 S net_34_27_27_22 1.7126e-16
Cw23 S net_34_27_53_56 1.7126e-16
Cw24 S net_34_27_79_9 1.7165e-16
Cw25 S untied_substrate 2.26699e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mirror_wide_fingers
