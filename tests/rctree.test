################################################################
# rctree.test  RC trees, Elmore, stage delay and ladder checks
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Wire resistance and capacitance
################################################################

# ECE 124a/256c VLSI RC(L) Interconnect Models, slide "How to use fringe
# capacitance tables": 0.2 um by 1 cm of M1 at 39 aF/um2 and 38 aF/um.
test rctree-wire-capacitance-lecture {the worked example gives 78 fF, 760 fF and 838 fF per cm} -body {
  list [within [rcwdrv::wire_capacitance 39e-18 0.0 0.2 1e4] 78e-15 1e-20] \
       [within [rcwdrv::wire_capacitance 0.0 38e-18 0.2 1e4] 760e-15 1e-20] \
       [within [rcwdrv::wire_capacitance 39e-18 38e-18 0.2 1e4] 838e-15 1e-20]
} -result {ok ok ok}

test rctree-wire-capacitance-met1 {sky130 met1 at 0.14 um by 1000 um gives 84.74 fF} -body {
  near [rcwdrv::wire_capacitance 25.7784e-18 40.567e-18 0.14 1000.0] 84.7429e-15 1e-5
} -result ok

test rctree-wire-resistance-met1 {0.125 ohm per square at 0.14 um by 1000 um gives 892.9 ohm} -body {
  near [rcwdrv::wire_resistance 0.125 0.14 1000.0] [expr {0.125 * 1000.0 / 0.14}] 1e-12
} -result ok

test rctree-wire-resistance-short {a shorter wire has less resistance} -body {
  near [rcwdrv::wire_resistance 0.125 0.14 100.0] [expr {0.125 * 100.0 / 0.14}] 1e-12
} -result ok

test rctree-wire-width-zero {a zero width fails naming it} -body {
  list [failure { rcwdrv::wire_capacitance 39e-18 38e-18 0.0 1e4 } width] \
       [failure { rcwdrv::wire_resistance 0.125 -0.14 1000.0 } width]
} -result {{107 width} {107 width}}

test rctree-wire-edge-negative {a negative fringe capacitance fails naming it} -body {
  failure { rcwdrv::wire_capacitance 39e-18 -38e-18 0.2 1e4 } edge_cap
} -result {801 edge_cap}

################################################################
# Elmore delay of ladders
################################################################

# R = 1 kohm and C = 100 fF, so R*C/2 is 50 ps.
test rctree-elmore-pi-single {one pi section gives R*C/2 at the far end} -body {
  set tree [rcwdrv::rc_tree near]
  rcwdrv::rc_tree_add_segment tree near far 1e3 100e-15 1
  set delays [rcwdrv::elmore $tree]
  list [rcwdrv::rc_tree_nodes $tree] [within [dict get $delays near] 0.0 1e-18] \
       [within [dict get $delays far] 50e-12 1e-18]
} -result {{near far} ok ok}

# Node far.2 lies two sections out of five. The first resistor carries
# C*(1 - 1/10) below it and the second C*(1 - 3/10), so the delay there is
# (R/5) * C * 1.6 = 32 ps.
test rctree-elmore-pi-five {five pi sections give R*C/2 at the far end and 32 ps at far.2} -body {
  set tree [rcwdrv::rc_tree near]
  rcwdrv::rc_tree_add_segment tree near far 1e3 100e-15 5
  set delays [rcwdrv::elmore $tree]
  list [rcwdrv::rc_tree_nodes $tree] [within [dict get $delays far.2] 32e-12 1e-18] \
       [within [dict get $delays far] 50e-12 1e-18]
} -result {{near far.1 far.2 far.3 far.4 far} ok ok}

# Rs*(C + CL) = 500 * 120 fF = 60 ps, and R*(C/2 + CL) = 1k * 70 fF = 70 ps.
test rctree-elmore-pi-source-load {source resistance and load add Rs*(C+CL) and R*CL} -body {
  set tree [rcwdrv::rc_tree in]
  rcwdrv::rc_tree_add_resistor tree in near 500.0
  rcwdrv::rc_tree_add_segment tree near far 1e3 100e-15 5
  rcwdrv::rc_tree_add_capacitance tree far 20e-15
  set delays [rcwdrv::elmore $tree]
  list [within [dict get $delays near] 60e-12 1e-18] [within [dict get $delays far] 130e-12 1e-18]
} -result {ok ok}

