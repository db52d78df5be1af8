################################################################
# report.test  run and library reports on a hand-made build tree
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Hand-made inputs
################################################################

# JSON of a nested list of numbers
proc json_numbers { values } {
  if { [llength [lindex $values 0]] > 1 } {
    return "\[[join [lmap value $values {json_numbers $value}] {, }]\]"
  }
  return "\[[join $values {, }]\]"
}

# One cell of cells.json. Tables are flat at rise_ns and fall_ns unless
# given whole.
proc cell_json { name args } {
  set figures [dict merge {
    passed true margin_met true worst_ratio 0.41 slews_ns {0.01 1.5} loads_pf {0.0005 0.2}
    rise_capacitance_pf 0.0041 fall_capacitance_pf 0.0042 leakage_low_nw 0.512 leakage_high_nw 0.734
    points {113} rise_ns 0.05 fall_ns 0.04 processes 3 cached_decks 0
    cpu_seconds 80.0 peak_kb 79872 wall_seconds 20.0
  } $args]
  dict with figures {}
  set flat [lmap slew $slews_ns {lrepeat [llength $loads_pf] 0}]
  foreach {table value} [list cell_rise $rise_ns cell_fall $fall_ns] {
    if { ![info exists $table] } {
      set $table [lmap row $flat {lmap entry $row {set value}}]
    }
  }
  set rounds {}
  set round 0
  foreach count $points {
    lappend rounds "{\"round\": $round, \"points\": $count}"
    incr round
  }
  set energy [json_numbers [lmap row $flat {lmap entry $row {expr 0.002}}]]
  return [string cat "\"$name\": \{" \
      "\"passed\": $passed, \"margin_met\": $margin_met, \"worst_ratio\": $worst_ratio,\n" \
      "  \"slews_ns\": [json_numbers $slews_ns], \"loads_pf\": [json_numbers $loads_pf],\n" \
      "  \"rise_capacitance_pf\": $rise_capacitance_pf, \"fall_capacitance_pf\": $fall_capacitance_pf,\n" \
      "  \"leakage_low_nw\": $leakage_low_nw, \"leakage_high_nw\": $leakage_high_nw,\n" \
      "  \"rounds\": \[[join $rounds {, }]\],\n" \
      "  \"delay_tables_ns\": {\"cell_rise\": [json_numbers $cell_rise], \"cell_fall\": [json_numbers $cell_fall],\n" \
      "    \"rise_transition\": [json_numbers $cell_rise], \"fall_transition\": [json_numbers $cell_fall]},\n" \
      "  \"energy_tables_pj\": {\"rise_power\": $energy, \"fall_power\": $energy},\n" \
      "  \"processes\": $processes, \"cached_decks\": $cached_decks,\n" \
      "  \"cpu_seconds\": $cpu_seconds, \"peak_kb\": $peak_kb, \"wall_seconds\": $wall_seconds\}"]
}

proc cells_json { kit corner stage cells } {
  lassign $stage wall cpu processes cached peak
  set entries [lmap {name figures} $cells {cell_json $name {*}$figures}]
  return [string cat "\{\n\"stage\": \{\"kit\": \"$kit\", \"corner\": \"$corner\", \"cells\": [llength $entries],\
      \"wall_seconds\": $wall,\n  \"cpu_seconds\": $cpu, \"processes\": $processes, \"cached_decks\": $cached,\
      \"peak_kb\": $peak, \"jobs\": 4, \"cores\": 8\},\n\"cells\": \{\n" [join $entries ",\n"] "\n\}\n\}\n"]
}

