################################################################
# score.test  scored points, shares, pending rows and benches
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Scored points
################################################################

test score-slews-middles {the middle of every interval, the last included} -body {
  rcwdrv::scored_slews {10e-12 20e-12 60e-12}
} -result {1.5e-11 4e-11}

test score-slews-one {one slew has no interval} -body {
  failure { rcwdrv::scored_slews {10e-12} } 961
} -result {961 961}

test score-slews-falling {a falling grid fails} -body {
  failure { rcwdrv::scored_slews {10e-12 30e-12 20e-12} } 30e-12
} -result {961 30e-12}

test score-slews-garbled {a slew that is no number fails} -body {
  failure { rcwdrv::scored_slews {10e-12 fast} } fast
} -result {961 fast}

test score-slews-zero {a zero slew fails} -body {
  failure { rcwdrv::scored_slews {0.0 20e-12} } 0.0
} -result {961 0.0}

test score-points-set {3 x 3 lengths and loads at each slew, lengths outer} -body {
  set points [rcwdrv::scored_points {10e-12 20e-12 40e-12}]
  set first [lrange $points 0 8]
  list [llength $points] \
    [lsort -unique -real [lmap point $points {dict get $point slew}]] \
    [lmap point $first {format %.4g [dict get $point length]}] \
    [lmap point $first {format %.4g [dict get $point load]}]
} -result {18 {1.5e-11 3e-11} {100 100 100 707.1 707.1 707.1 5000 5000 5000}\
  {2e-15 2e-14 2e-13 2e-15 2e-14 2e-13 2e-15 2e-14 2e-13}}

################################################################
# Shares
################################################################

# 5% of 100 ps is 5 ps, over the 2 ps floor
test score-share-percent {5% of the reference, just past it either way} -body {
  lmap model {105.01e-12 104.99e-12 94.99e-12 95.01e-12} {
    expr {[rcwdrv::error_share $model 100e-12] > 1.0}
  }
} -result {1 0 1 0}

# 5% of 10 ps is 0.5 ps, under the 2 ps floor
test score-share-floor {2 ps where 5% is less, just past it either way} -body {
  lmap model {12.01e-12 11.99e-12 7.99e-12 8.01e-12} {
    expr {[rcwdrv::error_share $model 10e-12] > 1.0}
  }
} -result {1 0 1 0}

test score-share-value {the share is the miss over the bound} -body {
  list [near [rcwdrv::error_share 102e-12 100e-12] 0.4 1e-9] [near [rcwdrv::error_share 11e-12 10e-12] 0.5 1e-9]
} -result {ok ok}

test score-share-garbled {a figure that is no number fails} -body {
  list [failure { rcwdrv::error_share abc 1e-12 } abc] [failure { rcwdrv::error_share 1e-12 Inf } Inf]
} -result {{962 abc} {962 Inf}}

test score-rows-larger {a row's share is the larger of delay and slew, either order} -body {
  set rows [rcwdrv::share_rows [list \
      [dict create delay_model 103e-12 delay_reference 100e-12 slew_model 101e-12 slew_reference 100e-12] \
      [dict create delay_model 101e-12 delay_reference 100e-12 slew_model 104e-12 slew_reference 100e-12]]]
  lmap row $rows {format %.2f [dict get $row share]}
} -result {0.60 0.80}

test score-worst-order {the largest share in either order} -body {
  set low [dict create point a share 0.3]
  set high [dict create point b share 0.7]
  list [dict get [rcwdrv::worst_share_row [list $low $high]] point] \
       [dict get [rcwdrv::worst_share_row [list $high $low]] point]
} -result {b b}

test score-worst-tie {the first of equal shares} -body {
  dict get [rcwdrv::worst_share_row [list [dict create point a share 0.5] [dict create point b share 0.5]]] point
} -result a

test score-worst-empty {no rows fails} -body {
  failure { rcwdrv::worst_share_row {} } rows
} -result {963 rows}

test score-histogram-edges {each bin holds up to its upper end, the last holds the misses} -body {
  set bins [rcwdrv::share_histogram {0.0 0.1 0.1001 0.95 1.0 1.0001 7}]
  lmap bin $bins {lindex $bin 2}
} -result {2 1 0 0 0 0 0 0 0 2 2}

test score-histogram-ends {bins run from 0 to an open last bin} -body {
  set bins [rcwdrv::share_histogram {}]
  list [lindex $bins 0] [lindex $bins end]
} -result {{0.0 0.1 0} {1.0 Inf 0}}

test score-histogram-garbled {a share that is no number or negative fails} -body {
  list [failure { rcwdrv::share_histogram {0.2 x} } x] [failure { rcwdrv::share_histogram {-0.1} } -0.1]
} -result {{964 x} {964 -0.1}}