test rctree-elmore-long-ladder {a ladder of 5000 sections keeps R*C/2 at the far end} -body {
  set tree [rcwdrv::rc_tree near]
  rcwdrv::rc_tree_add_segment tree near far 1e3 100e-15 5000
  list [llength [rcwdrv::rc_tree_nodes $tree]] [near [dict get [rcwdrv::elmore $tree] far] 50e-12 1e-9]
} -result {5001 ok}

################################################################
# Elmore delay of a branched tree
################################################################

# root -100- a, a -200- b, a -300- c, with 1 fF at a, 4 fF at b, 2 fF at
# c and 5 fF at the root, which adds no delay.
#   a: 100 * 7 fF                          = 0.7 ps
#   b: 100 * 7 fF + 200 * 4 fF             = 1.5 ps
#   c: 100 * 7 fF + 300 * 2 fF             = 1.3 ps
proc branched_tree {} {
  set tree [rcwdrv::rc_tree root]
  rcwdrv::rc_tree_add_resistor tree root a 100.0
  rcwdrv::rc_tree_add_resistor tree a b 200.0
  rcwdrv::rc_tree_add_resistor tree a c 300.0
  rcwdrv::rc_tree_add_capacitance tree root 5e-15
  rcwdrv::rc_tree_add_capacitance tree a 1e-15
  rcwdrv::rc_tree_add_capacitance tree b 4e-15
  rcwdrv::rc_tree_add_capacitance tree c 1e-15
  rcwdrv::rc_tree_add_capacitance tree c 1e-15
  return $tree
}

test rctree-elmore-branched {every node of a branched tree matches the hand figures} -body {
  set delays [rcwdrv::elmore [branched_tree]]
  lmap {node expected} {root 0.0 a 0.7e-12 b 1.5e-12 c 1.3e-12} {
    list $node [within [dict get $delays $node] $expected 1e-20]
  }
} -result {{root ok} {a ok} {b ok} {c ok}}

# Tooth i hangs 2 ohm below spine node i, and every spine resistor is
# 1 ohm, so the last tooth sees 1 ohm times k fF for k = 1 to 2000 plus
# 2 ohm times its own 1 fF.
test rctree-elmore-comb {a comb of 2000 teeth gives the summed figure at its last tooth} -body {
  set tree [rcwdrv::rc_tree root]
  set spine root
  for {set index 1} {$index <= 2000} {incr index} {
    rcwdrv::rc_tree_add_resistor tree $spine s$index 1.0
    rcwdrv::rc_tree_add_resistor tree s$index t$index 2.0
    rcwdrv::rc_tree_add_capacitance tree t$index 1e-15
    set spine s$index
  }
  near [dict get [rcwdrv::elmore $tree] t2000] [expr {(2000 * 2001 / 2 + 2) * 1e-15}] 1e-9
} -result ok

################################################################
# Worst sink
################################################################

test rctree-worst-sink-second {the larger delay is found in second place} -body {
  rcwdrv::worst_sink {a 1e-12 b 3e-12 c 2e-12} {a b}
} -result {b 3e-12}

test rctree-worst-sink-first {the larger delay is found in first place} -body {
  rcwdrv::worst_sink {a 1e-12 b 3e-12 c 2e-12} {b c}
} -result {b 3e-12}

test rctree-worst-sink-branched {the worst sink of the branched tree is b} -body {
  lindex [rcwdrv::worst_sink [rcwdrv::elmore [branched_tree]] {c b}] 0
} -result b

test rctree-worst-sink-unknown {a sink outside the tree fails naming it} -body {
  failure { rcwdrv::worst_sink {a 1e-12 b 3e-12} {a d} } "sink d"
} -result {803 {sink d}}

test rctree-worst-sink-none {an empty sink list fails} -body {
  failure { rcwdrv::worst_sink {a 1e-12} {} } "no sink"
} -result {806 {no sink}}

################################################################
# Tree input
################################################################

test rctree-resistor-zero {a zero resistor fails naming the resistance} -body {
  set tree [rcwdrv::rc_tree root]
  failure { rcwdrv::rc_tree_add_resistor tree root a 0.0 } resistance
} -result {107 resistance}

test rctree-resistor-negative {a negative resistor fails naming the resistance} -body {
  set tree [rcwdrv::rc_tree root]
  failure { rcwdrv::rc_tree_add_resistor tree root a -10.0 } resistance
} -result {107 resistance}

