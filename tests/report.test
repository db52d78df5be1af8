################################################################
# report.test  run report on a hand-made build tree
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Hand-made inputs
################################################################

# The worst arc of inv_2 is its first item and the first ngspice value,
# and that of inv_8 its second item and second value. The bound of the
# inv_2 worst is the 2 ps floor and that of the inv_8 worst is 5%.
set report_cells {{
  "stage": {"kit": "sky130A", "corner": "tt_025C_1v80", "cells": 2, "wall_seconds": 60.0,
            "cpu_seconds": 200.0, "processes": 7, "cached_decks": 1, "peak_kb": 81920,
            "jobs": 4, "cores": 8},
  "cells": {
    "sky130_fd_sc_hd__inv_2": {"passed": true, "margin_met": true, "worst_ratio": 0.41,
      "sense": "negative_unate", "function": "(!A)", "area_um2": 3.7536,
      "slews_ns": [0.01, 1.5], "loads_pf": [0.0005, 0.2],
      "rise_capacitance_pf": 0.0041, "fall_capacitance_pf": 0.0042,
      "isat_high_a": 6e-4, "isat_low_a": 3e-4,
      "rounds": [{"round": 0, "slews": 8, "loads": 8, "points": 113, "failing": 0, "over_margin": 0,
                  "worst_ratio": 0.41}],
      "processes": 3, "cached_decks": 0, "cpu_seconds": 80.0, "peak_kb": 79872, "wall_seconds": 20.0},
    "sky130_fd_sc_hd__inv_8": {"passed": true, "margin_met": false, "worst_ratio": 0.73,
      "sense": "negative_unate", "function": "(!A)", "area_um2": 11.2608,
      "slews_ns": [0.01, 0.5, 1.5], "loads_pf": [0.0005, 0.2],
      "rise_capacitance_pf": 0.0165, "fall_capacitance_pf": 0.0164,
      "isat_high_a": 2e-3, "isat_low_a": 1e-3,
      "rounds": [{"round": 0, "slews": 8, "loads": 8, "points": 113, "failing": 1, "over_margin": 3,
                  "worst_ratio": 1.2},
                 {"round": 1, "slews": 9, "loads": 8, "points": 40, "failing": 0, "over_margin": 1,
                  "worst_ratio": 0.73}],
      "processes": 4, "cached_decks": 1, "cpu_seconds": 120.0, "peak_kb": 81920, "wall_seconds": 30.0}
  }
}}

set report_items {[
  {"name": "sky130_fd_sc_hd__inv_2/tt_025C_1v80/capacitance/A", "status": "pass", "text": "case"},
  {"name": "sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/fall", "status": "pass", "text": "case",
   "gate": true, "table_ps": 30.45, "ngspice_ps": [32.07, 31.0]},
  {"name": "sky130_fd_sc_hd__inv_2/tt_025C_1v80/slew/A-Y/fall", "status": "pass", "text": "case",
   "gate": true, "table_ps": 100.0, "ngspice_ps": [101.0]},
  {"name": "sky130_fd_sc_hd__inv_8/tt_025C_1v80/delay/A-Y/rise", "status": "pass", "text": "case",
   "gate": true, "table_ps": 200.0, "ngspice_ps": [201.0]},
  {"name": "sky130_fd_sc_hd__inv_8/tt_025C_1v80/slew/A-Y/rise/between", "status": "pass", "text": "case",
   "gate": true, "table_ps": 50.0, "ngspice_ps": [50.5, 51.5]},
  {"name": "sky130_fd_sc_hd__inv_8/tt_025C_1v80/capacitance/A", "status": "pass", "text": "case"}
]}

set report_signoff [string map [list @items@ $report_items] {{
  "verdict": "OPEN",
  "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 8.8},
  "checks": {"arcs": {"status": "pass", "items": @items@}}
}}]

set report_script [file join [file dirname $rcwtest::tests] flows report.tcl]
set report_root [file join $rcwtest::scratch report]

