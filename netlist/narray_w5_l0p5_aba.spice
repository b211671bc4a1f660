* narray_w5_l0p5_aba, written by tritile from its description
.subckt narray_w5_l0p5_aba D E G S B
X0 D S S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 m=1 mult=1
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 m=2 mult=2
X2 E G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 m=1 mult=1
X3 S S S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 nf=1 m=1 mult=1
.ends narray_w5_l0p5_aba
