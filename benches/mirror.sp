* 1:4 mirror ratio error: 10 uA in, output held at half the supply
* Each mirror_1to4 cell is extracted; n mirrors sink from OUT, the p mirror sources into it.

.param iin = 10u
Vdd vdd 0 {vdd}
Vhalf half 0 {vdd / 2}

* n mirrors: input current from the supply, source and body at ground
Iin_s vdd in_s {iin}
Vout_s half out_s 0
Xs in_s out_s 0 0 mirror_1to4_s
Iin_l vdd in_l {iin}
Vout_l half out_l 0
Xl in_l out_l 0 0 mirror_1to4_l

* p mirror: source and n-well at the supply, input current to ground
Iin_m in_m 0 {iin}
Vout_m out_m half 0
Xm in_m out_m vdd vdd mirror_1to4_m

.control
op
* Each Vout source carries the output current from half to OUT (n) or from OUT to half (p).
let iout_s = 1e6 * i(Vout_s)
let iout_m = 1e6 * i(Vout_m)
let iout_l = 1e6 * i(Vout_l)
let err_s = 100 * abs(iout_s / 40 - 1)
let err_m = 100 * abs(iout_m / 40 - 1)
let err_l = 100 * abs(iout_l / 40 - 1)
echo "iout_s_ua = $&iout_s"
echo "iout_m_ua = $&iout_m"
echo "iout_l_ua = $&iout_l"
echo "ratio_error_pct = $&err_s"
echo "ratio_error_pct = $&err_m"
echo "ratio_error_pct = $&err_l"
.endc
.end
