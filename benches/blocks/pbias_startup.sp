* pbias: start-up from a 0 V supply ramp; vdd, vcm, iref and the code rise together (tr = 100n or 100u).
* tt 1.8 V 27 C, 100 us ramp (set tr=100n and tran 5n 20u for the fast ramp). Settling: last crossing of the 1% band edges (hi edge may not be crossed when there is no overshoot).
.param vsup=1.8 c4=1 c3=0 c2=0 c1=0 c0=0 tr=100u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlists/pbias.spice
.temp 27
Vdd vdd 0 PWL(0 0 {tr} {vsup})
Vddm vddm 0 PWL(0 0 {tr} {vsup})
Vss vss 0 0
Vcm vcm 0 PWL(0 0 {tr} {vsup/2})
Iref iref 0 PWL(0 0 {tr} 20u)
Vc4 code4 0 PWL(0 0 {tr} {c4*vsup})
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
tran 20n 120u uic
let iq=i(vaq)*1e6
let ip=i(vap)*1e6
let inf=i(vaf)*1e6
let ipf=i(vag)*1e6
meas tran iq_end find iq at=120u
meas tran ip_end find ip at=120u
meas tran inf_end find inf at=120u
meas tran ipf_end find ipf at=120u
* settling: the last crossing of either edge of a +-1% band, counted from the end of the ramp
let iq_lo=0.99*iq_end
let iq_hi=1.01*iq_end
let ip_lo=0.99*ip_end
let ip_hi=1.01*ip_end
meas tran t_iq_lo when iq=iq_lo cross=last
meas tran t_iq_hi when iq=iq_hi cross=last
meas tran t_ip_lo when ip=ip_lo cross=last
meas tran t_ip_hi when ip=ip_hi cross=last
print iq_end ip_end inf_end ipf_end
print (t_iq_lo-100u)*1e6 (t_ip_lo-100u)*1e6
.endc
.end
