# pbias.tcl: draws pbias of pawl-ladder (the PTAT core, the coded legs and the bias lines) in
# Magic, SKY130.
#
#   magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole layout/pbias.tcl
#
# writes build/layout/pbias.gds (its Magic cells in build/layout/pbias/) and
# build/layout/pbias.fingers (each finger's diffusion and the taps, for tools/merge_fingers.py).
# Sizes: edit the device table below; a new device also goes into one row's groups.
#
# Plan. Two matching arrays, each a stack of rows in which the upper half is the lower half
# mirrored (row k from the top is row k from the bottom drawn right to left), so every device
# of the array has its centroid at the middle of the array in x and y:
# - the PMOS mirror on pa (W = 1, L = 4 fingers): the core copies MP1, MP2, MP3, MP4 and the
#   binary-weighted coded legs MPD0 to MPD4, each device spread over the rows and, in each
#   row, interleaved pair by pair with the others; an idle finger on vdd at each row's end;
# - the PTAT core's NMOS (W = 11.5, L = 2 fingers): MN1 and MN2 (1 : 8) and MNV, interleaved
#   the same way, an idle finger on vss at each end.
# The cascodes follow in rows of their own, each device's fingers in a run; the small bias
# devices and the MOS capacitors fill the rows above. Rows, wires and ports as the cdta's
# (layout/common.tcl).

source [file join [file dirname [info script]] common.tcl]
startcell pbias

