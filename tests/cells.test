################################################################
# cells.test  interpolation, miss bounds and the pin bench
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Bilinear interpolation
################################################################

# No single bilinear function fits this table, and the four corners of
# every grid cell differ, so a wrong interval shows as a wrong value.
set slews {1.0 2.0 4.0 8.0}
set loads {10.0 20.0 40.0 80.0}
set corner_table {
  { 3.0  5.0 11.0 30.0}
  { 4.0  7.0 16.0 41.0}
  { 6.0 12.0 25.0 60.0}
  {13.0 21.0 47.0 99.0}
}

proc interpolated { x y } {
  return [rcwdrv::bilinear $::slews $::loads $::corner_table $x $y]
}

# expected values worked out from the four corners of each cell
test cells-bilinear-first-intervals {first interval of both axes} -body {
  within [interpolated 1.5 12.5] 4.125 1e-9
} -result ok

test cells-bilinear-inner-intervals {inner interval of both axes} -body {
  within [interpolated 3.0 25.0] 12.25 1e-9
} -result ok

test cells-bilinear-last-intervals {last interval of both axes} -body {
  within [interpolated 6.0 70.0] 68.625 1e-9
} -result ok

test cells-bilinear-mixed-intervals {first and last intervals crossed} -body {
  list [within [interpolated 1.25 50.0] 17.375 1e-9] [within [interpolated 7.0 15.0] 15.0 1e-9]
} -result {ok ok}

test cells-bilinear-below-range {below both axes, extrapolated from the first cell} -body {
  within [interpolated 0.5 5.0] 1.75 1e-9
} -result ok

test cells-bilinear-under-grid-point {just under an inner grid point on both axes} -body {
  within [interpolated 3.999 39.99] 24.989001 1e-9
} -result ok

test cells-bilinear-grid-points {inner grid point and top corner} -body {
  list [within [interpolated 4.0 40.0] 25.0 1e-12] [within [interpolated 8.0 80.0] 99.0 1e-12]
} -result {ok ok}

test cells-axis-interval-top {the top value falls in the last interval} -body {
  list [rcwdrv::axis_interval $slews 8.0] [rcwdrv::axis_interval $slews 0.5] \
       [rcwdrv::axis_interval $slews 2.0] [rcwdrv::axis_interval $slews 3.999] \
       [rcwdrv::axis_interval $slews 9.0]
} -result {2 0 1 1 2}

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
  list [dict get [rcwdrv::worst_row [list $small $large] ratio] table] \
       [dict get [rcwdrv::worst_row [list $large $small] ratio] table]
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

test cells-miss-ratio-given-bound {a bound given by value replaces the arc bound in both its figures} -body {
  list [ratio_band [rcwdrv::miss_ratio 110.02e-12 100e-12 10.0 4.0]] \
       [ratio_band [rcwdrv::miss_ratio 109.98e-12 100e-12 10.0 4.0]] \
       [ratio_band [rcwdrv::miss_ratio 14.01e-12 10e-12 10.0 4.0]] \
       [ratio_band [rcwdrv::miss_ratio 13.99e-12 10e-12 10.0 4.0]]
} -result {{just above} {just below} {just above} {just below}}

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

# Slew curvature lies only in load column 1 and load curvature only in
# slew row 1, so both neighbours of the cell must be read.
set far_curved {
  {1.0  1.0  1.0}
  {2.0  4.0  5.0}
  {4.0 16.0 25.0}
}

test cells-fault-far-neighbours {the curvature of the far column and row counts} -body {
  list [rcwdrv::axis_at_fault $axis_1 $axis_2 $far_curved 0 0] \
       [rcwdrv::axis_at_fault $axis_2 $axis_1 [transpose $far_curved] 0 0]
} -result {slew load}

# x^2 + y^2 on equal axes has equal estimates, and slew takes the tie
test cells-fault-tie {equal curvature on both axes is split on slew} -body {
  set square [lmap x $axis_1 { lmap y $axis_1 { expr {$x * $x + $y * $y} } }]
  list [rcwdrv::axis_at_fault $axis_1 $axis_1 $square 0 0] [rcwdrv::axis_at_fault $axis_1 $axis_1 $square 1 1]
} -result {slew slew}

# a two-point axis gives no curvature estimate, so the other axis is split
test cells-fault-two-point-axis {a two-point axis leaves the split to the curved axis} -body {
  set short {1.0 2.0}
  set curved_load [lmap x $short { lmap y $axis_2 { expr {0.01 * $y * $y + $x} } }]
  set curved_slew [lmap x $axis_1 { lmap y {10.0 20.0} { expr {$x * $x + 0.1 * $y} } }]
  list [rcwdrv::axis_at_fault $short $axis_2 $curved_load 0 1] \
       [rcwdrv::axis_at_fault $axis_1 {10.0 20.0} $curved_slew 1 0] \
       [rcwdrv::curvature_error $short {3.0 9.0} 0]
} -result {load slew 0.0}