# The stages sum to 1500.0 CPU s, the library budget. inv_8 sits at
# 120.0 s and buf_16 at 180.0 s, their budgets at one corner. At
# typ_1p20V_25C the tables of sg13g2_inv_1 put the cell table point inside
# the second interval of both axes, at u = 0.25 and v = 0.8.
set report_files [dict create]
dict set report_files sky130A/tt_025C_1v80 [cells_json sky130A tt_025C_1v80 {60.0 200.0 7 1 81920} {
  sky130_fd_sc_hd__buf_16 {worst_ratio 0.30 loads_pf {0.0005 0.5} rise_capacitance_pf 0.0024
    fall_capacitance_pf 0.0023 leakage_low_nw 20.0 leakage_high_nw 25.0 points {64} rise_ns 0.1
    fall_ns 0.11 processes 2 cpu_seconds 180.0 peak_kb 40960 wall_seconds 25.0}
  sky130_fd_sc_hd__inv_2 {}
  sky130_fd_sc_hd__inv_8 {margin_met false worst_ratio 0.73 slews_ns {0.01 0.5 1.5}
    rise_capacitance_pf 0.0165 fall_capacitance_pf 0.0164 leakage_low_nw 2.1 leakage_high_nw 3.4
    points {113 40} rise_ns 0.03 fall_ns 0.025 processes 4 cached_decks 1 cpu_seconds 120.0
    peak_kb 81920 wall_seconds 30.0}
}]
dict set report_files sky130A/tt_125C_1v80 [cells_json sky130A tt_125C_1v80 {70.0 300.0 6 0 90112} {
  sky130_fd_sc_hd__buf_16 {rise_capacitance_pf 0.0025 fall_capacitance_pf 0.0024 rise_ns 0.12
    fall_ns 0.13 cpu_seconds 170.0 peak_kb 43008}
  sky130_fd_sc_hd__inv_2 {rise_capacitance_pf 0.0043 fall_capacitance_pf 0.0044 rise_ns 0.06
    fall_ns 0.05 cpu_seconds 90.0 peak_kb 88064}
  sky130_fd_sc_hd__inv_8 {rise_capacitance_pf 0.0166 fall_capacitance_pf 0.0167 rise_ns 0.035
    fall_ns 0.028 cpu_seconds 110.0 peak_kb 90112}
}]
dict set report_files ihp-sg13g2/typ_1p20V_25C [cells_json ihp-sg13g2 typ_1p20V_25C {40.0 100.0 5 0 61440} {
  sg13g2_buf_8 {rise_capacitance_pf 0.0031 fall_capacitance_pf 0.0030 rise_ns 0.07 fall_ns 0.075
    cpu_seconds 60.0 peak_kb 61440}
  sg13g2_inv_1 {slews_ns {0.01 0.05 0.25} loads_pf {0.0005 0.002 0.012}
    rise_capacitance_pf 0.0028 fall_capacitance_pf 0.0027 cpu_seconds 40.0 peak_kb 51200
    cell_rise {{0.005 0.006 0.007} {0.008 0.010 0.020} {0.009 0.030 0.060}}
    cell_fall {{0.007 0.008 0.009} {0.008 0.012 0.024} {0.009 0.036 0.040}}}
}]
dict set report_files ihp-sg13g2/typ_1p20V_125C [cells_json ihp-sg13g2 typ_1p20V_125C {45.0 900.0 5 0 63488} {
  sg13g2_buf_8 {rise_capacitance_pf 0.0032 fall_capacitance_pf 0.0031 rise_ns 0.08 fall_ns 0.085
    cpu_seconds 500.0 peak_kb 63488}
  sg13g2_inv_1 {slews_ns {0.01 0.05 1.5} rise_capacitance_pf 0.0029 fall_capacitance_pf 0.0028
    rise_ns 0.03 fall_ns 0.032 cpu_seconds 400.0 peak_kb 52224}
}]

# The worst arc of inv_2 is its first item and the first ngspice value,
# and that of inv_8 its second item and second value. The bound of the
# inv_2 worst is the 2 ps floor and that of the inv_8 worst is 5%. The
# items at 125 C would be the worst of inv_2 and buf_16 at 25 C.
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
  {"name": "sky130_fd_sc_hd__inv_8/tt_025C_1v80/capacitance/A", "status": "pass", "text": "case"},
  {"name": "sky130_fd_sc_hd__buf_16/tt_025C_1v80/delay/A-X/rise", "status": "pass", "text": "case",
   "gate": true, "table_ps": 100.0, "ngspice_ps": [98.0]},
  {"name": "sky130_fd_sc_hd__buf_16/tt_025C_1v80/energy/X", "status": "pass", "text": "case"},
  {"name": "sky130_fd_sc_hd__inv_2/tt_125C_1v80/delay/A-Y/fall", "status": "fail", "text": "case",
   "gate": true, "table_ps": 40.0, "ngspice_ps": [50.0]},
  {"name": "sky130_fd_sc_hd__inv_2/tt_125C_1v80/leakage/cell", "status": "pass", "text": "case"},
  {"name": "sky130_fd_sc_hd__inv_8/tt_125C_1v80/delay/A-Y/fall", "status": "pass", "text": "case",
   "gate": true, "table_ps": 60.0, "ngspice_ps": [61.0]},
  {"name": "sky130_fd_sc_hd__buf_16/tt_125C_1v80/slew/A-X/rise", "status": "fail", "text": "case",
   "gate": true, "table_ps": 120.0, "ngspice_ps": [110.0]}
]}

dict set report_files sky130hd [string map [list @items@ $report_items] {{
  "verdict": "OPEN",
  "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 8.8},
  "checks": {"arcs": {"status": "pass", "items": @items@}}
}}]

dict set report_files sg13g2 {{
  "verdict": "FAIL",
  "figures": {"kit_median_error_typ_1p20V_25C_plain_pct": 12.5},
  "checks": {"arcs": {"status": "fail", "items": [
    {"name": "sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise", "status": "pass", "text": "case",
     "gate": true, "table_ps": 20.0, "ngspice_ps": [21.0, 19.5]},
    {"name": "sg13g2_buf_8/typ_1p20V_25C/slew/A-X/fall", "status": "pass", "text": "case",
     "gate": true, "table_ps": 80.0, "ngspice_ps": [82.0]},
    {"name": "sg13g2_inv_1/typ_1p20V_125C/delay/A-Y/rise", "status": "fail", "text": "case",
     "gate": true, "table_ps": 30.0, "ngspice_ps": [33.0]},
    {"name": "sg13g2_buf_8/typ_1p20V_125C/delay/A-X/fall", "status": "pass", "text": "case",
     "gate": true, "table_ps": 90.0, "ngspice_ps": [88.0]}
  ]}}
}}

