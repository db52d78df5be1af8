################################################################
# chains.tcl  simulated repeater chains
################################################################

namespace eval rcwdrv {
  # settled end node, share of the supply from its rail
  variable chain_settle_share 0.01

  variable chain_keys {name n k rw cw ramp ramp_edge estimate}
}

################################################################
# Stage copies
################################################################

# Copies are separate instances, never one instance with m=, because
# the sky130 transistors are subcircuits that ignore it.
proc rcwdrv::stage_copies { bench prefix n input output } {
  check_chain_count "stage_copies" n $n
  if { ![regexp {^[A-Za-z0-9_]+$} $prefix] } {
    fail 1039 "stage_copies: instance prefix '$prefix' must be letters, digits or underscores."
  }
  set lines {}
  for { set copy 1 } { $copy <= $n } { incr copy } {
    lappend lines [instance_line $bench X${prefix}_$copy $input $output]
  }
  return [join $lines "\n"]
}

################################################################
# Chain checks
################################################################

proc rcwdrv::check_chain_count { cmd key value } {
  if { ![regexp {^[0-9]+$} $value] || $value < 1 } {
    fail 1033 "$cmd: $key must be a whole number of at least 1, not '$value'."
  }
  return $value
}

proc rcwdrv::check_chain { cmd chain } {
  variable chain_keys
  foreach key $chain_keys {
    if { ![dict exists $chain $key] } {
      fail 1031 "$cmd: the chain has no $key (it needs [join $chain_keys {, }])."
    }
  }
  set name [dict get $chain name]
  if { ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] } {
    fail 1032 "$cmd: chain name '$name' is not a word of letters, digits and underscores."
  }
  foreach key {n k} {
    check_chain_count "$cmd chain $name" $key [dict get $chain $key]
  }
  foreach key {rw cw} {
    set value [dict get $chain $key]
    if { ![finite_number $value] || !($value > 0.0) } {
      fail 1034 "$cmd: chain $name has $key '$value', not a positive number."
    }
  }
  foreach key {ramp ramp_second estimate} {
    if { ![dict exists $chain $key] } {
      continue
    }
    set value [dict get $chain $key]
    if { ![finite_number $value] || !($value > 0.0) } {
      fail 1036 "$cmd: chain $name has $key '$value' s, not a positive time."
    }
  }
  set edge [dict get $chain ramp_edge]
  if { $edge ni {rise fall} } {
    fail 1035 "$cmd: chain $name has ramp_edge '$edge', not rise or fall."
  }
}

################################################################
# Edges and times
################################################################

# edge after a number of stages of the bench's cell
proc rcwdrv::edge_through { bench edge stages } {
  switch -- [dict get $bench sense] {
    negative_unate {
      return [expr {$stages % 2 ? [opposite_edge $edge] : $edge}]
    }
    positive_unate {
      return $edge
    }
  }
  fail 1037 "[dict get $bench cell] has sense '[dict get $bench sense]'; a chain needs a unate cell."
}

# The extra stage turns the ramp's first edge into the first edge at
# _in1, and the k measured stages carry each edge to _in<k+1>.
proc rcwdrv::chain_windows { bench chain } {
  set first [edge_through $bench [dict get $chain ramp_edge] 1]
  set windows {}
  foreach number {1 2} edge [list $first [opposite_edge $first]] {
    lappend windows [dict create number $number edge $edge \
                       end_edge [edge_through $bench $edge [dict get $chain k]]]
  }
  return $windows
}

# Ramp starts and run end of one chain. The second edge may have a slew
# of its own (ramp_second), because the expression settles each input
# edge of the extra stage at its own slew.
proc rcwdrv::chain_times { bench chain } {
  variable settle_factor
  set settle [expr {$settle_factor * [dict get $chain estimate]}]
  set times [arc_times $bench [dict get $chain ramp] [dict create t_rise 10e-12 settle $settle]]
  set ramp_second [expr {[dict exists $chain ramp_second]
                         ? [full_ramp $bench [dict get $chain ramp_second]] : [dict get $times ramp]}]
  set second [dict get $times t_fall]
  return [dict create ramp [dict get $times ramp] ramp_second $ramp_second first [dict get $times t_rise] \
            second $second stop [expr {$second + $ramp_second + $settle}] settle $settle]
}

################################################################
# Chain circuit
################################################################

