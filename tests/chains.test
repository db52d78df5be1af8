################################################################
# chains.test  repeater chain circuits, decks and runs
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

# unit inverter and wire layer of each kit, at the first corner that
# flows/corners.tcl defines
set chain_units {
  sky130A    {corner tt_025C_1v80  voltage 1.8 cell sky130_fd_sc_hd__inv_2 buffer sky130_fd_sc_hd__buf_2 layer met3}
  ihp-sg13g2 {corner typ_1p20V_25C voltage 1.2 cell sg13g2_inv_1 buffer sg13g2_buf_1 layer Metal4}
}

# Benches are kept, because reading the kit files for each takes a
# third of a second.
proc unit_bench { kit_name {role cell} } {
  global unit_benches
  if { [info exists unit_benches($kit_name,$role)] } {
    return $unit_benches($kit_name,$role)
  }
  set unit [dict get $::chain_units $kit_name]
  need_layers $kit_name
  set corner [dict get $unit corner]
  rcwdrv::define_corner $corner -process tt -voltage [dict get $unit voltage] -temperature 25 -kit $kit_name
  set unit_benches($kit_name,$role) [rcwdrv::cell_bench [rcwdrv::get_kit test $kit_name] \
      [rcwdrv::get_corner test $kit_name $corner] [dict get $unit $role]]
  return $unit_benches($kit_name,$role)
}

# R and C of a length of the unit layer at its least width
proc unit_wire { kit_name length } {
  set layer [dict get $::chain_units $kit_name layer]
  set width [dict get [rcwdrv::routing_layer test $kit_name $layer] width]
  return [rcwdrv::wire_values test $kit_name $layer $width $length]
}

proc small_chain { args } {
  return [dict merge [dict create name c3 n 2 k 3 rw 400.0 cw 40e-15 ramp 50e-12 ramp_edge rise \
                        estimate 100e-12] $args]
}

proc chain_text { bench args } {
  return [rcwdrv::chain_lines $bench [small_chain {*}$args]]
}

# ok, or the value and the span it missed
proc between { value low high } {
  if { $value > $low && $value < $high } {
    return ok
  }
  return "$value, not between $low and $high"
}

################################################################
# Stage copies
################################################################

# DC currents of one cell and of count copies, each output held at the
# rail opposite to the one its input drives it to
proc copies_currents { bench name copies } {
  set vdd [dict get $bench vdd]
  set high [rcwdrv::logic_value [dict get $bench function] [dict get $bench input] 1]
  set text [rcwdrv::spice::fill [rcwdrv::spice::template chain_copies.sp] [dict create \
      title "$name: copies of [dict get $bench cell]" header [dict get $bench model_header] \
      netlist [dict get $bench netlist] vdd $vdd \
      unit [rcwdrv::instance_line $bench Xunit in unit] copies $copies \
      hold_high [expr {$high ? 0 : $vdd}] hold_low [expr {$high ? $vdd : 0}]] "chain_copies.sp"]
  set deck [dict create name $name text $text measures {unit_high copies_high unit_low copies_low}]
  return [dict get [rcwdrv::run_decks [list $deck] -kit [dict get $bench kit] -stage tests/chains] $name]
}

foreach kit_name {sky130A ihp-sg13g2} {
  test chains-copies-$kit_name "h = 10.6 is built as 11 copies that carry 11 times the unit current, $kit_name" -body {
    set bench [unit_bench $kit_name]
    set count [expr {round(10.6)}]
    set measured [copies_currents $bench copies_$kit_name \
                    [rcwdrv::stage_copies $bench copies $count in copies]]
    set out [list $count]
    foreach state {high low} {
      set unit [dict get $measured unit_$state]
      lappend out [expr {$unit > 10e-6}] [near [expr {[dict get $measured copies_$state] / $unit}] 11.0 0.01]
    }
    set out
  } -result {11 1 ok 1 ok}
}

