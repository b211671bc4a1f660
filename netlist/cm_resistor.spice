* cm_resistor, written by tritile from its description
.subckt cm_resistor P CM N B
X0 P CM B sky130_fd_pr__res_high_po_1p41 L=40.5 mult=1 m=1
X1 N CM B sky130_fd_pr__res_high_po_1p41 L=40.5 mult=1 m=1
.ends cm_resistor
