* FDCCII ac: X resistance, follower bandwidth and peaking, noise, supply rejection

* Every instance has its trim at mid-scale (code 16): TRIM4 at its own supply, TRIM3..0 at VSS.

* X resistance: Y at VCM, 1 A AC into X1 and out of X2, Z1 and Z2 held at VCM
Vdd_r vdd_r 0 {vdd}
Xr vdd_r 0 cm_r cm_r x1_r x2_r z1_r z2_r vcm_r vdd_r 0 0 0 0 fdccii
Ecm_r cm_r 0 vcm_r 0 1
Iinj x2_r x1_r dc 0 ac 1
Vz1_r cm_r z1_r 0
Vz2_r cm_r z2_r 0

* follower: Y1, Y2 = VCM +- VY12/2, 2 pF on each X, 10 kOhm across X, Z held at VCM
* Its supply takes the AC drive after the noise analysis, for the supply rejection.
Vdd_f vdd_f 0 dc {vdd} ac 0
Xf vdd_f 0 y1_f y2_f x1_f x2_f z1_f z2_f vcm_f vdd_f 0 0 0 0 fdccii
Ecm_f cm_f 0 vcm_f 0 1
Vy12 vy12 0 dc 0 ac 1
Ey1_f y1_f cm_f vy12 0 0.5
Ey2_f cm_f y2_f vy12 0 0.5
Rx_f x1_f x2_f 10k
Cx1_f x1_f 0 2p
Cx2_f x2_f 0 2p
Vz1_f cm_f z1_f 0
Vz2_f cm_f z2_f 0

* starting values for each conveyor's operating point
* Unguided, the .op wanders far outside the rails, where the degeneration resistors' model turns
* negative, and every later step of a sweep then needs gmin stepping. These values, the working
* state at tt 1.5 V 27 C, are set against VSS or, for nodes that hang from the supply, against {vdd}.
.nodeset v(xr.e)=0.6 v(xr.f)=0.6 v(xr.et)={vdd-0.50} v(xr.ft)={vdd-0.50} v(xr.xs)=0.77 v(xr.xo)={vdd-0.60} v(xr.qd)={vdd-0.58} v(xr.qt)=0.08 v(xr.qn)=0.41
.nodeset v(xr.xz)={vdd} v(xr.nmid)=0.62 v(xr.pmid)={vdd-0.49} v(xr.zpz)={vdd-0.55} v(xr.zpv)={vdd-0.55} v(xr.znb)=0.56 v(xr.zt1)=0.22 v(xr.zt2)=0.22
.nodeset v(xr.xddt.ea)=0.5 v(xr.xddt.fb)=0.5 v(xr.xddt.s17)={vdd-0.15} v(xr.xddt.s18)={vdd-0.15} v(xr.xddt.s19)={vdd-0.15} v(xr.xddt.s37)={vdd-0.15} v(xr.xddt.vb)=0.1 v(xr.xddt.oa)={vdd-0.57}
.nodeset v(xr.xddt.stc)={vdd-0.16} v(xr.xddt.rtc_1_n1)={vdd-0.12} v(xr.xddt.rtc_1_n2)={vdd-0.08} v(xr.xddt.rtc_1_n3)={vdd-0.04} v(xr.xddt.tg)=0.41
.nodeset v(xr.xref.pc)={vdd-0.67} v(xr.xref.rb1)={vdd-0.68} v(xr.xref.ra)=0.5 v(xr.xref.rs)=0 v(xr.xref.ns)=0.46 v(xr.xref.pbb)={vdd-0.67} v(xr.xref.nbi)=0.58
.nodeset v(xr.nb)=0.58 v(xr.pb)={vdd-0.67} v(xr.nbb)=0.58 v(xr.pt)={vdd-0.57} v(xr.nt)=0.82 v(xr.vbn)=1.13 v(xr.vbp)={vdd-0.88} v(xr.vcn)=0.96 v(xr.vcp)={vdd-1.14}
.nodeset v(xf.e)=0.6 v(xf.f)=0.6 v(xf.et)={vdd-0.50} v(xf.ft)={vdd-0.50} v(xf.xs)=0.77 v(xf.xo)={vdd-0.60} v(xf.qd)={vdd-0.58} v(xf.qt)=0.08 v(xf.qn)=0.41
.nodeset v(xf.xz)={vdd} v(xf.nmid)=0.62 v(xf.pmid)={vdd-0.49} v(xf.zpz)={vdd-0.55} v(xf.zpv)={vdd-0.55} v(xf.znb)=0.56 v(xf.zt1)=0.22 v(xf.zt2)=0.22
.nodeset v(xf.xddt.ea)=0.5 v(xf.xddt.fb)=0.5 v(xf.xddt.s17)={vdd-0.15} v(xf.xddt.s18)={vdd-0.15} v(xf.xddt.s19)={vdd-0.15} v(xf.xddt.s37)={vdd-0.15} v(xf.xddt.vb)=0.1 v(xf.xddt.oa)={vdd-0.57}
.nodeset v(xf.xddt.stc)={vdd-0.16} v(xf.xddt.rtc_1_n1)={vdd-0.12} v(xf.xddt.rtc_1_n2)={vdd-0.08} v(xf.xddt.rtc_1_n3)={vdd-0.04} v(xf.xddt.tg)=0.41
.nodeset v(xf.xref.pc)={vdd-0.67} v(xf.xref.rb1)={vdd-0.68} v(xf.xref.ra)=0.5 v(xf.xref.rs)=0 v(xf.xref.ns)=0.46 v(xf.xref.pbb)={vdd-0.67} v(xf.xref.nbi)=0.58
.nodeset v(xf.nb)=0.58 v(xf.pb)={vdd-0.67} v(xf.nbb)=0.58 v(xf.pt)={vdd-0.57} v(xf.nt)=0.82 v(xf.vbn)=1.13 v(xf.vbp)={vdd-0.88} v(xf.vcn)=0.96 v(xf.vcp)={vdd-1.14}