test chains-copies-lines {copies are separate instances in parallel, without m=} -body {
  set bench [unit_bench sky130A]
  set lines [split [rcwdrv::stage_copies $bench s2 3 c_in2 c_out2] "\n"]
  list $lines [regexp -nocase {\mm\s*=} [join $lines]]
} -result {{{Xs2_1 c_in2 0 0 vdd vdd c_out2 sky130_fd_sc_hd__inv_2}\
  {Xs2_2 c_in2 0 0 vdd vdd c_out2 sky130_fd_sc_hd__inv_2}\
  {Xs2_3 c_in2 0 0 vdd vdd c_out2 sky130_fd_sc_hd__inv_2}} 0}

test chains-copies-one {one copy is one instance} -body {
  set bench [unit_bench ihp-sg13g2]
  rcwdrv::stage_copies $bench s0 1 a b
} -result {Xs0_1 b a vdd 0 sg13g2_inv_1}

test chains-copies-bad {zero, negative or broken counts and prefixes fail} -body {
  set bench [unit_bench sky130A]
  list [failure { rcwdrv::stage_copies $bench s 0 a b } 0] \
       [failure { rcwdrv::stage_copies $bench s -2 a b } -2] \
       [failure { rcwdrv::stage_copies $bench s 10.6 a b } 10.6] \
       [failure { rcwdrv::stage_copies $bench s eleven a b } eleven] \
       [failure { rcwdrv::stage_copies $bench "s 1" 2 a b } {s 1}]
} -result {{1033 0} {1033 -2} {1033 10.6} {1033 eleven} {1039 {s 1}}}

################################################################
# Slew measure on an RC line
################################################################

# Far-end voltage of an open distributed RC line after a unit step, from
# the series solution of the diffusion equation, at t in units of RC.
proc line_step_voltage { t } {
  set sum 0.0
  for { set term 0 } { $term < 200 } { incr term } {
    set odd [expr {2 * $term + 1}]
    set sum [expr {$sum + (($term % 2) ? -1.0 : 1.0) / $odd * exp(-$odd * $odd * acos(-1) ** 2 * $t / 4.0)}]
  }
  return [expr {1.0 - 4.0 / acos(-1) * $sum}]
}

# time in units of RC at which the far end reaches a level
proc line_step_time { level } {
  set low 1e-6
  set high 10.0
  for { set step 0 } { $step < 100 } { incr step } {
    set middle [expr {($low + $high) / 2.0}]
    if { [line_step_voltage $middle] < $level } {
      set low $middle
    } else {
      set high $middle
    }
  }
  return $low
}

# The series gives 0.565 RC from 20% to 80%, 1.131 Elmore constants
# (RC/2), which the textbook rounds to 1.14. The ladder and the chain
# deck's step rule must come within 0.2% of the series.
test chains-kappa-line {a stepped 100-section line takes 1.14 Elmore constants from 20% to 80%} -body {
  set bench [ideal_bench]
  set tree [rcwdrv::wire_tree in far 1000.0 1e-12 100]
  set elmore [dict get [rcwdrv::elmore $tree] far]
  set names [rcwdrv::chain_measure_names line rise]
  set text [rcwdrv::spice::fill [file_text [case chain_rc_line.sp]] [dict create \
      title "chains test: 100 sections, 1 ps step" vdd 1.8 t_start 0 t_end 1e-12 \
      ladder [rcwdrv::rc_tree_spice $tree w] step 5e-12 stop 5e-9 max_step 1e-10 \
      measures [rcwdrv::chain_edge_measures $bench "line" $names in far rise rise 4.9e-9]] "chain_rc_line.sp"]
  set deck [dict create name chain_line text $text measures [dict values $names]]
  set measured [dict get [rcwdrv::run_decks [list $deck] -kit sky130A -stage tests/chains] chain_line]
  set ratio [expr {[dict get $measured line_end_slew_rise] / $elmore}]
  set series [expr {([line_step_time 0.8] - [line_step_time 0.2]) / 0.5}]
  list [near $elmore 0.5e-9 1e-9] [near $ratio 1.14 0.01] [near $ratio $series 0.002] \
       [near [dict get $measured line_final_rise] 1.8 0.001]
} -result {ok ok ok ok}

################################################################
# Chain circuit
################################################################

