* pbias_step: the coded current's step at code 16 (signoff/pbias.toml, drawn pbias alone).
* Two pbias cells (the extracted cell), each with iref 20 uA: one at code 16 (10000), one at
* code 15 (01111), the carry through every bit, where a binary-weighted set of legs is
* least sure to rise. Each vbq line drives one unit copy (nfet_01v8 W=4 L=4, the tails' unit)
* with its drain held at vcm through a 0 V sense; the vbq lines carry only gates, as in the
* filter.
* Figures: i16_ua and i15_ua, the unit copies' currents; step_lsb = (I16 - I15) / (I16 / 16),
* the step in LSB of the code-16 current (ideal 1).
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
ir16 iref16 0 20u
ir15 iref15 0 20u
xp16 iref16 vdd 0 0 0 0 vbq16 vbp16 vbpc16 vbnc16 vbnf16 vbpf16 vbncf16 vbpcf16 vdd 0 vcm vcmi16 pbias
xp15 iref15 0 vdd vdd vdd vdd vbq15 vbp15 vbpc15 vbnc15 vbnf15 vbpf15 vbncf15 vbpcf15 vdd 0 vcm vcmi15 pbias
xu16 d16 vbq16 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu15 d15 vbq15 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vs16 vcm d16 0
vs15 vcm d15 0
.save i(vs16) i(vs15) v(vbq16) v(vbq15)
.control
set num_threads=1
op
let i16_ua = i(vs16) * 1e6
let i15_ua = i(vs15) * 1e6
let step_lsb = (i(vs16) - i(vs15)) / (i(vs16) / 16)
print i16_ua i15_ua step_lsb
.endc
.end
