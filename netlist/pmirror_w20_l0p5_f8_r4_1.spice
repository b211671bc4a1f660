* pmirror_w20_l0p5_f8_r4_1, written by tritile from its description
.subckt pmirror_w20_l0p5_f8_r4_1 D DS G S B SUB
X0 S S S B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=2 mult=2
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=8 mult=8
X2 DS G S B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=2 mult=2
.ends pmirror_w20_l0p5_f8_r4_1
