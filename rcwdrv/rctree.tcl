################################################################
# rctree.tcl  RC trees, wire ladders and stage delay
################################################################

namespace eval rcwdrv {
  # 50% points of a step into a lumped RC and into a distributed line
  variable lumped_50      [expr {log(2.0)}]
  variable distributed_50 0.38

  # ngspice gates, percent
  variable ladder_limit_pct      1.0
  variable ladder_gate_sections  10
  variable lumped_limit_pct      1.0

  variable check_serial 0
}

################################################################
# Wire resistance and capacitance
################################################################

# ohms from ohms per square, um and um
proc rcwdrv::wire_resistance { rsheet width length } {
  check_positive_float "wire_resistance" rsheet $rsheet
  check_positive_float "wire_resistance" width $width
  check_nonnegative_float "wire_resistance" length $length
  return [expr {$rsheet * $length / $width}]
}

# farads from F/um2, F/um, um and um, with fringe on both edges
proc rcwdrv::wire_capacitance { area_cap edge_cap width length } {
  check_nonnegative_float "wire_capacitance" area_cap $area_cap
  check_nonnegative_float "wire_capacitance" edge_cap $edge_cap
  check_positive_float "wire_capacitance" width $width
  check_nonnegative_float "wire_capacitance" length $length
  return [expr {($area_cap * $width + 2.0 * $edge_cap) * $length}]
}

proc rcwdrv::check_nonnegative_float { cmd key value } {
  check_float $cmd $key $value
  if { $value < 0.0 } {
    fail 801 "$cmd $key must be zero or more, not $value."
  }
  return $value
}

################################################################
# RC tree
################################################################

rcwdrv::define_cmd_args "rc_tree" {root_node}
rcwdrv::define_cmd_args "rc_tree_nodes" {tree}
rcwdrv::define_cmd_args "rc_tree_add_resistor" {tree_var from_node to_node ohms}
rcwdrv::define_cmd_args "rc_tree_add_capacitance" {tree_var node farads}
rcwdrv::define_cmd_args "rc_tree_add_segment" {tree_var from_node to_node ohms farads sections}
rcwdrv::define_cmd_args "rc_tree_spice" {tree element_prefix}
rcwdrv::define_cmd_args "elmore" {tree}

# The order list holds every node after its parent, so one pass from the
# end sums the capacitance below each node and one pass from the start
# adds up the delays.
proc rcwdrv::rc_tree { root } {
  check_node_name "rc_tree" $root
  return [dict create root $root order [list $root] parent {} resistance {} \
            capacitance [dict create $root 0.0]]
}

proc rcwdrv::check_node_name { cmd name } {
  if { ![regexp {^[A-Za-z0-9_][A-Za-z0-9_.:/\[\]-]*$} $name] || [string tolower $name] in {0 gnd} } {
    fail 802 "$cmd: '$name' is not a usable SPICE node name."
  }
}

proc rcwdrv::check_tree_node { cmd tree node } {
  if { ![dict exists $tree capacitance $node] } {
    fail 803 "$cmd: node $node is not in the tree rooted at [dict get $tree root]."
  }
}

proc rcwdrv::rc_tree_nodes { tree } {
  return [dict get $tree order]
}

proc rcwdrv::rc_tree_add_resistor { tree_var from to resistance } {
  upvar 1 $tree_var tree
  check_tree_node "rc_tree_add_resistor" $tree $from
  check_node_name "rc_tree_add_resistor" $to
  check_new_node "rc_tree_add_resistor" $tree $from $to
  check_positive_float "rc_tree_add_resistor" resistance $resistance

  dict set tree parent $to $from
  dict set tree resistance $to [expr {double($resistance)}]
  dict set tree capacitance $to 0.0
  dict lappend tree order $to
  return $to
}

