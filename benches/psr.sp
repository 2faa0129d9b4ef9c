* psr: supply rejection of pawl-ladder: the load current per volt of ripple on vdd.
* The filter is driven and loaded as in every bench (dut.spice): 20 kOhm || 0.5 pF at iin
* with the source's current at 0, 1 kOhm || 0.5 pF at iout. Static code 16 (code4 high).
* vdd carries the only ac source. vcm is the bench's mid-rail reference (vdd/2 at the corner),
* a quiet reference kept free of the supply's ripple, as iref is: only vdd moves.
.include ../spice/pawl_ladder.spice
.include dut.spice
vdd vdd 0 {vdd} ac 1
vvcm vcm 0 {vcm}
iiref iref 0 20u
* code 10000, from a DC source: the code lines hold still while vdd ripples
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* the mixer's current source: open, its current 0
isig vcm iin dc 0
.control
set num_threads=1
op
ac dec 50 1k 100meg
* load current per volt of vdd, in uA/V
let psr_uav = 1e6*mag(i(vsense))
meas ac psr_10k_uav find psr_uav at=10k
meas ac psr_1m_uav find psr_uav at=1meg
echo "psr_10k_uav = $&psr_10k_uav"
echo "psr_1m_uav = $&psr_1m_uav"
set wr_singlescale
set wr_vecnames
wrdata psr.txt psr_uav
.endc
.end
