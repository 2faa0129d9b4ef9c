# qref.tcl: draws qref of pawl-ladder (the quads' rest voltage vzq and its lowpass copy vzqo)
# in Magic, SKY130.
#
#   magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc -dnull -noconsole layout/qref.tcl
#
# writes build/layout/qref.gds (its Magic cells in build/layout/qref/) and
# build/layout/qref.fingers (each finger's diffusion, the taps and the well, for
# tools/merge_fingers.py). Sizes: edit the device table below only.
#
# Plan. The replica MR copies the quads' small devices (lvt, L = 2, body on its source node a):
# it sits as they do in the cdta, in an isolated p-well of its own inside deep n-well, with an
# n-well frame tapped to vdd, a p-tap ring on a, and an idle finger at each end on its drain
# net vzq (so every finger of MR has a neighbour on each side, as the quads' fingers have).
# The tail replica MB is drawn in the tails' own finger (W = 4, L = 4) between idle fingers on
# vss, as the tails are. MP1 copies the x ports' vbp units (W = 2, L = 2 fingers) between idle
# fingers on vdd. The MOS capacitors MC1 and MC2 (vzq) and MC3 (vzqo) fill five rows below;
# the poly resistor RF sits right of the three small rows, in its own p-tap guard ring on vss,
# and reaches the channel on metal4 (the rows hold metal1 and metal2 only).
# Rows, wires and ports as the cdta's (layout/common.tcl).

source [file join [file dirname [info script]] common.tcl]
startcell qref

# ---------------------------------------------------------------- device table
# name   kind  W(total) L   nf    drain gate source  (kind: n nfet_01v8, nl nfet_01v8_lvt,
# p pfet_01v8). W, L and nf are the schematic's (xschem/qref.sch); a finger is W/nf wide.
set DEVICES {
  MP1   p   16    2     8   vzq  vbp   vdd
  MR    nl  41.6  2     8   vzq  vzq   a
  MB    n   8     4     2   a    vzq   vss
  MC1   n   200   20    8   vss  vzq   vss
  MC2   n   200   20    8   vss  vzq   vss
  MC3   n   56    20    4   vss  vzqo  vss
}
# the poly resistor: name W L ends (the kit's res_high_po_1p41; body on vss)
set RES {RF 1.41 9.8 vzqo vzq}
devices $DEVICES

# ---------------------------------------------------------------- the rows (bottom up)
# name kind groups ringnets; each MOS capacitor row holds half of one capacitor; the NMOS row
# qN parts the pocket's deep n-well from the PMOS row's n-well (4.5 um at least)
set ROWSPEC {
  qC1 n  { {seq MC1 [expr {$D(MC1,nf) / 2}]} } {vss}
  qC2 n  { {seq MC1 [expr {$D(MC1,nf) / 2}]} } {vss}
  qC3 n  { {seq MC2 [expr {$D(MC2,nf) / 2}]} } {vss}
  qC4 n  { {seq MC2 [expr {$D(MC2,nf) / 2}]} } {vss}
  qC5 n  { {seq MC3 $D(MC3,nf)} } {vss}
  qQ  nl { {concat [idle MR] [seq MR $D(MR,nf)] {{dummy *}}} } {a}
  qN  n  { {concat {{dummy vss}} [seq MB $D(MB,nf)] {{dummy vss}}} } {vss}
  qP  p  { {concat {{dummy vdd}} [seq MP1 $D(MP1,nf)] {{dummy vdd}}} } {vdd}
}
rows $ROWSPEC {qQ}

load qref -silent
stack qref [lmap {r k g n} $ROWSPEC {list $r {}}]

# ---------------------------------------------------------------- the resistor
# drawn upright by the kit's generator with its p-tap guard ring, right of the small rows (qQ,
# qN, qP); each end's metal1 contact and the ring's left side rise through via1 to via3 to a
# metal4 line that runs left to its trunk
lassign $RES rname rw rl rtop rbot
load r_$rname -silent
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list w $rw l $rl guard 1]]
save r_$rname
set rb [bbox]
# the ends' contacts: the metal1 pads at the top and bottom of the cell; the guard ring: the
# cell's outer locali (measured)
select top cell
select area m1
set rm [lmap v [select bbox] {i2um $v}]
select clear
select top cell
select area li
set rli [lmap v [select bbox] {i2um $v}]
select clear
load qref -silent
set sx 0.0
foreach p $PLACED {
  lassign $p r map ox oy y bb
  if {$r eq "qQ"} {set sy $y}
  if {$r in {qQ qN qP}} {set sx [expr {max($sx, $ox + [lindex $bb 2])}]}
}
set rx [expr {$sx + 3.0 - [lindex $rb 0]}]
set ry [expr {$sy + 1.0 - [lindex $rb 1]}]
box values 0 0 0 0
getcell r_$rname child 0 0 parent [um $rx] [um $ry]
# via1 to via3 on one spot, with metal3 enough for its least area (0.24 um2)
proc stackvia {x y} {
  via 1 $x $y; via 2 $x $y; via 3 $x $y
  rect m3 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.4}]
}
foreach {n yy} [list $rtop [expr {$ry + [lindex $rm 3] - 0.5}] $rbot [expr {$ry + [lindex $rm 1] + 0.5}]] {
  stackvia $rx $yy
  lappend M4LINES [list $n $yy $rx]
}
# the guard ring's left side (p-tap, 0.17 um wide on locali): a contact strip to metal1
set gx [expr {$rx + [lindex $rli 0] + 0.085}]
rect viali [expr {$gx - 0.085}] [expr {$ry - 1.0}] [expr {$gx + 0.085}] [expr {$ry + 1.0}]
rect m1 [expr {$gx - 0.145}] [expr {$ry - 1.06}] [expr {$gx + 0.145}] [expr {$ry + 1.06}]
stackvia $gx $ry
lappend M4LINES [list vss $ry $gx]
set coltop [expr {max($coltop, $ry + [lindex $rb 3] + 1.0)}]

# ---------------------------------------------------------------- trunks and ports
# ports in the order of the schematic's subcircuit; vbp (the x ports' PMOS bias) apart from
# vzq and vzqo behind vss
set PORTS {vzq vbp vdd vss vzqo}
trunks $PORTS [list * vss vbp]
finish qref $PORTS

quit -noprompt
