* power: quiescent power from vdd, no signal, taken from a transient after power-up
.include ../spice/pawl_ladder.spice
.include dut.spice
* vdd, vcm, iref and the code rise together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vvcm vcm 0 pwl(0 0 1u {vcm})
iiref iref 0 pwl(0 0 1u 20u)
vc4 code4 0 pwl(0 0 1u {vdd})
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
isig vcm iin dc 0
.save i(vdd) v(vdd)
.control
set num_threads=1
tran 5n 10u 0 5n
let pvdd = -i(vdd)*v(vdd)
meas tran p_avg avg pvdd from=8u to=10u
let power_mw = p_avg*1000
echo "power_mw = $&power_mw"
.endc
.end
