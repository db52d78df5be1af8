################################################################
# unseen.tcl  driver models against transistor level at unseen points
################################################################

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set bench_name unseen.tcl
source [file join $root flows bench_common.tcl]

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

# The buffer drives the geometric middle of its own characterised loads
# (50 fF on buf_16, 49 fF on sg13g2_buf_8), and the driver's input slew
# is the middle slew of the driver's grid.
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

# Every input of the kit and corner, checked, as one dict.
proc read_inputs { kit_name environment } {
  global kit_cells wire_layer root
  rcwdrv::check_member "unseen.tcl" kit $kit_name [dict keys $kit_cells]
  set kit [rcwdrv::get_kit "unseen.tcl" $kit_name]
  set corner [rcwdrv::signoff_corner $kit_name $environment]
  set corner_name [dict get $corner name]
  set cells [dict get $kit_cells $kit_name]
  set folder [file join build $kit_name $corner_name]
  set run [dict create kit_name $kit_name kit $kit corner $corner corner_name $corner_name \
      temperature [dict get $corner temperature] cells $cells layer [dict get $wire_layer $kit_name] \
      folder $folder tag [string map {- _} "${kit_name}_$corner_name"] \
      jobs [expr {max(1, [rcwdrv::spice::environment_jobs] / 2)}] \
      reference_stage unseen/$kit_name/$corner_name/reference \
      model_stage unseen/$kit_name/$corner_name/model \
      linear_stage unseen/$kit_name/$corner_name/linear]

  # pending rows over every kit and corner
  set every_cell {}
  set every_corner {}
  foreach name [rcwdrv::kit_names] {
    lappend every_cell {*}[dict get $kit_cells $name]
    lappend every_corner {*}[dict keys [dict get [rcwdrv::get_kit "unseen.tcl" $name] corners]]
  }
  set rows [rcwdrv::read_pending_rows [file join $root signoff pending] $every_cell $every_corner]
  dict set run pending_rows $rows

  # characterised cells and written models
  dict set run characterised [dict get [read_json_file [file join $folder cells.json] "cells.json"] cells]
  set drivers [read_json_file [file join $folder drivers.json] "drivers.json"]
  foreach key {left_out cells} {
    if { ![dict exists $drivers $key] } {
      rcwdrv::fail 972 "unseen.tcl: $folder/drivers.json has no $key."
    }
  }
  set left_out [lsort [dict keys [dict get $drivers left_out]]]
  rcwdrv::check_left_out $left_out $rows $corner_name $cells $folder/drivers.json
  dict set run drivers $drivers
  dict set run left_out $left_out

  # sign-off circuit files
  dict set run header [rcwdrv::read_text [dict get $environment header] "SIGNOFF_HEADER"]
  dict set run netlist [rcwdrv::read_text [dict get $environment netlist] "SIGNOFF_NETLIST"]

  foreach cell $cells {
    set bench [rcwdrv::cell_bench $kit $corner $cell]
    dict set run benches $cell $bench
    if { ![dict exists $run characterised $cell] } {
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
    dict set run models $cell [rcwdrv::read_text $path "driver model"]
  }
  return $run
}

################################################################
# Points
################################################################

proc wire_of { kit_name layer length temperature } {
  set width [dict get [rcwdrv::routing_layer "unseen.tcl" $kit_name $layer] width]
  return [rcwdrv::wire_values "unseen.tcl" $kit_name $layer $width $length $temperature]
}

proc scaled { values scale } {
  return [lmap value $values {expr {$value * $scale}}]
}

# each point with its name, wire tree, window and slew group
proc cell_points { run bench entry } {
  set slews [scaled [dict get $entry slews_ns] 1e-9]
  set groups [rcwdrv::scored_slews $slews]
  set points {}
  set index 0
  foreach point [rcwdrv::scored_points $slews] {
    dict with point {}
    set wire [wire_of [dict get $run kit_name] [dict get $run layer] $length [dict get $run temperature]]
    set wire_r [dict get $wire resistance]
    set wire_c [dict get $wire capacitance]
    set estimate [rcwdrv::unseen_estimate $entry [dict get $bench vdd] $slew $wire_r $wire_c $load]
    lappend points [dict create name p$index slew $slew length $length load $load \
        wire_r $wire_r wire_c $wire_c group [lsearch -exact $groups $slew] \
        tree [rcwdrv::wire_tree near out $wire_r $wire_c $::rcwdrv::unseen_sections] \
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

# Transistor-level references split over the pool, and for each cell
# its driver model and, where it is written, its Thevenin ramps.
proc cell_tasks { run } {
  dict with run {}
  set plan [dict create points {} references {} models {}]
  foreach cell $cells {
    set bench [dict get $benches $cell]
    set points [cell_points $run $bench [dict get $characterised $cell]]
    dict set plan points $cell $points
    set blocks [rcwdrv::slew_blocks $points]
    set tree [dict get [lindex $points 0] tree]
    set ladder [rcwdrv::rc_tree_spice $tree w]
    set title "$cell at $corner_name behind $layer"

    set circuit [rcwdrv::wire_circuit $bench "$title, transistor level" $header $netlist \
                   "[rcwdrv::cell_instance $bench Xdut in near]\n$ladder"]
    set part 0
    foreach part_blocks [rcwdrv::split_blocks $blocks $jobs] {
      dict lappend plan references ref/$cell/$part [session_task unseen_${tag}_${cell}_ref$part $circuit \
                                                      $kit_name $reference_stage $bench $part_blocks]
      incr part
    }

    set circuit [rcwdrv::wire_circuit $bench "$title, driver model" "* no device models" \
                   [dict get $models $cell] "[rcwdrv::cell_instance $bench Xdut in near ${cell}_csm]\n$ladder"]
    dict lappend plan models csm/$cell [session_task unseen_${tag}_${cell}_csm $circuit \
                                          $kit_name $model_stage $bench $blocks]

    if { $cell ni $left_out } {
      set circuit [rcwdrv::thevenin_circuit $bench "$title, Thevenin ramp" $tree]
      dict lappend plan models lin/$cell [list thevenin_session unseen_${tag}_${cell}_lin $circuit \
          $kit_name $linear_stage $bench $blocks [dict get $drivers cells $cell summary]]
    }
  }
  return $plan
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

# Transistor-level driver, wire and buffer, with the buffer as itself
# and as its model, both in the reference phase.
proc receiver_tasks { run } {
  global receiver_case
  dict with run {}
  set case [dict get $receiver_case $kit_name]
  dict with case {}
  set driver_bench [dict get $benches $driver]
  set buffer_bench [dict get $benches $buffer]
  set driver_entry [dict get $characterised $driver]
  set buffer_entry [dict get $characterised $buffer]
  set driver_slews [scaled [dict get $driver_entry slews_ns] 1e-9]
  set slew [lindex $driver_slews [expr {([llength $driver_slews] - 1) / 2}]]
  set buffer_loads [scaled [dict get $buffer_entry loads_pf] 1e-12]
  set load [rcwdrv::geometric_middle [lindex $buffer_loads 0] [lindex $buffer_loads end]]
  set wire [wire_of $kit_name $layer $length $temperature]
  set tree [rcwdrv::wire_tree near mid [dict get $wire resistance] [dict get $wire capacitance] \
              $::rcwdrv::unseen_sections]

  # The buffer's own input slew is not known before the run, so its part
  # of the estimate is taken at the slowest slew of its grid.
  set buffer_input [expr {1e-12 * [dict get $buffer_entry rise_capacitance_pf]}]
  set buffer_slews [scaled [dict get $buffer_entry slews_ns] 1e-9]
  set estimate [expr {[rcwdrv::unseen_estimate $driver_entry [dict get $driver_bench vdd] $slew \
                         [dict get $wire resistance] [dict get $wire capacitance] $buffer_input]
                      + [rcwdrv::unseen_estimate $buffer_entry [dict get $buffer_bench vdd] \
                           [lindex $buffer_slews end] 0.0 0.0 $load]}]

  set chain_bench [dict replace $driver_bench function [rcwdrv::chain_function $driver_bench $buffer_bench]]
  set point [dict create name r0 slew $slew length $length load $load tree "" \
               window [rcwdrv::wire_window $chain_bench $slew $estimate]]
  set chain "[rcwdrv::cell_instance $driver_bench Xdrv in near]\n[rcwdrv::rc_tree_spice $tree w]"
  set title "$driver behind $layer into $buffer at $corner_name"
  set reference [rcwdrv::wire_circuit $chain_bench "$title, transistor level" $header $netlist \
                   "$chain\n[rcwdrv::cell_instance $buffer_bench Xbuf mid out]"]
  set model [rcwdrv::wire_circuit $chain_bench "$title, buffer model" $header \
               "$netlist\n[dict get $models $buffer]" \
               "$chain\n[rcwdrv::cell_instance $buffer_bench Xbuf mid out ${buffer}_csm]"]
  set blocks [list r [list $point]]
  return [dict create case $case point $point tasks [list \
      receiver/reference [session_task unseen_${tag}_receiver_ref $reference $kit_name $reference_stage \
                            $chain_bench $blocks] \
      receiver/model [session_task unseen_${tag}_receiver_csm $model $kit_name $reference_stage \
                        $chain_bench $blocks]]]
}

# the buffer's model at both rail resistances, on the lightest and the
# heaviest point
proc rail_tasks { run points } {
  global rail_cell rail_values
  dict with run {}
  set cell [dict get $rail_cell $kit_name]
  set bench [dict get $benches $cell]
  set rail_points [lmap point [list [lindex [dict get $points $cell] 0] [lindex [dict get $points $cell] end]] {
    rcwdrv::fine_step $bench $point $::rcwdrv::rail_steps_per_run
  }]
  set ladder [rcwdrv::rc_tree_spice [dict get [lindex $rail_points 0] tree] w]
  set tasks {}
  foreach value $rail_values {
    set circuit [rcwdrv::wire_circuit $bench "$cell at $corner_name behind $layer, rrail $value" \
                   "* no device models" [dict get $models $cell] \
                   "[rcwdrv::cell_instance $bench Xdut in near ${cell}_csm rrail=$value]\n$ladder"]
    lappend tasks rail/$value [session_task unseen_${tag}_rail_$value $circuit $kit_name $model_stage \
                                 $bench [list r $rail_points]]
  }
  return [dict create cell $cell points $rail_points tasks $tasks]
}

# Driver models into the kit's own table loads at the kit's own table
# slews, where the kit's Liberty is at this corner's temperature.
proc kit_tasks { run } {
  global kit_tables
  dict with run {}
  set liberty [rcwdrv::read_liberty_tables [dict get $kit liberty] $cells $kit_tables]
  set enabled [expr {abs([dict get $liberty temperature] - $temperature) < 1e-9}]
  set plan [dict create enabled $enabled liberty $liberty points {} tasks {}]
  if { !$enabled } {
    return $plan
  }
  foreach cell $cells {
    set bench [dict get $benches $cell]
    set tables [dict get $liberty tables $cell]
    set kit_points [rcwdrv::kit_points $bench $tables "the kit's tables of $cell in [dict get $kit liberty]"]
    set blocks [dict get $kit_points blocks]
    set points [dict get $kit_points points]
    dict set plan points $cell $points
    set circuit [rcwdrv::wire_circuit $bench "$cell at $corner_name into the kit's loads, driver model" \
                   "* no device models" [dict get $models $cell] \
                   [rcwdrv::cell_instance $bench Xdut in out ${cell}_csm]]
    dict lappend plan tasks kit/$cell [session_task unseen_${tag}_${cell}_kit $circuit $kit_name \
                                         $model_stage $bench $blocks]
  }
  return $plan
}

################################################################
# Scores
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

# every cell's rows, worst share and place, and the pending verdict
proc cell_scores { run points results } {
  set rows {}
  set shares [dict create]
  set worst_rows [dict create]
  foreach cell [dict get $run cells] {
    set reference [dict create]
    dict for {name figures} $results {
      if { [string match ref/$cell/* $name] } {
        set reference [dict merge $reference $figures]
      }
    }
    set cell_rows [edge_rows $cell [dict get $points $cell] $reference [dict get $results csm/$cell]]
    set worst [rcwdrv::worst_share_row $cell_rows]
    dict set shares $cell [dict get $worst share]
    dict set worst_rows $cell $worst
    lappend rows {*}$cell_rows
  }
  set places [dict map {cell worst} $worst_rows {worst_place $worst}]
  return [dict create rows $rows shares $shares places $places \
      verdict [rcwdrv::pending_verdict $shares $places [dict get $run pending_rows] [dict get $run corner_name]] \
      histogram [rcwdrv::share_histogram [lmap row $rows {dict get $row share}]]]
}

# Thevenin ramps against the transistor level, on every written cell.
# The ramp keeps the input's ramp time, so its slew error mostly shows
# the edge that a cell sharpens, and the delay error is kept apart.
proc thevenin_totals { run rows results } {
  set worst [dict create fit 0.0 guess 0.0]
  set worst_delay [dict create fit 0.0 guess 0.0]
  set cells_json {}
  set scored {}
  foreach cell [dict get $run cells] {
    set cell_rows [lmap row $rows {expr {[dict get $row cell] eq $cell ? $row : [continue]}}]
    if { $cell ni [dict get $run left_out] } {
      set scores [rcwdrv::thevenin_scores $cell_rows [dict get $results lin/$cell]]
      set cell_rows [dict get $scores rows]
      foreach kind {fit guess} {
        dict set worst $kind [expr {max([dict get $worst $kind], [dict get $scores worst $kind])}]
        dict set worst_delay $kind [expr {max([dict get $worst_delay $kind], [dict get $scores worst_delay $kind])}]
      }
      lappend cells_json $cell [json::write object \
          fit_worst_pct [dict get $scores worst fit] guess_worst_pct [dict get $scores worst guess] \
          fit_delay_worst_pct [dict get $scores worst_delay fit] \
          guess_delay_worst_pct [dict get $scores worst_delay guess]]
    }
    lappend scored {*}$cell_rows
  }
  return [dict create rows $scored worst $worst worst_delay $worst_delay cells_json $cells_json]
}

################################################################
# Results file and figures
################################################################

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

proc rail_json { row point } {
  return [json::write object point [json::write string [dict get $row point]] \
      edge [json::write string [dict get $row edge]] slew_ps [ps [dict get $point slew]] \
      length_um [dict get $point length] load_ff [expr {[dict get $point load] * 1e15}] \
      delay_low_ps [ps [dict get $row low delay]] delay_high_ps [ps [dict get $row high delay]] \
      slew_low_ps [ps [dict get $row low slew]] slew_high_ps [ps [dict get $row high slew]] \
      delay_shift_pct [dict get $row shift_pct]]
}

proc kit_json { row } {
  return [json::write object cell [json::write string [dict get $row cell]] \
      table [json::write string [dict get $row table]] slew_ns [dict get $row slew] \
      load_pf [dict get $row load] kit_ps [ps [dict get $row kit]] model_ps [ps [dict get $row model]] \
      error_pct [dict get $row error_pct]]
}

################################################################
# Bench
################################################################

proc unseen { argv } {
  global rail_values root
  set start [clock milliseconds]
  set kit_name [arguments $argv]
  set environment [rcwdrv::signoff_environment [array get ::env]]
  source [file join $root flows corners.tcl]
  set run [read_inputs $kit_name $environment]
  dict with run {}
  rcwdrv::progress "unseen points of $kit_name at $corner_name, $jobs ngspice processes at once"

  # The references run before the models, so each has its own wall time.
  set plan [cell_tasks $run]
  set receiver [receiver_tasks $run]
  set rail [rail_tasks $run [dict get $plan points]]
  set kit_plan [kit_tasks $run]
  lassign [run_phase [concat [dict get $plan references] [dict get $receiver tasks]] $jobs] \
    results reference_wall
  lassign [run_phase [concat [dict get $plan models] [dict get $rail tasks] [dict get $kit_plan tasks]] $jobs] \
    model_results model_wall
  set results [dict merge $results $model_results]

  # scores
  set scores [cell_scores $run [dict get $plan points] $results]
  set verdict [dict get $scores verdict]
  set thevenin [thevenin_totals $run [dict get $scores rows] $results]
  set receiver_rows [edge_rows [dict get $receiver case buffer] [list [dict get $receiver point]] \
                       [dict get $results receiver/reference] [dict get $results receiver/model]]
  set receiver_share [dict get [rcwdrv::worst_share_row $receiver_rows] share]
  set shifts [rcwdrv::rail_shifts [dict get $results rail/[lindex $rail_values 0]] \
                [dict get $results rail/[lindex $rail_values 1]]]
  set kit_rows {}
  if { [dict get $kit_plan enabled] } {
    foreach cell $cells {
      lappend kit_rows {*}[rcwdrv::kit_table_errors $cell [dict get $kit_plan liberty tables $cell] \
                             [dict get $kit_plan points $cell] [dict get $results kit/$cell]]
    }
    set driver_median [rcwdrv::median [lmap row $kit_rows {expr {abs([dict get $row error_pct])}}]]
  }

  # progress report
  rcwdrv::progress "share histogram of $kit_name at $corner_name over [llength [dict get $scores rows]] figures:"
  foreach bin [dict get $scores histogram] {
    lassign $bin low high count
    rcwdrv::progress [format "  %4.1f to %-4s  %d" $low [expr {$high == Inf ? "over" : $high}] $count]
  }
  foreach cell $cells {
    rcwdrv::progress [format "%s: worst %.3f of the bound (%s)%s" $cell [dict get $scores shares $cell] \
        [dict get $scores places $cell] [expr {$cell in [dict get $verdict pending] ? ", pending" : ""}]]
  }
  set stats [rcwdrv::spice::stage_stats $reference_stage]
  rcwdrv::progress [format "references: %.1f CPU s in %d processes, %.1f s wall" \
                      [dict get $stats cpu_seconds] [dict get $stats processes] $reference_wall]

  # The results file is written before the verdict, so a failed one can
  # be read in it.
  set case [dict get $receiver case]
  set rail_points [dict get $rail points]
  rcwdrv::write_file_atomic [file join build drivers unseen_${kit_name}_$corner_name.json] "[json::write object \
      kit [json::write string $kit_name] corner [json::write string $corner_name] \
      temperature_c $temperature vdd_v [dict get $corner voltage] layer [json::write string $layer] \
      sections $::rcwdrv::unseen_sections \
      bound [json::write object pct $::rcwdrv::unseen_bound_pct ps $::rcwdrv::unseen_bound_ps] \
      worst_share [json_number [dict get $verdict worst]] shares [json::write object {*}[dict get $scores shares]] \
      pending [json_strings [dict get $verdict pending]] problems [json_strings [dict get $verdict problems]] \
      histogram [json::write array {*}[lmap bin [dict get $scores histogram] {
        lassign $bin low high count
        json::write object low $low high [expr {$high == Inf ? "null" : $high}] count $count
      }]] \
      points [json::write array {*}[lmap row [dict get $thevenin rows] {json_row $row}]] \
      receiver [json::write object driver [json::write string [dict get $case driver]] \
                  buffer [json::write string [dict get $case buffer]] layer [json::write string [dict get $case layer]] \
                  length_um [dict get $case length] slew_ps [ps [dict get $receiver point slew]] \
                  load_ff [expr {[dict get $receiver point load] * 1e15}] share $receiver_share \
                  rows [json::write array {*}[lmap row $receiver_rows {json_row $row}]]] \
      rail [json::write object cell [json::write string [dict get $rail cell]] low_ohm [lindex $rail_values 0] \
              high_ohm [lindex $rail_values 1] shift_pct [dict get $shifts worst] \
              rows [json::write array {*}[lmap row [dict get $shifts rows] {
                rail_json $row [lindex $rail_points [lsearch -exact -index 1 $rail_points [dict get $row point]]]
              }]]] \
      thevenin [json::write object fit_worst_pct [dict get $thevenin worst fit] \
                  guess_worst_pct [dict get $thevenin worst guess] \
                  fit_delay_worst_pct [dict get $thevenin worst_delay fit] \
                  guess_delay_worst_pct [dict get $thevenin worst_delay guess] \
                  not_modelled [json_strings $left_out] cells [json::write object {*}[dict get $thevenin cells_json]]] \
      driver_only [expr {[dict get $kit_plan enabled]
                         ? [json::write object median_pct $driver_median \
                              rows [json::write array {*}[lmap row $kit_rows {kit_json $row}]]] : "null"}] \
      runs [json::write object reference [json_stats $reference_stage $reference_wall] \
              model [json_stats $model_stage $model_wall] linear [json_stats $linear_stage $model_wall] \
              jobs $jobs wall_seconds [expr {([clock milliseconds] - $start) / 1000.0}]]]\n"

  # What is missing goes first, then the figures.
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
    figure_line share_$cell [dict get $scores shares $cell]
  }
  figure_line receiver_share $receiver_share
  figure_line rail_shift_pct [dict get $shifts worst]
  figure_line thevenin_fit_worst_pct [dict get $thevenin worst fit]
  figure_line thevenin_guess_worst_pct [dict get $thevenin worst guess]
  figure_line thevenin_fit_delay_worst_pct [dict get $thevenin worst_delay fit]
  figure_line thevenin_guess_delay_worst_pct [dict get $thevenin worst_delay guess]
  if { [dict get $kit_plan enabled] } {
    figure_line driver_median_pct $driver_median
  }
  if { [dict get $verdict problems] ne {} } {
    rcwdrv::fail 976 "unseen.tcl: [llength [dict get $verdict problems]] pending rows are wrong; see above."
  }
  if { [dict get $verdict worst] eq "" } {
    rcwdrv::fail 976 "unseen.tcl: every cell of $kit_name at $corner_name has a pending row, so no worst share\
                      is gated."
  }
}

if { [catch { unseen $argv } message] } {
  puts stderr $message
  exit 1
}
