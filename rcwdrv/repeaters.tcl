################################################################
# repeaters.tcl  repeater count and size from driver summaries
################################################################

namespace eval rcwdrv {
  variable repeater_unit [dict create \
      sky130A    sky130_fd_sc_hd__inv_2 \
      ihp-sg13g2 sg13g2_inv_1]

  # chain benches
  variable repeater_sections       20
  variable repeater_bound_pct      10.0
  variable repeater_neighbour_pct  5.0
  variable repeater_kappa_lengths  {350.0 700.0 1300.0 2200.0}

  # search limits, all counts
  variable repeater_max_stages     64
  variable repeater_max_size       256
  variable repeater_coarse_points  33
  variable repeater_golden_steps   20
  variable repeater_worse_stages   3
  variable repeater_settle_stages  100
  variable repeater_settle_ratio   1e-6

  # effective capacitance, a count of iterations
  variable repeater_ceff_iterations 20
  variable repeater_ceff_ratio      1e-4
  variable repeater_transition_span 0.6

  # error numbers of a slew or load outside the grid, trapped by the search
  variable repeater_off_grid       1009
  variable repeater_table_off_grid 1025

  variable repeater_model_keys {cell inverting slews ro_rise ro_fall b_rise b_fall co kappa tables}
  variable repeater_table_names {cell_rise cell_fall rise_transition fall_transition}
  variable repeater_senses     [dict create negative_unate 1 positive_unate 0]
}

################################################################
# Model from drivers.json
################################################################

# The entry is one cells.CELL object of drivers.json and the tables one
# cells.CELL object of cells.json, both as tcllib json reads them. Every
# value is converted to SI.
proc rcwdrv::repeater_model { cell entry {kappa ""} {tables ""} } {
  variable repeater_senses
  set cmd "repeater_model"
  if { [catch { dict size $entry }] } {
    fail 1001 "$cmd: the entry of cell $cell is not a JSON object."
  }
  foreach key {sense summary} {
    if { ![dict exists $entry $key] } {
      fail 1001 "$cmd: the entry of cell $cell has no $key."
    }
  }
  set summary [dict get $entry summary]
  if { [catch { dict size $summary }] } {
    fail 1001 "$cmd: the summary of cell $cell is not a JSON object."
  }
  foreach key {slews_ps ro_rise_ohm ro_fall_ohm b_rise_ps b_fall_ps co_ff} {
    if { ![dict exists $summary $key] } {
      fail 1001 "$cmd: the summary of cell $cell has no $key."
    }
  }

  set sense [dict get $entry sense]
  if { ![dict exists $repeater_senses $sense] } {
    fail 1007 "$cmd: cell $cell has sense '$sense', not [join [dict keys $repeater_senses] { or }]."
  }

  # finite numbers of one length
  set lists {}
  foreach key {slews_ps ro_rise_ohm ro_fall_ohm b_rise_ps b_fall_ps} {
    set values [dict get $summary $key]
    if { [catch { llength $values }] } {
      fail 1002 "$cmd: $key of cell $cell is not a list."
    }
    foreach value $values {
      if { ![finite_number $value] } {
        fail 1002 "$cmd: $key of cell $cell holds '$value', not a finite number."
      }
    }
    dict set lists $key $values
  }
  set count [llength [dict get $lists slews_ps]]
  if { $count < 2 } {
    fail 1003 "$cmd: cell $cell has $count slews, and interpolation needs two or more."
  }
  foreach key {ro_rise_ohm ro_fall_ohm b_rise_ps b_fall_ps} {
    set length [llength [dict get $lists $key]]
    if { $length != $count } {
      fail 1003 "$cmd: cell $cell has $count slews but $length values of $key."
    }
  }
  set co [dict get $summary co_ff]
  if { ![finite_number $co] } {
    fail 1002 "$cmd: co_ff of cell $cell is '$co', not a finite number."
  }

  set previous 0.0
  foreach slew [dict get $lists slews_ps] {
    if { !($slew > $previous) } {
      fail 1004 "$cmd: slews_ps of cell $cell must be positive and rising, but $slew ps follows $previous ps."
    }
    set previous $slew
  }
  foreach key {ro_rise_ohm ro_fall_ohm} {
    foreach value [dict get $lists $key] {
      if { !($value > 0.0) } {
        fail 1005 "$cmd: $key of cell $cell holds $value, not a positive resistance."
      }
    }
  }
  if { !($co > 0.0) } {
    fail 1005 "$cmd: co_ff of cell $cell is $co, not a positive capacitance."
  }
  if { $kappa ne "" && (![finite_number $kappa] || !($kappa > 0.0)) } {
    fail 1006 "$cmd: kappa of cell $cell is '$kappa', not a positive finite number or empty."
  }

  set scaled [lmap slew [dict get $lists slews_ps] {expr {$slew * 1e-12}}]
  if { $tables ne "" } {
    set tables [repeater_tables $cell $tables]
  }
  return [dict create \
      cell      $cell \
      inverting [dict get $repeater_senses $sense] \
      slews     $scaled \
      ro_rise   [lmap value [dict get $lists ro_rise_ohm] {expr {double($value)}}] \
      ro_fall   [lmap value [dict get $lists ro_fall_ohm] {expr {double($value)}}] \
      b_rise    [lmap value [dict get $lists b_rise_ps] {expr {$value * 1e-12}}] \
      b_fall    [lmap value [dict get $lists b_fall_ps] {expr {$value * 1e-12}}] \
      co        [expr {$co * 1e-15}] \
      kappa     [expr {$kappa eq "" ? "" : double($kappa)}] \
      tables    $tables]
}

################################################################
# Characterised tables
################################################################