test chains-lines-instances {every stage has n copies from its input to its output} -body {
  set bench [unit_bench sky130A]
  set instances [lsearch -all -inline -regexp [split [chain_text $bench] "\n"] {^X}]
  list [llength $instances] [lmap line $instances {list [lindex $line 0] [lindex $line 1] [lindex $line 6]}]
} -result {10 {{Xc3_s0_1 c3_in0 c3_out0} {Xc3_s0_2 c3_in0 c3_out0} {Xc3_s1_1 c3_in1 c3_out1}\
  {Xc3_s1_2 c3_in1 c3_out1} {Xc3_s2_1 c3_in2 c3_out2} {Xc3_s2_2 c3_in2 c3_out2}\
  {Xc3_s3_1 c3_in3 c3_out3} {Xc3_s3_2 c3_in3 c3_out3} {Xc3_s4_1 c3_in4 c3_out4} {Xc3_s4_2 c3_in4 c3_out4}}}

# per stage: resistors, their values, first and last node, total C
test chains-lines-ladders {every stage drives 20 pi sections of rw and cw to the next input} -body {
  set bench [unit_bench sky130A]
  set lines [split [chain_text $bench] "\n"]
  set out {}
  foreach stage {0 1 2 3 4} {
    set resistors [lsearch -all -inline -regexp $lines "^Rc3_w${stage}_\\d+ "]
    set capacitors [lsearch -all -inline -regexp $lines "^Cc3_w${stage}_\\d+ "]
    set total 0.0
    foreach line $capacitors {
      set total [expr {$total + [lindex $line 3]}]
    }
    lappend out [list [llength $resistors] [lsort -unique -real [lmap line $resistors {lindex $line 3}]] \
                   [lindex $resistors 0 1] [lindex $resistors end 2] [format %.6g $total]]
  }
  set out
} -result {{20 20 c3_out0 c3_in1 4e-14} {20 20 c3_out1 c3_in2 4e-14} {20 20 c3_out2 c3_in3 4e-14}\
  {20 20 c3_out3 c3_in4 4e-14} {20 20 c3_out4 c3_tail 4e-14}}

test chains-lines-unique {element names are unique over two chains} -body {
  set bench [unit_bench sky130A]
  set text "[chain_text $bench]\n[chain_text $bench name c4 k 11]"
  set names [lmap line [split $text "\n"] {
    expr {[regexp {^[RCXV]} $line] ? [string tolower [lindex $line 0]] : [continue]}
  }]
  expr {[llength $names] == [llength [lsort -unique $names]] && [llength $names] > 0}
} -result 1

test chains-lines-no-m {a chain has m= nowhere} -body {
  set bench [unit_bench sky130A]
  regexp -nocase {\mm\s*=} [chain_text $bench n 24 k 7]
} -result 0

# The full ramp of a 50 ps 20%-80% slew is 83.3 ps, and the settle window
# is twelve estimates.
test chains-lines-source {the ramp makes its first edge, settles, makes the other and settles} -body {
  set bench [unit_bench sky130A]
  set out {}
  foreach edge {rise fall} {
    set line [lsearch -inline -regexp [split [chain_text $bench ramp_edge $edge] "\n"] {^V}]
    regexp {^(\S+) (\S+) 0 PWL\((.*)\)$} $line -> name node points
    set times [lmap {time value} $points {format %.4g [expr {$time * 1e12}]}]
    set values [lmap {time value} $points {set value}]
    lappend out $name $node $times $values
  }
  set out
} -result {Vc3 c3_in0 {0 10 93.33 1293 1377} {0 0 1.8 1.8 0}\
  Vc3 c3_in0 {0 10 93.33 1293 1377} {1.8 1.8 0 0 1.8}}

################################################################
# Chain deck
################################################################

# delay, input slew and end slew lines of a deck as node and edge pairs,
# and the time of each end value
proc deck_measures { deck } {
  set out {}
  foreach line [split [dict get $deck text] "\n"] {
    if { [regexp {^meas tran (\S+) trig v\((\S+)\) val=\S+ (rise|fall)=1 targ v\((\S+)\) val=\S+ (rise|fall)=1$} \
            $line -> name from edge to end_edge] } {
      lappend out "$name $from $edge $to $end_edge"
    } elseif { [regexp {^meas tran (\S+) find v\((\S+)\) at=(\S+)$} $line -> name node time] } {
      lappend out "$name $node [format %.4g [expr {$time * 1e12}]]"
    }
  }
  return $out
}

