* a MOS cell whose device line lost its finger count: m=four cannot be read as a number
.subckt nfet_01v8_lvt_m D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.5 m=four
.ends nfet_01v8_lvt_m
