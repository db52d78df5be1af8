################################################################
# summary.test  load regression, Ro, guess, Co, Cp and report
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

set ln2 [expr {log(2.0)}]

################################################################
# Load regression
################################################################

# 21 ps + 0.69 x 3.3 kohm x CL, with 0.69 taken as ln 2
test summary-regression-exact {delays made as b + 0.69 R C give R and b} -body {
  set loads {2e-15 7e-15 20e-15 55e-15 130e-15}
  set delays [lmap load $loads {expr {21e-12 + $ln2 * 3300.0 * $load}}]
  set fit [rcwdrv::load_regression $loads $delays]
  list [near [expr {[dict get $fit slope] / $ln2}] 3300.0 1e-9] [near [dict get $fit intercept] 21e-12 1e-9]
} -result {ok ok}

# Loads 1, 2, 4 and delays 1, 3, 3: least squares gives slope 4/7 and
# intercept 1, where the end points would give 2/3 and 1/3.
test summary-regression-least-squares {scattered points give the least-squares line} -body {
  set fit [rcwdrv::load_regression {1.0 2.0 4.0} {1.0 3.0 3.0}]
  list [within [dict get $fit slope] [expr {4.0 / 7.0}] 1e-12] [within [dict get $fit intercept] 1.0 1e-12]
} -result {ok ok}

test summary-regression-order {the order of the points does not matter} -body {
  set fit [rcwdrv::load_regression {4.0 1.0 2.0} {3.0 1.0 3.0}]
  list [within [dict get $fit slope] [expr {4.0 / 7.0}] 1e-12] [within [dict get $fit intercept] 1.0 1e-12]
} -result {ok ok}

test summary-regression-two-points {two points are enough} -body {
  set fit [rcwdrv::load_regression {1e-15 3e-15} {10e-12 14e-12}]
  list [near [dict get $fit slope] 2e3 1e-9] [near [dict get $fit intercept] 8e-12 1e-9]
} -result {ok ok}

test summary-regression-one-point {one point fails} -body {
  list [failure { rcwdrv::load_regression {1e-15} {10e-12} } "two points"] \
       [failure { rcwdrv::load_regression {} {} } "not 0"]
} -result {{941 {two points}} {941 {not 0}}}

test summary-regression-lengths {more delays than loads and more loads than delays fail} -body {
  list [failure { rcwdrv::load_regression {1e-15 2e-15} {1e-12 2e-12 3e-12} } "2 loads but 3 delays"] \
       [failure { rcwdrv::load_regression {1e-15 2e-15 3e-15} {1e-12 2e-12} } "3 loads but 2 delays"]
} -result {{942 {2 loads but 3 delays}} {942 {3 loads but 2 delays}}}

test summary-regression-not-finite {NaN, Inf and a word fail in either list} -body {
  list [failure { rcwdrv::load_regression {1e-15 NaN} {1e-12 2e-12} } NaN] \
       [failure { rcwdrv::load_regression {1e-15 2e-15} {Inf 2e-12} } Inf] \
       [failure { rcwdrv::load_regression {1e-15 2e-15} {1e-12 late} } late] \
       [failure { rcwdrv::load_regression {1e-15 1e999} {1e-12 2e-12} } 1e999]
} -result {{943 NaN} {943 Inf} {943 late} {943 1e999}}

test summary-regression-equal-loads {equal loads fail, loads one part in a million apart pass} -body {
  list [failure { rcwdrv::load_regression {5e-15 5e-15 5e-15} {1e-12 2e-12 3e-12} } "every load"] \
       [near [dict get [rcwdrv::load_regression {5e-15 5.000005e-15} {1e-12 1.001e-12}] slope] 2e5 1e-6]
} -result {{944 {every load}} ok}

################################################################
# Hand-made cells
################################################################

# Four slews, so the middle slew is the second. At slew index i the
# resistance is R (1 + 0.1 i) and the intercept b + 0.2 slew, so each
# slew has its own line.
set slews {20e-12 80e-12 320e-12 1280e-12}
set loads {2e-15 10e-15 50e-15}

