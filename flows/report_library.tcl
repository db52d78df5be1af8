################################################################
# report_library.tcl  run reports, library report and cell tables
################################################################

# arcs item kinds
set gated_kinds  {delay slew}
set passed_kinds {capacitance energy leakage}

# budgets and limits of the specification
set library_budget_s    1500.0
set ci_limit_s          3600.0

# make steps with a time file
set steps {unit readme wires all signoff mapping}

# point of the cell table
set table_slew_ns 0.1
set table_load_pf 0.01

# kit libraries of the hot corner table under PDK_ROOT by temperature,
# and own corners, cool first
set hot_kit           sky130A
set hot_kit_libraries {
  25  libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
  100 libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_100C_1v80.lib
}
set hot_own_corners   {tt_025C_1v80 tt_125C_1v80}

################################################################
# Cell results
################################################################

proc read_cells { kit corner } {
  set libraries [glob -nocomplain build/$kit/$corner/lib/*.lib]
  if { $libraries eq {} } {
    stop "no library under build/$kit/$corner/lib; run 'make' first."
  }

  set path build/$kit/$corner/cells.json
  set results [read_json $path "run 'make' first."]
  set stage [field $results $path stage]
  set cells [field $results $path cells]
  set where "$path stage"
  foreach {name value} [list kit $kit corner $corner] {
    if { [field $stage $where $name] ne $value } {
      stop "$where: $name is '[dict get $stage $name]', not $value."
    }
  }
  if { [count $stage $where cells] != [dict size $cells] } {
    stop "$where: cells is [dict get $stage cells], but [dict size $cells] cells are listed."
  }
  if { [dict size $cells] == 0 } {
    stop "$path lists no cell."
  }
  set stage_figures [dict create cells [dict size $cells]]
  foreach name {temperature_c wall_seconds cpu_seconds peak_kb} {
    dict set stage_figures $name [number $stage $where $name]
  }
  foreach name {processes cached_decks jobs cores} {
    dict set stage_figures $name [count $stage $where $name]
  }

  set entries [dict create]
  foreach cell [lsort [dict keys $cells]] {
    set entry [dict get $cells $cell]
    set where "$path cell $cell"
    set rounds [field $entry $where rounds]
    if { [llength $rounds] == 0 } {
      stop "$where: rounds is empty."
    }
    set points 0
    set number 0
    foreach round $rounds {
      incr points [count $round "$where round $number" points]
      incr number
    }
    set slews [axis $entry $where slews_ns]
    set loads [axis $entry $where loads_pf]
    set cell_figures [dict create rounds [expr {[llength $rounds] - 1}] points $points \
        slews $slews loads $loads processes [count $entry $where processes] \
        passed [flag $entry $where passed] margin_met [flag $entry $where margin_met]]
    foreach name {worst_ratio wall_seconds cpu_seconds peak_kb rise_capacitance_pf
                  fall_capacitance_pf leakage_low_nw leakage_high_nw} {
      dict set cell_figures $name [number $entry $where $name]
    }
    foreach name {cell_rise cell_fall} {
      dict set cell_figures $name [table $entry $where [llength $slews] [llength $loads] \
                                          delay_tables_ns $name]
    }
    set method [dict create]
    foreach name {start_slews start_loads round_limit} {
      dict set method $name [count $entry $where method $name]
    }
    foreach name {bound_pct bound_ps margin} {
      dict set method $name [number $entry $where method $name]
    }
    dict set cell_figures method $method
    dict set entries $cell $cell_figures
  }
  return [dict create libraries $libraries stage $stage_figures cells $entries]
}

################################################################
# Sign-off items
################################################################

# worst arc error of each cell at one corner of the configuration
proc worst_arcs { signoff path corner corners } {
  global gated_kinds passed_kinds
  set worst [dict create]
  set index 0
  foreach item [field $signoff $path checks arcs items] {
    incr index
    set where "$path arcs item $index"
    set name [field $item $where name]
    if { ![regexp {^([^/]+)/([^/]+)/([^/]+)/.} $name -> cell item_corner kind] } {
      stop "$where: name '$name' is not CELL/CORNER/KIND/..."
    }
    set where "$path arcs item $name"
    if { [lsearch -exact $corners $item_corner] < 0 } {
      stop "$where is at corner $item_corner, which is not one of [join $corners {, }]."
    }
    if { [lsearch -exact $passed_kinds $kind] >= 0 } {
      continue
    }
    if { [lsearch -exact $gated_kinds $kind] < 0 } {
      stop "$where is of kind '$kind', which the report does not know\
            (known: [join [concat $gated_kinds $passed_kinds] {, }])."
    }
    if { $item_corner ne $corner } {
      continue
    }
    set table [number $item $where table_ps]
    foreach simulated [numbers $item $where ngspice_ps] {
      set error_ps [expr {abs($table - $simulated)}]
      set error_pct [expr {100.0 * $error_ps / abs($simulated)}]
      set share [rcwdrv::miss_ratio [expr {$table * 1e-12}] [expr {$simulated * 1e-12}]]
      if { ![dict exists $worst $cell] || $share > [lindex [dict get $worst $cell] 0] } {
        dict set worst $cell [list $share $error_pct $error_ps $name]
      }
    }
  }
  if { [dict size $worst] == 0 } {
    stop "$path has no delay or slew item at $corner."
  }
  return $worst
}

# signed error of each own entry against the kit's, in percent
proc read_reference { path cells } {
  set header {cell arc timing_type table index own_ps kit_ps}
  set text [read_text $path "run 'make signoff' first."]
  set lines [lmap line [split [string trimright $text "\r\n"] "\n"] {string trimright $line "\r"}]
  if { [lindex $lines 0] ne [join $header ,] } {
    stop "$path does not begin with the header [join $header ,]."
  }
  set errors {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set where "$path line $number"
    if { [catch { csv::split $line } fields] || [llength $fields] != 7 } {
      stop "$where does not hold the 7 fields of the header."
    }
    lassign $fields cell arc timing_type name index own kit
    if { [lsearch -exact $cells $cell] < 0 } {
      stop "$where is of cell '$cell', which the stage does not list."
    }
    if { [lsearch -exact {cell_rise cell_fall rise_transition fall_transition} $name] < 0 } {
      stop "$where is of table '$name', not a delay or transition table."
    }
    foreach {label value} [list own_ps $own kit_ps $kit] {
      if { ![string is double -strict $value] } {
        stop "$where: $label is '$value', not a number."
      }
    }
    if { $kit == 0 } {
      stop "$where: kit_ps is zero, so it has no relative error."
    }
    lappend errors [expr {100.0 * ($own - $kit) / abs($kit)}]
  }
  if { $errors eq {} } {
    stop "$path has no entry."
  }
  return $errors
}

################################################################
# Make step times
################################################################

proc read_step { step } {
  set path build/timing/$step.txt
  set text [string trim [read_text $path "the Makefile writes it at the end of 'make $step'."]]
  if { ![regexp {^seconds=(\S+) cores=(\S+)$} $text -> seconds cores]
       || ![string is double -strict $seconds] || $seconds < 0
       || ![string is entier -strict $cores] || $cores < 1 } {
    stop "$path is '$text', not one line 'seconds=N cores=N'."
  }
  return [list $seconds $cores]
}

################################################################
# Inputs
################################################################

set configs [dict create]
foreach {kit corner config reference} $stages {
  dict lappend configs $config $corner
}

set results [dict create]
foreach {kit corner config reference} $stages {
  dict set results $kit/$corner [read_cells $kit $corner]
}

set signoffs [dict create]
foreach config [dict keys $configs] {
  set path build/signoff/$config/report.json
  set signoff [read_json $path "run 'make signoff' first."]
  dict set signoffs $config verdict [field $signoff $path verdict]
  dict set signoffs $config values $signoff
  foreach corner [dict get $configs $config] {
    dict set signoffs $config worst $corner [worst_arcs $signoff $path $corner [dict get $configs $config]]
  }
}

# reference at the corners with a kit library
set medians [dict create]
set errors [dict create]
foreach {kit corner config reference} $stages {
  if { !$reference } {
    continue
  }
  dict set medians $kit/$corner [number [dict get $signoffs $config values] \
      build/signoff/$config/report.json figures kit_median_error_${corner}_plain_pct]
  set cells [dict keys [dict get $results $kit/$corner cells]]
  dict set errors $kit [read_reference build/signoff/$config/models/reference.$corner.csv $cells]
}

set step_times [dict create]
foreach step $steps {
  dict set step_times $step [read_step $step]
}

# kit tables of the hot corner table
if { ![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq "" } {
  stop "PDK_ROOT is not set, so the kit tables of the hot corner table cannot be read."
}
set hot_cells [lsort [dict keys [dict get $results $hot_kit/[lindex $hot_own_corners 1] cells]]]
set kit_tables [dict create]
foreach {temperature library} $hot_kit_libraries {
  set path [file join $::env(PDK_ROOT) $hot_kit $library]
  if { [catch { rcwdrv::read_liberty_tables $path $hot_cells {cell_rise cell_fall} } tables] } {
    stop $tables
  }
  if { [dict get $tables temperature] != $temperature } {
    stop "$path has a nom_temperature of [dict get $tables temperature] C, not $temperature C."
  }
  dict set kit_tables $temperature [dict get $tables tables]
}

# cell table point inside every cell's axes
dict for {stage result} $results {
  dict for {cell figures} [dict get $result cells] {
    set slews [dict get $figures slews]
    set loads [dict get $figures loads]
    if { $table_slew_ns < [lindex $slews 0] || $table_slew_ns > [lindex $slews end]
         || $table_load_pf < [lindex $loads 0] || $table_load_pf > [lindex $loads end] } {
      stop [format "the cell table point (%g ns, %g pF) lies outside the axes of %s at %s\
                    (slews %g to %g ns, loads %g to %g pF)." $table_slew_ns $table_load_pf $cell \
                    [lindex [split $stage /] 1] [lindex $slews 0] [lindex $slews end] \
                    [lindex $loads 0] [lindex $loads end]]
    }
  }
}

# same cells at both corners of a kit
foreach kit $kits {
  set listed {}
  foreach {stage_kit corner config reference} $stages {
    if { $stage_kit eq $kit } {
      lappend listed $corner [lsort [dict keys [dict get $results $kit/$corner cells]]]
    }
  }
  foreach {corner cells} [lrange $listed 2 end] {
    if { $cells ne [lindex $listed 1] } {
      stop "$kit lists [join [lindex $listed 1] {, }] at [lindex $listed 0] but [join $cells {, }] at $corner."
    }
  }
}

################################################################
# Run report of each kit and corner
################################################################

proc plural { count noun } {
  return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

# starting grid, round limit, bound and margin as the report words them
proc method_words { method } {
  dict with method {
    return [list "$start_slews slews by $start_loads loads" $round_limit \
                [format "%g%% or %g ps" $bound_pct $bound_ps] [format %g $margin]]
  }
}

# Settings shared by every cell are stated once, and settings that differ
# are listed by cell.
proc method_lines { cells } {
  set words [dict create]
  dict for {cell figures} $cells {
    dict set words $cell [method_words [dict get $figures method]]
  }
  if { [llength [lsort -unique [dict values $words]]] == 1 } {
    lassign [lindex [dict values $words] 0] grid rounds bound margin
    set lines [paragraph "Each cell started on a geometric grid of $grid over the kit's index range and\
        was refined for up to [plural $rounds round], until the worst share at every grid-cell centre\
        was at most $margin, the margin. The gate stays the whole bound ($bound, whichever is larger)."]
    return [list $lines "a value up to $margin meets the margin"]
  }
  set lines [paragraph "Each cell started on a geometric grid over the kit's index range and was refined\
      until the worst share at every grid-cell centre was at most the cell's margin or its round limit was\
      reached. The gate stays the cell's whole bound, whichever of its two figures is larger. The cells of\
      this stage were not characterised alike, and their settings are listed below."]
  lappend lines ""
  lappend lines {*}[markdown_table {cell "starting grid" "round limit" bound margin} \
                        [lmap {cell values} $words {list $cell {*}$values}]]
  return [list $lines "a value up to the cell's margin meets that margin"]
}

proc stage_lines { kit corner config reference result signoff median } {
  global commit memory_budget_kb cpu_budget_s cell_cpu_budgets_s
  set rows {}
  set notes {}
  set axes {}
  dict for {cell figures} [dict get $result cells] {
    dict with figures {
      lappend rows [format "| %s | %d | %d | %d | %d | %d | %.1f | %.1f | %.0f | %.2f | %s | %.3f / %.3f | %.4g / %.4g |" \
          $cell [llength $slews] [llength $loads] $rounds $points $processes $wall_seconds $cpu_seconds \
          [expr {$peak_kb / 1024.0}] $worst_ratio [expr {$margin_met ? "met" : "not met"}] \
          [expr {$rise_capacitance_pf * 1e3}] [expr {$fall_capacitance_pf * 1e3}] \
          $leakage_low_nw $leakage_high_nw]
      lappend axes "- $cell slews: [format_list $slews]" "- $cell loads: [format_list $loads]"
      set budget [cell_budget $cell]
      if { $cpu_seconds > $budget } {
        lappend notes [format "%s used %.1f CPU s, over its budget of %.0f s of a cell and corner." \
                           $cell $cpu_seconds $budget]
      }
      if { $peak_kb > $memory_budget_kb } {
        lappend notes [format "%s peaked at %.0f kB in one ngspice process, over the budget of %.0f kB (1 GB)." \
                           $cell $peak_kb $memory_budget_kb]
      }
      if { !$passed } {
        lappend notes [format "%s missed the bound, with a worst share of %.2f, and is left out of the library." \
                           $cell $worst_ratio]
      } elseif { !$margin_met } {
        lappend notes [format "%s met the bound but not the margin of %g, with a worst share of %.2f,\
                               and is still written to the library." $cell [dict get $method margin] \
                               $worst_ratio]
      }
    }
  }

  set stage [dict get $result stage]
  set ratio "none (no CPU time)"
  if { [dict get $stage cpu_seconds] > 0 } {
    set ratio [format %.2f [expr {[dict get $stage wall_seconds] / [dict get $stage cpu_seconds]}]]
  }
  set stage_row [format "| %d | %.1f | %.1f | %s | %d | %d | %.0f | %d | %d |" \
      [dict get $stage cells] [dict get $stage wall_seconds] [dict get $stage cpu_seconds] $ratio \
      [dict get $stage processes] [dict get $stage cached_decks] [expr {[dict get $stage peak_kb] / 1024.0}] \
      [dict get $stage jobs] [dict get $stage cores]]

  set exceptions [lmap {cell budget} $cell_cpu_budgets_s {
    if { ![dict exists $result cells $cell] } {
      continue
    }
    format "%s has a budget of %.0f core-minutes." $cell [expr {$budget / 60.0}]
  }]

  set lines {}
  lappend lines "# Run report: $kit at $corner"
  lappend lines ""
  lappend lines "Generated by \`make report\` (flows/report.tcl) at commit $commit from the main job"
  lappend lines "(\`make\`, which runs flows/run.tcl) and \`signoff run signoff/$config.toml\`. Do not edit."
  lappend lines ""
  lappend lines "## Characterisation"
  lappend lines ""
  lassign [method_lines [dict get $result cells]] method_text meeting
  lappend lines {*}$method_text
  lappend lines ""
  lappend lines {*}[paragraph "The rounds column counts the refinement rounds after the first grid. The worst\
      share is the largest bilinear interpolation error at a grid-cell centre in the last round, as a share\
      of the bound, so a value under 1 passes and $meeting. CPU time and memory are summed and peaked\
      over every ngspice process of the cell, against the specification's budget of\
      [format %.0f [expr {$cpu_budget_s / 60.0}]] core-minutes of CPU a cell and corner and 1 GB a process.\
      [join $exceptions { }] A cell's wall time runs from its start to its end, and includes any wait for a\
      place in the job pool. Leakage is the static power with the input held low and high: the supply's\
      power and, with the input high, the power that the input source delivers into the gate."]
  lappend lines ""
  lappend lines "| cell | slews | loads | rounds | points | ngspice processes | wall (s) | CPU (s) | peak memory (MB) | worst share | margin | input C rise / fall (fF) | leakage low / high (nW) |"
  lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
  lappend lines {*}$rows
  if { $notes ne {} } {
    lappend lines ""
    lappend lines {*}$notes
  }
  lappend lines ""
  lappend lines "The figures of the whole stage are listed below. CPU time is summed over every ngspice"
  lappend lines "process, so the ratio of wall time to CPU time falls towards one over the pool limit"
  lappend lines "as the pool keeps more processes running."
  lappend lines ""
  lappend lines "| cells | wall (s) | CPU (s) | wall / CPU | ngspice processes | cached blocks | peak memory (MB) | pool limit | cores |"
  lappend lines "|---|---|---|---|---|---|---|---|---|"
  lappend lines $stage_row
  lappend lines ""
  lappend lines "The axes after refinement are listed below (slews in ns, loads in pF)."
  lappend lines ""
  lappend lines {*}$axes
  lappend lines ""
  lappend lines "## Sign-off"
  lappend lines ""
  lappend lines "The verdict of \`signoff run signoff/$config.toml\` was [dict get $signoff verdict]."
  if { $reference } {
    lappend lines "Its median error of the own tables against the kit's at $corner was [format %.1f $median]%"
    lappend lines "(the specification's bound is 25% for plain netlists)."
  } else {
    lappend lines "The kit ships no typical library at $corner, so there is no kit table to compare with."
  }
  lappend lines "The worst arc error of each cell at $corner over the items that signoff simulated is"
  lappend lines [format "listed below, with its share of the bound (%g%% or %g ps, whichever is larger)." \
                     $rcwdrv::arc_bound_pct $rcwdrv::arc_bound_ps]
  lappend lines ""
  lappend lines "| cell | worst arc error (ps) | (%) | share of bound | item |"
  lappend lines "|---|---|---|---|---|"
  set worst [dict get $signoff worst $corner]
  foreach cell [lsort [dict keys $worst]] {
    lassign [dict get $worst $cell] share error_pct error_ps item
    lappend lines [format "| %s | %.2f | %.2f | %.2f | %s |" $cell $error_ps $error_pct $share $item]
  }
  lappend lines ""
  return $lines
}

set reports [dict create]
foreach {kit corner config reference} $stages {
  set median [expr {$reference ? [dict get $medians $kit/$corner] : ""}]
  dict set reports $kit/$corner [stage_lines $kit $corner $config $reference \
      [dict get $results $kit/$corner] [dict get $signoffs $config] $median]
}

################################################################
# Cell table
################################################################

# delay of an own table at the cell table point, ps
proc table_point_ps { figures name } {
  global table_slew_ns table_load_pf
  return [expr {1e3 * [rcwdrv::bilinear [dict get $figures slews] [dict get $figures loads] \
                           [dict get $figures $name] $table_slew_ns $table_load_pf]}]
}

# one row a cell and corner, kits in stage order
set cell_rows {}
foreach kit $kits {
  set corners [kit_corners $kit]
  foreach cell [lsort [dict keys [dict get $results $kit/[lindex $corners 0] cells]]] {
    foreach corner $corners {
      set figures [dict get $results $kit/$corner cells $cell]
      set delays [lmap name {cell_rise cell_fall} {table_point_ps $figures $name}]
      lappend cell_rows [list $cell $corner \
          [format %.3f [expr {[dict get $figures rise_capacitance_pf] * 1e3}]] \
          [format %.3f [expr {[dict get $figures fall_capacitance_pf] * 1e3}]] \
          {*}[lmap delay $delays {format %.2f $delay}]]
    }
  }
}
set cell_header [list cell corner "C rise (fF)" "C fall (fF)" "cell_rise (ps)" "cell_fall (ps)"]
set point_text [format "an input slew of %g ns and a load of %g fF" $table_slew_ns [expr {$table_load_pf * 1e3}]]

################################################################
# Hot corner
################################################################

proc change_pct { cool hot where } {
  if { $cool == 0 } {
    stop "$where is zero at the cool corner, so it has no relative change."
  }
  return [expr {100.0 * ($hot - $cool) / abs($cool)}]
}

proc direction { change } {
  return [expr {$change > 0 ? 1 : $change < 0 ? -1 : 0}]
}

# kit and own delays of each cell and table at the cell table point
lassign [dict keys $hot_kit_libraries] kit_cool kit_hot
lassign $hot_own_corners cool_corner hot_corner
lassign [lmap corner $hot_own_corners {
  format %g [dict get $results $hot_kit/$corner stage temperature_c]
}] own_cool own_hot
if { !($own_cool < $own_hot) } {
  stop "the own corners $cool_corner ($own_cool C) and $hot_corner ($own_hot C) are not cool and hot."
}
set hot_rows {}
foreach cell $hot_cells {
  foreach name {cell_rise cell_fall} {
    set kit [lmap temperature [list $kit_cool $kit_hot] {
      set where "the kit's $name of $cell at $temperature C"
      if { [catch { rcwdrv::liberty_table_value [dict get $kit_tables $temperature $cell $name] \
                        $table_slew_ns $table_load_pf $where } value] } {
        stop $value
      }
      expr {1e3 * $value}
    }]
    set own [lmap corner [list $cool_corner $hot_corner] {
      table_point_ps [dict get $results $hot_kit/$corner cells $cell] $name
    }]
    set kit_change [change_pct {*}$kit "the kit's $name of $cell"]
    set own_change [change_pct {*}$own "the own $name of $cell"]
    lappend hot_rows [list $cell $name {*}[lmap value $kit {format %.2f $value}] [format %+.1f $kit_change] \
        {*}[lmap value $own {format %.2f $value}] [format %+.1f $own_change] \
        [expr {[direction $kit_change] == [direction $own_change] ? "yes" : "no"}]]
  }
}
set hot_header [list cell table "kit $kit_cool C (ps)" "kit $kit_hot C (ps)" "kit change (%)" \
                    "own $own_cool C (ps)" "own $own_hot C (ps)" "own change (%)" "same direction"]

################################################################
# Library report
################################################################

set lines {}
lappend lines "# Library report"
lappend lines ""
lappend lines "Generated by \`make report\` (flows/report.tcl) at commit $commit from the main job"
lappend lines "(\`make\`), \`make signoff\` and the make step times under build/timing. Do not edit."
lappend lines "Each kit and corner has its own run report under runs/KIT/CORNER, and the wire models"
lappend lines "theirs in runs/wires.md."
lappend lines ""
lappend lines "## Stages"
lappend lines ""
lappend lines "The stages of the main job are listed below. CPU time is summed and memory peaked over"
lappend lines "every ngspice process of the stage."
lappend lines ""
lappend lines "| kit | corner | cells | CPU (s) | wall (s) | ngspice processes | peak memory (MB) |"
lappend lines "|---|---|---|---|---|---|---|"
set total_cpu_s 0.0
foreach {kit corner config reference} $stages {
  set stage [dict get $results $kit/$corner stage]
  set total_cpu_s [expr {$total_cpu_s + [dict get $stage cpu_seconds]}]
  lappend lines [format "| %s | %s | %d | %.1f | %.1f | %d | %.0f |" $kit $corner [dict get $stage cells] \
      [dict get $stage cpu_seconds] [dict get $stage wall_seconds] [dict get $stage processes] \
      [expr {[dict get $stage peak_kb] / 1024.0}]]
}
lappend lines {*}[against_limit $total_cpu_s $library_budget_s \
    "The stages used %.1f CPU s together, against the specification's budget" \
    "of %.0f s (%.0f core-minutes) for the library of both kits at both corners." \
    "The library is over its CPU budget by %.1f s."]

lappend lines ""
lappend lines "## Make steps"
lappend lines ""
lappend lines "The wall time of each make step and the cores it ran on are listed below."
lappend lines ""
lappend lines "| step | wall (s) | cores |"
lappend lines "|---|---|---|"
set total_wall_s 0.0
foreach step $steps {
  lassign [dict get $step_times $step] seconds cores
  set total_wall_s [expr {$total_wall_s + $seconds}]
  lappend lines [format "| make %s | %.1f | %d |" $step $seconds $cores]
}
lappend lines {*}[against_limit $total_wall_s $ci_limit_s \
    "The steps took %.1f s together, against the specification's CI limit" \
    "of %.0f s (%.0f minutes)." \
    "The steps are over the CI limit by %.1f s."]

lappend lines ""
lappend lines "## Error against the kit's tables"
lappend lines ""
lappend lines "Signoff compares every own delay and transition entry that lies inside the kit's index"
lappend lines "range with the kit's table at 25 C. The kits ship no typical library at 125 C. The"
lappend lines "signed error (own - kit) / kit is counted below in bins of $bin_width_pct points, each holding"
lappend lines "errors from its lower edge up to but not including its upper edge. The median of the"
lappend lines "absolute error is computed here from the same entries."
lappend lines ""
lappend lines "| error (%) | [join $kits { | }] |"
lappend lines "|---|[string repeat ---| [llength $kits]]"
set counts [lmap kit $kits {histogram [dict get $errors $kit] $bin_width_pct $bin_limit_pct}]
set bin 0
foreach label [bin_labels $bin_width_pct $bin_limit_pct] {
  lappend lines "| $label | [join [lmap bins $counts {lindex $bins $bin}] { | }] |"
  incr bin
}
lappend lines "| entries | [join [lmap kit $kits {llength [dict get $errors $kit]}] { | }] |"
lappend lines "| median of the absolute error (%) |\
               [join [lmap kit $kits {format %.1f [median [lmap error [dict get $errors $kit] {expr {abs($error)}}]]}] { | }] |"

lappend lines ""
lappend lines "## Cells"
lappend lines ""
lappend lines "The input capacitance of each cell and its delays at $point_text,"
lappend lines "interpolated bilinearly in its own tables, are listed below."
lappend lines ""
lappend lines {*}[markdown_table $cell_header $cell_rows]
lappend lines ""
set library_lines $lines

################################################################
# Datasheet tables
################################################################

set lines {}
lappend lines "The input capacitance of each cell and its delays at $point_text,"
lappend lines "from the run at commit $commit, are listed below."
lappend lines ""
lappend lines {*}[rst_table $cell_header $cell_rows]
lappend lines ""
set datasheet_lines $lines

set lines {}
lappend lines {*}[paragraph "The delays of the $hot_kit cells at $point_text, from the kit's own\
    [join [lmap library [dict values $hot_kit_libraries] {file rootname [file tail $library]}] { and }]\
    tables and from the run at commit $commit at $cool_corner and $hot_corner, are listed below. Each\
    change is the hot value less the cool one, relative to the cool one."]
lappend lines ""
lappend lines {*}[rst_table $hot_header $hot_rows]
lappend lines ""
set datasheet_hot_lines $lines

################################################################
# Output
################################################################

foreach {kit corner config reference} $stages {
  set folder runs/$kit/$corner
  foreach library [dict get $results $kit/$corner libraries] {
    output_copy $library $folder/[file tail $library]
  }
  output_file $folder/report.md [dict get $reports $kit/$corner] "report: wrote $folder/report.md"
}
output_file runs/report.md $library_lines
output_file runs/datasheet_cells.rst $datasheet_lines "report: wrote runs/report.md and runs/datasheet_cells.rst"
output_file runs/datasheet_hot_corner.rst $datasheet_hot_lines "report: wrote runs/datasheet_hot_corner.rst"
