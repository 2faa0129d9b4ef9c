* xport_ac: one x port (quad + xmirror) biased by pbias and qref as in the filter: Ix/Vz at 5 MHz
* (phase is the port's excess phase; x held at vcm by a 0 V source), tt 27 C, 1.8 V, code 16.
* Other corners: change the .lib corner, vsup and .temp.
.param vsup=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlists/pbias.spice
.include ../../build/netlists/qref.spice
.include ../../build/netlists/quad.spice
.include ../../build/netlists/xmirror.spice
.temp 27
Vdd vdd 0 {vsup}
Vcm vcm 0 {vsup/2}
Iref iref 0 20u
Vc4 code4 0 {vsup}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Xb iref code4 code3 code2 code1 code0 vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf vdd 0 vcm vcmi pbias
Xr vzq vbp vdd 0 vzqo qref
* z at vzq for DC, 1 V ac
Vz z vzq dc 0 ac 1
Xq z vzq da x vbq vdd 0 quad
Xm da x vbp vdd 0 z xmirror
Vx x vcm 0
.control
set num_threads=1
ac dec 50 100k 100meg
let ixm = mag(i(vx))*1e6
let ixp = 180/pi*cph(i(vx))
meas ac gm_us find ixm at=1e6
meas ac phase_5m_deg find ixp at=5e6
meas ac phase_20m_deg find ixp at=20e6
.endc
.end
