* nmos_pair_placed, written by tritile from its description
.subckt nmos_w0p42_l0p5_f1 D G S B
X0 D S S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1
X2 S S S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1 mult=1
.ends nmos_w0p42_l0p5_f1

.subckt nmos_pair_placed D1 D2 G S B
Xleft D1 G S B nmos_w0p42_l0p5_f1
Xright D2 G S B nmos_w0p42_l0p5_f1
.ends nmos_pair_placed
