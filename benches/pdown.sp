* pdown: code 0 turns the filter off. The supply, vcm and iref ramp up over 1 us with every code
* pin at vss; the supply current is the mean over 16-20 us (a transient, not an operating
* point: a latch-free power-down must reach its state from the ramp). Also the current that
* the filter draws from vcm and the iref pin's voltage while off. Then the operating point at the
* same levels (the sources' dc values): the steady state, which a node charged only by leakage
* (a floating gate) reaches long after 20 us; a power-down must hold every node at both.
.include ../spice/pawl_ladder.spice
.include dut.spice
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vvcm vcm 0 dc {vcm} pwl(0 0 1u {vcm})
iiref iref 0 dc 20u pwl(0 0 1u 20u)
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
isig vcm iin dc 0
.save i(vdd) i(vvcm) v(iref)
.control
set num_threads=1
tran 10n 20u 0 10n
let idd = -i(vdd)
let ivcm = -i(vvcm)
meas tran idd_avg avg idd from=16u to=20u
meas tran ivcm_avg avg ivcm from=16u to=20u
meas tran viref avg v(iref) from=16u to=20u
let idd_off_ua = idd_avg*1e6
let ivcm_off_ua = ivcm_avg*1e6
let iref_pin_off_mv = viref*1e3
echo "idd_off_ua = $&idd_off_ua"
echo "ivcm_off_ua = $&ivcm_off_ua"
echo "iref_pin_off_mv = $&iref_pin_off_mv"
op
let idd_off_dc_ua = -i(vdd)*1e6
echo "idd_off_dc_ua = $&idd_off_dc_ua"
.endc
.end
