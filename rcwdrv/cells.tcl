################################################################
# cells.tcl  cell characterisation on a refined slew and load grid
################################################################

namespace eval rcwdrv {
  variable cells
  array set cells {}
  variable table_names {cell_rise cell_fall rise_transition fall_transition}
  variable power_names {rise_power fall_power}
  variable arc_bound_pct 5.0
  variable arc_bound_ps  2.0

  # Centres are refined to half the bound, so that a sign-off draw near a
  # centre does not fail on solver noise. The gate stays the whole bound.
  variable refine_margin      0.5
  variable refine_round_limit 5

  # transient window over the estimated delay, least steps a run
  variable settle_factor 12.0
  variable steps_per_run 50.0

  variable stage_runs
  array set stage_runs {}
}

################################################################
# Grid and interpolation
################################################################

proc rcwdrv::geometric_axis { low high count } {
  if { $count < 2 || !($low > 0) || !($high > $low) } {
    fail 401 "geometric axis needs 0 < low < high and two points or more ($low, $high, $count)."
  }
  set axis {}
  set ratio [expr {pow(double($high) / $low, 1.0 / ($count - 1))}]
  for { set index 0 } { $index < $count - 1 } { incr index } {
    lappend axis [expr {$low * pow($ratio, $index)}]
  }
  lappend axis [expr {double($high)}]
  return $axis
}

# interval of x, end intervals beyond the axis
proc rcwdrv::axis_interval { axis x } {
  set last [expr {[llength $axis] - 2}]
  if { $last < 0 } {
    fail 402 "an axis needs two points or more."
  }
  for { set index 0 } { $index < $last } { incr index } {
    if { $x < [lindex $axis [expr {$index + 1}]] } {
      return $index
    }
  }
  return $last
}

# rows over the first axis
proc rcwdrv::bilinear { axis_1 axis_2 table x y } {
  set i [axis_interval $axis_1 $x]
  set j [axis_interval $axis_2 $y]
  set x0 [lindex $axis_1 $i]
  set x1 [lindex $axis_1 [expr {$i + 1}]]
  set y0 [lindex $axis_2 $j]
  set y1 [lindex $axis_2 [expr {$j + 1}]]
  set u [expr {($x - $x0) / double($x1 - $x0)}]
  set v [expr {($y - $y0) / double($y1 - $y0)}]
  set f00 [lindex $table $i $j]
  set f01 [lindex $table $i [expr {$j + 1}]]
  set f10 [lindex $table [expr {$i + 1}] $j]
  set f11 [lindex $table [expr {$i + 1}] [expr {$j + 1}]]
  return [expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01
                + $u * (1 - $v) * $f10 + $u * $v * $f11}]
}

# miss as a share of a bound, the arc bound unless another is given
proc rcwdrv::miss_ratio { predicted simulated {bound_pct ""} {bound_ps ""} } {
  variable arc_bound_pct
  variable arc_bound_ps
  if { $bound_pct eq "" } {
    set bound_pct $arc_bound_pct
    set bound_ps $arc_bound_ps
  }
  set bound [expr {max($bound_pct / 100.0 * abs($simulated), $bound_ps * 1e-12)}]
  return [expr {abs($predicted - $simulated) / $bound}]
}

# the row whose field is largest in size, the first of equals
proc rcwdrv::worst_row { rows field } {
  if { $rows eq {} } {
    fail 655 "worst_row: no rows to pick the worst $field from."
  }
  set worst [lindex $rows 0]
  foreach row [lrange $rows 1 end] {
    if { abs([dict get $row $field]) > abs([dict get $worst $field]) } {
      set worst $row
    }
  }
  return $worst
}

# Bilinear interpolation at a cell centre errs by about h^2/8 times the
# second derivative along each axis. The axis with the larger estimate,
# from second divided differences of the grid, is split.
proc rcwdrv::axis_at_fault { axis_1 axis_2 table i j } {
  set along_1 0.0
  set along_2 0.0
  foreach row [list $j [expr {$j + 1}]] {
    set column [lmap line $table {lindex $line $row}]
    set along_1 [expr {max($along_1, [curvature_error $axis_1 $column $i])}]
  }
  foreach line [list $i [expr {$i + 1}]] {
    set along_2 [expr {max($along_2, [curvature_error $axis_2 [lindex $table $line] $j])}]
  }
  return [expr {$along_1 >= $along_2 ? "slew" : "load"}]
}

