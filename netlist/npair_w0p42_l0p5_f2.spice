* npair_w0p42_l0p5_f2, written by tritile from its description
.subckt npair_w0p42_l0p5_f2 D1 D2 G1 G2 S B
X0 D1 S S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=2 mult=2
X1 D1 G1 S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=2 mult=2
X2 D2 G2 S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=2 mult=2
X3 D2 S S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=2 mult=2
.ends npair_w0p42_l0p5_f2