proc delay_rows { resistance intercept } {
  set rows {}
  set index 0
  foreach slew $::slews {
    set scaled [expr {$resistance * (1.0 + 0.1 * $index)}]
    lappend rows [lmap load $::loads {expr {$intercept + 0.2 * $slew + $::ln2 * $scaled * $load}}]
    incr index
  }
  return $rows
}

# The drain charge Cd Vd + Cm (Vd - Vg), in table2d order: one row a
# drain voltage, one column a gate voltage. Neither axis holds 0 V or
# vdd (1.2 V), both rails of the drain lie in its end intervals, and
# the axes differ in length.
set gate_axis  {-0.3 0.5 1.0 1.5}
set drain_axis {-0.3 0.4 0.8 1.1 1.5}

proc charge_table { drain_cap miller_cap {junction_cap 0.0} {gate_term 0.0} } {
  set rows {}
  foreach vd $::drain_axis {
    lappend rows [lmap vg $::gate_axis {
      expr {$drain_cap * $vd + $miller_cap * ($vd - $vg) + $junction_cap * $vd * $vd + $gate_term * $vg * $vg * $vd}
    }]
  }
  return [dict create xs $::gate_axis ys $::drain_axis rows $rows]
}

proc cell_result { args } {
  return [dict merge [dict create cell case_cell kit sky130A corner tt_025C_1v80 \
      slews $::slews loads $::loads \
      tables [dict create cell_rise [delay_rows 2000.0 30e-12] cell_fall [delay_rows 1000.0 20e-12]] \
      rise_capacitance 3e-15 fall_capacitance 5e-15 isat_high 1e-3 isat_low 4e-4 \
      sense negative_unate vdd 1.2] $args]
}

proc summary_of { args } {
  return [rcwdrv::linear_summary [cell_result {*}$args] [charge_table 2e-15 0.5e-15]]
}

################################################################
# Ro and b
################################################################

test summary-middle-index {the middle slew of odd and even grids} -body {
  lmap count {2 3 4 5 8 9 14} {rcwdrv::middle_index $count}
} -result {0 1 1 2 3 4 6}

test summary-ro-each-slew {Ro and b at every slew} -body {
  set summary [summary_of]
  set out {}
  foreach index {0 1 2 3} slew $slews {
    lappend out [near [lindex [dict get $summary ro_rise] $index] [expr {2000.0 * (1.0 + 0.1 * $index)}] 1e-9] \
                [near [lindex [dict get $summary b_fall] $index] [expr {20e-12 + 0.2 * $slew}] 1e-9]
  }
  set out
} -result {ok ok ok ok ok ok ok ok}

test summary-ro-middle {Ro at the second of four slews} -body {
  set summary [summary_of]
  list [near [dict get $summary ro_rise_mid] 2200.0 1e-9] [near [dict get $summary ro_fall_mid] 1100.0 1e-9] \
       [dict get $summary slews]
} -result [list ok ok $slews]

# Rise 2 kohm and fall 1 kohm, then swapped, for both senses. The sense
# maps the currents only, never the delay tables.
test summary-ro-edges {Ro rise follows cell_rise and Ro fall cell_fall} -body {
  set swapped [dict create cell_rise [delay_rows 1000.0 20e-12] cell_fall [delay_rows 2000.0 30e-12]]
  set out {}
  foreach sense {negative_unate positive_unate} {
    set first [summary_of sense $sense]
    set second [summary_of sense $sense tables $swapped]
    lappend out [near [dict get $first ro_rise_mid] 2200.0 1e-9] [near [dict get $first ro_fall_mid] 1100.0 1e-9] \
                [near [dict get $second ro_rise_mid] 1100.0 1e-9] [near [dict get $second ro_fall_mid] 2200.0 1e-9] \
                [near [lindex [dict get $first b_rise] 0] 34e-12 1e-9] [near [lindex [dict get $second b_rise] 0] 24e-12 1e-9]
  }
  set out
} -result {ok ok ok ok ok ok ok ok ok ok ok ok}

