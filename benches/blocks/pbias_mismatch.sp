* pbias: device mismatch of the unit currents, 30 seeded samples at tt_mm (kit mismatch only), 1.8 V 27 C, code 16.
.param vsup=1.8 c4=1 c3=0 c2=0 c1=0 c0=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../build/netlists/pbias.spice
.temp 27
Vdd vdd 0 {vsup}
Vddm vddm 0 {vsup}
Vss vss 0 0
Vcm vcm 0 {vsup/2}
Iref iref 0 20u
Vc4 code4 0 {c4*vsup}
Vc3 code3 0 {c3*vsup}
Vc2 code2 0 {c2*vsup}
Vc1 code1 0 {c1*vsup}
Vc0 code0 0 {c0*vsup}
Xb iref code4 code3 code2 code1 code0 vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf vdd vss vcm vcmi pbias
* gate loads of the blocks: 20 pF on vbq and vbp, 5 pF on the others
Cq vbq 0 45p
Cp vbp vdd 20p
Cnc vbnc 0 5p
Cpc vbpc vdd 5p
Cnf vbnf 0 5p
Cpf vbpf vdd 5p
Cncf vbncf 0 5p
Cpcf vbpcf vdd 5p
* unit copies (as the blocks draw them), on their own supply vddm
XUq1 uq1 vbq 0 0 sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUq2 uq2 vbnc uq1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vaq vcm uq2 0
XUp1 up1 vbp vddm vddm sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUp2 up2 vbpc up1 vddm sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vap up2 vcm 0
XUf1 uf1 vbnf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUf2 uf2 vbncf uf1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vaf vcm uf2 0
XUg1 ug1 vbpf vddm vddm sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUg2 ug2 vbpcf ug1 vddm sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vag ug2 vcm 0
.control
set num_threads=1
let k=1
while k <= 30
 setseed $&k
 mc_source
 op
 let iq=i(vaq)*1e6
 let ip=i(vap)*1e6
 let inf=i(vaf)*1e6
 let ipf=i(vag)*1e6
 echo "sample $&k i_vbq_unit_ua = $&iq i_vbp_unit_ua = $&ip i_vbnf_unit_ua = $&inf i_vbpf_unit_ua = $&ipf"
 let k=k+1
end
.endc
.end
