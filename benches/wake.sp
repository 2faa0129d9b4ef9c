* wake: the filter wakes from power-down while a 1 MHz tone runs. The supply, vcm and iref
* ramp up over 1 us with the code at 0 (off); at 10 us the code goes from 0 to 16 (code4 rises
* in 2 ns). A 10 uA peak tone at 1 MHz is on from t = 0. The post takes the tone's gain
* period by period after the step against its static value (the last 10 periods).
.include ../spice/pawl_ladder.spice
.include dut.spice
vdd vdd 0 pwl(0 0 1u {vdd})
vvcm vcm 0 pwl(0 0 1u {vcm})
iiref iref 0 pwl(0 0 1u 20u)
vc4 code4 0 pwl(0 0 10u 0 10.002u {vdd})
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
isig vcm iin dc 0 sin(0 10u 1meg)
.options reltol=1e-4
.save i(vsense)
.control
set num_threads=1
tran 5n 50u 0 5n
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata wake.txt iload
.endc
.end