test summary-ro-flat {a delay that does not grow with load fails, a slight growth passes} -body {
  set flat [lrepeat [llength $slews] {50e-12 50e-12 50e-12}]
  set slight [lrepeat [llength $slews] {50e-12 50e-12 50.000001e-12}]
  set falling [lrepeat [llength $slews] {50e-12 49e-12 48e-12}]
  list [failure { summary_of tables [dict create cell_rise $flat cell_fall [delay_rows 1000.0 20e-12]] } cell_rise] \
       [failure { summary_of tables [dict create cell_rise [delay_rows 1000.0 20e-12] cell_fall $falling] } cell_fall] \
       [expr {[dict get [summary_of tables [dict create cell_rise $slight cell_fall $slight]] ro_rise_mid] > 0}]
} -result {{947 cell_rise} {947 cell_fall} 1}

################################################################
# Vdd/(2 Isat) guess
################################################################

# 1.2 V over 2 x 0.4 mA is 1.5 kohm, over 2 x 1 mA 600 ohm
test summary-guess-senses {the sense maps isat_high and isat_low to the edges, in both orders} -body {
  set out {}
  foreach sense {negative_unate positive_unate} {
    foreach {high low} {1e-3 4e-4 4e-4 1e-3} {
      set summary [summary_of sense $sense isat_high $high isat_low $low]
      lappend out [format "%s %.1f %.1f" $sense [dict get $summary guess_rise] [dict get $summary guess_fall]]
    }
  }
  set out
} -result {{negative_unate 1500.0 600.0} {negative_unate 600.0 1500.0} {positive_unate 600.0 1500.0} {positive_unate 1500.0 600.0}}

test summary-guess-no-current {a zero, negative or missing current fails, a tiny one passes} -body {
  list [failure { summary_of isat_low 0.0 } isat_low] \
       [failure { summary_of isat_high -1e-6 } isat_high] \
       [failure { summary_of isat_high nan } isat_high] \
       [failure { rcwdrv::linear_summary [dict remove [cell_result] isat_low] [charge_table 2e-15 0.5e-15] } isat_low] \
       [near [dict get [summary_of isat_high 1e-15] guess_fall] 6e14 1e-9]
} -result {{948 isat_low} {948 isat_high} {948 isat_high} {945 isat_low} ok}

# A bench as cell_bench gives it, with a resistor selector in place of
# the cell.
proc resistor_bench { netlist function sense } {
  need_kit sky130A
  return [dict create kit sky130A cell [file rootname $netlist] ports {A Y VDD VSS} input A output Y \
      function $function sense $sense nodes {VDD vdd VSS 0} roles {VDD primary_power VSS primary_ground} \
      vdd 1.8 header [rcwdrv::read_liberty_header $rcwtest::sky130_liberty] model_header "" \
      netlist [string trim [file_text [case $netlist]]]]
}

# The probe holds the output at the far rail, so 1.8 V drives 10 kohm
# (rise) or 4 kohm (fall) plus the 1 milliohm hold resistor. The guess is
# then half of each resistor.
proc resistor_guess { netlist function sense } {
  set bench [resistor_bench $netlist $function $sense]
  set probed [session_measure $bench summary_[file rootname $netlist] {
    rcwdrv::probe_cell $bench $session {1e-10 2e-10} {1e-15 2e-15}
  }]
  set result [cell_result sense $sense vdd 1.8 \
      isat_high [dict get $probed isat_high] isat_low [dict get $probed isat_low]]
  set table [dict create xs {-0.3 2.1} ys {-0.3 2.1} rows {{-0.3e-15 -0.3e-15} {2.1e-15 2.1e-15}}]
  return [rcwdrv::linear_summary $result $table]
}

test summary-guess-resistor-inverting {an inverting resistor selector gives R/2 on each edge} -body {
  set summary [resistor_guess resistor_selector.sp "(!A)" negative_unate]
  list [near [dict get $summary guess_rise] 5000.0 1e-3] [near [dict get $summary guess_fall] 2000.0 1e-3]
} -result {ok ok}

test summary-guess-resistor-following {a non-inverting resistor selector gives R/2 on each edge} -body {
  set summary [resistor_guess resistor_follower.sp "A" positive_unate]
  list [near [dict get $summary guess_rise] 5000.0 1e-3] [near [dict get $summary guess_fall] 2000.0 1e-3]
} -result {ok ok}

