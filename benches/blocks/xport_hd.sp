* xport_hd: HD2 and HD3 of one x port (quad + xmirror) at 30 and 60 uA peak output, 1 MHz,
* beside the same quad with both drain paths ideal (a bench reference, not the IP).
* Bias from pbias (code 16) and qref as in the filter. z is driven from a sine about vzq through
* 1 kOhm (its own gate load on it, as a z node sees); x feeds the p input of a cdu (the next
* stage's input), whose z is held at vzq. The reference quad hangs on the same z with its da and db
* held at the real port's rest voltages; its Ix is I(da) - I(db) formed in the bench.
* The mirror path alone: the xmirror with a current into da (ac 1) against the current out of x
* (gain error and phase at 1 and 2 MHz; its z port held at a fixed voltage, so the phase-lead MIM
* only loads g2).
* Corner: ss, -40 C, 1.62 V here; for others change the .lib corner, vsup and .temp.
* Run from benches/blocks with the kit's ngspice settings: cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
.param vsup=1.62
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/netlists/pbias.spice
.include ../../build/netlists/qref.spice
.include ../../build/netlists/quad.spice
.include ../../build/netlists/xmirror.spice
.include ../../build/netlists/cdu.spice
.temp -40
Vdd vdd 0 {vsup}
Vcm vcm 0 {vsup/2}
Iref iref 0 20u
Vc4 code4 0 {vsup}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Xb iref code4 code3 code2 code1 code0 vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf vdd 0 vcm vcmi pbias
Xr vzq vbp vdd 0 vzqo qref
* the drive: vzq plus the sine (amplitude set in .control), through 1 kOhm
Ez zs0 0 vzq 0 1
Vsig zs zs0 dc 0 sin(0 0.1 1meg) ac 1
Rz zs z 1k
* the port
Xq z vzq da x vbq vdd 0 quad
Xm da x vbp vdd 0 z xmirror
Vx x xc 0
* the next stage's input: a cdu's p input; its z held at vzq, its n input as a quiet node
Xcdu xc nn zc vcm vbpf vbpcf vbnf vbncf vdd 0 cdu
Ezc zc 0 vzq 0 1
Rn nn vcm 1meg
Cn nn 0 0.3p
* reference: the same quad, both paths ideal (drains held at the real port's rest voltages)
Xqi z vzq dai dbi vbq vdd 0 quad
Vdai dai 0 0.8
Vdbi dbi 0 0.8
* the mirror path alone
Xmm dam xm vbp vdd 0 zm xmirror
Vzm zm 0 0.9
Imm dam 0 dc 50u ac 1
Vxm xm vcm 0
.control
set num_threads=1
op
* hold the reference drains where the real ones rest; the mirror's input at the port's rest current
let dar = v(da)
let xr = v(x)
let ida = -i(vdai)
alter vdai dc = $&dar
alter vdbi dc = $&xr
alter imm dc = $&ida
op
let da_rest_v = v(da)
let x_rest_v = v(x)
let vzq_v = v(vzq)
let ida_rest_ua = -1e6*i(vdai)
print da_rest_v x_rest_v vzq_v ida_rest_ua
ac lin 11 1meg 2meg
let gm_us = mag(i(vx)/v(z))*1e6
let tm = i(vxm)
let mirror_err_1m_pct = 100*(mag(tm[0])-1)
let mirror_err_2m_pct = 100*(mag(tm[10])-1)
let mirror_ph_1m_deg = 180/pi*cph(tm)[0]
let mirror_ph_2m_deg = 180/pi*cph(tm)[10]
print mirror_err_1m_pct mirror_err_2m_pct mirror_ph_1m_deg mirror_ph_2m_deg
let gmr = gm_us[0]*1e-6
let zmag = mag(v(z)[0])
let gmz = gmr*zmag
set gmz = "$&gmz"
foreach tgt 30 60
  let amp = $tgt*1e-6/$gmz
  alter @vsig[sin] = [ 0 $&amp 1meg ]
  tran 1n 6u 2u
  linearize
  let n = length(time)-2
  let t = time[0,n]
  let w = 2*pi*1e6
  let ix = i(vx)[0,n]
  let ixi = -i(vdai)[0,n] + i(vdbi)[0,n]
  let vz = v(z)[0,n]
  let f1 = sqrt(mean(ix*cos(w*t))^2 + mean(ix*sin(w*t))^2)
  let f2 = sqrt(mean(ix*cos(2*w*t))^2 + mean(ix*sin(2*w*t))^2)
  let f3 = sqrt(mean(ix*cos(3*w*t))^2 + mean(ix*sin(3*w*t))^2)
  let g1 = sqrt(mean(ixi*cos(w*t))^2 + mean(ixi*sin(w*t))^2)
  let g2 = sqrt(mean(ixi*cos(2*w*t))^2 + mean(ixi*sin(2*w*t))^2)
  let g3 = sqrt(mean(ixi*cos(3*w*t))^2 + mean(ixi*sin(3*w*t))^2)
  let z1 = sqrt(mean(vz*cos(w*t))^2 + mean(vz*sin(w*t))^2)
  let z2 = sqrt(mean(vz*cos(2*w*t))^2 + mean(vz*sin(2*w*t))^2)
  let z3 = sqrt(mean(vz*cos(3*w*t))^2 + mean(vz*sin(3*w*t))^2)
  let ipk_ua = 2e6*f1
  let gm_us = ipk_ua/(2e3*z1)*1e3
  let hd2_pct = 100*f2/f1
  let hd3_pct = 100*f3/f1
  let ideal_ipk_ua = 2e6*g1
  let ideal_hd2_pct = 100*g2/g1
  let ideal_hd3_pct = 100*g3/g1
  let vz_pk_mv = 2e3*z1
  let vz_hd2_pct = 100*z2/z1
  let vz_hd3_pct = 100*z3/z1
  echo "target $tgt uA peak"
  print gm_us ipk_ua hd2_pct hd3_pct ideal_ipk_ua ideal_hd2_pct ideal_hd3_pct vz_pk_mv vz_hd2_pct vz_hd3_pct
end
.endc
.end
