* stand-in for the sign-off's cells: one resistor from the supply to ground
.subckt fake VDD VSS
Xr VDD VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=35
.ends fake
