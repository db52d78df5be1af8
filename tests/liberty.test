################################################################
# liberty.test  Liberty writer on hand-made cell results
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Hand-made results
################################################################

# Every table value is distinct. Times are in seconds and loads in
# farads, as characterize_cell stores them.
proc hand_result { cell passed } {
  return [dict create kit sky130A cell $cell corner tt_025C_1v80 \
      ports {A VGND VNB VPB VPWR Y} input A output Y function "(!A)" sense negative_unate \
      area 3.7536 roles {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} \
      slews {1e-11 1.5e-9} loads {5e-16 2e-13} \
      tables {
        cell_rise       {{1.1e-11 1.2e-10} {3.1e-11 4.2e-10}}
        cell_fall       {{1.3e-11 1.4e-10} {3.3e-11 4.4e-10}}
        rise_transition {{1.5e-11 1.6e-10} {3.5e-11 4.6e-10}}
        fall_transition {{1.7e-11 1.8e-10} {3.7e-11 4.8e-10}}
        rise_power      {{2.1e-15 2.2e-15} {2.3e-15 2.4e-15}}
        fall_power      {{1.1e-15 1.2e-15} {1.3e-15 1.4e-15}}
      } \
      rise_capacitance 2.3e-15 fall_capacitance 2.1e-15 leakage_low 3.0e-12 leakage_high 5.0e-12 \
      passed $passed]
}

proc hand_setup {} {
  need_kit sky130A
  rcwdrv::define_corner tt_025C_1v80 -process tt -voltage 1.8 -temperature 25 -kit sky130A
  array unset rcwdrv::cells sky130A,tt_025C_1v80,*
  set rcwdrv::cells(sky130A,tt_025C_1v80,sky130_fd_sc_hd__inv_2) [hand_result sky130_fd_sc_hd__inv_2 1]
}

# numbers of one table attribute
proc table_numbers { text group attribute } {
  set pattern [format {%s \(delay_template_2x2\) \{[^\}]*?%s \(([^;]*)\) ;} $group $attribute]
  if { ![regexp $pattern $text -> values] } {
    return "no $attribute in $group"
  }
  return [regexp -all -inline {[-+0-9.eE]+} $values]
}

set lib_folder [file join $rcwtest::scratch lib]
set lib_path [file join $lib_folder hand.lib]

################################################################
# Text
################################################################

test liberty-writes-file {write_liberty writes the named file} -setup {
  hand_setup
} -body {
  set path [rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $lib_path]
  list [expr {$path eq $lib_path}] [file exists $lib_path]
} -output "*wrote*" -match glob -result {1 1}

test liberty-cell-present {the cell and its pins are written} -body {
  set text [file_text $lib_path]
  list [string match {*cell ("sky130_fd_sc_hd__inv_2")*} $text] \
       [string match {*function : "(!A)"*} $text] \
       [string match {*timing_sense : negative_unate*} $text] \
       [string match {*area : 3.7536 ;*} $text]
} -result {1 1 1 1}

test liberty-thresholds {the kit thresholds are written} -body {
  set text [file_text $lib_path]
  set found {}
  foreach {name value} {input_threshold_pct_rise 50 output_threshold_pct_fall 50
                        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_fall 80
                        slew_derate_from_library 1} {
    lappend found [regexp "\\m$name : $value ;" $text]
  }
  set found
} -result {1 1 1 1 1}

test liberty-units-ns-pf {indices and values are in ns and pF} -body {
  set text [file_text $lib_path]
  list [table_numbers $text cell_rise index_1] [table_numbers $text cell_rise index_2] \
       [table_numbers $text cell_rise values] [table_numbers $text fall_transition values]
} -result {{0.01 1.5} {0.0005 0.2} {0.011 0.12 0.031 0.42} {0.017 0.18 0.037 0.48}}

test liberty-each-table {each table holds its own values} -body {
  set text [file_text $lib_path]
  list [table_numbers $text cell_fall values] [table_numbers $text rise_transition values]
} -result {{0.013 0.14 0.033 0.44} {0.015 0.16 0.035 0.46}}

test liberty-pin-capacitance-pf {pin capacitance is in pF} -body {
  set text [file_text $lib_path]
  list [regexp {\mcapacitance : 0.0022 ;} $text] [regexp {rise_capacitance : 0.0023 ;} $text] \
       [regexp {fall_capacitance : 0.0021 ;} $text] [regexp {max_capacitance : 0.2 ;} $text]
} -result {1 1 1 1}

