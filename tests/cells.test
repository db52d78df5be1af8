################################################################
# cells.test  interpolation, miss bounds and the pin bench
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Bilinear interpolation
################################################################

# f(x, y) = a + b x + c y + d x y is reproduced exactly by bilinear
# interpolation, and distinct coefficients give distinct corners.
proc plane { x y } {
  return [expr {1.5 - 2.25 * $x + 3.5 * $y + 0.75 * $x * $y}]
}

set slews {0.5 1.5 4.0}
set loads {2.0 3.0 7.0}
set plane_table [lmap x $slews { lmap y $loads { plane $x $y } }]

proc bilinear_check { x y } {
  set value [rcwdrv::bilinear $::slews $::loads $::plane_table $x $y]
  return [near $value [plane $x $y] 1e-12]
}

test cells-bilinear-first-intervals {exact off the grid in the first interval of both axes} -body {
  bilinear_check 0.9 2.4
} -result ok

test cells-bilinear-last-intervals {exact off the grid in the last interval of both axes} -body {
  bilinear_check 3.1 5.5
} -result ok

test cells-bilinear-mixed-intervals {exact with one axis in its first and one in its last interval} -body {
  list [bilinear_check 0.9 5.5] [bilinear_check 3.1 2.4]
} -result {ok ok}

test cells-bilinear-top-corner {exact at the top corner} -body {
  bilinear_check 4.0 7.0
} -result ok

test cells-bilinear-grid-point {exact at an inner grid point} -body {
  bilinear_check 1.5 3.0
} -result ok

test cells-axis-interval-top {the top value falls in the last interval} -body {
  list [rcwdrv::axis_interval $slews 4.0] [rcwdrv::axis_interval $slews 0.5] \
       [rcwdrv::axis_interval $slews 1.5] [rcwdrv::axis_interval {1 2 3 4} 4]
} -result {1 0 1 2}

test cells-geometric-axis {a geometric axis ends exactly at both limits} -body {
  set axis [rcwdrv::geometric_axis 1e-11 1.5e-9 8]
  list [llength $axis] [lindex $axis 0] [lindex $axis end] \
       [near [expr {[lindex $axis 1] / [lindex $axis 0]}] [expr {[lindex $axis 7] / [lindex $axis 6]}] 1e-9]
} -result {8 1e-11 1.5e-9 ok}

################################################################
# Miss bounds
################################################################

test cells-worst-miss-order {the larger ratio wins in either order} -body {
  set small [dict create table cell_rise ratio 0.8]
  set large [dict create table cell_fall ratio 1.3]
  list [dict get [rcwdrv::worst_miss [list $small $large]] table] \
       [dict get [rcwdrv::worst_miss [list $large $small]] table]
} -result {cell_fall cell_fall}

# At 100 ps the 5 % share (5 ps) is the bound, at 10 ps the 2 ps floor.
proc ratio_band { ratio } {
  if { $ratio > 1.0 && $ratio < 1.01 } {
    return "just above"
  } elseif { $ratio < 1.0 && $ratio > 0.99 } {
    return "just below"
  }
  return "ratio $ratio"
}

test cells-miss-ratio-percent {at 100 ps a miss just past 5 ps is over the bound} -body {
  list [ratio_band [rcwdrv::miss_ratio 105.02e-12 100e-12]] \
       [ratio_band [rcwdrv::miss_ratio 104.98e-12 100e-12]] \
       [ratio_band [rcwdrv::miss_ratio 94.98e-12 100e-12]]
} -result {{just above} {just below} {just above}}

test cells-miss-ratio-floor {at 10 ps a miss just past 2 ps is over the bound} -body {
  list [ratio_band [rcwdrv::miss_ratio 12.01e-12 10e-12]] \
       [ratio_band [rcwdrv::miss_ratio 11.99e-12 10e-12]] \
       [ratio_band [rcwdrv::miss_ratio 7.99e-12 10e-12]]
} -result {{just above} {just below} {just above}}

################################################################
# Axis at fault
################################################################

# Curved along one axis only, as x^2 plus a line in y or the reverse
set axis_1 {1.0 2.0 4.0}
set axis_2 {10.0 20.0 40.0}
set curved_1 [lmap x $axis_1 { lmap y $axis_2 { expr {$x * $x + 0.1 * $y} } }]
set curved_2 [lmap x $axis_1 { lmap y $axis_2 { expr {0.01 * $y * $y + $x} } }]

test cells-fault-slew {a table curved along axis 1 only is split on slew} -body {
  list [rcwdrv::axis_at_fault $axis_1 $axis_2 $curved_1 0 0] \
       [rcwdrv::axis_at_fault $axis_1 $axis_2 $curved_1 1 1]
} -result {slew slew}

test cells-fault-load {a table curved along axis 2 only is split on load} -body {
  list [rcwdrv::axis_at_fault $axis_1 $axis_2 $curved_2 0 0] \
       [rcwdrv::axis_at_fault $axis_1 $axis_2 $curved_2 1 1]
} -result {load load}

