# common.tcl: what the drawn cells of pawl-ladder share (layout/cdta.tcl, qref.tcl, pbias.tcl
# source it). It holds the finger from the kit's generator, the row of finger groups in its tap
# ring, the stacking of rows into one column with the junction table, the metal3 trunks of the
# channel and the ports. The cells hold their device tables, their own finger orders (matching
# arrays), their rows and whatever else they place and wire.
#
# A cell's script:  source common.tcl; startcell NAME; devices {...}; rows {...} POCKETS;
#                   load NAME; stack ROWLIST; ... ; trunks PORTS GROUPS; finish NAME PORTS
# writes build/layout/NAME.gds, build/layout/NAME.fingers (each finger's diffusion, the taps and
# the wells, for tools/merge_fingers.py) and its Magic cells in build/layout/NAME/.

set ROOT [file normalize [file join [file dirname [info script]] ..]]
set OUT  [file join $ROOT build layout]

# the cell's own folder for its Magic cells, emptied first
proc startcell {name} {
  set dir [file join $::OUT $name]
  file mkdir $dir
  cd $dir
  foreach f [glob -nocomplain *.mag *.gds] {file delete $f}
}

# device table: name kind W(total) L nf drain gate source (kind: n nfet_01v8, nl nfet_01v8_lvt,
# p pfet_01v8); a finger is W/nf wide
proc devices {table} {
  global D
  foreach {n k w l nf d g s} $table {
    set D($n) [list $k $w $l $nf $d $g $s]
    set D($n,nf) $nf
  }
}

# ---------------------------------------------------------------- pitches and spacings (um)
set BARW   0.40    ;# metal2 bar width (via1 0.26 and via2 0.28 inside with their surround)
set BARP   0.80    ;# metal2 bar pitch
set TRKW   0.40    ;# metal3 trunk width
set TRKP   0.70    ;# metal3 trunk pitch (0.3 um apart; the vias on a trunk are no wider)
set GGAP   1.00    ;# diffusion gap between finger groups in one row
set RGAP   0.60    ;# gap between stacked rows (ring to ring)
set PGAP   3.00    ;# gap between the half pockets of a quad (n-well between)

proc g5 {v} {return [expr {round($v / 0.005) * 0.005}]}
proc um {v} {return "[g5 $v]um"}
proc rect {layer x1 y1 x2 y2} {
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}
proc i2um {v} {return [expr {$v * 0.005}]}
# bounding box of the cell being edited, in um
proc bbox {} {
  select top cell
  set b [box values]
  select clear
  return [lmap v $b {i2um $v}]
}
# a via between metal a and metal a+1 at (x, y), with both metals around it
proc via {kind x y} {
  switch $kind {
    1 {rect m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
       rect m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
       rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]}
    2 {rect m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
       rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
       rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]}
    3 {rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
       rect m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
       rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]}
  }
}

# ---------------------------------------------------------------- one finger, from the kit's generator
# Returns the finger cell's name; the cell's origin is the centre of its diffusion.
proc finger {kind w l} {
  global FING
  set key "${kind}_[string map {. p} [g5 $w]]_[string map {. p} [g5 $l]]"
  if {[info exists FING($key)]} {return $key}
  set gen [dict get {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8} $kind]
  load f_$key -silent
  set p [dict merge [sky130::${gen}_defaults] [list w [g5 $w] l [g5 $l] nf 1 m 1 guard 0 topc 1 botc 0]]
  sky130::${gen}_draw $p
  # the row paints the well; without the generator's own n-well the cell's box is the device's
  select top cell
  erase nwell
  select clear
  save f_$key
  # measured: the diffusion spans the cell's width (neighbours overlap by one contact,
  # 0.17 and 0.06 of diffusion around it); the gate's metal1 pad is the cell's top metal1
  set b [bbox]
  set fw [expr {[lindex $b 2] - [lindex $b 0]}]
  select top cell
  select area m1
  set m [lmap v [select bbox] {i2um $v}]
  select clear
  set FING($key) [dict create pitch [g5 [expr {$fw - 0.29}]] half [expr {$fw / 2.0}] \
      cx [expr {$l / 2.0 + 0.145}] pady [expr {[lindex $m 3] - 0.115}] padx [expr {$l / 2.0 - 0.02}] \
      w $w l $l kind $kind]
  return $key
}