################################################################
# Pin capacitance bench
################################################################

# An ideal inverter with 5 fF on its input, so the input charge is
# 5 fF x 1.8 V on each edge and the output follows the input ramp.
set pin_point [list [list 1e-10 1e-14 1]]

proc pin_values { {netlist ideal_inverter.sp} } {
  set bench [dict replace [ideal_bench] netlist [string trim [file_text [case $netlist]]]]
  set results [session_measure $bench pin_[file rootname $netlist] {
    rcwdrv::measure_points $bench $session $::pin_point t
  }]
  return [dict get $results [rcwdrv::point_key 1e-10 1e-14]]
}

test cells-pin-capacitance {rise and fall pin capacitance are 5 fF} -body {
  lassign [rcwdrv::pin_capacitances [dict get [pin_values] charge] 1.8] rise fall
  list [near $rise 5e-15 0.01] [near $fall 5e-15 0.01]
} -result {ok ok}

# 7 fF while the input rises and 5 fF while it falls
test cells-pin-capacitance-asymmetric {the rising edge gives the rise capacitance} -body {
  lassign [rcwdrv::pin_capacitances [dict get [pin_values ideal_inverter_asymmetric.sp] charge] 1.8] rise fall
  list [near $rise 7e-15 0.01] [near $fall 5e-15 0.01]
} -result {ok ok}

test cells-pin-ideal-delay {an ideal inverter has no delay} -body {
  set values [pin_values]
  list [within [dict get $values cell_rise] 0.0 1e-12] [within [dict get $values cell_fall] 0.0 1e-12]
} -result {ok ok}

test cells-pin-ideal-transition {an ideal inverter passes the input slew} -body {
  set values [pin_values]
  list [near [dict get $values rise_transition] 1e-10 0.01] [near [dict get $values fall_transition] 1e-10 0.01]
} -result {ok ok}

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

# x^2 + 0.01 y^2: the cell at slew interval 1 is most curved along slew,
# the cell at load interval 1 along load, so each gives one midpoint on
# its own axis, in either order.
proc split_case { order } {
  set slews {1.0 2.0 4.0}
  set loads {10.0 20.0 40.0}
  set simulated [dict create]
  foreach x $slews {
    foreach y $loads {
      dict set simulated [rcwdrv::point_key $x $y] [dict create cell_rise [expr {$x * $x + 0.01 * $y * $y}]]
    }
  }
  set along_slew [dict create i 1 j 0 table cell_rise ratio 1.4]
  set along_load [dict create i 0 j 1 table cell_rise ratio 1.1]
  set misses [expr {$order ? [list $along_slew $along_load] : [list $along_load $along_slew]}]
  return [rcwdrv::split_axes $slews $loads $simulated $misses]
}

test cells-split-midpoints {each miss adds the midpoint of its interval on its own axis} -body {
  list [split_case 1] [split_case 0]
} -result {{{1.0 2.0 3.0 4.0} {10.0 20.0 30.0 40.0}} {{1.0 2.0 3.0 4.0} {10.0 20.0 30.0 40.0}}}

################################################################
# Input charge sense
################################################################

proc charges { rising_current_charge falling_charge } {
  set bench [dict create cell check]
  return [rcwdrv::input_charges $bench [dict create q1_p0 $rising_current_charge q2_p0 $falling_charge] p0 deck]
}

test cells-charge-sense {source charges of -9 fC and +7.2 fC give two positive charges} -body {
  list [charges -9e-15 7.2e-15] [charges -7.2e-15 9e-15]
} -result {{9e-15 7.2e-15} {7.2e-15 9e-15}}

test cells-charge-rising-swapped {a rising edge that returns charge to the source fails} -body {
  failure { charges 1e-21 9e-15 } "wrong sign"
} -result {411 {wrong sign}}

test cells-charge-falling-swapped {a falling edge that draws charge from the source fails} -body {
  failure { charges -9e-15 -1e-21 } "wrong sign"
} -result {411 {wrong sign}}

