* startup: the whole filter, every bias included, from a supply ramp of 100 ns and of 100 us
* (vcm, iref and the code rising with vdd). The vdd current is written for both runs.
.include ../spice/pawl_ladder.spice
.include dut.spice
.param tramp=100n
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcm 0 pwl(0 0 {tramp} {vcm})
iiref iref 0 pwl(0 0 {tramp} 20u)
vc4 code4 0 pwl(0 0 {tramp} {vdd})
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
isig vcm iin dc 0
.save i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 40.1u 0 10n
let idd = -i(vdd)
wrdata startup_fast.txt idd
alterparam tramp=100u
reset
tran 10n 140u 0 20n
let idd = -i(vdd)
wrdata startup_slow.txt idd
.endc
.end
