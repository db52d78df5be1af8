################################################################
# report_drivers.tcl  driver-model report and its datasheet tables
################################################################

# bench limits and budgets of the specification
set unseen_bound_pct        $rcwdrv::unseen_bound_pct
set unseen_bound_ps         $rcwdrv::unseen_bound_ps
set rail_limit_pct          0.01
set driver_median_bound_pct 25.0
set references_budget_s     900.0

# spec rows of the bench and the results field that each is the worst of
set bench_rows {
  unseen_points      worst_share
  buffer_receiver    receiver_share
  rail_resistor      rail_shift_pct
  driver_only_median driver_median_pct
}

# Figures printed by the bench with six digits are compared with the
# results files to this share.
set printed_tolerance 1e-5

################################################################
# Readers
################################################################

# a list that may be empty
proc names { values where args } {
  set list [field $values $where {*}$args]
  if { [catch { llength $list }] } {
    stop "$where: [join $args .] is not a list."
  }
  return $list
}

# a, b and c
proc and_list { words } {
  if { [llength $words] < 2 } {
    return [join $words]
  }
  return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc close_to { value reference tolerance } {
  return [expr {abs($value - $reference) <= $tolerance * max(abs($value), abs($reference))}]
}

# one table grid of a stage, with its count checked against its span
proc read_grid { values where } {
  set grid [read_numbers $values $where {low_v high_v step_v}]
  foreach name {x_count y_count} {
    dict set grid $name [count $values $where $name]
  }
  dict with grid {
    if { !($step_v > 0.0) || !($high_v > $low_v) } {
      stop "$where: the grid from $low_v V to $high_v V in steps of $step_v V is not a rising grid."
    }
    set expected [expr {round(($high_v - $low_v) / $step_v) + 1}]
    if { $x_count != $expected || $y_count != $expected } {
      stop "$where: the grid is $x_count by $y_count points, where $low_v V to $high_v V in steps of\
            $step_v V gives $expected."
    }
  }
  return $grid
}

proc read_summary { values where } {
  set summary [read_numbers $values $where {ro_rise_mid_ohm ro_fall_mid_ohm guess_rise_ohm guess_fall_ohm
                                           co_ff cp_rise_ff cp_fall_ff cp_ff}]
  set slews [axis $values $where slews_ps]
  dict set summary slews_ps $slews
  foreach name {ro_rise_ohm ro_fall_ohm b_rise_ps b_fall_ps} {
    set list [numbers $values $where $name]
    if { [llength $list] != [llength $slews] } {
      stop "$where: $name holds [llength $list] values, not [llength $slews] (one a slew)."
    }
    dict set summary $name $list
  }

  # Ro at the middle slew, positive
  set middle [rcwdrv::middle_index [llength $slews]]
  dict set summary middle $middle
  foreach edge {rise fall} {
    set mid [dict get $summary ro_${edge}_mid_ohm]
    set listed [lindex [dict get $summary ro_${edge}_ohm] $middle]
    if { !($mid > 0.0) } {
      stop "$where: ro_${edge}_mid_ohm is $mid, not a positive resistance."
    }
    if { ![close_to $mid $listed 1e-9] } {
      stop "$where: ro_${edge}_mid_ohm is $mid, but ro_${edge}_ohm holds $listed at the middle slew\
            ([format %.4g [lindex $slews $middle]] ps)."
    }
  }
  return $summary
}

# written models of one kit and corner
proc read_drivers { kit corner } {
  set path build/$kit/$corner/drivers.json
  set values [read_json $path "run 'make' first."]
  foreach {name value} [list kit $kit corner $corner] {
    if { [field $values $path $name] ne $value } {
      stop "$path: $name is '[dict get $values $name]', not $value."
    }
  }
  set figures [read_numbers $values $path {temperature_c vdd_v}]
  set left_out [field $values $path left_out]
  if { [catch { dict size $left_out }] } {
    stop "$path: left_out is not a set of cells with their reasons."
  }
  dict set figures left_out $left_out

  set cells [dict create]
  set entries_of_cells [named_entries $values $path cells]
  foreach cell [lsort [dict keys $entries_of_cells]] {
    set entry [dict get $entries_of_cells $cell]
    set where "$path cell $cell"
    set figures_of_cell [read_numbers $entry $where {cpu_seconds wall_seconds peak_kb}]
    foreach name {processes cached_decks} {
      dict set figures_of_cell $name [count $entry $where $name]
    }
    foreach name {input output} {
      dict set figures_of_cell $name [field $entry $where $name]
    }

    # stages chained from the input to the output
    set nets [list [dict get $figures_of_cell input]]
    set grids {}
    set index 0
    foreach stage [entries $entry $where stages] {
      incr index
      set stage_where "$where stage $index"
      set gate [field $stage $stage_where gate]
      if { $gate ne [lindex $nets end] } {
        stop "$stage_where: gate is '$gate', not '[lindex $nets end]', the drain of the stage before it\
              or the cell's input."
      }
      lappend nets [field $stage $stage_where drain]
      foreach name {current gate_charge drain_charge} {
        dict lappend grids $name [read_grid [field $stage $stage_where $name] "$stage_where $name"]
      }
    }
    if { [lindex $nets end] ne [dict get $figures_of_cell output] } {
      stop "$where: the last stage drives '[lindex $nets end]', not the output\
            '[dict get $figures_of_cell output]'."
    }
    dict set figures_of_cell nets $nets
    dict set figures_of_cell grids $grids
    dict set figures_of_cell summary [read_summary [field $entry $where summary] "$where summary"]
    dict set cells $cell $figures_of_cell
  }
  foreach cell [dict keys $left_out] {
    if { [dict exists $cells $cell] } {
      stop "$path: $cell is both written and left out."
    }
  }
  dict set figures cells $cells
  return $figures
}

# characterisation CPU of each cell from cells.json
proc read_characterisation { kit corner } {
  set path build/$kit/$corner/cells.json
  set values [read_json $path "run 'make' first."]
  set cells [dict create]
  dict for {cell entry} [named_entries $values $path cells] {
    set where "$path cell $cell"
    dict set cells $cell [dict create cpu_seconds [number $entry $where cpu_seconds] \
                              cached_decks [count $entry $where cached_decks]]
  }
  return $cells
}

# one scored row, with its signed errors in percent of the bound
proc read_score_row { row where } {
  global unseen_bound_pct unseen_bound_ps
  set figures [dict create cell [field $row $where cell] point [field $row $where point]]
  set edge [field $row $where edge]
  if { $edge ni {rise fall} } {
    stop "$where: edge is '$edge', not rise or fall."
  }
  dict set figures edge $edge
  set figures [dict merge $figures [read_numbers $row $where {slew_ps length_um load_ff delay_reference_ps
      delay_model_ps slew_reference_ps slew_model_ps delay_share slew_share share}]]
  dict with figures {
    foreach figure {delay slew} {
      set reference [set ${figure}_reference_ps]
      set model [set ${figure}_model_ps]
      # A slow input edge can give a negative delay.
      if { $reference == 0.0 || ($figure eq "slew" && $reference < 0.0) } {
        stop "$where: ${figure}_reference_ps is $reference, so it has no relative error."
      }
      set bound [expr {max($unseen_bound_pct / 100.0 * abs($reference), $unseen_bound_ps)}]
      set signed [expr {100.0 * ($model - $reference) / $bound}]
      if { abs(abs($signed) / 100.0 - [set ${figure}_share]) > 1e-6 } {
        stop [format "%s: %s_share is %.6g, but the model and reference give %.6g of the bound." \
                  $where $figure [set ${figure}_share] [expr {abs($signed) / 100.0}]]
      }
      dict set figures ${figure}_signed_pct $signed
      dict set figures ${figure}_error_pct [expr {100.0 * ($model - $reference) / abs($reference)}]
    }
    if { $share != max($delay_share, $slew_share) } {
      stop "$where: share is $share, not the larger of delay_share $delay_share and slew_share $slew_share."
    }
  }
  return $figures
}

proc read_runs { values where } {
  set runs [dict create]
  foreach name {reference model linear} {
    set stage_where "$where $name"
    set stage [field $values $where $name]
    set figures [read_numbers $stage $stage_where {cpu_seconds peak_kb wall_seconds}]
    foreach count_name {processes cached_blocks} {
      dict set figures $count_name [count $stage $stage_where $count_name]
    }
    dict set runs $name $figures
  }
  dict set runs jobs [count $values $where jobs]
  dict set runs wall_seconds [number $values $where wall_seconds]
  return $runs
}

# results of the unseen-point bench at one kit and corner
proc read_unseen { kit corner reference } {
  global unseen_bound_pct unseen_bound_ps
  set path build/drivers/unseen_${kit}_$corner.json
  set values [read_json $path "run 'make signoff' first."]
  foreach {name value} [list kit $kit corner $corner] {
    if { [field $values $path $name] ne $value } {
      stop "$path: $name is '[dict get $values $name]', not $value."
    }
  }
  foreach {name value} [list pct $unseen_bound_pct ps $unseen_bound_ps] {
    if { [number $values $path bound $name] != $value } {
      stop "$path: bound.$name is [dict get $values bound $name], not the $value that the report states."
    }
  }
  set figures [dict create layer [field $values $path layer] sections [count $values $path sections] \
                   worst_share [number $values $path worst_share] pending [names $values $path pending]]
  set problems [names $values $path problems]
  if { $problems ne {} } {
    stop "$path lists problems of the pending rows, so the bench failed: [join $problems { }]"
  }

  # scored rows by cell
  set shares [named_entries $values $path shares]
  dict for {cell share} $shares {
    number $shares "$path shares" $cell
  }
  dict set figures shares $shares
  set rows [dict create]
  set index 0
  foreach row [entries $values $path points] {
    set where "$path points row [incr index]"
    set scored [read_score_row $row $where]
    set cell [dict get $scored cell]
    if { ![dict exists $shares $cell] } {
      stop "$where is of cell '$cell', which shares does not list."
    }
    dict lappend rows $cell $scored
  }
  foreach cell [lsort [dict keys $shares]] {
    set share [dict get $shares $cell]
    if { ![dict exists $rows $cell] } {
      stop "$path has no scored row of $cell."
    }
    set worst [rcwdrv::worst_row [dict get $rows $cell] share]
    if { ![close_to [dict get $worst share] $share 1e-9] } {
      stop "$path: shares.$cell is $share, but its worst row has [dict get $worst share]."
    }
    dict set figures worst $cell $worst
  }
  dict set figures rows $rows

  # buffer as a receiver
  set where "$path receiver"
  set receiver [field $values $path receiver]
  set case [dict create driver [field $receiver $where driver] buffer [field $receiver $where buffer] \
                layer [field $receiver $where layer]]
  set case [dict merge $case [read_numbers $receiver $where {length_um slew_ps load_ff share}]]
  set index 0
  dict set case rows [lmap row [entries $receiver $where rows] {
    read_score_row $row "$where row [incr index]"
  }]
  dict set figures receiver $case

  # rail resistors
  set where "$path rail"
  set rail [field $values $path rail]
  set figures_of_rail [dict create cell [field $rail $where cell]]
  set figures_of_rail [dict merge $figures_of_rail [read_numbers $rail $where {low_ohm high_ohm shift_pct}]]
  set index 0
  dict set figures_of_rail rows [lmap row [entries $rail $where rows] {
    set row_where "$where row [incr index]"
    dict merge [dict create point [field $row $row_where point] edge [field $row $row_where edge]] \
        [read_numbers $row $row_where {slew_ps length_um load_ff delay_low_ps delay_high_ps delay_shift_pct}]
  }]
  dict set figures rail $figures_of_rail

  # Thevenin ramps of the written cells
  set where "$path thevenin"
  set thevenin [field $values $path thevenin]
  set fields {fit_worst_pct guess_worst_pct fit_delay_worst_pct guess_delay_worst_pct}
  set figures_of_thevenin [read_numbers $thevenin $where $fields]
  dict set figures_of_thevenin not_modelled [names $thevenin $where not_modelled]
  set modelled [field $thevenin $where cells]
  if { [catch { dict size $modelled }] } {
    stop "$where: cells is not a set of named entries."
  }
  dict for {cell entry} $modelled {
    dict set figures_of_thevenin cells $cell [read_numbers $entry "$where cell $cell" $fields]
  }
  dict set figures thevenin $figures_of_thevenin

  # driver-only median where the kit ships a library
  if { $reference } {
    dict set figures driver_median_pct [number $values $path driver_only median_pct]
    dict set figures driver_entries [llength [entries $values $path driver_only rows]]
  }

  dict set figures runs [read_runs [field $values $path runs] "$path runs"]
  dict set figures path $path
  return $figures
}

################################################################
# Inputs
################################################################

set driver_results [dict create]
set unseen_results [dict create]
set characterised [dict create]
foreach {kit corner config reference} $stages {
  set drivers [read_drivers $kit $corner]
  set unseen [read_unseen $kit $corner $reference]
  set cells_of_stage [read_characterisation $kit $corner]
  dict set driver_results $kit/$corner $drivers
  dict set unseen_results $kit/$corner $unseen
  dict set characterised $kit/$corner $cells_of_stage

  # one set of cells in the models, the bench and the characterisation
  set path [dict get $unseen path]
  set modelled [lsort [concat [dict keys [dict get $drivers cells]] [dict keys [dict get $drivers left_out]]]]
  set scored [lsort [dict keys [dict get $unseen shares]]]
  if { $modelled ne $scored } {
    stop "build/$kit/$corner/drivers.json has the cells [join $modelled {, }], but $path scored\
          [join $scored {, }]."
  }
  foreach cell $modelled {
    if { ![dict exists $cells_of_stage $cell] } {
      stop "build/$kit/$corner/cells.json has no cell $cell, which drivers.json lists."
    }
  }
  set left_out [lsort [dict keys [dict get $drivers left_out]]]
  if { [lsort [dict get $unseen pending]] ne $left_out } {
    stop "$path has the pending cells '[join [lsort [dict get $unseen pending]] {, }]', but\
          build/$kit/$corner/drivers.json leaves out '[join $left_out {, }]'."
  }
  if { [lsort [dict get $unseen thevenin not_modelled]] ne $left_out } {
    stop "$path: thevenin.not_modelled is '[join [dict get $unseen thevenin not_modelled] {, }]', not the\
          cells left out ('[join $left_out {, }]')."
  }
  foreach cell [dict keys [dict get $drivers cells]] {
    if { ![dict exists $unseen thevenin cells $cell] } {
      stop "$path has no Thevenin figures of $cell."
    }
  }
}

# same scored cells at both corners of a kit
foreach kit $kits {
  set corners [kit_corners $kit]
  set first [lsort [dict keys [dict get $unseen_results $kit/[lindex $corners 0] shares]]]
  foreach corner [lrange $corners 1 end] {
    set cells [lsort [dict keys [dict get $unseen_results $kit/$corner shares]]]
    if { $cells ne $first } {
      stop "$kit scores [join $first {, }] at [lindex $corners 0] but [join $cells {, }] at $corner."
    }
  }
}

# Each spec row of the bench must hold the worst of its field over the
# configuration's corners, so the results files are those of the run
# that signoff judged.
set bench_configs {}
foreach {kit corner config reference} $stages {
  if { $config ni $bench_configs } {
    lappend bench_configs $config
  }
}
set bench_signoffs [dict create]
foreach config $bench_configs {
  set path build/signoff/$config/report.json
  set signoff [read_json $path "run 'make signoff' first."]
  set items [dict create]
  set index 0
  foreach item [entries $signoff $path checks spec items] {
    set where "$path spec item [incr index]"
    dict set items [field $item $where name] [list [field $item $where status] [field $item $where text]]
  }
  set rows {}
  foreach {row name} $bench_rows {
    if { ![dict exists $items $row] } {
      stop "$path has no spec item $row."
    }
    lassign [dict get $items $row] status text
    if { ![dict exists $signoff figures spec.$row] } {
      stop "$path has no figures.spec.$row; its item says: $text"
    }
    set figure [number $signoff $path figures spec.$row]
    set results {}
    set files {}
    foreach {kit corner stage_config reference} $stages {
      if { $stage_config ne $config || ($name eq "driver_median_pct" && !$reference) } {
        continue
      }
      set unseen [dict get $unseen_results $kit/$corner]
      lappend files [dict get $unseen path]
      lappend results [switch -- $name {
        receiver_share { dict get $unseen receiver share }
        rail_shift_pct { dict get $unseen rail shift_pct }
        default        { dict get $unseen $name }
      }]
    }
    set worst [tcl::mathfunc::max {*}$results]
    if { ![close_to $figure $worst $printed_tolerance] } {
      stop "$path: figures.spec.$row is $figure, but [join $files { and }] give [format %.6g $worst],\
            so they are not of the run that signoff judged."
    }
    lappend rows [list $row $status $figure]
  }
  dict set bench_signoffs $config [dict create verdict [field $signoff $path verdict] rows $rows]
}

################################################################
# Sections of a kit and corner
################################################################

proc grid_text { grid } {
  dict with grid {
    return [format "%d x %d, %g to %g V in %g mV" $x_count $y_count $low_v $high_v [expr {$step_v * 1e3}]]
  }
}

# grids of one kind over the stages, once each
proc grids_text { grids } {
  return [join [lsort -unique [lmap grid $grids {grid_text $grid}]] "; "]
}

proc table_lines { drivers characterisation } {
  global memory_budget_kb cpu_budget_s cell_cpu_budgets_s
  set rows {}
  set notes {}
  set cached {}
  dict for {cell figures} [dict get $drivers cells] {
    dict with figures {
      set budget [cell_budget $cell]
      set characterised_cpu [dict get $characterisation $cell cpu_seconds]
      set characterised_cached [dict get $characterisation $cell cached_decks]
      set total [expr {$cpu_seconds + $characterised_cpu}]
      set charges [concat [dict get $grids gate_charge] [dict get $grids drain_charge]]
      lappend rows [list $cell "[expr {[llength $nets] - 1}] ([join $nets { to }])" \
          [grids_text [dict get $grids current]] [grids_text $charges] $processes $cached_decks \
          [format %.1f $wall_seconds] [format %.1f $cpu_seconds] [format %.0f [expr {$peak_kb / 1024.0}]] \
          [format %.1f $characterised_cpu] [format %.1f $total] [format %.0f $budget]]
      if { $cpu_seconds > $budget } {
        lappend notes [format "%s used %.1f CPU s on its tables, over its budget of %.0f s." \
                           $cell $cpu_seconds $budget]
      }
      if { $total > $budget } {
        lappend notes [format "%s used %.1f CPU s on its Liberty and driver model together, over its budget\
                               of %.0f s." $cell $total $budget]
      }
      if { $peak_kb > $memory_budget_kb } {
        lappend notes [format "%s peaked at %.0f kB in one ngspice process, over the budget of %.0f kB (1 GB)." \
                           $cell $peak_kb $memory_budget_kb]
      }
      if { $cached_decks > 0 || $characterised_cached > 0 } {
        lappend cached [format "%s (%d table and %d characterisation decks)" $cell $cached_decks \
                            $characterised_cached]
      }
    }
  }

  set exceptions [lmap {cell budget} $cell_cpu_budgets_s {
    if { ![dict exists $drivers cells $cell] } {
      continue
    }
    format "(%s: %.0f)" $cell [expr {$budget / 60.0}]
  }]
  set lines [list "### Tables" ""]
  lappend lines {*}[paragraph "Each stage of a cell, named by its gate and drain nets, has a current table\
      and two charge tables. The grids below give the points of each axis, the span and the step. The\
      tables' CPU time and memory are summed and peaked over the cell's ngspice processes, against the\
      specification's budget of [format %.0f [expr {$cpu_budget_s / 60.0}]] core-minutes a cell and corner\
      [join $exceptions { }] and 1 GB a process. The same budget holds for the Liberty and driver model of a\
      cell and corner together, so the characterisation CPU time of cells.json is added to the tables'."]
  lappend lines ""
  lappend lines {*}[markdown_table {cell stages "current grid" "charge grid" "ngspice processes" "cached decks"
                                    "wall (s)" "CPU (s)" "peak memory (MB)" "characterisation CPU (s)"
                                    "Liberty and model CPU (s)" "budget (s)"} $rows]
  if { $notes ne {} } {
    lappend lines "" {*}$notes
  }
  set left_out [dict keys [dict get $drivers left_out]]
  if { $left_out ne {} } {
    lappend lines "" {*}[paragraph "[and_list $left_out] [expr {[llength $left_out] == 1 ? "has" : "have"}]\
        a pending row, so drivers.json holds no tables of [expr {[llength $left_out] == 1 ? "it" : "them"}]."]
  }
  if { $cached ne {} } {
    lappend lines "" {*}[paragraph "[and_list $cached] took decks from the cache, so the CPU time leaves those\
        runs out and does not show the cost of a fresh run."]
  }
  return $lines
}

proc summary_lines { drivers } {
  set rows {}
  set intercepts {}
  dict for {cell figures} [dict get $drivers cells] {
    set summary [dict get $figures summary]
    dict with summary {
      set picks [list 0 $middle [expr {[llength $slews_ps] - 1}]]
      lappend rows [list $cell [format %.4g [lindex $slews_ps $middle]] \
          [format %.1f $ro_rise_mid_ohm] [format %.1f $ro_fall_mid_ohm] \
          [format %.1f $guess_rise_ohm] [format %.2f [expr {$guess_rise_ohm / $ro_rise_mid_ohm}]] \
          [format %.1f $guess_fall_ohm] [format %.2f [expr {$guess_fall_ohm / $ro_fall_mid_ohm}]] \
          [format %.3f $co_ff] [format %.3f $cp_rise_ff] [format %.3f $cp_fall_ff] [format %.3f $cp_ff]]
      lappend intercepts [list $cell [join [lmap pick $picks {format %.4g [lindex $slews_ps $pick]}] " / "] \
          [join [lmap pick $picks {format %.2f [lindex $b_rise_ps $pick]}] " / "] \
          [join [lmap pick $picks {format %.2f [lindex $b_fall_ps $pick]}] " / "]]
    }
  }
  set lines [list "### Linear summary" ""]
  lappend lines {*}[paragraph "Ro of each output edge is the slope of the characterised delay against lumped\
      load over 0.69, taken at the middle slew of the cell's grid, and the guess is Vdd / (2 Isat). The\
      ratio is the guess over Ro. Co is the input pin capacitance and Cp the output's own capacitance from\
      the drain charge table, by edge and as their mean."]
  lappend lines ""
  lappend lines {*}[markdown_table {cell "middle slew (ps)" "Ro rise (ohm)" "Ro fall (ohm)" "guess rise (ohm)"
                                    "ratio rise" "guess fall (ohm)" "ratio fall" "Co (fF)" "Cp rise (fF)"
                                    "Cp fall (fF)" "Cp (fF)"} $rows]
  lappend lines ""
  lappend lines {*}[paragraph "The intercept b of the same fit, which holds the intrinsic delay and the\
      output's own charge, is listed below at the first, middle and last slew."]
  lappend lines ""
  lappend lines {*}[markdown_table {cell "slews (ps)" "b rise (ps)" "b fall (ps)"} $intercepts]
  return $lines
}

# edge, figure and place of a scored row's worst figure
proc worst_words { row } {
  set figure [expr {[dict get $row delay_share] >= [dict get $row slew_share] ? "delay" : "slew"}]
  dict with row {
    return [list $edge $figure [format %.4g $slew_ps] [format %.4g $length_um] [format %.4g $load_ff] \
                [format %.2f [set ${figure}_reference_ps]] [format %.2f [set ${figure}_model_ps]]]
  }
}

# worst absolute error in percent of the delays, and of delays and slews
proc worst_errors { rows } {
  set delay 0.0
  set both 0.0
  foreach row $rows {
    set delay [expr {max($delay, abs([dict get $row delay_error_pct]))}]
    set both [expr {max($both, $delay, abs([dict get $row slew_error_pct]))}]
  }
  return [list $delay $both]
}

proc unseen_lines { corner reference drivers unseen } {
  global unseen_bound_pct unseen_bound_ps rail_limit_pct driver_median_bound_pct
  set left_out [dict get $drivers left_out]
  set all_rows [concat {*}[dict values [dict get $unseen rows]]]
  set lengths [lsort -real -unique [lmap row $all_rows {dict get $row length_um}]]
  set loads [lsort -real -unique [lmap row $all_rows {dict get $row load_ff}]]

  set rows {}
  dict for {cell worst} [dict get $unseen worst] {
    set points [llength [lsort -unique [lmap row [dict get $unseen rows $cell] {dict get $row point}]]]
    lappend rows [list $cell $points [format %.3f [dict get $unseen shares $cell]] {*}[worst_words $worst] \
                      [expr {[dict exists $left_out $cell] ? "pending" : "gated"}]]
  }
  set lines [list "### Unseen points" ""]
  lappend lines {*}[paragraph "Each cell drove a wire of [dict get $unseen layer], a ladder of\
      [dict get $unseen sections] sections, of [and_list [lmap length $lengths {format %.4g $length}]] um\
      into [and_list [lmap load $loads {format %.4g $load}]] fF, at\
      the midpoint of every slew interval of its grid, the last included. The model and the transistor-level\
      cell were run at each point, and each delay and slew error is taken as a share of the specification's\
      bound ([format "%g%% or %g ps" $unseen_bound_pct $unseen_bound_ps], whichever is larger). The worst\
      point of each cell is listed below, with its reference and model values of the worse figure."]
  lappend lines ""
  lappend lines {*}[markdown_table {cell points "worst share" edge figure "slew (ps)" "length (um)" "load (fF)"
                                    "reference (ps)" "model (ps)" gate} $rows]
  lappend lines ""
  lappend lines [format "The gated worst share at %s is %.3f, against a limit of 1." $corner \
                     [dict get $unseen worst_share]]

  # pending rows
  lappend lines ""
  if { [dict size $left_out] == 0 } {
    lappend lines "No pending row leaves a model out at $corner."
  } else {
    lappend lines {*}[paragraph "The cells below have a pending row at $corner. Their models are left out of\
        drivers.sp and drivers.json, and their shares are scored but not gated."]
    lappend lines ""
    lappend lines {*}[markdown_table {cell "worst share" "pending row"} [lmap {cell reason} $left_out {
      list $cell [format %.3f [dict get $unseen shares $cell]] $reason
    }]]
  }

  # receiver
  set case [dict get $unseen receiver]
  dict with case {
    lappend lines "" "#### Buffer as a receiver" ""
    lappend lines {*}[paragraph [format "%s drove %g um of %s into %s at an input slew of %.4g ps, and the\
        buffer drove %.4g fF. The whole chain was run at transistor level, once with the buffer as itself\
        and once as its model. The buffer's worst share is %.3f." $driver $length_um $layer $buffer \
        $slew_ps $load_ff $share]]
    lappend lines ""
    lappend lines {*}[markdown_table {edge "delay reference (ps)" "delay model (ps)" "slew reference (ps)"
                                      "slew model (ps)" share} [lmap row $rows {
      dict with row {
        list $edge [format %.2f $delay_reference_ps] [format %.2f $delay_model_ps] \
            [format %.2f $slew_reference_ps] [format %.2f $slew_model_ps] [format %.3f $share]
      }
    }]]
  }

  # rail resistors
  set rail [dict get $unseen rail]
  lappend lines "" "#### Rail resistors" ""
  lappend lines {*}[paragraph [format "The model of %s was run with rail resistors of %g and %g ohm on its\
      lightest and heaviest point. The largest delay change is %.3g%%, %s the specification's limit of\
      %g%%." [dict get $rail cell] [dict get $rail low_ohm] [dict get $rail high_ohm] \
      [dict get $rail shift_pct] [expr {[dict get $rail shift_pct] <= $rail_limit_pct ? "within" : "over"}] \
      $rail_limit_pct]]
  lappend lines ""
  lappend lines {*}[markdown_table {point edge "slew (ps)" "length (um)" "load (fF)" "delay low (ps)"
                                    "delay high (ps)" "change (%)"} [lmap row [dict get $rail rows] {
    dict with row {
      list $point $edge [format %.4g $slew_ps] [format %.4g $length_um] [format %.4g $load_ff] \
          [format %.4f $delay_low_ps] [format %.4f $delay_high_ps] [format %.3g $delay_shift_pct]
    }
  }]]

  # Thevenin ramps
  set thevenin [dict get $unseen thevenin]
  set rows {}
  foreach cell [dict keys [dict get $unseen worst]] {
    set row [list $cell {*}[lmap value [worst_errors [dict get $unseen rows $cell]] {format %.2f $value}]]
    if { [dict exists $thevenin cells $cell] } {
      dict with thevenin cells $cell {
        lappend row [format %.1f $fit_delay_worst_pct] [format %.1f $fit_worst_pct] \
            [format %.1f $guess_delay_worst_pct] [format %.1f $guess_worst_pct]
      }
    } else {
      lappend row "not modelled" "" "" ""
    }
    lappend rows $row
  }
  lappend lines "" "#### Thevenin models" ""
  lappend lines {*}[paragraph "A Thevenin ramp behind the fitted Ro and one behind the guess were run on\
      the same points. They are not gated, because no constant resistance meets the bound over this range.\
      The ramp keeps the input's ramp time, so its slew error mostly shows the edge that a cell sharpens,\
      and the delay error is listed apart. The worst absolute errors against the transistor level, in\
      percent, are listed below beside those of the current-source model (CSM)."]
  lappend lines ""
  lappend lines {*}[markdown_table {cell "CSM delay (%)" "CSM delay or slew (%)" "fit delay (%)"
                                    "fit delay or slew (%)" "guess delay (%)" "guess delay or slew (%)"} $rows]

  # driver-only median
  lappend lines ""
  if { $reference } {
    set median [dict get $unseen driver_median_pct]
    lappend lines {*}[paragraph [format "The models alone, into the kit's own table loads at its own table\
        slews, had a median absolute error of %.2f%% over %d delay and transition entries against the kit's\
        tables at %s, %s the specification's bound of %g%%." $median [dict get $unseen driver_entries] \
        $corner [expr {$median <= $driver_median_bound_pct ? "within" : "over"}] $driver_median_bound_pct]]
  } else {
    lappend lines "The kit ships no typical library at $corner, so there is no driver-only comparison."
  }
  return $lines
}

################################################################
# Driver-model report
################################################################

set lines {}
lappend lines "# Driver-model report" ""
lappend lines {*}[paragraph "Generated by \`make report\` (flows/report.tcl) at commit $commit from the\
    drivers.json and cells.json of the main job (\`make\`, which runs flows/run.tcl) and the results of\
    the unseen-point bench (flows/unseen.tcl) under \`make signoff\`. Do not edit."]

foreach {kit corner config reference} $stages {
  set drivers [dict get $driver_results $kit/$corner]
  lappend lines "" "## $kit at $corner" ""
  lappend lines [format "The models were written at %g C and %g V." [dict get $drivers temperature_c] \
                     [dict get $drivers vdd_v]]
  lappend lines ""
  lappend lines {*}[table_lines $drivers [dict get $characterised $kit/$corner]]
  lappend lines ""
  lappend lines {*}[summary_lines $drivers]
  lappend lines ""
  lappend lines {*}[unseen_lines $corner $reference $drivers [dict get $unseen_results $kit/$corner]]
}

# signed errors of each kit over both corners
lappend lines "" "## Error histograms" ""
lappend lines {*}[paragraph "The signed error (model - reference) of every scored point and edge, over both\
    corners of a kit and with the pending cells included, is counted below in percent of the bound. Each\
    bin of $share_bin_width_pct points holds errors from its lower edge up to but not including its upper\
    edge."]
foreach kit $kits {
  set errors [dict create delay {} slew {}]
  foreach corner [kit_corners $kit] {
    foreach row [concat {*}[dict values [dict get $unseen_results $kit/$corner rows]]] {
      dict lappend errors delay [dict get $row delay_signed_pct]
      dict lappend errors slew [dict get $row slew_signed_pct]
    }
  }
  set counts [lmap figure {delay slew} {
    histogram [dict get $errors $figure] $share_bin_width_pct $share_bin_limit_pct
  }]
  set rows {}
  set bin 0
  foreach label [bin_labels $share_bin_width_pct $share_bin_limit_pct] {
    lappend rows [list $label {*}[lmap bins $counts {lindex $bins $bin}]]
    incr bin
  }
  lappend rows [list entries [llength [dict get $errors delay]] [llength [dict get $errors slew]]]
  lappend lines "" "### $kit" ""
  lappend lines {*}[markdown_table {"error (% of the bound)" delay slew} $rows]
}

# verdicts of the bench's rows
lappend lines "" "## Sign-off" ""
lappend lines {*}[paragraph "Each spec row of the bench holds the worst of its figure over both corners of the\
    configuration, and agrees with the results files read above."]
foreach config $bench_configs {
  set signoff [dict get $bench_signoffs $config]
  lappend lines ""
  lappend lines "The verdict of \`signoff run signoff/$config.toml\` was [dict get $signoff verdict]."
  lappend lines ""
  lappend lines {*}[markdown_table {row status figure} [lmap row [dict get $signoff rows] {
    lassign $row name status figure
    list $name $status [format %.6g $figure]
  }]]
}

# bench cost
set rows {}
set references_cpu_s 0.0
set references_cached 0
set memory_notes {}
foreach {kit corner config reference} $stages {
  set runs [dict get $unseen_results $kit/$corner runs]
  foreach name {reference model linear} {
    dict with runs $name {
      lappend rows [list $kit $corner $name $processes $cached_blocks [format %.1f $cpu_seconds] \
                        [format %.1f $wall_seconds] [format %.0f [expr {$peak_kb / 1024.0}]]]
      if { $peak_kb > $memory_budget_kb } {
        lappend memory_notes [format "The %s runs of %s at %s peaked at %.0f kB in one ngspice process, over\
                                      the budget of %.0f kB (1 GB)." $name $kit $corner $peak_kb $memory_budget_kb]
      }
    }
  }
  lappend rows [list $kit $corner "whole bench, [dict get $runs jobs] at once" "" "" "" \
                    [format %.1f [dict get $runs wall_seconds]] ""]
  set references_cpu_s [expr {$references_cpu_s + [dict get $runs reference cpu_seconds]}]
  incr references_cached [dict get $runs reference cached_blocks]
}
lappend lines "" "## Bench cost" ""
lappend lines {*}[paragraph "The bench runs the transistor-level references first, and then the models, the\
    rail check, the driver-only runs and the Thevenin ramps in one pool, so the model and linear rows share\
    one wall time. CPU time is summed and memory peaked over the ngspice processes of each kind. A block\
    taken from the cache adds no CPU time."]
lappend lines ""
lappend lines {*}[cost_lines {kit corner runs "ngspice processes" "cached blocks" "CPU (s)" "wall (s)"
                              "peak memory (MB)"} \
    $rows $memory_notes $references_cpu_s $references_budget_s [list \
    "The references of every cell and corner used %.1f CPU s together, against the specification's" \
    "budget of %.0f s (%.0f core-minutes) for the transistor-level scoring references." \
    "The references are over their CPU budget by %.1f s."] $references_cached reference]
lappend lines ""
set driver_lines $lines

################################################################
# Datasheet tables
################################################################

set summary_rows {}
set share_rows {}
set left_out_words {}
foreach kit $kits {
  set corners [kit_corners $kit]
  foreach cell [lsort [dict keys [dict get $unseen_results $kit/[lindex $corners 0] shares]]] {
    foreach corner $corners {
      set drivers [dict get $driver_results $kit/$corner]
      set unseen [dict get $unseen_results $kit/$corner]
      set pending [dict exists $drivers left_out $cell]
      lassign [worst_words [dict get $unseen worst $cell]] edge figure slew length load
      lappend share_rows [list $cell $corner [format %.3f [dict get $unseen shares $cell]] \
                              "$edge $figure at $slew ps, $length um, $load fF" \
                              [expr {$pending ? "pending" : "gated"}]]
      if { $pending } {
        lappend left_out_words "$cell at $corner"
        continue
      }
      set summary [dict get $drivers cells $cell summary]
      dict with summary {
        lappend summary_rows [list $cell $corner [format %.1f $ro_rise_mid_ohm] [format %.1f $ro_fall_mid_ohm] \
            [format %.1f $guess_rise_ohm] [format %.2f [expr {$guess_rise_ohm / $ro_rise_mid_ohm}]] \
            [format %.1f $guess_fall_ohm] [format %.2f [expr {$guess_fall_ohm / $ro_fall_mid_ohm}]] \
            [format %.3f $co_ff] [format %.3f $cp_ff]]
      }
    }
  }
  foreach corner $corners {
    set case [dict get $unseen_results $kit/$corner receiver]
    dict with case {
      lappend share_rows [list "$buffer as receiver" $corner [format %.3f $share] \
                              [format "behind %s over %g um of %s" $driver $length_um $layer] gated]
    }
  }
}

set lines {}
lappend lines {*}[paragraph "The linear summary of every driver model at both corners, from the run at commit\
    $commit, is listed below. Ro is taken at the middle slew of each cell's grid, the guess is\
    Vdd / (2 Isat), and each ratio is the guess over Ro. Cp is the mean of both edges."]
lappend lines ""
lappend lines {*}[rst_table {cell corner "Ro rise (ohm)" "Ro fall (ohm)" "guess rise (ohm)" "ratio rise"
                             "guess fall (ohm)" "ratio fall" "Co (fF)" "Cp (fF)"} $summary_rows]
if { $left_out_words ne {} } {
  lappend lines ""
  lappend lines {*}[paragraph "A pending row leaves out the model of [join $left_out_words {, }]."]
}
lappend lines ""
set datasheet_driver_lines $lines

set lines {}
lappend lines {*}[paragraph "The worst unseen-point error of every cell and corner, as a share of the bound\
    ([format "%g%% or %g ps" $unseen_bound_pct $unseen_bound_ps], whichever is larger), from the run at\
    commit $commit, is listed below with the buffer as the receiver of an inverter."]
lappend lines ""
lappend lines {*}[rst_table {cell corner "worst share" at gate} $share_rows]
lappend lines ""
set datasheet_unseen_lines $lines

################################################################
# Output
################################################################

output_file runs/drivers.md $driver_lines
output_file runs/datasheet_drivers.rst $datasheet_driver_lines
output_file runs/datasheet_unseen.rst $datasheet_unseen_lines \
    "report: wrote runs/drivers.md, runs/datasheet_drivers.rst and runs/datasheet_unseen.rst"