test score-median-odd {the middle value, in any order} -body {
  list [rcwdrv::median {3 1 2}] [rcwdrv::median {1 2 3}] [rcwdrv::median {3 2 1}]
} -result {2 2 2}

test score-median-even {the mean of the two middle values} -body {
  list [rcwdrv::median {4 1 3 2}] [rcwdrv::median {1 2 3 10}]
} -result {2.5 2.5}

test score-median-garbled {no values, or one that is no number, fails} -body {
  list [failure { rcwdrv::median {} } median] [failure { rcwdrv::median {1 NaN} } NaN]
} -result {{965 median} {965 NaN}}

################################################################
# Pending rows
################################################################

namespace eval rcwtest {
  variable pending_cells   {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_8 sg13g2_buf_8}
  variable pending_corners {tt_025C_1v80 tt_125C_1v80 typ_1p20V_25C}
}

proc rcwtest::pending { text } {
  variable pending_cells
  variable pending_corners
  set path [put_text [file join $rcwtest::scratch score_pending] $text]
  return [rcwdrv::read_pending_rows $path $pending_cells $pending_corners]
}

test score-pending-rows {cell rows with their shares, other drivers rows skipped} -body {
  set rows [rcwtest::pending "# open items\n\nrcwdrv:drivers:csm   not built yet\n\
rcwdrv:repeaters:bench  not built\n\
rcwdrv:drivers:sky130_fd_sc_hd__inv_8/tt_125C_1v80   worst 1.37 of the bound (slew 1.3 ns, 5 mm)\n"]
  lmap row $rows {list [dict get $row cell] [dict get $row corner] [dict get $row share] [dict get $row line]}
} -result {{sky130_fd_sc_hd__inv_8 tt_125C_1v80 1.37 5}}

test score-pending-no-corner {a row on a known cell without its corner fails} -body {
  failure { rcwtest::pending "rcwdrv:drivers:sky130_fd_sc_hd__inv_2   worst 1.20 of the bound (x)\n" } pending:1 CELL/CORNER
} -result {934 pending:1 CELL/CORNER}

test score-pending-unknown-cell {a row on a cell that no kit scores fails} -body {
  failure { rcwtest::pending "\nrcwdrv:drivers:sky130_fd_sc_hd__inv_4/tt_025C_1v80   worst 1.20 of the bound (x)\n" } \
    pending:2 sky130_fd_sc_hd__inv_4
} -result {966 pending:2 sky130_fd_sc_hd__inv_4}

test score-pending-unknown-corner {a row on an unknown corner fails} -body {
  failure { rcwtest::pending "rcwdrv:drivers:sg13g2_buf_8/nocorner   worst 1.20 of the bound (x)\n" } nocorner
} -result {936 nocorner}

test score-pending-reason {a reason without its worst share fails} -body {
  failure { rcwtest::pending "rcwdrv:drivers:sg13g2_buf_8/typ_1p20V_25C   misses at 5 mm\n" } \
    pending:1 {worst N.NN of the bound}
} -result {934 pending:1 {worst N.NN of the bound}}

test score-pending-bound {a worst share without "of the bound" fails} -body {
  failure { rcwtest::pending "rcwdrv:drivers:sg13g2_buf_8/typ_1p20V_25C   worst 1.20 at 5 mm (x)\n" } 1.20
} -result {934 1.20}

test score-pending-share {a worst share that is no number fails} -body {
  failure { rcwtest::pending "rcwdrv:drivers:sg13g2_buf_8/typ_1p20V_25C   worst high of the bound (x)\n" } high
} -result {934 high}

test score-pending-twice {a cell and corner listed twice fails} -body {
  failure { rcwtest::pending "rcwdrv:drivers:sg13g2_buf_8/typ_1p20V_25C   worst 1.10 of the bound (x)\n\
rcwdrv:drivers:sg13g2_buf_8/typ_1p20V_25C   worst 1.20 of the bound (x)\n" } pending:2 twice
} -result {935 pending:2 twice}

test score-pending-missing {a missing pending list fails} -body {
  failure { rcwdrv::read_pending_rows [file join $rcwtest::scratch no_pending] {} {} } no_pending
} -result {937 no_pending}

proc rcwtest::places { args } {
  return [concat {*}[lmap cell $args {list $cell "at $cell"}]]
}

proc rcwtest::row { cell corner share } {
  return [dict create cell $cell corner $corner share $share reason "worst $share of the bound" line 1]
}

