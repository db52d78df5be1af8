################################################################
# unseen.tcl  driver models against transistor level at unseen points
################################################################

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require rcwdrv
package require json
package require json::write
cd $root

################################################################
# Cells and cases of each kit
################################################################

# Cells are listed longest first, because the pool starts their
# sessions in this order.
set kit_cells {
  sky130A    {sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__clkinv_4
              sky130_fd_sc_hd__inv_2}
  ihp-sg13g2 {sg13g2_buf_8 sg13g2_inv_1}
}

# scored wire, the middle layer of each kit's routing stack
set wire_layer {sky130A met3 ihp-sg13g2 Metal4}

set receiver_case {
  sky130A    {driver sky130_fd_sc_hd__inv_2 layer met1 length 3000.0 buffer sky130_fd_sc_hd__buf_16}
  ihp-sg13g2 {driver sg13g2_inv_1 layer Metal2 length 3000.0 buffer sg13g2_buf_8}
}

# The rail resistors are checked on the buffer, because its two stages
# carry four of them.
set rail_cell   {sky130A sky130_fd_sc_hd__buf_16 ihp-sg13g2 sg13g2_buf_8}
set rail_values {1e9 1e12}

set kit_tables {cell_rise cell_fall rise_transition fall_transition}

################################################################
# Inputs
################################################################

proc arguments { argv } {
  rcwdrv::parse_key_args "unseen.tcl" argv keys {-kit}
  rcwdrv::check_argc_eq0 "unseen.tcl" $argv
  rcwdrv::require_keys "unseen.tcl" keys {-kit}
  return $keys(-kit)
}

proc read_json_file { path what } {
  if { ![file readable $path] } {
    rcwdrv::fail 972 "unseen.tcl: no $what at $path; run 'make' first."
  }
  if { [catch { json::json2dict [rcwdrv::read_text $path $what] } parsed] } {
    rcwdrv::fail 972 "unseen.tcl: $what $path is not JSON: $parsed"
  }
  return $parsed
}

################################################################
# Points
################################################################

proc wire_of { kit_name layer length temperature } {
  set width [dict get [rcwdrv::routing_layer "unseen.tcl" $kit_name $layer] width]
  return [rcwdrv::wire_values "unseen.tcl" $kit_name $layer $width $length $temperature]
}

proc ns_list { values } {
  return [lmap value $values {expr {$value * 1e-9}}]
}

# each point with its name, wire tree, window and slew group
proc cell_points { bench entry kit_name layer temperature } {
  variable ::rcwdrv::unseen_sections
  set slews [ns_list [dict get $entry slews_ns]]
  set points {}
  set index 0
  set groups [rcwdrv::scored_slews $slews]
  foreach point [rcwdrv::scored_points $slews] {
    dict with point {}
    set wire [wire_of $kit_name $layer $length $temperature]
    set wire_r [dict get $wire resistance]
    set wire_c [dict get $wire capacitance]
    set estimate [rcwdrv::unseen_estimate $entry [dict get $bench vdd] $slew $wire_r $wire_c $load]
    lappend points [dict create name p$index slew $slew length $length load $load \
        wire_r $wire_r wire_c $wire_c group [lsearch -exact $groups $slew] \
        tree [rcwdrv::wire_tree near out $wire_r $wire_c $unseen_sections] \
        window [rcwdrv::wire_window $bench $slew $estimate]]
    incr index
  }
  return $points
}

################################################################
# Tasks
################################################################

proc session_task { name circuit kit_name stage bench blocks } {
  return [list rcwdrv::run_wire_session $name $circuit $kit_name $stage $bench $blocks]
}

