* thd: distortion of the load current for a 30 uA peak input at 1 MHz
.include ../spice/pawl_ladder.spice
.include dut.spice
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iiref iref 0 20u
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* 30 uA peak at 1 MHz into iin; 4 us to settle, then 8 whole periods
isig vcm iin dc 0 sin(0 30u 1meg)
.options reltol=1e-4
.save i(vsense)
.control
set num_threads=1
tran 1n 12u 3.9u 1n
let iload = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata thd.txt iload
.endc
.end