test score-verdict-miss {a cell just past the bound without a row is gated and given the row it lacks} -body {
  set verdict [rcwdrv::pending_verdict [dict create a 1.0001 b 0.4] [rcwtest::places a b] {} c1]
  list [dict get $verdict worst] [dict get $verdict missing] [llength [dict get $verdict problems]]
} -result {1.0001 {{rcwdrv:drivers:a/c1   worst 1.00 of the bound (at a)}} 0}

test score-verdict-within {a cell at the bound needs no row} -body {
  set verdict [rcwdrv::pending_verdict [dict create a 1.0 b 0.4] [rcwtest::places a b] {} c1]
  list [dict get $verdict worst] [dict get $verdict problems]
} -result {1.0 {}}

test score-verdict-stale {a row on a cell within the bound is a problem} -body {
  set verdict [rcwdrv::pending_verdict [dict create a 1.0 b 1.5] [rcwtest::places a b] \
                 [list [rcwtest::row a c1 1.2] [rcwtest::row b c1 1.5]] c1]
  list [dict get $verdict worst] [llength [dict get $verdict problems]] [dict get $verdict pending]
} -result {{} 1 {a b}}

test score-verdict-gated {pending cells stay out of the worst, in either order} -body {
  set rows [list [rcwtest::row b c1 3.0]]
  set places [rcwtest::places a b c]
  list [dict get [rcwdrv::pending_verdict [dict create a 0.2 b 3.0 c 0.7] $places $rows c1] worst] \
       [dict get [rcwdrv::pending_verdict [dict create c 0.7 b 3.0 a 0.2] $places $rows c1] worst] \
       [dict get [rcwdrv::pending_verdict [dict create a 0.7 b 3.0 c 0.2] $places $rows c1] problems]
} -result {0.7 0.7 {}}

test score-verdict-corner {a row of another corner does not count} -body {
  set verdict [rcwdrv::pending_verdict [dict create a 1.5] [rcwtest::places a] [list [rcwtest::row a c2 1.5]] c1]
  list [dict get $verdict worst] [dict get $verdict pending] [llength [dict get $verdict missing]]
} -result {1.5 {} 1}

test score-verdict-unscored {a row on a cell that the kit does not score is a problem} -body {
  set verdict [rcwdrv::pending_verdict [dict create a 0.5] [rcwtest::places a] [list [rcwtest::row z c1 1.5]] c1]
  dict get $verdict problems
} -result {{the pending row of z/c1 names a cell that this kit does not score.}}

test score-left-out-agrees {models left out as the rows of this corner name} -body {
  rcwdrv::check_left_out {b} [list [rcwtest::row b c1 1.5] [rcwtest::row a c2 1.2]] c1 {a b} drivers.json
} -result {}

test score-left-out-differs {a model left out without a row, or a row with its model written, fails} -body {
  list [failure { rcwdrv::check_left_out {a} {} c1 {a b} drivers.json } drivers.json 'a'] \
       [failure { rcwdrv::check_left_out {} [list [rcwtest::row b c1 1.5]] c1 {a b} drivers.json } 'b']
} -result {{973 drivers.json 'a'} {973 'b'}}

################################################################
# Interpolation and the Thevenin ramp
################################################################

test score-linear-off-grid {off the grid in the first and in the last interval} -body {
  set xs {10.0 20.0 40.0}
  set ys {1.0 3.0 4.0}
  list [rcwdrv::interpolate_linear $xs $ys 15.0] [rcwdrv::interpolate_linear $xs $ys 30.0] \
       [rcwdrv::interpolate_linear $xs $ys 40.0] [rcwdrv::interpolate_linear $xs $ys 10.0]
} -result {2.0 3.5 4.0 1.0}

test score-linear-rounding {a rounding step beyond an end is the end} -body {
  list [rcwdrv::interpolate_linear {10.0 1000.0} {1.0 2.0} 1000.0000000000001] \
       [rcwdrv::interpolate_linear {10.0 1000.0} {1.0 2.0} 9.9999999999999] \
       [failure { rcwdrv::interpolate_linear {10.0 1000.0} {1.0 2.0} 1000.000001 } 1000.000001]
} -result {2.0 1.0 {967 1000.000001}}

test score-linear-outside {a point outside the axis fails} -body {
  list [failure { rcwdrv::interpolate_linear {1.0 2.0} {1.0 2.0} 2.01 } 2.01] \
       [failure { rcwdrv::interpolate_linear {1.0 2.0} {1.0 2.0} 0.99 } 0.99]
} -result {{967 2.01} {967 0.99}}

test score-linear-axis {a falling axis or a short value list fails} -body {
  list [failure { rcwdrv::interpolate_linear {2.0 1.0} {1.0 2.0} 1.5 } rising] \
       [failure { rcwdrv::interpolate_linear {1.0 2.0} {1.0} 1.5 } values]
} -result {{967 rising} {967 values}}