################################################################
# Co and Cp
################################################################

test summary-co-mean {Co is the mean of the rise and fall pin capacitances, in both orders} -body {
  list [near [dict get [summary_of] co] 4e-15 1e-12] \
       [near [dict get [summary_of rise_capacitance 5e-15 fall_capacitance 3e-15] co] 4e-15 1e-12]
} -result {ok ok}

test summary-co-missing {a zero or missing pin capacitance fails} -body {
  list [failure { summary_of fall_capacitance 0.0 } fall_capacitance] \
       [failure { summary_of rise_capacitance x } rise_capacitance] \
       [failure { rcwdrv::linear_summary [dict remove [cell_result] rise_capacitance] [charge_table 2e-15 0.5e-15] } \
            rise_capacitance]
} -result {{949 fall_capacitance} {949 rise_capacitance} {945 rise_capacitance}}

# Cd 2 fF and Cm 0.5 fF: the charge is linear in both voltages, so the
# interpolation is exact and both edges move Cd + Cm per volt.
test summary-cp-drain-miller {Cp is Cd + Cm off the grid, in the last interval} -body {
  set summary [summary_of]
  list [near [dict get $summary cp_rise] 2.5e-15 1e-9] [near [dict get $summary cp_fall] 2.5e-15 1e-9] \
       [near [dict get $summary cp] 2.5e-15 1e-9]
} -result {ok ok ok}

# With Cj Vd^2 and k Vg^2 Vd added, interpolation is no longer exact.
# From the corners of each interval: Vd^2 reads 0.12 at 0 V and 1.47 at
# 1.2 V, Vg^2 reads 0.15 at 0 V and 1.5 at 1.2 V. So Cp rise is
# Cd + Cm + 1.125 Cj + 0.15 k and Cp fall Cd + Cm + 1.125 Cj + 1.5 k.
test summary-cp-edges {Cp rise reads the gate at 0 V and Cp fall at vdd, in both orders} -body {
  set out {}
  foreach gate_term {1e-15 -1e-15} rise {3.1e-15 2.8e-15} fall {4.45e-15 1.45e-15} {
    set summary [rcwdrv::linear_summary [cell_result] [charge_table 2e-15 0.5e-15 0.4e-15 $gate_term]]
    lappend out [near [dict get $summary cp_rise] $rise 1e-9] [near [dict get $summary cp_fall] $fall 1e-9] \
                [near [dict get $summary cp] [expr {($rise + $fall) / 2.0}] 1e-9]
  }
  set out
} -result {ok ok ok ok ok ok}

test summary-cp-transposed {a table with one row a gate voltage fails} -body {
  set table [charge_table 2e-15 0.5e-15]
  dict set table xs $drain_axis
  dict set table ys $gate_axis
  failure { rcwdrv::linear_summary [cell_result] $table } "rows for 4"
} -result {950 {rows for 4}}

test summary-cp-garbled {a garbled drain charge table fails} -body {
  set table [charge_table 2e-15 0.5e-15]
  set rows [dict get $table rows]
  list [failure { rcwdrv::linear_summary [cell_result] {xs {0 1}} } "xs, ys and rows"] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table xs {-0.3 0.5 0.5 1.5}] } "xs of"] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table ys {-0.3 0.8 0.4 1.1 1.5}] } "ys of"] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table xs {-0.3}] } "1 values"] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table rows [lrange [dict get $table rows] 0 end-1]] } \
            "4 rows for 5"] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table rows [lreplace [dict get $table rows] 2 2 {1 2 3}]] } \
            "row 2"] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table rows [lreplace [dict get $table rows] 1 1 {1 2 3 4 5}]] } \
            "row 1"] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table rows [lset rows 4 3 NaN]] } "row 4"]
} -result {{950 {xs, ys and rows}} {950 {xs of}} {950 {ys of}} {950 {1 values}} {950 {4 rows for 5}} {950 {row 2}} {950 {row 1}} {950 {row 4}}}

