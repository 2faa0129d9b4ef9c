* ac: small-signal response of pawl-ladder: load current over the source's current
.include ../spice/pawl_ladder.spice
.include dut.spice
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iiref iref 0 20u
* nominal code 10000
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
* the mixer's current, into iin
isig vcm iin dc 0 ac 1
.control
set num_threads=1
op
let vin_dc_mv = 1000*(v(iin)-v(vcm))
echo "vin_dc_mv = $&vin_dc_mv"
ac dec 50 1k 100meg
let mag_db = db(i(vsense))
let phase_deg = 180/pi*cph(i(vsense))
set wr_singlescale
set wr_vecnames
wrdata ac.txt mag_db phase_deg
.endc
.end