proc chain_edges { kit_name role k } {
  set bench [unit_bench $kit_name $role]
  set deck [rcwdrv::chain_deck d $bench title "" "" [list [small_chain k $k]]]
  return [lmap line [deck_measures $deck] {expr {[string match *_delay_* $line] ? $line : [continue]}}]
}

test chains-deck-inverter-odd {an odd inverter chain ends each edge in the other direction} -body {
  chain_edges sky130A cell 3
} -result {{c3_delay_fall c3_in1 fall c3_in4 rise} {c3_delay_rise c3_in1 rise c3_in4 fall}}

test chains-deck-inverter-even {an even inverter chain ends each edge in its own direction} -body {
  chain_edges sky130A cell 2
} -result {{c3_delay_fall c3_in1 fall c3_in3 fall} {c3_delay_rise c3_in1 rise c3_in3 rise}}

test chains-deck-buffer-odd {an odd buffer chain keeps every edge} -body {
  chain_edges ihp-sg13g2 buffer 3
} -result {{c3_delay_rise c3_in1 rise c3_in4 rise} {c3_delay_fall c3_in1 fall c3_in4 fall}}

test chains-deck-buffer-even {an even buffer chain keeps every edge} -body {
  chain_edges sky130A buffer 2
} -result {{c3_delay_rise c3_in1 rise c3_in3 rise} {c3_delay_fall c3_in1 fall c3_in3 fall}}

test chains-deck-measures {slews at both ends and end values at the end of each window} -body {
  set bench [unit_bench sky130A]
  set deck [rcwdrv::chain_deck d $bench title "" "" [list [small_chain]]]
  list [dict get $deck name] [dict get $deck measures] [deck_measures $deck]
} -result {d {c3_delay_fall c3_in_slew_fall c3_end_slew_fall c3_final_fall c3_delay_rise c3_in_slew_rise\
  c3_end_slew_rise c3_final_rise} {{c3_delay_fall c3_in1 fall c3_in4 rise} {c3_in_slew_fall c3_in1 fall c3_in1 fall}\
  {c3_end_slew_fall c3_in4 rise c3_in4 rise} {c3_final_fall c3_in4 1293} {c3_delay_rise c3_in1 rise c3_in4 fall}\
  {c3_in_slew_rise c3_in1 rise c3_in1 rise} {c3_end_slew_rise c3_in4 fall c3_in4 fall} {c3_final_rise c3_in4 2565}}}

test chains-deck-levels {thresholds from the Liberty header, slews from the lower to the upper level} -body {
  set bench [unit_bench sky130A]
  set deck [rcwdrv::chain_deck d $bench title "" "" [list [small_chain]]]
  lmap line [split [dict get $deck text] "\n"] {
    expr {[regexp {^meas tran (c3_\w+_fall) trig \S+ val=(\S+) \S+ targ \S+ val=(\S+)} $line -> name from to]
          ? "$name $from $to" : [continue]}
  }
} -result {{c3_delay_fall 0.9 0.9} {c3_in_slew_fall 1.44 0.36} {c3_end_slew_fall 0.36 1.44}}

# Every threshold differs, so a level taken from the wrong edge or node
# shows.
test chains-deck-levels-distinct {each level is the one of its node and edge} -body {
  set bench [unit_bench sky130A]
  dict set bench vdd 1.0
  foreach {key value} {input_threshold_pct_rise 41 input_threshold_pct_fall 42 output_threshold_pct_rise 43
                       output_threshold_pct_fall 44 slew_lower_threshold_pct_rise 11 slew_lower_threshold_pct_fall 12
                       slew_upper_threshold_pct_rise 91 slew_upper_threshold_pct_fall 92} {
    dict set bench header $key $value
  }
  set deck [rcwdrv::chain_deck d $bench title "" "" [list [small_chain]]]
  lmap line [split [dict get $deck text] "\n"] {
    expr {[regexp {^meas tran (\S+) trig \S+ val=(\S+) \S+ targ \S+ val=(\S+)} $line -> name from to]
          ? "$name $from $to" : [continue]}
  }
} -result {{c3_delay_fall 0.42 0.43} {c3_in_slew_fall 0.92 0.12} {c3_end_slew_fall 0.11 0.91}\
  {c3_delay_rise 0.41 0.44} {c3_in_slew_rise 0.11 0.91} {c3_end_slew_rise 0.92 0.12}}

