* res_w0p35_l3p22_a6_parallel, written by tritile from its description
.subckt res_w0p35_l3p22_a6_parallel P N B
X0 P N B sky130_fd_pr__res_high_po_0p35 L=3.22 mult=1 m=1
X1 P N B sky130_fd_pr__res_high_po_0p35 L=3.22 mult=1 m=1
X2 P N B sky130_fd_pr__res_high_po_0p35 L=3.22 mult=1 m=1
X3 P N B sky130_fd_pr__res_high_po_0p35 L=3.22 mult=1 m=1
X4 P N B sky130_fd_pr__res_high_po_0p35 L=3.22 mult=1 m=1
X5 P N B sky130_fd_pr__res_high_po_0p35 L=3.22 mult=1 m=1
.ends res_w0p35_l3p22_a6_parallel
