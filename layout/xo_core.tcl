# xo_core layout

# The devices stand in rows, each device in its own guard ring.  Source and drain terminals
# rise on Metal3 to one Metal4 track per net above their row, gates and rings fall to one
# track per net below it, and a net with tracks in several places is joined by a Metal5 column
# at the left.  The MIM capacitors stand in columns above the top row, bottom plates tied to
# vss on Metal5, top plates joined down each column on TopMetal1.

# read the kit's own cell for the bent resistor, which Magic's generator cannot draw
gds readonly true
gds read replica_resistor.gds
source replica_resistor.tcl
load xo_core

# Geometry, in um
set gap 2.5            ;# between guard rings, over the wells' spacing
set pitch 0.8          ;# track pitch
set track_w 0.3
set stub_w 0.3
set join_pitch 1.2
set cap_w 28.0         ;# one MIM unit, 1.2 pF
set cap_pitch 30.0

# Devices by row: instance, generator, parameters, terminal nets (D G S B, or R1 R2 B).
# The M1/M3 pair, its start-up replica and the loop's mirror stand in common centroid
# between dummies.
set rows {
  {
    {dn1  sg13_hv_nmos {w 4 l 4} {vss vss vss vss}}
    {m3a  sg13_hv_nmos {w 4 l 4} {d3 vgdc s3 vss}}
    {m1   sg13_hv_nmos {w 4 l 4} {xo xi vsc vss}}
    {m3b  sg13_hv_nmos {w 4 l 4} {d3 vgdc s3 vss}}
    {dn2  sg13_hv_nmos {w 4 l 4} {vss vss vss vss}}
    {dn3  sg13_hv_nmos {w 1 l 4} {vss vss vss vss}}
    {m3ra sg13_hv_nmos {w 1 l 4} {pr vr s3r vss}}
    {m1r  sg13_hv_nmos {w 1 l 4} {vr vr vss vss}}
    {m3rb sg13_hv_nmos {w 1 l 4} {pr vr s3r vss}}
    {dn4  sg13_hv_nmos {w 1 l 4} {vss vss vss vss}}
    {mkd  sg13_hv_nmos {w 1 l 4} {ib_ampok vr vss vss}}
    {mkn  sg13_hv_nmos {w 1 l 4} {ck vr vss vss}}
    {mk1  sg13_hv_nmos {w 0.5 l 10} {ib_ampok ib_ampok vss vss}}
    {mks  sg13_hv_nmos {w 0.5 l 10} {pr ib_ampok vss vss}}
    {min  sg13_hv_nmos {w 0.3 l 2} {amp_ok ck vss vss}}
    {m4   sg13_lv_nmos {w 2 l 1} {dm vs d3 vss}}
    {r1   rhigh {w 0.5 l 155 bar 0} {r12 s3 vss}}
    {r2   rhigh {w 0.5 l 155 bar 0} {r12 r23 vss}}
    {r3   rhigh {w 0.5 l 155 bar 0} {r34 r23 vss}}
    {r4   rhigh {w 0.5 l 155 bar 0} {r34 vss vss}}
    {rr   kitcell replica_resistor {s3r vss vss}}
  }
  {
    {dp1  sg13_lv_pmos {w 2 l 4} {vreg vreg vreg vreg}}
    {m7a  sg13_lv_pmos {w 2 l 4} {n7 dm vreg vreg}}
    {m6   sg13_lv_pmos {w 2 l 4} {n6 dm vreg vreg}}
    {m7b  sg13_lv_pmos {w 2 l 4} {n7 dm vreg vreg}}
    {dp2  sg13_lv_pmos {w 2 l 4} {vreg vreg vreg vreg}}
    {mroa sg13_lv_pmos {w 2 l 4} {vr pr vreg vreg}}
    {mrp  sg13_lv_pmos {w 2 l 4} {pr pr vreg vreg}}
    {mrob sg13_lv_pmos {w 2 l 4} {vr pr vreg vreg}}
    {dp3  sg13_lv_pmos {w 2 l 4} {vreg vreg vreg vreg}}
    {m5   sg13_lv_pmos {w 4 l 1} {dm dm n6 vreg}}
    {m8a  sg13_lv_pmos {w 4 l 1} {vs dm n7 vreg}}
    {m8b  sg13_lv_pmos {w 4 l 1} {vs dm n7 vreg}}
    {m7r  sg13_lv_pmos {w 0.3 l 8.5} {n7r dm vreg vreg}}
    {m8r  sg13_lv_pmos {w 0.3 l 1} {vsrep dm n7r vreg}}
    {m7k  sg13_lv_pmos {w 0.4 l 4} {n7k dm vreg vreg}}
    {m8k  sg13_lv_pmos {w 0.8 l 1} {ck dm n7k vreg}}
    {mip  sg13_hv_pmos {w 0.3 l 2} {amp_ok ck vreg vreg}}
    {m2   sg13_lv_pmos {w 2 l 4} {xo xi vs vs}}
    {m9a  sg13_hv_pmos {w 0.3 l 5} {xo vss mid mid}}
    {m9b  sg13_hv_pmos {w 0.3 l 5} {xi vss mid mid}}
  }
  {
    {mt1a sg13_lv_nmos {w 0.3 l 10} {ib_trickle ib_trickle t1 vss}}
    {mt1b sg13_lv_nmos {w 0.3 l 10} {t1 ib_trickle vss vss}}
    {mt2a sg13_lv_nmos {w 0.3 l 10} {dm ib_trickle t2 vss}}
    {mt2b sg13_lv_nmos {w 0.3 l 10} {t2 ib_trickle vss vss}}
    {mb1  sg13_lv_nmos {w 0.5 l 10} {ib_boost ib_boost vss vss}}
    {mb2  sg13_lv_nmos {w 0.5 l 10} {dm ib_boost vss vss}}
    {mnb1 sg13_lv_nmos {w 0.15 l 10} {ib_buf ib_buf mnb_1 vss}}
    {mnb2 sg13_lv_nmos {w 0.15 l 10} {mnb_1 ib_buf mnb_2 vss}}
    {mnb3 sg13_lv_nmos {w 0.15 l 10} {mnb_2 ib_buf mnb_3 vss}}
    {mnb4 sg13_lv_nmos {w 0.15 l 10} {mnb_3 ib_buf mnb_4 vss}}
    {mnb5 sg13_lv_nmos {w 0.15 l 10} {mnb_4 ib_buf vss vss}}
    {mnt1 sg13_lv_nmos {w 0.15 l 10} {tail ib_buf mnt_1 vss}}
    {mnt2 sg13_lv_nmos {w 0.15 l 10} {mnt_1 ib_buf mnt_2 vss}}
    {mnt3 sg13_lv_nmos {w 0.15 l 10} {mnt_2 ib_buf mnt_3 vss}}
    {mnt4 sg13_lv_nmos {w 0.15 l 10} {mnt_3 ib_buf mnt_4 vss}}
    {mnt5 sg13_lv_nmos {w 0.15 l 10} {mnt_4 ib_buf vss vss}}
  }
  {
    {mnx  sg13_lv_nmos {w 0.15 l 10} {ib_bufboost ib_bufboost vss vss}}
    {mnxt sg13_lv_nmos {w 0.15 l 10} {tail ib_bufboost vss vss}}
    {mna1 sg13_lv_nmos {w 0.15 l 10} {mirror xi mna_1 vss}}
    {mnf1 sg13_lv_nmos {w 0.15 l 10} {vgdc vgdc mnf_1 vss}}
    {mna2 sg13_lv_nmos {w 0.15 l 10} {mna_1 xi mna_2 vss}}
    {mnf2 sg13_lv_nmos {w 0.15 l 10} {mnf_1 vgdc mnf_2 vss}}
    {mna3 sg13_lv_nmos {w 0.15 l 10} {mna_2 xi mna_3 vss}}
    {mnf3 sg13_lv_nmos {w 0.15 l 10} {mnf_2 vgdc mnf_3 vss}}
    {mna4 sg13_lv_nmos {w 0.15 l 10} {mna_3 xi tail vss}}
    {mnf4 sg13_lv_nmos {w 0.15 l 10} {mnf_3 vgdc tail vss}}
    {mp11 sg13_lv_pmos {w 0.3 l 10} {mirror mirror mpl1_1 vreg}}
    {mp21 sg13_lv_pmos {w 0.3 l 10} {vgdc mirror mpl2_1 vreg}}
    {mp12 sg13_lv_pmos {w 0.3 l 10} {mpl1_1 mirror mpl1_2 vreg}}
    {mp22 sg13_lv_pmos {w 0.3 l 10} {mpl2_1 mirror mpl2_2 vreg}}
    {mp13 sg13_lv_pmos {w 0.3 l 10} {mpl1_2 mirror mpl1_3 vreg}}
    {mp23 sg13_lv_pmos {w 0.3 l 10} {mpl2_2 mirror mpl2_3 vreg}}
    {mp14 sg13_lv_pmos {w 0.3 l 10} {mpl1_3 mirror vreg vreg}}
    {mp24 sg13_lv_pmos {w 0.3 l 10} {mpl2_3 mirror vreg vreg}}
  }
}