proc rcwdrv::curvature_error { axis values interval } {
  set count [llength $axis]
  set width [expr {[lindex $axis [expr {$interval + 1}]] - [lindex $axis $interval]}]
  set worst 0.0
  foreach start [list [expr {$interval - 1}] $interval] {
    if { $start < 0 || $start + 2 >= $count } {
      continue
    }
    lassign [lrange $axis $start [expr {$start + 2}]] x0 x1 x2
    lassign [lrange $values $start [expr {$start + 2}]] f0 f1 f2
    set second [expr {2.0 * (($f2 - $f1) / ($x2 - $x1) - ($f1 - $f0) / ($x1 - $x0)) / ($x2 - $x0)}]
    set worst [expr {max($worst, abs($second) * $width * $width / 8.0)}]
  }
  return $worst
}

################################################################
# Characterisation
################################################################

rcwdrv::define_cmd_args "characterize_cell" {cell_name -corner corner_name [-kit kit_name] \
                                                [-slews count] [-loads count] [-rounds count] \
                                                [-jobs count]}

proc rcwdrv::characterize_cell { args } {
  return [lindex [characterize "characterize_cell" $args 1] 0]
}

rcwdrv::define_cmd_args "characterize_cells" {cell_names -corner corner_name [-kit kit_name] \
                                                 [-slews count] [-loads count] [-rounds count] \
                                                 [-jobs count]}

proc rcwdrv::characterize_cells { args } {
  return [characterize "characterize_cells" $args 0]
}

# the cell or cells that a command names, each once
proc rcwdrv::cell_names_argument { cmd argv single empty_id twice_id } {
  check_argc_eq1 $cmd $argv
  set names [expr {$single ? [list [lindex $argv 0]] : [lindex $argv 0]}]
  if { $names eq {} } {
    fail $empty_id "$cmd needs at least one cell name."
  }
  if { [llength [lsort -unique $names]] != [llength $names] } {
    fail $twice_id "$cmd names a cell twice ([join $names {, }])."
  }
  return $names
}

# one coroutine a cell, one job pool
proc rcwdrv::characterize { cmd argv single } {
  variable stage_runs
  parse_key_args $cmd argv keys {-corner -kit -slews -loads -rounds -jobs}
  set names [cell_names_argument $cmd $argv $single 412 413]
  require_keys $cmd keys {-corner}
  set kit [get_kit $cmd [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]]
  set kit_name [dict get $kit name]
  set corner [get_corner $cmd $kit_name $keys(-corner)]
  set corner_name [dict get $corner name]
  set options [dict create slews 8 loads 8 rounds [refine_rounds] jobs [spice::core_count]]
  foreach key [dict keys $options] {
    if { [info exists keys(-$key)] } {
      dict set options $key $keys(-$key)
    }
  }
  foreach key {slews loads} {
    if { [check_positive_integer $cmd -$key [dict get $options $key]] < 2 } {
      fail 403 "$cmd -$key must be 2 or more."
    }
  }
  check_count $cmd -rounds [dict get $options rounds]
  check_positive_integer $cmd -jobs [dict get $options jobs]

  # the limit found comes back, also on failure
  set hold [spice::hold_job_limit [dict get $options jobs]]
  set start [clock milliseconds]
  set tasks {}
  foreach name $names {
    lappend tasks $name [list rcwdrv::characterize_one $kit $corner $name $options]
  }
  try {
    spice::concurrently $tasks
  } finally {
    spice::release_job_limit $hold
  }
  set wall [expr {([clock milliseconds] - $start) / 1000.0}]

  # wall time of the kit and corner, over every call
  set key $kit_name,$corner_name
  if { ![info exists stage_runs($key)] } {
    set stage_runs($key) [dict create wall_seconds 0.0 jobs [dict get $options jobs]]
  }
  dict set stage_runs($key) wall_seconds [expr {[dict get $stage_runs($key) wall_seconds] + $wall}]
  dict set stage_runs($key) jobs [dict get $options jobs]
  if { [llength $names] > 1 } {
    progress "characterised [llength $names] cells at $corner_name in [format %.1f $wall] s"
  }
  return $names
}