test chains-deck-saves {only the measured nodes are saved} -body {
  set bench [unit_bench sky130A]
  set deck [rcwdrv::chain_deck d $bench title "" "" [list [small_chain] [small_chain name c4 k 2]]]
  lsearch -all -inline -regexp [split [dict get $deck text] "\n"] {^\.?save}
} -result {{save v(c3_in1) v(c3_in4) v(c4_in1) v(c4_in3)}}

# One run ends after the slower chain's second window, in either order.
test chains-deck-stop {the run lasts the slowest chain's two windows} -body {
  set bench [unit_bench sky130A]
  set fast [small_chain name fast estimate 100e-12]
  set slow [small_chain name slow estimate 300e-12]
  set stop [dict get [rcwdrv::chain_times $bench $slow] stop]
  lmap chains [list [list $fast $slow] [list $slow $fast]] {
    set deck [rcwdrv::chain_deck d $bench title "" "" $chains]
    regexp -line {^tran \S+ (\S+) 0 \S+$} [dict get $deck text] -> value
    near $value $stop 1e-6
  }
} -result {ok ok}

test chains-deck-options {a tight relative tolerance, title first, header and netlist in place} -body {
  set bench [unit_bench sky130A]
  set text [dict get [rcwdrv::chain_deck d $bench "chains of a test" "* header here" "* netlist here" \
                        [list [small_chain]]] text]
  set lines [split $text "\n"]
  list [lindex $lines 0] [lsearch -inline $lines .option*] \
       [expr {[lsearch -exact $lines "* header here"] < [lsearch -exact $lines "* netlist here"]}] \
       [lsearch -inline $lines Vsupply*]
} -result {{* chains of a test} {.option reltol=1e-4} 1 {Vsupply vdd 0 1.8}}

test chains-deck-bad {no chains, a chain twice or a cell that is not unate fails} -body {
  set bench [unit_bench sky130A]
  set odd [dict replace $bench sense non_unate]
  list [failure { rcwdrv::chain_deck d $bench t "" "" {} } d] \
       [failure { rcwdrv::chain_deck d $bench t "" "" [list [small_chain] [small_chain name C3]] } C3] \
       [failure { rcwdrv::chain_deck d $odd t "" "" [list [small_chain]] } non_unate]
} -result {{1038 d} {1038 C3} {1037 non_unate}}

################################################################
# Chain checks
################################################################

test chains-check-counts {n and k must be whole numbers of at least 1} -body {
  set bench [unit_bench sky130A]
  set out {}
  foreach key {n k} {
    foreach value {0 -1 2.5 two} {
      lappend out [failure { chain_text $bench $key $value } "$key must be" '$value']
    }
  }
  set out
} -result {{1033 {n must be} '0'} {1033 {n must be} '-1'} {1033 {n must be} '2.5'} {1033 {n must be} 'two'}\
  {1033 {k must be} '0'} {1033 {k must be} '-1'} {1033 {k must be} '2.5'} {1033 {k must be} 'two'}}

test chains-check-wire {rw and cw must be positive numbers} -body {
  set bench [unit_bench sky130A]
  set out {}
  foreach key {rw cw} {
    foreach value {0 -1e-15 abc} {
      lappend out [failure { chain_text $bench $key $value } $key '$value']
    }
  }
  set out
} -result {{1034 rw '0'} {1034 rw '-1e-15'} {1034 rw 'abc'} {1034 cw '0'} {1034 cw '-1e-15'} {1034 cw 'abc'}}

test chains-check-edge {an unknown ramp edge fails} -body {
  set bench [unit_bench sky130A]
  list [failure { chain_text $bench ramp_edge up } 'up'] [failure { chain_text $bench ramp_edge Rise } 'Rise']
} -result {{1035 'up'} {1035 'Rise'}}

test chains-check-times {ramp and estimate must be positive times} -body {
  set bench [unit_bench sky130A]
  list [failure { chain_text $bench ramp 0 } ramp] [failure { chain_text $bench estimate -1e-12 } estimate]
} -result {{1036 ramp} {1036 estimate}}