# Signed errors of sky130A are +10 (a bin edge), -60, +60, -3 and +2, and
# those of ihp-sg13g2 -50 and +50 (both edges), +1 and -2. Signoff ends
# its lines with CR LF.
dict set report_files sky130hd/tt_025C_1v80 [string map [list \n \r\n] \
{cell,arc,timing_type,table,index,own_ps,kit_ps
sky130_fd_sc_hd__inv_2,A_Y,combinational,cell_rise,0 1,110,100
sky130_fd_sc_hd__inv_2,A_Y,combinational,cell_fall,1 1,40,100
sky130_fd_sc_hd__inv_8,A_Y,combinational,rise_transition,0 0,160,100
sky130_fd_sc_hd__inv_8,A_Y,combinational,fall_transition,2 1,97,100
sky130_fd_sc_hd__buf_16,A_X,combinational,cell_rise,1 0,102,100
}]
dict set report_files sg13g2/typ_1p20V_25C [string map [list \n \r\n] \
{cell,arc,timing_type,table,index,own_ps,kit_ps
sg13g2_inv_1,A_Y,combinational,cell_rise,0 0,50,100
sg13g2_inv_1,A_Y,combinational,cell_fall,0 1,150,100
sg13g2_buf_8,A_X,combinational,rise_transition,1 1,101,100
sg13g2_buf_8,A_X,combinational,fall_transition,2 0,98,100
}]

# The make steps sum to 3600 s, the CI limit.
foreach {step seconds} {unit 60 all 1800 signoff 1500 mapping 240} {
  dict set report_files timing/$step "seconds=$seconds cores=8\n"
}

set report_paths [dict create]
foreach stage {sky130A/tt_025C_1v80 sky130A/tt_125C_1v80 ihp-sg13g2/typ_1p20V_25C ihp-sg13g2/typ_1p20V_125C} {
  dict set report_paths $stage [list build {*}[split $stage /] cells.json]
}
foreach config {sky130hd sg13g2} {
  dict set report_paths $config [list build signoff $config report.json]
}
foreach {config corner} {sky130hd tt_025C_1v80 sg13g2 typ_1p20V_25C} {
  dict set report_paths $config/$corner [list build signoff $config models reference.$corner.csv]
}
foreach step {unit all signoff mapping} {
  dict set report_paths timing/$step [list build timing $step.txt]
}

set report_script [file join [file dirname $rcwtest::tests] flows report.tcl]
set report_root [file join $rcwtest::scratch report]
set report_count 0

# A tree from string maps by file. A file given -delete is left out.
proc report_tree { root args } {
  file delete -force $root
  foreach label [dict keys $args] {
    if { ![dict exists $::report_files $label] } {
      error "report_tree: no file '$label'."
    }
  }
  dict for {label text} $::report_files {
    set changes [expr {[dict exists $args $label] ? [dict get $args $label] : {}}]
    if { $changes ne "-delete" } {
      put_text [file join $root {*}[dict get $::report_paths $label]] [string map $changes $text]
    }
  }
  foreach stage {sky130A/tt_025C_1v80 sky130A/tt_125C_1v80 ihp-sg13g2/typ_1p20V_25C ihp-sg13g2/typ_1p20V_125C} {
    put_text [file join $root build {*}[split $stage /] lib case.lib] "library (case) {\n}\n"
  }
  return $root
}

# Each case runs on its own tree, side by side with the others. The
# outcome is "wrote ROOT" or "stopped STATUS WRITTEN MESSAGE".
proc report_runs { args } {
  set runs {}
  foreach changes $args {
    set root [report_tree [file join $::report_root [incr ::report_count]] {*}$changes]
    lappend runs $root [open |[list [info nameofexecutable] $::report_script $root 2>@1] r]
  }
  set outcomes {}
  foreach {root pipe} $runs {
    set output [string trim [read $pipe]]
    if { [catch { close $pipe } message options] } {
      lappend outcomes [list stopped [lindex [dict get $options -errorcode] end] \
                            [file exists [file join $root runs]] $output]
    } else {
      lappend outcomes [list wrote $root]
    }
  }
  return $outcomes
}

# text of a written file, or the outcome
proc report_file { outcome path } {
  lassign $outcome result root
  if { $result ne "wrote" } {
    return $outcome
  }
  return [file_text [file join $root runs $path]]
}

# one run of the hand-made tree as it stands
proc report_default { path } {
  if { ![info exists ::report_default] } {
    set ::report_default [lindex [report_runs {}] 0]
  }
  return [report_file $::report_default $path]
}

# Clean stop with nothing written, and message words, of each pair of
# changes and words.
proc report_stops { cases } {
  set outcomes [report_runs {*}[lmap {changes words} $cases {set changes}]]
  lmap outcome $outcomes {changes words} $cases {
    lassign $outcome result status written message
    if { $result ne "stopped" || $status != 1 || $written || ![string match "report: *" $message] } {
      list "not stopped by the report" {*}$outcome
    } else {
      concat stopped [lmap word $words {
        expr {[string first $word $message] >= 0 ? $word : "no '$word' in: $message"}
      }]
    }
  }
}

proc report_lines { text pattern } {
  return [regexp -all -inline -line $pattern $text]
}