# ---------------------------------------------------------------- device table
# name   kind  W(total) L   nf    drain gate source  (kind: n nfet_01v8, p pfet_01v8). W, L and nf
# are the schematic's (xschem/pbias.sch); a finger is W/nf wide. Bodies are the rows' tap rings:
# vss and vdd, but vx for MCG and dr for MLF, each in an n-well of its own.
set DEVICES {
  MP1      p   64     4     64   nc1   pa    vdd
  MP2      p   64     4     64   nc2p  pa    vdd
  MP3      p   112    4     112  nc3p  pa    vdd
  MP4      p   16     4     16   np4   pa    vdd
  MPD0     p   2      4     2    nd0   pa    vdd
  MPD1     p   4      4     4    nd1   pa    vdd
  MPD2     p   8      4     8    nd2   pa    vdd
  MPD3     p   16     4     16   nd3   pa    vdd
  MPD4     p   32     4     32   nd4   pa    vdd
  MPC1     p   64     0.5   64   pa    vcp   nc1
  MPC2     p   64     0.5   64   nb    vcp   nc2p
  MPC3     p   112    0.5   112  ng    vcp   nc3p
  MP4C     p   16     0.5   16   vbnc  vcp   np4
  MPDC0    p   2      0.5   2    ne0   vcp   nd0
  MPDC1    p   4      0.5   4    ne1   vcp   nd1
  MPDC2    p   8      0.5   8    ne2   vcp   nd2
  MPDC3    p   16     0.5   16   ne3   vcp   nd3
  MPDC4    p   32     0.5   32   ne4   vcp   nd4
  MBC1     p   1      2     1    nv1   vcp   vdd
  MBC2     p   4      0.5   4    vcp   vcp   nv1
  MSW0     p   2      0.5   1    vbq   cb0   ne0
  MSW1     p   2      0.5   1    vbq   cb1   ne1
  MSW2     p   2      0.5   1    vbq   cb2   ne2
  MSW3     p   2      0.5   1    vbq   cb3   ne3
  MSW4     p   4      0.5   2    vbq   cb4   ne4
  MIP0     p   1      0.15  1    cb0   code0 vdd
  MIP1     p   1      0.15  1    cb1   code1 vdd
  MIP2     p   1      0.15  1    cb2   code2 vdd
  MIP3     p   1      0.15  1    cb3   code3 vdd
  MIP4     p   1      0.15  1    cb4   code4 vdd
  MS1      p   0.42   20    1    nx    vss   nx1
  MS1B     p   0.42   20    1    nx1   vss   nx2
  MPP      p   16     2     8    vx    vbp   vdd
  MB1P     p   4      2     2    np3   vbpc  vdd
  MB1PF    p   2      2     1    nf5   vbpcf vdd
  MB2P     p   8      0.5   2    vbpc  vbpc  np3
  MPFC     p   4      0.5   1    vbpf  vbpcf nf3
  MB2PF    p   4      0.5   1    vbpcf vbpcf nf5
  MRI      p   64     1     16   ird   ird   vdd
  MR2      p   16     1     4    vbnf  ird   vdd
  MPF2     p   16     1     4    vbncf ird   vdd
  MAS      p   2      2     1    na    ird   vdd
  MPF      p   4      1     1    nf3   vbpf  vdd
  MC_vbp   p   40     10    4    vdd   vbp   vdd
  MC_vbpc  p   10     10    1    vdd   vbpc  vdd
  MC_vbpf  p   10     10    1    vdd   vbpf  vdd
  MC_vbpcf p   10     10    1    vdd   vbpcf vdd
  MN1      n   368    2     32   nb    nb    vss
  MN2      n   2944   2     256  nc2   nb    ns
  MNV      n   23     2     2    vcp   nb    vss
  MN2C     n   588.8  0.5   64   pa    ng    nc2
  MR       n   73.6   5.81  16   ns    ng    vss
  MD1      n   105.24 8     16   ng    ng    vss
  MS2      n   16     1     4    nx    nb    vss
  MS3      n   1      2     1    pa    nx    vss
  MS4      n   1      1     1    vcp   nx    vss
  MIN0     n   0.5    0.15  1    cb0   code0 vss
  MIN1     n   0.5    0.15  1    cb1   code1 vss
  MIN2     n   0.5    0.15  1    cb2   code2 vss
  MIN3     n   0.5    0.15  1    cb3   code3 vss
  MIN4     n   0.5    0.15  1    cb4   code4 vss
  MQ       n   8      4     2    nq1   vbq   vss
  MQ2      n   32     4     8    nq2   vbq   vss
  MQ3      n   8      4     2    nq3   vbq   vss
  MQR      n   32     4     8    na    vbq   vss
  MQC      n   16     0.5   8    vbq   vbnc  nq1
  MQ2C     n   64     0.5   32   vx    vbnc  nq2
  MQ3C     n   4      0.5   2    vbpc  vbnc  nq3
  MB2N     n   2      0.5   1    vbnc  vbnc  nn4
  MFC      n   2      0.5   1    vbnf  vbncf nf1
  MF2C     n   2      0.5   1    vbpf  vbncf nf2
  MF3C     n   2      0.5   1    vbpcf vbncf nf4
  MB2NF    n   2      0.5   1    vbncf vbncf nf7
  MA       n   4      0.5   1    vdd   na    vbq
  MF       n   2      1     1    nf1   vbnf  vss
  MF2      n   2      1     1    nf2   vbnf  vss
  MF3      n   2      1     1    nf4   vbnf  vss
  MB1N     n   0.5    2     1    nn4   vbnc  vss
  MB1NF    n   0.5    2     1    nf7   vbncf vss
  MC_vbq   n   40     10    4    vss   vbq   vss
  MC_vbnc  n   10     10    1    vss   vbnc  vss
  MC_vbnf  n   10     10    1    vss   vbnf  vss
  MC_vbncf n   10     10    1    vss   vbncf vss
  MCG      p   4      2     1    vbp   vss   vx
  MQ0      n   2.5    4     1    vbp   vbq   vss
  MKI      n   1      1     1    nk    vx    vss
  MKU      p   0.42   10    1    nk    pd    vdd
  MKD      n   1      0.5   1    vbp   nk    vss
  MTN      n   8      0.15  2    ird   en    iref
  MTP      p   8      0.15  2    ird   pd    iref
  MSE      p   0.42   1     1    nx2   pd    vdd
  MG0      p   1      0.15  1    g1    code0 vdd
  MG1      p   1      0.15  1    g2    code1 g1
  MG2      p   1      0.15  1    g3    code2 g2
  MG3      p   1      0.15  1    g4    code3 g3
  MG4      p   1      0.15  1    pd    code4 g4
  MH0      n   0.42   0.15  1    pd    code0 vss
  MH1      n   0.42   0.15  1    pd    code1 vss
  MH2      n   0.42   0.15  1    pd    code2 vss
  MH3      n   0.42   0.15  1    pd    code3 vss
  MH4      n   0.42   0.15  1    pd    code4 vss
  MEP      p   1      0.15  1    en    pd    vdd
  MEN      n   0.42   0.15  1    en    pd    vss
  MZPA     p   1      0.15  1    pa    en    vdd
  MZNB     n   1      0.15  1    nb    pd    vss
  MZNG     n   1      0.15  1    ng    pd    vss
  MZNX     n   1      0.15  1    nx    pd    vss
  MZQ      n   1      0.15  1    vbq   pd    vss
  MZNC     n   1      0.15  1    vbnc  pd    vss
  MZP      p   1      0.15  1    vbp   en    vdd
  MZX      p   1      0.15  1    vx    en    vdd
  MZPC     p   1      0.15  1    vbpc  en    vdd
  MZIR     p   1      0.15  1    ird   en    vdd
  MZI      n   4      0.15  1    iref  pd    vss
  MVN      nl  40     0.15  8    vcmi  en    vcm
  MVP      p   40     0.15  8    vcmi  pd    vcm
  MVZ      n   1      0.15  1    vcmi  pd    vss
  MZNF     n   1      0.15  1    vbnf  pd    vss
  MZNCF    n   1      0.15  1    vbncf pd    vss
  MZPF     p   1      0.15  1    vbpf  en    vdd
  MZPCF    p   1      0.15  1    vbpcf en    vdd
  MZNA     n   1      0.15  1    na    pd    vss
  MPR      p   16     2     8    dr    vbp   vdd
  MXD      n   2.25   2     1    dr    dr    vss
  MLF      p   16     0.5   4    nq2   vbp   dr
}
devices $DEVICES

