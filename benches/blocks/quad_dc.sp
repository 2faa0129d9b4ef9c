* quad_dc: one x port (quad + xmirror) with qref, Ix(Vz) swept rail to rail at tt 27 C, 1.8 V
* prints gm at rest, the linear range (gm within 5 %), rest Ix, port current and monotonicity
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlists/quad.spice
.include ../../build/netlists/xmirror.spice
.include ../../build/netlists/qref.spice
.temp 27
.param vdd=1.8 vcm={vdd/2} iu=5u
Vddp vddp 0 {vdd}
Vddb vdd 0 {vdd}
Vss vss 0 0
* bench stand-in for pbias: unit diodes (5 uA each; vbq unit W=4 L=4 with a simple cascode-bias diode, vbp unit W=2 L=2 plain)
Iq vdd vbq {iu}
XU1 u1 vbq vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU1C vbq vbnc u1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iqc vdd vbnc {iu}
XBC vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Ip vbp vss {iu}
XU2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR vzq vbp vdd vss vzqo qref
* z = vzq + vd; x held at vcm by a 0 V source (Ix = current out of x)
Vd z vzq dc 0
XQ z vzq da x vbq vddp vss quad
XM da x vbp vddp vss z xmirror
Vx x xs dc 0
Vxs xs 0 {vcm}
.control
set num_threads=1
op
let vzq_v = v(vzq)
let ix_rest_ua = i(vx)*1e6
let idd_port_ua = -i(vddp)*1e6
print vzq_v ix_rest_ua idd_port_ua
dc vd -0.9 0.8 0.002
let ix = i(vx)
let g = deriv(ix)
meas dc gm_rest find g when v(vd)=0
let gm_us = gm_rest*1e6
print gm_us
let rel = g/gm_rest
meas dc lin_lo when rel=0.95 cross=1
meas dc lin_hi when rel=0.95 cross=last
let lin_lo_v = lin_lo
let lin_hi_v = lin_hi
print lin_lo_v lin_hi_v
* monotonic over z from 0 V to vdd: the smallest slope (clipped window)
let zz = v(z)
let gin = g
let k = 0
let gmin = 1
while k < length(zz)
  if zz[k] >= 0
    if zz[k] <= 1.8
      if g[k] < gmin
        let gmin = g[k]
      end
    end
  end
  let k = k + 1
end
let gmin_rel = gmin/gm_rest
print gmin_rel
if gmin_rel > -1e-4
  echo "monotonic = 1"
else
  echo "monotonic = 0"
end
.endc
.end