proc rcwdrv::characterize_one { kit corner cell_name options } {
  variable cells
  variable arc_bound_pct
  variable arc_bound_ps
  variable refine_margin
  set start [clock milliseconds]
  set kit_name [dict get $kit name]
  set corner_name [dict get $corner name]
  set bench [cell_bench $kit $corner $cell_name]
  lassign [read_liberty_index_range [dict get $kit liberty] $cell_name] slew_low slew_high load_low load_high
  set slews [geometric_axis [expr {$slew_low * 1e-9}] [expr {$slew_high * 1e-9}] [dict get $options slews]]
  set loads [geometric_axis [expr {$load_low * 1e-12}] [expr {$load_high * 1e-12}] [dict get $options loads]]
  set stage "cells/$kit_name/$corner_name/$cell_name"
  progress "characterising $cell_name at $corner_name: [llength $slews] x [llength $loads] grid"

  # one ngspice session for the probe and every round
  set session "${kit_name}_${cell_name}_$corner_name"
  spice::with_session $session [deck_text $bench "$cell_name at $corner_name"] $kit_name $stage {
    # output current and light-load delay set each transient's window
    set bench [probe_cell $bench $session $slews $loads]

    # pin charge at the grid point nearest the middle
    set pin [list [lindex $slews [expr {[llength $slews] / 2 - 1}]] [lindex $loads [expr {[llength $loads] / 2 - 1}]]]
    set grid [refine_grid $cell_name $slews $loads [list rcwdrv::measure_points $bench $session] \
                  [dict get $options rounds] $pin]
  }
  set result [cell_result $bench $corner_name [dict get $corner voltage] $grid $pin]
  dict set result method [dict create start_slews [dict get $options slews] \
      start_loads [dict get $options loads] round_limit [dict get $options rounds] \
      bound_pct $arc_bound_pct bound_ps $arc_bound_ps margin $refine_margin]
  dict set result stats [spice::stage_stats $stage]
  dict set result wall_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
  set cells($kit_name,$corner_name,$cell_name) $result

  set share [format %.2f [dict get $grid worst ratio]]
  set rounds [expr {[llength [dict get $grid history]] - 1}]
  if { ![dict get $grid passed] } {
    warn 404 "$cell_name at $corner_name: grid cells still miss the bound after $rounds rounds\
              (worst $share of the bound); it is left out of the library."
  } elseif { ![dict get $grid margin_met] } {
    warn 414 "$cell_name at $corner_name: within the bound but not within half of it after $rounds rounds\
              (worst $share of the bound); it is written to the library."
  }
  return $cell_name
}

# tables and pin capacitance of a grid
proc rcwdrv::cell_result { bench corner_name vdd grid pin } {
  variable table_names
  variable power_names
  set tables [dict create]
  foreach name [concat $table_names $power_names] {
    dict set tables $name [table_of [dict get $grid slews] [dict get $grid loads] [dict get $grid simulated] $name]
  }
  set pin_values [dict get $grid simulated [point_key {*}$pin]]
  lassign [pin_capacitances [dict get $pin_values charge] $vdd] rise fall
  return [dict merge $bench [dict create corner $corner_name \
      slews [dict get $grid slews] loads [dict get $grid loads] tables $tables \
      rise_capacitance $rise fall_capacitance $fall worst [dict get $grid worst] \
      history [dict get $grid history] passed [dict get $grid passed] \
      margin_met [dict get $grid margin_met]]]
}

################################################################
# Refinement
################################################################

proc rcwdrv::refine_rounds {} {
  variable refine_round_limit
  return $refine_round_limit
}

proc rcwdrv::misses_over { misses ratio } {
  return [lmap miss $misses {expr {[dict get $miss ratio] > $ratio ? $miss : [continue]}}]
}

# The measure command takes the wanted points and a round tag and gives
# a dict from point key to table values. Only the pin point asks for the
# input charge.
proc rcwdrv::refine_grid { label slews loads measure {rounds ""} {pin {}} } {
  variable refine_margin
  if { $rounds eq "" } {
    set rounds [refine_rounds]
  }
  set simulated [dict create]
  set round 0
  set history {}
  while 1 {
    set wanted {}
    foreach slew $slews {
      foreach load $loads {
        if { ![dict exists $simulated [point_key $slew $load]] } {
          set charge [expr {$pin ne {} && $slew == [lindex $pin 0] && $load == [lindex $pin 1]}]
          lappend wanted [list $slew $load $charge]
        }
      }
    }
    foreach {slew load} [centre_list $slews $loads] {
      if { ![dict exists $simulated [point_key $slew $load]] } {
        lappend wanted [list $slew $load 0]
      }
    }
    progress "$label round $round: [llength $wanted] points"
    dict for {key value} [{*}$measure $wanted "r$round"] {
      dict set simulated $key $value
    }

    set misses [centre_misses $slews $loads $simulated]
    set failing [misses_over $misses 1.0]
    set over_margin [misses_over $misses $refine_margin]
    set worst [worst_row $misses ratio]
    lappend history [dict create round $round slews [llength $slews] loads [llength $loads] \
                       points [llength $wanted] failing [llength $failing] \
                       over_margin [llength $over_margin] worst $worst]
    progress "$label round $round: worst centre miss [format %.2f [dict get $worst ratio]] of the bound\
              ([dict get $worst table] at slew [format %.4g [expr {[dict get $worst slew] * 1e9}]] ns,\
              load [format %.4g [expr {[dict get $worst load] * 1e12}]] pF),\
              [llength $failing] cells over, [llength $over_margin] over half"
    if { $over_margin eq {} || $round >= $rounds } {
      break
    }
    incr round
    lassign [split_axes $slews $loads $simulated $over_margin] slews loads
  }
  return [dict create slews $slews loads $loads simulated $simulated history $history \
            worst $worst passed [expr {$failing eq {}}] margin_met [expr {$over_margin eq {}}]]
}