test score-thevenin-times {the input starts late enough for an early ramp} -body {
  lmap shift {30e-12 -30e-12} {
    dict map {key value} [rcwdrv::thevenin_times 1e-10 $shift] {format %.4g $value}
  }
} -result {{t_in 1e-11 t_out 4e-11} {t_in 4e-11 t_out 1e-11}}

################################################################
# Benches without kit models
################################################################

# A ramp behind R into Cp and a short wire lags the ramp by R Cp once
# it runs straight, so the delay is the shift b - 0.69 R Cp plus R Cp,
# and the slew is the input's. Gives delay and slew of each edge.
proc rcwtest::thevenin_run { name sense shift {thresholds {}} } {
  set bench [dict replace [ideal_bench] sense $sense]
  dict set bench header [dict merge [dict get $bench header] $thresholds]
  set tree [rcwdrv::wire_tree near out 0.1 1e-18 5]
  set point [dict create slew 100e-12 load 1e-18 tree $tree wire_r 0.1 wire_c 1e-18]
  set model [dict create resistance 1000.0 cp 10e-15 co 5e-15 \
               b [expr {$shift + $rcwdrv::lumped_50 * 1000.0 * 10e-15}]]
  set out {}
  rcwdrv::spice::with_session $name [rcwdrv::thevenin_circuit $bench $name $tree] sky130A tests/$name {
    foreach edge {rise fall} {
      lassign [rcwdrv::thevenin_block $bench t_$edge $point $edge $model] text measures
      set measured [rcwdrv::spice::session_run $name $edge $text $measures]
      lappend out [rcwdrv::thevenin_figures $bench $measured t_$edge $edge $name]
    }
  }
  return $out
}

proc rcwtest::thevenin_check { figures delays } {
  set out {}
  foreach figure $figures delay $delays {
    lappend out [within [dict get $figure delay] $delay 0.05e-12] [near [dict get $figure slew] 100e-12 5e-3]
  }
  return $out
}

test score-thevenin-inverting {the ramp's 50% point follows the input's by the shift} -body {
  rcwtest::thevenin_check [rcwtest::thevenin_run thevenin_inverting negative_unate 30e-12] {40e-12 40e-12}
} -result {ok ok ok ok}

test score-thevenin-positive {a buffer's ramp follows its input's edge} -body {
  rcwtest::thevenin_check [rcwtest::thevenin_run thevenin_positive positive_unate 30e-12] {40e-12 40e-12}
} -result {ok ok ok ok}

test score-thevenin-early {a ramp that leads its input} -body {
  rcwtest::thevenin_check [rcwtest::thevenin_run thevenin_early negative_unate -20e-12] {-10e-12 -10e-12}
} -result {ok ok ok ok}

# At 40% on both input edges, a falling input crosses a tenth of its
# ramp (16.7 ps) later than the 50% point and a rising one as much
# earlier, so the delay tells which input edge was taken.
test score-thevenin-input-edge {an output edge is timed from the input edge that causes it} -body {
  set thresholds {input_threshold_pct_rise 40 input_threshold_pct_fall 40}
  set ramp [expr {100e-12 / 0.6}]
  list [rcwtest::thevenin_check [rcwtest::thevenin_run thevenin_edge_inverting negative_unate 30e-12 $thresholds] \
          [list [expr {40e-12 - 0.1 * $ramp}] [expr {40e-12 + 0.1 * $ramp}]]] \
       [rcwtest::thevenin_check [rcwtest::thevenin_run thevenin_edge_positive positive_unate 30e-12 $thresholds] \
          [list [expr {40e-12 + 0.1 * $ramp}] [expr {40e-12 - 0.1 * $ramp}]]]
} -result {{ok ok ok ok} {ok ok ok ok}}

test score-thevenin-unsettled {an output short of its rail fails} -body {
  set measured [dict create d_t 1e-11 s_t 1e-11 e_t [expr {1.8 * 0.979}]]
  list [failure { rcwdrv::thevenin_figures [ideal_bench] $measured t rise run } 1.7622] \
       [rcwdrv::thevenin_figures [ideal_bench] [dict replace $measured e_t [expr {1.8 * 0.981}]] t rise run]
} -result {{969 1.7622} {delay 1e-11 slew 1e-11}}