# Rows over the slews, columns over the loads. A cell delay may be
# negative, as at a slow input edge into a light load, so only the
# transitions must be positive.
proc rcwdrv::repeater_tables { cell values } {
  variable repeater_table_names
  set cmd "repeater_model"
  if { [catch { dict size $values }] } {
    fail 1020 "$cmd: the tables of cell $cell are not a JSON object."
  }
  foreach key {slews_ns loads_pf delay_tables_ns} {
    if { ![dict exists $values $key] } {
      fail 1020 "$cmd: the tables of cell $cell have no $key."
    }
  }
  set delays [dict get $values delay_tables_ns]
  if { [catch { dict size $delays }] } {
    fail 1020 "$cmd: delay_tables_ns of cell $cell is not a JSON object."
  }
  foreach name $repeater_table_names {
    if { ![dict exists $delays $name] } {
      fail 1020 "$cmd: delay_tables_ns of cell $cell has no $name."
    }
  }

  # axes
  set axes {}
  foreach {key unit scale} {slews_ns ns 1e-9 loads_pf pF 1e-12} {
    set axis [table_numbers $cmd $cell $key [dict get $values $key]]
    if { [llength $axis] < 2 } {
      fail 1022 "$cmd: $key of cell $cell has [llength $axis] points, and interpolation needs two or more."
    }
    set previous 0.0
    foreach value $axis {
      if { !($value > $previous) } {
        fail 1023 "$cmd: $key of cell $cell must be positive and rising, but $value $unit follows $previous $unit."
      }
      set previous $value
    }
    lappend axes [lmap value $axis {expr {$value * $scale}}]
  }
  lassign $axes slews loads
  set out [dict create slews $slews loads $loads]

  # one row a slew, one column a load
  foreach name $repeater_table_names {
    set rows [dict get $delays $name]
    if { [catch { llength $rows } count] } {
      fail 1021 "$cmd: $name of cell $cell is not a list."
    }
    if { $count != [llength $slews] } {
      fail 1022 "$cmd: $name of cell $cell has $count rows for [llength $slews] slews."
    }
    set table {}
    set index 0
    foreach row $rows {
      set numbers [table_numbers $cmd $cell "$name row $index" $row]
      if { [llength $numbers] != [llength $loads] } {
        fail 1022 "$cmd: $name row $index of cell $cell has [llength $numbers] values for [llength $loads] loads."
      }
      if { [string match *_transition $name] } {
        foreach value $numbers {
          if { !($value > 0.0) } {
            fail 1024 "$cmd: $name row $index of cell $cell holds $value ns, not a positive time."
          }
        }
      }
      lappend table [lmap value $numbers {expr {$value * 1e-9}}]
      incr index
    }
    dict set out $name $table
  }
  return $out
}

proc rcwdrv::table_numbers { cmd cell what values } {
  if { [catch { llength $values }] } {
    fail 1021 "$cmd: $what of cell $cell is not a list."
  }
  foreach value $values {
    if { ![finite_number $value] } {
      fail 1021 "$cmd: $what of cell $cell holds '$value', not a finite number."
    }
  }
  return $values
}

proc rcwdrv::check_repeater_tables { cmd model } {
  if { [dict get $model tables] eq "" } {
    fail 1026 "$cmd: cell [dict get $model cell] has no characterised tables, so a stage delay is unknown;\
        repeater_model takes them from cells.json."
  }
}

proc rcwdrv::table_delay { model edge slew load } {
  check_table_arguments "table_delay" $model $edge $slew $load
  return [table_value $model cell_$edge $slew $load]
}

proc rcwdrv::table_transition { model edge slew load } {
  check_table_arguments "table_transition" $model $edge $slew $load
  return [table_value $model ${edge}_transition $slew $load]
}

proc rcwdrv::check_table_arguments { cmd model edge slew load } {
  check_repeater_model $cmd $model
  check_repeater_edge $cmd $edge
  check_repeater_positive $cmd slew $slew
  check_repeater_positive $cmd load $load
  check_repeater_tables $cmd $model
}

# Bilinear within the grid only. A slew or load off the grid is an
# error, never extrapolated, and the search traps its number. A point
# within a billionth of the span beyond an end is taken as that end,
# because the grids were written in ns and pF and can land a rounding
# step away from the same slew in ps.
proc rcwdrv::table_value { model name slew load } {
  variable repeater_table_off_grid
  set tables [dict get $model tables]
  set slews [dict get $tables slews]
  set loads [dict get $tables loads]
  set point {}
  foreach {what value axis unit scale} [list "input slew" $slew $slews ps 1e12 load $load $loads fF 1e15] {
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set slack [expr {1e-9 * ($last - $first)}]
    if { !($value >= $first - $slack && $value <= $last + $slack) } {
      fail $repeater_table_off_grid "$name of cell [dict get $model cell]: $what\
          [format %.4g [expr {$value * $scale}]] $unit is outside its grid of\
          [format %.4g [expr {$first * $scale}]] to [format %.4g [expr {$last * $scale}]] $unit."
    }
    lappend point [expr {min(max($value, $first), $last)}]
  }
  return [bilinear $slews $loads [dict get $tables $name] {*}$point]
}

################################################################
# Effective capacitance
################################################################

# O'Brien and Savarino's pi model of a uniform line of resistance r and
# capacitance c into a load, from its first three admittance moments
proc rcwdrv::line_pi { r c load } {
  set cmd "line_pi"
  check_repeater_positive $cmd r $r
  check_repeater_positive $cmd c $c
  check_repeater_load $cmd $load
  lassign [pi_values $r $c $load] c1 r2 c2
  return [dict create c1 $c1 r2 $r2 c2 $c2]
}

proc rcwdrv::check_repeater_load { cmd load } {
  if { ![finite_number $load] || $load < 0.0 } {
    fail 1011 "$cmd: load '$load' is not a finite number of zero or more."
  }
}

proc rcwdrv::pi_values { r c load } {
  set y1 [expr {$c + $load}]
  set y2 [expr {-$r * ($c * $c / 3.0 + $c * $load + $load * $load)}]
  set y3 [expr {$r * $r * (2.0 * $c ** 3 / 15.0 + 2.0 * $c * $c * $load / 3.0
                          + 4.0 * $c * $load * $load / 3.0 + $load ** 3)}]
  set c2 [expr {$y2 * $y2 / $y3}]
  return [list [expr {$y1 - $c2}] [expr {-$y3 * $y3 / $y2 ** 3}] $c2]
}

proc rcwdrv::effective_capacitance { model edge slew r c load } {
  set cmd "effective_capacitance"
  check_repeater_model $cmd $model
  check_repeater_edge $cmd $edge
  foreach name {slew r c} {
    check_repeater_positive $cmd $name [set $name]
  }
  check_repeater_load $cmd $load
  check_repeater_tables $cmd $model
  return [ceff_value $model $edge $slew $r $c $load]
}