# ---------------------------------------------------------------- matching arrays
# devices interleaved pair by pair: spec {DEV COUNT ...}; the pairs of each device are spread
# evenly along the run (each pair at its own share of the run, ties in the order given), so
# that with an idle finger on the common source NET at each end every contact is shared
# (NET D D NET NET D D NET ...). An odd finger goes to an end (the first to the left, the next
# to the right), between an idle finger on its drain and one on NET: the diffusion breaks
# there, the same way when the row is drawn mirrored.
proc mix {spec net} {
  global D
  set pairs {}
  set singles {}
  set total 0
  foreach {d n} $spec {incr total [expr {$n / 2}]}
  set k 0
  foreach {d n} $spec {
    set p [expr {$n / 2}]
    for {set i 0} {$i < $p} {incr i} {lappend pairs [list [expr {($i + 0.5) * $total / double($p)}] $k $d]}
    if {$n % 2} {lappend singles $d}
    incr k
  }
  set out {}
  foreach t [lsort -real -index 0 [lsort -integer -index 1 $pairs]] {lappend out [lindex $t 2] [lindex $t 2]}
  set i 0
  foreach s $singles {
    set dn [lindex $D($s) 4]
    if {$i % 2 == 0} {
      set out [concat [list $s [list dummy $dn] [list dummy $net]] $out]
    } else {
      set out [concat $out [list [list dummy $net] [list dummy $dn] $s]]
    }
    incr i
  }
  return $out
}
# the lower half of a mirrored array: half of each device's fingers over nrows rows, in pairs,
# as evenly as the counts allow (the rows least filled first; an odd finger to the least filled
# row); returns one mix spec for each row, bottom up
proc spread {devs nrows} {
  global D
  set load [lrepeat $nrows 0]
  set rows [lrepeat $nrows {}]
  foreach d $devs {
    set nf $D($d,nf)
    if {$nf % 2} {error "$d: an odd nf cannot be split over a mirrored array"}
    set h [expr {$nf / 2}]
    set cnt [lrepeat $nrows 0]
    for {set i 0} {$i < $h / 2} {incr i} {
      set r [lindex [lsort -integer -indices $load] 0]
      lset cnt $r [expr {[lindex $cnt $r] + 2}]
      lset load $r [expr {[lindex $load $r] + 2}]
    }
    if {$h % 2} {
      set r [lindex [lsort -integer -indices $load] 0]
      lset cnt $r [expr {[lindex $cnt $r] + 1}]
      lset load $r [expr {[lindex $load $r] + 1}]
    }
    for {set r 0} {$r < $nrows} {incr r} {
      set c [lindex $cnt $r]
      if {$c > 0} {lset rows $r [concat [lindex $rows $r] [list $d $c]]}
    }
  }
  return $rows
}
# a mirrored array: rows NAME0 .. NAME(n-1) from spread, an idle finger on NET at each end,
# then the same rows mirrored in the opposite order; returns row spec words and the stack order
proc marray {name kind devs nrows net} {
  set spec {}
  set order {}
  set r 0
  foreach m [spread $devs $nrows] {
    lappend spec $name$r $kind [list "concat {{dummy $net}} \[mix [list $m] $net\] {{dummy $net}}"] [list $net]
    lappend order $name$r
    incr r
  }
  for {set r [expr {$nrows - 1}]} {$r >= 0} {incr r -1} {
    lappend spec ${name}m$r $kind [list "mirrored $name$r 0"] [list $net]
    lappend order ${name}m$r
  }
  return [list $spec $order]
}
# the mirror on pa: 4 rows and their mirrors
lassign [marray pM p {MP1 MP2 MP3 MP4 MPD0 MPD1 MPD2 MPD3 MPD4} 4 vdd] PMSPEC PMORDER
# the PTAT core's NMOS: 2 rows and their mirrors
lassign [marray nK n {MN1 MN2 MNV} 2 vss] NKSPEC NKORDER