# The same tables with rows and columns swapped, and the axes with them.
proc transpose { table } {
  set out {}
  for { set column 0 } { $column < [llength [lindex $table 0]] } { incr column } {
    lappend out [lmap row $table { lindex $row $column }]
  }
  return $out
}

test cells-fault-swapped {swapping the axes of either table swaps the answer} -body {
  list [rcwdrv::axis_at_fault $axis_2 $axis_1 [transpose $curved_1] 0 1] \
       [rcwdrv::axis_at_fault $axis_2 $axis_1 [transpose $curved_2] 1 0]
} -result {load slew}

################################################################
# Pin capacitance bench
################################################################

# An ideal inverter with 5 fF on its input, so the input charge is
# 5 fF x 1.8 V on each edge and the output follows the input ramp.
set pin_point [list [list 1e-10 1e-14 1]]
set pin_options {points_per_deck 10 jobs 1}

proc pin_values {} {
  set results [rcwdrv::measure_points [ideal_bench] $::pin_point $::pin_options teststage t]
  return [dict get $results [rcwdrv::point_key 1e-10 1e-14]]
}

test cells-pin-capacitance {rise and fall pin capacitance are 5 fF} -body {
  lassign [dict get [pin_values] charge] rising falling
  list [near [expr {$rising / 1.8}] 5e-15 0.01] [near [expr {$falling / 1.8}] 5e-15 0.01]
} -result {ok ok}

test cells-pin-ideal-delay {an ideal inverter has no delay} -body {
  set values [pin_values]
  list [within [dict get $values cell_rise] 0.0 1e-12] [within [dict get $values cell_fall] 0.0 1e-12]
} -result {ok ok}

test cells-pin-ideal-transition {an ideal inverter passes the input slew} -body {
  set values [pin_values]
  list [near [dict get $values rise_transition] 1e-10 0.01] [near [dict get $values fall_transition] 1e-10 0.01]
} -result {ok ok}

cleanupTests

################################################################
# Settling and charge checks
################################################################

# The inverter output must end each edge within 2% of its rail (36 mV).
proc settled { first second } {
  set bench [dict create cell check function "(!A)" input A vdd 1.8]
  return [rcwdrv::check_settled $bench [dict create e1_p0 $first e2_p0 $second] p0 deck]
}

test cells-settled-inside {ends 35 mV from each rail pass} -body {
  settled 0.035 1.765
} -result {}

test cells-settled-first-edge-short {a first edge 36.5 mV from its rail, just past the limit, fails} -body {
  failure { settled 0.0365 1.8 } "edge 1"
} -result {410 {edge 1}}

test cells-settled-second-edge-short {a second edge 37 mV short of the rail fails} -body {
  failure { settled 0.0 1.763 } "edge 2"
} -result {410 {edge 2}}

# A buffer's first output edge rises, so the rails swap.
test cells-settled-buffer-rails {the rails follow the sense of the function} -body {
  set bench [dict create cell check function "A" input A vdd 1.8]
  failure { rcwdrv::check_settled $bench [dict create e1_p0 0.0 e2_p0 1.8] p0 deck } "edge 1"
} -result {410 {edge 1}}

################################################################
# Refinement step
################################################################

# Two failing cells, one curved along each axis, give one new point on
# each axis at the midpoint of its interval, whatever their order.
proc split_case { order } {
  set slews {1.0 2.0 4.0}
  set loads {10.0 20.0 40.0}
  set table [lmap x $slews { lmap y $loads { expr {$x * $x + 0.1 * $y} } }]
  set simulated [dict create]
  foreach x $slews row $table {
    foreach y $loads value $row {
      dict set simulated [rcwdrv::point_key $x $y] [dict create cell_rise $value]
    }
  }
  set along_slew [dict create i 1 j 0 table cell_rise ratio 1.4]
  set other [dict create i 0 j 1 table cell_rise ratio 1.1]
  set failing [expr {$order ? [list $along_slew $other] : [list $other $along_slew]}]
  return [rcwdrv::split_axes $slews $loads $simulated $failing]
}

test cells-split-midpoints {splits add the midpoint of each failing interval on its axis} -body {
  list [split_case 1] [split_case 0]
} -result {{{1.0 1.5 2.0 3.0 4.0} {10.0 20.0 40.0}} {{1.0 1.5 2.0 3.0 4.0} {10.0 20.0 40.0}}}

################################################################
# Input charge sense
################################################################

proc charges { rising_current_charge falling_charge } {
  set bench [dict create cell check]
  return [rcwdrv::input_charges $bench [dict create q1_p0 $rising_current_charge q2_p0 $falling_charge] p0 deck]
}

test cells-charge-sense {source charges of -9 fC and +9 fC give two positive charges} -body {
  charges -9e-15 9e-15
} -result {9e-15 9e-15}

test cells-charge-rising-swapped {a rising edge that returns charge to the source fails} -body {
  failure { charges 1e-21 9e-15 } "wrong sign"
} -result {411 {wrong sign}}

test cells-charge-falling-swapped {a falling edge that draws charge from the source fails} -body {
  failure { charges -9e-15 -1e-21 } "wrong sign"
} -result {411 {wrong sign}}
