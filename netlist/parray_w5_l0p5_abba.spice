* parray_w5_l0p5_abba, written by tritile from its description
.subckt parray_w5_l0p5_abba D E G S B
X0 D S S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=2 mult=2
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=2 mult=2
X2 E G S B sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=2 mult=2
.ends parray_w5_l0p5_abba
