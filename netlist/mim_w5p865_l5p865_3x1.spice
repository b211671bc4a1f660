* mim_w5p865_l5p865_3x1, written by tritile from its description
.subckt mim_w5p865_l5p865_3x1 TOP BOT
X0 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5.865 L=5.865 MF=1 m=1
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5.865 L=5.865 MF=1 m=1
X2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5.865 L=5.865 MF=1 m=1
.ends mim_w5p865_l5p865_3x1