test rctree-resistor-unknown-from {a resistor from an unknown node fails naming it} -body {
  set tree [branched_tree]
  failure { rcwdrv::rc_tree_add_resistor tree x d 10.0 } "node x"
} -result {803 {node x}}

test rctree-resistor-duplicate {a second resistor to the same node fails} -body {
  set tree [branched_tree]
  failure { rcwdrv::rc_tree_add_resistor tree c b 10.0 } "node b" "already"
} -result {805 {node b} already}

test rctree-resistor-loop {a resistor back to an ancestor fails as a loop} -body {
  set tree [branched_tree]
  list [failure { rcwdrv::rc_tree_add_resistor tree b root 10.0 } loop] \
       [failure { rcwdrv::rc_tree_add_resistor tree b b 10.0 } loop]
} -result {{804 loop} {804 loop}}

test rctree-node-name {a ground or spaced node name fails} -body {
  set tree [rcwdrv::rc_tree root]
  list [failure { rcwdrv::rc_tree_add_resistor tree root 0 10.0 } "'0'"] \
       [failure { rcwdrv::rc_tree_add_resistor tree root "a b" 10.0 } "'a b'"] \
       [failure { rcwdrv::rc_tree "" } "''"]
} -result {{802 '0'} {802 {'a b'}} {802 ''}}

test rctree-capacitance-negative {a negative capacitance fails naming it} -body {
  set tree [branched_tree]
  failure { rcwdrv::rc_tree_add_capacitance tree a -1e-15 } capacitance
} -result {801 capacitance}

test rctree-capacitance-unknown {a capacitance on an unknown node fails naming it} -body {
  set tree [branched_tree]
  failure { rcwdrv::rc_tree_add_capacitance tree d 1e-15 } "node d"
} -result {803 {node d}}

test rctree-segment-bad-values {zero or negative segment values fail naming each} -body {
  set tree [rcwdrv::rc_tree near]
  list [failure { rcwdrv::rc_tree_add_segment tree near far 0.0 100e-15 5 } resistance] \
       [failure { rcwdrv::rc_tree_add_segment tree near far 1e3 -1e-15 5 } capacitance] \
       [failure { rcwdrv::rc_tree_add_segment tree near far 1e3 0.0 5 } capacitance] \
       [failure { rcwdrv::rc_tree_add_segment tree near far 1e3 100e-15 0 } sections] \
       [failure { rcwdrv::rc_tree_add_segment tree near far 1e3 100e-15 -2 } sections] \
       [rcwdrv::rc_tree_nodes $tree]
} -result {{107 resistance} {107 capacitance} {107 capacitance} {108 sections} {108 sections} near}

test rctree-segment-name-clash {a segment whose inner node exists fails and leaves the tree as it was} -body {
  set tree [rcwdrv::rc_tree near]
  rcwdrv::rc_tree_add_resistor tree near far.3 10.0
  set before $tree
  list [failure { rcwdrv::rc_tree_add_segment tree near far 1e3 100e-15 5 } "node far.3"] \
       [expr {$tree eq $before}]
} -result {{805 {node far.3}} 1}

################################################################
# SPICE lines
################################################################

test rctree-spice-lines {a source resistor and two pi sections give these elements} -body {
  set tree [rcwdrv::rc_tree in]
  rcwdrv::rc_tree_add_resistor tree in near 250.0
  rcwdrv::rc_tree_add_segment tree near far 1e3 100e-15 2
  rcwdrv::rc_tree_add_capacitance tree far 10e-15
  rcwdrv::rc_tree_spice $tree w
} -result [join {
  "Rw1 in near 250"
  "Rw2 near far.1 500"
  "Rw3 far.1 far 500"
  "Cw1 near 0 2.5e-14"
  "Cw2 far.1 0 5e-14"
  "Cw3 far 0 3.5e-14"
} "\n"]

test rctree-spice-prefix {a prefix with a space fails} -body {
  failure { rcwdrv::rc_tree_spice [branched_tree] "w 1" } "'w 1'"
} -result {807 {'w 1'}}

################################################################
# Stage delay
################################################################

test rctree-lumped-factor {the lumped factor is ln 2} -body {
  within $rcwdrv::lumped_50 0.6931471805599453 1e-15
} -result ok