# The driver is taken as a ramp of the full swing, whose length is the
# 20% to 80% transition of the table over the 0.6 of the swing it spans.
# The iteration starts from the whole capacitance.
proc rcwdrv::ceff_value { model edge slew r c load } {
  variable repeater_ceff_iterations
  variable repeater_ceff_ratio
  variable repeater_transition_span
  lassign [pi_values $r $c $load] c1 r2 c2
  set ceff [expr {$c1 + $c2}]
  set change Inf
  for {set iteration 0} {$iteration < $repeater_ceff_iterations} {incr iteration} {
    set ramp [expr {[table_value $model ${edge}_transition $slew $ceff] / $repeater_transition_span}]
    set x [expr {$r2 * $c2 / $ramp}]
    set next [expr {$c1 + $c2 * (1.0 - $x * (1.0 - exp(-1.0 / $x)))}]
    set change [expr {abs($next - $ceff)}]
    set ceff $next
  }
  if { !($change < $repeater_ceff_ratio * $ceff) } {
    fail 1027 "effective_capacitance: Ceff of cell [dict get $model cell] (output $edge, input slew\
        [format %.4g [expr {$slew * 1e12}]] ps, R [format %.4g $r] ohm, C [format %.4g [expr {$c * 1e15}]] fF,\
        load [format %.4g [expr {$load * 1e15}]] fF) still moved [format %.3g [expr {$change * 1e15}]] fF\
        in iteration $repeater_ceff_iterations of $repeater_ceff_iterations."
  }
  return $ceff
}

################################################################
# Argument checks
################################################################

proc rcwdrv::check_repeater_model { cmd model } {
  variable repeater_model_keys
  if { [catch { dict size $model }] } {
    fail 1014 "$cmd: '[string range $model 0 40]' is not a repeater model."
  }
  foreach key $repeater_model_keys {
    if { ![dict exists $model $key] } {
      fail 1014 "$cmd: the repeater model has no $key; repeater_model makes one."
    }
  }
}

proc rcwdrv::check_repeater_edge { cmd edge } {
  if { $edge ni {rise fall} } {
    fail 1008 "$cmd: edge '$edge' is neither rise nor fall."
  }
}

proc rcwdrv::check_repeater_positive { cmd name value } {
  if { ![finite_number $value] || !($value > 0.0) } {
    fail 1011 "$cmd: $name '$value' is not a positive finite number."
  }
}

proc rcwdrv::check_repeater_count { cmd name value } {
  if { ![string is integer -strict $value] || $value < 1 } {
    fail 1012 "$cmd: $name '$value' is not a whole number of at least 1."
  }
}

proc rcwdrv::check_repeater_stage { cmd model edge slew h rw cw } {
  check_repeater_model $cmd $model
  check_repeater_edge $cmd $edge
  foreach name {slew h rw cw} {
    check_repeater_positive $cmd $name [set $name]
  }
}

