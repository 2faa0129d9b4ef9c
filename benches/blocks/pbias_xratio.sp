* pbias in the whole filter: each x mirror's diode current against its quad's share into da
* (CDTA2's x1 port: xmirror MN1 over quad M1 + M4), by code, from an operating point at each code,
* with the x mirror's MP1 (VSD, vdsat) and the vbp line. Target: MN1 >= 1.3 x the share while
* MP1 is saturated. tt 1.8 V 27 C; other corners: the .lib corner, vsup and .temp.
.param vsup=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../build/netlists/pbias.spice
.include ../../build/netlists/qref.spice
.include ../../build/netlists/cdta.spice
.include ../../spice/pawl_ladder.spice
.include ../dut.spice
vdd vdd 0 {vsup}
vvcm vcm 0 {vsup/2}
iiref iref 0 20u
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
isig vcm iin dc 0
.control
set num_threads=1
* the supply for the code pins (as vsup above)
set vs = 1.8
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let b0 = ($k % 2) * $vs
  let b1 = (floor($k / 2) % 2) * $vs
  let b2 = (floor($k / 4) % 2) * $vs
  let b3 = (floor($k / 8) % 2) * $vs
  let b4 = (floor($k / 16) % 2) * $vs
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  op
  let mn1 = @m.xdut.xc2.xm1.xmn1.msky130_fd_pr__nfet_01v8[id]
  let share = @m.xdut.xc2.xq1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xc2.xq1.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
  let ratio = mn1 / share
  let mn1_ua = mn1 * 1e6
  let share_ua = share * 1e6
  let mp1_vsd = abs(@m.xdut.xc2.xm1.xmp1.msky130_fd_pr__pfet_01v8[vds])
  let mp1_vdsat = abs(@m.xdut.xc2.xm1.xmp1.msky130_fd_pr__pfet_01v8[vdsat])
  let vbp = v(xdut.vbp)
  echo "code $k ratio $&ratio mn1_ua $&mn1_ua share_ua $&share_ua mp1_vsd $&mp1_vsd mp1_vdsat $&mp1_vdsat vbp $&vbp"
end
.endc
.end
