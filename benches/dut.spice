* pawl-ladder as every filter bench sees it: the filter, the mixer's source
* impedance at iin and the next stage's input as the load at iout.
* The benches give the sources (vdd, vcm, iref, code, the signal current).
xdut iin iout vcm iref code4 code3 code2 code1 code0 vdd 0 pawl_ladder
* mixer output: its current source (in the bench) in parallel with 20 kOhm || 0.5 pF to vcm
rsrc iin vcm 20k noisy=1
csrc iin vcm 0.5p
* next stage: 1 kOhm || 0.5 pF to vcm; vsense carries the load current (iout into the load)
vsense iout iol 0
rload iol vcm 1k
cload iol vcm 0.5p
* F5: the load current as a voltage (1 V per A), so that .noise reads the current and not
* the load resistor's own noise across it
hsense nsense 0 vsense 1
