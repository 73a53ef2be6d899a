* Second review of the plan, case 3: gm and gate capacitance of the load mirror M19 (diode) + M18 (copy), pfet_01v8_lvt 27/6.7 (181 um2) at 7.5 uA, and its pole
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* rdeg: source degeneration, 1 mOhm for none; 13.3 kOhm drops the case's 0.1 V at 7.5 uA (ideal here, res_xhigh_po in the part)
.param rdeg=1m
vdd vdd 0 1.5
i19 vcmirror 0 dc 7.5u ac 1
r19 vdd s19 {rdeg}
xm19 vcmirror vcmirror s19 vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=6.7
r18 vdd s18 {rdeg}
xm18 f vcmirror s18 vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=6.7
* node f at AC ground (held by the DDT side and cascode in the part), in saturation; i(vf) is the mirrored current
vf f 0 0.7
.control
foreach r 1m 13.3k
  alterparam rdeg=$r
  reset
  op
  let vov = v(s19) - v(vcmirror) - abs(@m.xm19.msky130_fd_pr__pfet_01v8_lvt[vth])
  let gm19 = 1e6*@m.xm19.msky130_fd_pr__pfet_01v8_lvt[gm]
  let cgate = 1e12*(@m.xm19.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xm18.msky130_fd_pr__pfet_01v8_lvt[cgg])
  let fp_op = gm19/(2*pi*cgate*(1 + 1e-6*gm19*$r))
  echo "case3_rdeg_ohm = $r"
  echo "case3_vov_v = $&vov"
  echo "case3_gm19_us = $&gm19"
  echo "case3_cgg_m18_m19_pf = $&cgate"
  echo "case3_pole_gm_over_c_mhz = $&fp_op"
  ac dec 50 10k 100meg
  let h = abs(i(vf))/abs(i(vf)[0])
  meas ac fp_ac when h=0.70711
  let fp_mhz = fp_ac/1e6
  echo "case3_pole_ac_mhz = $&fp_mhz"
end
.endc
.end
