* Second review of the plan, case 1: sigma of IZ/IX (pfet_01v8_lvt 40/0.5 copy at 100 uA) and sigma VT of an nfet_01v8_lvt at WL = 25 um2, 40 seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
vdd vdd 0 1.5
* output pMOS as a diode at IX = 100 uA; its Z copy with the drain held at the diode's level, so only mismatch moves IZ
ix gout 0 100u
xm_out gout gout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5
xm_zcopy z gout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5
ez z 0 gout 0 1
* DDT device as a diode: with only delvto varied by the kit, sigma VGS at fixed current is sigma VT
iddt vdd g1 2u
xm1 g1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5
.control
let n = 40
let ratio = vector(n)
let vgs1 = vector(n)
let vth1 = vector(n)
let gmid = vector(n)
let k = 0
while k < n
  let seed = k + 1
  setseed $&seed
  reset
  op
  let ratio[k] = i(ez)/100u
  let vgs1[k] = v(g1)
  let vth1[k] = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
  let gmid[k] = @m.xm_out.msky130_fd_pr__pfet_01v8_lvt[gm]/100u
  let k = k + 1
end
let r_sig = 100*sqrt(mean((ratio-mean(ratio))^2)*n/(n-1))
let r_worst = 100*vecmax(abs(ratio-1))
let r_mean = mean(ratio)
let r_fail = n*mean(abs(ratio-1) gt 0.02)
let v_sig = 1000*sqrt(mean((vgs1-mean(vgs1))^2)*n/(n-1))
let t_sig = 1000*sqrt(mean((vth1-mean(vth1))^2)*n/(n-1))
let g_mean = mean(gmid)
* eight DDT devices, each VT error d moving the gain by d/(2 Vs) at the case's Vs = 0.15 V (paper, Section 2, Eqs. 7 to 17)
let gain_sig = 100*sqrt(8)*t_sig*1e-3/(2*0.15)
echo "case1_izix_sigma_pct = $&r_sig"
echo "case1_izix_mean = $&r_mean"
echo "case1_izix_worst_pct = $&r_worst"
echo "case1_izix_samples_over_2pct = $&r_fail"
echo "case1_gm_over_id = $&g_mean"
echo "case1_nfet_wl25_sigma_vgs_mv = $&v_sig"
echo "case1_nfet_wl25_sigma_vth_mv = $&t_sig"
echo "case1_ddt_gain_sigma_pct = $&gain_sig"
.endc
.end
