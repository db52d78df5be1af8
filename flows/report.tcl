################################################################
# report.tcl  run report and Liberty sample under runs/
################################################################

package require json

set kit    sky130A
set corner tt_025C_1v80
set config sky130hd

# arcs item kinds
set gated_kinds  {delay slew}
set passed_kinds {capacitance}

# budgets of one cell at one corner
set cpu_budget_s     120.0
set memory_budget_kb 1048576

proc stop { message } {
  puts stderr "report: $message"
  exit 1
}

# checkout or a copied build tree
if { $argc > 1 } {
  stop "usage: tclsh flows/report.tcl \[root\]"
}
set root [file normalize [expr {$argc == 1 ? [lindex $argv 0]
                                 : [file join [file dirname [info script]] ..]}]]
if { ![file isdirectory $root] } {
  stop "root $root is not a folder."
}
cd $root
source [file join [file dirname [file normalize [info script]]] commit.tcl]
set commit [source_commit $root]

################################################################
# Readers
################################################################

proc read_json { path } {
  if { ![file readable $path] } {
    stop "$path is missing; run 'make' and 'make signoff' first."
  }
  set stream [open $path r]
  set text [read $stream]
  close $stream
  if { [catch { json::json2dict $text } values] } {
    stop "$path is not JSON: $values"
  }
  return $values
}

# field readers, no defaults
proc field { values where args } {
  if { ![dict exists $values {*}$args] } {
    stop "$where has no [join $args .]."
  }
  return [dict get $values {*}$args]
}

proc number { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is double -strict $value] } {
    stop "$where: [join $args .] is '$value', not a number."
  }
  return $value
}

proc count { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is entier -strict $value] || $value < 0 } {
    stop "$where: [join $args .] is '$value', not a count."
  }
  return $value
}

proc flag { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is boolean -strict $value] } {
    stop "$where: [join $args .] is '$value', not true or false."
  }
  return [string is true $value]
}

proc numbers { values where args } {
  set list [field $values $where {*}$args]
  if { [catch { llength $list }] || [llength $list] == 0 } {
    stop "$where: [join $args .] is '$list', not a list of numbers."
  }
  foreach value $list {
    if { ![string is double -strict $value] } {
      stop "$where: [join $args .] holds '$value', not a number."
    }
  }
  return $list
}

proc format_list { values } {
  return [join [lmap value $values {format %.4g $value}] ", "]
}

################################################################
# Cell results
################################################################

