* stand-in for the sign-off's header: a resistor whose value is its length in kOhm
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub l=1
R0 r0 r1 {l*1k}
.ends
.option seed=1
.temp -20
.param vdd=1.5