# A node already on the path back to the root would close a loop.
proc rcwdrv::check_new_node { cmd tree from to } {
  if { ![dict exists $tree capacitance $to] } {
    return
  }
  set node $from
  while { 1 } {
    if { $node eq $to } {
      fail 804 "$cmd: a resistor from $from to $to would close a loop."
    }
    if { ![dict exists $tree parent $node] } {
      break
    }
    set node [dict get $tree parent $node]
  }
  fail 805 "$cmd: node $to is already in the tree, below [dict get $tree parent $to]."
}

proc rcwdrv::rc_tree_add_capacitance { tree_var node capacitance } {
  upvar 1 $tree_var tree
  check_tree_node "rc_tree_add_capacitance" $tree $node
  check_nonnegative_float "rc_tree_add_capacitance" capacitance $capacitance
  dict set tree capacitance $node [expr {[dict get $tree capacitance $node] + $capacitance}]
  return $node
}

# N pi sections, each R/N between two capacitors of C/(2N). Inner nodes
# are named to.1 up to to.(N-1).
proc rcwdrv::rc_tree_add_segment { tree_var from to resistance capacitance sections } {
  upvar 1 $tree_var tree
  set cmd "rc_tree_add_segment"
  check_tree_node $cmd $tree $from
  check_positive_float $cmd resistance $resistance
  check_positive_float $cmd capacitance $capacitance
  check_positive_integer $cmd sections $sections
  set names {}
  for {set index 1} {$index < $sections} {incr index} {
    lappend names $to.$index
  }
  lappend names $to
  foreach name $names {
    check_node_name $cmd $name
    check_new_node $cmd $tree $from $name
  }

  set section_r [expr {double($resistance) / $sections}]
  set half_c [expr {double($capacitance) / (2.0 * $sections)}]
  set near $from
  foreach far $names {
    rc_tree_add_resistor tree $near $far $section_r
    rc_tree_add_capacitance tree $near $half_c
    rc_tree_add_capacitance tree $far $half_c
    set near $far
  }
  return $to
}

################################################################
# Elmore delay
################################################################

# Each resistor adds its value times the capacitance below it to the delay
# of every node below it, which is the sum of C_k times the shared path
# resistance.
proc rcwdrv::elmore { tree } {
  set order [dict get $tree order]
  set parent [dict get $tree parent]
  set resistance [dict get $tree resistance]

  # capacitance below each node
  set below [dict get $tree capacitance]
  for {set index [expr {[llength $order] - 1}]} {$index > 0} {incr index -1} {
    set node [lindex $order $index]
    set up [dict get $parent $node]
    dict set below $up [expr {[dict get $below $up] + [dict get $below $node]}]
  }

  # delay from the root down
  set delays [dict create [dict get $tree root] 0.0]
  foreach node [lrange $order 1 end] {
    dict set delays $node [expr {[dict get $delays [dict get $parent $node]]
                                 + [dict get $resistance $node] * [dict get $below $node]}]
  }
  return $delays
}

rcwdrv::define_cmd_args "worst_sink" {delays sink_nodes}

proc rcwdrv::worst_sink { delays sinks } {
  if { $sinks eq {} } {
    fail 806 "worst_sink: no sink given."
  }
  set worst ""
  foreach sink $sinks {
    if { ![dict exists $delays $sink] } {
      fail 803 "worst_sink: sink $sink is not in the tree."
    }
    set delay [dict get $delays $sink]
    if { $worst eq "" || $delay > [lindex $worst 1] } {
      set worst [list $sink $delay]
    }
  }
  return $worst
}

################################################################
# SPICE lines
################################################################