################################################################
# Run reports
################################################################

test report-writes {every report and sample is written from complete inputs} -body {
  set root [lindex $::report_default 1]
  set written [lsort [lmap path [glob -directory [file join $root runs] */*/* *] {
    string range $path [string length $root/runs/] end
  }]]
  set text [report_default sky130A/tt_025C_1v80/report.md]
  list $written [report_lines $text {^\| sky130_fd_sc_hd__\S+ \| \d+ \| \d+ \| .*$}] \
       [report_lines $text {^\S+ met the bound but not .*$}]
} -setup {
  report_default report.md
} -result [list [list datasheet_cells.rst ihp-sg13g2 \
  ihp-sg13g2/typ_1p20V_125C/case.lib ihp-sg13g2/typ_1p20V_125C/report.md \
  ihp-sg13g2/typ_1p20V_25C/case.lib ihp-sg13g2/typ_1p20V_25C/report.md report.md sky130A \
  sky130A/tt_025C_1v80/case.lib sky130A/tt_025C_1v80/report.md \
  sky130A/tt_125C_1v80/case.lib sky130A/tt_125C_1v80/report.md] [list \
  "| sky130_fd_sc_hd__buf_16 | 2 | 2 | 0 | 64 | 2 | 25.0 | 180.0 | 40 | 0.30 | met | 2.400 / 2.300 | 20 / 25 |" \
  "| sky130_fd_sc_hd__inv_2 | 2 | 2 | 0 | 113 | 3 | 20.0 | 80.0 | 78 | 0.41 | met | 4.100 / 4.200 | 0.512 / 0.734 |" \
  "| sky130_fd_sc_hd__inv_8 | 3 | 2 | 1 | 153 | 4 | 30.0 | 120.0 | 80 | 0.73 | not met | 16.500 / 16.400 | 2.1 / 3.4 |"] \
  [list "sky130_fd_sc_hd__inv_8 met the bound but not the half-bound margin, with a worst share of 0.73,\
         and is still written to the library."]]

test report-worst-arcs {the worst arc of each cell is taken at the report's own corner} -body {
  lmap path {sky130A/tt_025C_1v80 sky130A/tt_125C_1v80 ihp-sg13g2/typ_1p20V_25C ihp-sg13g2/typ_1p20V_125C} {
    report_lines [report_default $path/report.md] {^\| \S+ \| [\d.]+ \| [\d.]+ \| [\d.]+ \| \S+/.*$}
  }
} -result [list [list \
  "| sky130_fd_sc_hd__buf_16 | 2.00 | 2.04 | 0.41 | sky130_fd_sc_hd__buf_16/tt_025C_1v80/delay/A-X/rise |" \
  "| sky130_fd_sc_hd__inv_2 | 1.62 | 5.05 | 0.81 | sky130_fd_sc_hd__inv_2/tt_025C_1v80/delay/A-Y/fall |" \
  "| sky130_fd_sc_hd__inv_8 | 1.50 | 2.91 | 0.58 | sky130_fd_sc_hd__inv_8/tt_025C_1v80/slew/A-Y/rise/between |"] [list \
  "| sky130_fd_sc_hd__buf_16 | 10.00 | 9.09 | 1.82 | sky130_fd_sc_hd__buf_16/tt_125C_1v80/slew/A-X/rise |" \
  "| sky130_fd_sc_hd__inv_2 | 10.00 | 20.00 | 4.00 | sky130_fd_sc_hd__inv_2/tt_125C_1v80/delay/A-Y/fall |" \
  "| sky130_fd_sc_hd__inv_8 | 1.00 | 1.64 | 0.33 | sky130_fd_sc_hd__inv_8/tt_125C_1v80/delay/A-Y/fall |"] [list \
  "| sg13g2_buf_8 | 2.00 | 2.44 | 0.49 | sg13g2_buf_8/typ_1p20V_25C/slew/A-X/fall |" \
  "| sg13g2_inv_1 | 1.00 | 4.76 | 0.50 | sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/rise |"] [list \
  "| sg13g2_buf_8 | 2.00 | 2.27 | 0.45 | sg13g2_buf_8/typ_1p20V_125C/delay/A-X/fall |" \
  "| sg13g2_inv_1 | 3.00 | 9.09 | 1.50 | sg13g2_inv_1/typ_1p20V_125C/delay/A-Y/rise |"]]

test report-reference-median {the kit median is given at 25 C and its absence at 125 C} -body {
  lmap path {sky130A/tt_025C_1v80 sky130A/tt_125C_1v80 ihp-sg13g2/typ_1p20V_25C ihp-sg13g2/typ_1p20V_125C} {
    report_lines [report_default $path/report.md] {^(?:Its median|The kit ships no).*$}
  }
} -result {{{Its median error of the own tables against the kit's at tt_025C_1v80 was 8.8%}}\
           {{The kit ships no typical library at tt_125C_1v80, so there is no kit table to compare with.}}\
           {{Its median error of the own tables against the kit's at typ_1p20V_25C was 12.5%}}\
           {{The kit ships no typical library at typ_1p20V_125C, so there is no kit table to compare with.}}}

test report-stage {the stage row gives the ratio of wall to CPU time} -body {
  set idle [lindex [report_runs {sky130A/tt_025C_1v80 {{"cpu_seconds": 200.0} {"cpu_seconds": 0.0}}}] 0]
  list [report_lines [report_default sky130A/tt_025C_1v80/report.md] {^\| 3 \|.*$}] \
       [report_lines [report_file $idle sky130A/tt_025C_1v80/report.md] {^\| 3 \|.*$}]
} -result {{{| 3 | 60.0 | 200.0 | 0.30 | 7 | 1 | 80 | 4 | 8 |}}\
           {{| 3 | 60.0 | 0.0 | none (no CPU time) | 7 | 1 | 80 | 4 | 8 |}}}

test report-missed-cell {a cell that missed the bound is said to be left out} -body {
  set outcome [lindex [report_runs {sky130A/tt_025C_1v80 {{"passed": true, "margin_met": false}
                                                          {"passed": false, "margin_met": false}}}] 0]
  set text [report_file $outcome sky130A/tt_025C_1v80/report.md]
  list [report_lines $text {^\S+ missed the bound.*$}] [report_lines $text {^\S+ met the bound.*$}]
} -result {{{sky130_fd_sc_hd__inv_8 missed the bound, with a worst share of 0.73, and is left out of the library.}} {}}

################################################################
# Budgets
################################################################

# inv_8 sits at 120.0 s and its peak at 1 GB less 1 kB, buf_16 at 180.0 s
proc budget_notes { args } {
  set cases [lmap {cpu peak buffer_cpu} $args {
    list sky130A/tt_025C_1v80 [list {"cpu_seconds": 120.0, "peak_kb": 81920} "\"cpu_seconds\": $cpu, \"peak_kb\": $peak" \
                                    {"cpu_seconds": 180.0,} "\"cpu_seconds\": $buffer_cpu,"]
  }]
  lmap outcome [report_runs {*}$cases] {
    report_lines [report_file $outcome sky130A/tt_025C_1v80/report.md] {^\S+ (?:used|peaked) .*$}
  }
}

test report-budget-at-limit {a cell at the CPU and memory budget gets no note} -body {
  budget_notes 120.0 1048576 180.0
} -result {{}}

test report-budget-over {a cell just over the CPU or memory budget is noted} -body {
  budget_notes 120.1 1048576 180.0  120.0 1048577 180.0  120.0 1048576 180.1
} -result {{{sky130_fd_sc_hd__inv_8 used 120.1 CPU s, over its budget of 120 s of a cell and corner.}}\
           {{sky130_fd_sc_hd__inv_8 peaked at 1048577 kB in one ngspice process, over the budget of 1048576 kB (1 GB).}}\
           {{sky130_fd_sc_hd__buf_16 used 180.1 CPU s, over its budget of 180 s of a cell and corner.}}}

test report-library-cpu {the stages are listed and a total just over the library budget is noted} -body {
  set over [lindex [report_runs {ihp-sg13g2/typ_1p20V_125C {{"cpu_seconds": 900.0} {"cpu_seconds": 900.1}}}] 0]
  set text [report_default report.md]
  list [report_lines $text {^\| (?:sky130A|ihp-sg13g2) \|.*$}] [report_lines $text {^The (?:stages used|library) .*\n.*$}] \
       [report_lines [report_file $over report.md] {^The (?:stages used|library) .*(?:\n\S.*)?$}]
} -result [list [list \
  "| sky130A | tt_025C_1v80 | 3 | 200.0 | 60.0 | 7 | 80 |" \
  "| sky130A | tt_125C_1v80 | 3 | 300.0 | 70.0 | 6 | 88 |" \
  "| ihp-sg13g2 | typ_1p20V_25C | 2 | 100.0 | 40.0 | 5 | 60 |" \
  "| ihp-sg13g2 | typ_1p20V_125C | 2 | 900.0 | 45.0 | 5 | 62 |"] [list \
  "The stages used 1500.0 CPU s together, against the specification's budget
of 1500 s (25 core-minutes) for the library of both kits at both corners."] [list \
  "The stages used 1500.1 CPU s together, against the specification's budget
of 1500 s (25 core-minutes) for the library of both kits at both corners." \
  "The library is over its CPU budget by 0.1 s."]]

test report-make-steps {the make steps are listed and a sum just over the CI limit is noted} -body {
  set over [lindex [report_runs {timing/mapping {seconds=240 seconds=241}}] 0]
  set text [report_default report.md]
  list [report_lines $text {^\| make .*$}] [report_lines $text {^The steps .*\n.*$}] \
       [report_lines [report_file $over report.md] {^The steps .*(?:\n\S.*)?$}]
} -result {{{| make unit | 60.0 | 8 |} {| make all | 1800.0 | 8 |} {| make signoff | 1500.0 | 8 |}\
            {| make mapping | 240.0 | 8 |}}\
           {{The steps took 3600.0 s together, against the specification's CI limit
of 3600 s (60 minutes).}}\
           {{The steps took 3601.0 s together, against the specification's CI limit
of 3600 s (60 minutes).} {The steps are over the CI limit by 1.0 s.}}}

################################################################
# Error histogram and cell table
################################################################

test report-histogram {edges fall in the bin above them and overflows in the end bins} -body {
  set text [report_default report.md]
  list [report_lines $text {^\| error .*$}] [report_lines $text {^\| (?:below|-?\d+ to|\d+ and).*$}] \
       [report_lines $text {^\| (?:entries|median) .*$}]
} -result [list {{| error (%) | sky130A | ihp-sg13g2 |}} [list \
  "| below -50 | 1 | 0 |" "| -50 to -45 | 0 | 1 |" "| -45 to -40 | 0 | 0 |" "| -40 to -35 | 0 | 0 |" \
  "| -35 to -30 | 0 | 0 |" "| -30 to -25 | 0 | 0 |" "| -25 to -20 | 0 | 0 |" "| -20 to -15 | 0 | 0 |" \
  "| -15 to -10 | 0 | 0 |" "| -10 to -5 | 0 | 0 |" "| -5 to 0 | 1 | 1 |" "| 0 to 5 | 1 | 1 |" \
  "| 5 to 10 | 0 | 0 |" "| 10 to 15 | 1 | 0 |" "| 15 to 20 | 0 | 0 |" "| 20 to 25 | 0 | 0 |" \
  "| 25 to 30 | 0 | 0 |" "| 30 to 35 | 0 | 0 |" "| 35 to 40 | 0 | 0 |" "| 40 to 45 | 0 | 0 |" \
  "| 45 to 50 | 0 | 0 |" "| 50 and above | 1 | 1 |"] \
  {{| entries | 5 | 4 |} {| median of the absolute error (%) | 10.0 | 26.0 |}}]

# At typ_1p20V_25C sg13g2_inv_1 is read at u = 0.25 between slews 0.05
# and 0.25 ns and at v = 0.8 between loads 2 and 12 fF. Its cell_rise is
# 0.15 * 10 + 0.6 * 20 + 0.05 * 30 + 0.2 * 60 = 27 ps and its cell_fall
# 0.15 * 12 + 0.6 * 24 + 0.05 * 36 + 0.2 * 40 = 26 ps.
test report-interpolated-delay {a delay between grid points is interpolated bilinearly} -body {
  report_lines [report_default report.md] {^\| sg13g2_inv_1 \| typ_1p20V_25C \|.*$}
} -result {{| sg13g2_inv_1 | typ_1p20V_25C | 2.800 | 2.700 | 27.00 | 26.00 |}}

test report-cell-table {the cell table and its datasheet fragment list every cell at both corners} -body {
  list [report_lines [report_default report.md] {^\| (?:cell|sky130_fd_sc_hd__|sg13g2_).*$}] \
       [report_default datasheet_cells.rst]
} -result [list [list \
  "| cell | corner | C rise (fF) | C fall (fF) | cell_rise (ps) | cell_fall (ps) |" \
  "| sky130_fd_sc_hd__buf_16 | tt_025C_1v80 | 2.400 | 2.300 | 100.00 | 110.00 |" \
  "| sky130_fd_sc_hd__buf_16 | tt_125C_1v80 | 2.500 | 2.400 | 120.00 | 130.00 |" \
  "| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | 4.100 | 4.200 | 50.00 | 40.00 |" \
  "| sky130_fd_sc_hd__inv_2 | tt_125C_1v80 | 4.300 | 4.400 | 60.00 | 50.00 |" \
  "| sky130_fd_sc_hd__inv_8 | tt_025C_1v80 | 16.500 | 16.400 | 30.00 | 25.00 |" \
  "| sky130_fd_sc_hd__inv_8 | tt_125C_1v80 | 16.600 | 16.700 | 35.00 | 28.00 |" \
  "| sg13g2_buf_8 | typ_1p20V_25C | 3.100 | 3.000 | 70.00 | 75.00 |" \
  "| sg13g2_buf_8 | typ_1p20V_125C | 3.200 | 3.100 | 80.00 | 85.00 |" \
  "| sg13g2_inv_1 | typ_1p20V_25C | 2.800 | 2.700 | 27.00 | 26.00 |" \
  "| sg13g2_inv_1 | typ_1p20V_125C | 2.900 | 2.800 | 30.00 | 32.00 |"] \
"The input capacitance of each cell and its delays at an input slew of 0.1 ns and a load of 10 fF,
from the run at commit none (not a git checkout), are listed below.

=======================  ==============  ===========  ===========  ==============  ==============
cell                     corner          C rise (fF)  C fall (fF)  cell_rise (ps)  cell_fall (ps)
=======================  ==============  ===========  ===========  ==============  ==============
sky130_fd_sc_hd__buf_16  tt_025C_1v80    2.400        2.300        100.00          110.00
sky130_fd_sc_hd__buf_16  tt_125C_1v80    2.500        2.400        120.00          130.00
sky130_fd_sc_hd__inv_2   tt_025C_1v80    4.100        4.200        50.00           40.00
sky130_fd_sc_hd__inv_2   tt_125C_1v80    4.300        4.400        60.00           50.00
sky130_fd_sc_hd__inv_8   tt_025C_1v80    16.500       16.400       30.00           25.00
sky130_fd_sc_hd__inv_8   tt_125C_1v80    16.600       16.700       35.00           28.00
sg13g2_buf_8             typ_1p20V_25C   3.100        3.000        70.00           75.00
sg13g2_buf_8             typ_1p20V_125C  3.200        3.100        80.00           85.00
sg13g2_inv_1             typ_1p20V_25C   2.800        2.700        27.00           26.00
sg13g2_inv_1             typ_1p20V_125C  2.900        2.800        30.00           32.00
=======================  ==============  ===========  ===========  ==============  ==============
"]

################################################################
# Stops
################################################################

test report-arc-figures {a delay or slew item without its figures stops the report} -body {
  report_stops {
    {sky130hd {{"table_ps": 30.45, } {}}}            {inv_2/tt_025C_1v80/delay/A-Y/fall table_ps}
    {sky130hd {{[50.5, 51.5]} {[]}}}                 {slew/A-Y/rise/between ngspice_ps}
    {sky130hd {{[32.07, 31.0]} {[32.07, "n/a"]}}}    {delay/A-Y/fall ngspice_ps n/a}
  }
} -result {{stopped inv_2/tt_025C_1v80/delay/A-Y/fall table_ps}\
           {stopped slew/A-Y/rise/between ngspice_ps} {stopped delay/A-Y/fall ngspice_ps n/a}}

test report-arc-kinds {an unknown kind or a corner outside the configuration stops the report} -body {
  report_stops {
    {sky130hd {inv_8/tt_025C_1v80/capacitance inv_8/tt_025C_1v80/setup}}  {inv_8 "kind 'setup'"}
    {sky130hd {inv_2/tt_025C_1v80/slew inv_2/ss_100C_1v60/slew}}          {inv_2/ss_100C_1v60/slew tt_025C_1v80 tt_125C_1v80}
    {sg13g2 {buf_8/typ_1p20V_125C/delay buf_8/tt_025C_1v80/delay}}        {buf_8/tt_025C_1v80/delay typ_1p20V_25C}
    {sky130hd {inv_2/tt_025C_1v80/delay/A-Y/fall inv_2_delay}}            {inv_2_delay}
  }
} -result {{stopped inv_8 {kind 'setup'}} {stopped inv_2/ss_100C_1v60/slew tt_025C_1v80 tt_125C_1v80}\
           {stopped buf_8/tt_025C_1v80/delay typ_1p20V_25C} {stopped inv_2_delay}}

test report-arc-items {report.json without arcs items or gated items at a corner stops the report} -body {
  report_stops {
    {sg13g2 {{"items"} {"entries"}}}                 {sg13g2/report.json checks.arcs.items}
    {sg13g2 {typ_1p20V_125C typ_1p20V_25C}}          {sg13g2/report.json "no delay or slew item at typ_1p20V_125C"}
  }
} -result {{stopped sg13g2/report.json checks.arcs.items}\
           {stopped sg13g2/report.json {no delay or slew item at typ_1p20V_125C}}}

test report-missing-fields {a missing or garbled field stops the report naming it} -body {
  report_stops {
    {sky130A/tt_025C_1v80 {{, "cores": 8} {}}}                                      {stage cores}
    {sky130A/tt_125C_1v80 {{"passed": true, "margin_met": true, } {"passed": true, }}}
                                                                                    {tt_125C_1v80 buf_16 margin_met}
    {sky130A/tt_025C_1v80 {{"wall_seconds": 30.0} {"wall_seconds": "long"}}}        {inv_8 wall_seconds long}
    {ihp-sg13g2/typ_1p20V_25C {{"leakage_low_nw": 0.512, } {}}}                     {typ_1p20V_25C leakage_low_nw}
    {sg13g2 {{"verdict": "FAIL",} {}}}                                              {sg13g2/report.json verdict}
    {sky130hd {kit_median_error_tt_025C_1v80 kit_median_error_tt_125C_1v80}}
                                      {sky130hd/report.json figures.kit_median_error_tt_025C_1v80_plain_pct}
  }
} -result {{stopped stage cores} {stopped tt_125C_1v80 buf_16 margin_met} {stopped inv_8 wall_seconds long}\
           {stopped typ_1p20V_25C leakage_low_nw} {stopped sg13g2/report.json verdict}\
           {stopped sky130hd/report.json figures.kit_median_error_tt_025C_1v80_plain_pct}}

test report-stage-match {a stage of another corner or cell count, or other cells, stops the report} -body {
  report_stops {
    {sky130A/tt_025C_1v80 {{"corner": "tt_025C_1v80"} {"corner": "ss_100C_1v60"}}}  {ss_100C_1v60}
    {ihp-sg13g2/typ_1p20V_125C {{"cells": 2,} {"cells": 3,}}}                        {"cells is 3"}
    {ihp-sg13g2/typ_1p20V_125C {sg13g2_buf_8 sg13g2_buf_4}}                          {typ_1p20V_125C sg13g2_buf_4}
  }
} -result {{stopped ss_100C_1v60} {stopped {cells is 3}} {stopped typ_1p20V_125C sg13g2_buf_4}}

test report-missing-files {a missing or garbled input file stops the report} -body {
  report_stops {
    {sg13g2 -delete}                                 {sg13g2/report.json missing}
    {ihp-sg13g2/typ_1p20V_125C -delete}              {typ_1p20V_125C/cells.json missing}
    {sky130A/tt_125C_1v80 {"stage" {"stage" [}}}     {tt_125C_1v80/cells.json "not JSON"}
  }
} -result {{stopped sg13g2/report.json missing} {stopped typ_1p20V_125C/cells.json missing}\
           {stopped tt_125C_1v80/cells.json {not JSON}}}

test report-timing-files {a missing or garbled make step time stops the report} -body {
  report_stops [list \
    {timing/signoff -delete}                         {timing/signoff.txt missing} \
    {timing/unit {{ cores=8} {}}}                    {timing/unit.txt seconds=60} \
    {timing/all {1800 18OO}}                         {timing/all.txt 18OO} \
    {timing/mapping {cores=8 cores=0}}               {timing/mapping.txt cores=0} \
    [list timing/mapping [list "cores=8\n" "cores=8\nseconds=1 cores=8\n"]] {timing/mapping.txt}]
} -result {{stopped timing/signoff.txt missing} {stopped timing/unit.txt seconds=60} {stopped timing/all.txt 18OO}\
           {stopped timing/mapping.txt cores=0} {stopped timing/mapping.txt}}

test report-reference-csv {a missing or garbled reference line stops the report} -body {
  report_stops [list \
    {sg13g2/typ_1p20V_25C -delete}                        {reference.typ_1p20V_25C.csv missing} \
    {sky130hd/tt_025C_1v80 {,97,100 ,97,n/a}}             {"line 5" kit_ps n/a} \
    {sg13g2/typ_1p20V_25C {1,101,100 1,101}}              {"line 4" "7 fields"} \
    {sg13g2/typ_1p20V_25C {own_ps,kit_ps own,kit}}        {reference.typ_1p20V_25C.csv header} \
    {sky130hd/tt_025C_1v80 {buf_16,A_X buf_4,A_X}}        {"line 6" sky130_fd_sc_hd__buf_4} \
    {sky130hd/tt_025C_1v80 {cell_fall,1 setup_constraint,1}} {"line 3" setup_constraint} \
    {sg13g2/typ_1p20V_25C {,98,100 ,98,0}}                {"line 5" "kit_ps is zero"} \
    [list sg13g2/typ_1p20V_25C [list "\r\nsg13g2_inv_1" "\r\n\r\nsg13g2_inv_1"]] {"line 2"}]
} -result {{stopped reference.typ_1p20V_25C.csv missing} {stopped {line 5} kit_ps n/a} {stopped {line 4} {7 fields}}\
           {stopped reference.typ_1p20V_25C.csv header} {stopped {line 6} sky130_fd_sc_hd__buf_4}\
           {stopped {line 3} setup_constraint} {stopped {line 5} {kit_ps is zero}} {stopped {line 2}}}

test report-delay-tables {a delay table of the wrong shape stops the report} -body {
  report_stops {
    {ihp-sg13g2/typ_1p20V_25C {{"cell_fall": [[0.007, 0.008, 0.009], } {"cell_fall": [}}}
        {sg13g2_inv_1 delay_tables_ns.cell_fall "2 rows, not 3"}
    {ihp-sg13g2/typ_1p20V_25C {{[0.009, 0.030, 0.060]} {[0.009, 0.030]}}}
        {sg13g2_inv_1 delay_tables_ns.cell_rise "row 2" "3 values"}
    {sky130A/tt_125C_1v80 {{[[0.035, 0.035]} {[[0.035, "x"]}}}
        {inv_8 cell_rise "row 0" x}
    {sky130A/tt_125C_1v80 {{, "cell_fall": [[0.13, 0.13], [0.13, 0.13]]} {}}}
        {buf_16 cell_fall}
  }
} -result {{stopped sg13g2_inv_1 delay_tables_ns.cell_fall {2 rows, not 3}}\
           {stopped sg13g2_inv_1 delay_tables_ns.cell_rise {row 2} {3 values}}\
           {stopped inv_8 cell_rise {row 0} x} {stopped buf_16 cell_fall}}

test report-table-point {a cell whose axes miss the cell table point stops the report} -body {
  report_stops {
    {ihp-sg13g2/typ_1p20V_125C {{[0.01, 0.05, 1.5]} {[0.2, 0.5, 1.5]}}}
        {sg13g2_inv_1 typ_1p20V_125C "0.2 to 1.5 ns"}
    {sky130A/tt_025C_1v80 {{"loads_pf": [0.0005, 0.5]} {"loads_pf": [0.0005, 0.005]}}}
        {sky130_fd_sc_hd__buf_16 tt_025C_1v80 "0.0005 to 0.005 pF"}
    {sky130A/tt_025C_1v80 {{"slews_ns": [0.01, 0.5, 1.5]} {"slews_ns": [0.01, 0.5, 0.4]}}}
        {inv_8 "not ascending"}
  }
} -result {{stopped sg13g2_inv_1 typ_1p20V_125C {0.2 to 1.5 ns}}\
           {stopped sky130_fd_sc_hd__buf_16 tt_025C_1v80 {0.0005 to 0.005 pF}} {stopped inv_8 {not ascending}}}

cleanupTests