# 9 fC and 7.2 fC over 1.8 V
test cells-pin-capacitance-division {charge over swing keeps rise and fall apart} -body {
  lassign [rcwdrv::pin_capacitances {9e-15 7.2e-15} 1.8] rise_1 fall_1
  lassign [rcwdrv::pin_capacitances {7.2e-15 9e-15} 1.8] rise_2 fall_2
  list [near $rise_1 5e-15 1e-9] [near $fall_1 4e-15 1e-9] [near $rise_2 4e-15 1e-9] [near $fall_2 5e-15 1e-9]
} -result {ok ok ok ok}

################################################################
# Probe figures
################################################################

# 1.8 V over twice the weaker current of 0.1 mA is 9 kohm
proc probe_case { i_high i_low d1 d2 } {
  return [rcwdrv::probe_figures 1.8 [dict create i_high $i_high i_low $i_low d1_p0 $d1 d2_p0 $d2]]
}

test cells-probe-weaker-current {the smaller output current sets the resistance} -body {
  list [within [dict get [probe_case 2e-4 1e-4 5e-12 8e-12] resistance] 9000.0 1e-6] \
       [within [dict get [probe_case 1e-4 2e-4 5e-12 8e-12] resistance] 9000.0 1e-6]
} -result {ok ok}

test cells-probe-slower-delay {the larger light-load delay sets the window} -body {
  list [within [dict get [probe_case 2e-4 1e-4 5e-12 -8e-12] light_delay] 8e-12 1e-18] \
       [within [dict get [probe_case 2e-4 1e-4 -8e-12 5e-12] light_delay] 8e-12 1e-18]
} -result {ok ok}

################################################################
# Refinement loop
################################################################

# Every table gets the value of the function, and the pin point a
# charge, so the loop runs without a deck.
proc synthetic_measure { function wanted tag } {
  lappend ::synthetic_wanted {*}$wanted
  set out [dict create]
  foreach want $wanted {
    lassign $want slew load charge
    set value [apply $function $slew $load]
    set point [dict create cell_rise $value cell_fall $value rise_transition $value fall_transition $value \
                 rise_power $value fall_power $value]
    if { $charge } {
      dict set point charge {9e-15 7.2e-15}
    }
    dict set out [rcwdrv::point_key $slew $load] $point
  }
  return $out
}

# q s^2 + 2 ps l + 1 ps on the unit square misses q/4 at the centre,
# under the 2 ps floor of the bound, so q = 8 ps gives a ratio of 1.
proc quadratic_grid { ratio rounds } {
  set q [expr {8e-12 * $ratio}]
  set function [list {slew load} [format {expr {%.17g * $slew * $slew + 2e-12 * $load + 1e-12}} $q]]
  return [rcwdrv::refine_grid case {0.0 1.0} {0.0 1.0} [list synthetic_measure $function] $rounds {0.0 1.0}]
}

proc grid_summary { grid } {
  return [list [dict get $grid passed] [dict get $grid margin_met] [llength [dict get $grid history]] \
               [format %.3f [dict get [lindex [dict get $grid history] 0] worst ratio]]]
}

test cells-refine-gate-over {a centre at 1.02 of the bound fails the cell} -body {
  grid_summary [quadratic_grid 1.02 0]
} -result {0 0 1 1.020}

test cells-refine-gate-under {a centre at 0.98 of the bound passes, short of the margin} -body {
  grid_summary [quadratic_grid 0.98 0]
} -result {1 0 1 0.980}

test cells-refine-margin-over {a centre at 0.52 of the bound is refined once more} -body {
  set grid [quadratic_grid 0.52 1]
  list {*}[grid_summary $grid] [dict get $grid slews] [format %.3f [dict get $grid worst ratio]]
} -result {1 1 2 0.520 {0.0 0.5 1.0} 0.130}

test cells-refine-margin-under {a centre at 0.48 of the bound ends the refinement} -body {
  grid_summary [quadratic_grid 0.48 1]
} -result {1 1 1 0.480}

# A kink at slew 1/3 is never a grid point, so each split only halves
# the miss and five rounds cannot reach the margin.
proc kinked_grid { args } {
  set function {{slew load} {expr {1e-9 * abs($slew - 1.0 / 3.0) + 1e-12 * $load}}}
  return [rcwdrv::refine_grid case {0.0 1.0} {0.0 1.0} [list synthetic_measure $function] {*}$args]
}

test cells-refine-round-limit {refinement stops after five rounds by default} -body {
  set grid [kinked_grid]
  list [dict get $grid passed] [llength [dict get $grid history]] [llength [dict get $grid slews]]
} -result {0 6 7}

test cells-refine-rounds-given {refinement stops after the rounds given} -body {
  set grid [kinked_grid 2]
  list [dict get $grid passed] [llength [dict get $grid history]]
} -result {0 3}