proc rcwdrv::point_key { slew load } {
  return [format "%.6e %.6e" $slew $load]
}

proc rcwdrv::centre_list { slews loads } {
  set list {}
  for { set i 0 } { $i < [llength $slews] - 1 } { incr i } {
    for { set j 0 } { $j < [llength $loads] - 1 } { incr j } {
      lappend list [expr {([lindex $slews $i] + [lindex $slews [expr {$i + 1}]]) / 2.0}] \
                   [expr {([lindex $loads $j] + [lindex $loads [expr {$j + 1}]]) / 2.0}]
    }
  }
  return $list
}

proc rcwdrv::table_of { slews loads points name } {
  set table {}
  foreach slew $slews {
    set row {}
    foreach load $loads {
      lappend row [dict get $points [point_key $slew $load] $name]
    }
    lappend table $row
  }
  return $table
}

proc rcwdrv::centre_misses { slews loads simulated } {
  variable table_names
  set tables [dict create]
  foreach name $table_names {
    dict set tables $name [table_of $slews $loads $simulated $name]
  }
  set misses {}
  for { set i 0 } { $i < [llength $slews] - 1 } { incr i } {
    for { set j 0 } { $j < [llength $loads] - 1 } { incr j } {
      set slew [expr {([lindex $slews $i] + [lindex $slews [expr {$i + 1}]]) / 2.0}]
      set load [expr {([lindex $loads $j] + [lindex $loads [expr {$j + 1}]]) / 2.0}]
      set centre [dict get $simulated [point_key $slew $load]]
      foreach name $table_names {
        set predicted [bilinear $slews $loads [dict get $tables $name] $slew $load]
        set actual [dict get $centre $name]
        lappend misses [dict create i $i j $j table $name slew $slew load $load \
                          predicted $predicted simulated $actual \
                          ratio [miss_ratio $predicted $actual]]
      }
    }
  }
  return $misses
}

# midpoint of each interval on its axis at fault
proc rcwdrv::split_axes { slews loads points misses } {
  set added_slews {}
  set added_loads {}
  foreach miss [lsort -real -decreasing -command {apply {{a b} {
      expr {[dict get $a ratio] < [dict get $b ratio] ? -1 : [dict get $a ratio] > [dict get $b ratio]}}}} $misses] {
    set i [dict get $miss i]
    set j [dict get $miss j]
    set table [table_of $slews $loads $points [dict get $miss table]]
    if { [axis_at_fault $slews $loads $table $i $j] eq "slew" } {
      lappend added_slews [expr {([lindex $slews $i] + [lindex $slews [expr {$i + 1}]]) / 2.0}]
    } else {
      lappend added_loads [expr {([lindex $loads $j] + [lindex $loads [expr {$j + 1}]]) / 2.0}]
    }
  }
  return [list [lsort -real -unique [concat $slews $added_slews]] \
               [lsort -real -unique [concat $loads $added_loads]]]
}

################################################################
# Benches
################################################################