# ---------------------------------------------------------------- finger sequences
# A group is a list of fingers: a device name, or {dummy NET} (an idle finger with source,
# drain and gate on NET; at a group's end its gate is tied to its outer contact, inside a
# group to NET's bar; NET * takes the net of the contact before it). Helpers build matched
# orders.
proc seq {dev n} {return [lrepeat $n $dev]}
# devices sharing a source, interleaved pair by pair A B B A A B ...; a device's odd finger
# goes to an end of the group, the first device's to the left, the second's to the right
proc abba {a na b nb} {
  set out {}
  if {$na % 2} {lappend out $a}
  set pa [expr {$na / 2}]; set pb [expr {$nb / 2}]
  set order {}
  set k 0
  while {$pa > 0 || $pb > 0} {
    set first [expr {($k % 2) == 0 ? "a" : "b"}]
    foreach who [list $first [expr {$first eq "a" ? "b" : "a"}]] {
      if {$who eq "a" && $pa > 0} {lappend out $a $a; incr pa -1}
      if {$who eq "b" && $pb > 0} {lappend out $b $b; incr pb -1}
    }
    incr k
  }
  if {$nb % 2} {lappend out $b}
  return $out
}

# kind, finger width, L and nets of finger i of a group (a dummy takes the size of the
# group's first device)
proc fnets {grp i} {
  global D
  set f [lindex $grp $i]
  if {[lindex $f 0] eq "dummy"} {
    set cnet [lindex $f 1]
    set gnet "=$cnet"
    foreach r $grp {if {[lindex $r 0] ne "dummy"} {set real $r; break}}
    lassign $D($real) k w l nf
    return [list $k [g5 [expr {double($w) / $nf}]] $l [g5 [expr {double($w) / $nf}]] $cnet $gnet $cnet]
  }
  # on the grid, so that fingers of one width from different devices (3.95/2 and 35.55/18)
  # are one number, and neighbours sit at one height
  lassign $D($f) k w l nf d g s
  return [list $k [g5 [expr {double($w) / $nf}]] $l [g5 [expr {double($w) / $nf}]] $d $g $s]
}