test cells-refine-pin-point {only the pin point asks for the input charge} -setup {
  set ::synthetic_wanted {}
} -body {
  quadratic_grid 0.48 0
  lmap want $::synthetic_wanted { expr {[lindex $want 2] ? [lrange $want 0 1] : [continue]} }
} -result {{0.0 1.0}}

# the pin point of the grid carries 9 fC rising and 7.2 fC falling
test cells-result-pin-capacitance {the cell result takes rise and fall capacitance from the pin point} -body {
  set grid [quadratic_grid 0.48 0]
  set result [rcwdrv::cell_result [dict create cell case] tt 1.8 $grid {0.0 1.0}]
  list [near [dict get $result rise_capacitance] 5e-15 1e-9] [near [dict get $result fall_capacitance] 4e-15 1e-9] \
       [dict get $result passed] [dict get $result margin_met] \
       [within [lindex [dict get $result tables cell_rise] 1 0] 4.84e-12 1e-20]
} -result {ok ok 1 1 ok}

################################################################
# Command arguments
################################################################

proc corner_setup {} {
  need_kit sky130A
  rcwdrv::define_corner tt_025C_1v80 -process tt -voltage 1.8 -temperature 25 -kit sky130A
}

test cells-cells-empty-list {an empty cell list fails} -setup corner_setup -body {
  failure { rcwdrv::characterize_cells {} -corner tt_025C_1v80 -kit sky130A } characterize_cells
} -result {412 characterize_cells}

test cells-cells-named-twice {a cell named twice fails} -setup corner_setup -body {
  failure { rcwdrv::characterize_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_2} \
              -corner tt_025C_1v80 -kit sky130A } twice
} -result {413 twice}

test cells-cells-unknown-cell {an unknown cell fails with the reader's error} -setup corner_setup -body {
  failure { rcwdrv::characterize_cells {nokit_inv} -corner tt_025C_1v80 -kit sky130A } nokit_inv
} -result {221 nokit_inv}

# inv_1 to inv_8 are one edit from inv_3, inv_12 and inv_16 two, and
# nine enable inverters three, of which einvn_0 to einvn_2 come first by
# name.
test cells-unknown-cell-short {an unknown sky130A cell fails in a short message naming the closest cells} -setup corner_setup -body {
  catch { rcwdrv::characterize_cell sky130_fd_sc_hd__inv_3 -corner tt_025C_1v80 -kit sky130A } message options
  list [dict get $options -errorcode] [expr {[string length $message] < 1000}] \
       [regexp -inline {no \.subckt .*$} $message]
} -result {{RCWDRV 221} 1 {{no .subckt sky130_fd_sc_hd__inv_3; 437 cells, closest: sky130_fd_sc_hd__inv_1,\
 sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__inv_6, sky130_fd_sc_hd__inv_8,\
 sky130_fd_sc_hd__inv_12, sky130_fd_sc_hd__inv_16, sky130_fd_sc_hd__einvn_0, sky130_fd_sc_hd__einvn_1,\
 sky130_fd_sc_hd__einvn_2.}}}

test cells-cells-too-few-slews {a one-slew grid fails} -setup corner_setup -body {
  failure { rcwdrv::characterize_cell sky130_fd_sc_hd__inv_2 -corner tt_025C_1v80 -kit sky130A -slews 1 } -slews
} -result {403 -slews}

################################################################
# Pool limit
################################################################

# A stand-in for characterize_one logs the limit in force as a cell
# starts and ends. A cell with a gate waits for it between the two.
proc limit_setup { before } {
  corner_setup
  set ::limit_saved [array get rcwdrv::stage_runs]
  rename rcwdrv::characterize_one ::limit_characterize_one
  proc rcwdrv::characterize_one { kit corner name options } {
    lappend ::limit_log "$name start [rcwdrv::spice::job_limit]"
    if { [info exists ::limit_gate($name)] } {
      rcwdrv::spice::await ::limit_gate($name)
    }
    lappend ::limit_log "$name end [rcwdrv::spice::job_limit]"
    return $name
  }
  set ::limit_log {}
  array unset ::limit_gate
  array unset ::limit_done
  rcwdrv::spice::set_job_limit $before
}

proc limit_cleanup {} {
  rename rcwdrv::characterize_one {}
  rename ::limit_characterize_one rcwdrv::characterize_one
  array unset rcwdrv::stage_runs
  array set rcwdrv::stage_runs $::limit_saved
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
}