* Go straight to gmin stepping. A plain Newton solve from these values can throw the trim copy's
* resistor string hundreds of volts out, where the kit resistor's body turns negative and its model
* overflows ("out of range for ^"), an error that voids the run even after the op converges.
.option noopiter
.control
* sweep from 1 kHz, the low-frequency point (index 0)
ac dec 50 1k 1g

* X resistance
let rx12_ohm = mag(v(x1_r) - v(x2_r))[0]
echo "rx12_ohm = $&rx12_ohm"

* follower response against its 1 kHz value
let gain_db = db((v(x1_f) - v(x2_f)) / v(vy12))
let rise_db = gain_db - gain_db[0]

* A missing crossing leaves f3db_hz undefined, so the next line stops the run with an error.
meas ac f3db_hz when rise_db = -3 fall = 1
let f3db_mhz = f3db_hz / 1e6
echo "f3db_mhz = $&f3db_mhz"
* rise_db starts at 0, so a response that never rises gives 0
let peak_db = vecmax(rise_db)
echo "peak_db = $&peak_db"

* input-referred noise at 100 kHz, VX12 out, VY12 in
noise v(x1_f, x2_f) Vy12 lin 1 100k 100k
setplot noise1
let vn_100k_nv = 1e9 * inoise_spectrum
echo "vn_100k_nv = $&vn_100k_nv"

* move the AC drive from VY12 to the follower's supply
* One instance gives both the gain and the supply rejection, so a mismatch sample's psrr is taken
* against its own gain rather than another instance's.
alter @vy12[acmag] = 0
alter @vdd_f[acmag] = 1
ac lin 1 1k 1k

* supply to VX12 at 1 kHz, against the follower's gain at 1 kHz
let psrr_db = ac1.gain_db[0] - db(v(x1_f) - v(x2_f))
echo "psrr_db = $&psrr_db"

* supply to the X common mode at 1 kHz, positive when rejected
let psrr_xcm_db = -db((v(x1_f) + v(x2_f)) / 2)
echo "psrr_xcm_db = $&psrr_xcm_db"
.endc
.end