# Resistors are named R<prefix><n> and capacitors C<prefix><n>. A node
# without capacitance gets no capacitor.
proc rcwdrv::rc_tree_spice { tree prefix } {
  if { ![regexp {^\w*$} $prefix] } {
    fail 807 "rc_tree_spice: element prefix '$prefix' must be letters, digits or underscores."
  }
  set parent [dict get $tree parent]
  set resistance [dict get $tree resistance]
  set lines {}
  set count 0
  foreach node [lrange [dict get $tree order] 1 end] {
    lappend lines [format "R%s%d %s %s %.12g" $prefix [incr count] [dict get $parent $node] $node \
                     [dict get $resistance $node]]
  }
  set count 0
  foreach node [dict get $tree order] {
    set value [dict get $tree capacitance $node]
    if { $value > 0.0 } {
      lappend lines [format "C%s%d %s 0 %.12g" $prefix [incr count] $node $value]
    }
  }
  return [join $lines "\n"]
}

################################################################
# Stage delay
################################################################

proc rcwdrv::stage_delay { ro cp r c cl } {
  variable lumped_50
  variable distributed_50
  return [expr {$lumped_50 * $ro * ($cp + $c + $cl) + $r * ($distributed_50 * $c + $lumped_50 * $cl)}]
}

rcwdrv::define_cmd_args "report_stage_delay" {-ro ohms [-cp farads] [-r ohms] [-c farads] [-load farads]}

proc rcwdrv::report_stage_delay { args } {
  set cmd "report_stage_delay"
  parse_key_args $cmd args keys {-ro -cp -r -c -load}
  check_argc_eq0 $cmd $args
  require_keys $cmd keys {-ro}
  check_positive_float $cmd -ro $keys(-ro)
  foreach key {-cp -r -c -load} {
    if { ![info exists keys($key)] } {
      set keys($key) 0.0
    }
    check_nonnegative_float $cmd $key $keys($key)
  }
  set delay [stage_delay $keys(-ro) $keys(-cp) $keys(-r) $keys(-c) $keys(-load)]
  puts [format "stage delay %.4g ps" [expr {$delay * 1e12}]]
  return $delay
}

################################################################
# ngspice checks
################################################################

proc rcwdrv::within_limit { error_pct limit_pct } {
  return [expr {abs($error_pct) <= $limit_pct}]
}

proc rcwdrv::ladder_verdict { error_pct } {
  variable ladder_limit_pct
  return [within_limit $error_pct $ladder_limit_pct]
}

proc rcwdrv::lumped_verdict { error_pct } {
  variable lumped_limit_pct
  return [within_limit $error_pct $lumped_limit_pct]
}

proc rcwdrv::error_pct { value reference } {
  return [expr {100.0 * ($value - $reference) / $reference}]
}

# A step into the tree from node in, with the 50% delay measured at far.
# The run lasts five time constants of the whole line at a fixed step of
# a thousandth of one.
proc rcwdrv::rc_line_deck { name title tree far time_constant } {
  return [rc_text_deck $name $title [rc_tree_spice $tree w] $far $time_constant]
}

# the same deck around any circuit lines from node in to far
proc rcwdrv::rc_text_deck { name title lines far time_constant } {
  set step [expr {$time_constant / 1000.0}]
  set text [spice::fill [spice::template rc_line.sp] [dict create \
      title $title ladder $lines far $far \
      t_start $step t_end [expr {2.0 * $step}] \
      step [format %.6g $step] stop [format %.6g [expr {5.0 * $time_constant}]]] "rc_line.sp"]
  return [dict create name $name text $text measures {delay}]
}

# With no source resistance the source drives the line directly.
proc rcwdrv::ladder_tree { source_resistance resistance capacitance load sections } {
  set tree [rc_tree in]
  set near in
  if { $source_resistance > 0.0 } {
    rc_tree_add_resistor tree in near $source_resistance
    set near near
  }
  rc_tree_add_segment tree $near far $resistance $capacitance $sections
  rc_tree_add_capacitance tree far $load
  return $tree
}

rcwdrv::define_cmd_args "ladder_convergence" {[-kit kit_name] -resistance ohms -capacitance farads \
                                        [-load farads] [-source_resistance ohms] \
                                        [-sections counts] [-reference count]}

