* cdu step bench (tt): 1 uA steps into p (from 20k||0.5p) and into n (from 1M||0.3p, as two x ports); overshoot of Iz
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
xd p n zz vcm vbpf vbpcf vbnf vbncf vdd 0 cdu
ip vcm p pwl(0 0 100n 0 101n 1u)
rp p vcm 20k
cp p vcm 0.5p
in vcm n pwl(0 0 300n 0 301n 1u)
rn n vcm 1meg
cn n 0 0.3p
vzs zz z 0
vz z 0 dc 0.8
.control
set num_threads=1
op
tran 0.1n 500n
let iz = i(vzs)
meas tran i0 avg iz from=80n to=99n
meas tran ip1 avg iz from=260n to=299n
meas tran ipmax max iz from=100n to=200n
meas tran in1 avg iz from=460n to=499n
meas tran inmin min iz from=300n to=400n
let overshoot_p_pct = 100*(ipmax-ip1)/(ip1-i0)
let overshoot_n_pct = 100*(inmin-in1)/(in1-ip1)
print overshoot_p_pct overshoot_n_pct
.endc
.end