# Capacitor columns: net and number of units, bottom plates on vss
set capacitors {
  {xi 5} {xo 5} {vs 6} {vs 6} {vs 5} {vgdc 4} {vgdc 4}
}

set ports {xi xo vreg vss vgdc vs vsrep amp_ok ib_trickle ib_boost ib_ampok ib_buf ib_bufboost vsc}

proc rect {layer x0 y0 x1 y1} {
  box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
  paint $layer
}

proc square {layer x y w h} {
  rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Place one generated cell with its fixed box's lower left corner at x, y
proc place {inst generator parameters x y} {
  box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
  magic::gencell sg13g2::$generator $inst {*}$parameters
  set def [instance list celldef $inst]
  set fixed [cellname property $def FIXED_BBOX]
  set ::origin($inst) [list [expr {$x - [lindex $fixed 0]}] [expr {$y - [lindex $fixed 1]}]]
  set ::fixed($inst) $fixed
  return [expr {$x + [lindex $fixed 2] - [lindex $fixed 0]}]
}

# Return the position of a terminal label of a placed cell
proc term {inst name} {
  select cell $inst
  edit
  findlabel $name
  set b [box values]
  select top cell
  edit
  lassign $::origin($inst) ox oy
  return [list [expr {[lindex $b 0] + $ox}] [expr {[lindex $b 1] + $oy}]]
}

# Collect the nets that each row's tracks must carry
set count [llength $rows]
for {set r 0} {$r < $count} {incr r} {
  set zone($r,up) {}
  set zone($r,down) {}
  foreach device [lindex $rows $r] {
    lassign $device inst generator parameters nets
    if {$generator eq "kitcell"} {
      set sides [list [lindex $nets 0] up [lindex $nets 1] down]
    } elseif {$generator eq "rhigh"} {
      set sides [list [lindex $nets 0] up [lindex $nets 1] down [lindex $nets 2] down]
    } else {
      lassign $nets drain gate source bulk
      set sides [list $drain up $source up $gate down $bulk down]
    }
    foreach {net side} $sides {
      if {[lsearch -exact $zone($r,$side) $net] < 0} { lappend zone($r,$side) $net }
    }
  }
}

# Bring the capacitor nets and every port to the top row's upper tracks
set top [expr {$count - 1}]
foreach net [concat [lmap capacitor $capacitors {lindex $capacitor 0}] vss $ports] {
  if {[lsearch -exact $zone($top,up) $net] < 0} { lappend zone($top,up) $net }
}

# Place the rows and their tracks
set taps {}
set resistors {}
set y 0.0
set mos_right 0.0
for {set r 0} {$r < $count} {incr r} {
  set i 0
  foreach net $zone($r,down) {
    set track($r,$net,down) [expr {$y - 2.0 - $i * $pitch}]
    incr i
  }
  set x 0.0
  set height 0.0
  set base($r) $y
  foreach device [lindex $rows $r] {
    lassign $device inst generator parameters nets
    if {$generator in {rhigh kitcell}} {
      lappend resistors [list $r {*}$device]
      continue
    }
    lappend parameters nf 1 guard 1
    # a narrow device's own drain and source vias crowd its gate contacts: draw them outside
    set strip strip
    if {[dict get $parameters w] < 0.25} {
      lappend parameters viasrc 0 viadrn 0
      set strip narrow
    }
    set x [expr {[place $inst $generator $parameters $x $y] + $gap}]
    lassign $::origin($inst) ox oy
    lassign $::fixed($inst) fx0 fy0 fx1 fy1
    lassign $nets drain gate source bulk
    lappend taps [list $r $drain up $strip {*}[term $inst D] $ox]
    lappend taps [list $r $source up $strip {*}[term $inst S] $ox]
    lappend taps [list $r $gate down gate {*}[term $inst G]]
    lappend taps [list $r $bulk down ring [expr {$ox + $fx0}] [expr {$oy + $fy0}]]
    set height [expr {max($height, $fy1 - $fy0)}]
    set mos_right [expr {max($mos_right, $x)}]
  }
  set i 0
  foreach net $zone($r,up) {
    set track($r,$net,up) [expr {$y + $height + 2.0 + $i * $pitch}]
    incr i
  }
  set upper_top [expr {$y + $height + 2.0 + [llength $zone($r,up)] * $pitch}]
  if {$r < $top} {
    set y [expr {$upper_top + 2.0 + [llength $zone([expr {$r + 1}],down)] * $pitch + 2.0}]
  }
}

# Stand the resistors right of every row, on their own row's tracks
set x [expr {$mos_right + 2.0}]
foreach resistor $resistors {
  lassign $resistor r inst generator parameters nets
  if {$generator eq "kitcell"} {
    # getcell puts the cell's origin on the box; the substrate under it is vss
    lassign $cell_box($parameters) bx0 by0 bx1 by1
    set ox [expr {$x - $bx0}]
    set oy $base($r)
    box [format %.3fum $ox] [format %.3fum $oy] [format %.3fum $ox] [format %.3fum $oy]
    getcell $parameters child 0 0
    identify $inst
    lassign $cell_pins($parameters) px0 py0 px1 py1
    lappend taps [list $r [lindex $nets 0] up m1pad [expr {$ox + $px0}] [expr {$oy + $py0}]]
    lappend taps [list $r [lindex $nets 1] down m1pad [expr {$ox + $px1}] [expr {$oy + $py1}]]
    set x [expr {$x + $bx1 - $bx0 + $gap}]
    continue
  }
  set x [expr {[place $inst $generator $parameters $x $base($r)] + $gap}]
  lassign $::origin($inst) ox oy
  lassign $::fixed($inst) fx0 fy0 fx1 fy1
  lassign $nets plus minus bulk
  lappend taps [list $r $plus up pad {*}[term $inst R1]]
  lappend taps [list $r $minus down pad {*}[term $inst R2]]
  lappend taps [list $r $bulk down ring [expr {$ox + $fx0}] [expr {$oy + $fy0}]]
}

# Draw each terminal's stub and vias
foreach key [array names zone] {
  lassign [split $key ,] r side
  foreach net $zone($key) { set reach($r,$net,$side) {} }
}
foreach tap $taps {
  lassign $tap r net side kind tx ty center
  set ty_track $track($r,$net,$side)
  switch $kind {
    strip - narrow {
      # widen the contact strip outwards: small devices fall short of the metal areas
      set out [expr {$tx < $center ? -1.0 : 1.0}]
      rect metal1 [expr {min($tx, $tx + 0.25 * $out)}] [expr {$ty - 0.3}] \
          [expr {max($tx, $tx + 0.25 * $out)}] [expr {$ty + 0.3}]
      if {$kind eq "narrow"} { square via1 [expr {$tx + 0.1 * $out}] $ty 0.3 0.3 }
      rect metal2 [expr {min($tx - 0.05 * $out, $tx + 0.7 * $out)}] [expr {$ty - 0.15}] \
          [expr {max($tx - 0.05 * $out, $tx + 0.7 * $out)}] [expr {$ty + 0.15}]
      square via2 $tx $ty 0.2 0.3
    }
    gate {
      square via2 $tx $ty 0.3 0.2
    }
    ring {
      square via1 $tx $ty 0.3 0.3
      square metal2 $tx $ty 0.4 0.4
      square via2 $tx $ty 0.3 0.3
    }
    m1pad {
      square via1 $tx $ty 0.3 0.3
      square metal2 $tx $ty 0.4 0.4
      square via2 $tx $ty 0.3 0.3
    }
    pad {
      square metal2 $tx $ty 0.4 0.4
      square via2 $tx $ty 0.3 0.3
    }
  }
  rect metal3 [expr {$tx - $stub_w / 2}] [expr {min($ty, $ty_track) - 0.15}] \
      [expr {$tx + $stub_w / 2}] [expr {max($ty, $ty_track) + 0.15}]
  square via3 $tx $ty_track 0.3 0.3
  lappend reach($r,$net,$side) $tx
}

# Capacitor columns above the top row's tracks
set cap_y0 [expr {$upper_top + 4.0}]
set cx 0.0
set column 0
set tallest 0
foreach capacitor $capacitors {
  lassign $capacitor net units
  for {set u 0} {$u < $units} {incr u} {
    place c${column}_$u cap_cmim [list w $cap_w l $cap_w] $cx [expr {$cap_y0 + $u * $cap_pitch}]
  }
  set tallest [expr {max($tallest, $units)}]
  set center [expr {$cx + ($cap_w + 1.2) / 2.0}]
  set ty_track $track($top,$net,up)
  set col_top [expr {$cap_y0 + ($units - 1) * $cap_pitch + $cap_w / 2.0}]
  rect metal6 [expr {$center - 1.0}] [expr {$ty_track - 0.8}] [expr {$center + 1.0}] $col_top
  square via5 $center $ty_track 0.9 0.9
  square metal5 $center $ty_track 1.3 1.3
  square via4 $center $ty_track 0.3 0.3
  lappend reach($top,$net,up) $center
  set cx [expr {$cx + $cap_pitch + 1.0}]
  incr column
}
set cap_right $cx

# Tie the bottom plates together with Metal5 bridges, under the slit width, and down to vss
set bridge_y [expr {$cap_y0 + $cap_w / 2.0 + 0.6}]
rect metal5 0.0 [expr {$bridge_y - 1.5}] [expr {$cap_right + 1.2}] [expr {$bridge_y + 1.5}]
for {set c 0} {$c < $column} {incr c} {
  set center [expr {$c * ($cap_pitch + 1.0) + ($cap_w + 1.2) / 2.0}]
  set units [lindex $capacitors $c 1]
  rect metal5 [expr {$center - 8.0}] $cap_y0 [expr {$center - 5.0}] \
      [expr {$cap_y0 + ($units - 1) * $cap_pitch + $cap_w}]
}
set vss_x [expr {$cap_right + 1.0}]
set ty_track $track($top,vss,up)
rect metal5 [expr {$vss_x - 0.2}] [expr {$ty_track - 0.2}] [expr {$vss_x + 0.2}] [expr {$bridge_y + 1.5}]
square via4 $vss_x $ty_track 0.3 0.3
lappend reach($top,vss,up) $vss_x

# Join each net that has tracks in several places with a Metal5 column at the left
set join_x -2.0
foreach key [lsort [array names reach]] {
  lassign [split $key ,] r net side
  lappend places($net) $key
}
foreach net [lsort [array names places]] {
  if {[llength $places($net)] < 2} continue
  set ys {}
  foreach key $places($net) {
    lassign [split $key ,] r net side
    set ty $track($r,$net,$side)
    lappend ys $ty
    lappend reach($key) $join_x
    square via4 $join_x $ty 0.3 0.3
  }
  set ys [lsort -real $ys]
  rect metal5 [expr {$join_x - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
      [expr {$join_x + 0.2}] [expr {[lindex $ys end] + 0.2}]
  set join_x [expr {$join_x - $join_pitch}]
}

# Draw the tracks and label the ports on the top row's
foreach key [array names reach] {
  lassign [split $key ,] r net side
  set xs [lsort -real $reach($key)]
  set ty $track($r,$net,$side)
  rect metal4 [expr {[lindex $xs 0] - 0.25}] [expr {$ty - $track_w / 2}] \
      [expr {[lindex $xs end] + 0.25}] [expr {$ty + $track_w / 2}]
}
foreach net $ports {
  set xl [lindex [lsort -real $reach($top,$net,up)] 0]
  set ty $track($top,$net,up)
  box [format %.3fum [expr {$xl - 0.15}]] [format %.3fum [expr {$ty - 0.15}]] \
      [format %.3fum [expr {$xl + 0.15}]] [format %.3fum [expr {$ty + 0.15}]]
  label $net FreeSans 0.2 0 0 0 c metal4
  port make
}

# Write the layout
select top cell
puts "xo_core: $count rows, $column capacitor columns"
puts "xo_core: bounding box [box values]"
writeall force
gds write xo_core.gds
quit -noprompt
