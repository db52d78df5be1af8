################################################################
# drivers.test  stage splitter, tables and driver models
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

set sky130_supplies {VGND 0 VNB 0 VPB vdd VPWR vdd}
set sg13g2_supplies {VDD vdd VSS 0}

# gate, drain and transistor count of each stage
proc stage_summary { stages } {
  return [lmap stage $stages {
    list [dict get $stage gate] [dict get $stage drain] [llength [dict get $stage transistors]]
  }]
}

proc split_case { cell {input A} {output Y} } {
  return [rcwdrv::split_stages [case driver_stages.spice] $cell $input $output $::sky130_supplies sky130A]
}

################################################################
# Stage splitter on the kit netlists
################################################################

test drivers-split-inv-2 {sky130 inv_2 is one stage of four transistors} -body {
  need_kit sky130A
  stage_summary [rcwdrv::split_stages $rcwtest::sky130_netlist sky130_fd_sc_hd__inv_2 A Y \
                   $sky130_supplies sky130A]
} -result {{A Y 4}}

test drivers-split-buf-16 {sky130 buf_16 is two stages joined by a_109_47#} -body {
  need_kit sky130A
  set stages [rcwdrv::split_stages $rcwtest::sky130_netlist sky130_fd_sc_hd__buf_16 A X \
                $sky130_supplies sky130A]
  list [stage_summary $stages] \
       [lmap stage $stages {lsort [lmap class [rcwdrv::stage_classes $stage] {llength $class}]}]
} -result {{{A a_109_47# 12} {a_109_47# X 32}} {{3 3 3 3} {8 8 8 8}}}

test drivers-split-sg13g2-inv-1 {sg13g2_inv_1 is one stage of two transistors} -body {
  need_kit ihp-sg13g2
  stage_summary [rcwdrv::split_stages $rcwtest::sg13g2_netlist sg13g2_inv_1 A Y $sg13g2_supplies ihp-sg13g2]
} -result {{A Y 2}}

test drivers-split-sg13g2-buf-8 {sg13g2_buf_8 is two stages joined by net1} -body {
  need_kit ihp-sg13g2
  stage_summary [rcwdrv::split_stages $rcwtest::sg13g2_netlist sg13g2_buf_8 A X $sg13g2_supplies ihp-sg13g2]
} -result {{A net1 2} {net1 X 2}}

test drivers-split-other-kit {a sky130 cell read with the ihp-sg13g2 models fails at its first transistor} -body {
  need_kit sky130A
  failure { rcwdrv::split_stages $rcwtest::sky130_netlist sky130_fd_sc_hd__inv_2 A Y \
              $sky130_supplies ihp-sg13g2 } "sky130_fd_sc_hd.spice:" "not a transistor of ihp-sg13g2"
} -result {902 sky130_fd_sc_hd.spice: {not a transistor of ihp-sg13g2}}

################################################################
# Stage splitter on own cases
################################################################

test drivers-split-case-buffer {a continued line is read and the wider pull-down is a class of its own} -body {
  set stages [split_case case_buffer A X]
  list [stage_summary $stages] \
       [lmap class [rcwdrv::stage_classes [lindex $stages 1]] {
         list [llength $class] [lmap transistor $class {dict get $transistor name}]
       }]
} -result {{{A mid 2} {mid X 4}} {{2 {X2 X3}} {1 X4} {1 X5}}}

test drivers-stage-subckt-multiplier {parallel transistors run once, their currents multiplied} -body {
  set text [rcwdrv::stage_subckt case_stage2 [lindex [split_case case_buffer A X] 1] {VGND VNB VPB VPWR}]
  list [lindex [split $text "\n"] 0] \
       [lsearch -inline -all [split $text "\n"] F*] \
       [lsearch -inline [split $text "\n"] X2*] [lsearch -inline [split $text "\n"] X4*] \
       [lsearch -inline [split $text "\n"] X5*]
} -result {{.subckt case_stage2 g d VGND VNB VPB VPWR} {{Fgate_X2 g 0 Vgate_X2 1} {Fdrain_X2 d 0 Vdrain_X2 1}}\
 {X2 d_X2 g_X2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u}\
 {X4 d g VGND VNB sky130_fd_pr__nfet_01v8 w=840000u l=150000u}\
 {X5 d g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u}}

test drivers-split-nand2 {a series stack is not an inverting stage} -body {
  failure { split_case case_nand2 } "driver_stages.spice:20:" "two signal nets (Y and stack)"
} -result {904 driver_stages.spice:20: {two signal nets (Y and stack)}}

test drivers-split-fork {one gate net driving two nets fails} -body {
  failure { split_case case_fork } "driver_stages.spice:28:" "drive Y and Z"
} -result {905 driver_stages.spice:28: {drive Y and Z}}

test drivers-split-open-drain {a stage without a pull-up fails} -body {
  failure { split_case case_open_drain } "driver_stages.spice:34:" "no pull-up"
} -result {906 driver_stages.spice:34: {no pull-up}}

test drivers-split-broken-chain {a stage whose gate no stage drives fails} -body {
  failure { split_case case_broken A X } "gate on mid" "other"
} -result {907 {gate on mid} other}

test drivers-split-short-chain {a chain that ends before the output fails} -body {
  failure { split_case case_short } "drives mid, not its output Y"
} -result {907 {drives mid, not its output Y}}

test drivers-split-tied-gate {a gate on a supply fails} -body {
  failure { split_case case_tied } "driver_stages.spice:49:" "gate on supply VGND"
} -result {903 driver_stages.spice:49: {gate on supply VGND}}

test drivers-split-resistor {an element that is not a transistor fails} -body {
  failure { split_case case_resistor } "driver_stages.spice:56:" "R0 Y VGND 1e9"
} -result {902 driver_stages.spice:56: {R0 Y VGND 1e9}}

test drivers-split-unended {a subcircuit without .ends fails} -body {
  failure { split_case case_unended } "driver_stages.spice:91:" "no .ends"
} -result {901 driver_stages.spice:91: {no .ends}}

test drivers-split-unended-before {a subcircuit that runs into the next one fails} -body {
  set path [put_text [file join $rcwtest::scratch netlists unended.spice] \
      ".subckt case_open A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n\
       .subckt case_next A VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=1\n.ends\n"]
  failure { rcwdrv::split_stages $path case_open A Y $sky130_supplies sky130A } "unended.spice:1:" \
    "before .subckt case_next at line 3"
} -result {901 unended.spice:1: {before .subckt case_next at line 3}}

test drivers-split-bulk {a bulk on a signal net fails} -body {
  failure { split_case case_bulk } "driver_stages.spice:67:" "bulk on Y"
} -result {903 driver_stages.spice:67: {bulk on Y}}

test drivers-split-rails {a transistor from rail to rail fails} -body {
  failure { split_case case_rails } "driver_stages.spice:75:" "two supplies (VPWR and VGND)"
} -result {904 driver_stages.spice:75: {two supplies (VPWR and VGND)}}

test drivers-split-beyond-output {a stage driven by the output fails} -body {
  failure { split_case case_beyond } "reaches its output Y after 1 of 2 stages"
} -result {907 {reaches its output Y after 1 of 2 stages}}

test drivers-split-empty {a cell without transistors fails} -body {
  failure { split_case case_empty } "case_empty holds no transistors"
} -result {909 {case_empty holds no transistors}}

test drivers-split-unknown-cell {an unknown cell fails naming the nearest} -body {
  failure { split_case case_bufer A X } "no .subckt case_bufer" "case_buffer"
} -result {901 {no .subckt case_bufer} case_buffer}

################################################################
# Table files
################################################################

set good_xs {0 1 3}
set good_ys {0 2 3 7}
set good_rows {{1 4 9} {2 7 20} {5 8 30} {6 13 50}}

test drivers-table-read {a good table reads as axes and rows over y} -body {
  rcwdrv::read_table2d [case table_good.tbl]
} -result {xs {0 1 3} ys {0 2 3 7} rows {{1 4 9} {2 7 20} {5 8 30} {6 13 50}}}

test drivers-table-round-trip {a written table reads back, its comments first} -body {
  set path [file join $rcwtest::scratch tables round.tbl]
  rcwdrv::write_table2d $path $good_xs $good_ys $good_rows {"case table" "x gate, y drain"}
  list [lrange [split [file_text $path] "\n"] 0 2] [rcwdrv::read_table2d $path]
} -result {{{* case table} {* x gate, y drain} 3} {xs {0 1 3} ys {0 2 3 7} rows {{1 4 9} {2 7 20} {5 8 30} {6 13 50}}}}

# case file, line at fault, error, and the same fault in memory
set bad_tables {
  non_numeric  6 914 {{0 1 3} {0 2 3 7} {{1 4 9} {2 seven 20} {5 8 30} {6 13 50}}}
  nan          7 914 {{0 1 3} {0 2 3 7} {{1 4 9} {2 7 20} {5 NaN 30} {6 13 50}}}
  infinite     8 914 {{0 1 3} {0 2 3 7} {{1 4 9} {2 7 20} {5 8 30} {6 13 1e999}}}
  flat_x       3 915 {{0 1 1} {0 2 3 7} {{1 4 9} {2 7 20} {5 8 30} {6 13 50}}}
  falling_y    4 915 {{0 1 3} {0 3 2 7} {{1 4 9} {2 7 20} {5 8 30} {6 13 50}}}
  short_row    6 916 {{0 1 3} {0 2 3 7} {{1 4 9} {2 7} {5 8 30} {6 13 50}}}
  long_row     7 916 {{0 1 3} {0 2 3 7} {{1 4 9} {2 7 20} {5 8 30 31} {6 13 50}}}
  one_x        1 912 {{0} {0 2 3 7} {{1} {2} {5} {6}}}
  few_rows     7 917 {{0 1 3} {0 2 3 7} {{1 4 9} {2 7 20} {5 8 30}}}
  extra_row    9 917 {{0 1 3} {0 2 3 7} {{1 4 9} {2 7 20} {5 8 30} {6 13 50} {7 14 51} {8 15 52}}}
}

foreach {name line number memory} $bad_tables {
  test drivers-table-read-$name "a table with a fault ($name) fails on reading at its line" -body {
    failure { rcwdrv::read_table2d [case table_$name.tbl] } "table_$name.tbl:$line:"
  } -result [list $number "table_$name.tbl:$line:"]

  test drivers-table-write-$name "a table with a fault ($name) fails on writing and leaves no file" -body {
    set path [file join $rcwtest::scratch tables write_$name.tbl]
    lassign $memory xs ys rows
    list {*}[failure { rcwdrv::write_table2d $path $xs $ys $rows } "write_$name.tbl:$line:"] \
         [file exists $path] [glob -nocomplain -directory [file dirname $path] write_$name.tbl*]
  } -result [list $number "write_$name.tbl:$line:" 0 {}]
}

test drivers-table-read-x-count {an x axis longer than its count fails} -body {
  failure { rcwdrv::read_table2d [case table_x_axis_count.tbl] } "table_x_axis_count.tbl:3:" "4 values, not 3"
} -result {913 table_x_axis_count.tbl:3: {4 values, not 3}}

test drivers-table-read-cut {a table that ends after its x axis fails} -body {
  failure { rcwdrv::read_table2d [case table_cut.tbl] } "table_cut.tbl" "before its y axis"
} -result {912 table_cut.tbl {before its y axis}}

test drivers-table-read-missing {a missing table fails naming it} -body {
  failure { rcwdrv::read_table2d [case table_none.tbl] } "table_none.tbl"
} -result {911 table_none.tbl}

test drivers-table-write-two-points {two points on each axis is the least table} -body {
  set path [file join $rcwtest::scratch tables least.tbl]
  rcwdrv::write_table2d $path {0 1} {0 1} {{1 2} {3 4}}
  rcwdrv::read_table2d $path
} -result {xs {0 1} ys {0 1} rows {{1 2} {3 4}}}

################################################################
# Tables named by a deck
################################################################

proc table_deck { model } {
  return "* deck\nA1 %vd(x 0) %vd(y 0) %vd(out 0) t1\n$model\n.end\n"
}

test drivers-deck-tables-good {a verbose table2d on a good file passes, its line continued} -body {
  set path [case table_good.tbl]
  rcwdrv::check_deck_tables [table_deck ".model t1 table2d (offset=0 gain=1\n+ order=2 verbose=1 file=\"$path\")"]
} -result [list [case table_good.tbl]]

test drivers-deck-tables-quiet {a table2d without verbose=1 fails} -body {
  set path [case table_good.tbl]
  failure { rcwdrv::check_deck_tables [table_deck ".model t1 table2d (order=2 verbose=0 file=\"$path\")"] \
              "deck case" } "deck case, line 3" "not verbose=1"
} -result {918 {deck case, line 3} {not verbose=1}}

test drivers-deck-tables-bad-file {a table2d on a bad file fails naming the file and line} -body {
  set path [case table_long_row.tbl]
  failure { rcwdrv::check_deck_tables [table_deck ".model t1 table2d (verbose=1 file=\"$path\")"] } \
    "table_long_row.tbl:7:"
} -result {916 table_long_row.tbl:7:}

test drivers-deck-tables-included {tables of included files are checked, their own includes too} -body {
  set folder [file join $rcwtest::scratch included]
  set inner [put_text [file join $folder inner.sp] \
      "* inner\n.model t2 table2d (verbose=1 file=\"[case table_short_row.tbl]\")\n"]
  put_text [file join $folder outer.sp] \
      "* outer\n.model t1 table2d (verbose=1 file=\"[case table_good.tbl]\")\n.include \"$inner\"\n"
  failure { rcwdrv::check_deck_tables "* deck\n.include \"[file join $folder outer.sp]\"\n.end\n" } \
    "table_short_row.tbl:6:"
} -result {916 table_short_row.tbl:6:}

test drivers-deck-tables-include-quiet {a quiet table2d in an included file fails naming that file} -body {
  set path [put_text [file join $rcwtest::scratch included quiet.sp] \
      "* quiet\n.model t1 table2d (order=2 file=\"[case table_good.tbl]\")\n"]
  failure { rcwdrv::check_deck_tables ".include $path\n" } "quiet.sp, line 2" "not verbose=1"
} -result {918 {quiet.sp, line 2} {not verbose=1}}

test drivers-deck-tables-include-missing {an included file that cannot be read fails} -body {
  failure { rcwdrv::check_deck_tables "* deck\n.inc \"[file join $rcwtest::scratch included none.sp]\"\n" } \
    "none.sp, which does not exist"
} -result {321 {none.sp, which does not exist}}

test drivers-deck-tables-include-relative {an include is found from the folder of the file that names it} -body {
  set folder [file join $rcwtest::scratch relative]
  put_text [file join $folder parts bad.sp] "* bad\n.model t1 table2d (verbose=1 file=\"[case table_nan.tbl]\")\n"
  put_text [file join $folder parts outer.sp] "* outer\n.include bad.sp\n"
  failure { rcwdrv::check_deck_tables ".include \"[file join $folder parts outer.sp]\"\n" } "table_nan.tbl:7:"
} -result {914 table_nan.tbl:7:}

test drivers-deck-tables-lib-not-read {a model library section is not read} -body {
  set path [case table_good.tbl]
  rcwdrv::check_deck_tables "* deck\n.lib \"[file join $rcwtest::scratch included none.lib]\" tt\n\
      .model t1 table2d (verbose=1 file=\"$path\")\n"
} -result [list [case table_good.tbl]]

test drivers-deck-tables-checked-before-run {run_decks checks a deck's tables before ngspice} -body {
  need_kit sky130A
  set path [case table_nan.tbl]
  set deck [dict create name drivers_bad_table measures {value} text [rcwdrv::spice::fill \
      [file_text [case driver_table_op.sp]] [dict create title "bad table" x 1 y 1 file $path]]]
  list {*}[failure { rcwdrv::run_decks [list $deck] -kit sky130A } "table_nan.tbl:7:"] \
       [file exists [file join $rcwdrv::spice::build_dir runs drivers_bad_table]]
} -result {914 table_nan.tbl:7: 0}

################################################################
# Playback of a table by ngspice
################################################################

# Expected values are the bilinear mean of the corners of each cell,
# worked out by hand from the case table.
proc table_value { name x y } {
  need_kit sky130A
  set deck [dict create name $name measures {value} text [rcwdrv::spice::fill \
      [file_text [case driver_table_op.sp]] [dict create title $name x $x y $y file [case table_good.tbl]]]]
  return [dict get [rcwdrv::run_decks [list $deck] -kit sky130A] $name value]
}

test drivers-table2d-first-cell {table2d reads x along a row and y down the rows, first cell} -body {
  within [table_value drivers_table_first 0.5 1.0] 3.5 1e-6
} -result ok

test drivers-table2d-last-cell {table2d in the last interval of both axes} -body {
  within [table_value drivers_table_last 2.0 5.0] 25.25 1e-6
} -result ok

test drivers-table2d-mixed-cell {table2d in the last x and the first y interval, off centre} -body {
  within [table_value drivers_table_mixed 2.5 0.5] 10.0 1e-6
} -result ok

test drivers-table2d-beyond {an input beyond its table fails the run} -body {
  failure { table_value drivers_table_beyond 3.5 1.0 } drivers_table_beyond "exceeds table limits"
} -result {331 drivers_table_beyond {exceeds table limits}}

test drivers-log-errors-table {table2d messages void a log} -body {
  rcwdrv::spice::log_errors [join {
    "Instance: a.x1.ai1   Message: y value 2.15 exceeds table limits,"
    "  please enlarge range of your table."
    "Instance: a.x1.ai1   Message: cannot open file /tmp/none.tbl"
    "Not enough numbers in y row no. 3."
    "Instance: a.x1.ai1   Message: x value 2.1 is in range"
  } "\n"]
} -result {{Instance: a.x1.ai1   Message: y value 2.15 exceeds table limits,}\
 {Instance: a.x1.ai1   Message: cannot open file /tmp/none.tbl} {Not enough numbers in y row no. 3.}}

################################################################
# Printed tables
################################################################

set small_grid {low -0.3 high 0.3 step 0.3 count 3}

# A current log of one stage on the small grid, with edits as pairs of
# a line to find and its replacement.
proc current_log { {edits {}} } {
  set lines {
    "current_points 9" "current_gates -0.3 0 0.3"
    "current_row 0 -0.3" "current1 1e-4 2e-4 3e-4"
    "current_row 1 0" "current1 4e-4 5e-4 6e-4"
    "current_row 2 0.3" "current1 7e-4 8e-4 9e-4"
  }
  return [string map $edits [join $lines "\n"]]
}

test drivers-read-currents {a printed sweep reads as one table a stage} -body {
  rcwdrv::read_currents [current_log] "case log" 1 $small_grid
} -result {{xs {-0.3 0 0.3} ys {-0.3 0 0.3} rows {{1e-4 2e-4 3e-4} {4e-4 5e-4 6e-4} {7e-4 8e-4 9e-4}}}}

test drivers-read-currents-points {a sweep of another size fails} -body {
  failure { rcwdrv::read_currents [current_log {"points 9" "points 8"}] "case log" 1 $small_grid } \
    "case log" "'8' points"
} -result {922 {case log} {'8' points}}

test drivers-read-currents-short-row {a printed row one value short fails} -body {
  failure { rcwdrv::read_currents [current_log {" 5e-4 6e-4" " 5e-4"}] "case log" 1 $small_grid } \
    "row 2 of the current of stage 1 holds 2 values"
} -result {922 {row 2 of the current of stage 1 holds 2 values}}

test drivers-read-currents-row-missing {a printed row that is missing fails} -body {
  failure { rcwdrv::read_currents [current_log {"current1 7e-4 8e-4 9e-4" ""}] "case log" 1 $small_grid } \
    "2 rows of the current of stage 1"
} -result {922 {2 rows of the current of stage 1}}

test drivers-read-currents-not-finite {a printed value that is not a number fails} -body {
  failure { rcwdrv::read_currents [current_log {8e-4 nan}] "case log" 1 $small_grid } "'nan'"
} -result {923 'nan'}

test drivers-read-currents-drain-off {a drain voltage off the grid fails} -body {
  failure { rcwdrv::read_currents [current_log {"current_row 2 0.3" "current_row 2 0.30002"}] \
              "case log" 1 $small_grid } "drain voltages" "0.30002"
} -result {922 {drain voltages} 0.30002}

test drivers-read-currents-second-stage {a stage that prints nothing fails} -body {
  failure { rcwdrv::read_currents [current_log] "case log" 2 $small_grid } "0 rows of the current of stage 2"
} -result {922 {0 rows of the current of stage 2}}

# An AC log of one stage on the small grid: imag(i) = omega * C with
# C = 1, 2, 3 and 4 fF for gg, dg, gd and dd.
proc capacitance_log { {edits {}} } {
  set omega [expr {2.0 * acos(-1.0) * $rcwdrv::driver_ac_frequency}]
  set lines {}
  foreach drain {-0.3 0 0.3} row {0 1 2} {
    lappend lines "charge_row $row $drain"
    foreach gate {-0.3 0 0.3} {
      foreach name {vsg1a vsd1a vsg1b vsd1b} farads {1e-15 2e-15 3e-15 4e-15} {
        lappend lines "imag(i($name)) = [format %.7g [expr {$omega * $farads}]]"
      }
    }
  }
  set text [join $lines "\n"]
  foreach {line replacement} $edits {
    set text [regsub -line "^[string map {( \\( ) \\)} $line].*$" $text $replacement]
  }
  return $text
}

test drivers-read-capacitances {printed AC currents read as four capacitance tables} -body {
  set tables [lindex [rcwdrv::read_capacitances [capacitance_log] "case log" 1 $small_grid] 0]
  lmap key {gg dg gd dd} {
    set rows [dict get $tables $key rows]
    list $key [llength $rows] [format %.4g [lindex $rows 2 2]]
  }
} -result {{gg 3 1e-15} {dg 3 2e-15} {gd 3 3e-15} {dd 3 4e-15}}

test drivers-read-capacitances-order {a current printed out of order fails} -body {
  failure { rcwdrv::read_capacitances [capacitance_log {imag(i(vsd1a)) "imag(i(vsd1b)) = 1e-8"}] \
              "case log" 1 $small_grid } "case log" "out of order"
} -result {923 {case log} {out of order}}

test drivers-read-capacitances-cut {a last point cut short fails} -body {
  set log [join [lrange [split [capacitance_log] "\n"] 0 end-1] "\n"]
  failure { rcwdrv::read_capacitances $log "case log" 1 $small_grid } "last grid point prints 3 of 4"
} -result {923 {last grid point prints 3 of 4}}

test drivers-read-capacitances-not-finite {a current that is not a number fails} -body {
  failure { rcwdrv::read_capacitances [capacitance_log {imag(i(vsg1b)) "imag(i(vsg1b)) = -nan"}] \
              "case log" 1 $small_grid } "'-nan'"
} -result {923 '-nan'}

test drivers-read-capacitances-point-cut {a point cut short before the next row fails} -body {
  set lines [split [capacitance_log] "\n"]
  set log [join [lreplace $lines 12 12] "\n"]
  failure { rcwdrv::read_capacitances $log "case log" 1 $small_grid } "before row 1 prints 3 of 4"
} -result {923 {before row 1 prints 3 of 4}}

test drivers-read-capacitances-row-missing {a missing row fails} -body {
  set log [join [lrange [split [capacitance_log] "\n"] 0 end-13] "\n"]
  failure { rcwdrv::read_capacitances $log "case log" 1 $small_grid } "2 drain voltages"
} -result {922 {2 drain voltages}}

# a row on a rail, printed 0.1 mV either side of it
test drivers-rail-rows-mean {a row printed either side of a rail is the mean of both} -body {
  rcwdrv::merge_rail_rows {0 1 1 2} {-0.3 -0.0001 0.0001 0.3} {{{1 2}} {{3 4}} {{5 8}} {{9 9}}} "case log"
} -result {{-0.3 0.0 0.3} {{{1 2}} {{4.0 6.0}} {{9 9}}}}

test drivers-rail-rows-thrice {a row printed three times fails} -body {
  failure { rcwdrv::merge_rail_rows {0 1 1 1} {-0.3 -0.0001 0.0001 0.0001} {{{1}} {{3}} {{5}} {{7}}} "case log" } \
    "AC row 1 is printed where row 2 is due"
} -result {922 {AC row 1 is printed where row 2 is due}}

test drivers-rail-rows-skipped {a row left out fails} -body {
  failure { rcwdrv::merge_rail_rows {0 2} {-0.3 0.3} {{{1}} {{3}}} "case log" } "row 2 is printed where row 1"
} -result {922 {row 2 is printed where row 1}}

test drivers-rail-rows-lopsided {halves that are not either side of one voltage fail} -body {
  failure { rcwdrv::merge_rail_rows {0 0} {-0.0001 0.0003} {{{1}} {{3}}} "case log" } "'-0.0001' V and '0.0003' V"
} -result {922 {'-0.0001' V and '0.0003' V}}

test drivers-rail-rows-uneven {halves of different lengths fail} -body {
  failure { rcwdrv::merge_rail_rows {0 0} {-0.0001 0.0001} {{{1} {2}} {{3}}} "case log" } "hold 2 and 1 points"
} -result {922 {hold 2 and 1 points}}

# The block is caught on its way to ngspice by a stand-in for the
# session, which stops the sweep there.
test drivers-rail-rows-block {the AC block runs the rows on both rails twice and no other} -setup {
  rename rcwdrv::spice::session_log rcwdrv::spice::session_log_kept
  proc rcwdrv::spice::session_log { name block text } {
    set ::captured_block $text
    return -code error "stopped before ngspice"
  }
} -body {
  set grid [rcwdrv::driver_grid 1.2 0.3]
  catch { rcwdrv::sweep_tables drivers_rows_case 1 $grid $grid 1.2 }
  lmap line [split $::captured_block "\n"] {
    if { [regexp {^alter vda dc = (\S+)} $line -> drain] } { set drain } else { continue }
  }
} -cleanup {
  rename rcwdrv::spice::session_log {}
  rename rcwdrv::spice::session_log_kept rcwdrv::spice::session_log
} -result {-0.6 -0.3 -0.0001 0.0001 0.3 0.6 0.9 1.1999 1.2001 1.5 1.8 0}

################################################################
# Charge integration
################################################################

# Q = x^2 + 3xy + 2 is zero at (-1, 1), and its partials are linear
# along each grid line, so the trapezoid rule is exact.
test drivers-integrate-gradient {a charge with known partials on an uneven grid} -body {
  set xs {-1 0 2 5}
  set ys {1 2 4}
  set along_x [lmap y $ys {lmap x $xs {expr {2.0 * $x + 3.0 * $y}}}]
  set along_y [lmap y $ys {lmap x $xs {expr {3.0 * $x}}}]
  set charge [rcwdrv::integrate_charge $xs $ys $along_x $along_y]
  set misses {}
  foreach y $ys row $charge {
    foreach x $xs value $row {
      if { abs($value - ($x * $x + 3.0 * $x * $y + 2.0)) > 1e-9 } {
        lappend misses "$x $y $value"
      }
    }
  }
  set misses
} -result {}

# dQ/dx = y, dQ/dy = 0 is no gradient: x then y gives 0 and y then x
# gives x*y, so the mean of both orders is x*y/2.
test drivers-integrate-both-orders {the two path orders are averaged} -body {
  set xs {0 1 3}
  set ys {0 2}
  rcwdrv::integrate_charge $xs $ys [lmap y $ys {lmap x $xs {set y}}] {{0 0 0} {0 0 0}}
} -result {{0.0 0.0 0.0} {0.0 1.0 3.0}}

################################################################
# Extraction on a linear stage
################################################################

# A 0.3 V grid keeps the run short. The charge tables come through the
# same AC block as a cell's, so the signs of all four capacitances and
# the Miller terms are those that a cell's tables get.
proc linear_tables {} {
  if { ![info exists ::linear_tables] } {
    need_kit sky130A
    set subckt [file_text [case driver_linear_stage.sp]]
    set circuit [rcwdrv::stage_circuit "linear stage" "" [list $subckt] {linear_stage} {} 1.8]
    set grid [rcwdrv::driver_grid 1.8 0.3]
    rcwdrv::spice::with_session drivers_linear $circuit sky130A tests/drivers_linear {
      set ::linear_tables [rcwdrv::sweep_tables drivers_linear 1 $grid $grid 1.8]
    }
  }
  return $::linear_tables
}

# entries of a table that miss the expression, with its tolerance
proc table_misses { table expression tolerance } {
  set misses {}
  foreach vd [dict get $table ys] row [dict get $table rows] {
    foreach vg [dict get $table xs] value $row {
      set expected [expr $expression]
      if { abs($value - $expected) > $tolerance } {
        lappend misses "$vg $vd: $value, expected $expected"
      }
    }
  }
  return $misses
}

test drivers-linear-grid {a 0.3 V grid holds both rails and reaches 0.5 V beyond each} -body {
  rcwdrv::grid_axis [rcwdrv::driver_grid 1.8 0.3]
} -result {-0.6 -0.3 0 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4}

test drivers-grid-kit-steps {the kits' table grids reach 0.5 V beyond each rail} -body {
  lmap {vdd step} {1.8 0.02 1.2 0.015 1.8 0.05 1.2 0.05} {
    set grid [rcwdrv::driver_grid $vdd $step]
    dict with grid {}
    list [format %.3f $low] [format %.3f $high] $count
  }
} -result {{-0.500 2.300 141} {-0.510 1.710 149} {-0.500 2.300 57} {-0.500 1.700 45}}

test drivers-grid-whole-steps {a grid without a whole number of steps fails} -body {
  failure { rcwdrv::driver_grid 1.8 0.07 } "0.07 V steps"
} -result {921 {0.07 V steps}}

test drivers-linear-current {the current table is the stage's own current, rows over the drain voltage} -body {
  table_misses [lindex [linear_tables] 0 0] {1e-4 * $vg - 2e-4 * $vd} 1e-9
} -result {}

test drivers-linear-capacitances {the four capacitances with their signs, Miller terms unequal} -body {
  set tables [lindex [linear_tables] 1 0]
  list [table_misses [dict get $tables gg] 3e-15 3e-17] [table_misses [dict get $tables gd] -1e-15 1e-17] \
       [table_misses [dict get $tables dg] -3e-15 3e-17] [table_misses [dict get $tables dd] 6e-15 6e-17]
} -result {{} {} {} {}}

# within 1% of the charge that 1 fF takes over one grid step, and of
# every larger charge
test drivers-linear-charges {integrated charges are C*V from the first corner within 1%} -body {
  set tables [lindex [linear_tables] 1 0]
  set table [dict get $tables gg]
  set xs [dict get $table xs]
  set ys [dict get $table ys]
  set gate [rcwdrv::integrate_charge $xs $ys [dict get $tables gg rows] [dict get $tables gd rows]]
  set drain [rcwdrv::integrate_charge $xs $ys [dict get $tables dg rows] [dict get $tables dd rows]]
  set first [lindex $xs 0]
  set misses {}
  foreach vd $ys gate_row $gate drain_row $drain {
    foreach vg $xs qg $gate_row qd $drain_row {
      set expected_gate [expr {3e-15 * ($vg - $first) - 1e-15 * ($vd - $first)}]
      set expected_drain [expr {-3e-15 * ($vg - $first) + 6e-15 * ($vd - $first)}]
      foreach value [list $qg $qd] expected [list $expected_gate $expected_drain] {
        if { abs($value - $expected) > 0.01 * max(abs($expected), 0.3e-15) } {
          lappend misses "$vg $vd: $value, expected $expected"
        }
      }
    }
  }
  set misses
} -result {}

################################################################
# Stage sign checks
################################################################

proc sign_case { {edits {}} } {
  set axis {0 1}
  set current [dict create xs $axis ys $axis rows {{1e-4 -1e-5} {2e-5 -1e-4}}]
  set positive [dict create xs $axis ys $axis rows {{1e-15 2e-15} {3e-15 4e-15}}]
  set capacitance [dict create gg $positive gd $positive dg $positive dd $positive]
  foreach {key row column value} $edits {
    if { $key eq "current" } {
      dict set current rows [lreplace [dict get $current rows] $row $row \
          [lreplace [lindex [dict get $current rows] $row] $column $column $value]]
    } else {
      set rows [dict get $capacitance $key rows]
      lset rows $row $column $value
      dict set capacitance $key rows $rows
    }
  }
  rcwdrv::check_stage_signs $current $capacitance 1.8 "sign case"
}

test drivers-signs-pass {an inverting stage with positive capacitances passes} -body {
  sign_case
} -result {}

test drivers-signs-no-pull-up {no current at the low corner fails} -body {
  failure { sign_case {current 0 0 0.0} } "sign case" "does not invert"
} -result {924 {sign case} {does not invert}}

test drivers-signs-no-pull-down {no current at the high corner fails} -body {
  failure { sign_case {current 1 1 0.0} } "does not invert"
} -result {924 {does not invert}}

test drivers-signs-gate-zero {a gate capacitance of zero at the last point fails} -body {
  failure { sign_case {gg 1 1 0.0} } "capacitance gg is 0.0 F at gate 1 V and drain 1 V"
} -result {925 {capacitance gg is 0.0 F at gate 1 V and drain 1 V}}

test drivers-signs-drain-negative {a negative drain capacitance fails} -body {
  failure { sign_case {dd 0 1 -1e-18} } "capacitance dd" "gate 1 V and drain 0 V"
} -result {925 {capacitance dd} {gate 1 V and drain 0 V}}

test drivers-signs-mutual-negative {a negative mutual capacitance passes} -body {
  sign_case {gd 0 0 -1e-15 dg 1 1 -2e-15}
} -result {}

################################################################
# Current-source model
################################################################

# I = (1.8 - Vg - Vd) / 1 kohm is a 1 kohm resistor from an inverted
# input, and the charge tables are near zero unless given.
proc resistor_driver { name {gate_charge {1e-21 * ($x + $y)}} {drain_charge {1e-21 * ($x - $y)}} } {
  set folder [file join $rcwtest::scratch drivers $name]
  set grid [rcwdrv::driver_grid 1.8 0.3]
  set axis [rcwdrv::grid_axis $grid]
  set tables [dict create]
  foreach key {current gate_charge drain_charge} expression \
      [list {(1.8 - $x - $y) / 1000.0} $gate_charge $drain_charge] {
    set rows [lmap y $axis {lmap x $axis {expr $expression}}]
    set path [rcwdrv::write_table2d [file join $folder $name.$key.tbl] $axis $axis $rows]
    dict set tables $key [dict create file $path table [dict create xs $axis ys $axis rows $rows] grid $grid]
  }
  set stage [dict merge [dict create gate A drain Y transistors 2] $tables]
  return [dict create cell $name kit sky130A corner tt_025C_1v80 vdd 1.8 temperature 25.0 \
            ports {A VGND VPWR Y} input A output Y sense negative_unate \
            roles {VGND primary_ground VPWR primary_power} stages [list $stage] subckt ${name}_csm]
}

proc step_deck { name circuit } {
  set text [rcwdrv::spice::fill [file_text [case driver_step.sp]] [dict create title $name circuit $circuit]]
  return [dict create name $name text $text measures {tdelay}]
}

test drivers-csm-text {the model has the cell's ports in order, verbose tables and rail resistors} -body {
  set text [rcwdrv::csm_text [resistor_driver case_resistor]]
  set lines [split $text "\n"]
  list [lsearch -inline $lines .subckt*] [llength [regexp -all -inline {verbose=1} $text]] \
       [lsearch -inline $lines Rup1*] [lsearch -inline $lines Rdn1*] [lsearch -inline $lines Ai1*] \
       [lsearch -inline $lines Fqg1*] [lsearch -inline $lines Fqd1*] \
       [llength [rcwdrv::check_deck_tables $text]]
} -result {{.subckt case_resistor_csm A VGND VPWR Y rrail=1e9} 3 {Rup1 Y VPWR {rrail}} {Rdn1 Y VGND {rrail}}\
 {Ai1  %vd(A 0) %vd(Y 0) %id(0 Y) case_resistor_i1} {Fqg1 A 0 Vqg1 1} {Fqd1 Y 0 Vqd1 1} 3}

test drivers-csm-internal-node {a buffer's internal net becomes a node of its own} -body {
  set driver [resistor_driver case_internal]
  set stage [lindex [dict get $driver stages] 0]
  dict set driver stages [list [dict merge $stage {drain a_109_47#}] [dict merge $stage {gate a_109_47#}]]
  set lines [split [rcwdrv::csm_text $driver] "\n"]
  list [lsearch -inline $lines Ai1*] [lsearch -inline $lines Ai2*] [lsearch -inline $lines "\\* stage 2*"]
} -result {{Ai1  %vd(A 0) %vd(a_109_47_ 0) %id(0 a_109_47_) case_internal_i1}\
 {Ai2  %vd(a_109_47_ 0) %vd(Y 0) %id(0 Y) case_internal_i2} {* stage 2: gate a_109_47_, drain Y}}

test drivers-csm-no-ground {a model without a primary ground port fails} -body {
  set driver [resistor_driver case_no_ground]
  dict set driver roles {VGND pwell VPWR primary_power}
  failure { rcwdrv::csm_text $driver } case_no_ground "no primary power and ground"
} -result {926 case_no_ground {no primary power and ground}}

test drivers-csm-node-meets-port {an internal net whose node name is a port fails} -body {
  set driver [resistor_driver case_meet]
  set stage [lindex [dict get $driver stages] 0]
  dict set driver ports {A VGND VPWR Y mid_}
  dict set driver stages [list [dict merge $stage {drain mid#}] [dict merge $stage {gate mid#}]]
  failure { rcwdrv::csm_text $driver } "internal net mid# would be named mid_"
} -result {926 {internal net mid# would be named mid_}}

# The plain circuit drives the load from 1.8 V less the input through
# 1 kohm, so both fall with 1 kohm and 100 fF after the input step.
test drivers-csm-resistor-delay {the model of a resistor table gives 0.69 RC within 1%, as the plain RC does} -body {
  need_kit sky130A
  set driver [resistor_driver case_step]
  set path [file join $rcwtest::scratch drivers case_step.sp]
  rcwdrv::write_file_atomic $path [rcwdrv::csm_text $driver]
  set results [rcwdrv::run_decks [list \
      [step_deck drivers_csm_step ".include \"$path\"\nXdut in 0 vdd out case_step_csm"] \
      [step_deck drivers_plain_step "Esource src vdd in 0 -1\nRplain src out 1k"]] -kit sky130A]
  set model [dict get $results drivers_csm_step tdelay]
  set plain [dict get $results drivers_plain_step tdelay]
  list [near $model 69e-12 0.01] [near $model $plain 0.01]
} -result {ok ok}

# Gate charge 50f*Vg + 20f*(Vg - Vd) and drain charge 100f*Vd +
# 20f*(Vd - Vg) are the capacitors of the plain circuit, so the input
# edge behind 1 kohm and the output edge match only when both tables
# are read with the right axes, gain and sign.
test drivers-csm-charge-delay {the charge tables act as the gate, Miller and drain capacitors} -body {
  need_kit sky130A
  set driver [resistor_driver case_charge {50e-15 * $x + 20e-15 * ($x - $y)} {100e-15 * $y + 20e-15 * ($y - $x)}]
  set path [file join $rcwtest::scratch drivers case_charge.sp]
  rcwdrv::write_file_atomic $path [rcwdrv::csm_text $driver]
  set decks {}
  foreach {name circuit} [list \
      drivers_csm_charge ".include \"$path\"\nXdut in 0 vdd out case_charge_csm" \
      drivers_plain_charge "Esource drive vdd in 0 -1\nRplain drive out 1k\nCgate in 0 50f\nCmiller in out 20f\nCdrain out 0 100f"] {
    lappend decks [dict create name $name measures {tinput tdelay} text [rcwdrv::spice::fill \
        [file_text [case driver_charge_step.sp]] [dict create title $name circuit $circuit]]]
  }
  set results [rcwdrv::run_decks $decks -kit sky130A]
  list [near [dict get $results drivers_csm_charge tinput] [dict get $results drivers_plain_charge tinput] 0.01] \
       [near [dict get $results drivers_csm_charge tdelay] [dict get $results drivers_plain_charge tdelay] 0.01]
} -result {ok ok}

################################################################
# Extraction of a kit cell on a coarse grid
################################################################

# The ihp-sg13g2 models load in a fraction of a second, and 0.3 V steps
# give 9 x 9 tables, so the whole extraction of sg13g2_inv_1 stays short.
# The model is then played back into 20 fF.
test drivers-extract-coarse {sg13g2_inv_1 on a coarse grid: tables, model and playback} -setup {
  need_kit ihp-sg13g2
  rcwdrv::define_corner typ_1p20V_25C -process tt -voltage 1.2 -temperature 25 -kit ihp-sg13g2
  set kept_steps $rcwdrv::driver_current_steps
  set kept_charge $rcwdrv::driver_charge_step
  set rcwdrv::driver_current_steps {ihp-sg13g2 0.3}
  set rcwdrv::driver_charge_step 0.3
} -body {
  rcwdrv::extract_driver sg13g2_inv_1 -corner typ_1p20V_25C -kit ihp-sg13g2
  set driver $rcwdrv::drivers(ihp-sg13g2,typ_1p20V_25C,sg13g2_inv_1)
  set stage [lindex [dict get $driver stages] 0]
  set current [rcwdrv::read_table2d [dict get $stage current file]]
  set text "* coarse playback\n.include \"[dict get $driver file]\"\nVsupply vdd 0 1.2\n"
  append text "Vin in 0 PWL(0 0 100p 0 150p 1.2)\nXdut out in vdd 0 sg13g2_inv_1_csm\nCload out 0 20f\n"
  append text ".tran 1p 1n\n.measure tran tdelay trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1\n.end\n"
  set delay [dict get [rcwdrv::run_decks [list [dict create name drivers_coarse_playback text $text \
                                                  measures {tdelay}]] -kit ihp-sg13g2] \
               drivers_coarse_playback tdelay]
  list [dict get $driver ports] [dict get $driver subckt] [dict get $stage gate] [dict get $stage drain] \
       [dict get $current xs] [expr {[lindex [dict get $current rows] 0 0] > 0}] \
       [llength [dict get $stage gate_charge table rows]] [dict get $driver stats processes] \
       [expr {$delay > 0 && $delay < 1e-10}]
} -cleanup {
  set rcwdrv::driver_current_steps $kept_steps
  set rcwdrv::driver_charge_step $kept_charge
  array unset rcwdrv::drivers
} -result {{Y A VDD VSS} sg13g2_inv_1_csm A Y {-0.6 -0.3 0 0.3 0.6 0.9 1.2 1.5 1.8} 1 9 1 1}

################################################################
# Pending rows
################################################################

proc pending_case { name text } {
  return [put_text [file join $rcwtest::scratch pending $name] $text]
}

set pending_corners {tt_025C_1v80 tt_125C_1v80 typ_1p20V_25C}

test drivers-pending-rows {driver rows are read, plan rows and other keys pass} -body {
  set path [pending_case rows [join {
    "# comment"
    "rcwdrv:drivers:csm                  the models are not built yet"
    "rcwdrv:drivers:inv_a/tt_125C_1v80   worst 1.35 of the bound (rise, 4 mm met1)"
    "rcwdrv:cells:inv_a/tt_125C_1v80     not a driver row"
    "  rcwdrv:drivers:inv_b/tt_025C_1v80 worst 0.00 of the bound (at the limit of the format)"
  } "\n"]]
  rcwdrv::read_driver_pending $path {inv_a inv_b} $pending_corners
} -result {{inv_a tt_125C_1v80} {reason {worst 1.35 of the bound (rise, 4 mm met1)} line 3}\
 {inv_b tt_025C_1v80} {reason {worst 0.00 of the bound (at the limit of the format)} line 5}}

test drivers-pending-three-decimals {a figure with three decimals is a garbled row} -body {
  set path [pending_case decimals "rcwdrv:drivers:inv_a/tt_125C_1v80 worst 1.351 of the bound (rise)\n"]
  failure { rcwdrv::read_driver_pending $path {inv_a} $pending_corners } "pending/decimals:1:" "N.NN"
} -result {934 pending/decimals:1: N.NN}

test drivers-pending-no-reason {a row without its reason in brackets fails} -body {
  set path [pending_case bare "\nrcwdrv:drivers:inv_a/tt_125C_1v80 worst 1.35 of the bound\n"]
  failure { rcwdrv::read_driver_pending $path {inv_a} $pending_corners } "pending/bare:2:"
} -result {934 pending/bare:2:}

test drivers-pending-no-corner {a row naming a driver cell without a corner fails} -body {
  set path [pending_case cornerless "rcwdrv:drivers:inv_a worst 1.35 of the bound (rise)\n"]
  failure { rcwdrv::read_driver_pending $path {inv_a} $pending_corners } "pending/cornerless:1:" "CELL/CORNER"
} -result {934 pending/cornerless:1: CELL/CORNER}

test drivers-pending-unknown-corner {a row naming no defined corner fails} -body {
  set path [pending_case corner "rcwdrv:drivers:inv_a/nokit_corner worst 1.35 of the bound (rise)\n"]
  failure { rcwdrv::read_driver_pending $path {inv_a} $pending_corners } "pending/corner:1:" nokit_corner
} -result {936 pending/corner:1: nokit_corner}

test drivers-pending-twice {a row given twice fails} -body {
  set row "rcwdrv:drivers:inv_a/tt_125C_1v80 worst 1.35 of the bound (rise)"
  set path [pending_case twice "$row\n$row\n"]
  failure { rcwdrv::read_driver_pending $path {inv_a} $pending_corners } "pending/twice:2:" twice
} -result {935 pending/twice:2: twice}

test drivers-pending-missing {a missing pending list fails} -body {
  failure { rcwdrv::read_driver_pending [file join $rcwtest::scratch pending none] {} {} } "pending/none"
} -result {937 pending/none}

################################################################
# Results files
################################################################

# A stand-in for the linear summary, which has tests of its own. It
# gives each figure a value of its own, so a scale slip shows. The
# package's own proc is put back after the results tests.
rename rcwdrv::linear_summary rcwdrv::linear_summary_package
proc rcwdrv::linear_summary { result qd_table } {
  if { [dict exists $result broken] } {
    return [dict create slews {1e-11 NaN}]
  }
  return [dict create slews {1e-11 2e-11} ro_rise {1000.0 1100.0} ro_fall {900.0 950.0} \
            b_rise {3e-12 4e-12} b_fall {5e-12 6e-12} ro_rise_mid 1050.0 ro_fall_mid 925.0 \
            guess_rise 800.0 guess_fall 700.0 co 2e-15 cp_rise 3e-15 cp_fall 4e-15 \
            cp [expr {[lindex [dict get $qd_table ys] end] * 1e-15}]]
}

proc results_setup {} {
  need_kit sky130A
  rcwdrv::define_corner tt_025C_1v80 -process tt -voltage 1.8 -temperature 25 -kit sky130A
  array unset rcwdrv::drivers
  array unset rcwdrv::cells sky130A,tt_025C_1v80,case_*
  foreach name {case_kept case_left} {
    set driver [resistor_driver $name]
    set path [file join $rcwtest::scratch drivers $name.sp]
    dict set driver file $path
    dict set driver text [rcwdrv::csm_text $driver]
    dict set driver stats {processes 1 cached 0 cpu_seconds 12.5 peak_kb 80000}
    dict set driver wall_seconds 14.0
    set rcwdrv::drivers(sky130A,tt_025C_1v80,$name) $driver
    set rcwdrv::cells(sky130A,tt_025C_1v80,$name) [dict create cell $name]
  }
}

proc results_cleanup {} {
  array unset rcwdrv::drivers
  array unset rcwdrv::cells sky130A,tt_025C_1v80,case_*
}

set left_row "rcwdrv:drivers:case_left/tt_025C_1v80 worst 1.35 of the bound (rise, 4 mm met1)\n"

test drivers-write-results {drivers.sp and drivers.json hold the kept cell, the left-out one by its reason} -setup {
  results_setup
} -body {
  package require json
  lassign [rcwdrv::write_drivers -kit sky130A -corner tt_025C_1v80 -pending [pending_case left $left_row]] \
    spice_path json_path
  set json [json::json2dict [file_text $json_path]]
  set cell [dict get $json cells case_kept]
  set stage [lindex [dict get $cell stages] 0]
  set spice [file_text $spice_path]
  list [dict get $json left_out] [dict keys [dict get $json cells]] [dict get $json vdd_v] \
       [dict get $cell ports] [dict get $cell rail_resistance_ohm] [dict get $cell cpu_seconds] \
       [dict get $stage current x_count] [dict get $stage drain_charge step_v] \
       [dict get $cell summary slews_ps] [dict get $cell summary b_fall_ps] [dict get $cell summary co_ff] \
       [dict get $cell summary cp_ff] [regexp {\.subckt case_kept_csm} $spice] [regexp {case_left} $spice]
} -cleanup results_cleanup -result {{case_left {worst 1.35 of the bound (rise, 4 mm met1)}} case_kept 1.8\
 {A VGND VPWR Y} 1e9 12.5 11 0.3 {10.0 20.0} {5.0 6.0} 2.0 2.4 1 0}

test drivers-write-not-characterised {a written cell without a characterisation fails} -setup {
  results_setup
  unset rcwdrv::cells(sky130A,tt_025C_1v80,case_kept)
} -body {
  failure { rcwdrv::write_drivers -kit sky130A -corner tt_025C_1v80 -pending [pending_case left $left_row] } \
    case_kept "not characterised"
} -cleanup results_cleanup -result {933 case_kept {not characterised}}

test drivers-write-left-out-not-characterised {a left-out cell needs no characterisation} -setup {
  results_setup
  unset rcwdrv::cells(sky130A,tt_025C_1v80,case_left)
} -body {
  llength [rcwdrv::write_drivers -kit sky130A -corner tt_025C_1v80 -pending [pending_case left $left_row]]
} -cleanup results_cleanup -result 2

test drivers-write-stale-row {a row naming a cell not extracted at the corner fails} -setup results_setup -body {
  set path [pending_case stale "rcwdrv:drivers:case_gone/tt_025C_1v80 worst 1.35 of the bound (rise)\n"]
  failure { rcwdrv::write_drivers -kit sky130A -corner tt_025C_1v80 -pending $path } "pending/stale:1:" case_gone
} -cleanup results_cleanup -result {936 pending/stale:1: case_gone}

test drivers-write-summary-not-finite {a summary figure that is not finite fails and writes nothing} -setup {
  results_setup
  dict set rcwdrv::cells(sky130A,tt_025C_1v80,case_kept) broken 1
} -body {
  set json_path [file join $rcwdrv::spice::build_dir sky130A tt_025C_1v80 drivers.json]
  file delete $json_path
  list {*}[failure { rcwdrv::write_drivers -kit sky130A -corner tt_025C_1v80 \
                       -pending [pending_case left $left_row] } case_kept NaN] [file exists $json_path]
} -cleanup results_cleanup -result {938 case_kept NaN 0}

test drivers-write-no-summary {write_drivers fails when the linear summary is not loaded} -setup {
  results_setup
  rename rcwdrv::linear_summary rcwdrv::linear_summary_kept
} -body {
  failure { rcwdrv::write_drivers -kit sky130A -corner tt_025C_1v80 -pending [pending_case left $left_row] } \
    linear_summary
} -cleanup {
  rename rcwdrv::linear_summary_kept rcwdrv::linear_summary
  results_cleanup
} -result {939 linear_summary}

test drivers-write-none-extracted {write_drivers without an extracted driver fails} -setup results_setup -body {
  array unset rcwdrv::drivers
  failure { rcwdrv::write_drivers -kit sky130A -corner tt_025C_1v80 } "no driver" tt_025C_1v80
} -cleanup results_cleanup -result {932 {no driver} tt_025C_1v80}

rename rcwdrv::linear_summary {}
rename rcwdrv::linear_summary_package rcwdrv::linear_summary

################################################################
# Command arguments
################################################################

test drivers-extract-nokit {an unknown kit fails} -body {
  failure { rcwdrv::extract_driver sky130_fd_sc_hd__inv_2 -corner tt_025C_1v80 -kit nokit } nokit
} -result {205 nokit}

test drivers-extract-unknown-corner {an unknown corner fails} -setup results_setup -body {
  failure { rcwdrv::extract_driver sky130_fd_sc_hd__inv_2 -corner nokit_corner -kit sky130A } nokit_corner
} -cleanup results_cleanup -result {207 nokit_corner}

test drivers-extract-no-corner {extract_driver needs -corner} -body {
  failure { rcwdrv::extract_driver sky130_fd_sc_hd__inv_2 -kit sky130A } -corner
} -result {105 -corner}

test drivers-extract-jobs-single {extract_driver takes no -jobs} -body {
  failure { rcwdrv::extract_driver sky130_fd_sc_hd__inv_2 -corner tt_025C_1v80 -jobs 2 } -jobs
} -result {102 -jobs}

test drivers-extract-empty {an empty cell list fails} -setup results_setup -body {
  failure { rcwdrv::extract_drivers {} -corner tt_025C_1v80 -kit sky130A } "at least one"
} -cleanup results_cleanup -result {931 {at least one}}

test drivers-extract-twice {a cell named twice fails} -setup results_setup -body {
  failure { rcwdrv::extract_drivers {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_2} \
              -corner tt_025C_1v80 -kit sky130A } twice
} -cleanup results_cleanup -result {931 twice}

test drivers-extract-jobs-zero {-jobs 0 fails} -setup results_setup -body {
  failure { rcwdrv::extract_drivers {sky130_fd_sc_hd__inv_2} -corner tt_025C_1v80 -kit sky130A -jobs 0 } -jobs
} -cleanup results_cleanup -result {108 -jobs}

test drivers-help {the driver commands are listed with their usage} -body {
  lsearch -all -inline [split [rcwdrv::help *driver*] "\n"] *driver*
} -result {{extract_driver cell_name -corner corner_name [-kit kit_name]}\
 {extract_drivers cell_names -corner corner_name [-kit kit_name] [-jobs count]}\
 {report_drivers [-kit kit_name] [-corner corner_name]}\
 {write_drivers -corner corner_name [-kit kit_name] [-pending path]}}

cleanupTests