# fresh tree from string maps
proc report_tree { cells_changes signoff_changes } {
  set root $::report_root
  file delete -force $root
  put_text [file join $root build sky130A tt_025C_1v80 lib case.lib] "library (case) {\n}\n"
  put_text [file join $root build sky130A tt_025C_1v80 cells.json] [string map $cells_changes $::report_cells]
  put_text [file join $root build signoff sky130hd report.json] [string map $signoff_changes $::report_signoff]
  return $root
}

# outcome of one report run
proc report_exec { root } {
  set report [file join $root runs sky130A tt_025C_1v80 report.md]
  if { [catch { exec [info nameofexecutable] $::report_script $root 2>@1 } output options] } {
    return [list stopped [lindex [dict get $options -errorcode] end] [file exists $report] $output]
  }
  return [list wrote [file_text $report]]
}

# clean stop and message words
proc report_stops { cells_changes signoff_changes args } {
  lassign [report_exec [report_tree $cells_changes $signoff_changes]] outcome status written message
  if { $outcome ne "stopped" || $status != 1 || $written || ![string match "report: *" $message] } {
    return [list "not stopped by the report" $outcome $status $written $message]
  }
  set out [list stopped]
  foreach word $args {
    lappend out [expr {[string first $word $message] >= 0 ? $word : "no '$word' in: $message"}]
  }
  return $out
}

proc report_lines { text pattern } {
  return [regexp -all -inline -line $pattern $text]
}

################################################################
# Report
################################################################

test report-writes {the report is written from complete inputs} -body {
  lassign [report_exec [report_tree {} {}]] outcome text
  list $outcome [report_lines $text {^\| sky130_fd_sc_hd__inv_.*\|$}] \
       [report_lines $text {^\S+ met the bound but not .*$}]
} -result [list wrote [list \
  "| sky130_fd_sc_hd__inv_2 | 2 | 2 | 0 | 113 | 3 | 20.0 | 80.0 | 78 | 0.41 | met | 4.100 / 4.200 |" \
  "| sky130_fd_sc_hd__inv_8 | 3 | 2 | 1 | 153 | 4 | 30.0 | 120.0 | 80 | 0.73 | not met | 16.500 / 16.400 |" \
  "| sky130_fd_sc_hd__inv_2 | 1.62 | 5.05 | 0.81 | sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/fall |" \
  "| sky130_fd_sc_hd__inv_8 | 1.50 | 2.91 | 0.58 | sky130_fd_sc_hd__inv_8/tt_025C_1v80/slew/A-Y/rise/between |"] \
  [list "sky130_fd_sc_hd__inv_8 met the bound but not the half-bound margin, with a worst share of 0.73,\
         and is still written to the library."]]

test report-stage {the stage row gives the ratio of wall to CPU time} -body {
  lassign [report_exec [report_tree {} {}]] outcome text
  lassign [report_exec [report_tree {{"cpu_seconds": 200.0} {"cpu_seconds": 0.0}} {}]] idle_outcome idle_text
  list $outcome [report_lines $text {^\| 2 \|.*$}] $idle_outcome [report_lines $idle_text {^\| 2 \|.*$}]
} -result {wrote {{| 2 | 60.0 | 200.0 | 0.30 | 7 | 1 | 80 | 4 | 8 |}}\
           wrote {{| 2 | 60.0 | 0.0 | none (no CPU time) | 7 | 1 | 80 | 4 | 8 |}}}

test report-missed-cell {a cell that missed the bound is said to be left out} -body {
  lassign [report_exec [report_tree {{"passed": true, "margin_met": false} {"passed": false, "margin_met": false}} {}]] \
      outcome text
  list $outcome [report_lines $text {^\S+ missed the bound.*$}] [report_lines $text {^\S+ met the bound.*$}]
} -result {wrote {{sky130_fd_sc_hd__inv_8 missed the bound, with a worst share of 0.73, and is left out of the library.}} {}}

# inv_8 sits at 120.0 s and its peak at 1 GB less 1 kB
proc budget_notes { cpu peak } {
  set changes [list {"cpu_seconds": 120.0, "peak_kb": 81920} "\"cpu_seconds\": $cpu, \"peak_kb\": $peak"]
  lassign [report_exec [report_tree $changes {}]] outcome text
  return [list $outcome [report_lines $text {^\S+ (?:used|peaked) .*$}]]
}

