* ppair_w15_l2_f10, written by tritile from its description
.subckt ppair_w15_l2_f10 D1 D2 G1 G2 S B
X0 D1 S S B sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=2 mult=2
X1 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
X2 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=10 mult=10
X3 D2 S S B sky130_fd_pr__pfet_g5v0d10v5 W=15 L=2 nf=1 m=2 mult=2
.ends ppair_w15_l2_f10
