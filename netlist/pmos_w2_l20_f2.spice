* pmos_w2_l20_f2, written by tritile from its description
.subckt pmos_w2_l20_f2 D G S B
X0 S S S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=20 nf=1 m=2 mult=2
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=20 nf=1 m=2 mult=2
.ends pmos_w2_l20_f2