# The ideal inverter drives the wire through no resistance, so the far
# end lags by the wire's own delay, which lies between the step's
# 0.38 R C + 0.69 R CL and the Elmore R C / 2 + R CL.
test score-wire-block {points behind the ladder, the wire set only where it changes} -body {
  set bench [ideal_bench]
  set short [rcwdrv::wire_tree near out 10.0 1e-15 50]
  set long [rcwdrv::wire_tree near out 1000.0 100e-15 50]
  set points {}
  foreach name {a b c} tree [list $short $short $long] {
    lappend points [dict create name $name slew 50e-12 load 1e-15 tree $tree \
                      window [rcwdrv::wire_window $bench 50e-12 200e-12]]
  }
  set text [lindex [rcwdrv::wire_block $bench $points] 0]
  set circuit [rcwdrv::wire_circuit $bench wire_block "" [dict get $bench netlist] \
                 "[rcwdrv::cell_instance $bench Xdut in near]\n[rcwdrv::rc_tree_spice $long w]"]
  set figures [rcwdrv::run_wire_session wire_block $circuit sky130A tests/wire_block $bench \
                 [list s0 $points]]
  list [regexp -all {alter rw1 =} $text] \
       [expr {[dict get $figures a rise delay] < [dict get $figures c rise delay]}] \
       [within [dict get $figures a rise delay] [dict get $figures b rise delay] 1e-15] \
       [lmap edge {rise fall} {
         set delay [dict get $figures c $edge delay]
         expr {$delay > (0.38 * 100e-12 + 0.69 * 1e-12) && $delay < (50e-12 + 1e-12)}
       }]
} -result {2 1 ok {1 1}}

test score-fine-step {the largest step a given share of the run} -body {
  set bench [ideal_bench]
  set point [dict create slew 60e-12 window [rcwdrv::wire_window $bench 60e-12 10e-12]]
  set stop [dict get [rcwdrv::arc_times $bench 60e-12 [dict get $point window]] stop]
  near [dict get [rcwdrv::fine_step $bench $point 5000] window max_step] [expr {$stop / 5000.0}] 1e-12
} -result ok

