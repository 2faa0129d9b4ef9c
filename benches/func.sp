* func: the whole filter from a supply ramp: a 1 MHz tone at 0 dB with a 20 MHz blocker present
.include ../spice/pawl_ladder.spice
.include dut.spice
* vdd, vcm, iref and the code rise together from 0 over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vvcm vcm 0 pwl(0 0 1u {vcm})
iiref iref 0 pwl(0 0 1u 20u)
vc4 code4 0 pwl(0 0 1u {vdd})
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* wanted 10 uA peak at 1 MHz and a 20 uA peak blocker at 20 MHz, both on from t = 0
isig vcm iin dc 0 sin(0 10u 1meg)
iblk vcm iin dc 0 sin(0 20u 20meg)
.options reltol=1e-4
.save i(vsense)
.control
set num_threads=1
tran 0.5n 13u 4.9u 0.5n
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata func.txt iload
.endc
.end