# ports, function and SPICE lines
proc rcwdrv::cell_bench { kit corner cell_name } {
  set netlist_path [dict get $kit netlist]
  set ports [read_subckt_ports $netlist_path $cell_name]
  set functions [read_verilog_function [dict get $kit verilog] $cell_name]
  set area [read_lef_area [dict get $kit lef] $cell_name]
  if { [dict size $functions] != 1 } {
    fail 405 "$cell_name has [dict size $functions] outputs; only single-output cells are characterised."
  }
  set output [lindex [dict keys $functions] 0]
  set function [dict get $functions $output]
  set roles [dict get $kit supplies]
  set inputs {}
  foreach port $ports {
    if { $port ne $output && ![dict exists $roles $port] } {
      lappend inputs $port
    }
  }
  if { [llength $inputs] != 1 } {
    fail 406 "$cell_name has inputs [join $inputs {, }]; only single-input cells are characterised."
  }
  set input [lindex $inputs 0]
  set high [logic_value $function $input 1]
  set low [logic_value $function $input 0]
  if { $high == $low } {
    fail 407 "$cell_name: output $output does not depend on $input ($function)."
  }
  set sense [expr {$high ? "positive_unate" : "negative_unate"}]

  # supply nets by role
  set vdd [dict get $corner voltage]
  set nodes [dict create]
  foreach port $ports {
    if { [dict exists $roles $port] } {
      dict set nodes $port [expr {[dict get $roles $port] in {primary_power nwell} ? "vdd" : "0"}]
    }
  }
  set header [read_liberty_header [dict get $kit liberty]]
  return [dict create kit [dict get $kit name] cell $cell_name ports $ports input $input \
            output $output function $function sense $sense area $area nodes $nodes \
            roles $roles vdd $vdd header $header \
            model_header [model_header [dict get $kit name] $corner] \
            netlist [subckt_text $netlist_path $cell_name]]
}

proc rcwdrv::logic_value { function input value } {
  set text [regsub -all "\\m$input\\M" $function $value]
  if { [catch { expr $text } result] || $result ni {0 1} } {
    fail 408 "cannot evaluate function '$function' with $input = $value."
  }
  return $result
}

proc rcwdrv::instance_line { bench name input output } {
  set words [list $name]
  foreach port [dict get $bench ports] {
    if { $port eq [dict get $bench input] } {
      lappend words $input
    } elseif { $port eq [dict get $bench output] } {
      lappend words $output
    } else {
      lappend words [dict get $bench nodes $port]
    }
  }
  lappend words [dict get $bench cell]
  return [join $words " "]
}

# thresholds in volts
proc rcwdrv::bench_levels { bench } {
  set header [dict get $bench header]
  set vdd [dict get $bench vdd]
  set levels [dict create]
  foreach key [dict keys $header *_pct_*] {
    dict set levels $key [expr {$vdd * [dict get $header $key] / 100.0}]
  }
  return $levels
}

