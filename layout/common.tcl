proc um {v} { return "${v}um" }

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# kit generator device as a subcell, centred on x y (um)
proc device {name dev x y args} {
  box [um $x] [um $y] [um $x] [um $y]
  magic::gencell sky130::$dev $name {*}$args
  select cell $name
  set b [select bbox]
  set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
  set h [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
  move to [um [format %.3f [expr {$x - $w / 2.0}]]] [um [format %.3f [expr {$y - $h / 2.0}]]]
  select clear
}

# port label on a metal rectangle of the top cell
proc pin {name layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name FreeSans 0.2 0 0 0 c $layer
  port make
}