set libraries [glob -nocomplain build/$kit/$corner/lib/*.lib]
if { $libraries eq {} } {
  stop "no library under build/$kit/$corner/lib; run 'make' first."
}

set cells_path build/$kit/$corner/cells.json
set results [read_json $cells_path]
set stage [field $results $cells_path stage]
set cells [field $results $cells_path cells]
set where "$cells_path stage"
foreach {name value} [list kit $kit corner $corner] {
  if { [field $stage $where $name] ne $value } {
    stop "$where: $name is '[dict get $stage $name]', not $value."
  }
}
if { [count $stage $where cells] != [dict size $cells] } {
  stop "$where: cells is [dict get $stage cells], but [dict size $cells] cells are listed."
}
if { [dict size $cells] == 0 } {
  stop "$cells_path lists no cell."
}

# one row a cell
set rows {}
set notes {}
foreach cell [lsort [dict keys $cells]] {
  set entry [dict get $cells $cell]
  set where "$cells_path cell $cell"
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
  set worst_ratio [number $entry $where worst_ratio]
  set margin_met [flag $entry $where margin_met]
  lappend rows [format "| %s | %d | %d | %d | %d | %d | %.1f | %.1f | %.0f | %.2f | %s | %.3f / %.3f |" \
      $cell [llength [numbers $entry $where slews_ns]] [llength [numbers $entry $where loads_pf]] \
      [expr {[llength $rounds] - 1}] $points [count $entry $where processes] \
      [number $entry $where wall_seconds] [number $entry $where cpu_seconds] \
      [expr {[number $entry $where peak_kb] / 1024.0}] $worst_ratio [expr {$margin_met ? "met" : "not met"}] \
      [expr {[number $entry $where rise_capacitance_pf] * 1e3}] \
      [expr {[number $entry $where fall_capacitance_pf] * 1e3}]]

  set cpu_seconds [number $entry $where cpu_seconds]
  if { $cpu_seconds > $cpu_budget_s } {
    lappend notes [format "%s used %.1f CPU s, over the budget of %.0f s of a cell and corner." \
                       $cell $cpu_seconds $cpu_budget_s]
  }
  set peak_kb [number $entry $where peak_kb]
  if { $peak_kb > $memory_budget_kb } {
    lappend notes [format "%s peaked at %.0f kB in one ngspice process, over the budget of %.0f kB (1 GB)." \
                       $cell $peak_kb $memory_budget_kb]
  }
  if { ![flag $entry $where passed] } {
    lappend notes [format "%s missed the bound, with a worst share of %.2f, and is left out of the library." \
                       $cell $worst_ratio]
  } elseif { !$margin_met } {
    lappend notes [format "%s met the bound but not the half-bound margin, with a worst share of %.2f,\
                           and is still written to the library." $cell $worst_ratio]
  }
}

# stage figures
set where "$cells_path stage"
set wall_seconds [number $stage $where wall_seconds]
set cpu_seconds [number $stage $where cpu_seconds]
set ratio "none (no CPU time)"
if { $cpu_seconds > 0 } {
  set ratio [format %.2f [expr {$wall_seconds / $cpu_seconds}]]
}
set stage_row [format "| %d | %.1f | %.1f | %s | %d | %d | %.0f | %d | %d |" \
    [dict get $stage cells] $wall_seconds $cpu_seconds $ratio [count $stage $where processes] \
    [count $stage $where cached_decks] [expr {[number $stage $where peak_kb] / 1024.0}] \
    [count $stage $where jobs] [count $stage $where cores]]

################################################################
# Sign-off items
################################################################

set signoff_path build/signoff/$config/report.json
set signoff [read_json $signoff_path]
set verdict [field $signoff $signoff_path verdict]
set median [number $signoff $signoff_path figures kit_median_error_${corner}_plain_pct]

# worst arc error of each cell
set worst [dict create]
set index 0
foreach item [field $signoff $signoff_path checks arcs items] {
  incr index
  set where "$signoff_path arcs item $index"
  set name [field $item $where name]
  if { ![regexp {^([^/]+)/([^/]+)/([^/]+)/.} $name -> cell item_corner kind] } {
    stop "$where: name '$name' is not CELL/CORNER/KIND/..."
  }
  set where "$signoff_path arcs item $name"
  if { [lsearch -exact $passed_kinds $kind] >= 0 } {
    continue
  }
  if { [lsearch -exact $gated_kinds $kind] < 0 } {
    stop "$where is of kind '$kind', which the report does not know\
          (known: [join [concat $gated_kinds $passed_kinds] {, }])."
  }
  if { $item_corner ne $corner } {
    stop "$where is at corner $item_corner; the report covers $corner only."
  }
  set table [number $item $where table_ps]
  foreach simulated [numbers $item $where ngspice_ps] {
    set error_ps [expr {abs($table - $simulated)}]
    set error_pct [expr {100.0 * $error_ps / abs($simulated)}]
    set share [expr {$error_ps / max(0.05 * abs($simulated), 2.0)}]
    if { ![dict exists $worst $cell] || $share > [lindex [dict get $worst $cell] 0] } {
      dict set worst $cell [list $share $error_pct $error_ps $name]
    }
  }
}
if { [dict size $worst] == 0 } {
  stop "$signoff_path has no delay or slew item at $corner."
}

################################################################
# Report
################################################################

set lines {}
lappend lines "# Run report: $kit at $corner"
lappend lines ""
lappend lines "Generated by \`make report\` (flows/report.tcl) at commit $commit from the main job"
lappend lines "(\`make\`, which runs flows/run.tcl) and \`signoff run signoff/$config.toml\`. Do not edit."
lappend lines ""
lappend lines "## Characterisation"
lappend lines ""
lappend lines "Each cell started on an 8 by 8 geometric grid over the kit's index range and was refined"
lappend lines "for up to five rounds, until every grid-cell centre was within half the bound. The gate"
lappend lines "stays the whole bound (5% or 2 ps, whichever is larger). The rounds column counts the"
lappend lines "refinement rounds after the first grid. The worst share is the largest bilinear"
lappend lines "interpolation error at a grid-cell centre in the last round, as a share of the bound, so"
lappend lines "a value under 1 passes and a value up to 0.5 meets the margin. CPU time and memory are"
lappend lines "summed and peaked over every ngspice process of the cell, against the budget of"
lappend lines "2 core-minutes of CPU a cell and corner and 1 GB a process."
lappend lines ""
lappend lines "| cell | slews | loads | rounds | points | ngspice processes | wall (s) | CPU (s) | peak memory (MB) | worst share | half-bound margin | input C rise / fall (fF) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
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
lappend lines "| cells | wall (s) | CPU (s) | wall / CPU | ngspice processes | cached decks | peak memory (MB) | pool limit | cores |"
lappend lines "|---|---|---|---|---|---|---|---|---|"
lappend lines $stage_row
lappend lines ""
lappend lines "The axes after refinement are listed below (slews in ns, loads in pF)."
lappend lines ""
foreach cell [lsort [dict keys $cells]] {
  set entry [dict get $cells $cell]
  lappend lines "- $cell slews: [format_list [dict get $entry slews_ns]]"
  lappend lines "- $cell loads: [format_list [dict get $entry loads_pf]]"
}
lappend lines ""
lappend lines "## Sign-off"
lappend lines ""
lappend lines "The verdict of \`signoff run signoff/$config.toml\` was $verdict. Its"
lappend lines "median error of the own tables against the kit's at $corner was [format %.1f $median]%"
lappend lines "(bound 25% for plain netlists). The worst arc error of each cell over the items that"
lappend lines "signoff simulated is listed below, with its share of the bound (5% or 2 ps, whichever"
lappend lines "is larger)."
lappend lines ""
lappend lines "| cell | worst arc error (ps) | (%) | share of bound | item |"
lappend lines "|---|---|---|---|---|"
foreach cell [lsort [dict keys $worst]] {
  lassign [dict get $worst $cell] share error_pct error_ps item
  lappend lines [format "| %s | %.2f | %.2f | %.2f | %s |" $cell $error_ps $error_pct $share $item]
}
lappend lines ""

################################################################
# Output
################################################################

# runs/ is written only once every input has been read, so a report that
# stops leaves the last sample and report as they were.
set folder runs/$kit/$corner
file mkdir $folder
foreach library $libraries {
  file copy -force $library $folder/[file tail $library]
}
set stream [open $folder/report.md.tmp w]
puts -nonewline $stream [join $lines "\n"]
close $stream
file rename -force $folder/report.md.tmp $folder/report.md

puts "report: wrote $folder/report.md"
