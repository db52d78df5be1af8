################################################################
# score.tcl  driver models scored at unseen points
################################################################

namespace eval rcwdrv {
  # the specification's unseen-point bound
  variable unseen_bound_pct 5.0
  variable unseen_bound_ps  2.0

  # shortest and longest wire (um), lightest and heaviest load (F)
  variable unseen_lengths  {100.0 5000.0}
  variable unseen_loads    {2e-15 200e-15}
  variable unseen_sections 50

  # upper ends of the share histogram's bins, the last bin open
  variable share_bins {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}

  # The rail check compares two runs to 0.01%, below the step noise of
  # the characterisation's step limit (0.06% on a 3 ns edge), so its
  # runs take at most a 5000th of the run a step.
  variable rail_steps_per_run 5000

  # Each block costs a walk and a digest of the model files it reaches,
  # about 1 s on sky130A, so a block holds the points of three slews.
  variable slews_per_block 3
}

################################################################
# Scored points
################################################################

# midpoint of every slew interval, the last included
proc rcwdrv::scored_slews { slews } {
  if { [llength $slews] < 2 } {
    fail 961 "scored slews need a grid of two slews or more, not '$slews'."
  }
  foreach slew $slews {
    if { ![finite_number $slew] || !($slew > 0.0) } {
      fail 961 "the slew grid holds '$slew', not a positive number."
    }
  }
  set middles {}
  foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] {
    if { !($high > $low) } {
      fail 961 "the slew grid is not rising ($low, then $high)."
    }
    lappend middles [expr {($low + $high) / 2.0}]
  }
  return $middles
}

proc rcwdrv::geometric_middle { low high } {
  return [expr {sqrt($low * $high)}]
}

# the 3 x 3 set of lengths and loads at each scored slew
proc rcwdrv::scored_points { slews } {
  variable unseen_lengths
  variable unseen_loads
  lassign $unseen_lengths short long
  lassign $unseen_loads light heavy
  set lengths [list $short [geometric_middle $short $long] $long]
  set loads [list $light [geometric_middle $light $heavy] $heavy]
  set points {}
  foreach slew [scored_slews $slews] {
    foreach length $lengths {
      foreach load $loads {
        lappend points [dict create slew $slew length $length load $load]
      }
    }
  }
  return $points
}

################################################################
# Shares of the bound
################################################################

proc rcwdrv::error_share { model reference } {
  variable unseen_bound_pct
  variable unseen_bound_ps
  foreach value [list $model $reference] {
    if { ![finite_number $value] } {
      fail 962 "error share of '$model' against '$reference': not a finite number."
    }
  }
  return [miss_ratio $model $reference $unseen_bound_pct $unseen_bound_ps]
}

# Each row gets the share of its delay and of its slew, and the larger
# of the two as its share.
proc rcwdrv::share_rows { rows } {
  set out {}
  foreach row $rows {
    set delay [error_share [dict get $row delay_model] [dict get $row delay_reference]]
    set slew [error_share [dict get $row slew_model] [dict get $row slew_reference]]
    lappend out [dict merge $row [dict create delay_share $delay slew_share $slew \
                                    share [expr {max($delay, $slew)}]]]
  }
  return $out
}

# the row of the largest share, the first of equals
proc rcwdrv::worst_share_row { rows } {
  if { $rows eq {} } {
    fail 963 "no scored rows to take the worst share from."
  }
  return [worst_row $rows share]
}

# Bins hold shares up to and including their upper end. The last bin
# holds every share over the bound.
proc rcwdrv::share_histogram { shares } {
  variable share_bins
  set counts [lrepeat [expr {[llength $share_bins] + 1}] 0]
  foreach share $shares {
    if { ![finite_number $share] || $share < 0.0 } {
      fail 964 "share histogram: '$share' is not a share."
    }
    set bin [llength $share_bins]
    set index 0
    foreach upper $share_bins {
      if { $share <= $upper } {
        set bin $index
        break
      }
      incr index
    }
    lset counts $bin [expr {[lindex $counts $bin] + 1}]
  }
  set bins {}
  set low 0.0
  foreach upper [concat $share_bins Inf] count $counts {
    lappend bins [list $low $upper $count]
    set low $upper
  }
  return $bins
}

