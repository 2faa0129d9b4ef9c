* stab: the flipped-voltage-follower loops of one CDTA's current differencing unit.
* p is driven as iin is (20 kOhm || 0.5 pF to vcm); n is driven by two x ports as n1 is
* (x1 of the CDTA under test and x1 of a second CDTA). Both z nodes are held at vzq by
* the bench, so the x ports give their rest current and output impedance only; Iz is
* the current out of z. 1 uA steps into p (at 1 us) and into n (at 3 us), 1 ns edges.
* The output pair of both CDTAs is off as in CDTA1-3 of the filter: vbqo at vss, vbpo, xo1 and
* xo2 at vdd.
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
xa p n za n pa vdd vdd vbq vbp 0 vdd vzq vzq vcm vbpf vbpcf vbnf vbncf vdd 0 cdta
xb pb nb zb n pc vdd vdd vbq vbp 0 vdd vzq vzq vcm vbpf vbpcf vbnf vbncf vdd 0 cdta
* the second CDTA's own inputs see x ports of their own kind: held at vcm here
vpb pb vcm 0
vnb nb vcm 0
* x2 outputs of both land on inputs at vcm
vpa pa vcm 0
vpc pc vcm 0
* z held at vzq; vsz carries Iz of the CDTA under test
eza zah 0 vzq 0 1
vsz za zah 0
ezb zb 0 vzq 0 1
* source at p, as iin's
rsrc p vcm 20k
csrc p vcm 0.5p
isp vcm p dc 0 pwl(0 0 1u 0 1.001u 1u) ac 0
isn vcm n dc 0 pwl(0 0 3u 0 3.001u 1u) ac 0
.save i(vsz)
.control
set num_threads=1
tran 0.1n 5u 0 0.1n
let iz = i(vsz)
set wr_singlescale
set wr_vecnames
wrdata stab_tran.txt iz
alter isp ac = 1
ac dec 40 10k 1g
let gp_db = db(i(vsz))
wrdata stab_acp.txt gp_db
alter isp ac = 0
alter isn ac = 1
ac dec 40 10k 1g
let gn_db = db(i(vsz))
wrdata stab_acn.txt gn_db
.endc
.end
