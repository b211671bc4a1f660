* out_nmos, written by tritile from its description
.subckt out_nmos D DS G S B
X0 S S S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=2 mult=2
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=40 mult=40
X2 DS G S B sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1 m=10 mult=10
.ends out_nmos