proc rcwdrv::median { values } {
  if { $values eq {} } {
    fail 965 "median of no values."
  }
  foreach value $values {
    if { ![finite_number $value] } {
      fail 965 "median: '$value' is not a finite number."
    }
  }
  set sorted [lsort -real $values]
  set count [llength $sorted]
  set half [expr {$count / 2}]
  if { $count % 2 } {
    return [lindex $sorted $half]
  }
  return [expr {([lindex $sorted $half-1] + [lindex $sorted $half]) / 2.0}]
}

################################################################
# Pending rows
################################################################

# Rows rcwdrv:PART:ITEM/CORNER as the part's reader takes them, each
# with its item (as cell), corner, worst share, reason and line. A row
# must name an item that some kit scores.
proc rcwdrv::read_pending_rows { path cells corners {part drivers} } {
  variable pending_parts
  set noun [lindex [dict get $pending_parts $part] 2]
  set rows {}
  dict for {key row} [read_pending_items $path $part $cells $corners] {
    lassign $key cell corner
    set number [dict get $row line]
    if { $cell ni $cells } {
      fail 966 "$path:$number: the pending row of $cell/$corner names a $noun that no kit scores;\
                [nearest_names $cell $cells]."
    }
    set reason [dict get $row reason]
    regexp {^worst (\S+)} $reason -> share
    lappend rows [dict create cell $cell corner $corner share $share reason $reason line $number]
  }
  return $rows
}

# The gated worst share leaves out every cell with a pending row, so a
# cell over the bound with no row fails the sign-off row through that
# figure, and the row it lacks is given as it must be written, with the
# place of the cell's worst point. A row on a cell within the bound is a
# problem, which stops the bench.
proc rcwdrv::pending_verdict { shares places rows corner {part drivers} } {
  variable pending_parts
  set noun [lindex [dict get $pending_parts $part] 2]
  set pending [dict create]
  foreach row $rows {
    if { [dict get $row corner] eq $corner } {
      dict set pending [dict get $row cell] $row
    }
  }
  set worst ""
  set problems {}
  set missing {}
  foreach cell [lsort [dict keys $shares]] {
    set share [dict get $shares $cell]
    if { [dict exists $pending $cell] } {
      if { $share <= 1.0 } {
        lappend problems [format "the pending row of %s/%s stands, but the %s is within the bound (worst %.2f)." \
                            $cell $corner $noun $share]
      }
      continue
    }
    if { $share > 1.0 } {
      lappend missing [format "rcwdrv:%s:%s/%s   worst %.2f of the bound (%s)" $part $cell $corner $share \
                         [dict get $places $cell]]
    }
    if { $worst eq "" || $share > $worst } {
      set worst $share
    }
  }
  foreach cell [dict keys $pending] {
    if { ![dict exists $shares $cell] } {
      lappend problems "the pending row of $cell/$corner names a $noun that this kit does not score."
    }
  }
  return [dict create worst $worst problems $problems missing $missing \
            pending [lsort [dict keys $pending]]]
}

################################################################
# Linear interpolation
################################################################

