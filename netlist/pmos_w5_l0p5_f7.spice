* pmos_w5_l0p5_f7, written by tritile from its description
.subckt pmos_w5_l0p5_f7 D G S B
X0 D S S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=1 mult=1
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=7 mult=7
X2 S S S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=1 mult=1
.ends pmos_w5_l0p5_f7
