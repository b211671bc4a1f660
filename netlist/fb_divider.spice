* fb_divider, written by tritile from its description
.subckt fb_divider VFB FB VSS B
X0 VFB A_1 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X1 A_2 A_1 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X2 FB B_1 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X3 VSS B_1 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X4 A_2 A_3 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
X5 FB A_3 B sky130_fd_pr__res_high_po_2p85 L=20.65 mult=1 m=1
.ends fb_divider
