# cdta.tcl: draws the CDTA of pawl-ladder (cdu + four x ports) in Magic, SKY130.
#
#   magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole layout/cdta.tcl
#
# writes build/layout/cdta.gds (its Magic cells in build/layout/cdta/), the quad's two pocket
# rows alone as build/layout/xQ1.gds and xQ2.gds, and build/layout/cdta.fingers (each finger's
# diffusion, the taps and the wells, for tools/merge_fingers.py). What the drawn cells share
# (the finger, the row, the column, the trunks, the ports) is in layout/common.tcl.
# Sizes: edit the device table below only; every row is measured after it is drawn.
#
# Plan. Each device is drawn as fingers of the kit's generator (one finger a cell),
# placed at the measured finger pitch so that neighbours share a diffusion contact;
# a row cell holds one or more such finger groups inside a tap ring. Inside a row:
# gates are contacted on top and joined by metal1 along runs of one gate net; every
# diffusion contact drops a metal1 stripe to a metal2 bar of its net below the row;
# the gate runs rise to metal2 bars above the row. Every bar leaves the row to the
# left. The top cell stacks the rows in one column and joins the bars of each net
# with a metal3 trunk in the channel left of the column (metal4 for the MIMs).
# The quads' lvt devices have their bodies on their own source nodes a and b: each
# node sits in isolated p-wells (deep n-well), two half pockets per node, placed
# a b over b a in two rows that share one deep n-well (docs/layout.md gives the reason).

source [file join [file dirname [info script]] common.tcl]
startcell cdta

# ---------------------------------------------------------------- device table
# name   kind  W(total) L   nf    drain gate source  (kind: n nfet_01v8, nl nfet_01v8_lvt,
# p pfet_01v8). W, L and nf are the schematics' (xschem/cdu.sch, quad.sch, xmirror.sch);
# a finger is W/nf wide. Quad and xmirror nets are local to one x port.
set DEVICES {
  MRT   p   40    1     8   vg   vrd   vdd
  MRD   p   40    1     8   vrd  vrd   vdd
  MBT   p   4     1     1   vbt  vbpf  vdd
  MTp   p   56    1     14  dp   vbpf  vdd
  MTn   p   56    1     14  dn   vbpf  vdd
  MBTC  p   4     0.5   1   vcn  vbpcf vbt
  MBP   p   3     2     1   vcp  vcp   vdd
  MPD   p   112   0.7   8   pd   pg    vdd
  MPDC  p   160   0.5   16  pg   vcp   pd
  MPO   p   112   0.7   8   po   pg    vdd
  MPOC  p   160   0.5   16  z    vcp   po
  MR1   nl  4.8   0.35  1   vg   vg    vcm
  MBD   nl  2.9   0.5   1   vcn  vcn   vcnm
  MBD2  nl  0.5   2     1   vcnm vcn   vss
  M1p   nl  78.4  0.35  14  dp   vg    p
  M1n   nl  78.4  0.35  14  dn   vg    n
  MLp   nl  40    0.35  8   vdd  dp    gp
  MLn   nl  65    0.35  13  vdd  dn    gn
  MC2p  nl  40    0.5   4   p    vcn   sp
  MCOp  nl  40    0.5   4   pg   vcn   qp
  MC2n  nl  40    0.5   4   n    vcn   sn
  MCOn  nl  40    0.5   4   z    vcn   qn
  M2p   nl  28    2.8   4   sp   gp    vss
  MOp   nl  28    2.8   4   qp   gp    vss
  M2n   nl  20    2     4   sn   gn    vss
  MOn   nl  20    2     4   qn   gn    vss
  MRC   n   2     0.5   1   vrs  vbncf vcm
  MRS   n   2     1     1   vrs  vbnf  vss
  MRN   n   2     1     1   vrn  vbnf  vss
  MRDC  n   2     0.5   1   vrd  vbncf vrn
  MBS   n   2     1     1   vcp  vbnf  vss
  MKp   n   3     1     1   gp   vcm   vss
  MKn   n   3     1     1   gn   vcm   vss
  MCDp  n   17    5     1   qn   dp    qn
  MCDn  n   6     5     1   vss  dn    vss
  M1    nl  5.2   2     2   da   z     a
  M3    nl  47.32 2     18  db   vzq   a
  M2    nl  5.2   2     2   db   vzq   b
  M4    nl  47.32 2     18  da   z     b
  MTA   n   40    4     10  a    vbq   vss
  MTB   n   40    4     10  b    vbq   vss
  MP1   p   44    2     22  da   vbp   vdd
  MP2   p   44    2     22  x    vbp   vdd
  MP3   p   2     2     1   vc   vbp   vdd
  MN1C  n   32    0.5   8   da   vc    g1
  MN2C  n   32    0.5   8   x    vc    g2
  MN1   n   6     2     4   g1   da    vss
  MN2   n   6     2     4   g2   da    vss
  MNB   n   0.6   5.7   1   vc   vc    vss
}
# MIMs: name W L top bottom (top plate first, as the kit's LVS reads it)
set MIMS {
  CFp 22.4   22.4   dp gp
  CFn 36     69.45  dn gn
}
# and each x port's (local nets)
set XMIMS {
  CC  12     12     z  g2
}

