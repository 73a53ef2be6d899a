* FDCCII dc: follower gain, current gain and supply current

* Every instance has its trim at mid-scale (code 16): TRIM4 at its own supply, TRIM3..0 at VSS.
* The sweeps are slow transient ramps and holds. Under the sign-off's ngspice settings a .dc sweep
* of this cell needed gmin stepping at every 25 mV step (about 150 s a run); a ramp of 50 mV/us
* runs in seconds. The follower's delay (about 10 ns) shifts every point of the ramp by the same
* 0.5 mV, which cancels in each step's difference.

* follower: Y1, Y2 = VCM +- VY12/2, 10 kOhm across X, Z1 and Z2 held at VCM
Vdd_f vdd_f 0 {vdd}
Xf vdd_f 0 y1_f y2_f x1_f x2_f z1_f z2_f vcm_f vdd_f 0 0 0 0 fdccii
Ecm_f cm_f 0 vcm_f 0 1
Vy12 vy12 0 dc 0 pwl(0 0 1u 0 1.6u -0.21 2u -0.21 10.4u 0.21)
Ey1_f y1_f cm_f vy12 0 0.5
Ey2_f cm_f y2_f vy12 0 0.5
Rx_f x1_f x2_f 10k
Vz1_f cm_f z1_f 0
Vz2_f cm_f z2_f 0

* current gain: Y at VCM, IX into X1 and out of X2, Z1 and Z2 held at VCM
Vdd_c vdd_c 0 {vdd}
Xc vdd_c 0 cm_c cm_c x1_c x2_c z1_c z2_c vcm_c vdd_c 0 0 0 0 fdccii
Ecm_c cm_c 0 vcm_c 0 1
Iix x2_c xm_c dc 0 pwl(0 0 1u 0 1.2u -100u 5u -100u 5.2u 100u 10u 100u)
Vix xm_c x1_c 0
Vz1_c cm_c z1_c 0
Vz2_c cm_c z2_c 0


* starting values for each conveyor's operating point
* Unguided, the .op wanders far outside the rails, where the degeneration resistors' model turns
* negative, and every later step of a sweep then needs gmin stepping. These values, the working
* state at tt 1.5 V 27 C, are set against VSS or, for nodes that hang from the supply, against {vdd}.
.nodeset v(xf.e)=0.6 v(xf.f)=0.6 v(xf.et)={vdd-0.50} v(xf.ft)={vdd-0.50} v(xf.xs)=0.77 v(xf.xo)={vdd-0.65}
.nodeset v(xf.xddt.ea)=0.6 v(xf.xddt.fb)=0.6 v(xf.xddt.s17)={vdd-0.15} v(xf.xddt.s18)={vdd-0.15} v(xf.xddt.s19)={vdd-0.15} v(xf.xddt.s37)={vdd-0.15} v(xf.xddt.vb)=0.1 v(xf.xddt.oa)={vdd-0.57}
.nodeset v(xf.xref.pc)={vdd-0.67} v(xf.xref.rb1)={vdd-0.68} v(xf.xref.ra)=0.5 v(xf.xref.rs)=0 v(xf.xref.ns)=0.46 v(xf.xref.pbb)={vdd-0.67} v(xf.xref.nbi)=0.58
.nodeset v(xf.nb)=0.58 v(xf.pb)={vdd-0.67} v(xf.nbb)=0.58 v(xf.pt)={vdd-0.57} v(xf.nt)=0.82 v(xf.vbn)=1.22 v(xf.vbp)={vdd-1.13} v(xf.vcn)=0.96 v(xf.vcp)={vdd-1.14}
.nodeset v(xc.e)=0.6 v(xc.f)=0.6 v(xc.et)={vdd-0.50} v(xc.ft)={vdd-0.50} v(xc.xs)=0.77 v(xc.xo)={vdd-0.65}
.nodeset v(xc.xddt.ea)=0.6 v(xc.xddt.fb)=0.6 v(xc.xddt.s17)={vdd-0.15} v(xc.xddt.s18)={vdd-0.15} v(xc.xddt.s19)={vdd-0.15} v(xc.xddt.s37)={vdd-0.15} v(xc.xddt.vb)=0.1 v(xc.xddt.oa)={vdd-0.57}
.nodeset v(xc.xref.pc)={vdd-0.67} v(xc.xref.rb1)={vdd-0.68} v(xc.xref.ra)=0.5 v(xc.xref.rs)=0 v(xc.xref.ns)=0.46 v(xc.xref.pbb)={vdd-0.67} v(xc.xref.nbi)=0.58
.nodeset v(xc.nb)=0.58 v(xc.pb)={vdd-0.67} v(xc.nbb)=0.58 v(xc.pt)={vdd-0.57} v(xc.nt)=0.82 v(xc.vbn)=1.22 v(xc.vbp)={vdd-1.13} v(xc.vcn)=0.96 v(xc.vcp)={vdd-1.14}

.control
* ramp VY12 from -210 to +210 mV over 2 to 10.4 us; VY12 = v at 6.2 us + v / 50 mV/us
tran 10n 10.4u 0 20n
let vx = v(x1_f) - v(x2_f)
meas tran idd_a find i(Vdd_f) at=0.9u
let idd_ua = -1e6 * idd_a
echo "idd_ua = $&idd_ua"
meas tran vx_0 find vx at=6.2u
meas tran vy_0 find v(vy12) at=6.2u

* gain of every step, each its own line
let k = 1
while k <= 8
  let t_up = 6.2e-6 + k * 0.5e-6
  let t_down = 6.2e-6 - k * 0.5e-6
  meas tran vx_up find vx at=$&t_up
  meas tran vy_up find v(vy12) at=$&t_up
  meas tran vx_down find vx at=$&t_down
  meas tran vy_down find v(vy12) at=$&t_down
  let gain = (vx_up - vx_0) / (vy_up - vy_0)
  echo "gain = $&gain"
  let gain = (vx_down - vx_0) / (vy_down - vy_0)
  echo "gain = $&gain"
  let k = k + 1
end

* IX = -100 uA held from 1.2 to 5 us, +100 uA from 5.2 to 10 us
* i(Vix) is the current into X1 (IX1) and -i(Vix) the current into X2 (IX2).
* i(Vz1_c) and i(Vz2_c) are the currents into Z1 and Z2, so IZ1/IX1 and IZ2/IX2 are 1 when ideal.
foreach t 4.9e-6 9.9e-6
  meas tran ix find i(Vix) at=$t
  meas tran iz1 find i(Vz1_c) at=$t
  meas tran iz2 find i(Vz2_c) at=$t
  let err = 100 * abs(iz1 / ix - 1)
  echo "iz_error_pct = $&err"
  let err = 100 * abs(-iz2 / ix - 1)
  echo "iz_error_pct = $&err"
end
.endc
.end