test chains-check-keys {a chain without a key or with a name that is no word fails} -body {
  set bench [unit_bench sky130A]
  list [failure { rcwdrv::chain_lines $bench [dict remove [small_chain] estimate] } estimate] \
       [failure { chain_text $bench name 3c } '3c'] [failure { chain_text $bench name k-1 } 'k-1']
} -result {{1031 estimate} {1032 '3c'} {1032 'k-1'}}

################################################################
# Figures
################################################################

# measures of a chain as chain_deck names them, each end value at the
# rail that the edge bookkeeping expects unless given
proc chain_measured { bench chain args } {
  set measured [dict create]
  foreach window [rcwdrv::chain_windows $bench $chain] {
    set edge [dict get $window edge]
    set final [expr {[dict get $window end_edge] eq "rise" ? [dict get $bench vdd] : 0.0}]
    foreach {kind value} [list delay 300e-12 in_slew 80e-12 end_slew 120e-12 final $final] {
      dict set measured [dict get [rcwdrv::chain_measure_names [dict get $chain name] $edge] $kind] $value
    }
  }
  return [dict merge $measured $args]
}

test chains-figures-values {delay and Liberty slews of each edge at _in1} -body {
  set bench [unit_bench sky130A]
  dict set bench header slew_derate_from_library 0.5
  set chain [small_chain]
  set measured [chain_measured $bench $chain c3_delay_rise 310e-12 c3_end_slew_fall 130e-12]
  rcwdrv::chain_figures $bench $chain $measured here
} -result {fall {delay 300e-12 input_slew 1.6e-10 end_slew 2.6e-10} rise {delay 310e-12 input_slew 1.6e-10 end_slew 2.4e-10}}

# 1% of 1.8 V is 18 mV
test chains-figures-settle-limit {an end value just inside 1% of its rail passes, just outside fails} -body {
  set bench [unit_bench sky130A]
  set chain [small_chain]
  set out {}
  foreach {measure value} {c3_final_fall 1.7821 c3_final_fall 1.7819 c3_final_rise 0.0179 c3_final_rise 0.0181
                           c3_final_fall 1.8179 c3_final_rise -0.0181} {
    lappend out [lindex [failure { rcwdrv::chain_figures $bench $chain [chain_measured $bench $chain $measure $value] here }] 0]
  }
  set out
} -result {{no error} 1042 {no error} 1042 {no error} 1042}

test chains-figures-settle-rail {the rail of each window follows the sense and k} -body {
  set out {}
  foreach {role k} {cell 3 cell 2 buffer 3} {
    set bench [unit_bench sky130A $role]
    set chain [small_chain k $k]
    set measured [chain_measured $bench $chain]
    set swapped $measured
    foreach {first second} {c3_final_rise c3_final_fall c3_final_fall c3_final_rise} {
      dict set swapped $first [dict get $measured $second]
    }
    lappend out [lmap name {c3_final_fall c3_final_rise} {dict get $measured $name}] \
      [lindex [failure { rcwdrv::chain_figures $bench $chain $swapped here } c3_in] 0]
  }
  set out
} -result {{1.8 0.0} 1042 {0.0 1.8} 1042 {0.0 1.8} 1042}

test chains-figures-settle-message {an unsettled chain is named with its deck and window} -body {
  set bench [unit_bench sky130A]
  set chain [small_chain]
  failure { rcwdrv::chain_figures $bench $chain [chain_measured $bench $chain c3_final_rise 0.5] "deck d7" } \
    "deck d7" "chain c3" "window 2"
} -result {1042 {deck d7} {chain c3} {window 2}}

test chains-figures-missing {a missing measure fails} -body {
  set bench [unit_bench sky130A]
  set chain [small_chain]
  list [failure { rcwdrv::chain_figures $bench $chain [dict remove [chain_measured $bench $chain] c3_end_slew_rise] here } \
          c3_end_slew_rise] \
       [failure { rcwdrv::chain_figures $bench $chain [dict remove [chain_measured $bench $chain] c3_delay_fall] here } \
          c3_delay_fall]
} -result {{1040 c3_end_slew_rise} {1040 c3_delay_fall}}