# ---------------------------------------------------------------- the other rows
# name kind groups ringnets. Fingers of L = 0.15 (the logic of the code and of the power-down)
# stand in groups of their own: side by side, their gate pads come closer than poly may.
set ROWSPEC {
  nC   n  { {seq MN2C $D(MN2C,nf)} {seq MR $D(MR,nf)} } {vss}
  nS   n  { {seq MD1 $D(MD1,nf)} {seq MS2 $D(MS2,nf)} {seq MS3 1} {seq MS4 1} {seq MXD 1} {seq MKI 1} {seq MKD 1} } {vss}
  nQ   n  { {concat {{dummy vss}} [mix {MQ 2 MQ2 8 MQ3 2 MQR 8} vss] {{dummy vss}}} {seq MQ0 1}
            {concat [seq MQC $D(MQC,nf)] [seq MQ2C $D(MQ2C,nf)] MQ3C MQ3C MB2N MFC MF2C MF3C MB2NF}
            {seq MA 1} {concat MF MF2 MF3} {concat MB1N MB1NF} } {vss}
  pX   p  { {seq MCG 1} } {vx}
  nZ   n  { {seq MZNB 1} {seq MZNG 1} {seq MZNX 1} {seq MZQ 1} {seq MZNC 1} {seq MZNF 1} {seq MZNCF 1} {seq MZNA 1}
            {seq MH0 1} {seq MH1 1} {seq MH2 1} {seq MH3 1} {seq MH4 1} {seq MEN 1} {seq MZI 1} {seq MTN 1} {seq MTN 1} {seq MVN 1} {seq MVN 1} {seq MVN 1} {seq MVN 1} {seq MVN 1} {seq MVN 1} {seq MVN 1} {seq MVN 1} {seq MVZ 1}
            {seq MIN0 1} {seq MIN1 1} {seq MIN2 1} {seq MIN3 1} {seq MIN4 1} } {vss}
  pD   p  { {seq MLF $D(MLF,nf)} } {dr}
  nCap n  { {concat [seq MC_vbq $D(MC_vbq,nf)] MC_vbnc MC_vbnf MC_vbncf} } {vss}
}
set ROWSPEC2 {
  pC1  p  { {seq MPC1 $D(MPC1,nf)} {seq MPC2 $D(MPC2,nf)} } {vdd}
  pC2  p  { {seq MPC3 $D(MPC3,nf)} {seq MP4C $D(MP4C,nf)} } {vdd}
  pC3  p  { {concat [seq MPDC0 $D(MPDC0,nf)] [seq MPDC1 $D(MPDC1,nf)] [seq MPDC2 $D(MPDC2,nf)] [seq MPDC3 $D(MPDC3,nf)] [seq MPDC4 $D(MPDC4,nf)]}
            {seq MBC2 $D(MBC2,nf)} {seq MBC1 1}
            {concat MSW0 MSW1 MSW2 MSW3 [seq MSW4 $D(MSW4,nf)]} } {vdd}
  pS1  p  { {concat {{dummy vdd}} [mix {MRI 16 MR2 4 MPF2 4 MPF 1} vdd] {{dummy vdd}}}
            {concat {{dummy vdd}} [mix {MPP 8 MPR 8 MB1P 2 MB1PF 1 MAS 1} vdd] {{dummy vdd}}} } {vdd}
  pS2  p  { {concat MB2P MB2P MPFC MB2PF} {concat MS1 MS1B} {seq MSE 1} {seq MKU 1} {seq MTP 1} {seq MTP 1} } {vdd}
  pS3  p  { {seq MZPA 1} {seq MZP 1} {seq MZX 1} {seq MZPC 1} {seq MZIR 1} {seq MZPF 1} {seq MZPCF 1} {seq MEP 1}
            {seq MG0 1} {seq MG1 1} {seq MG2 1} {seq MG3 1} {seq MG4 1}
            {seq MIP0 1} {seq MIP1 1} {seq MIP2 1} {seq MIP3 1} {seq MIP4 1} {seq MVP 1} {seq MVP 1} {seq MVP 1} {seq MVP 1} {seq MVP 1} {seq MVP 1} {seq MVP 1} {seq MVP 1} } {vdd}
  pCap p  { {concat [seq MC_vbp $D(MC_vbp,nf)] MC_vbpc MC_vbpf MC_vbpcf} } {vdd}
}
rows [concat $NKSPEC $ROWSPEC $PMSPEC $ROWSPEC2]

