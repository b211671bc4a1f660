* ppair_w10_l1_f4, written by tritile from its description
.subckt ppair_w10_l1_f4 D1 D2 G1 G2 S B
X0 D1 S S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=2 mult=2
X1 D1 G1 S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
X2 D2 G2 S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=4 mult=4
X3 D2 S S B sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1 nf=1 m=2 mult=2
.ends ppair_w10_l1_f4
