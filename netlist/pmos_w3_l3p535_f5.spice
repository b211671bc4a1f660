* pmos_w3_l3p535_f5, written by tritile from its description
.subckt pmos_w3_l3p535_f5 D G S B
X0 D S S B sky130_fd_pr__pfet_g5v0d10v5 W=3 L=3.535 nf=1 m=1 mult=1
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=3 L=3.535 nf=1 m=5 mult=5
X2 S S S B sky130_fd_pr__pfet_g5v0d10v5 W=3 L=3.535 nf=1 m=1 mult=1
.ends pmos_w3_l3p535_f5
