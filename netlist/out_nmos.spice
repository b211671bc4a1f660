* out_nmos, written by tritile from its description
.subckt out_nmos D DS G S B
X0 S S S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 m=2 mult=2
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 m=80 mult=80
X2 DS G S B sky130_fd_pr__nfet_g5v0d10v5 W=5 L=1 nf=1 m=20 mult=20
.ends out_nmos
