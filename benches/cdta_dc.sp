* cdta_dc: the CDTA alone as a lossy integrator, at DC (signoff/cdta.toml, drawn cell).
* p is driven as iin is (a current source in parallel with 20 kOhm || 0.5 pF to vcm);
* x1 feeds n, so Iz = Ip - gm (Vz - Vzq) settles where x1 returns Ip; z carries a 4 pF
* MIM to vss; x2 lands on vcm, where the next CDTA's p rests, through a 0 V sense.
* The output pair is off as in CDTA1-3 (vbqo at vss, vbpo, xo1 and xo2 at vdd).
* Bias: the project's pbias (iref 20 uA, nominal code 10000) and qref, as in the filter.
* Figure: gain_dc_db = 20 log10 |I(x2) / I(p)| at 1 kHz, the cell's DC current gain,
* which the filter's DC gain repeats once per CDTA (budget: systematic <= 0.15 dB).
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
*     p n z x1 x2 xo1 xo2 vbq vbp vbqo vbpo vbpc vbnc vzq vcm vbpf vbpcf vbnf vbncf vdd vss
xdut p n z n x2 vdd vdd vbq vbp 0 vdd vzq vzq vcm vbpf vbpcf vbnf vbncf vdd 0 cdta
* integrating capacitor: 40 um x 50 um MIM, 4 pF, top plate on z
xcz z 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=50
* source at p, as at the filter's input; vip carries I(p)
isrc vcm pin dc 0 ac 1
rsrc pin vcm 20k
csrc pin vcm 0.5p
vip pin p 0
* x2 into vcm; vx2 carries I(x2) out of the port
vx2 x2 vcm 0
.save i(vip) i(vx2) v(z) v(vzq) v(p) v(vcm)
.control
set num_threads=1
op
let vz_mv = (v(z) - v(vzq)) * 1000
let vp_mv = (v(p) - v(vcm)) * 1000
print vz_mv vp_mv
ac lin 1 1k 1k
let gain_dc_db = db(i(vx2) / i(vip))
print gain_dc_db
.endc
.end
