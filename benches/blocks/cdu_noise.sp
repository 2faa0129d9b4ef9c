* cdu noise bench (tt): output current noise at z (z held at 0.8 V through a 0 V sense source and a 1 V/A CCVS); p from 20k||0.5p, n from 1M||0.3p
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
ip vcm p dc 0 ac 1
rp p vcm 20k
cp p vcm 0.5p
rn n vcm 1meg
cn n 0 0.3p
vzs zz z 0
vz z 0 dc 0.8
hz nz 0 vzs 1
rhz nz 0 1e12
.control
set num_threads=1
op
noise v(nz) ip dec 20 10k 100meg
setplot noise1
let onz = onoise_spectrum
let noise_100k_pa = 1e12*onz[20]
let noise_1m_pa = 1e12*onz[40]
let noise_10m_pa = 1e12*onz[60]
print noise_100k_pa noise_1m_pa noise_10m_pa
.endc
.end
