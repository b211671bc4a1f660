* nulling_resistor, written by tritile from its description
.subckt nulling_resistor P N B
X0 P N B sky130_fd_pr__res_high_po_1p41 L=10.7 mult=1 m=1
.ends nulling_resistor
