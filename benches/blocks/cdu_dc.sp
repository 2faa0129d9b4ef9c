* cdu dc bench (tt): p/n rest against vcm, supply and vcm current, z offset current, headroom margins (VDS - VDS(sat)) over +-60 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/netlists/cdu.spice
.param vdd=1.8 vcm={vdd/2}
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
* bias stand-ins (pbias is not part of this bench): 5 uA into each unit diode, cascode-gate diodes that
* put a unit's VDS near 0.22 V
ibp vbpf 0 5u
xbp vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibpc vbpcf 0 5u
xbpc vbpcf vbpcf vdd vdd sky130_fd_pr__pfet_01v8 W=0.8 L=1 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
ibn vdd vbnf 5u
xbn vbnf vbnf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibnc vdd vbncf 5u
xbnc vbncf vbncf 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=1.4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
vdc vdd vddc 0
xd p n zz vcm vbpf vbpcf vbnf vbncf vddc 0 cdu
ip vcm p 0
rp p vcm 20k
cp p vcm 0.5p
in vcm n 0
rn n vcm 1meg
cn n 0 0.3p
vzs zz z 0
vz z 0 0.8
.control
set num_threads=1
op
let p_rest_mv = 1000*(v(p)-v(vcm))
let n_rest_mv = 1000*(v(n)-v(vcm))
let ivdd_ua = 1e6*i(vdc)
let ivcm_ua = -1e6*i(vcm)
let iz0_ua = 1e6*i(vzs)
print p_rest_mv n_rest_mv ivdd_ua ivcm_ua iz0_ua
dc ip -60u 60u 60u
let m1p = v(xd.dp)-v(p)-@m.xd.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mtp = vdd-v(xd.dp)-@m.xd.xmtp.msky130_fd_pr__pfet_01v8[vdsat]
let mcop = v(xd.pg)-v(xd.qp)-@m.xd.xmcop.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m1p_min = vecmin(m1p)
let mtp_min = vecmin(mtp)
let mcop_min = vecmin(mcop)
print m1p_min mtp_min mcop_min
dc in -60u 60u 60u
let m1n = v(xd.dn)-v(n)-@m.xd.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mtn = vdd-v(xd.dn)-@m.xd.xmtn.msky130_fd_pr__pfet_01v8[vdsat]
let mon = v(xd.qn)-@m.xd.xmon.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m1n_min = vecmin(m1n)
let mtn_min = vecmin(mtn)
let mon_min = vecmin(mon)
print m1n_min mtn_min mon_min
.endc
.end
