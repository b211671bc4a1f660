* nmos_w100_l0p5_f2_butted, written by tritile from its description
.subckt nmos_w100_l0p5_f2_butted D G S
X0 S S S S sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 m=2 mult=2
X1 D G S S sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=1 m=2 mult=2
.ends nmos_w100_l0p5_f2_butted