# Ro 1 kohm, Cp 2 fF, R 500 ohm, C 100 fF, CL 10 fF
set stage_expected [expr {log(2.0) * 1e3 * 112e-15 + 500.0 * (0.38 * 100e-15 + log(2.0) * 10e-15)}]

test rctree-stage-delay {every term of the stage delay counts} -body {
  near [rcwdrv::stage_delay 1e3 2e-15 500.0 100e-15 10e-15] $stage_expected 1e-12
} -result ok

test rctree-stage-delay-wire {a bare wire behind no driver resistance gives 0.38 R*C} -body {
  near [rcwdrv::stage_delay 1e-9 0.0 1e3 100e-15 0.0] 38e-12 1e-6
} -result ok

test rctree-report-stage-delay {report_stage_delay prints and returns the delay} -body {
  near [report_stage_delay -ro 1e3 -cp 2e-15 -r 500 -c 100e-15 -load 10e-15] $stage_expected 1e-12
} -output "stage delay 100.1 ps\n" -result ok

test rctree-report-stage-delay-zeros {zero Cp, R, C and load are allowed} -body {
  list [report_stage_delay -ro 1e3 -cp 0 -r 0 -c 0 -load 0] \
       [near [report_stage_delay -ro 1e3 -load 10e-15] [expr {log(2.0) * 10e-12}] 1e-12]
} -output "stage delay 0 ps\nstage delay 6.931 ps\n" -result {0.0 ok}

test rctree-report-stage-delay-negative {a negative value fails naming its option} -body {
  lmap key {-cp -r -c -load} {
    failure { report_stage_delay -ro 1e3 $key -1e-15 } $key
  }
} -result {{801 -cp} {801 -r} {801 -c} {801 -load}}

test rctree-report-stage-delay-ro {a zero or missing -ro fails} -body {
  list [failure { report_stage_delay -ro 0 -c 1e-15 } -ro] [failure { report_stage_delay -c 1e-15 } -ro]
} -result {{107 -ro} {105 -ro}}

################################################################
# Gate limits
################################################################

test rctree-ladder-limit {the ladder gate passes 1% and fails just past it, either sign} -body {
  lmap error {0.99 1.0 1.01 -0.99 -1.0 -1.01} { rcwdrv::ladder_verdict $error }
} -result {1 1 0 1 1 0}

test rctree-lumped-limit {the 0.69 gate passes 1% and fails just past it, either sign} -body {
  lmap error {0.99 1.0 1.01 -0.99 -1.0 -1.01} { rcwdrv::lumped_verdict $error }
} -result {1 1 0 1 1 0}

test rctree-error-sign {a delay above its reference has a positive error} -body {
  list [rcwdrv::error_pct 101.0 100.0] [rcwdrv::error_pct 98.0 100.0]
} -result {1.0 -2.0}

################################################################
# ngspice checks
################################################################

# 50% point of a step at the open far end of a distributed RC line, in
# units of R*C, from the series solution
#   v = 1 - (4/pi) * sum (-1)^n / (2n+1) * exp(-(2n+1)^2 pi^2 t / 4)
proc line_step_50 {} {
  set pi [expr {acos(-1.0)}]
  set low 0.1
  set high 1.0
  for {set round 0} {$round < 60} {incr round} {
    set time [expr {($low + $high) / 2.0}]
    set sum 0.0
    for {set n 0} {$n < 50} {incr n} {
      set odd [expr {2 * $n + 1}]
      set sum [expr {$sum + (($n % 2) ? -1.0 : 1.0) / $odd * exp(-$odd * $odd * $pi * $pi * $time / 4.0)}]
    }
    if { 1.0 - 4.0 / $pi * $sum < 0.5 } {
      set low $time
    } else {
      set high $time
    }
  }
  return $time
}

