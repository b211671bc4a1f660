* out_pmos, written by tritile from its description
.subckt out_pmos D DS G S B SUB
X0 S S S B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=4 mult=4
X1 D G S B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=176 mult=176
X2 DS G S B sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 nf=1 m=44 mult=44
.ends out_pmos
