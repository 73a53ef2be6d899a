* a conveyor cut down without its sense device
.subckt fdccii VDD VSS Y1 Y2 X1 X2 Z1 Z2 VCM TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 params: rscale=1
Xmq2 qd VCM qt VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1
.ends fdccii
