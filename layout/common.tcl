proc um {v} { return "${v}um" }

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# moves instance name so that its bounding box is centred on x y (um)
proc centre {name x y} {
  select cell $name
  set b [select bbox]
  set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
  set h [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
  move to [um [format %.3f [expr {$x - $w / 2.0}]]] [um [format %.3f [expr {$y - $h / 2.0}]]]
  select clear
}

# kit generator device as a subcell, centred on x y
proc device {name dev x y args} {
  box [um $x] [um $y] [um $x] [um $y]
  magic::gencell sky130::$dev $name {*}$args
  centre $name $x $y
}

# the same, turned upright, for long devices
proc upright {name dev x y args} {
  device $name $dev $x $y {*}$args
  select cell $name
  clockwise 90
  centre $name $x $y
}

# square cut with its pads, centred on x y; layers lists each layer with its half width
proc via_stack {x y layers} {
  foreach {layer half} $layers {
    rect $layer [format %.3f [expr {$x - $half}]] [format %.3f [expr {$y - $half}]] \
      [format %.3f [expr {$x + $half}]] [format %.3f [expr {$y + $half}]]
  }
}

# poly contact up to li and mcon, centred on x y
proc gate_contact {x y} {
  rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
  rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
  rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# tap strip with one long contact up to li and mcon, the contact along x or along y
proc tap_strip {diff x1 y1 x2 y2 along {contact_inset 0.12} {li_inset 0.04}} {
  rect $diff $x1 $y1 $x2 $y2
  if {$along eq "x"} {
    set yc [expr {($y1 + $y2) / 2.0}]
    set c1 [format %.3f [expr {$yc - 0.085}]]
    set c2 [format %.3f [expr {$yc + 0.085}]]
    rect ${diff}cont [expr {$x1 + $contact_inset}] $c1 [expr {$x2 - $contact_inset}] $c2
    rect li [expr {$x1 + $li_inset}] $c1 [expr {$x2 - $li_inset}] $c2
    rect mcon [expr {$x1 + $contact_inset}] $c1 [expr {$x2 - $contact_inset}] $c2
  } else {
    set xc [expr {($x1 + $x2) / 2.0}]
    set c1 [format %.3f [expr {$xc - 0.085}]]
    set c2 [format %.3f [expr {$xc + 0.085}]]
    rect ${diff}cont $c1 [expr {$y1 + $contact_inset}] $c2 [expr {$y2 - $contact_inset}]
    rect li $c1 [expr {$y1 + $li_inset}] $c2 [expr {$y2 - $li_inset}]
    rect mcon $c1 [expr {$y1 + $contact_inset}] $c2 [expr {$y2 - $contact_inset}]
  }
}

# port label on a metal rectangle of the top cell
proc pin {name layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name FreeSans 0.2 0 0 0 c $layer
  port make
}