# A bare line of 1 kohm and 100 fF driven by an ideal step, so one pi
# section is a lumped R with C/2 and gives ln 2 times 50 ps. Pi ladders
# of this line are fast, so ten sections lie a little below the reference.
test rctree-ladder-convergence {ten sections lie within 1% of two hundred} -setup {
  need_kit sky130A
} -body {
  set check [rcwdrv::ladder_convergence -kit sky130A -resistance 1e3 -capacitance 100e-15]
  foreach row [dict get $check rows] {
    puts [format "ladder N = %3d  %8.4f ps  %+7.3f %%" [dict get $row sections] \
            [expr {[dict get $row delay_s] * 1e12}] [dict get $row error_pct]]
  }
  set line [expr {[line_step_50] * 100e-12}]
  set first [lindex [dict get $check rows] 0]
  list [lmap row [dict get $check rows] {dict get $row sections}] \
       [dict get $check reference_sections] [dict get $check gate_sections] [dict get $check pass] \
       [expr {[dict get $check gate_error_pct] < 0.0 && [dict get $check gate_error_pct] > -0.1}] \
       [near [dict get $first delay_s] [expr {log(2.0) * 50e-12}] 1e-3] \
       [within [dict get $first error_pct] [expr {100.0 * (log(2.0) * 50e-12 / $line - 1.0)}] 0.1] \
       [near [dict get $check reference_delay_s] $line 1e-3]
} -result {{1 2 5 10} 200 10 1 1 ok ok ok}

# sky130 met1 of 1000 um behind 1 kohm into 10 fF
test rctree-ladder-convergence-met1 {the met1 line behind a driver converges within 1% at ten sections} -setup {
  need_kit sky130A
} -body {
  set check [rcwdrv::ladder_convergence -kit sky130A -resistance [expr {0.125 * 1000.0 / 0.14}] \
                 -capacitance 84.7429e-15 -source_resistance 1e3 -load 10e-15 -sections {2 5}]
  set closed_form [rcwdrv::stage_delay 1e3 0.0 [expr {0.125 * 1000.0 / 0.14}] 84.7429e-15 10e-15]
  list [lmap row [dict get $check rows] {dict get $row sections}] [dict get $check pass] \
       [near [dict get $check reference_delay_s] $closed_form 0.03]
} -result {{2 5 10} 1 ok}

test rctree-lumped-step {a step into a lumped RC lies within 1% of ln 2 R*C} -setup {
  need_kit sky130A
} -body {
  set check [rcwdrv::lumped_step_check -kit sky130A -resistance 1e3 -capacitance 100e-15]
  list [dict get $check pass] [near [dict get $check simulated] [expr {log(2.0) * 100e-12}] 1e-3] \
       [near [dict get $check predicted] [expr {log(2.0) * 100e-12}] 1e-12]
} -result {1 ok ok}

test rctree-checks-bad-input {zero or negative check values fail naming the option} -setup {
  need_kit sky130A
} -body {
  list [failure { rcwdrv::ladder_convergence -kit sky130A -resistance 0 -capacitance 1e-13 } -resistance] \
       [failure { rcwdrv::ladder_convergence -kit sky130A -resistance 1e3 -capacitance -1e-13 } -capacitance] \
       [failure { rcwdrv::ladder_convergence -kit sky130A -resistance 1e3 -capacitance 1e-13 -sections {1 0} } -sections] \
       [failure { rcwdrv::ladder_convergence -kit sky130A -resistance 1e3 -capacitance 1e-13 -load -1e-15 } -load] \
       [failure { rcwdrv::ladder_convergence -kit sky130A -resistance 1e3 -capacitance 1e-13 -reference 10 } -reference] \
       [failure { rcwdrv::lumped_step_check -kit sky130A -resistance 1e3 -capacitance 0 } -capacitance]
} -result {{107 -resistance} {107 -capacitance} {108 -sections} {801 -load} {809 -reference} {107 -capacitance}}

# A template whose measure asks for a level that the line never reaches
proc broken_template_dir {} {
  set folder [file join $rcwtest::scratch broken_templates]
  set text [file_text [file join $rcwdrv::spice::template_dir rc_line.sp]]
  put_text [file join $folder rc_line.sp] [string map {"targ v({far}) val=0.5" "targ v({far}) val=2.0"} $text]
  return $folder
}

test rctree-checks-measure-failed {a failed measure fails each check with a numbered error} -setup {
  need_kit sky130A
  set saved_templates $rcwdrv::spice::template_dir
  set rcwdrv::spice::template_dir [broken_template_dir]
} -body {
  list [failure { rcwdrv::ladder_convergence -kit sky130A -resistance 1e3 -capacitance 100e-15 } \
          "measure delay failed"] \
       [failure { rcwdrv::lumped_step_check -kit sky130A -resistance 1e3 -capacitance 100e-15 } \
          "measure delay failed"]
} -cleanup {
  set rcwdrv::spice::template_dir $saved_templates
} -result {{331 {measure delay failed}} {331 {measure delay failed}}}

cleanupTests
