* nmos_w27p39_l0p5_f40, written by tritile from its description
.subckt nmos_w27p39_l0p5_f40 D G S B
X0 S S S B sky130_fd_pr__nfet_g5v0d10v5 W=27.39 L=0.5 nf=1 m=2 mult=2
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=27.39 L=0.5 nf=1 m=40 mult=40
.ends nmos_w27p39_l0p5_f40
