* quad: one x port (quad + xmirror), biased by pbias and qref as in the filter.
* Ix (out of x, x held at vcm) against Vz swept from 0 V to vdd: gm at rest, linear range,
* monotonic rail to rail (design review F3); then gm at -40 C and at 85 C, same process and
* supply, each around that temperature's own vzq (F1: the bias slope).
* The x port's schematic: the drawn cdta holds the quads and xmirrors, and only the cdta is a
* listed cell, so the bench reads the leaf netlists itself.
.include ../build/netlists/quad.spice
.include ../build/netlists/xmirror.spice
xpb iref code4 code3 code2 code1 code0 vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf vdd 0 vcm vcmi pbias
xqr vzq vbp vdd 0 vzqo qref
xq z vzq da x vbq vdd 0 quad
xm da x vbp vdd 0 z xmirror
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iiref iref 0 20u
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
vz z 0 {vcm}
vx x vcm 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdd)
dc vz 0 $&vtop 0.002
let ix = i(vx)
let vq = v(vzq)
wrdata quad_dc.txt ix vq
option temp=-40
op
let lo = v(vzq) - 0.02
let hi = v(vzq) + 0.02
dc vz $&lo $&hi 0.001
let ix = i(vx)
let vq = v(vzq)
wrdata quad_cold.txt ix vq
option temp=85
op
let lo = v(vzq) - 0.02
let hi = v(vzq) + 0.02
dc vz $&lo $&hi 0.001
let ix = i(vx)
let vq = v(vzq)
wrdata quad_hot.txt ix vq
.endc
.end
