* extracted-style cells in the forms Magic's ext2spice writes for the kit's resistors
* The kit's device generator wraps each resistor in a subcircuit named after its model. The ngspice
* style writes lengths in microns (l=35), the ngspice(si) style in metres with a suffix (l=35u).

.subckt sky130_fd_pr__res_xhigh_po_0p35_VUMKC9 a_n118_n3484# a_48_n3916# a_n118_n3916#
+ a_n248_n4046#
X0 a_n118_3484# a_n118_n3916# a_n248_n4046# sky130_fd_pr__res_xhigh_po_0p35 l=35
X1 a_48_3484# a_48_n3916# a_n248_n4046# sky130_fd_pr__res_xhigh_po_0p35 l=35
C0 a_n118_n3916# a_48_n3916# 0.29626f
C1 a_48_3484# a_n248_n4046# 0.38722f
.ends

.subckt sky130_fd_pr__res_xhigh_po_1p41_UNYZN9 a_n165_n966# a_n35_n836# a_n35_404#
X0 a_n35_404# a_n35_n836# a_n165_n966# sky130_fd_pr__res_xhigh_po_1p41 l=4.2u
C0 a_n35_n836# a_n35_404# 0.00468f
.ends

.subckt top VDD VSS X1 X2
Xres1 X1 xs VSS sky130_fd_pr__res_xhigh_po_0p35_VUMKC9
Xres2 VSS xz VDD sky130_fd_pr__res_xhigh_po_1p41_UNYZN9
X2 a_n15_n20# VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.5
X3 xz a_n15_n20# VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8
+ l=0.35
X4 X2 xs VSS sky130_fd_pr__res_xhigh_po w=0.35
+ l=35
X5 X2 VDD VSS
+ sky130_fd_pr__res_xhigh_po_5p73 l=30
C0 X1 VSS 0.3758f
C1 xs VSS 0.07418f
.ends
