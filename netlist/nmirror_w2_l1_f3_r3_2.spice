* nmirror_w2_l1_f3_r3_2, written by tritile from its description
.subckt nmirror_w2_l1_f3_r3_2 D DS G S B
X0 D S S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=1 mult=1
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=3 mult=3
X2 DS G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=2 mult=2
X3 S S S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=1 mult=1
.ends nmirror_w2_l1_f3_r3_2
