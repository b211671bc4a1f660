* sense_resistor, written by tritile from its description
.subckt sense_resistor ISNS ISNS_RTN B
X0 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X1 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X2 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X3 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X4 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X5 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X6 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X7 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X8 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X9 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X10 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X11 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X12 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
X13 ISNS ISNS_RTN B sky130_fd_pr__res_high_po_5p73 L=23.4 mult=1 m=1
.ends sense_resistor
