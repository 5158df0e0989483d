# make layout runs this with Magic from the project root and writes build/layout/pixel.gds

source layout/common.tcl

proc via12 {x y} {
  foreach {layer half} {met1 0.16 met2 0.16 via1 0.13} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
  }
}
foreach block {photoreceptor follower differencer comparators latch} {
  source layout/$block.tcl
}

# blocks, each drawn in pixel coordinates
foreach block {photoreceptor follower differencer comparators latch} {
  draw_$block
}

load pixel -silent
foreach block {photoreceptor follower differencer comparators latch} {
  box 0 0 0 0
  getcell $block child 0 0
  identify x$block
}

# rails, shared with the mirrored pixels above and below
rect met1 0 0 45 0.6
rect met1 0 44.4 45 45

# column lines
set columns {pr_bias 41.0 sf_bias 41.45 diff_bias 41.9 on_bias 42.35 off_bias 42.8 ack 43.5 req_on 43.95 req_off 44.4}
foreach {net x} $columns {
  rect met2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 45
}

# supply spines across the channel, and their straps to the rails
rect met1 0 19.6 40.4 20.0
rect met1 0 24.0 40.4 24.4
rect met2 0.1 0 0.4 24.4
rect met2 0.6 19.6 0.9 45
foreach {x y} {0.25 0.3 0.25 24.2 0.75 19.8 0.75 44.7} { via12 $x $y }

# bias lines along the channel, from each column line to its pin's met2 riser
# net, track y, pin x, pin edge y
set biases {
  off_bias  21.5 24.15 24.6
  on_bias   22.0 6.15  24.6
  diff_bias 22.5 30.15 24.6
  pr_bias   23.0 12.1  19.4
  sf_bias   23.5 13.45 19.4
}
foreach {net y x edge} $biases {
  set column [dict get $columns $net]
  rect met1 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$column + 0.13}] [expr {$y + 0.1}]
  via12 $column $y
  via12 $x $y
  if {$edge > $y} {
    rect met2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$edge + 0.3}]
  } else {
    rect met2 [expr {$x - 0.15}] [expr {$edge - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  }
}

# start line under the bias tracks, from the comparators' riser to both channel pull-downs
rect met1 2.84 20.2 36.03 20.55

# requests and acknowledge from the latch's right edge to their column lines
foreach {net y} {ack 31.6 req_off 35.75 req_on 40.2} {
  set column [dict get $columns $net]
  rect met1 40.2 [expr {$y - 0.15}] [expr {$column + 0.16}] [expr {$y + 0.15}]
  via12 $column $y
}

# ports
pin vss met1 0 0 45 0.6
pin vdd met1 0 44.4 45 45
pin pd met1 0 0.84 0.1 1.14
foreach {net x} $columns {
  pin $net met2 [expr {$x - 0.1}] 44.4 [expr {$x + 0.1}] 45
}

select top cell
gds write build/layout/pixel.gds
quit -noprompt