# ---------------------------------------------------------------- one row cell
# groups: a list of finger lists, left to right; kind: n, nl or p (the tap and the well);
# ringnets: the tap ring's net, or with pocket = 1 one net per group, each group then in
# its own isolated p-well (deep n-well under all, n-well between).
# Returns a dict: bars {net y ...} in row coordinates, the row's bbox, and the bars' left end.
proc row {name kind groups ringnets {pocket 0}} {
  global D GGAP BARW BARP PGAP
  # the finger cells first (drawing one changes the edit cell)
  foreach grp $groups {
    for {set i 0} {$i < [llength $grp]} {incr i} {
      lassign [fnets $grp $i] dkind w l fw
      finger $dkind $fw $l
    }
  }
  load $name -silent
  set x 0.0
  set topy 0.0
  set contacts {}   ;# {x net}
  set segs {}       ;# {x1 x2 y net} gate runs
  set gx {}         ;# per group: {xleft xright}
  set gi 0
  foreach grp $groups {
    if {$gi > 0} {set x [expr {$x + ($pocket ? $PGAP + 2.0 : $GGAP)}]}
    set x0 $x
    set prev ""    ;# net of the last contact on the right
    set prevfw ""  ;# and the width of its finger
    set xc ""      ;# centre of the last finger
    set run {}
    set nf_ [llength $grp]
    set flist {}
    for {set i 0} {$i < $nf_} {incr i} {
      lassign [fnets $grp $i] dkind w l fw dn gnet sn
      # {dummy *}: an idle finger on the net of the contact it meets
      if {$dn eq "*"} {
        if {$prev eq ""} {error "row $name: {dummy *} cannot open a group"}
        set dn $prev; set sn $prev; set gnet "=$prev"
      }
      set key [finger $dkind $fw $l]
      global FING
      set F $FING($key)
      set pitch [dict get $F pitch]
      set half [dict get $F half]
      set cx [dict get $F cx]
      # orientation: left contact equal to the last right contact, else a diffusion break;
      # fingers of two widths never share a contact (their contacts sit at two heights)
      if {$prev ne "" && $fw != $prevfw} {set prev ""}
      set lsh [expr {$prev ne "" && ($prev eq $sn || $prev eq $dn)}]
      if {$prev ne "" && $prev eq $sn} {
        set lc $sn; set rc $dn; set xc [g5 [expr {$xc + $pitch}]]
      } elseif {$prev ne "" && $prev eq $dn} {
        set lc $dn; set rc $sn; set xc [g5 [expr {$xc + $pitch}]]
      } else {
        set xc [g5 [expr {$xc eq "" ? $x0 + $half : $xc + 2 * $half + 0.28}]]
        set lc $sn; set rc $dn
        if {$i + 1 < $nf_} {
          lassign [fnets $grp [expr {$i + 1}]] _ _ _ _ ndn _ nsn
          if {$sn eq $nsn || $sn eq $ndn} {set lc $dn; set rc $sn}
        }
        lappend contacts [list [expr {$xc - $cx}] $lc $fw]
      }
      getcell f_$key child 0 0 parent [um $xc] [um [expr {$fw / 2.0}]]
      if {[lindex [lindex $grp $i] 0] ne "dummy"} {lappend ::FX($name,[lindex $grp $i]) $xc}
      lappend contacts [list [expr {$xc + $cx}] $rc $fw]
      # the finger's junctions (make extract): its diffusion each side of the gate, half of it
      # where a neighbour shares the contact; dummies have drain, source and gate on one net
      set dev [lindex $grp $i]
      set gn [string trimleft $gnet =]
      lappend flist [list [expr {[lindex $dev 0] eq "dummy" ? "dummy" : $dev}] $dkind $l $dn $gn $sn \
          $lc $rc $lsh $gi [expr {$half - $l / 2.0}] $fw]
      set padx [dict get $F padx]
      set pady [expr {[dict get $F pady] + $fw / 2.0}]
      if {[string index $gnet 0] eq "=" && $i > 0 && $i < $nf_ - 1} {
        # a dummy inside a group: its gate on its net's bar
        set gnet [string range $gnet 1 end]
      }
      if {[string index $gnet 0] eq "="} {
        # a dummy: its gate tied to its outer contact (source = drain = gate: dropped by LVS)
        set xs [expr {$i == 0 ? $xc - $cx : $xc + $cx}]
        set xp [expr {$i == 0 ? $xc - $padx + 0.1 : $xc + $padx - 0.1}]
        rect m1 [expr {min($xs, $xp) - 0.115}] [expr {$fw - 0.3}] [expr {max($xs, $xp) + 0.115}] [expr {$pady + 0.115}]
      } else {
        lappend run [list [expr {$xc - $padx}] [expr {$xc + $padx}] $pady $gnet]
      }
      if {$pady + 0.115 > $topy} {set topy [expr {$pady + 0.115}]}
      set prev $rc
      set prevfw $fw
    }
    set x [expr {$xc + $half}]
    lappend gx [list $x0 $x]
    # a contact is shared on the right when the next finger shares it on its left
    for {set i 0} {$i < $nf_} {incr i} {
      set f [lindex $flist $i]
      set rsh [expr {$i + 1 < $nf_ ? [lindex [lindex $flist [expr {$i + 1}]] 8] : 0}]
      lappend ::FINGERS($name) [linsert $f 9 $rsh]
    }
    # gate runs: merge neighbours of one net at one height
    set cur {}
    foreach r $run {
      lassign $r a b y n
      if {$cur ne "" && [lindex $cur 3] eq $n && [lindex $cur 2] == $y} {
        lset cur 1 $b
      } else {
        if {$cur ne ""} {lappend segs $cur}
        set cur $r
      }
    }
    lappend segs $cur
    incr gi
  }
  # ---- bars: diffusion nets below, gate nets above, in order of first use
  set bnets {}
  foreach c $contacts {if {[lsearch -exact $bnets [lindex $c 1]] < 0} {lappend bnets [lindex $c 1]}}
  foreach r $ringnets {if {[lsearch -exact $bnets $r] < 0} {lappend bnets $r}}
  # a pocket row's n-well frame is tied to vdd through a bar of its own
  if {$pocket && [lsearch -exact $bnets vdd] < 0} {lappend bnets vdd}
  set gnets {}
  foreach s $segs {if {[lsearch -exact $gnets [lindex $s 3]] < 0} {lappend gnets [lindex $s 3]}}
  set bars {}
  set i 0
  foreach n $bnets {dict set by $n [expr {-0.70 - $i * $BARP}]; incr i}
  set ybot [expr {-0.70 - ($i - 1) * $BARP - $BARW / 2.0 - 0.45}]
  set i 0
  # on the 5 nm grid, so that a via's edges round alike and its cut stays (a finger W/nf wide
  # can put the gate pads off the grid)
  foreach n $gnets {dict set ty $n [g5 [expr {$topy + 0.60 + $i * $BARP}]]; incr i}
  set ytop [expr {$topy + 0.60 + ($i - 1) * $BARP + $BARW / 2.0 + 0.45}]
  set xl -1.4
  set xr [expr {$x + 0.6}]
  # contact stripes down to their bars
  set xmax [dict create]
  # (a stripe ends 0.3 um up, or at the contact's own metal1 top, fw - 0.155, on a finger under
  # 0.455 um wide, so that it keeps 0.14 um from the gate pad)
  foreach c $contacts {
    lassign $c cx n cfw
    set y [dict get $by $n]
    rect m1 [expr {$cx - 0.115}] [expr {$y - 0.16}] [expr {$cx + 0.115}] [expr {min(0.3, $cfw - 0.155)}]
    via 1 $cx $y
    if {![dict exists $xmax $n] || [dict get $xmax $n] < $cx} {dict set xmax $n $cx}
  }
  # gate runs and their rises
  set gmax [dict create]
  foreach s $segs {
    lassign $s a b y n
    rect m1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
    set sx [expr {($a + $b) / 2.0}]
    set yb [dict get $ty $n]
    rect m1 [expr {$sx - 0.115}] $y [expr {$sx + 0.115}] $yb
    via 1 $sx $yb
    if {![dict exists $gmax $n] || [dict get $gmax $n] < $sx} {dict set gmax $n $sx}
  }
  # ---- tap rings: one around the row, or one around each group (pockets)
  if {$pocket} {
    set rings {}
    foreach r $gx n $ringnets {lappend rings [list [expr {[lindex $r 0] - 1.0}] [expr {[lindex $r 1] + 0.6}] $n]}
  } else {
    set rings [list [list $xl $xr [lindex $ringnets 0]]]
  }
  set tap [expr {$kind eq "p" ? "nsd" : "psd"}]
  set tapc [expr {$kind eq "p" ? "nsc" : "psc"}]
  foreach rg $rings {
    lassign $rg a b n
    set a0 [expr {$a - 0.34}]
    set b0 [expr {$b + 0.34}]
    set y0 [expr {$ybot - 0.34}]
    set y1 [expr {$ytop + 0.34}]
    foreach {p q r s} [list $a0 $y0 $b0 $ybot  $a0 $ytop $b0 $y1  $a0 $y0 $a $y1  $b $y0 $b0 $y1] {
      rect $tap $p $q $r $s
      rect m1 $p $q $r $s
    }
    # contacts along each side, short of the corners (tap and li overlap them at the ends)
    foreach {p q r s} [list [expr {$a+0.1}] [expr {$y0+0.085}] [expr {$b-0.1}] [expr {$ybot-0.085}] \
                            [expr {$a+0.1}] [expr {$ytop+0.085}] [expr {$b-0.1}] [expr {$y1-0.085}] \
                            [expr {$a0+0.085}] [expr {$ybot+0.1}] [expr {$a-0.085}] [expr {$ytop-0.1}] \
                            [expr {$b+0.085}] [expr {$ybot+0.1}] [expr {$b0-0.085}] [expr {$ytop-0.1}]] {
      rect $tapc $p $q $r $s
      rect viali $p $q $r $s
    }
    foreach {p q r s} [list $a0 $y0 $b0 $ybot  $a0 $ytop $b0 $y1  $a0 $y0 $a $y1  $b $y0 $b0 $y1] {
      rect li $p $q $r $s
    }
    # the ring's diffusion (make extract: Magic may put a net's tap diffusion on one device)
    lappend ::TAPS($name) [list $n [expr {($b0 - $a0) * ($y1 - $y0) - ($b - $a) * ($ytop - $ybot)}] \
        [expr {2.0 * ($b0 - $a0 + $y1 - $y0 + $b - $a + $ytop - $ybot)}]]
    # the ring meets its net's bar on its left side
    via 1 [expr {$a - 0.17}] [dict get $by $n]
    if {$kind eq "p"} {rect nwell [expr {$a0 - 0.2}] [expr {$y0 - 0.2}] [expr {$b0 + 0.2}] [expr {$y1 + 0.2}]}
    if {$kind ne "p"} {rect pwell [expr {$a0 - 0.1}] [expr {$y0 - 0.1}] [expr {$b0 + 0.1}] [expr {$y1 + 0.1}]}
    if {![dict exists $xmax $n] || [dict get $xmax $n] < $a} {dict set xmax $n $a}
  }
  set left [expr {[lindex [lindex $rings 0] 0] - 0.34}]
  # ---- pockets: deep n-well over the groups, n-well frame and n-well between them
  if {$pocket} {
    set dx0 [expr {$left - 1.6}]
    set dx1 [expr {[lindex [lindex $rings end] 1] + 0.34 + 1.6}]
    set dy0 [expr {$ybot - 0.34 - 1.6}]
    set dy1 [expr {$ytop + 0.34 + 1.6}]
    rect dnwell $dx0 $dy0 $dx1 $dy1
    rect nwell [expr {$dx0 - 0.4}] [expr {$dy0 - 0.4}] [expr {$dx1 + 0.4}] [expr {$dy0 + 1.03}]
    rect nwell [expr {$dx0 - 0.4}] [expr {$dy1 - 1.03}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}]
    rect nwell [expr {$dx0 - 0.4}] [expr {$dy0 - 0.4}] [expr {$dx0 + 1.03}] [expr {$dy1 + 0.4}]
    rect nwell [expr {$dx1 - 1.03}] [expr {$dy0 - 0.4}] [expr {$dx1 + 0.4}] [expr {$dy1 + 0.4}]
    for {set k 1} {$k < [llength $rings]} {incr k} {
      set ra [expr {[lindex [lindex $rings [expr {$k-1}]] 1] + 0.34 + 0.8}]
      set rb [expr {[lindex [lindex $rings $k] 0] - 0.34 - 0.8}]
      rect nwell $ra $dy0 $rb $dy1
    }
    # the junctions the C extraction lists no device for (make extract adds the kit's diodes):
    # each pocket's p-well to the deep n-well (inside the n-well frame and strips), and the
    # deep n-well to the substrate
    set last [expr {[llength $rings] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
      lassign [lindex $rings $k] ra rb rn
      set px0 [expr {$k == 0 ? $dx0 + 1.03 : $ra - 0.34 - 0.8}]
      set px1 [expr {$k == $last ? $dx1 - 1.03 : $rb + 0.34 + 0.8}]
      set py0 [expr {$dy0 + 1.03}]
      set py1 [expr {$dy1 - 1.03}]
      lappend ::PWELLS($name) [list $rn [expr {($px1 - $px0) * ($py1 - $py0)}] [expr {2.0 * ($px1 - $px0 + $py1 - $py0)}]]
    }
    set ::DNWW($name) [expr {$dx1 - $dx0}]
    lappend ::DNWELLS($name) [list [expr {($dx1 - $dx0) * ($dy1 - $dy0)}] [expr {2.0 * ($dx1 - $dx0 + $dy1 - $dy0)}]]
    # the n-well frame's tap, met by the vdd bar on the left side
    set tx [expr {$dx0 + 0.3}]
    rect nsd [expr {$tx - 0.17}] [expr {$dy0 + 0.2}] [expr {$tx + 0.17}] [expr {$dy1 - 0.2}]
    rect nsc [expr {$tx - 0.085}] [expr {$dy0 + 0.4}] [expr {$tx + 0.085}] [expr {$dy1 - 0.4}]
    rect viali [expr {$tx - 0.085}] [expr {$dy0 + 0.4}] [expr {$tx + 0.085}] [expr {$dy1 - 0.4}]
    rect li [expr {$tx - 0.17}] [expr {$dy0 + 0.2}] [expr {$tx + 0.17}] [expr {$dy1 - 0.2}]
    rect m1 [expr {$tx - 0.115}] [expr {$dy0 + 0.2}] [expr {$tx + 0.115}] [expr {$dy1 - 0.2}]
    if {![dict exists $by vdd]} {error "pocket row $name has no vdd bar"}
    via 1 $tx [dict get $by vdd]
    lappend ::TAPS($name) [list vdd [expr {0.34 * ($dy1 - $dy0 - 0.4)}] [expr {2.0 * (0.34 + $dy1 - $dy0 - 0.4)}]]
    # and a second tap at the right end, so that no part of a long frame lies far from a tap
    # (Magic's nwell.4 looks for a tap within its check area)
    set tx2 [expr {$dx1 - 0.3}]
    rect nsd [expr {$tx2 - 0.17}] [expr {$dy0 + 0.2}] [expr {$tx2 + 0.17}] [expr {$dy1 - 0.2}]
    rect nsc [expr {$tx2 - 0.085}] [expr {$dy0 + 0.4}] [expr {$tx2 + 0.085}] [expr {$dy1 - 0.4}]
    rect viali [expr {$tx2 - 0.085}] [expr {$dy0 + 0.4}] [expr {$tx2 + 0.085}] [expr {$dy1 - 0.4}]
    rect li [expr {$tx2 - 0.17}] [expr {$dy0 + 0.2}] [expr {$tx2 + 0.17}] [expr {$dy1 - 0.2}]
    rect m1 [expr {$tx2 - 0.115}] [expr {$dy0 + 0.2}] [expr {$tx2 + 0.115}] [expr {$dy1 - 0.2}]
    via 1 $tx2 [dict get $by vdd]
    lappend ::TAPS($name) [list vdd [expr {0.34 * ($dy1 - $dy0 - 0.4)}] [expr {2.0 * (0.34 + $dy1 - $dy0 - 0.4)}]]
    dict set xmax vdd $tx2
    set left [expr {$dx0 - 0.4}]
  }
  set left [expr {$left - 0.3}]
  # bars from the row's left edge to their last contact
  dict for {n y} $by {
    set r [expr {[dict exists $xmax $n] ? [dict get $xmax $n] : $left}]
    rect m2 $left [expr {$y - $BARW / 2.0}] [expr {$r + 0.2}] [expr {$y + $BARW / 2.0}]
    lappend bars $n $y
  }
  dict for {n y} $ty {
    rect m2 $left [expr {$y - $BARW / 2.0}] [expr {[dict get $gmax $n] + 0.2}] [expr {$y + $BARW / 2.0}]
    lappend bars $n $y
  }
  save $name
  return [dict create bars $bars bbox [bbox] left $left]
}


