* damping_resistor, written by tritile from its description
.subckt damping_resistor P N B
X0 P N B sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
.ends damping_resistor
