* out_pmos, written by tritile from its description
.subckt out_pmos D DS G S SUB
X0 S S S S sky130_fd_pr__pfet_g5v0d10v5 W=98 L=0.5 nf=1 m=2 mult=2
X1 D G S S sky130_fd_pr__pfet_g5v0d10v5 W=98 L=0.5 nf=1 m=72 mult=72
X2 DS G S S sky130_fd_pr__pfet_g5v0d10v5 W=98 L=0.5 nf=1 m=18 mult=18
.ends out_pmos
