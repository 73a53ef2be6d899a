* FDCCII supply ripple to the X common mode: 10 mV at 1 kHz on the follower's supply

* the ac bench's follower at VY12 = 0: 2 pF on each X, 10 kOhm across X, Z held at VCM, trim at mid-scale
Vdd_f vdd_f 0 sin({vdd} 10m 1k)
Xf vdd_f 0 cm_f cm_f x1_f x2_f z1_f z2_f vcm_f vdd_f 0 0 0 0 fdccii
Ecm_f cm_f 0 vcm_f 0 1
Rx_f x1_f x2_f 10k
Cx1_f x1_f 0 2p
Cx2_f x2_f 0 2p
Vz1_f cm_f z1_f 0
Vz2_f cm_f z2_f 0

* starting values, as in the ac bench
.nodeset v(xf.e)=0.6 v(xf.f)=0.6 v(xf.et)={vdd-0.50} v(xf.ft)={vdd-0.50} v(xf.xs)=0.77 v(xf.xo)={vdd-0.65}
.nodeset v(xf.xddt.ea)=0.6 v(xf.xddt.fb)=0.6 v(xf.xddt.s17)={vdd-0.15} v(xf.xddt.s18)={vdd-0.15} v(xf.xddt.s19)={vdd-0.15} v(xf.xddt.s37)={vdd-0.15} v(xf.xddt.vb)=0.1 v(xf.xddt.oa)={vdd-0.57}
.nodeset v(xf.xref.pc)={vdd-0.67} v(xf.xref.rb1)={vdd-0.68} v(xf.xref.ra)=0.5 v(xf.xref.rs)=0 v(xf.xref.ns)=0.46 v(xf.xref.pbb)={vdd-0.67} v(xf.xref.nbi)=0.58
.nodeset v(xf.nb)=0.58 v(xf.pb)={vdd-0.67} v(xf.nbb)=0.58 v(xf.pt)={vdd-0.57} v(xf.nt)=0.82 v(xf.vbn)=1.22 v(xf.vbp)={vdd-1.13} v(xf.vcn)=0.96 v(xf.vcp)={vdd-1.14}

* The ripple at X's common mode is near 100 uV, so the tolerances are tightened.
.options reltol=1e-5 vntol=1e-9

.control
* run three periods
tran 1u 3m 0 2u
linearize v(x1_f) v(x2_f)
let xcm = (v(x1_f) + v(x2_f)) / 2
let phase = 2 * pi * 1e3 * time

* take the 1 kHz component of the second and of the third period
let s2 = 2 * mean(xcm[1000,1999] * sin(phase[1000,1999]))
let c2 = 2 * mean(xcm[1000,1999] * cos(phase[1000,1999]))
let s3 = 2 * mean(xcm[2000,2999] * sin(phase[2000,2999]))
let c3 = 2 * mean(xcm[2000,2999] * cos(phase[2000,2999]))

* supply to the X common mode, positive when rejected
let ripple_xcm_2_db = -db(sqrt(s2 * s2 + c2 * c2) / 0.01)
let ripple_xcm_3_db = -db(sqrt(s3 * s3 + c3 * c3) / 0.01)
echo "ripple_xcm_2_db = $&ripple_xcm_2_db"
echo "ripple_xcm_3_db = $&ripple_xcm_3_db"
.endc
.end