# ---------------------------------------------------------------- matched orders
proc half {dev part} {
  global D
  set nf [lindex $D($dev) 3]
  return [expr {$part == 0 ? ($nf + 1) / 2 : $nf / 2}]
}
# group GI of a row already drawn, right to left, its idle fingers on the nets they took:
# the quad's second pocket row is its first mirrored, so every device's centroid is the
# middle of the pair (each device's nf must then be even)
proc mirrored {row gi} {
  global D
  set out {}
  foreach f [lreverse $::FINGERS($row)] {
    lassign $f dev kind l d g s lc rc lsh rsh fgi
    if {$fgi != $gi} continue
    if {$dev eq "dummy"} {lappend out [list dummy $d]} else {
      if {[lindex $D($dev) 3] % 2} {error "$dev: an odd nf cannot be split over two mirrored rows"}
      lappend out $dev
    }
  }
  return $out
}
# an idle finger beside a device's outer end, on that device's drain net (the contact it meets)
proc idle {dev} {
  global D
  return [list [list dummy [lindex $D($dev) 4]]]
}

# ---------------------------------------------------------------- the rows of a cell
# spec: name kind groups ringnets, four words a row; each group is a Tcl expression that gives a
# finger list (seq, abba, mirrored, ...), evaluated at the global level after $ substitution.
# Rows named in pockets are drawn as pocket rows (each group in its own isolated p-well).
proc rows {spec {pockets {}}} {
  global R RKIND
  if {![info exists RKIND]} {set RKIND [dict create]}
  foreach {name kind groups rnets} $spec {
    dict set RKIND $name [list $kind $rnets]
    set glist {}
    foreach gexpr [uplevel #0 [list subst -nocommands -nobackslashes $groups]] {
      lappend glist [uplevel #0 $gexpr]
    }
    set R($name) [row $name $kind $glist $rnets [expr {$name in $pockets}]]
    set bb [dict get $R($name) bbox]
    puts [format "row %s: %.1f x %.1f um" $name [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
  }
}

# the kit's MIMs: name W L top bottom, drawn once each (cells m_NAME, their boxes in MB)
proc mims {spec} {
  global MB
  foreach {name w l top bot} $spec {
    load m_$name -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    save m_$name
    set MB($name) [bbox]
  }
}

# ---------------------------------------------------------------- the column
# the net of a row's bar in the top cell, and the net as Magic's extraction names it, for a row
# placed with map MAP (a cell with one place for each row keeps its names)
proc barnet {map n} {return $n}
proc ename {map n} {return $n}

# Stacks the rows of rowlist ({row map} each) upwards from y = 0 in the cell being edited, their
# bars' left ends at X0; the rows named in OVERLAP sit on the pocket row below them with their
# n-well frames overlapping, so that their deep n-wells abut into one. Writes NAME.fingers, the
# drawn junctions of every finger, tap and well in the cell's nets. Sets BARS ({net y} in the
# top cell), colw and coltop (the column's right and top edges), ROWY (each row's first y
# offset) and PLACED ({row map ox oy y bbox} for each place).
proc stack {name rowlist} {
  global R RKIND BARS X0 colw coltop RGAP ROWY PLACED OVERLAP DNWW
  if {![info exists OVERLAP]} {set OVERLAP {}}
  set y 0.0
  set BARS {}
  set PLACED {}
  set FT [open [file join $::OUT $name.fingers] w]
  puts $FT "# $name.fingers: written by layout/$name.tcl; read by tools/merge_fingers.py (make extract)"
  puts $FT "# finger DEVICE MODEL D G S B W L DW DFRAC SFRAC: one drawn finger W wide; DW is the diffusion each side of"
  puts $FT "#   its gate, DFRAC and SFRAC the whole diffusions on its drain and source (0.5 where shared)"
  puts $FT "# tap NET AREA PERIM: a tap's diffusion; pwell NET AREA PERIM: a pocket's p-well in deep n-well;"
  puts $FT "# dnwell AREA PERIM: a deep n-well (on vdd) in the substrate (vss); um2 and um"
  set X0 0.0
  set colw 0.0
  foreach rl $rowlist {
    lassign $rl r map
    set bb [dict get $R($r) bbox]
    set left [dict get $R($r) left]
    # a pocket row on the one below: their n-well frames overlap and their deep n-wells abut
    # (the shared edge is no perimeter)
    if {$r in $OVERLAP} {
      set y [expr {$y - $RGAP - 0.8}]
      puts $FT [format "dnwell 0 %.4f" [expr {-2.0 * $DNWW($r)}]]
    }
    # place the row's lower edge at y, its bars' left end at X0
    set oy [expr {$y - [lindex $bb 1]}]
    set ox [expr {$X0 - $left}]
    box values 0 0 0 0
    getcell $r child 0 0 parent [um $ox] [um $oy]
    # two PMOS rows one on the other with their wells on one net: their n-wells (0.1 um in from
    # the bars' left end, the row's box elsewhere) join across the gap where both are (a PMOS row
    # on a well of its own needs a row of another kind on each side)
    set kind [lindex [dict get $RKIND $r] 0]
    set kind "$kind:[lindex [dict get $RKIND $r] 1]"
    set nw [list [expr {$ox + $left + 0.1}] $y [expr {$ox + [lindex $bb 2]}] [expr {$y + [lindex $bb 3] - [lindex $bb 1]}]]
    if {[string match p:* $kind] && [info exists lastnw] && $lastkind eq $kind} {
      rect nwell [expr {max([lindex $lastnw 0], [lindex $nw 0])}] [lindex $lastnw 3] \
          [expr {min([lindex $lastnw 2], [lindex $nw 2])}] [lindex $nw 1]
    }
    set lastkind $kind
    set lastnw $nw
    if {![info exists ROWY($r)]} {set ROWY($r) $oy}
    lappend PLACED [list $r $map $ox $oy $y $bb]
    foreach {n by} [dict get $R($r) bars] {
      lappend BARS [list [barnet $map $n] [expr {$by + $oy}]]
    }
    # the drawn junctions of the row's fingers, its taps and pockets, in the cell's nets
    set models {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8}
    set rnets [lindex [dict get $RKIND $r] 1]
    foreach f $::FINGERS($r) {
      lassign $f dev kind l d g s lc rc lsh rsh gi dw fw
      set lf [expr {$lsh ? 0.5 : 1.0}]
      set rf [expr {$rsh ? 0.5 : 1.0}]
      if {$d eq $s} {
        set df $lf; set sf $rf
      } else {
        set df [expr {($lc eq $d ? $lf : 0) + ($rc eq $d ? $rf : 0)}]
        set sf [expr {($lc eq $s ? $lf : 0) + ($rc eq $s ? $rf : 0)}]
      }
      set b [lindex $rnets [expr {[llength $rnets] > 1 ? $gi : 0}]]
      puts $FT [format "finger %s %s %s %s %s %s %.4f %.4f %.4f %.2f %.2f" $dev [dict get $models $kind] \
          [ename $map $d] [ename $map $g] [ename $map $s] [ename $map $b] $fw $l $dw $df $sf]
    }
    foreach t [expr {[info exists ::TAPS($r)] ? $::TAPS($r) : {}}] {
      lassign $t n a pr
      puts $FT [format "tap %s %.4f %.4f" [ename $map $n] $a $pr]
    }
    foreach t [expr {[info exists ::PWELLS($r)] ? $::PWELLS($r) : {}}] {
      lassign $t n a pr
      puts $FT [format "pwell %s %.4f %.4f" [ename $map $n] $a $pr]
    }
    foreach t [expr {[info exists ::DNWELLS($r)] ? $::DNWELLS($r) : {}}] {
      lassign $t a pr
      puts $FT [format "dnwell %.4f %.4f" $a $pr]
    }
    set w [expr {[lindex $bb 2] + $ox}]
    if {$w > $colw} {set colw $w}
    set y [expr {$y + [lindex $bb 3] - [lindex $bb 1] + $RGAP}]
  }
  set coltop $y
  close $FT
}

# a MIM with its lower left corner at (mx, my); its plates reach the channel on metal4 (the
# rows below hold metal1 and metal2 only). Returns the height of its bottom plate's tab.
set M4LINES {}
proc placemim {name top bot mx my} {
  global MB M4LINES coltop colw
  set b $MB($name)
  set ox [expr {$mx - [lindex $b 0]}]
  set oy [expr {$my - [lindex $b 1]}]
  box values 0 0 0 0
  getcell m_$name child 0 0 parent [um $ox] [um $oy]
  # top plate: metal4 from its middle to the channel
  set yt [expr {$oy + ([lindex $b 1] + [lindex $b 3]) / 2.0}]
  lappend M4LINES [list $top $yt [expr {$ox}]]
  # bottom plate: a metal3 tab up from the plate, via3, metal4 to the channel
  set ytab [expr {$oy + [lindex $b 3] + 1.5}]
  set xtab [expr {$ox + [lindex $b 0] + 2.0}]
  rect m3 [expr {$xtab - 0.3}] [expr {$oy + [lindex $b 3] - 0.5}] [expr {$xtab + 0.3}] [expr {$ytab + 0.3}]
  via 3 $xtab $ytab
  lappend M4LINES [list $bot $ytab $xtab]
  if {$ytab + 1.0 > $coltop} {set coltop [expr {$ytab + 1.0}]}
  if {$ox + [lindex $b 2] > $colw} {set colw [expr {$ox + [lindex $b 2]}]}
  return $ytab
}

# ---------------------------------------------------------------- trunks in the channel
# every net with bars gets a metal3 trunk over the span of its bars; trunks whose spans do not
# meet share a track. groups: the nets of each group of tracks, from the column leftwards; "*"
# stands for every net in no other group. Ports reach the top of the channel.
proc trunks {ports groups} {
  global BARS M4LINES coltop X0 TRKW TRKP BARW TX SPAN NTRACKS
  set SPAN [dict create]
  foreach b $BARS {
    lassign $b n yy
    if {[dict exists $SPAN $n]} {
      lassign [dict get $SPAN $n] a c
      dict set SPAN $n [list [expr {min($a,$yy)}] [expr {max($c,$yy)}]]
    } else {dict set SPAN $n [list $yy $yy]}
  }
  foreach l $M4LINES {
    lassign $l n yy
    lassign [dict get $SPAN $n] a c
    dict set SPAN $n [list [expr {min($a,$yy)}] [expr {max($c,$yy)}]]
  }
  foreach p $ports {
    if {![dict exists $SPAN $p]} {error "port $p has no connection"}
    lassign [dict get $SPAN $p] a c
    dict set SPAN $p [list $a [expr {$coltop + 2.0}]]
  }
  set named {}
  foreach g $groups {if {$g ne "*"} {lappend named {*}$g}}
  set TX [dict create]
  set ntrk 0
  foreach g $groups {
    if {$g eq "*"} {
      set group [lmap n [dict keys $SPAN] {expr {$n in $named ? [continue] : $n}}]
    } else {
      set group [lmap n $g {expr {[dict exists $SPAN $n] ? $n : [continue]}}]
    }
    set order [lsort -real -index 1 [lmap n $group {list $n [lindex [dict get $SPAN $n] 0]}]]
    set tracks {}   ;# last top of each track of this group
    foreach o $order {
      set n [lindex $o 0]
      lassign [dict get $SPAN $n] a c
      set t 0
      while {$t < [llength $tracks] && [lindex $tracks $t] > $a - 1.2} {incr t}
      if {$t == [llength $tracks]} {lappend tracks $c} else {lset tracks $t $c}
      dict set TX $n [expr {$X0 - 1.0 - ($ntrk + $t) * $TRKP}]
    }
    incr ntrk [llength $tracks]
  }
  set NTRACKS $ntrk
  foreach n [dict keys $SPAN] {
    lassign [dict get $SPAN $n] a c
    set tx [dict get $TX $n]
    rect m3 [expr {$tx - $TRKW / 2.0}] [expr {$a - 0.3}] [expr {$tx + $TRKW / 2.0}] [expr {$c + 0.3}]
  }
  foreach b $BARS {
    lassign $b n yy
    set tx [dict get $TX $n]
    rect m2 [expr {$tx - 0.2}] [expr {$yy - $BARW / 2.0}] $X0 [expr {$yy + $BARW / 2.0}]
    via 2 $tx $yy
  }
  foreach l $M4LINES {
    lassign $l n yy xe
    set tx [dict get $TX $n]
    rect m4 [expr {$tx - 0.3}] [expr {$yy - 0.3}] [expr {$xe + 0.5}] [expr {$yy + 0.3}]
    via 3 $tx $yy
  }
}

# ports: a label on metal3 at the top end of each port's trunk, made ports in the order of the
# schematic's subcircuit; prints the cell's size, saves it and writes NAME.gds
proc finish {name ports} {
  global TX SPAN NTRACKS AREA
  set i 1
  foreach p $ports {
    set tx [dict get $TX $p]
    set c [lindex [dict get $SPAN $p] 1]
    box values [um [expr {$tx - 0.2}]] [um [expr {$c - 0.2}]] [um [expr {$tx + 0.2}]] [um [expr {$c + 0.3}]]
    label $p c metal3
    port make $i
    incr i
  }
  set BB [bbox]
  set AREA [expr {([lindex $BB 2] - [lindex $BB 0]) * ([lindex $BB 3] - [lindex $BB 1])}]
  puts [format "%s: %.1f x %.1f um, %.0f um2, %d tracks" $name [expr {[lindex $BB 2] - [lindex $BB 0]}] \
      [expr {[lindex $BB 3] - [lindex $BB 1]}] $AREA $NTRACKS]
  save $name
  gds write [file join $::OUT $name.gds]
}

# ---------------------------------------------------------------- centroids (um)
# a device's fingers' mean x in the given rows, and their mean height (each finger at its row's)
proc centroid {rows dev} {
  set xs {}
  foreach row $rows {lappend xs {*}$::FX($row,$dev)}
  return [expr {[::tcl::mathop::+ {*}$xs] / [llength $xs]}]
}
proc ycentroid {rows dev} {
  set sy 0.0; set n 0
  foreach row $rows {
    set k [llength $::FX($row,$dev)]
    set sy [expr {$sy + $k * $::ROWY($row)}]; incr n $k
  }
  return [expr {$sy / $n}]
}
