* schematic-style cells for the tc bench's length rewrite
.subckt load VDD VSS A B params: rscale=1
* rx1: X sense resistor, braced length
Xrx1 A xs VSS sky130_fd_pr__res_xhigh_po_0p35 L={35*rscale}
* rx2: braced length with spaces, lower-case key
Xrx2 B xs VSS sky130_fd_pr__res_xhigh_po_0p35 l={ 35 * rscale }
* r1: length on a continuation line
Xr1_1 r1_n1 VSS VSS
+ sky130_fd_pr__res_xhigh_po_1p41
+ L={34.2*rscale} mult=1
* rbt: model name in upper case, spaces around the equals sign
Xrbt rbt VSS VSS SKY130_FD_PR__RES_XHIGH_PO_1P41 L = {13.7*rscale}
* m1: transistor lengths stay as drawn
Xm1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=8 nf=1
Xm2 B A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4
+ L=0.5 nf=1
* rpoly: another resistor model stays as drawn
Xrp A B VSS sky130_fd_pr__res_high_po_0p35 L={10*rscale}
.ends load

.subckt top VDD VSS A B params: rscale=1
Xload VDD VSS A B load rscale={rscale}
Xrz VDD xz VSS sky130_fd_pr__res_xhigh_po_1p41 L={24*rscale} $ Z common-mode sense
.ends top
