* FDCCII trim: VX12 of the follower at VY12 = 0 for the calibration search
* python3 -m noalay.fdccii.calibrate sources this deck once in an ngspice session and, for each
* trial code, alters Vtrim4..Vtrim0, runs an op and prints VX12, X's common mode and the supply current.

.param vdd = 1.5

* follower: Y1 = Y2 = VCM, 10 kOhm across X, Z1 and Z2 held at VCM
* The supply and TRIM4 carry a flat pwl, which no op uses, so that the node-set run at a cold point
* can ramp both from 0.
Vdd_f vdd_f 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
Xf vdd_f 0 cm_f cm_f x1_f x2_f z1_f z2_f vcm_f trim4_f trim3_f trim2_f trim1_f trim0_f fdccii
Ecm_f cm_f 0 vcm_f 0 1
Rx_f x1_f x2_f 10k
Vz1_f cm_f z1_f 0
Vz2_f cm_f z2_f 0

* trim code: a pin at {vdd} is a 1; mid-scale, code 16
Vtrim4 trim4_f 0 dc {vdd} pwl(0 {vdd} 1u {vdd})
Vtrim3 trim3_f 0 0
Vtrim2 trim2_f 0 0
Vtrim1 trim1_f 0 0
Vtrim0 trim0_f 0 0

* starting values for the conveyor's operating point, as in dc.sp
* The calibration appends benches/trim_nodeset.spice, a value for every node of the cell at tt 1.5 V 27 C,
* or at a cold point the node set taken from the nominal part's power-up there.
.nodeset v(xf.e)=0.6 v(xf.f)=0.6 v(xf.et)={vdd-0.50} v(xf.ft)={vdd-0.50} v(xf.xs)=0.77 v(xf.xo)={vdd-0.60} v(xf.qd)={vdd-0.58} v(xf.qt)=0.08 v(xf.qn)=0.41
.nodeset v(xf.xz)={vdd} v(xf.nmid)=0.62 v(xf.pmid)={vdd-0.49} v(xf.zpz)={vdd-0.55} v(xf.zpv)={vdd-0.55} v(xf.znb)=0.56 v(xf.zt1)=0.22 v(xf.zt2)=0.22
.nodeset v(xf.xddt.ea)=0.5 v(xf.xddt.fb)=0.5 v(xf.xddt.s17)={vdd-0.15} v(xf.xddt.s18)={vdd-0.15} v(xf.xddt.s19)={vdd-0.15} v(xf.xddt.s37)={vdd-0.15} v(xf.xddt.vb)=0.1 v(xf.xddt.oa)={vdd-0.57}
.nodeset v(xf.xref.pc)={vdd-0.67} v(xf.xref.rb1)={vdd-0.68} v(xf.xref.ra)=0.5 v(xf.xref.rs)=0 v(xf.xref.ns)=0.46 v(xf.xref.pbb)={vdd-0.67} v(xf.xref.nbi)=0.58
.nodeset v(xf.nb)=0.58 v(xf.pb)={vdd-0.67} v(xf.nbb)=0.58 v(xf.pt)={vdd-0.57} v(xf.nt)=0.82 v(xf.vbn)=1.13 v(xf.vbp)={vdd-0.88} v(xf.vcn)=0.96 v(xf.vcp)={vdd-1.14}

* The 1 TOhm shunt on every node is dc.sp's, which its .op needs at ss, 1.4 V, -20 C. It is kept
* so that this bench solves the follower under the same options as dc.sp.
.option rshunt=1e12

* KLU halves the time of each op against Sparse 1.3 on this netlist; VX12 agrees to 1e-11 V.
.option klu
.end
