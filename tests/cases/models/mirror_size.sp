* 1:4 mirror ratio error of one W/L, schematic, tt: input m = 2, output m = 8
.lib @LIB@ tt
Vdd vdd 0 1.5
Vh h 0 0.75
Iin vdd in 10u
Vo h out 0
XIN in in 0 0 sky130_fd_pr__nfet_01v8_lvt W=@W@ L=@L@ m=2
XOUT out in 0 0 sky130_fd_pr__nfet_01v8_lvt W=@W@ L=@L@ m=8
.control
op
let err = 100 * (i(Vo) / 40e-6 - 1)
echo "vgs = $&v(in) error_pct = $&err"
.endc
.end
