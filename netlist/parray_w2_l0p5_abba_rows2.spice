* parray_w2_l0p5_abba_rows2, written by tritile from its description
.subckt parray_w2_l0p5_abba_rows2 D E G S B
X0 D S S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 m=4 mult=4
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 m=4 mult=4
X2 E G S B sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 m=4 mult=4
.ends parray_w2_l0p5_abba_rows2