# Within the axis only, which must rise. A point within a billionth of
# the span beyond an end is taken as that end, because a slew converted
# between ns, ps and s can land a rounding step outside.
proc rcwdrv::interpolate_linear { xs ys x } {
  if { [llength $xs] < 2 || [llength $xs] != [llength $ys] } {
    fail 967 "linear interpolation needs two points or more and as many values ([llength $xs] and [llength $ys])."
  }
  foreach low [lrange $xs 0 end-1] high [lrange $xs 1 end] {
    if { !($high > $low) } {
      fail 967 "linear interpolation: the axis is not rising ($low, then $high)."
    }
  }
  set first [lindex $xs 0]
  set last [lindex $xs end]
  set slack [expr {1e-9 * ($last - $first)}]
  if { !($x >= $first - $slack) || !($x <= $last + $slack) } {
    fail 967 "linear interpolation: $x lies outside the axis ($first to $last)."
  }
  set x [expr {min(max($x, $first), $last)}]
  set index [axis_interval $xs $x]
  set x0 [lindex $xs $index]
  set x1 [lindex $xs $index+1]
  set y0 [lindex $ys $index]
  set y1 [lindex $ys $index+1]
  return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

################################################################
# Wire benches
################################################################

# N pi sections from node from to node to
proc rcwdrv::wire_tree { from to resistance capacitance sections } {
  set tree [rc_tree $from]
  rc_tree_add_segment tree $from $to $resistance $capacitance $sections
  return $tree
}

# The circuit is the arc deck's, with the cell and its wire in place of
# the cell alone, so the arc run's stimulus and measures serve unchanged.
proc rcwdrv::wire_circuit { bench title header netlist lines } {
  set vdd [dict get $bench vdd]
  return [spice::fill [spice::template arc_deck.sp] [dict create \
      title $title header $header netlist $netlist supplies "Vsupply vdd 0 $vdd" vdd $vdd \
      input in output out load 1f dut $lines] "arc_deck.sp"]
}

# instance of the cell or of a model with the cell's ports
proc rcwdrv::cell_instance { bench name input output {subckt ""} {parameters ""} } {
  if { $subckt ne "" } {
    set bench [dict replace $bench cell $subckt]
  }
  return [string trimright "[instance_line $bench $name $input $output] $parameters"]
}

# every element of the ladder set to the tree's values
proc rcwdrv::tree_alters { tree } {
  set lines {}
  foreach line [split [rc_tree_spice $tree w] "\n"] {
    lappend lines "alter [string tolower [lindex $line 0]] = [lindex $line end]"
  }
  return [join $lines "\n"]
}

# The window after each edge is the characterisation's settle factor
# times the estimated delay to the far end.
proc rcwdrv::wire_window { bench slew estimate } {
  variable settle_factor
  return [run_window $bench $slew [expr {$settle_factor * $estimate}]]
}

# One block of points, each {name slew load tree window}, with a tree
# of the circuit's shape or none where the circuit's wire stays. A
# block sets its wire before its first point and again only where the
# wire changes, because every alter is a command of its own. It never
# relies on an earlier block, which may have come from the cache.
proc rcwdrv::wire_block { bench points } {
  set text ""
  set measures {}
  set previous ""
  foreach point $points {
    dict with point {}
    if { $tree ne "" && $tree ne $previous } {
      append text [tree_alters $tree] "\n"
    }
    set previous $tree
    append text [arc_run $bench $name $slew $load $window 0]
    lappend measures d1_$name s1_$name e1_$name d2_$name s2_$name e2_$name
  }
  return [list $text $measures]
}

# delay and slew of each output edge, the slew as Liberty gives it
proc rcwdrv::edge_figures { bench measured name where } {
  check_settled $bench $measured $name $where
  set first_rises [logic_value [dict get $bench function] [dict get $bench input] 1]
  set derate [dict get $bench header slew_derate_from_library]
  set figures [dict create]
  foreach number {1 2} edge [expr {$first_rises ? {rise fall} : {fall rise}}] {
    dict set figures $edge [dict create delay [dict get $measured d${number}_$name] \
                              slew [expr {[dict get $measured s${number}_$name] / $derate}]]
  }
  return $figures
}

# the point with its largest step a given share of its run
proc rcwdrv::fine_step { bench point steps } {
  set window [dict get $point window]
  dict set window max_step [expr {[dict get [arc_times $bench [dict get $point slew] $window] stop] / $steps}]
  return [dict replace $point window $window]
}

# Runs the points in one block of the session, and gives the edge
# figures of each point by name.
proc rcwdrv::run_wire_block { bench session tag points } {
  lassign [wire_block $bench $points] text measures
  set measured [spice::session_run $session $tag $text $measures]
  set figures [dict create]
  foreach point $points {
    set name [dict get $point name]
    dict set figures $name [edge_figures $bench $measured $name "block $tag of session $session"]
  }
  return $figures
}

# One session of a cell's circuit, its blocks run in order. Blocks are
# tag and point list pairs.
proc rcwdrv::run_wire_session { name circuit kit_name stage bench blocks } {
  set figures [dict create]
  spice::with_session $name $circuit $kit_name $stage {
    foreach {tag points} $blocks {
      set figures [dict merge $figures [run_wire_block $bench $name $tag $points]]
    }
  }
  progress "$name: [dict size $figures] points"
  return $figures
}

################################################################
# Delay estimate
################################################################

# Far-end delay of a point from the cell's characterised tables: the
# slower edge at the slew and the lightest load, plus the stage delay of
# the wire and load behind Vdd / (2 Isat). It only sets a run's window.
proc rcwdrv::unseen_estimate { entry vdd slew wire_r wire_c load } {
  set slews [lmap value [dict get $entry slews_ns] {expr {$value * 1e-9}}]
  set loads [lmap value [dict get $entry loads_pf] {expr {$value * 1e-12}}]
  set light 0.0
  foreach name {cell_rise cell_fall} {
    set table [lmap row [dict get $entry delay_tables_ns $name] {
      lmap value $row {expr {$value * 1e-9}}
    }]
    set light [expr {max($light, [bilinear $slews $loads $table $slew [lindex $loads 0]])}]
  }
  set current [expr {min([dict get $entry isat_high_a], [dict get $entry isat_low_a])}]
  if { !($current > 0.0) } {
    fail 968 "cell entry without an output current (isat_high_a, isat_low_a)."
  }
  set resistance [expr {$vdd / (2.0 * $current)}]
  return [expr {$light + [stage_delay $resistance 0.0 $wire_r $wire_c $load]}]
}

################################################################
# Thevenin ramp
################################################################

# The ramp's 50% point follows the input's by b(s) - 0.69 R Cp. The
# input starts late enough that the ramp never starts before zero.
proc rcwdrv::thevenin_times { ramp shift } {
  set t_in [expr {10e-12 + max(0.0, -$shift)}]
  return [dict create t_in $t_in t_out [expr {$t_in + $shift}]]
}

# One output edge of a point. The model holds resistance, cp, co and b
# for the edge in SI units.
proc rcwdrv::thevenin_block { bench tag point edge model } {
  variable lumped_50
  variable settle_factor
  variable steps_per_run
  dict with point {}
  set vdd [dict get $bench vdd]
  set levels [bench_levels $bench]
  set resistance [dict get $model resistance]
  set cp [dict get $model cp]
  set ramp [full_ramp $bench $slew]
  set shift [expr {[dict get $model b] - $lumped_50 * $resistance * $cp}]
  set times [thevenin_times $ramp $shift]
  set estimate [expr {[stage_delay $resistance $cp $wire_r $wire_c $load]}]
  set settle [expr {$settle_factor * $estimate}]
  set stop [expr {max([dict get $times t_in], [dict get $times t_out]) + $ramp + $settle}]

  set output_rises [expr {$edge eq "rise"}]
  set input_rises [expr {[dict get $bench sense] eq "positive_unate" ? $output_rises : !$output_rises}]
  set in_edge [expr {$input_rises ? "rise" : "fall"}]
  set lower [dict get $levels slew_lower_threshold_pct_$edge]
  set upper [dict get $levels slew_upper_threshold_pct_$edge]
  set values [dict create tag $tag slew [format %.4e $slew] load [format %.4e $load] edge $edge \
      in_edge $in_edge resistance [format %.6e $resistance] cp [format %.6e $cp] \
      co [format %.6e [dict get $model co]] \
      in_from [expr {$input_rises ? 0 : $vdd}] in_to [expr {$input_rises ? $vdd : 0}] \
      out_from [expr {$output_rises ? 0 : $vdd}] out_to [expr {$output_rises ? $vdd : 0}] \
      t_in [format %.6e [dict get $times t_in]] t_out [format %.6e [dict get $times t_out]] \
      ramp [format %.6e $ramp] width [format %.6e $stop] period [format %.6e [expr {2.0 * $stop}]] \
      step [format %.4e [expr {$stop / 1000.0}]] stop [format %.6e $stop] \
      max_step [format %.4e [expr {$stop / $steps_per_run}]] \
      t_end [format %.6e [expr {$stop - 0.01 * $settle}]] \
      v_in [dict get $levels input_threshold_pct_$in_edge] v_out [dict get $levels output_threshold_pct_$edge] \
      v_start [expr {$output_rises ? $lower : $upper}] v_end [expr {$output_rises ? $upper : $lower}]]
  return [list [spice::fill [spice::template unseen_thevenin.ctl] $values unseen_thevenin.ctl] \
            [list d_$tag s_$tag e_$tag]]
}

proc rcwdrv::thevenin_circuit { bench title tree } {
  return [spice::fill [spice::template unseen_thevenin.sp] [dict create title $title \
      vdd [dict get $bench vdd] co 1f resistance 1k cp 1f ladder [rc_tree_spice $tree w]] \
      "unseen_thevenin.sp"]
}

# delay and slew of one edge, the output settled at its rail
proc rcwdrv::thevenin_figures { bench measured tag edge where } {
  set vdd [dict get $bench vdd]
  set target [expr {$edge eq "rise" ? $vdd : 0.0}]
  set value [dict get $measured e_$tag]
  if { abs($value - $target) > 0.02 * $vdd } {
    fail 969 "[dict get $bench cell] $tag of $where: the Thevenin output ends at $value V,\
              not within 2% of $target V."
  }
  return [dict create delay [dict get $measured d_$tag] \
            slew [expr {[dict get $measured s_$tag] / [dict get $bench header slew_derate_from_library]}]]
}

################################################################
# Sign-off inputs
################################################################

# values of SIGNOFF_CORNER, _VDD, _TEMP, _HEADER, _NETLIST and _DIR
proc rcwdrv::signoff_environment { environment } {
  set values [dict create]
  foreach name {CORNER VDD TEMP HEADER NETLIST DIR} {
    if { ![dict exists $environment SIGNOFF_$name] || [dict get $environment SIGNOFF_$name] eq "" } {
      fail 970 "SIGNOFF_$name is not set; the bench runs under 'signoff run'."
    }
    dict set values [string tolower $name] [dict get $environment SIGNOFF_$name]
  }
  return $values
}

# the project's own corner of that name, at the same supply and temperature
proc rcwdrv::signoff_corner { kit_name values } {
  set corner [get_corner "signoff_corner" $kit_name [dict get $values corner]]
  foreach {key field} {vdd voltage temp temperature} {
    set given [dict get $values $key]
    set own [dict get $corner $field]
    if { ![finite_number $given] || abs($given - $own) > 1e-9 * max(1.0, abs($own)) } {
      fail 971 "SIGNOFF_[string toupper $key] is '$given' at corner [dict get $corner name] of $kit_name,\
                where the project's corner has $field $own."
    }
  }
  return $corner
}

# A model or sign-off netlist must give the cell the kit's ports in the
# kit's order, because every instance line is written from them.
proc rcwdrv::check_model_ports { bench path subckt what } {
  set ports [read_subckt_ports $path $subckt]
  if { $ports ne [dict get $bench ports] } {
    fail 974 "$what $subckt in $path has ports '$ports', not the kit's '[dict get $bench ports]'."
  }
}

# The models left out of the written files must be the cells that
# pending rows name at this corner.
proc rcwdrv::check_left_out { left_out rows corner cells where } {
  set named [lsort [lmap row $rows {
    expr {[dict get $row corner] eq $corner && [dict get $row cell] in $cells ? [dict get $row cell] : [continue]}
  }]]
  if { [lsort $left_out] ne $named } {
    fail 973 "$where leaves out '[join [lsort $left_out] {, }]', while the pending rows name\
              '[join $named {, }]' at $corner; run 'make' again."
  }
}

################################################################
# Sessions
################################################################

# tag and point list pairs, the slew groups taken in order
proc rcwdrv::slew_blocks { points } {
  variable slews_per_block
  set blocks [dict create]
  foreach point $points {
    dict lappend blocks s[expr {[dict get $point group] / $slews_per_block}] $point
  }
  return $blocks
}

# blocks in order over at most count sessions, as even as whole blocks allow
proc rcwdrv::split_blocks { blocks count } {
  check_positive_integer "split_blocks" count $count
  set tags [dict keys $blocks]
  set count [expr {max(1, min($count, [llength $tags]))}]
  set parts {}
  set first 0
  for { set part 0 } { $part < $count } { incr part } {
    set last [expr {($part + 1) * [llength $tags] / $count - 1}]
    set blocks_of_part {}
    foreach tag [lrange $tags $first $last] {
      lappend blocks_of_part $tag [dict get $blocks $tag]
    }
    lappend parts $blocks_of_part
    set first [expr {$last + 1}]
  }
  return $parts
}

################################################################
# Linear models, rail resistors and kit tables
################################################################

# Thevenin values of one kind (fit or guess) and output edge in SI
# units, from a summary in the units of drivers.json, with b(s) at the
# slew.
proc rcwdrv::thevenin_model { summary kind edge slew } {
  set resistance_key [dict get {fit ro_%s_mid_ohm guess guess_%s_ohm} $kind]
  set fields [list [format $resistance_key $edge] cp_${edge}_ff co_ff]
  foreach field [concat $fields slews_ps b_${edge}_ps] {
    if { ![dict exists $summary $field] } {
      fail 977 "the driver summary has no $field."
    }
  }
  lassign [lmap field $fields {dict get $summary $field}] resistance cp co
  foreach field $fields value [list $resistance $cp $co] {
    if { ![finite_number $value] || $value < 0.0 || ($field eq [lindex $fields 0] && $value == 0.0) } {
      fail 977 "the driver summary's $field is '$value'."
    }
  }
  set b [interpolate_linear [dict get $summary slews_ps] [dict get $summary b_${edge}_ps] [expr {$slew * 1e12}]]
  return [dict create resistance [expr {double($resistance)}] cp [expr {$cp * 1e-15}] \
            co [expr {$co * 1e-15}] b [expr {$b * 1e-12}]]
}

# Each row gets the Thevenin figures of both kinds, with their errors
# in percent against the row's reference. Gives the rows and the worst
# error of each kind over delays and slews, and over delays alone.
proc rcwdrv::thevenin_scores { rows linear } {
  set worst [dict create fit 0.0 guess 0.0]
  set worst_delay [dict create fit 0.0 guess 0.0]
  set scored {}
  foreach row $rows {
    foreach kind {fit guess} {
      set figures [dict get $linear [dict get $row point] $kind [dict get $row edge]]
      foreach figure {delay slew} {
        set error [error_pct [dict get $figures $figure] [dict get $row ${figure}_reference]]
        dict set row thevenin_$kind $figure [dict get $figures $figure]
        dict set row thevenin_$kind ${figure}_error_pct $error
        dict set worst $kind [expr {max([dict get $worst $kind], abs($error))}]
        if { $figure eq "delay" } {
          dict set worst_delay $kind [expr {max([dict get $worst_delay $kind], abs($error))}]
        }
      }
    }
    lappend scored $row
  }
  return [dict create rows $scored worst $worst worst_delay $worst_delay]
}

# Delay change of each point and edge in percent, from the run at the
# lower rail resistance to the one at the higher, and the largest.
proc rcwdrv::rail_shifts { low high } {
  set rows {}
  set worst 0.0
  dict for {point edges} $low {
    foreach edge {rise fall} {
      set before [dict get $edges $edge delay]
      set after [dict get $high $point $edge delay]
      set shift [expr {abs([error_pct $after $before])}]
      set worst [expr {max($worst, $shift)}]
      lappend rows [dict create point $point edge $edge low [dict get $edges $edge] \
                      high [dict get $high $point $edge] shift_pct $shift]
    }
  }
  return [dict create worst $worst rows $rows]
}

# Driver-only figures against the kit's tables at each kit point, the
# kit's values in ns, the errors in percent.
proc rcwdrv::kit_table_errors { cell tables points figures } {
  set rows {}
  foreach point $points {
    set measured [dict get $figures [dict get $point name]]
    foreach {table edge figure} {cell_rise rise delay cell_fall fall delay
                                 rise_transition rise slew fall_transition fall slew} {
      set kit [expr {1e-9 * [liberty_table_value [dict get $tables $table] [dict get $point kit_slew] \
                               [dict get $point kit_load] "$cell $table"]}]
      set model [dict get $measured $edge $figure]
      lappend rows [dict create cell $cell table $table slew [dict get $point kit_slew] \
                      load [dict get $point kit_load] kit $kit model $model error_pct [error_pct $model $kit]]
    }
  }
  return $rows
}

# Points of every slew and load of a cell's kit tables, one block a
# slew row. The kit's slower delay at each point sets its window.
proc rcwdrv::kit_points { bench tables where } {
  set rise [dict get $tables cell_rise]
  dict for {name table} $tables {
    foreach axis {slews loads} {
      if { [dict get $table $axis] ne [dict get $rise $axis] } {
        fail 975 "$where: the $name table has other $axis than the cell_rise table."
      }
    }
  }
  set points {}
  set blocks [dict create]
  set index 0
  foreach slew [dict get $rise slews] row_rise [dict get $rise values] \
          row_fall [dict get $tables cell_fall values] {
    foreach load [dict get $rise loads] rise_delay $row_rise fall_delay $row_fall {
      set estimate [expr {1e-9 * max($rise_delay, $fall_delay)}]
      if { !($estimate > 0.0) } {
        fail 975 "$where: the delay at $slew ns and $load pF is not positive."
      }
      set point [dict create name k$index slew [expr {$slew * 1e-9}] load [expr {$load * 1e-12}] \
                   tree "" window [wire_window $bench [expr {$slew * 1e-9}] $estimate] \
                   kit_slew $slew kit_load $load]
      dict lappend blocks k[expr {$index / [llength [dict get $rise loads]]}] $point
      lappend points $point
      incr index
    }
  }
  return [dict create points $points blocks $blocks]
}

# function of a driver followed by a buffer, in the driver's input
proc rcwdrv::chain_function { driver buffer } {
  set inner [string map {\\ \\\\ & \\&} "([dict get $driver function])"]
  return [regsub -all "\\m[dict get $buffer input]\\M" [dict get $buffer function] $inner]
}
