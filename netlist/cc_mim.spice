* cc_mim, written by tritile from its description
.subckt cc_mim TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
X2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
X3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1 m=1
.ends cc_mim
