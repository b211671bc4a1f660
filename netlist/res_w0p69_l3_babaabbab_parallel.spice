* res_w0p69_l3_babaabbab_parallel, written by tritile from its description
.subckt res_w0p69_l3_babaabbab_parallel X M Y B
X0 M Y B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
X1 X M B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
X2 M Y B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
X3 X M B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
X4 X M B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
X5 M Y B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
X6 M Y B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
X7 X M B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
X8 M Y B sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
.ends res_w0p69_l3_babaabbab_parallel