proc rcwdrv::ladder_convergence { args } {
  variable ladder_gate_sections
  variable check_serial
  set cmd "ladder_convergence"
  parse_key_args $cmd args keys {-kit -resistance -capacitance -load -source_resistance -sections -reference}
  check_argc_eq0 $cmd $args
  require_keys $cmd keys {-resistance -capacitance}
  set kit_name [dict get [get_kit $cmd [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]
  set resistance [check_positive_float $cmd -resistance $keys(-resistance)]
  set capacitance [check_positive_float $cmd -capacitance $keys(-capacitance)]
  set load [expr {[info exists keys(-load)] ? $keys(-load) : 0.0}]
  set source [expr {[info exists keys(-source_resistance)] ? $keys(-source_resistance) : 0.0}]
  check_nonnegative_float $cmd -load $load
  check_nonnegative_float $cmd -source_resistance $source
  set counts [expr {[info exists keys(-sections)] ? $keys(-sections) : {1 2 5 10}}]
  set reference [expr {[info exists keys(-reference)] ? $keys(-reference) : 200}]
  if { $counts eq {} } {
    fail 808 "$cmd -sections needs at least one count."
  }
  foreach count $counts {
    check_positive_integer $cmd -sections $count
  }
  check_positive_integer $cmd -reference $reference
  set counts [lsort -integer -unique [concat $counts $ladder_gate_sections]]
  if { $reference <= [lindex $counts end] } {
    fail 809 "$cmd -reference $reference must exceed every count of -sections ([join $counts {, }])."
  }

  # one batch, the reference last
  set time_constant [expr {($source + $resistance) * ($capacitance + $load)}]
  set label [format "rs %.6g r %.6g c %.6g cl %.6g" $source $resistance $capacitance $load]
  set serial [incr check_serial]
  set decks {}
  foreach count [concat $counts $reference] {
    set tree [ladder_tree $source $resistance $capacitance $load $count]
    lappend decks [rc_line_deck ladder${serial}_n$count "ladder of $count sections, $label" \
                     $tree far $time_constant]
  }
  set results [spice::run $decks -kit $kit_name -stage ladder]

  set reference_delay [dict get $results ladder${serial}_n$reference delay]
  set rows {}
  foreach count $counts {
    set delay [dict get $results ladder${serial}_n$count delay]
    set error [error_pct $delay $reference_delay]
    lappend rows [dict create sections $count delay_s $delay error_pct $error]
    if { $count == $ladder_gate_sections } {
      set gate_error $error
    }
  }
  return [dict create rows $rows reference_sections $reference reference_delay_s $reference_delay \
            gate_sections $ladder_gate_sections gate_error_pct $gate_error \
            pass [ladder_verdict $gate_error]]
}

rcwdrv::define_cmd_args "lumped_step_check" {[-kit kit_name] -resistance ohms -capacitance farads}

proc rcwdrv::lumped_step_check { args } {
  variable check_serial
  set cmd "lumped_step_check"
  parse_key_args $cmd args keys {-kit -resistance -capacitance}
  check_argc_eq0 $cmd $args
  require_keys $cmd keys {-resistance -capacitance}
  set kit_name [dict get [get_kit $cmd [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]
  set resistance [check_positive_float $cmd -resistance $keys(-resistance)]
  set capacitance [check_positive_float $cmd -capacitance $keys(-capacitance)]

  set tree [rc_tree in]
  rc_tree_add_resistor tree in far $resistance
  rc_tree_add_capacitance tree far $capacitance
  set name lumped[incr check_serial]
  set title [format "step into lumped r %.6g c %.6g" $resistance $capacitance]
  set deck [rc_line_deck $name $title $tree far [expr {$resistance * $capacitance}]]
  set simulated [dict get [spice::run [list $deck] -kit $kit_name -stage lumped_step] $name delay]

  set predicted [stage_delay $resistance 0.0 0.0 0.0 $capacitance]
  set error [error_pct $predicted $simulated]
  return [dict create simulated $simulated predicted $predicted error_pct $error \
            pass [lumped_verdict $error]]
}