# Runs the tasks in one pool and gives their results and wall time.
proc run_phase { tasks jobs } {
  set start [clock milliseconds]
  set hold [rcwdrv::spice::hold_job_limit $jobs]
  try {
    set results [rcwdrv::concurrently $tasks]
  } finally {
    rcwdrv::spice::release_job_limit $hold
  }
  return [list $results [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Thevenin ramps of every point, fitted Ro and guess, both edges
proc thevenin_session { name circuit kit_name stage bench blocks summary } {
  set figures [dict create]
  rcwdrv::spice::with_session $name $circuit $kit_name $stage {
    foreach {tag points} $blocks {
      set text ""
      set measures {}
      set members {}
      set previous ""
      foreach point $points {
        if { [dict get $point tree] ne $previous } {
          append text [rcwdrv::tree_alters [dict get $point tree]] "\n"
          set previous [dict get $point tree]
        }
        foreach kind {fit guess} {
          foreach edge {rise fall} {
            set member [dict get $point name]_${kind}_$edge
            set model [rcwdrv::thevenin_model $summary $kind $edge [dict get $point slew]]
            lassign [rcwdrv::thevenin_block $bench $member $point $edge $model] block_text block_measures
            append text $block_text "\n"
            lappend measures {*}$block_measures
            lappend members $member [dict get $point name] $kind $edge
          }
        }
      }
      set measured [rcwdrv::spice::session_run $name $tag $text $measures]
      foreach {member point kind edge} $members {
        dict set figures $point $kind $edge \
          [rcwdrv::thevenin_figures $bench $measured $member $edge "block $tag of session $name"]
      }
    }
  }
  return $figures
}

################################################################
# Figures
################################################################

proc edge_rows { cell points reference model } {
  set rows {}
  foreach point $points {
    set name [dict get $point name]
    foreach edge {rise fall} {
      set ref [dict get $reference $name $edge]
      set csm [dict get $model $name $edge]
      lappend rows [dict create cell $cell point $name slew [dict get $point slew] \
          length [dict get $point length] load [dict get $point load] edge $edge \
          delay_reference [dict get $ref delay] delay_model [dict get $csm delay] \
          slew_reference [dict get $ref slew] slew_model [dict get $csm slew]]
    }
  }
  return [rcwdrv::share_rows $rows]
}

# where a row's worst figure lies, in the words of a pending row
proc worst_place { row } {
  set figure [expr {[dict get $row delay_share] >= [dict get $row slew_share] ? "delay" : "slew"}]
  return [format "%s %s at slew %.4g ps, %.4g um, %.4g fF" [dict get $row edge] $figure \
            [ps [dict get $row slew]] [dict get $row length] [expr {[dict get $row load] * 1e15}]]
}

proc figure_line { name value } {
  puts [format "%s = %.6g" $name $value]
}

proc ps { seconds } {
  return [expr {$seconds * 1e12}]
}

proc json_row { row } {
  return [json::write object cell [json::write string [dict get $row cell]] \
      point [json::write string [dict get $row point]] edge [json::write string [dict get $row edge]] \
      slew_ps [ps [dict get $row slew]] length_um [dict get $row length] \
      load_ff [expr {[dict get $row load] * 1e15}] \
      delay_reference_ps [ps [dict get $row delay_reference]] delay_model_ps [ps [dict get $row delay_model]] \
      slew_reference_ps [ps [dict get $row slew_reference]] slew_model_ps [ps [dict get $row slew_model]] \
      delay_error_pct [rcwdrv::error_pct [dict get $row delay_model] [dict get $row delay_reference]] \
      slew_error_pct [rcwdrv::error_pct [dict get $row slew_model] [dict get $row slew_reference]] \
      delay_share [dict get $row delay_share] slew_share [dict get $row slew_share] share [dict get $row share] \
      {*}[thevenin_json $row]]
}

proc thevenin_json { row } {
  set fields {}
  foreach kind {fit guess} {
    if { [dict exists $row thevenin_$kind] } {
      set figures [dict get $row thevenin_$kind]
      lappend fields thevenin_$kind [json::write object delay_ps [ps [dict get $figures delay]] \
          slew_ps [ps [dict get $figures slew]] delay_error_pct [dict get $figures delay_error_pct] \
          slew_error_pct [dict get $figures slew_error_pct]]
    }
  }
  return $fields
}

proc json_stats { stages wall } {
  set cpu 0.0
  set processes 0
  set cached 0
  set peak 0
  foreach stage $stages {
    set stats [rcwdrv::spice::stage_stats $stage]
    set cpu [expr {$cpu + [dict get $stats cpu_seconds]}]
    incr processes [dict get $stats processes]
    incr cached [dict get $stats cached]
    set peak [expr {max($peak, [dict get $stats peak_kb])}]
  }
  return [json::write object cpu_seconds $cpu processes $processes cached_blocks $cached peak_kb $peak \
            wall_seconds $wall]
}

proc json_strings { values } {
  return [json::write array {*}[lmap value $values {json::write string $value}]]
}

################################################################
# Bench
################################################################

proc unseen { argv } {
  global kit_cells wire_layer receiver_case rail_cell rail_values kit_tables root
  set start [clock milliseconds]
  set kit_name [arguments $argv]
  set environment [rcwdrv::signoff_environment [array get ::env]]
  source [file join $root flows corners.tcl]
  rcwdrv::check_member "unseen.tcl" kit $kit_name [dict keys $kit_cells]
  set kit [rcwdrv::get_kit "unseen.tcl" $kit_name]
  set corner [rcwdrv::signoff_corner $kit_name $environment]
  set corner_name [dict get $corner name]
  set temperature [dict get $corner temperature]
  set cells [dict get $kit_cells $kit_name]
  set layer [dict get $wire_layer $kit_name]
  set folder [file join build $kit_name $corner_name]
  set jobs [expr {max(1, [rcwdrv::spice::environment_jobs] / 2)}]
  rcwdrv::progress "unseen points of $kit_name at $corner_name, $jobs ngspice processes at once"

  # pending rows over every kit and corner
  set every_cell {}
  set every_corner {}
  foreach name [rcwdrv::kit_names] {
    lappend every_cell {*}[dict get $kit_cells $name]
    lappend every_corner {*}[dict keys [dict get [rcwdrv::get_kit "unseen.tcl" $name] corners]]
  }
  set pending_rows [rcwdrv::read_pending_drivers [file join $root signoff pending] $every_cell $every_corner]

  # characterised cells and written models
  set characterised [dict get [read_json_file [file join $folder cells.json] "cells.json"] cells]
  set drivers [read_json_file [file join $folder drivers.json] "drivers.json"]
  foreach key {left_out cells} {
    if { ![dict exists $drivers $key] } {
      rcwdrv::fail 972 "unseen.tcl: $folder/drivers.json has no $key."
    }
  }
  set left_out [lsort [dict keys [dict get $drivers left_out]]]
  rcwdrv::check_left_out $left_out $pending_rows $corner_name $cells $folder/drivers.json

  # sign-off circuit files
  set header [rcwdrv::read_text [dict get $environment header] "SIGNOFF_HEADER"]
  set netlist [rcwdrv::read_text [dict get $environment netlist] "SIGNOFF_NETLIST"]

  set benches [dict create]
  set models [dict create]
  foreach cell $cells {
    set bench [rcwdrv::cell_bench $kit $corner $cell]
    dict set benches $cell $bench
    if { ![dict exists $characterised $cell] } {
      rcwdrv::fail 972 "unseen.tcl: $folder/cells.json has no cell $cell; run 'make' first."
    }
    if { $cell ni $left_out && ![dict exists $drivers cells $cell summary] } {
      rcwdrv::fail 973 "unseen.tcl: $folder/drivers.json has no summary of $cell."
    }
    rcwdrv::check_model_ports $bench [dict get $environment netlist] $cell "SIGNOFF_NETLIST cell"
    set path [file normalize [file join $folder drivers $cell.sp]]
    if { ![file readable $path] } {
      rcwdrv::fail 972 "unseen.tcl: no model of $cell at $path; run 'make' first."
    }
    rcwdrv::check_model_ports $bench $path ${cell}_csm "driver model"
    dict set models $cell [rcwdrv::read_text $path "driver model"]
  }

  ################################################################
  # Tasks of the kit and corner
  ################################################################

  set reference_stage unseen/$kit_name/$corner_name/reference
  set model_stage     unseen/$kit_name/$corner_name/model
  set linear_stage    unseen/$kit_name/$corner_name/linear
  set tag [string map {- _} "${kit_name}_$corner_name"]
  set tasks {}
  set model_tasks {}
  set points [dict create]
  foreach cell $cells {
    set bench [dict get $benches $cell]
    set entry [dict get $characterised $cell]
    set cell_points [cell_points $bench $entry $kit_name $layer $temperature]
    dict set points $cell $cell_points
    set blocks [rcwdrv::slew_blocks $cell_points]
    set tree [dict get [lindex $cell_points 0] tree]
    set ladder [rcwdrv::rc_tree_spice $tree w]

    # transistor level, split over the pool
    set circuit [rcwdrv::wire_circuit $bench "$cell at $corner_name behind $layer, transistor level" \
                   $header $netlist "[rcwdrv::cell_instance $bench Xdut in near]\n$ladder"]
    set part 0
    foreach part_blocks [rcwdrv::split_blocks $blocks $jobs] {
      lappend tasks ref/$cell/$part [session_task unseen_${tag}_${cell}_ref$part $circuit \
                                        $kit_name $reference_stage $bench $part_blocks]
      incr part
    }

    # driver model
    set circuit [rcwdrv::wire_circuit $bench "$cell at $corner_name behind $layer, driver model" \
                   "* no device models" [dict get $models $cell] \
                   "[rcwdrv::cell_instance $bench Xdut in near ${cell}_csm]\n$ladder"]
    lappend model_tasks csm/$cell [session_task unseen_${tag}_${cell}_csm $circuit \
                                      $kit_name $model_stage $bench $blocks]

    # linear models, for the cells that are written
    if { $cell ni $left_out } {
      set circuit [rcwdrv::thevenin_circuit $bench "$cell at $corner_name behind $layer, Thevenin ramp" $tree]
      lappend model_tasks lin/$cell [list thevenin_session unseen_${tag}_${cell}_lin $circuit $kit_name \
                                       $linear_stage $bench $blocks [dict get $drivers cells $cell summary]]
    }
  }

  # receiver: transistor-level driver, wire and buffer, the buffer as
  # itself and as its model
  set case [dict get $receiver_case $kit_name]
  set driver [dict get $case driver]
  set buffer [dict get $case buffer]
  set driver_bench [dict get $benches $driver]
  set buffer_bench [dict get $benches $buffer]
  set driver_entry [dict get $characterised $driver]
  set buffer_entry [dict get $characterised $buffer]
  set driver_slews [ns_list [dict get $driver_entry slews_ns]]
  set receiver_slew [lindex $driver_slews [expr {([llength $driver_slews] - 1) / 2}]]
  set buffer_loads [lmap value [dict get $buffer_entry loads_pf] {expr {$value * 1e-12}}]
  set receiver_load [rcwdrv::geometric_middle [lindex $buffer_loads 0] [lindex $buffer_loads end]]
  set wire [wire_of $kit_name [dict get $case layer] [dict get $case length] $temperature]
  set receiver_tree [rcwdrv::wire_tree near mid [dict get $wire resistance] [dict get $wire capacitance] \
                       $::rcwdrv::unseen_sections]
  set buffer_input [expr {1e-12 * [dict get $buffer_entry rise_capacitance_pf]}]
  set buffer_slews [ns_list [dict get $buffer_entry slews_ns]]
  set estimate [expr {[rcwdrv::unseen_estimate $driver_entry [dict get $driver_bench vdd] $receiver_slew \
                         [dict get $wire resistance] [dict get $wire capacitance] $buffer_input]
                      + [rcwdrv::unseen_estimate $buffer_entry [dict get $buffer_bench vdd] \
                           [lindex $buffer_slews end] 0.0 0.0 $receiver_load]}]

  # The chain's function is the buffer's of the driver's.
  set chain_bench [dict replace $driver_bench function \
      [regsub -all "\\m[dict get $buffer_bench input]\\M" [dict get $buffer_bench function] \
         "([dict get $driver_bench function])"]]
  set receiver_point [dict create name r0 slew $receiver_slew length [dict get $case length] \
                        load $receiver_load tree "" \
                        window [rcwdrv::wire_window $chain_bench $receiver_slew $estimate]]
  set chain "[rcwdrv::cell_instance $driver_bench Xdrv in near]\n[rcwdrv::rc_tree_spice $receiver_tree w]"
  set title "$driver behind [dict get $case layer] into $buffer at $corner_name"
  set circuit [rcwdrv::wire_circuit $chain_bench "$title, transistor level" $header $netlist \
                 "$chain\n[rcwdrv::cell_instance $buffer_bench Xbuf mid out]"]
  lappend tasks receiver/reference [session_task unseen_${tag}_receiver_ref $circuit \
                                      $kit_name $reference_stage $chain_bench [list r [list $receiver_point]]]
  set circuit [rcwdrv::wire_circuit $chain_bench "$title, buffer model" $header \
                 "$netlist\n[dict get $models $buffer]" \
                 "$chain\n[rcwdrv::cell_instance $buffer_bench Xbuf mid out ${buffer}_csm]"]
  lappend tasks receiver/model [session_task unseen_${tag}_receiver_csm $circuit \
                                  $kit_name $reference_stage $chain_bench [list r [list $receiver_point]]]

  # rail resistors on the lightest and the heaviest point
  set rail [dict get $rail_cell $kit_name]
  set rail_bench [dict get $benches $rail]
  set rail_points [lmap point [list [lindex [dict get $points $rail] 0] [lindex [dict get $points $rail] end]] {
    rcwdrv::fine_step $rail_bench $point $::rcwdrv::rail_steps_per_run
  }]
  foreach value $rail_values {
    set circuit [rcwdrv::wire_circuit $rail_bench "$rail at $corner_name behind $layer, rrail $value" \
                   "* no device models" [dict get $models $rail] \
                   "[rcwdrv::cell_instance $rail_bench Xdut in near ${rail}_csm rrail=$value]\n[rcwdrv::rc_tree_spice [dict get [lindex $rail_points 0] tree] w]"]
    lappend model_tasks rail/$value [session_task unseen_${tag}_rail_$value $circuit $kit_name \
                                       $model_stage $rail_bench [list r $rail_points]]
  }

  # driver-only runs against the kit's tables, where the kit's Liberty
  # is at this corner's temperature
  set kit_liberty [rcwdrv::read_liberty_tables [dict get $kit liberty] $cells $kit_tables]
  set driver_only [expr {abs([dict get $kit_liberty temperature] - $temperature) < 1e-9}]
  set kit_points [dict create]
  if { $driver_only } {
    foreach cell $cells {
      set bench [dict get $benches $cell]
      set tables [dict get $kit_liberty tables $cell]
      set rise [dict get $tables cell_rise]
      foreach name $kit_tables {
        foreach axis {slews loads} {
          if { [dict get $tables $name $axis] ne [dict get $rise $axis] } {
            rcwdrv::fail 975 "unseen.tcl: the $name table of $cell in [dict get $kit liberty] has other\
                              $axis than its cell_rise table."
          }
        }
      }
      set blocks [dict create]
      set index 0
      foreach slew [dict get $rise slews] row_rise [dict get $rise values] \
              row_fall [dict get $tables cell_fall values] {
        foreach load [dict get $rise loads] rise_delay $row_rise fall_delay $row_fall {
          set estimate [expr {1e-9 * max($rise_delay, $fall_delay)}]
          if { !($estimate > 0.0) } {
            rcwdrv::fail 975 "unseen.tcl: the kit's delay of $cell at $slew ns and $load pF is not positive."
          }
          set point [dict create name k$index slew [expr {$slew * 1e-9}] load [expr {$load * 1e-12}] \
                       tree "" window [rcwdrv::wire_window $bench [expr {$slew * 1e-9}] $estimate] \
                       kit_slew $slew kit_load $load]
          dict lappend blocks k[expr {$index / [llength [dict get $rise loads]]}] $point
          dict lappend kit_points $cell $point
          incr index
        }
      }
      set circuit [rcwdrv::wire_circuit $bench "$cell at $corner_name into the kit's loads, driver model" \
                     "* no device models" [dict get $models $cell] \
                     [rcwdrv::cell_instance $bench Xdut in out ${cell}_csm]]
      lappend model_tasks kit/$cell [session_task unseen_${tag}_${cell}_kit $circuit $kit_name \
                                       $model_stage $bench $blocks]
    }
  }

  # The references run before the models, so each has its own wall time.
  lassign [run_phase $tasks $jobs] results reference_wall
  lassign [run_phase $model_tasks $jobs] model_results model_wall
  set results [dict merge $results $model_results]

  ################################################################
  # Scores
  ################################################################

  set rows {}
  set shares [dict create]
  set cell_worst [dict create]
  foreach cell $cells {
    set reference [dict create]
    dict for {name figures} $results {
      if { [string match ref/$cell/* $name] } {
        set reference [dict merge $reference $figures]
      }
    }
    set cell_rows [edge_rows $cell [dict get $points $cell] $reference [dict get $results csm/$cell]]
    set worst [rcwdrv::worst_share_row $cell_rows]
    dict set shares $cell [dict get $worst share]
    dict set cell_worst $cell $worst
    lappend rows {*}$cell_rows
  }
  set places [dict map {cell worst} $cell_worst {worst_place $worst}]
  set verdict [rcwdrv::pending_verdict $shares $places $pending_rows $corner_name]
  set histogram [rcwdrv::share_histogram [lmap row $rows {dict get $row share}]]

  # receiver
  set receiver_rows [edge_rows $buffer [list $receiver_point] [dict get $results receiver/reference] \
                       [dict get $results receiver/model]]
  set receiver_share [dict get [rcwdrv::worst_share_row $receiver_rows] share]

  # rail resistors
  set rail [rcwdrv::rail_shifts [dict get $results rail/[lindex $rail_values 0]] \
              [dict get $results rail/[lindex $rail_values 1]]]
  set rail_shift [dict get $rail worst]
  set rail_rows {}
  foreach row [dict get $rail rows] {
    set point [lindex $rail_points [lsearch -exact -index 1 $rail_points [dict get $row point]]]
    lappend rail_rows [json::write object point [json::write string [dict get $row point]] \
        edge [json::write string [dict get $row edge]] slew_ps [ps [dict get $point slew]] \
        length_um [dict get $point length] load_ff [expr {[dict get $point load] * 1e15}] \
        delay_low_ps [ps [dict get $row low delay]] delay_high_ps [ps [dict get $row high delay]] \
        slew_low_ps [ps [dict get $row low slew]] slew_high_ps [ps [dict get $row high slew]] \
        delay_shift_pct [dict get $row shift_pct]]
  }

  # Thevenin ramps against the transistor level, on every written cell.
  # The ramp keeps the input's ramp time, so its slew error mostly shows
  # the edge that a cell sharpens, and the delay error is kept apart.
  set thevenin [dict create fit 0.0 guess 0.0]
  set thevenin_delay [dict create fit 0.0 guess 0.0]
  set thevenin_json {}
  set scored {}
  foreach cell $cells {
    set cell_rows [lmap row $rows {expr {[dict get $row cell] eq $cell ? $row : [continue]}}]
    if { $cell ni $left_out } {
      set scores [rcwdrv::thevenin_scores $cell_rows [dict get $results lin/$cell]]
      set cell_rows [dict get $scores rows]
      foreach kind {fit guess} {
        dict set thevenin $kind [expr {max([dict get $thevenin $kind], [dict get $scores worst $kind])}]
        dict set thevenin_delay $kind [expr {max([dict get $thevenin_delay $kind], \
                                                  [dict get $scores worst_delay $kind])}]
      }
      lappend thevenin_json $cell [json::write object \
          fit_worst_pct [dict get $scores worst fit] guess_worst_pct [dict get $scores worst guess] \
          fit_delay_worst_pct [dict get $scores worst_delay fit] \
          guess_delay_worst_pct [dict get $scores worst_delay guess]]
    }
    lappend scored {*}$cell_rows
  }
  set rows $scored

  # driver-only median
  set kit_rows {}
  if { $driver_only } {
    foreach cell $cells {
      lappend kit_rows {*}[rcwdrv::kit_table_errors $cell [dict get $kit_liberty tables $cell] \
                             [dict get $kit_points $cell] [dict get $results kit/$cell]]
    }
    set driver_median [rcwdrv::median [lmap row $kit_rows {expr {abs([dict get $row error_pct])}}]]
  }

  ################################################################
  # Report
  ################################################################

  rcwdrv::progress "share histogram of $kit_name at $corner_name over [llength $rows] figures:"
  foreach bin $histogram {
    lassign $bin low high count
    rcwdrv::progress [format "  %4.1f to %-4s  %d" $low [expr {$high == Inf ? "over" : $high}] $count]
  }
  foreach cell $cells {
    set worst [dict get $cell_worst $cell]
    rcwdrv::progress [format "%s: worst %.3f of the bound (%s)%s" $cell [dict get $worst share] \
        [dict get $places $cell] [expr {$cell in [dict get $verdict pending] ? ", pending" : ""}]]
  }
  set stats [rcwdrv::spice::stage_stats $reference_stage]
  rcwdrv::progress [format "references: %.1f CPU s in %d processes, %.1f s wall" \
                      [dict get $stats cpu_seconds] [dict get $stats processes] $reference_wall]

  # the results file goes first, so a failed verdict can be read in it
  set path [file join build drivers unseen_${kit_name}_$corner_name.json]
  rcwdrv::write_file_atomic $path "[json::write object \
      kit [json::write string $kit_name] corner [json::write string $corner_name] \
      temperature_c $temperature vdd_v [dict get $corner voltage] layer [json::write string $layer] \
      sections $::rcwdrv::unseen_sections \
      bound [json::write object pct $::rcwdrv::unseen_bound_pct ps $::rcwdrv::unseen_bound_ps] \
      worst_share [expr {[dict get $verdict worst] eq "" ? "null" : [dict get $verdict worst]}] \
      shares [json::write object {*}$shares] pending [json_strings [dict get $verdict pending]] \
      problems [json_strings [dict get $verdict problems]] \
      histogram [json::write array {*}[lmap bin $histogram {
        lassign $bin low high count
        json::write object low $low high [expr {$high == Inf ? "null" : $high}] count $count
      }]] \
      points [json::write array {*}[lmap row $rows {json_row $row}]] \
      receiver [json::write object driver [json::write string $driver] buffer [json::write string $buffer] \
                  layer [json::write string [dict get $case layer]] length_um [dict get $case length] \
                  slew_ps [ps $receiver_slew] load_ff [expr {$receiver_load * 1e15}] share $receiver_share \
                  rows [json::write array {*}[lmap row $receiver_rows {json_row $row}]]] \
      rail [json::write object cell [json::write string $rail] low_ohm [lindex $rail_values 0] \
              high_ohm [lindex $rail_values 1] shift_pct $rail_shift rows [json::write array {*}$rail_rows]] \
      thevenin [json::write object fit_worst_pct [dict get $thevenin fit] \
                  guess_worst_pct [dict get $thevenin guess] \
                  fit_delay_worst_pct [dict get $thevenin_delay fit] \
                  guess_delay_worst_pct [dict get $thevenin_delay guess] \
                  not_modelled [json_strings $left_out] cells [json::write object {*}$thevenin_json]] \
      driver_only [expr {$driver_only ? [json::write object median_pct $driver_median \
                                            rows [json::write array {*}[lmap row $kit_rows {
                                              json::write object cell [json::write string [dict get $row cell]] \
                                                table [json::write string [dict get $row table]] \
                                                slew_ns [dict get $row slew] load_pf [dict get $row load] \
                                                kit_ps [ps [dict get $row kit]] model_ps [ps [dict get $row model]] \
                                                error_pct [dict get $row error_pct]
                                            }]]] : "null"}] \
      runs [json::write object reference [json_stats [list $reference_stage] $reference_wall] \
              model [json_stats [list $model_stage] $model_wall] linear [json_stats [list $linear_stage] $model_wall] \
              jobs $jobs wall_seconds [expr {([clock milliseconds] - $start) / 1000.0}]]]\n"

  # figures
  foreach line [dict get $verdict missing] {
    puts stderr "missing pending row: $line"
  }
  foreach problem [dict get $verdict problems] {
    puts stderr "unseen.tcl: $problem"
  }
  if { [dict get $verdict worst] ne "" } {
    figure_line worst_share [dict get $verdict worst]
  }
  foreach cell $cells {
    figure_line share_$cell [dict get $shares $cell]
  }
  figure_line receiver_share $receiver_share
  figure_line rail_shift_pct $rail_shift
  figure_line thevenin_fit_worst_pct [dict get $thevenin fit]
  figure_line thevenin_guess_worst_pct [dict get $thevenin guess]
  figure_line thevenin_fit_delay_worst_pct [dict get $thevenin_delay fit]
  figure_line thevenin_guess_delay_worst_pct [dict get $thevenin_delay guess]
  if { $driver_only } {
    figure_line driver_median_pct $driver_median
  }
  if { [dict get $verdict problems] ne {} } {
    rcwdrv::fail 976 "unseen.tcl: [llength [dict get $verdict problems]] pending rows are wrong or missing; see above."
  }
  if { [dict get $verdict worst] eq "" } {
    rcwdrv::fail 976 "unseen.tcl: every cell of $kit_name at $corner_name has a pending row, so no worst share is gated."
  }
}

if { [catch { unseen $argv } message] } {
  puts stderr $message
  exit 1
}
