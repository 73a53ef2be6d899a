* Second review of the plan, case 2: how much current one DDT half (Ie = I1+I4+I5+I7) asks for with X1 = X2 = 1.4 V at ss, -20 C, 1.4 V, one nfet_01v8_lvt 5/5
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -20
* drain at 0.7 V, inside the plan's e and f window (Noalay architecture, section 2.4)
vd d 0 0.7
vg g 0 0.88
xm3 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=5
.control
op
let vt = @m.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
* VCM = VT + 0.3 V overdrive, Vs = 0.15 V (the case's figures); shell variables outlive the op plot
let vcm = vt + 0.3
let vcm_s = vt + 0.15
set vtv = "$&vt"
set vcmv = "$&vcm"
set vcmsv = "$&vcm_s"
dc vg 0 1.5 1m
let id = -i(vd)
meas dc i_cm find id at=$vcmv
meas dc i_cm_s find id at=$vcmsv
meas dc i_x find id at=1.4
* M5-M8 see X shifted down by Vs: 1.4 - 0.15 V
meas dc i_x_s find id at=1.25
let ie_ratio = (i_cm + i_x + i_cm_s + i_x_s)/(2*i_cm + 2*i_cm_s)
let ie_ua = 7.5*ie_ratio
let m3_ratio = i_x/i_cm
echo "case2_vt_v = $vtv"
echo "case2_m3_current_ratio = $&m3_ratio"
echo "case2_ie_ratio = $&ie_ratio"
echo "case2_ie_ua_from_7p5 = $&ie_ua"
.endc
.end