# Calls a, b and c (-jobs 3, 5 and 4) start in that order, every cell
# waits at its gate, and the gates open in the order given, each after
# the call before it has returned.
proc overlapping_calls { ending } {
  set tasks {}
  foreach call {a b c} jobs {3 5 4} {
    set ::limit_gate(case_$call) 0
    set ::limit_done($call) 0
    lappend tasks $call [string map [list @CALL@ $call @JOBS@ $jobs] {
      rcwdrv::characterize_cells {case_@CALL@} -corner tt_025C_1v80 -kit sky130A -jobs @JOBS@
      lappend ::limit_log "@CALL@ returned [rcwdrv::spice::job_limit]"
      rcwdrv::spice::signal ::limit_done(@CALL@)
    }]
  }
  lappend tasks gates [list apply {{ending} {
    foreach call $ending {
      rcwdrv::spice::signal ::limit_gate(case_$call)
      rcwdrv::spice::await ::limit_done($call)
    }
  }} $ending]
  rcwdrv::concurrently $tasks
  return [list $::limit_log [rcwdrv::spice::job_limit]]
}

test cells-jobs-limit-single {a call runs at its -jobs and leaves the limit it found} -setup {
  limit_setup 3
} -body {
  rcwdrv::characterize_cells {case_a} -corner tt_025C_1v80 -kit sky130A -jobs 5
  set after [rcwdrv::spice::job_limit]
  set rcwdrv::spice::pool(limit) ""
  rcwdrv::characterize_cell case_b -corner tt_025C_1v80 -kit sky130A -jobs 4
  list $::limit_log $after [string equal $rcwdrv::spice::pool(limit) ""]
} -cleanup limit_cleanup -result {{{case_a start 5} {case_a end 5} {case_b start 4} {case_b end 4}} 3 1}

# The earliest call ends first, which must not put back the 6 it found
# under the later calls.
test cells-jobs-limit-first-ends {the least limit held is in force and the last call puts back 6} -setup {
  limit_setup 6
} -body {
  overlapping_calls {a b c}
} -cleanup limit_cleanup -result {{{case_a start 3} {case_b start 3} {case_c start 3} {case_a end 3}\
  {a returned 4} {case_b end 4} {b returned 4} {case_c end 4} {c returned 6}} 6}

test cells-jobs-limit-last-ends {the latest call ends first and the earliest keeps its limit} -setup {
  limit_setup 6
} -body {
  overlapping_calls {c b a}
} -cleanup limit_cleanup -result {{{case_a start 3} {case_b start 3} {case_c start 3} {case_c end 3}\
  {c returned 3} {case_b end 3} {b returned 3} {case_a end 3} {a returned 6}} 6}

test cells-jobs-limit-failed-cell {a call whose cell fails leaves the limit it found} -setup {
  corner_setup
  rcwdrv::spice::set_job_limit 3
} -body {
  list {*}[failure { rcwdrv::characterize_cells {nokit_inv} -corner tt_025C_1v80 -kit sky130A -jobs 5 } \
             nokit_inv] [rcwdrv::spice::job_limit]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {221 nokit_inv 3}

test cells-jobs-limit-unknown-corner {a call with an unknown corner leaves the limit it found} -setup {
  corner_setup
  rcwdrv::spice::set_job_limit 3
} -body {
  list {*}[failure { rcwdrv::characterize_cells {sky130_fd_sc_hd__inv_2} -corner nokit_corner -kit sky130A \
                       -jobs 5 } nokit_corner] [rcwdrv::spice::job_limit]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {207 nokit_corner 3}

test cells-json-no-cells {a corner without results writes no cells file} -setup {
  need_kit sky130A
  rcwdrv::define_corner ss_100C_1v60 -process ss -voltage 1.6 -temperature 100 -kit sky130A
  set path [file join $rcwtest::scratch json empty.json]
} -body {
  list {*}[failure { rcwdrv::write_cells_json -corner ss_100C_1v60 -kit sky130A -file $path } ss_100C_1v60] \
       [file exists $path]
} -result {415 ss_100C_1v60 0}

test cells-json-not-this-run {results not made by characterisation write no cells file} -setup {
  need_kit sky130A
  rcwdrv::define_corner ff_n40C_1v95 -process ff -voltage 1.95 -temperature -40 -kit sky130A
  set rcwdrv::cells(sky130A,ff_n40C_1v95,case_inv) [dict create cell case_inv]
  set path [file join $rcwtest::scratch json foreign.json]
} -body {
  list {*}[failure { rcwdrv::write_cells_json -corner ff_n40C_1v95 -kit sky130A -file $path } ff_n40C_1v95] \
       [file exists $path]
} -cleanup {
  array unset rcwdrv::cells sky130A,ff_n40C_1v95,*
} -result {416 ff_n40C_1v95 0}

cleanupTests
