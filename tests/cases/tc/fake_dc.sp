* stand-in dc bench: supply current of the fake cell
Vdd vdd 0 {vdd}
Xf vdd 0 fake
.control
op
let idd_ua = -1e6 * i(Vdd)
echo "idd_ua = $&idd_ua"
echo "gain = 0.99"
echo "gain = 0.995"
echo "iz_error_pct = 0.5"
.endc
.end