devices $DEVICES

# ---------------------------------------------------------------- the rows
set NTAIL [expr {[lindex $D(MTA) 3] / 2}]
set XROWS {
  xP  p  { {concat [abba MP1 $D(MP1,nf) MP2 $D(MP2,nf)] MP3} } {vdd}
  xN1 n  { {concat {{dummy vss}} [abba MTA $NTAIL MTB $NTAIL] {{dummy vss}}} } {vss}
  xQ1 nl { {concat [idle M1] [seq M1 [half M1 0]] [seq M3 [half M3 0]] {{dummy *}}}
            {concat [idle M2] [seq M2 [half M2 0]] [seq M4 [half M4 0]] {{dummy *}}} } {a b}
  xQ2 nl { {mirrored xQ1 1} {mirrored xQ1 0} } {b a}
  xN2 n  { {concat {{dummy vss}} [abba MTB $NTAIL MTA $NTAIL] {{dummy vss}}}
           {abba MN1C $D(MN1C,nf) MN2C $D(MN2C,nf)} {seq MNB 1} {abba MN1 $D(MN1,nf) MN2 $D(MN2,nf)} } {vss}
}
set CROWS {
  cP1  p  { {concat [abba MTp $D(MTp,nf) MTn $D(MTn,nf)] MBT} {seq MBTC 1} {abba MRD $D(MRD,nf) MRT $D(MRT,nf)} } {vdd}
  cP2  p  { {abba MPD $D(MPD,nf) MPO $D(MPO,nf)} {abba MPDC $D(MPDC,nf) MPOC $D(MPOC,nf)} {seq MBP 1} } {vdd}
  cNL1 nl { {abba M1p $D(M1p,nf) M1n $D(M1n,nf)} {seq MR1 1} {seq MLp $D(MLp,nf)} {seq MLn $D(MLn,nf)} {seq MBD 1} {seq MBD2 1} } {vss}
  cNL2 nl { {concat [seq MC2p $D(MC2p,nf)] [seq MCOp $D(MCOp,nf)] [seq MC2n $D(MC2n,nf)] [seq MCOn $D(MCOn,nf)]}
            {abba M2p $D(M2p,nf) MOp $D(MOp,nf)} {abba M2n $D(M2n,nf) MOn $D(MOn,nf)} } {vss}
  cN   n  { {concat MRS MBS} {seq MRC 1} {seq MRN 1} {seq MRDC 1} {concat MKp MKn} {seq MCDp 1} {seq MCDn 1} } {vss}
}


rows [concat $XROWS $CROWS] {xQ1 xQ2}

# ---------------------------------------------------------------- the MIMs
mims [concat $MIMS $XMIMS]