proc rcwdrv::chain_lines { bench chain } {
  variable repeater_sections
  check_chain "chain_lines" $chain
  set name [dict get $chain name]
  set n [dict get $chain n]
  set k [dict get $chain k]

  # ideal ramp, one edge then the other
  set vdd [dict get $bench vdd]
  set times [chain_times $bench $chain]
  lassign [expr {[dict get $chain ramp_edge] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
  set ramp [dict get $times ramp]
  set first [dict get $times first]
  set second [dict get $times second]
  set lines [list "* chain $name, $k measured stages of $n copies" \
                 [format "V%s %s_in0 0 PWL(0 %s %.6e %s %.6e %s %.6e %s %.6e %s)" $name $name $from $first \
                    $from [expr {$first + $ramp}] $to $second $to [expr {$second + [dict get $times ramp_second]}] \
                    $from]]

  # extra first stage, measured stages, end stage with its open wire
  for { set stage 0 } { $stage <= $k + 1 } { incr stage } {
    set output ${name}_out$stage
    set far [expr {$stage <= $k ? "${name}_in[expr {$stage + 1}]" : "${name}_tail"}]
    lappend lines [stage_copies $bench ${name}_s$stage $n ${name}_in$stage $output]
    set tree [wire_tree $output $far [dict get $chain rw] [dict get $chain cw] $repeater_sections]
    lappend lines [rc_tree_spice $tree ${name}_w${stage}_]
  }
  return [join $lines "\n"]
}

################################################################
# Measures
################################################################

# measure names of one chain and input edge at _in1
proc rcwdrv::chain_measure_names { name edge } {
  set names [dict create]
  foreach kind {delay in_slew end_slew final} {
    dict set names $kind [string tolower "${name}_${kind}_$edge"]
  }
  return $names
}

# Delay from the input to the end node, 20% to 80% times at both and
# the end node's value at t_final. The edges are each node's first of
# their direction.
proc rcwdrv::chain_edge_measures { bench label names input end edge end_edge t_final } {
  set levels [bench_levels $bench]
  set values [dict create label $label input $input end $end edge $edge end_edge $end_edge \
      delay [dict get $names delay] input_slew [dict get $names in_slew] \
      end_slew [dict get $names end_slew] final [dict get $names final] \
      v_input [dict get $levels input_threshold_pct_$edge] \
      v_end [dict get $levels output_threshold_pct_$end_edge] \
      t_final [format %.6e $t_final]]
  foreach {node direction} [list input $edge end $end_edge] {
    set lower [dict get $levels slew_lower_threshold_pct_$direction]
    set upper [dict get $levels slew_upper_threshold_pct_$direction]
    dict set values ${node}_start [expr {$direction eq "rise" ? $lower : $upper}]
    dict set values ${node}_stop [expr {$direction eq "rise" ? $upper : $lower}]
  }
  return [spice::fill [spice::template chain_edge.ctl] $values "chain_edge.ctl"]
}

################################################################
# Chain deck
################################################################

# Each window ends where the next ramp starts, the last one a hundredth
# of its settle time before the chain's own end.
proc rcwdrv::chain_deck { name bench title header netlist chains } {
  variable steps_per_run
  if { $chains eq {} } {
    fail 1038 "chain_deck $name: no chains given."
  }
  set names {}
  foreach chain $chains {
    check_chain "chain_deck $name" $chain
    set chain_name [string tolower [dict get $chain name]]
    if { $chain_name in $names } {
      fail 1038 "chain_deck $name: chain [dict get $chain name] is given twice."
    }
    lappend names $chain_name
  }

  set circuit {}
  set saves {}
  set measures {}
  set blocks {}
  set stop 0.0
  foreach chain $chains {
    set chain_name [dict get $chain name]
    set k [dict get $chain k]
    set times [chain_times $bench $chain]
    set stop [expr {max($stop, [dict get $times stop])}]
    set ends [list [dict get $times second] [expr {[dict get $times stop] - 0.01 * [dict get $times settle]}]]
    lappend circuit [chain_lines $bench $chain]
    set input ${chain_name}_in1
    set end ${chain_name}_in[expr {$k + 1}]
    lappend saves "v($input)" "v($end)"
    foreach window [chain_windows $bench $chain] t_final $ends {
      set edge [dict get $window edge]
      set measure_names [chain_measure_names $chain_name $edge]
      lappend measures {*}[dict values $measure_names]
      lappend blocks [chain_edge_measures $bench "chain $chain_name window [dict get $window number]" \
                        $measure_names $input $end $edge [dict get $window end_edge] $t_final]
    }
  }

  set text [spice::fill [spice::template chain_deck.sp] [dict create \
      title $title header $header netlist $netlist supplies "Vsupply vdd 0 [dict get $bench vdd]" \
      chains [join $circuit "\n\n"] saves [join $saves " "] \
      step [format %.4e [expr {$stop / 1000.0}]] stop [format %.6e $stop] \
      max_step [format %.4e [expr {$stop / $steps_per_run}]] \
      measures [join $blocks "\n"]] "chain_deck.sp"]
  return [dict create name $name text $text measures $measures]
}

################################################################
# Figures
################################################################

# Delay and slews for each input edge at _in1, the slews as Liberty
# gives them. The end node must sit at its rail at the end of both
# windows.
proc rcwdrv::chain_figures { bench chain measured where } {
  variable chain_settle_share
  check_chain "chain_figures" $chain
  set name [dict get $chain name]
  set end ${name}_in[expr {[dict get $chain k] + 1}]
  set vdd [dict get $bench vdd]
  set derate [dict get $bench header slew_derate_from_library]
  set figures [dict create]
  foreach window [chain_windows $bench $chain] {
    set edge [dict get $window edge]
    set values [dict create]
    dict for {kind measure} [chain_measure_names $name $edge] {
      if { ![dict exists $measured $measure] } {
        fail 1040 "$where: chain $name has no measure $measure."
      }
      set value [dict get $measured $measure]
      if { ![finite_number $value] } {
        fail 1041 "$where: chain $name measure $measure reads '$value', not a finite number."
      }
      dict set values $kind $value
    }

    set target [expr {[dict get $window end_edge] eq "rise" ? $vdd : 0.0}]
    set final [dict get $values final]
    if { abs($final - $target) > $chain_settle_share * $vdd } {
      fail 1042 "$where: chain $name did not settle; $end ends window [dict get $window number]\
                 at $final V, not within [expr {100.0 * $chain_settle_share}]% of $target V\
                 (estimate [dict get $chain estimate] s)."
    }
    if { !([dict get $values delay] > 0.0) } {
      fail 1043 "$where: chain $name has delay [dict get $values delay] s for $edge at ${name}_in1,\
                 so the crossings at $end do not follow that edge."
    }
    dict set figures $edge [dict create delay [dict get $values delay] \
        input_slew [expr {[dict get $values in_slew] / $derate}] \
        end_slew [expr {[dict get $values end_slew] / $derate}]]
  }
  return $figures
}

################################################################
# Run
################################################################

# Each chain gets a deck of its own, named after the given deck, and all
# of them go to the job pool as one batch. The sky130A models take about
# 0.6 MB of memory a transistor, and a deck steps through the edges of
# every chain it holds. Under the arc deck's truncation limit one sky130A
# deck of five 10 mm chains (6 to 8 stages of 17 to 34 copies) took 3 GB
# and 700 s, one of those chains alone 0.6 GB and 60 s.
proc rcwdrv::simulate_chains { kit_name bench header netlist chains deck_name stage } {
  if { $chains eq {} } {
    fail 1038 "simulate_chains $deck_name: no chains given."
  }
  set decks {}
  set names {}
  foreach chain $chains {
    check_chain "simulate_chains $deck_name" $chain
    set name [dict get $chain name]
    if { [string tolower $name] in [lmap known $names {string tolower $known}] } {
      fail 1038 "simulate_chains $deck_name: chain $name is given twice."
    }
    lappend names $name
    set title "repeater chain $name of [dict get $bench cell], [dict get $chain k] stages of [dict get $chain n]"
    lappend decks [chain_deck ${deck_name}_$name $bench $title $header $netlist [list $chain]]
  }
  progress "$deck_name: [llength $chains] [expr {[llength $chains] == 1 ? "chain" : "chains"}] of [dict get $bench cell]"
  set measured [run_decks $decks -kit $kit_name -stage $stage]

  set figures [dict create]
  foreach chain $chains {
    set deck ${deck_name}_[dict get $chain name]
    dict set figures [dict get $chain name] [chain_figures $bench $chain [dict get $measured $deck] "deck $deck"]
  }
  return $figures
}