test report-budget-at-limit {a cell at the CPU and memory budget gets no note} -body {
  budget_notes 120.0 1048576
} -result {wrote {}}

test report-budget-over {a cell just over the CPU or memory budget is noted} -body {
  list [budget_notes 120.1 1048576] [budget_notes 120.0 1048577]
} -result {{wrote {{sky130_fd_sc_hd__inv_8 used 120.1 CPU s, over the budget of 120 s of a cell and corner.}}}\
           {wrote {{sky130_fd_sc_hd__inv_8 peaked at 1048577 kB in one ngspice process, over the budget of 1048576 kB (1 GB).}}}}

################################################################
# Stops
################################################################

test report-arc-figures {a delay or slew item without its figures stops the report} -body {
  list [report_stops {} {{"table_ps": 30.45, } {}} inv_2/tt_025C_1v80/delay/A-Y/fall table_ps] \
       [report_stops {} {{[50.5, 51.5]} {[]}} slew/A-Y/rise/between ngspice_ps] \
       [report_stops {} {{[32.07, 31.0]} {[32.07, "n/a"]}} delay/A-Y/fall ngspice_ps n/a]
} -result {{stopped inv_2/tt_025C_1v80/delay/A-Y/fall table_ps}\
           {stopped slew/A-Y/rise/between ngspice_ps} {stopped delay/A-Y/fall ngspice_ps n/a}}

test report-arc-kinds {an unknown kind or another corner stops the report} -body {
  list [report_stops {} {inv_8/tt_025C_1v80/capacitance inv_8/tt_025C_1v80/leakage} inv_8 leakage] \
       [report_stops {} {inv_2/tt_025C_1v80/slew inv_2/ss_100C_1v60/slew} inv_2/ss_100C_1v60/slew tt_025C_1v80] \
       [report_stops {} {inv_2/tt_025C_1v80/delay/A-Y/fall inv_2_delay} inv_2_delay]
} -result {{stopped inv_8 leakage} {stopped inv_2/ss_100C_1v60/slew tt_025C_1v80} {stopped inv_2_delay}}

test report-arc-items {report.json without arcs items or gated items stops the report} -body {
  list [report_stops {} {{"items"} {"entries"}} report.json checks.arcs.items] \
       [report_stops {} [list $report_items {[{"name": "sky130_fd_sc_hd__inv_2/tt_025C_1v80/capacitance/A"}]}] \
          report.json "no delay or slew item"]
} -result {{stopped report.json checks.arcs.items} {stopped report.json {no delay or slew item}}}

test report-missing-fields {a missing or garbled field stops the report naming it} -body {
  list [report_stops {{, "cores": 8} {}} {} stage cores] \
       [report_stops {{"passed": true, "margin_met": true, } {"passed": true, }} {} inv_2 margin_met] \
       [report_stops {{"wall_seconds": 30.0} {"wall_seconds": "long"}} {} inv_8 wall_seconds long] \
       [report_stops {} {{"verdict": "OPEN",} {}} report.json verdict]
} -result {{stopped stage cores} {stopped inv_2 margin_met} {stopped inv_8 wall_seconds long}\
           {stopped report.json verdict}}

test report-stage-match {a stage of another corner or cell count stops the report} -body {
  list [report_stops {{"corner": "tt_025C_1v80"} {"corner": "ss_100C_1v60"}} {} ss_100C_1v60] \
       [report_stops {{"cells": 2,} {"cells": 3,}} {} "cells is 3"]
} -result {{stopped ss_100C_1v60} {stopped {cells is 3}}}

test report-missing-files {a missing or garbled input file stops the report} -body {
  set root [report_tree {} {}]
  file delete [file join $root build signoff sky130hd report.json]
  lassign [report_exec $root] outcome status written message
  list $outcome $status $written [string match "report: *report.json is missing*" $message] \
       [report_stops {"stage" {"stage" [}} {} cells.json "not JSON"]
} -result {stopped 1 0 1 {stopped cells.json {not JSON}}}

cleanupTests
