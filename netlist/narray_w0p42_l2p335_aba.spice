* narray_w0p42_l2p335_aba, written by tritile from its description
.subckt narray_w0p42_l2p335_aba D E G S B
X0 D S S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2.335 nf=1 m=1 mult=1
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2.335 nf=1 m=2 mult=2
X2 E G S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2.335 nf=1 m=1 mult=1
X3 S S S B sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2.335 nf=1 m=1 mult=1
.ends narray_w0p42_l2p335_aba
