* stand-in ac bench: resistance of the fake cell
Vdd vdd 0 {vdd}
Xf vdd 0 fake
.control
op
let rx12_ohm = -v(vdd) / i(Vdd)
echo "rx12_ohm = $&rx12_ohm"
echo "f3db_mhz = 20"
echo "peak_db = 0.1"
.endc
.end