test score-wire-alters {each ladder element set to the tree's value} -body {
  set lines [split [rcwdrv::tree_alters [rcwdrv::wire_tree near out 100.0 2e-15 2]] "\n"]
  list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {5 {alter rw1 = 50} {alter cw3 = 5e-16}}

test score-edge-figures {output edges by the cell's sense, slews over the derate} -body {
  set bench [ideal_bench]
  dict set bench header slew_derate_from_library 0.5
  set measured [dict create d1_p 1e-11 s1_p 2e-11 e1_p 0.0 d2_p 3e-11 s2_p 4e-11 e2_p 1.8]
  rcwdrv::edge_figures $bench $measured p test
} -result {fall {delay 1e-11 slew 4e-11} rise {delay 3e-11 slew 8e-11}}

test score-estimate {the lightest load's delay plus the stage delay behind Vdd / (2 Isat)} -body {
  set entry [dict create slews_ns {0.01 0.1} loads_pf {0.001 0.1} isat_high_a 1e-3 isat_low_a 2e-3 \
      delay_tables_ns {cell_rise {{0.02 0.2} {0.04 0.4}} cell_fall {{0.03 0.3} {0.01 0.1}}}]
  set expected [expr {0.03e-9 + $rcwdrv::lumped_50 * 900.0 * 1e-13}]
  near [rcwdrv::unseen_estimate $entry 1.8 0.055e-9 0.0 0.0 1e-13] $expected 1e-9
} -result ok

test score-estimate-no-current {a cell without output current fails} -body {
  set entry [dict create slews_ns {0.01 0.1} loads_pf {0.001 0.1} isat_high_a 0.0 isat_low_a 2e-3 \
      delay_tables_ns {cell_rise {{0.02 0.2} {0.04 0.4}} cell_fall {{0.03 0.3} {0.01 0.1}}}]
  failure { rcwdrv::unseen_estimate $entry 1.8 0.05e-9 0.0 0.0 1e-13 } isat
} -result {968 isat}

################################################################
# Linear models, rail resistors and kit tables
################################################################

namespace eval rcwtest {
  variable summary [dict create slews_ps {10.0 100.0 1000.0} b_rise_ps {20.0 30.0 70.0} \
      b_fall_ps {25.0 45.0 85.0} ro_rise_mid_ohm 3000.0 ro_fall_mid_ohm 2000.0 guess_rise_ohm 2500.0 \
      guess_fall_ohm 1500.0 co_ff 4.0 cp_rise_ff 1.5 cp_fall_ff 2.5 cp_ff 2.0]
}

test score-thevenin-model {fitted Ro and guess of each edge in SI units, b off the grid} -body {
  lmap {kind edge slew} {fit rise 55e-12 guess fall 550e-12 fit fall 1000e-12} {
    dict map {key value} [rcwdrv::thevenin_model $rcwtest::summary $kind $edge $slew] {format %.4g $value}
  }
} -result {{resistance 3000 cp 1.5e-15 co 4e-15 b 2.5e-11}\
  {resistance 1500 cp 2.5e-15 co 4e-15 b 6.5e-11}\
  {resistance 2000 cp 2.5e-15 co 4e-15 b 8.5e-11}}

test score-thevenin-model-missing {a summary without a field, or with a zero resistance, fails} -body {
  list [failure { rcwdrv::thevenin_model [dict remove $rcwtest::summary cp_fall_ff] fit fall 50e-12 } cp_fall_ff] \
       [failure { rcwdrv::thevenin_model [dict replace $rcwtest::summary guess_rise_ohm 0.0] guess rise 50e-12 } \
          guess_rise_ohm] \
       [failure { rcwdrv::thevenin_model $rcwtest::summary fit rise 2e-9 } 2000]
} -result {{977 cp_fall_ff} {977 guess_rise_ohm} {967 2000}}

proc rcwtest::edges { rise_delay rise_slew fall_delay fall_slew } {
  return [dict create rise [dict create delay $rise_delay slew $rise_slew] \
                      fall [dict create delay $fall_delay slew $fall_slew]]
}

test score-thevenin-worst {the largest error of each kind, delays alone beside it, in either order} -body {
  set rows [list [dict create point a edge rise delay_reference 100e-12 slew_reference 100e-12] \
                 [dict create point b edge fall delay_reference 100e-12 slew_reference 100e-12]]
  set linear [dict create \
      a [dict create fit [rcwtest::edges 110e-12 100e-12 0 0] guess [rcwtest::edges 100e-12 150e-12 0 0]] \
      b [dict create fit [rcwtest::edges 0 0 80e-12 130e-12] guess [rcwtest::edges 0 0 95e-12 100e-12]]]
  set forward [rcwdrv::thevenin_scores $rows $linear]
  set backward [rcwdrv::thevenin_scores [lreverse $rows] $linear]
  list [dict map {key value} [dict get $forward worst] {format %.4g $value}] \
       [dict map {key value} [dict get $forward worst_delay] {format %.4g $value}] \
       [expr {[dict get $forward worst] eq [dict get $backward worst]}] \
       [format %.4g [dict get [lindex [dict get $forward rows] 1] thevenin_fit delay_error_pct]]
} -result {{fit 30 guess 50} {fit 20 guess 5} 1 -20}

test score-rail-shift {the largest delay change of any point and edge, in either order} -body {
  set low [dict create p0 [rcwtest::edges 100e-12 1 200e-12 1] p1 [rcwtest::edges 1e-9 1 2e-9 1]]
  set high [dict create p0 [rcwtest::edges 100.02e-12 1 199.99e-12 1] p1 [rcwtest::edges 1e-9 1 2.0001e-9 1]]
  list [format %.4g [dict get [rcwdrv::rail_shifts $low $high] worst]] \
       [format %.4g [dict get [rcwdrv::rail_shifts $high $low] worst]] \
       [lmap row [dict get [rcwdrv::rail_shifts $low $high] rows] {format %.3g [dict get $row shift_pct]}]
} -result {0.02 0.02 {0.02 0.005 0 0.005}}

# corners all differ, so a swapped axis or table shows
test score-kit-errors {each table against its own edge and figure at every kit point} -body {
  set tables [dict create \
      cell_rise       [dict create slews {0.01 0.1} loads {0.001 0.1} values {{0.02 0.2} {0.04 0.4}}] \
      cell_fall       [dict create slews {0.01 0.1} loads {0.001 0.1} values {{0.03 0.3} {0.05 0.5}}] \
      rise_transition [dict create slews {0.01 0.1} loads {0.001 0.1} values {{0.06 0.6} {0.07 0.7}}] \
      fall_transition [dict create slews {0.01 0.1} loads {0.001 0.1} values {{0.08 0.8} {0.09 0.9}}]]
  set points [list [dict create name k1 kit_slew 0.01 kit_load 0.1] [dict create name k2 kit_slew 0.1 kit_load 0.001]]
  set figures [dict create k1 [rcwtest::edges 0.22e-9 0.78e-9 0.36e-9 1.12e-9] \
                           k2 [rcwtest::edges 0.036e-9 0.049e-9 0.04e-9 0.054e-9]]
  lmap row [rcwdrv::kit_table_errors cell $tables $points $figures] {
    list [dict get $row table] [format %.2f [dict get $row error_pct]]
  }
} -result {{cell_rise 10.00} {cell_fall 20.00} {rise_transition 30.00} {fall_transition 40.00}\
  {cell_rise -10.00} {cell_fall -20.00} {rise_transition -30.00} {fall_transition -40.00}}

test score-kit-errors-outside {a point outside the kit's index fails} -body {
  set table [dict create slews {0.01 0.1} loads {0.001 0.1} values {{1 2} {3 4}}]
  set tables [dict create cell_rise $table cell_fall $table rise_transition $table fall_transition $table]
  failure { rcwdrv::kit_table_errors cell $tables [list [dict create name k kit_slew 0.2 kit_load 0.01]] \
              [dict create k [rcwtest::edges 1 1 1 1]] } cell_rise
} -result {278 cell_rise}

proc rcwtest::kit_tables { args } {
  set table [dict create slews {0.01 0.1} loads {0.001 0.01 0.1} values {{0.02 0.03 0.2} {0.04 0.05 0.4}}]
  set tables [dict create cell_rise $table cell_fall $table rise_transition $table fall_transition $table]
  foreach {path value} $args {
    dict set tables {*}$path $value
  }
  return $tables
}

test score-kit-points {every kit slew and load, one block a slew row, the slower delay's window} -body {
  set bench [ideal_bench]
  set tables [rcwtest::kit_tables {cell_fall values} {{0.02 0.06 0.2} {0.04 0.05 0.4}}]
  set plan [rcwdrv::kit_points $bench $tables kit]
  set second [lindex [dict get $plan points] 1]
  list [lmap point [dict get $plan points] {dict get $point name}] [dict keys [dict get $plan blocks]] \
       [llength [dict get $plan blocks k1]] [dict get $second kit_slew] [dict get $second kit_load] \
       [near [dict get $second window settle] [expr {$rcwdrv::settle_factor * 0.06e-9}] 1e-9]
} -result {{k0 k1 k2 k3 k4 k5} {k0 k1} 3 0.01 0.01 ok}

test score-kit-points-axes {a table with other slews or loads than cell_rise fails} -body {
  list [failure { rcwdrv::kit_points [ideal_bench] [rcwtest::kit_tables {fall_transition slews} {0.01 0.2}] kit } \
          fall_transition slews] \
       [failure { rcwdrv::kit_points [ideal_bench] [rcwtest::kit_tables {cell_fall loads} {0.001 0.02 0.1}] kit } \
          cell_fall loads]
} -result {{975 fall_transition slews} {975 cell_fall loads}}

test score-kit-points-delay {a point whose delays are not positive fails} -body {
  failure { rcwdrv::kit_points [ideal_bench] \
              [rcwtest::kit_tables {cell_rise values} {{0.02 0.0 0.2} {0.04 0.05 0.4}} \
                                   {cell_fall values} {{0.02 -0.01 0.2} {0.04 0.05 0.4}}] kit } 0.01
} -result {975 0.01}

test score-chain-function {an inverter into a buffer inverts, a buffer into an inverter too} -body {
  set inverter [dict create input A function "(!A)"]
  set buffer [dict create input A function "A"]
  set chain [rcwdrv::chain_function $inverter $buffer]
  set reverse [rcwdrv::chain_function $buffer $inverter]
  list $chain [rcwdrv::logic_value $chain A 1] [rcwdrv::logic_value $chain A 0] \
       $reverse [rcwdrv::logic_value $reverse A 1]
} -result {((!A)) 0 1 (!(A)) 0}

test score-chain-names {only the buffer's input name is replaced} -body {
  rcwdrv::chain_function [dict create input A function "(!A)"] [dict create input IN function "(IN&IN_N)"]
} -result {(((!A))&IN_N)}

################################################################
# Sign-off inputs and sessions
################################################################

proc rcwtest::environment { args } {
  return [dict merge [dict create SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25 \
      SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_DIR d] $args]
}

test score-environment-missing {each sign-off variable must be set} -body {
  list [failure { rcwdrv::signoff_environment [dict remove [rcwtest::environment] SIGNOFF_NETLIST] } \
          SIGNOFF_NETLIST] \
       [failure { rcwdrv::signoff_environment [rcwtest::environment SIGNOFF_TEMP ""] } SIGNOFF_TEMP]
} -result {{970 SIGNOFF_NETLIST} {970 SIGNOFF_TEMP}}

test score-corner-match {the project's corner at the same supply and temperature} -setup {
  need_kit sky130A
  rcwdrv::define_corner tt_025C_1v80 -kit sky130A -process tt -voltage 1.8 -temperature 25
} -body {
  set values [rcwdrv::signoff_environment [rcwtest::environment SIGNOFF_VDD 1.8000000005]]
  dict get [rcwdrv::signoff_corner sky130A $values] name
} -result tt_025C_1v80

test score-corner-mismatch {a supply or temperature just past the corner's fails} -setup {
  need_kit sky130A
  rcwdrv::define_corner tt_025C_1v80 -kit sky130A -process tt -voltage 1.8 -temperature 25
} -body {
  list [failure { rcwdrv::signoff_corner sky130A [rcwdrv::signoff_environment \
                                                    [rcwtest::environment SIGNOFF_VDD 1.800000002]] } VDD] \
       [failure { rcwdrv::signoff_corner sky130A [rcwdrv::signoff_environment \
                                                    [rcwtest::environment SIGNOFF_TEMP 24.99999997]] } TEMP] \
       [failure { rcwdrv::signoff_corner sky130A [rcwdrv::signoff_environment \
                                                    [rcwtest::environment SIGNOFF_TEMP warm]] } warm]
} -result {{971 VDD} {971 TEMP} {971 warm}}

test score-corner-unknown {a corner that the project does not define fails} -body {
  need_kit sky130A
  failure { rcwdrv::signoff_corner sky130A [rcwdrv::signoff_environment \
                                              [rcwtest::environment SIGNOFF_CORNER nocorner]] } nocorner
} -result {207 nocorner}

test score-model-ports {a model must have the kit's ports in the kit's order} -body {
  set bench [ideal_bench]
  set path [put_text [file join $rcwtest::scratch ports.sp] \
                ".subckt ideal_inverter_csm A Y rrail=1e9\n.ends\n.subckt swapped_csm Y A\n.ends\n"]
  list [rcwdrv::check_model_ports $bench $path ideal_inverter_csm model] \
       [failure { rcwdrv::check_model_ports $bench $path swapped_csm model } swapped_csm "not the kit's"] \
       [failure { rcwdrv::check_model_ports $bench $path missing_csm model } missing_csm]
} -result {{} {974 swapped_csm {not the kit's}} {221 missing_csm}}

test score-split-even {blocks in order over the sessions, as even as whole blocks allow} -body {
  set blocks [dict create s0 a s1 b s2 c s3 d s4 e]
  list [rcwdrv::split_blocks $blocks 2] [rcwdrv::split_blocks $blocks 1] [llength [rcwdrv::split_blocks $blocks 9]]
} -result {{{s0 a s1 b} {s2 c s3 d s4 e}} {{s0 a s1 b s2 c s3 d s4 e}} 5}

test score-split-count {a count under one fails} -body {
  failure { rcwdrv::split_blocks {s0 a} 0 } count
} -result {108 count}

test score-slew-blocks {three slew groups a block, in order} -body {
  rcwdrv::slew_blocks [lmap group {0 3 2 1 4 0} {dict create group $group}]
} -result {s0 {{group 0} {group 2} {group 1} {group 0}} s1 {{group 3} {group 4}}}

cleanupTests

# repeater cases through the same readers
test score-pending-repeaters {repeater case rows are read apart from driver rows} -body {
  set path [put_text [file join $rcwtest::scratch repeater_pending] "rcwdrv:repeaters:bench   not built\n\
rcwdrv:drivers:sg13g2_buf_8/typ_1p20V_25C   worst 1.10 of the bound (x)\n\
rcwdrv:repeaters:sg13g2_buf_8_10mm/typ_1p20V_25C   worst 1.30 of the bound (expression 1.30)\n"]
  set rows [rcwdrv::read_pending_rows $path {sg13g2_buf_8_10mm} $rcwtest::pending_corners repeaters]
  lmap row $rows {list [dict get $row cell] [dict get $row corner] [dict get $row share] [dict get $row line]}
} -result {{sg13g2_buf_8_10mm typ_1p20V_25C 1.30 3}}

test score-pending-repeater-words {a repeater row names its case, not a cell} -body {
  set path [put_text [file join $rcwtest::scratch repeater_bare] \
              "rcwdrv:repeaters:sg13g2_buf_8_10mm   worst 1.30 of the bound (x)\n"]
  failure { rcwdrv::read_pending_rows $path {sg13g2_buf_8_10mm} {} repeaters } "repeater row" CASE/CORNER
} -result {934 {repeater row} CASE/CORNER}

test score-verdict-repeaters {a repeater case past the bound is given a repeaters row} -body {
  set verdict [rcwdrv::pending_verdict [dict create a 1.2 b 0.3] [rcwtest::places a b] \
                 [list [rcwtest::row b c1 1.5]] c1 repeaters]
  list [dict get $verdict missing] [dict get $verdict problems]
} -result {{{rcwdrv:repeaters:a/c1   worst 1.20 of the bound (at a)}} {{the pending row of b/c1 stands, but the case is within the bound (worst 0.30).}}}