# ---------------------------------------------------------------- the top cell
# x port k: its four rows; local net -> cdta net
set XPORTS {
  1 x1  vbq  vbp  vzq
  2 x2  vbq  vbp  vzq
  3 xo1 vbqo vbpo vzqo
  4 xo2 vbqo vbpo vzqo
}
# the nets as Magic's extraction names them after the match (the schematic's names)
proc ename {map n} {
  if {$map ne ""} {return [xmap {*}$map $n]}
  if {$n in {p n z vcm vbpf vbpcf vbnf vbncf vdd vss}} {return $n}
  return xcdu_$n
}
proc barnet {map n} {
  if {$map ne ""} {return [xmap {*}$map $n]}
  return $n
}
proc xmap {k x vbq vbp vzq n} {
  switch -- $n {
    db - x {return $x}
    vbq {return $vbq}
    vbp {return $vbp}
    vzq {return $vzq}
    z - vdd - vss {return $n}
    a - b {return xq${k}_$n}
    g1 - g2 - vc {return xm${k}_$n}
    da {return da$k}
    default {return ${n}_$k}
  }
}
load cdta -silent
set rowlist {}
foreach {k x vbq vbp vzq} $XPORTS {
  foreach r {xP xN1 xQ1 xQ2 xN2} {lappend rowlist [list $r [list $k $x $vbq $vbp $vzq]]}
}
foreach r {cP1 cNL1 cP2 cNL2 cN} {lappend rowlist [list $r {}]}
# the quad's second pocket row sits on the first, one deep n-well for the quad
set OVERLAP {xQ2}
stack cdta $rowlist
# where each x port's MIM goes: right of its pocket rows, from the first one's foot; the cdu's
# MIMs right of its rows
set cdux 0.0
set cduy0 ""
foreach p $PLACED {
  lassign $p r map ox oy y bb
  if {$r eq "xQ1"} {set XQAT([lindex $map 0]) [list [expr {$ox + [lindex $bb 2]}] $y]}
  if {[string match c* $r]} {
    if {$cduy0 eq ""} {set cduy0 $y}
    set w [expr {[lindex $bb 2] + $ox}]
    if {$w > $cdux} {set cdux $w}
  }
}

# the cdu's MIMs right of its rows, one above the other
set mx [expr {$cdux + 3.0}]
set my [expr {$cduy0 + 1.0}]
foreach {name w l top bot} $MIMS {
  set my [expr {[placemim $name $top $bot $mx $my] + 3.0}]
}
# each x port's MIM right of its pocket rows, which are the narrowest of its rows
foreach {name w l top bot} $XMIMS {
  foreach {k x vbq vbp vzq} $XPORTS {
    lassign $XQAT($k) qx qy
    placemim $name [xmap $k $x $vbq $vbp $vzq $top] [xmap $k $x $vbq $vbp $vzq $bot] [expr {$qx + 3.0}] [expr {$qy + 1.0}]
  }
}

# ---------------------------------------------------------------- trunks in the channel
set PORTS {p n z x1 x2 xo1 xo2 vbq vbp vbqo vbpo vzq vzqo vcm vbpf vbpcf vbnf vbncf vdd vss}
# Three groups of tracks from the column leftwards: the signal and local nets, then vss alone
# (a grounded shield along the whole channel), then the coded bias lines of the x ports. A bias
# line beside z modulates every tail with z, and so every gm: HD2 (docs/failures.md).
set BIAS {vbq vbqo vbp vbpo}
trunks $PORTS [list * vss $BIAS]
finish cdta $PORTS
# the quad's pockets alone, for their own DRC runs (docs/layout.md)
foreach r {xQ1 xQ2} {load $r; gds write [file join $OUT $r.gds]}

# centroids of the matched devices, about the middle of their row (um)
set Q {xQ1 xQ2}
set mid [expr {([centroid $Q M1] + [centroid $Q M2] + [centroid $Q M3] + [centroid $Q M4]) / 4.0}]
puts -nonewline "centroids xQ1+xQ2, x:"
foreach d {M1 M2 M3 M4} {puts -nonewline [format " %s %+.2f" $d [expr {[centroid $Q $d] - $mid}]]}
puts ""
# and across the two rows: each device's fingers weighted by the height of their row
set ymid [expr {([ycentroid $Q M1] + [ycentroid $Q M2] + [ycentroid $Q M3] + [ycentroid $Q M4]) / 4.0}]
puts -nonewline "centroids xQ1+xQ2, y:"
foreach d {M1 M2 M3 M4} {puts -nonewline [format " %s %+.2f" $d [expr {[ycentroid $Q $d] - $ymid}]]}
puts ""
foreach r {xN1 xN2} {
  puts [format "centroids %s: MTA %.2f MTB %.2f" $r [centroid $r MTA] [centroid $r MTB]]
}
quit -noprompt
