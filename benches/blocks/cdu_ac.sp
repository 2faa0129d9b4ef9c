* cdu ac bench (tt): Iz/Ip and Iz/In (z held at 0.8 V), DC gain, gain and phase at 5 MHz, peaking, input impedance, z resistance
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
in vcm n dc 0 ac 0
rn n vcm 1meg
cn n 0 0.3p
vzs zz z 0
vz z 0 dc 0.8 ac 0
.control
set num_threads=1
op
ac dec 50 1k 1g
let gdb = db(i(vzs))
let ph = 180/pi*cph(i(vzs))
let zin = mag(v(p))
meas ac gain_p_dc_db find gdb at=1k
meas ac gain_p_5m_db find gdb at=5meg
meas ac phase_p_5m_deg find ph at=5meg
meas ac gmax_p max gdb
meas ac zin_p_dc_ohm find zin at=1k
meas ac zin_p_max_ohm max zin from=1k to=20meg
let peak_p_db = gmax_p - gain_p_dc_db
print peak_p_db
alter ip acmag=0
alter in acmag=1
ac dec 50 1k 1g
let gdb = db(i(vzs))
let ph = 180/pi*cph(-i(vzs))
let zin = mag(v(n))
meas ac gain_n_dc_db find gdb at=1k
meas ac gain_n_5m_db find gdb at=5meg
meas ac phase_n_5m_deg find ph at=5meg
meas ac gmax_n max gdb
meas ac zin_n_dc_ohm find zin at=1k
meas ac zin_n_max_ohm max zin from=1k to=20meg
let peak_n_db = gmax_n - gain_n_dc_db
print peak_n_db
alter in acmag=0
alter vz acmag=1
ac lin 3 1k 10meg
let rz_mohm = -1e-6/real(i(vzs)[0])
let cz_ff = -1e15*imag(i(vzs)[2])/(2*pi*10e6)
print rz_mohm cz_ff
.endc
.end