proc rcwdrv::full_ramp { bench slew } {
  set header [dict get $bench header]
  set span [expr {([dict get $header slew_upper_threshold_pct_rise]
                   - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
  return [expr {$slew * [dict get $header slew_derate_from_library] / $span}]
}

proc rcwdrv::deck_text { bench title } {
  set vdd [dict get $bench vdd]
  set supplies "Vsupply vdd 0 $vdd"
  return [spice::fill [spice::template arc_deck.sp] [dict create \
      title $title header [dict get $bench model_header] netlist [dict get $bench netlist] \
      supplies $supplies vdd $vdd input in output out load 1f \
      dut [instance_line $bench Xdut in out]] "arc_deck.sp"]
}

# output current, light-load delay and leakage
proc rcwdrv::probe_cell { bench session slews loads } {
  set vdd [dict get $bench vdd]
  set high [logic_value [dict get $bench function] [dict get $bench input] 1]
  set runs [spice::fill [spice::template probe.ctl] [dict create vdd $vdd \
      hold_high [expr {$high ? 0 : $vdd}] hold_low [expr {$high ? $vdd : 0}]] "probe.ctl"]
  append runs [arc_run $bench p0 [lindex $slews 0] [lindex $loads 0] [run_window $bench [lindex $slews 0] 2e-9] 0]
  set measured [spice::session_run $session probe $runs \
                  {i_high i_low leak_high leak_low gate_high d1_p0 d2_p0 s1_p0 s2_p0 e1_p0 e2_p0}]
  set where "the probe of session $session"
  check_settled $bench $measured p0 $where
  foreach key {i_high i_low} {
    if { !([dict get $measured $key] > 0) } {
      fail 409 "[dict get $bench cell]: no output current ($key = [dict get $measured $key]) in $where."
    }
  }
  return [dict merge $bench [probe_figures $vdd $measured] [leakage_powers $bench $measured $where]]
}

# Supply power with the input held low and high, and the cell's leakage,
# which adds the power that a high input source delivers into the gate.
# Internal energy is taken from the supply alone, so it subtracts only
# the supply part.
proc rcwdrv::leakage_powers { bench measured deck } {
  set vdd [dict get $bench vdd]
  set powers [dict create]
  foreach state {low high} {
    set current [dict get $measured leak_$state]
    if { !($current > 0) } {
      fail 417 "[dict get $bench cell]: with its input $state and its output free, the supply\
                delivers no current (leak_$state = $current A) in $deck."
    }
    dict set powers supply_leakage_$state [expr {$vdd * $current}]
  }
  dict set powers leakage_low [dict get $powers supply_leakage_low]
  dict set powers leakage_high [expr {[dict get $powers supply_leakage_high] + $vdd * [dict get $measured gate_high]}]
  return $powers
}

# The weaker edge sets the resistance and the slower edge the delay, so
# that no window is too short for either edge.
proc rcwdrv::probe_figures { vdd measured } {
  set current [expr {min([dict get $measured i_high], [dict get $measured i_low])}]
  return [dict create resistance [expr {$vdd / (2.0 * $current)}] \
            light_delay [expr {max(abs([dict get $measured d1_p0]), abs([dict get $measured d2_p0]))}] \
            isat_high [dict get $measured i_high] isat_low [dict get $measured i_low]]
}

# The window after each input edge is twelve times the estimated output
# delay, about twice what a 2% settle needs. The step is left to the
# truncation error control of the deck's options, up to a fiftieth of the
# run, because a fixed fine step spends most of its time on the input ramp
# and on the settled output.
proc rcwdrv::transient_window { bench slew load } {
  variable settle_factor
  set estimate [expr {[dict get $bench light_delay] + [stage_delay [dict get $bench resistance] 0.0 0.0 0.0 $load]}]
  return [run_window $bench $slew [expr {$settle_factor * $estimate}]]
}

proc rcwdrv::run_window { bench slew settle } {
  variable steps_per_run
  set window [dict create t_rise 10e-12 settle $settle]
  dict set window max_step [expr {[dict get [arc_times $bench $slew $window] stop] / $steps_per_run}]
  return $window
}

# input edge times of a run
proc rcwdrv::arc_times { bench slew window } {
  set ramp [full_ramp $bench $slew]
  set t_rise [dict get $window t_rise]
  set t_fall [expr {$t_rise + $ramp + [dict get $window settle]}]
  return [dict create ramp $ramp t_rise $t_rise t_fall $t_fall \
            stop [expr {$t_fall + $ramp + [dict get $window settle]}]]
}

# one control block, both edges
proc rcwdrv::arc_run { bench point slew load window charge } {
  set levels [bench_levels $bench]
  set settle [dict get $window settle]
  set times [arc_times $bench $slew $window]
  dict with times {}
  set first_rises [logic_value [dict get $bench function] [dict get $bench input] 1]
  set edge_1 [expr {$first_rises ? "rise" : "fall"}]
  set edge_2 [expr {$first_rises ? "fall" : "rise"}]
  set values [dict create point $point slew [format %.4e $slew] load [format %.4e $load] \
      vdd [dict get $bench vdd] input in output out edge_1 $edge_1 edge_2 $edge_2 \
      t_rise $t_rise ramp [format %.6e $ramp] width [format %.6e $settle] \
      period [format %.6e [expr {2.0 * $stop}]] t_fall [format %.6e $t_fall] stop [format %.6e $stop] \
      t_end [format %.6e [expr {$stop - 0.01 * $settle}]] \
      step [format %.4e [expr {$stop / 1000.0}]] \
      max_step [format %.4e [dict get $window max_step]] \
      v_in_rise [dict get $levels input_threshold_pct_rise] v_in_fall [dict get $levels input_threshold_pct_fall]]
  foreach {edge number} [list $edge_1 1 $edge_2 2] {
    dict set values v_out_$number [dict get $levels output_threshold_pct_$edge]
    set lower [dict get $levels slew_lower_threshold_pct_$edge]
    set upper [dict get $levels slew_upper_threshold_pct_$edge]
    dict set values v_start_$number [expr {$edge eq "rise" ? $lower : $upper}]
    dict set values v_end_$number [expr {$edge eq "rise" ? $upper : $lower}]
  }
  dict set values charge [expr {$charge ? [spice::fill [spice::template charge.ctl] $values "charge.ctl"] : ""}]
  return [spice::fill [spice::template arc_run.ctl] $values "arc_run.ctl"]
}

proc rcwdrv::check_settled { bench measured point deck } {
  set vdd [dict get $bench vdd]
  set first_rises [logic_value [dict get $bench function] [dict get $bench input] 1]
  set targets [expr {$first_rises ? [list $vdd 0.0] : [list 0.0 $vdd]}]
  foreach number {1 2} target $targets {
    set value [dict get $measured e${number}_$point]
    if { abs($value - $target) > 0.02 * $vdd } {
      fail 410 "[dict get $bench cell] point $point of $deck: the output ends edge $number at $value V, not within 2% of $target V."
    }
  }
}

# The source delivers the charge, so its current is negative while the
# input rises. Gives both charges as positive numbers.
proc rcwdrv::input_charges { bench measured point deck } {
  set rising [expr {-[dict get $measured q1_$point]}]
  set falling [dict get $measured q2_$point]
  if { !($rising > 0) || !($falling > 0) } {
    fail 411 "[dict get $bench cell] point $point of $deck: input charge has the wrong sign\
              (rising [format %.4g $rising] C, falling [format %.4g $falling] C)."
  }
  return [list $rising $falling]
}

# Energy of each output edge from the supply, less the leakage of the
# state after the edge over its window and, where the output rises, less
# the C*V^2 that the supply delivers to the load. The supply delivers
# current out of its positive node, so its integral is negated.
proc rcwdrv::internal_energies { bench measured point load times } {
  set vdd [dict get $bench vdd]
  set first_rises [logic_value [dict get $bench function] [dict get $bench input] 1]
  set windows [list [expr {[dict get $times t_fall] - [dict get $times t_rise]}] \
                    [expr {[dict get $times stop] - [dict get $times t_fall]}]]
  set energies [dict create]
  foreach number {1 2} state {high low} window $windows {
    set output_rises [expr {$number == 1 ? $first_rises : !$first_rises}]
    set supplied [expr {-$vdd * [dict get $measured w${number}_$point]}]
    set energy [expr {$supplied - [dict get $bench supply_leakage_$state] * $window}]
    if { $output_rises } {
      set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    dict set energies [expr {$output_rises ? "rise_power" : "fall_power"}] $energy
  }
  return $energies
}

# charge over swing, rise then fall
proc rcwdrv::pin_capacitances { charges vdd } {
  lassign $charges rising falling
  return [list [expr {$rising / double($vdd)}] [expr {$falling / double($vdd)}]]
}

# the points of one round as one block of the session
proc rcwdrv::measure_points { bench session wanted tag } {
  set runs ""
  set measures {}
  set members {}
  set index 0
  foreach want $wanted {
    lassign $want slew load charge
    set point "p$index"
    set window [transient_window $bench $slew $load]
    append runs [arc_run $bench $point $slew $load $window $charge]
    lappend measures d1_$point s1_$point e1_$point d2_$point s2_$point e2_$point w1_$point w2_$point
    if { $charge } {
      lappend measures q1_$point q2_$point
    }
    lappend members $point [list {*}$want [arc_times $bench $slew $window]]
    incr index
  }
  set measured [spice::session_run $session $tag $runs $measures]

  set where "block $tag of session $session"
  set first_rises [logic_value [dict get $bench function] [dict get $bench input] 1]
  set derate [dict get $bench header slew_derate_from_library]
  set out [dict create]
  foreach {point want} $members {
    lassign $want slew load charge times
    check_settled $bench $measured $point $where
    set edge_1 [expr {$first_rises ? "rise" : "fall"}]
    set edge_2 [expr {$first_rises ? "fall" : "rise"}]
    set value [dict create \
        cell_$edge_1 [dict get $measured d1_$point] cell_$edge_2 [dict get $measured d2_$point] \
        ${edge_1}_transition [expr {[dict get $measured s1_$point] / $derate}] \
        ${edge_2}_transition [expr {[dict get $measured s2_$point] / $derate}]]
    set value [dict merge $value [internal_energies $bench $measured $point $load $times]]
    if { $charge } {
      dict set value charge [input_charges $bench $measured $point $where]
    }
    dict set out [point_key $slew $load] $value
  }
  return $out
}

################################################################
# Results file
################################################################

rcwdrv::define_cmd_args "write_cells_json" {-corner corner_name [-kit kit_name] [-file path]}

proc rcwdrv::write_cells_json { args } {
  variable cells
  variable stage_runs
  package require json::write
  parse_key_args "write_cells_json" args keys {-corner -kit -file}
  check_argc_eq0 "write_cells_json" $args
  lassign [keyed_kit_corner "write_cells_json" keys] kit_name corner
  set corner_name [dict get $corner name]
  set path [expr {[info exists keys(-file)] ? $keys(-file)
                  : [file join $spice::build_dir $kit_name $corner_name cells.json]}]
  set names [lsort [array names cells "$kit_name,$corner_name,*"]]
  if { $names eq {} } {
    fail 415 "write_cells_json: no cell of $kit_name has been characterised at $corner_name."
  }
  if { ![info exists stage_runs($kit_name,$corner_name)] } {
    fail 416 "write_cells_json: the cells of $kit_name at $corner_name were not characterised by this run."
  }
  set run $stage_runs($kit_name,$corner_name)

  set entries {}
  set totals [dict create processes 0 cached 0 cpu_seconds 0.0 peak_kb 0]
  foreach key $names {
    set result $cells($key)
    set history {}
    foreach round [dict get $result history] {
      set worst [dict get $round worst]
      lappend history [json::write object round [dict get $round round] \
          slews [dict get $round slews] loads [dict get $round loads] \
          points [dict get $round points] failing [dict get $round failing] \
          over_margin [dict get $round over_margin] \
          worst_ratio [dict get $worst ratio] worst_table [json::write string [dict get $worst table]] \
          worst_slew_ns [expr {[dict get $worst slew] * 1e9}] worst_load_pf [expr {[dict get $worst load] * 1e12}]]
    }
    set delay_tables [json_tables $result {cell_rise cell_fall rise_transition fall_transition} 1e9]
    set energy_tables [json_tables $result {rise_power fall_power} 1e12]
    set method [dict get $result method]
    set stats [dict get $result stats]
    foreach figure {processes cached cpu_seconds} {
      dict set totals $figure [expr {[dict get $totals $figure] + [dict get $stats $figure]}]
    }
    dict set totals peak_kb [expr {max([dict get $totals peak_kb], [dict get $stats peak_kb])}]
    lappend entries [dict get $result cell] [json::write object \
        passed [json_bool [dict get $result passed]] \
        margin_met [json_bool [dict get $result margin_met]] \
        worst_ratio [dict get $result worst ratio] \
        method [json::write object start_slews [dict get $method start_slews] \
                    start_loads [dict get $method start_loads] round_limit [dict get $method round_limit] \
                    bound_pct [dict get $method bound_pct] bound_ps [dict get $method bound_ps] \
                    margin [dict get $method margin]] \
        sense [json::write string [dict get $result sense]] \
        function [json::write string [dict get $result function]] \
        area_um2 [dict get $result area] \
        slews_ns [json::write array {*}[lmap value [dict get $result slews] {expr {$value * 1e9}}]] \
        loads_pf [json::write array {*}[lmap value [dict get $result loads] {expr {$value * 1e12}}]] \
        rise_capacitance_pf [expr {[dict get $result rise_capacitance] * 1e12}] \
        fall_capacitance_pf [expr {[dict get $result fall_capacitance] * 1e12}] \
        isat_high_a [dict get $result isat_high] isat_low_a [dict get $result isat_low] \
        leakage_low_nw [expr {[dict get $result leakage_low] * 1e9}] \
        leakage_high_nw [expr {[dict get $result leakage_high] * 1e9}] \
        rounds [json::write array {*}$history] \
        delay_tables_ns $delay_tables energy_tables_pj $energy_tables \
        processes [dict get $stats processes] cached_decks [dict get $stats cached] \
        cpu_seconds [dict get $stats cpu_seconds] peak_kb [dict get $stats peak_kb] \
        wall_seconds [dict get $result wall_seconds]]
  }

  # stage figures of the kit and corner
  set stage [json::write object kit [json::write string $kit_name] corner [json::write string $corner_name] \
      temperature_c [dict get $corner temperature] cells [llength $names] wall_seconds [dict get $run wall_seconds] \
      cpu_seconds [dict get $totals cpu_seconds] processes [dict get $totals processes] \
      cached_decks [dict get $totals cached] peak_kb [dict get $totals peak_kb] \
      jobs [dict get $run jobs] cores [spice::core_count]]
  write_file_atomic $path "[json::write object stage $stage cells [json::write object {*}$entries]]\n"
  return $path
}

# rows over the slews, scaled
proc rcwdrv::json_tables { result names scale } {
  set tables {}
  foreach name $names {
    set rows [lmap row [dict get $result tables $name] {
      json::write array {*}[lmap value $row {expr {$value * $scale}}]
    }]
    lappend tables $name [json::write array {*}$rows]
  }
  return [json::write object {*}$tables]
}

proc rcwdrv::json_bool { value } {
  return [expr {$value ? "true" : "false"}]
}