# 3 pW with the input low, 5 pW high
test liberty-leakage-states {leakage is in nW for each input state, the mean for the cell} -body {
  set text [file_text $lib_path]
  list [regexp {cell_leakage_power : 0.004 ;} $text] \
       [regexp {leakage_power \(\) \{\s*when : "!A" ;\s*value : 0.003 ;} $text] \
       [regexp {leakage_power \(\) \{\s*when : "A" ;\s*value : 0.005 ;} $text]
} -result {1 1 1}

proc energy_numbers { text group } {
  set pattern [format {%s \(energy_template_2x2\) \{[^\}]*?values \(([^;]*)\) ;} $group]
  if { ![regexp $pattern $text -> values] } {
    return "no values in $group"
  }
  return [regexp -all -inline {[-+0-9.eE]+} $values]
}

test liberty-energy-pj {internal energy is in pJ, each edge in its own table} -body {
  set text [file_text $lib_path]
  list [energy_numbers $text rise_power] [energy_numbers $text fall_power] \
       [regexp {internal_power \(\) \{\s*related_pin : "A" ;} $text]
} -result {{0.0021 0.0022 0.0023 0.0024} {0.0011 0.0012 0.0013 0.0014} 1}

# counts of the index points of each template, and of each table by
# the template it names
proc index_counts { text } {
  set templates [dict create]
  foreach {-> name body} [regexp -all -inline {(?:lu_table_template|power_lut_template) \((\w+)\) \{([^\}]*)\}} $text] {
    dict set templates $name [index_sizes $body]
  }
  set tables {}
  set pattern {(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|normalized_driver_waveform) \((\w+)\) \{([^\}]*)\}}
  foreach {-> group name body} [regexp -all -inline $pattern $text] {
    lappend tables [list $group $name [index_sizes $body] \
                      [expr {[dict exists $templates $name] ? [dict get $templates $name] : "none"}]]
  }
  return $tables
}

proc index_sizes { body } {
  set sizes {}
  foreach index {index_1 index_2} {
    regexp "$index \\(\"(\[^\"\]*)\"\\)" $body -> points
    lappend sizes [llength [split $points ,]]
  }
  return $sizes
}

# a 2 by 3 and a 3 by 2 cell share no template
test liberty-template-sizes {every table has as many index points as its template} -setup {
  hand_setup
  set wide [hand_result sky130_fd_sc_hd__inv_8 1]
  dict set wide loads {5e-16 1e-14 2e-13}
  dict set wide tables [dict map {name table} [dict get $wide tables] {
    lmap row $table {list {*}$row [lindex $row end]}
  }]
  set tall [hand_result sky130_fd_sc_hd__inv_4 1]
  dict set tall slews {1e-11 1e-10 1.5e-9}
  dict set tall tables [dict map {name table} [dict get $tall tables] {
    list {*}$table [lindex $table end]
  }]
  set rcwdrv::cells(sky130A,tt_025C_1v80,sky130_fd_sc_hd__inv_8) $wide
  set rcwdrv::cells(sky130A,tt_025C_1v80,sky130_fd_sc_hd__inv_4) $tall
  set path [file join $lib_folder sizes.lib]
} -body {
  rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $path
  set mismatched {}
  set named {}
  foreach table [index_counts [file_text $path]] {
    lassign $table group name sizes template
    if { $sizes ne $template } {
      lappend mismatched $table
    }
    lappend named $name
  }
  list [llength $named] $mismatched [lsort -unique $named]
} -cleanup {
  hand_setup
} -output "*wrote*" -match glob -result {19 {} {delay_template_2x2 delay_template_2x3 delay_template_3x2 driver_waveform_template energy_template_2x2 energy_template_2x3 energy_template_3x2}}

test liberty-library-name {a library name that would break its string or path fails and writes nothing} -setup {
  hand_setup
  file delete -force $lib_path
} -body {
  list [string equal [failure { rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $lib_path \
                                   -library {a"b} } {a"b}] [list 504 {a"b}]] \
    [failure { rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $lib_path -library sub/name }] \
    [file exists $lib_path]
} -result {1 504 0}

test liberty-library-name-plain {a plain library name is written as given} -setup {
  hand_setup
} -body {
  rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $lib_path -library case_lib-1.0
  regexp -inline {library \("[^"]*"\)} [file_text $lib_path]
} -output "*wrote*" -match glob -result {{library ("case_lib-1.0")}}

test liberty-comment-end {a comment holding */ fails and writes nothing} -setup {
  hand_setup
  file delete -force $lib_path
} -body {
  list [failure { rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $lib_path \
                    -comment "first line\nruns */ out" } "*/"] [file exists $lib_path]
} -result {{505 */} 0}

test liberty-comment-lines {each comment line is its own closed comment before the library} -setup {
  hand_setup
} -body {
  rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $lib_path -comment "one\ntwo / * three"
  join [lrange [split [file_text $lib_path] "\n"] 0 2] |
} -output "*wrote*" -match glob -result {/\* one \*/|/\* two / \* three \*/|library ("rcwdrv_sky130_fd_sc_hd__tt_025C_1v80") \{}

test liberty-no-temporary {no temporary file is left beside the library} -body {
  glob -nocomplain -directory $lib_folder *.tmp*
} -result {}

################################################################
# OpenSTA
################################################################

test liberty-sta-found {OpenSTA is on PATH} -body {
  expr {[auto_execok sta] ne ""}
} -result 1

test liberty-sta-reads {OpenSTA reads the library without a warning} -setup {
  set script [put_text [file join $lib_folder read.tcl] [join [list \
      [list read_liberty $lib_path] \
      {foreach cell [get_lib_cells */*] { puts "cell [get_name $cell]" }} ""] "\n"]]
} -body {
  lassign [sta_run $script] status output
  list $status [regexp -all -inline -nocase -line {^.*(?:warning|error).*$} $output] \
       [regexp -all -inline -line {^cell \S+$} $output] $output
} -match glob -result {0 {} {{cell sky130_fd_sc_hd__inv_2}} *}

# OpenSTA's own power report, at the table corner of 0.01 ns and 0.5 fF:
# 1e8 toggles a second of the mean of 2.1 fJ and 1.1 fJ is 0.16 uW, and
# the mean of 3 pW and 5 pW at a duty of one half is 4 pW.
test liberty-sta-power {OpenSTA reads leakage in nW and internal energy in pJ} -setup {
  set netlist [put_text [file join $lib_folder one_inverter.v] \
      "module top (a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_2 u1 (.A(a), .Y(y));\nendmodule\n"]
  set script [put_text [file join $lib_folder power.tcl] [join [list \
      [list read_liberty $lib_path] [list read_verilog $netlist] {link_design top} \
      {create_clock -name clk -period 10} {set_input_delay 0 -clock clk [get_ports a]} \
      {set_input_transition 0.01 [get_ports a]} {set_load 0.0005 [get_ports y]} \
      {set_power_activity -input_ports [get_ports a] -activity 1 -duty 0.5} \
      {report_power -digits 6} ""] "\n"]]
} -body {
  lassign [sta_run $script] status output
  if { ![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)} $output -> internal switching leakage] } {
    return "no total line in: $output"
  }
  list $status [near $internal 1.6e-7 0.001] [near $leakage 4e-12 0.001]
} -result {0 ok ok}

################################################################
# Cells that missed
################################################################

test liberty-failing-cell-left-out {a cell that missed its bound is left out} -setup {
  hand_setup
  set rcwdrv::cells(sky130A,tt_025C_1v80,sky130_fd_sc_hd__inv_8) [hand_result sky130_fd_sc_hd__inv_8 0]
  set path [file join $lib_folder mixed.lib]
} -body {
  rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $path
  set text [file_text $path]
  list [string match "*sky130_fd_sc_hd__inv_2*" $text] [string match "*sky130_fd_sc_hd__inv_8*" $text]
} -output "*wrote*(1 cells)*" -errorOutput "*Warning 503*sky130_fd_sc_hd__inv_8*" -match glob -result {1 0}

test liberty-only-failing-cells {only failing cells fail the call and write no file} -setup {
  hand_setup
  set rcwdrv::cells(sky130A,tt_025C_1v80,sky130_fd_sc_hd__inv_2) [hand_result sky130_fd_sc_hd__inv_2 0]
  set path [file join $lib_folder failing.lib]
} -body {
  list {*}[failure { rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -file $path } \
             tt_025C_1v80 sky130_fd_sc_hd__inv_2] [file exists $path] \
       [glob -nocomplain -directory $lib_folder failing.lib*]
} -result {502 tt_025C_1v80 sky130_fd_sc_hd__inv_2 0 {}}

test liberty-unknown-cell {a cell not characterised fails listing those that were} -setup {
  hand_setup
} -body {
  failure { rcwdrv::write_liberty -corner tt_025C_1v80 -kit sky130A -cells nokit_inv \
              -file [file join $lib_folder unknown.lib] } nokit_inv sky130_fd_sc_hd__inv_2
} -result {110 nokit_inv sky130_fd_sc_hd__inv_2}

test liberty-no-cells {a corner without results fails} -setup {
  need_kit sky130A
  rcwdrv::define_corner ff_n40C_1v95 -process ff -voltage 1.95 -temperature -40 -kit sky130A
} -body {
  failure { rcwdrv::write_liberty -corner ff_n40C_1v95 -kit sky130A \
              -file [file join $lib_folder empty.lib] } ff_n40C_1v95
} -result {501 ff_n40C_1v95}

array unset rcwdrv::cells sky130A,tt_025C_1v80,*

cleanupTests