proc rcwdrv::opposite_edge { edge } {
  return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

################################################################
# Summary at a slew
################################################################

proc rcwdrv::summary_at { model edge slew } {
  check_repeater_model "summary_at" $model
  check_repeater_edge "summary_at" $edge
  check_repeater_positive "summary_at" slew $slew
  lassign [summary_values $model $edge $slew] ro b
  return [dict create ro $ro b $b]
}

# Linear in slew between grid points. A slew off the grid is an error,
# never extrapolated or clamped, and the search traps its number.
proc rcwdrv::summary_values { model edge slew } {
  variable repeater_off_grid
  set slews [dict get $model slews]
  set count [llength $slews]
  if { !($slew >= [lindex $slews 0] && $slew <= [lindex $slews end]) } {
    fail $repeater_off_grid "summary_at: input slew [format %.4g [expr {$slew * 1e12}]] ps of cell\
        [dict get $model cell] (output $edge) is outside its grid of\
        [format %.4g [expr {[lindex $slews 0] * 1e12}]] to [format %.4g [expr {[lindex $slews end] * 1e12}]] ps."
  }
  set lower [expr {min([lsearch -sorted -real -bisect $slews $slew], $count - 2)}]
  set upper [expr {$lower + 1}]
  set low [lindex $slews $lower]
  set weight [expr {($slew - $low) / ([lindex $slews $upper] - $low)}]
  set ros [dict get $model ro_$edge]
  set intercepts [dict get $model b_$edge]
  set ro [lindex $ros $lower]
  set b [lindex $intercepts $lower]
  return [list [expr {$ro + $weight * ([lindex $ros $upper] - $ro)}] \
               [expr {$b + $weight * ([lindex $intercepts $upper] - $b)}]]
}

################################################################
# One stage
################################################################

# The edge of a stage is its output edge, as for Liberty's cell_rise and
# cell_fall. The stage is h copies driving one segment into the next
# stage's h copies.
proc rcwdrv::stage_tau { model edge slew h rw cw } {
  check_repeater_stage "stage_tau" $model $edge $slew $h $rw $cw
  lassign [summary_values $model $edge $slew] ro
  return [stage_time_constant $ro [dict get $model co] $h $rw $cw]
}

proc rcwdrv::repeater_stage_delay { model edge slew h rw cw } {
  set cmd "repeater_stage_delay"
  check_repeater_stage $cmd $model $edge $slew $h $rw $cw
  check_repeater_tables $cmd $model
  return [lindex [stage_delay_values $model $edge $slew $h $rw $cw] 0]
}

proc rcwdrv::repeater_stage { model edge slew h rw cw } {
  set cmd "repeater_stage"
  check_repeater_stage $cmd $model $edge $slew $h $rw $cw
  check_repeater_kappa $cmd $model
  check_repeater_tables $cmd $model
  lassign [summary_values $model $edge $slew] ro b
  set tau [stage_time_constant $ro [dict get $model co] $h $rw $cw]
  lassign [stage_delay_values $model $edge $slew $h $rw $cw] delay ceff
  return [dict create delay $delay slew [expr {[dict get $model kappa] * $tau}] tau $tau ro $ro b $b ceff $ceff]
}

proc rcwdrv::check_repeater_kappa { cmd model } {
  if { [dict get $model kappa] eq "" } {
    fail 1010 "$cmd: cell [dict get $model cell] has no kappa yet, so a stage's output slew is unknown."
  }
}

proc rcwdrv::stage_time_constant { ro co h rw cw } {
  return [expr {($ro / $h) * ($cw + $h * $co) + $rw * ($cw / 2.0 + $h * $co)}]
}

# Each copy drives its share of the segment (h Rw, Cw / h) into one copy
# of the next stage, and is timed by its table at the effective
# capacitance. The far end lags by the Elmore delay of the segment.
proc rcwdrv::stage_delay_values { model edge slew h rw cw } {
  check_repeater_tables "stage delay" $model
  set co [dict get $model co]
  set ceff [ceff_value $model $edge $slew [expr {$rw * $h}] [expr {$cw / $h}] $co]
  set delay [expr {[table_value $model cell_$edge $slew $ceff] + $rw * ($cw / 2.0 + $h * $co)}]
  return [list $delay $ceff]
}

# input edge and slew to output edge, delay and slew
proc rcwdrv::stage_step { model input_edge slew h rw cw } {
  lassign [stage_slew $model $input_edge $slew $h $rw $cw] edge output_slew
  lassign [stage_delay_values $model $edge $slew $h $rw $cw] delay
  return [list $edge $delay $output_slew]
}

proc rcwdrv::stage_slew { model input_edge slew h rw cw } {
  set edge [expr {[dict get $model inverting] ? [opposite_edge $input_edge] : $input_edge}]
  lassign [summary_values $model $edge $slew] ro
  set tau [stage_time_constant $ro [dict get $model co] $h $rw $cw]
  return [list $edge [expr {[dict get $model kappa] * $tau}]]
}

################################################################
# Classic optimum
################################################################

# Bakoglu and Meindl's constants, kept apart from the project's 0.69
# and 0.38 because this optimum is reported as theirs.
proc rcwdrv::classic_repeaters { ro co rint cint } {
  foreach name {ro co rint cint} {
    check_repeater_positive "classic_repeaters" $name [set $name]
  }
  return [dict create \
      k   [expr {sqrt(0.4 * $rint * $cint / (0.7 * $ro * $co))}] \
      h   [expr {sqrt($ro * $cint / ($rint * $co))}] \
      t50 [expr {2.5 * sqrt($ro * $co * $rint * $cint)}]]
}

proc rcwdrv::classic_resistance { model } {
  check_repeater_model "classic_resistance" $model
  set middle [middle_index [llength [dict get $model slews]]]
  return [expr {([lindex [dict get $model ro_rise] $middle] + [lindex [dict get $model ro_fall] $middle]) / 2.0}]
}

################################################################
# Chain of stages
################################################################

# The ramp into the extra first stage is given the slew that a long
# chain settles to, so the measured stages see no start-up transient.
proc rcwdrv::ramp_slew { model h rw cw edge } {
  set cmd "ramp_slew"
  check_repeater_model $cmd $model
  check_repeater_edge $cmd $edge
  foreach name {h rw cw} {
    check_repeater_positive $cmd $name [set $name]
  }
  check_repeater_kappa $cmd $model
  return [settled_slew $model $h $rw $cw $edge]
}

proc rcwdrv::settled_slew { model h rw cw edge } {
  variable repeater_settle_stages
  variable repeater_settle_ratio
  set slews [dict get $model slews]
  set slew [lindex $slews [middle_index [llength $slews]]]
  set previous $slew
  set input_edge $edge
  for {set stage 1} {$stage <= $repeater_settle_stages} {incr stage} {
    lassign [stage_slew $model $input_edge $slew $h $rw $cw] input_edge slew
    if { $input_edge ne $edge } {
      continue
    }
    if { abs($slew - $previous) <= $repeater_settle_ratio * $slew } {
      return $slew
    }
    set previous $slew
  }
  fail 1013 "ramp_slew: the $edge slew of cell [dict get $model cell] at h [format %.4g $h],\
      Rw [format %.4g $rw] ohm, Cw [format %.4g [expr {$cw * 1e15}]] fF did not settle in\
      $repeater_settle_stages stages (last [format %.6g [expr {$slew * 1e12}]] ps,\
      before [format %.6g [expr {$previous * 1e12}]] ps)."
}

proc rcwdrv::repeater_chain { model k h rint cint edge } {
  check_chain_arguments "repeater_chain" $model $k $h $rint $cint
  check_repeater_edge "repeater_chain" $edge
  return [chain_values $model $k $h $rint $cint $edge]
}

proc rcwdrv::check_chain_arguments { cmd model k h rint cint } {
  check_repeater_model $cmd $model
  check_repeater_count $cmd k $k
  foreach name {h rint cint} {
    check_repeater_positive $cmd $name [set $name]
  }
  check_repeater_kappa $cmd $model
}

# The search asks for the delay alone and skips the stage list.
proc rcwdrv::chain_values { model k h rint cint edge {collect 1} } {
  set rw [expr {double($rint) / $k}]
  set cw [expr {double($cint) / $k}]
  set ramp_edge [expr {[dict get $model inverting] ? [opposite_edge $edge] : $edge}]
  set ramp [settled_slew $model $h $rw $cw $ramp_edge]

  # extra stage, then the k measured ones
  set stages {}
  set delay 0.0
  set estimate 0.0
  set input_edge $ramp_edge
  set slew $ramp
  for {set stage 0} {$stage <= $k} {incr stage} {
    lassign [stage_step $model $input_edge $slew $h $rw $cw] output_edge stage_delay output_slew
    if { $collect } {
      lappend stages [dict create input_edge $input_edge input_slew $slew output_edge $output_edge \
                        delay $stage_delay output_slew $output_slew extra [expr {$stage == 0}]]
    }
    set estimate [expr {$estimate + $stage_delay}]
    if { $stage > 0 } {
      set delay [expr {$delay + $stage_delay}]
    }
    set input_edge $output_edge
    set slew $output_slew
  }

  # end stage, for the run window only
  lassign [stage_step $model $input_edge $slew $h $rw $cw] - end_delay
  return [dict create edge $edge k $k h $h rw $rw cw $cw ramp $ramp ramp_edge $ramp_edge \
            delay $delay end_edge $input_edge estimate [expr {$estimate + $end_delay}] stages $stages]
}

proc rcwdrv::repeater_delay { model k h rint cint } {
  check_chain_arguments "repeater_delay" $model $k $h $rint $cint
  return [both_chains $model $k $h $rint $cint]
}

proc rcwdrv::both_chains { model k h rint cint {collect 1} } {
  set rise [chain_values $model $k $h $rint $cint rise $collect]
  set fall [chain_values $model $k $h $rint $cint fall $collect]
  return [dict create rise $rise fall $fall \
            delay [expr {([dict get $rise delay] + [dict get $fall delay]) / 2.0}]]
}

################################################################
# Search
################################################################

# k runs upward until three counts in a row past the best are no
# better. For each k the size is bracketed on a coarse log grid and
# refined by golden section, because the delay need not be unimodal in
# h where small sizes leave the slew grid.
proc rcwdrv::repeater_search { model rint cint {size ""} } {
  variable repeater_max_stages
  variable repeater_worse_stages
  set cmd "repeater_search"
  check_repeater_model $cmd $model
  foreach name {rint cint} {
    check_repeater_positive $cmd $name [set $name]
  }
  if { $size ne "" } {
    check_repeater_positive $cmd size $size
  }
  check_repeater_kappa $cmd $model
  check_repeater_tables $cmd $model

  set skipped 0
  set curve {}
  set best ""
  set stopped 0
  for {set k 1} {$k <= $repeater_max_stages} {incr k} {
    set found [best_size $model $k $rint $cint $size skipped]
    lappend curve [dict create k $k {*}$found]
    if { [dict get $found delay] ne "" && ($best eq "" || [dict get $found delay] < [dict get $best delay]) } {
      set best [dict create k $k {*}$found]
    } elseif { $best ne "" && $k - [dict get $best k] >= $repeater_worse_stages } {
      set stopped 1
      break
    }
  }
  if { $best eq "" } {
    fail 1015 "$cmd: no count from 1 to $repeater_max_stages and no size of cell [dict get $model cell]\
        keeps every slew and load on the grids for Rint [format %.4g $rint] ohm, Cint [format %.4g [expr {$cint * 1e15}]] fF\
        ($skipped candidates off the grid)."
  }
  # undecided at the stage limit
  if { !$stopped } {
    fail 1017 "$cmd: the delay of cell [dict get $model cell] for Rint [format %.4g $rint] ohm,\
        Cint [format %.4g [expr {$cint * 1e15}]] fF was still falling near $repeater_max_stages stages\
        (best k [dict get $best k])."
  }

  # whole copies
  set k [dict get $best k]
  set h [dict get $best h]
  set n [expr {max(1, round($h))}]
  try {
    set chains [both_chains $model $k $n $rint $cint]
  } on error {message options} {
    if { ![off_grid $options] } {
      return -options $options $message
    }
    fail 1016 "$cmd: cell [dict get $model cell] at k $k and h [format %.4g $h] stays on the grids,\
        but not with $n whole copies: $message"
  }
  return [dict create k $k h $h n $n delay_real [dict get $best delay] delay [dict get $chains delay] \
            chains $chains skipped $skipped curve $curve]
}

# dict h delay, both empty where no size keeps the slews on the grid
proc rcwdrv::best_size { model k rint cint size skipped_var } {
  variable repeater_max_size
  variable repeater_coarse_points
  variable repeater_golden_steps
  upvar 1 $skipped_var skipped
  if { $size ne "" } {
    set delay [candidate_delay $model $k [expr {double($size)}] $rint $cint skipped]
    return [dict create h [expr {$delay eq "" ? "" : double($size)}] delay $delay]
  }

  # coarse log grid
  set top [expr {log($repeater_max_size)}]
  set last [expr {$repeater_coarse_points - 1}]
  set best_index -1
  set best_delay Inf
  for {set index 0} {$index <= $last} {incr index} {
    set delay [candidate_delay $model $k [expr {exp($top * $index / $last)}] $rint $cint skipped]
    if { $delay ne "" && $delay < $best_delay } {
      set best_index $index
      set best_delay $delay
    }
  }
  if { $best_index < 0 } {
    return [dict create h "" delay ""]
  }
  set best_h [expr {exp($top * $best_index / $last)}]

  # golden section on log h between the coarse neighbours
  set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
  set low [expr {$top * max(0, $best_index - 1) / $last}]
  set high [expr {$top * min($last, $best_index + 1) / $last}]
  set left [expr {$high - $ratio * ($high - $low)}]
  set right [expr {$low + $ratio * ($high - $low)}]
  set left_delay [search_delay $model $k $left $rint $cint skipped]
  set right_delay [search_delay $model $k $right $rint $cint skipped]
  for {set step 0} {$step < $repeater_golden_steps} {incr step} {
    if { $left_delay < $best_delay } {
      set best_delay $left_delay
      set best_h [expr {exp($left)}]
    }
    if { $right_delay < $best_delay } {
      set best_delay $right_delay
      set best_h [expr {exp($right)}]
    }
    if { $left_delay <= $right_delay } {
      set high $right
      set right $left
      set right_delay $left_delay
      set left [expr {$high - $ratio * ($high - $low)}]
      set left_delay [search_delay $model $k $left $rint $cint skipped]
    } else {
      set low $left
      set left $right
      set left_delay $right_delay
      set right [expr {$low + $ratio * ($high - $low)}]
      set right_delay [search_delay $model $k $right $rint $cint skipped]
    }
  }
  foreach {x delay} [list $left $left_delay $right $right_delay] {
    if { $delay < $best_delay } {
      set best_delay $delay
      set best_h [expr {exp($x)}]
    }
  }
  return [dict create h $best_h delay $best_delay]
}

# Inf off the grid, for the golden section's comparisons
proc rcwdrv::search_delay { model k log_h rint cint skipped_var } {
  upvar 1 $skipped_var skipped
  set delay [candidate_delay $model $k [expr {exp($log_h)}] $rint $cint skipped]
  return [expr {$delay eq "" ? Inf : $delay}]
}

# mean delay of both chains, empty off the grid
proc rcwdrv::candidate_delay { model k h rint cint skipped_var } {
  upvar 1 $skipped_var skipped
  if { [catch { dict get [both_chains $model $k $h $rint $cint 0] delay } delay options] } {
    if { ![off_grid $options] } {
      return -options $options $delay
    }
    incr skipped
    return ""
  }
  return $delay
}

# a slew off the summary's grid, or a slew or load off the tables' grid
proc rcwdrv::off_grid { options } {
  variable repeater_off_grid
  variable repeater_table_off_grid
  set code [dict get $options -errorcode]
  return [expr {[lindex $code 0] eq "RCWDRV" && [lindex $code 1] in [list $repeater_off_grid $repeater_table_off_grid]}]
}

################################################################
# Neighbours of the chosen chain
################################################################

proc rcwdrv::repeater_neighbours { k n h sized } {
  set cmd "repeater_neighbours"
  check_repeater_count $cmd k $k
  check_repeater_count $cmd n $n
  check_repeater_positive $cmd h $h
  if { $sized ni {0 1} } {
    fail 1012 "$cmd: sized is '$sized', not 0 or 1."
  }
  set candidates [list chosen $k $n]
  if { $k > 1 } {
    lappend candidates k-1 [expr {$k - 1}] $n
  }
  lappend candidates k+1 [expr {$k + 1}] $n
  if { $sized } {
    lappend candidates h/sqrt2 $k [expr {max(1, round($h / sqrt(2.0)))}]
    lappend candidates h*sqrt2 $k [expr {max(1, round($h * sqrt(2.0)))}]
  }
  set out {}
  set seen {}
  foreach {name count copies} $candidates {
    if { "$count,$copies" in $seen } {
      continue
    }
    lappend seen "$count,$copies"
    lappend out [dict create name $name k $count n $copies]
  }
  return $out
}

################################################################
# Slew factor
################################################################

# least squares through the origin of output slew against tau
proc rcwdrv::fit_kappa { points } {
  set cmd "fit_kappa"
  if { [catch { llength $points } count] || $count < 2 } {
    fail 1018 "$cmd: a fit needs two points or more, not '[string range $points 0 60]'."
  }
  foreach point $points {
    if { [catch { dict size $point }] || ![dict exists $point slew] || ![dict exists $point tau] } {
      fail 1019 "$cmd: point '$point' is not a dict of slew and tau."
    }
    foreach key {slew tau} {
      set value [dict get $point $key]
      if { ![finite_number $value] || !($value > 0.0) } {
        fail 1019 "$cmd: $key '$value' of point '$point' is not a positive finite number."
      }
    }
  }

  set product 0.0
  set square 0.0
  foreach point $points {
    set product [expr {$product + [dict get $point slew] * [dict get $point tau]}]
    set square [expr {$square + [dict get $point tau] ** 2}]
  }
  set kappa [expr {$product / $square}]
  set worst 0.0
  foreach point $points {
    set slew [dict get $point slew]
    set worst [expr {max($worst, 100.0 * abs($slew - $kappa * [dict get $point tau]) / $slew)}]
  }
  return [dict create kappa $kappa worst_pct $worst]
}

################################################################
# Slew factor runs
################################################################

namespace eval rcwdrv {
  # the middle routing layer of each kit, where kappa is fitted and the
  # chains of the sign-off bench run
  variable repeater_layer {sky130A met3 ihp-sg13g2 Metal4}
}

rcwdrv::define_cmd_args "fit_repeaters" {-corner corner_name [-kit kit_name] [-layer name]}

# Every written driver of the kit and corner drives each kappa length
# into a copy of itself, behind an extra stage of its own that shapes
# the input edge. The ramp into that extra stage is the middle slew of
# the cell's grid, because kappa is not known yet.
proc rcwdrv::fit_repeaters { args } {
  variable repeater_layer
  variable repeater_kappa_lengths
  variable version
  package require json::write
  parse_key_args "fit_repeaters" args keys {-corner -kit -layer}
  check_argc_eq0 "fit_repeaters" $args
  lassign [keyed_kit_corner "fit_repeaters" keys] kit_name corner
  set corner_name [dict get $corner name]
  set layer [expr {[info exists keys(-layer)] ? $keys(-layer) : [dict get $repeater_layer $kit_name]}]
  set width [dict get [routing_layer "fit_repeaters" $kit_name $layer] width]
  set folder [file join $spice::build_dir $kit_name $corner_name]
  set models [read_drivers_json [file join $folder drivers.json] $kit_name $corner]
  set cells [dict keys [dict get $models cells]]
  if { $cells eq {} } {
    fail 1061 "fit_repeaters: $folder/drivers.json holds no driver model of $kit_name at $corner_name."
  }

  set tables_path [file join $folder cells.json]
  set tables [read_cell_tables_json $tables_path $kit_name $corner_name]

  # one deck a cell, one chain a length
  set kit [get_kit "fit_repeaters" $kit_name]
  set plans [dict create]
  set tasks {}
  foreach cell $cells {
    set model [repeater_model $cell [dict get $models cells $cell] "" [cell_tables $tables $tables_path $cell]]
    set bench [cell_bench $kit $corner $cell]
    set slew [lindex [dict get $model slews] [middle_index [llength [dict get $model slews]]]]
    set chains {}
    set index 0
    foreach length $repeater_kappa_lengths {
      set wire [wire_values "fit_repeaters" $kit_name $layer $width $length [dict get $corner temperature]]
      set rw [dict get $wire resistance]
      set cw [dict get $wire capacitance]
      lappend chains [dict create name l$index n 1 k 1 rw $rw cw $cw ramp $slew ramp_edge rise \
                        estimate [chain_estimate $model 1 1 $rw $cw $slew] length $length]
      incr index
    }
    dict set plans $cell [dict create model $model chains $chains]
    set name [string map {- _} "kappa_${kit_name}_${corner_name}_$cell"]
    lappend tasks $cell [list rcwdrv::simulate_chains $kit_name $bench [dict get $bench model_header] \
                           [dict get $bench netlist] $chains $name kappa/$kit_name/$corner_name]
  }
  progress "kappa of [llength $cells] drivers of $kit_name at $corner_name on $layer"
  set results [concurrently $tasks]

  # fit and file
  set entries {}
  foreach cell $cells {
    set model [dict get $plans $cell model]
    set points {}
    foreach chain [dict get $plans $cell chains] {
      set rw [dict get $chain rw]
      set cw [dict get $chain cw]
      dict for {edge figures} [dict get $results $cell [dict get $chain name]] {
        set output_edge [expr {[dict get $model inverting] ? [opposite_edge $edge] : $edge}]
        set input_slew [dict get $figures input_slew]
        lappend points [dict create length [dict get $chain length] edge $edge slew [dict get $figures end_slew] \
            tau [stage_tau $model $output_edge $input_slew 1.0 $rw $cw] input_slew $input_slew \
            delay [dict get $figures delay] \
            expression [repeater_stage_delay $model $output_edge $input_slew 1.0 $rw $cw]]
      }
    }
    set fit [fit_kappa $points]
    progress [format "%s at %s: kappa %.4f, worst slew residual %.2f%% over %d runs" $cell $corner_name \
                [dict get $fit kappa] [dict get $fit worst_pct] [llength $points]]
    lappend entries $cell [json::write object kappa [dict get $fit kappa] worst_pct [dict get $fit worst_pct] \
        points [json::write array {*}[lmap point $points {
          json::write object length_um [dict get $point length] edge [json::write string [dict get $point edge]] \
            input_slew_ps [expr {[dict get $point input_slew] * 1e12}] tau_ps [expr {[dict get $point tau] * 1e12}] \
            slew_ps [expr {[dict get $point slew] * 1e12}] delay_ps [expr {[dict get $point delay] * 1e12}] \
            expression_ps [expr {[dict get $point expression] * 1e12}]
        }]]]
  }
  set path [file join $folder repeaters.json]
  write_file_atomic $path "[json::write object \
      generator [json::write string "rcwdrv $version fit_repeaters"] \
      kit [json::write string $kit_name] corner [json::write string $corner_name] \
      temperature_c [dict get $corner temperature] vdd_v [dict get $corner voltage] \
      layer [json::write string $layer] sections $::rcwdrv::repeater_sections \
      cells [json::write object {*}$entries]]\n"
  progress "wrote $path"
  return $path
}

# Delay from the ramp to the end stage's input, slower edge, every stage
# at the ramp's slew. It only sets a run's window.
proc rcwdrv::chain_estimate { model k h rw cw slew } {
  set worst 0.0
  foreach edge {rise fall} {
    set worst [expr {max($worst, ($k + 2) * [repeater_stage_delay $model $edge $slew $h $rw $cw])}]
  }
  return $worst
}

################################################################
# Kappa file
################################################################

proc rcwdrv::read_repeaters_json { path kit_name corner_name } {
  return [read_corner_json $path "slew factors" fit_repeaters {1062 1063} {kit corner layer cells} "" \
            $kit_name $corner_name]
}

# A results file of one kit and corner: readable, a JSON object, with
# the given keys (dotted where nested), and with the kit and corner asked
# for under place ("" for the top).
proc rcwdrv::read_corner_json { path what writer ids keys place kit_name corner_name } {
  package require json
  lassign $ids missing bad
  if { ![file readable $path] } {
    fail $missing "cannot read $path; $writer writes it."
  }
  if { [catch { json::json2dict [read_text $path $what] } values] || [catch { dict size $values }] } {
    fail $bad "$path is not a JSON object."
  }
  foreach key $keys {
    if { ![dict exists $values {*}[split $key .]] } {
      fail $bad "$path has no $key."
    }
  }
  foreach {key wanted} [list kit $kit_name corner $corner_name] {
    set field [expr {$place eq "" ? $key : "$place.$key"}]
    set value [dict get $values {*}[split $field .]]
    if { $value ne $wanted } {
      fail $bad "$path holds $field $value, not $wanted."
    }
  }
  return $values
}

proc rcwdrv::cell_kappa { values path cell } {
  if { ![dict exists $values cells $cell kappa] } {
    fail 1064 "$path has no kappa of $cell; run fit_repeaters after write_drivers."
  }
  set kappa [dict get $values cells $cell kappa]
  if { ![finite_number $kappa] || !($kappa > 0.0) } {
    fail 1063 "$path holds kappa '$kappa' for $cell, not a positive number."
  }
  return $kappa
}

################################################################
# Characterised tables file
################################################################

proc rcwdrv::read_cell_tables_json { path kit_name corner_name } {
  set values [read_corner_json $path "characterised cells" write_cells_json {1028 1028} \
                {stage.kit stage.corner cells} stage $kit_name $corner_name]
  if { [catch { dict size [dict get $values cells] }] } {
    fail 1028 "cells in $path is not a JSON object."
  }
  return $values
}

# Only a cell whose characterisation passed gives its tables.
proc rcwdrv::cell_tables { values path cell } {
  if { ![dict exists $values cells $cell] } {
    fail 1029 "$path has no tables of $cell; [nearest_names $cell [dict keys [dict get $values cells]]]."
  }
  set entry [dict get $values cells $cell]
  if { [catch { dict get $entry passed } passed] || ![string is true -strict $passed] } {
    fail 1029 "$path holds tables of $cell whose characterisation did not pass (passed '$passed')."
  }
  return $entry
}

################################################################
# Report
################################################################

rcwdrv::define_cmd_args "report_repeaters" {-line layer -length um [-corner corner_name] [-kit kit_name] \
                                              [-cell cell_name]}

proc rcwdrv::report_repeaters { args } {
  variable kits
  variable repeater_unit
  parse_key_args "report_repeaters" args keys {-line -length -corner -kit -cell}
  check_argc_eq0 "report_repeaters" $args
  require_keys "report_repeaters" keys {-line -length}
  set kit_name [dict get [get_kit "report_repeaters" [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]
  set length [check_positive_float "report_repeaters" -length $keys(-length)]
  set width [dict get [routing_layer "report_repeaters" $kit_name $keys(-line)] width]
  if { [info exists keys(-corner)] } {
    set corners [list [get_corner "report_repeaters" $kit_name $keys(-corner)]]
  } else {
    set corners [dict values [dict get $kits($kit_name) corners]]
    if { $corners eq {} } {
      fail 1065 "report_repeaters: kit $kit_name has no corner; define one with define_corner."
    }
  }
  set sized [expr {![info exists keys(-cell)]}]
  set cell [expr {$sized ? [dict get $repeater_unit $kit_name] : $keys(-cell)}]

  set rows {}
  foreach corner $corners {
    set case [dict create kit $kit_name corner $corner cell $cell layer $keys(-line) length $length \
                width $width sized $sized]
    set row [repeater_case $case]
    set chain [chain_of chosen [dict get $row k] [dict get $row n] [dict get $row chains]]
    set bench [dict get $row bench]
    set name [string map {- _} "repeaters_${kit_name}_[dict get $corner name]_${cell}_[format %.0f $length]"]
    set simulated [simulate_chains $kit_name $bench [dict get $bench model_header] [dict get $bench netlist] \
                     [list $chain] $name repeaters/$kit_name/[dict get $corner name]]
    set row [repeater_scores $row [dict get $simulated chosen]]
    print_repeater_row $row
    lappend rows [dict remove $row bench model chains]
  }
  return $rows
}

# The expressions of one case: the classic optimum and the gated one,
# with the chosen chain's ramp and window.
proc rcwdrv::repeater_case { case } {
  dict with case {}
  set corner_name [dict get $corner name]
  set folder [file join $spice::build_dir $kit [dict get $corner name]]
  set drivers_path [file join $folder drivers.json]
  set models [read_drivers_json $drivers_path $kit $corner]
  if { ![dict exists $models cells $cell] } {
    if { [dict exists $models left_out $cell] } {
      fail 1066 "report_repeaters: the driver model of $cell at $corner_name is left out\
                 ([dict get $models left_out $cell])."
    }
    fail 1066 "report_repeaters: $drivers_path has no driver model of $cell;\
               [nearest_names $cell [dict keys [dict get $models cells]]]."
  }
  set kappa_path [file join $folder repeaters.json]
  set kappa [cell_kappa [read_repeaters_json $kappa_path $kit $corner_name] $kappa_path $cell]
  set tables_path [file join $folder cells.json]
  set tables [cell_tables [read_cell_tables_json $tables_path $kit $corner_name] $tables_path $cell]
  set model [repeater_model $cell [dict get $models cells $cell] $kappa $tables]
  set wire [wire_values "report_repeaters" $kit $layer $width $length [dict get $corner temperature]]
  set rint [dict get $wire resistance]
  set cint [dict get $wire capacitance]

  set classic [classic_repeaters [classic_resistance $model] [dict get $model co] $rint $cint]
  set search [repeater_search $model $rint $cint [expr {$sized ? "" : 1}]]
  set chains [dict get $search chains]
  return [dict merge $case [dict create model $model kappa $kappa rint $rint cint $cint \
      bench [cell_bench [get_kit "report_repeaters" $kit] $corner $cell] \
      classic $classic k [dict get $search k] h [dict get $search h] n [dict get $search n] \
      delay [dict get $search delay] rise [dict get $chains rise delay] fall [dict get $chains fall delay] \
      chains $chains]]
}

# The simulated chain of k stages of n copies, whose ramp gives the first
# measured stage a rising input first. Each ramp edge takes the slew
# that the expression settles to for that edge.
proc rcwdrv::chain_of { name k n chains } {
  set rise [dict get $chains rise]
  set fall [dict get $chains fall]
  return [dict create name $name n $n k $k rw [dict get $rise rw] cw [dict get $rise cw] \
            ramp [dict get $rise ramp] ramp_second [dict get $fall ramp] ramp_edge [dict get $rise ramp_edge] \
            estimate [expr {max([dict get $rise estimate], [dict get $fall estimate])}]]
}

proc rcwdrv::repeater_scores { row simulated } {
  set mean [expr {([dict get $simulated rise delay] + [dict get $simulated fall delay]) / 2.0}]
  dict set row simulated_rise [dict get $simulated rise delay]
  dict set row simulated_fall [dict get $simulated fall delay]
  dict set row simulated $mean
  dict set row error_pct [error_pct [dict get $row delay] $mean]
  dict set row rise_error_pct [error_pct [dict get $row rise] [dict get $simulated rise delay]]
  dict set row fall_error_pct [error_pct [dict get $row fall] [dict get $simulated fall delay]]
  dict set row classic_error_pct [error_pct [dict get $row classic t50] $mean]
  return $row
}

proc rcwdrv::print_repeater_row { row } {
  dict with row {}
  set sizes [expr {$sized ? "sized" : "at h = 1"}]
  puts [format "repeaters of %s (%s) on %g um of %s at %s: R %.1f ohm, C %.1f fF, kappa %.3f" \
          $cell $sizes $length $layer [dict get $corner name] $rint [expr {$cint * 1e15}] $kappa]
  puts [format "%-10s %7s %7s %4s %9s %9s %9s %9s %8s" expression k h n "T50 rise" "T50 fall" T50 simulated error]
  puts [format "%-10s %7s %7s %4s %9s %9s %9s %9s %8s" "" "" "" "" (ps) (ps) (ps) (ps) (%)]
  puts [format "%-10s %7.2f %7.2f %4s %9s %9s %9.1f %9.1f %8.1f" classic [dict get $classic k] \
          [dict get $classic h] - - - [expr {[dict get $classic t50] * 1e12}] [expr {$simulated * 1e12}] \
          $classic_error_pct]
  puts [format "%-10s %7d %7.2f %4d %9.1f %9.1f %9.1f %9.1f %8.1f" gated $k $h $n [expr {$rise * 1e12}] \
          [expr {$fall * 1e12}] [expr {$delay * 1e12}] [expr {$simulated * 1e12}] $error_pct]
  puts [format "%-10s %7d %7s %4d %9.1f %9.1f %9.1f" simulated $k - $n [expr {$simulated_rise * 1e12}] \
          [expr {$simulated_fall * 1e12}] [expr {$simulated * 1e12}]]
}

################################################################
# Neighbours
################################################################

# the neighbour of least mean delay, the first of equals
proc rcwdrv::best_neighbour { means } {
  set best ""
  dict for {name mean} $means {
    if { $name eq "chosen" } {
      continue
    }
    if { ![finite_number $mean] || !($mean > 0.0) } {
      fail 1067 "best_neighbour: chain $name has delay '$mean', not a positive number."
    }
    if { $best eq "" || $mean < [dict get $means $best] } {
      set best $name
    }
  }
  if { $best eq "" } {
    fail 1067 "best_neighbour: no neighbour beside the chosen chain ([join [dict keys $means] {, }])."
  }
  return $best
}


################################################################
# Chain scores
################################################################

# Each chain is a dict of label, k, n, its expression (a repeater_delay
# result) and its simulated figures by input edge. Every chain and edge
# is held to the bound, and the chosen chain's mean delay over both
# edges is compared with its fastest neighbour's.
proc rcwdrv::chain_scores { chains } {
  variable repeater_bound_pct
  set rows {}
  set means [dict create]
  foreach chain $chains {
    set label [dict get $chain label]
    foreach edge {rise fall} {
      set predicted [dict get $chain expression $edge delay]
      set measured [dict get $chain simulated $edge delay]
      if { ![finite_number $measured] || !($measured > 0.0) || ![finite_number $predicted] } {
        fail 1068 "chain_scores: chain $label ($edge) has expression '$predicted' and simulated '$measured';\
                   both must be finite and the simulated delay positive."
      }
      lappend rows [dict create chain $label k [dict get $chain k] n [dict get $chain n] edge $edge \
          expression $predicted simulated $measured error_pct [error_pct $predicted $measured] \
          share [miss_ratio $predicted $measured $repeater_bound_pct 0.0]]
    }
    dict set means $label [expr {([dict get $chain simulated rise delay] + [dict get $chain simulated fall delay]) / 2.0}]
  }
  if { ![dict exists $means chosen] } {
    fail 1068 "chain_scores: no chosen chain among [join [dict keys $means] {, }]."
  }
  set best [best_neighbour $means]
  return [dict create rows $rows means $means worst [worst_row $rows share] best $best \
            ratio [expr {[dict get $means chosen] / [dict get $means $best]}]]
}

# the sign-off figures, the greatest of the gated cases' worst shares
# and of their ratios
proc rcwdrv::gated_figures { scores names } {
  if { $names eq {} } {
    fail 1069 "gated_figures: no gated case."
  }
  set share ""
  set ratio ""
  foreach name $names {
    if { ![dict exists $scores $name] } {
      fail 1069 "gated_figures: case $name has no scores."
    }
    set case_share [dict get $scores $name worst share]
    set case_ratio [dict get $scores $name ratio]
    if { $share eq "" || $case_share > $share } {
      set share $case_share
    }
    if { $ratio eq "" || $case_ratio > $ratio } {
      set ratio $case_ratio
    }
  }
  return [dict create worst_share $share neighbour_ratio $ratio]
}