test chains-figures-garbled {a measure that is no finite number fails} -body {
  set bench [unit_bench sky130A]
  set chain [small_chain]
  list [failure { rcwdrv::chain_figures $bench $chain [chain_measured $bench $chain c3_in_slew_fall abc] here } abc] \
       [failure { rcwdrv::chain_figures $bench $chain [chain_measured $bench $chain c3_delay_rise Inf] here } Inf]
} -result {{1041 abc} {1041 Inf}}

test chains-figures-delay {a delay that is not positive fails} -body {
  set bench [unit_bench sky130A]
  set chain [small_chain]
  list [failure { rcwdrv::chain_figures $bench $chain [chain_measured $bench $chain c3_delay_rise -2e-12] here } rise] \
       [failure { rcwdrv::chain_figures $bench $chain [chain_measured $bench $chain c3_delay_fall 0.0] here } fall] \
       [lindex [failure { rcwdrv::chain_figures $bench $chain [chain_measured $bench $chain c3_delay_fall 1e-15] here }] 0]
} -result {{1043 rise} {1043 fall} {no error}}

################################################################
# Runs
################################################################

# A stage's hand figure is the probe's light delay plus the stage delay of
# half the probe's resistance into the wire. The next stage's gates are
# left out, which is under a fifth of the load on 1 mm of wire.
foreach kit_name {sky130A ihp-sg13g2} {
  test chains-run-$kit_name "two stages of two copies on 1 mm of wire, $kit_name" -body {
    set bench [unit_bench $kit_name]
    set bench [session_measure $bench chains_probe_$kit_name {
      rcwdrv::probe_cell $bench $session {100e-12} {1e-15}
    }]
    set wire [unit_wire $kit_name 1000.0]
    set rw [dict get $wire resistance]
    set cw [dict get $wire capacitance]
    set stage [expr {[dict get $bench light_delay]
                     + [rcwdrv::stage_delay [expr {[dict get $bench resistance] / 2.0}] 0.0 $rw $cw 0.0]}]
    set chain [dict create name c1 n 2 k 2 rw $rw cw $cw ramp 100e-12 ramp_edge rise estimate [expr {3.0 * $stage}]]
    set figures [rcwdrv::simulate_chains $kit_name $bench [dict get $bench model_header] [dict get $bench netlist] \
                   [list $chain] chains_$kit_name tests/chains]
    set out [list [dict keys $figures] [lsort [dict keys [dict get $figures c1]]]]
    foreach edge {rise fall} {
      set delay [dict get $figures c1 $edge delay]
      lappend out [rcwdrv::finite_number $delay] [between $delay $stage [expr {4.0 * $stage}]] \
        [between [dict get $figures c1 $edge end_slew] 0.0 Inf]
    }
    set out
  } -result {c1 {fall rise} 1 ok ok 1 ok ok}
}

# The window of a 50 ps estimate is 0.6 ns, less than the chain needs to
# come within 1% of the rail.
test chains-run-unsettled {a chain run with too short a window fails} -body {
  set bench [unit_bench ihp-sg13g2]
  set wire [unit_wire ihp-sg13g2 1000.0]
  set chain [dict create name c1 n 2 k 2 rw [dict get $wire resistance] cw [dict get $wire capacitance] \
               ramp 100e-12 ramp_edge rise estimate 50e-12]
  failure { rcwdrv::simulate_chains ihp-sg13g2 $bench [dict get $bench model_header] [dict get $bench netlist] \
              [list $chain] chains_short tests/chains } chains_short_c1 "chain c1"
} -result {1042 chains_short_c1 {chain c1}}

test chains-run-bad {no chains or a chain twice fails before any run} -body {
  set bench [unit_bench ihp-sg13g2]
  list [failure { rcwdrv::simulate_chains ihp-sg13g2 $bench "" "" {} none tests/chains } none] \
       [failure { rcwdrv::simulate_chains ihp-sg13g2 $bench "" "" [list [small_chain] [small_chain]] twice tests/chains } c3] \
       [failure { rcwdrv::simulate_chains ihp-sg13g2 $bench "" "" [list [small_chain n 0]] zero tests/chains } 0]
} -result {{1038 none} {1038 c3} {1033 0}}

cleanupTests