# The rails must lie inside both axes. An axis from exactly 0 V to
# exactly vdd is enough.
test summary-cp-span {an axis short of a rail fails, one ending on the rails passes} -body {
  set narrow {0.0 0.4 0.8 1.2}
  set rows [lmap vd $narrow {lmap vg $narrow {expr {2e-15 * $vd + 0.5e-15 * ($vd - $vg)}}}]
  set table [dict create xs $narrow ys $narrow rows $rows]
  list [near [dict get [rcwdrv::linear_summary [cell_result] $table] cp] 2.5e-15 1e-9] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table xs {1e-6 0.4 0.8 1.2}] } gate] \
       [failure { rcwdrv::linear_summary [cell_result] [dict replace $table ys {0.0 0.4 0.8 1.199999}] } drain]
} -result {ok {951 gate} {951 drain}}

test summary-cp-falling {a drain charge that falls or stays flat over the swing fails} -body {
  list [failure { rcwdrv::linear_summary [cell_result] [charge_table -2e-15 0.5e-15] } "Cp rise"] \
       [failure { rcwdrv::linear_summary [cell_result] [charge_table 2e-15 0.5e-15 0.0 -3e-15] } "Cp fall"] \
       [failure { rcwdrv::linear_summary [cell_result] [charge_table 0.0 0.0] } "Cp rise"] \
       [near [dict get [rcwdrv::linear_summary [cell_result] [charge_table 1e-21 0.0]] cp] 1e-21 1e-9]
} -result {{952 {Cp rise}} {952 {Cp fall}} {952 {Cp rise}} ok}

################################################################
# Bad results
################################################################

test summary-result-fields {a result without a field, or with a bad one, fails} -body {
  list [failure { rcwdrv::linear_summary [dict remove [cell_result] tables] [charge_table 2e-15 0.5e-15] } tables] \
       [failure { summary_of sense non_unate } non_unate] \
       [failure { summary_of vdd 0.0 } vdd] \
       [failure { summary_of slews {20e-12} loads $loads } slews] \
       [failure { summary_of slews {20e-12 80e-12 NaN 1280e-12} } slews] \
       [failure { summary_of loads {2e-15 10e-15} } "row 0"] \
       [failure { summary_of loads {5e-15 5e-15 5e-15} } "every load" "cell_rise of case_cell"]
} -result {{945 tables} {945 non_unate} {945 vdd} {945 slews} {945 slews} {946 {row 0}} {944 {every load} {cell_rise of case_cell}}}

test summary-result-tables {a delay table of the wrong size or with a bad value fails} -body {
  set rows [delay_rows 2000.0 30e-12]
  list [failure { summary_of tables [dict create cell_rise $rows] } "no cell_fall"] \
       [failure { summary_of tables [dict create cell_rise [lrange $rows 0 2] cell_fall $rows] } "3 rows for 4"] \
       [failure { summary_of tables [dict create cell_rise $rows cell_fall [concat $rows [lrange $rows 0 0]]] } "5 rows for 4"] \
       [failure { summary_of tables [dict create cell_rise $rows cell_fall [lset rows 3 1 inf]] } "row 3 of cell_fall"]
} -result {{946 {no cell_fall}} {946 {3 rows for 4}} {946 {5 rows for 4}} {946 {row 3 of cell_fall}}}

test summary-result-names-cell {errors name the cell, kit and corner} -body {
  failure { summary_of isat_low 0.0 } "case_cell of sky130A at tt_025C_1v80"
} -result {948 {case_cell of sky130A at tt_025C_1v80}}

################################################################
# report_drivers
################################################################

set small [file_text [case drivers_small.json]]
set small_output {drivers of sky130A at tt_025C_1v80, 25 C, vdd 1.8 V (slews and b in ps)
             Ro rise  Ro fall guess rise  ratio guess fall  ratio     Co     Cp    slew    slew    slew  b rise  b rise  b rise  b fall  b fall  b fall
cell           (ohm)    (ohm)      (ohm)             (ohm)          (fF)   (fF)   first  middle    last   first  middle    last   first  middle    last
case_inv      2000.0   1000.0     1250.0  0.625      600.0  0.600   2.50   4.00    10.0    40.0   640.0    20.0    25.0    90.0    15.0    18.0    70.0
case_buffer    680.0    340.0      425.0  0.625      204.0  0.600  12.00  20.00    20.0   125.0   781.2   120.0   140.0   260.0   100.0   116.0   220.0
case_weak left out: worst 1.20 of the bound (hand-made case)
}