# ---------------------------------------------------------------- the column, bottom up
# the PMOS rows on wells of their own (pX on vx, pD on dr) between NMOS rows
load pbias -silent
set ORDER [concat $NKORDER {nC nS nQ pX nZ pD nCap} $PMORDER {pC1 pC2 pC3 pS1 pS2 pS3 pCap}]
stack pbias [lmap r $ORDER {list $r {}}]

# ---------------------------------------------------------------- trunks and ports
# ports in the order of the schematic's subcircuit; the local nets next to the column, then
# vss alone, then the bias lines that leave the cell
set PORTS {iref code4 code3 code2 code1 code0 vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf vdd vss vcm vcmi}
trunks $PORTS [list * vss {vbq vbp vbpc vbnc vbnf vbpf vbncf vbpcf}]
finish pbias $PORTS

# centroids of the matched devices (um), each finger at its place in x and at its row's height
# in y, against the first device's (the core copy MP1, the core's MN1): the rows are mirrored
# in x, so a residue in x comes from rows of unlike width (an odd finger's breaks), one in y from
# rows of unlike height (a net more or less among the bars)
foreach {arr devs} [list $PMORDER {MP1 MP2 MP3 MP4 MPD0 MPD1 MPD2 MPD3 MPD4} $NKORDER {MN1 MN2 MNV}] {
  set ref [lindex $devs 0]
  set xr [centroid $arr $ref]
  set yr [ycentroid $arr $ref]
  puts -nonewline "centroids [lindex $arr 0]..[lindex $arr end] against $ref:"
  foreach d [lrange $devs 1 end] {
    set rs [lmap r $arr {expr {[info exists FX($r,$d)] ? $r : [continue]}}]
    puts -nonewline [format " %s %+.2f,%+.2f" $d [expr {[centroid $rs $d] - $xr}] [expr {[ycentroid $rs $d] - $yr}]]
  }
  puts ""
}
quit -noprompt
