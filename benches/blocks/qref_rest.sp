* qref_rest: does qref's replica copy the quad? (signoff/qref.toml, drawn qref alone)
* The project's pbias (iref 20 uA, nominal code 10000) sets vbq and vbp, as in the filter;
* qref (the extracted cell) makes vzq from vbp. One x port (quad + xmirror, as in the cdta)
* hangs on the same lines with z held at vzq (Vd, 0 V) and x held at vcm: that is the quad
* at rest, M1 and M3 at one gate voltage, so M1 carries its share of the tail, 5.2/52.52,
* the density at which qref's MR runs (41.6 um at 8 vbp units).
* qref's replica: vzq = VGS(MR) + V(a), with V(a) set by MB. The quad at rest: V(a) of its
* tail node = vzq - VGS(M1). The replica copies the quad when the two a nodes agree:
*   a_err_mv = (V(a) of the quad at rest - V(a) of qref's replica) x 1000
*            = VGS(MR) - VGS(M1 at rest).
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iiref iref 0 20u
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
xpb iref code4 code3 code2 code1 code0 vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf vdd 0 vcm vcmi pbias
xqr vzq vbp vdd 0 vzqo qref
* the x port at rest: z at vzq, x at vcm through a 0 V sense
vd z vzq dc 0
xq z vzq da x vbq vdd 0 quad
xm da x vbp vdd 0 z xmirror
vx x vcm 0
.save v(vzq) v(vzqo) v(xq.a) v(xqr.a) v(xq.b) i(vx)
.control
set num_threads=1
op
let vzq_v = v(vzq)
let va_quad_mv = v(xq.a) * 1000
let va_qref_mv = v(xqr.a) * 1000
let a_err_mv = (v(xq.a) - v(xqr.a)) * 1000
let ix_rest_ua = i(vx) * 1e6
print vzq_v va_quad_mv va_qref_mv a_err_mv ix_rest_ua
.endc
.end