test summary-report-small {the hand-made drivers.json prints its figures} -body {
  with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 $small] {
    report_drivers -kit sky130A -corner tt_025C_1v80
  }
  return
} -output $small_output

# SI rows: middle slews 40 ps of four and 125 ps of five
test summary-report-rows {report_drivers returns SI rows} -body {
  set rows [with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 $small] {
    report_drivers -kit sky130A -corner tt_025C_1v80
  }]
  set inv [lindex $rows 0]
  set buf [lindex $rows 1]
  list [llength $rows] [dict get $inv cell] [dict get $inv kit] [dict get $inv corner] [dict get $inv temperature] \
       [within [dict get $inv ro_rise] 2000.0 1e-9] [within [dict get $inv ratio_fall] 0.6 1e-12] \
       [within [dict get $inv co] 2.5e-15 1e-27] [within [dict get $inv cp] 4e-15 1e-27] \
       [lmap value [dict get $inv slews] {format %.4g $value}] \
       [lmap value [dict get $buf slews] {format %.4g $value}] \
       [lmap value [dict get $buf b_rise] {format %.4g $value}] \
       [lmap value [dict get $buf b_fall] {format %.4g $value}]
} -output * -match glob \
  -result {2 case_inv sky130A tt_025C_1v80 25 ok ok ok ok {1e-11 4e-11 6.4e-10} {2e-11 1.25e-10 7.812e-10} {1.2e-10 1.4e-10 2.6e-10} {1e-10 1.16e-10 2.2e-10}}

test summary-report-every-corner {without options every defined corner is reported} -body {
  set hot [string map {tt_025C_1v80 tt_125C_1v80 {"temperature_c": 25} {"temperature_c": 125}} $small]
  set rows [with_drivers {tt_025C_1v80 25 tt_125C_1v80 125} [list tt_025C_1v80 $small tt_125C_1v80 $hot] {
    report_drivers
  }]
  lmap row $rows {list [dict get $row corner] [dict get $row cell]}
} -output "*25 C*125 C*" -match glob \
  -result {{tt_025C_1v80 case_inv} {tt_025C_1v80 case_buffer} {tt_125C_1v80 case_inv} {tt_125C_1v80 case_buffer}}

test summary-report-missing {a defined corner without drivers.json fails naming the file} -body {
  with_drivers {tt_025C_1v80 25 tt_125C_1v80 125} [list tt_025C_1v80 $small] {
    failure { report_drivers } tt_125C_1v80/drivers.json
  }
} -output * -match glob -result {954 tt_125C_1v80/drivers.json}

test summary-report-garbled {a cut drivers.json fails naming the file} -body {
  with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 [file_text [case drivers_garbled.json]]] {
    failure { report_drivers -corner tt_025C_1v80 } tt_025C_1v80/drivers.json "not a JSON object"
  }
} -result {955 tt_025C_1v80/drivers.json {not a JSON object}}

set left_out {"left_out": {
    "case_weak": "worst 1.20 of the bound (hand-made case)"
  },}

proc small_with { from to } {
  return [string map [list $from $to] $::small]
}

test summary-report-fields {a missing, bad or inconsistent field fails naming it} -body {
  set cases [list \
      [small_with {"co_ff": 2.5,} {}] cells.case_inv.summary.co_ff \
      [small_with {"co_ff": 2.5} {"co_ff": "n/a"}] cells.case_inv.summary.co_ff \
      [small_with {[10, 40, 160, 640]} {[10, 40, 160]}] "ro_rise_ohm" \
      [small_with {"ro_rise_mid_ohm": 2000} {"ro_rise_mid_ohm": 2100}] "index 1 of 4" \
      [small_with {"guess_fall_ohm": 600} {"guess_fall_ohm": 0}] "both must be positive" \
      [small_with $left_out {"left_out": ["case_weak"],}] "left_out in" \
      [small_with {"vdd_v": 1.8,} {}] "no vdd_v"]
  set out {}
  foreach {text word} $cases {
    lappend out [with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 $text] {
      failure { report_drivers -kit sky130A } $word
    }]
  }
  set out
} -result {{956 cells.case_inv.summary.co_ff} {956 cells.case_inv.summary.co_ff} {956 ro_rise_ohm} {956 {index 1 of 4}} {956 {both must be positive}} {956 {left_out in}} {956 {no vdd_v}}}

# The middle Ro of the file is held to six digits of the list entry.
test summary-report-middle-digits {a middle Ro 5e-6 off its list entry fails, 5e-7 off passes} -body {
  list [with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 [small_with {"ro_rise_mid_ohm": 2000} {"ro_rise_mid_ohm": 2000.01}]] {
          failure { report_drivers } ro_rise_mid_ohm
        }] \
       [with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 [small_with {"ro_rise_mid_ohm": 2000} {"ro_rise_mid_ohm": 2000.001}]] {
          llength [report_drivers]
        }]
} -output * -match glob -result {{956 ro_rise_mid_ohm} 2}

test summary-report-empty {a file with no cell and none left out fails} -body {
  set text {{"kit": "sky130A", "corner": "tt_025C_1v80", "temperature_c": 25, "vdd_v": 1.8, "left_out": {}, "cells": {}}}
  with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 $text] {
    failure { report_drivers } "no cell"
  }
} -result {956 {no cell}}

test summary-report-other-corner {a file of another kit, corner, temperature or supply fails} -body {
  set out {}
  foreach {from to} {sky130A ihp-sg13g2 {"corner": "tt_025C_1v80"} {"corner": "tt_125C_1v80"}
                     {"temperature_c": 25} {"temperature_c": 26} {"vdd_v": 1.8} {"vdd_v": 1.62}} {
    lappend out [with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 [small_with $from $to]] {
      failure { report_drivers } "not" "has"
    }]
  }
  lmap entry $out {lindex $entry 0}
} -result {957 957 957 957}

test summary-report-unknown-corner {an unknown kit or corner fails} -body {
  with_drivers {tt_025C_1v80 25} {} {
    list [failure { report_drivers -corner tt_100C_1v80 } tt_100C_1v80] \
         [failure { report_drivers -kit sky130A -corner tt_100C_1v80 } tt_100C_1v80] \
         [failure { report_drivers -kit nokit } nokit] \
         [failure { report_drivers extra } "no positional"]
  }
} -result {{953 tt_100C_1v80} {207 tt_100C_1v80} {205 nokit} {103 {no positional}}}

test summary-report-no-corner {a kit without corners fails} -body {
  with_drivers {} {} {
    failure { report_drivers } "defines any corner"
  }
} -result {953 {defines any corner}}

# What linear_summary gives, written by write_drivers' own summary writer,
# comes back unchanged from report_drivers.
test summary-json-round-trip {summary_json and report_drivers agree} -body {
  package require json::write
  set summary [rcwdrv::linear_summary [cell_result] [charge_table 2e-15 0.5e-15 0.4e-15 1e-15]]
  set text [json::write object kit [json::write string sky130A] corner [json::write string tt_025C_1v80] \
      temperature_c 25 vdd_v 1.2 left_out [json::write object] \
      cells [json::write object case_cell [json::write object summary [rcwdrv::summary_json case_cell $summary]]]]
  set row [lindex [with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 $text] { report_drivers } 1.2] 0]
  set middle [rcwdrv::middle_index [llength $slews]]
  list [near [dict get $row ro_rise] [dict get $summary ro_rise_mid] 1e-12] \
       [near [dict get $row ro_fall] [dict get $summary ro_fall_mid] 1e-12] \
       [near [dict get $row guess_fall] [dict get $summary guess_fall] 1e-12] \
       [near [dict get $row co] [dict get $summary co] 1e-12] \
       [near [dict get $row cp] [dict get $summary cp] 1e-12] \
       [near [lindex [dict get $row b_rise] 1] [lindex [dict get $summary b_rise] $middle] 1e-12] \
       [near [lindex [dict get $row slews] 2] [lindex $slews end] 1e-12]
} -output * -match glob -result {ok ok ok ok ok ok ok}

cleanupTests
