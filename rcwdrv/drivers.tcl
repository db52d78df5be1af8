################################################################
# drivers.tcl  stage tables and current-source driver models
################################################################

namespace eval rcwdrv {
  variable drivers
  array set drivers {}

  # current table step by kit, charge table step, pad beyond each rail
  variable driver_current_steps {sky130A 0.02 ihp-sg13g2 0.015}
  variable driver_charge_step   0.05
  variable driver_pad           0.5

  # Any frequency gives the same capacitances on both kits' models,
  # which are quasi-static. This one keeps the capacitive current well
  # above the rounding of the conductive part.
  variable driver_ac_frequency  1e6

  # The sky130 capacitances jump where drain and source change roles, at
  # a drain voltage equal to a rail. Rows on a rail are therefore run
  # this far either side and averaged, which the trapezoid rule needs and
  # which keeps rounding from picking a side.
  variable driver_rail_offset   1e-4

  variable driver_rail_resistance 1e9

  # table2d interpolates its value bilinearly at any order. The order
  # sets only the derivatives that Newton steps use, and the least order
  # took the fewest iterations in playback.
  variable driver_table_order     2

  # transistor models of each kit, as glob patterns
  variable transistor_models {
    sky130A    {sky130_fd_pr__nfet_* sky130_fd_pr__pfet_*}
    ihp-sg13g2 {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
  }
}

################################################################
# Stage splitter
################################################################

# Reads the transistors of one cell and splits them by gate net into
# inverting stages, from the input to the output. Supplies maps each
# supply port to its node, vdd or 0.
proc rcwdrv::split_stages { path cell input output supplies kit_name } {
  variable transistor_models
  set statements [cell_statements $path $cell]
  set patterns [dict get $transistor_models $kit_name]

  # one transistor a statement
  set groups [dict create]
  foreach statement $statements {
    lassign $statement line text
    set where "$path:$line"
    set words [regexp -all -inline {\S+} $text]
    set name [lindex $words 0]
    set model [lindex $words 5]
    if { ![regexp -nocase {^[xm]} $name] || [llength $words] < 6
         || ![model_matches $model $patterns] } {
      fail 902 "$where: '$text' in $cell is not a transistor of $kit_name\
                (models [join $patterns {, }])."
    }
    lassign [lrange $words 1 4] drain gate source bulk
    if { [dict exists $supplies $gate] } {
      fail 903 "$where: transistor $name of $cell has its gate on supply $gate,\
                so $cell is not a chain of inverting stages."
    }
    if { ![dict exists $supplies $bulk] } {
      fail 903 "$where: transistor $name of $cell has its bulk on $bulk, which is not a supply."
    }

    # one channel end on a supply, the other on the stage's drain net
    set drain_supply [dict exists $supplies $drain]
    set source_supply [dict exists $supplies $source]
    if { $drain_supply == $source_supply } {
      set kind [expr {$drain_supply ? "two supplies" : "two signal nets"}]
      fail 904 "$where: transistor $name of $cell joins $kind ($drain and $source),\
                so $cell is not a chain of inverting stages."
    }
    if { $drain_supply } {
      set net $source
      set supply $drain
      set side source
    } else {
      set net $drain
      set supply $source
      set side drain
    }
    set transistor [dict create name $name line $line net $net supply $supply \
                      node [dict get $supplies $supply] side $side bulk $bulk \
                      model $model parameters [lrange $words 6 end] gate $gate]
    dict lappend groups $gate $transistor
  }
  if { [dict size $groups] == 0 } {
    fail 909 "$path: $cell holds no transistors."
  }

  # one drain net a gate net, pulled both ways
  set stages [dict create]
  dict for {gate transistors} $groups {
    set first [lindex $transistors 0]
    set up 0
    set down 0
    foreach transistor $transistors {
      if { [dict get $transistor net] ne [dict get $first net] } {
        fail 905 "$path:[dict get $transistor line]: transistors on gate net $gate of $cell drive\
                  [dict get $first net] and [dict get $transistor net],\
                  so $cell is not a chain of inverting stages."
      }
      if { [dict get $transistor node] eq "0" } {
        incr down
      } else {
        incr up
      }
    }
    if { $up == 0 || $down == 0 } {
      set missing [expr {$up == 0 ? "pull-up" : "pull-down"}]
      fail 906 "$path:[dict get $first line]: gate net $gate of $cell drives [dict get $first net]\
                with no $missing transistor, so it is not an inverting stage."
    }
    dict set stages $gate [dict create gate $gate drain [dict get $first net] transistors $transistors]
  }

  # chain from the input to the output
  set chain {}
  set net $input
  while { [llength $chain] < [dict size $stages] } {
    if { ![dict exists $groups $net] || [lsearch -exact $chain [dict get $stages $net]] >= 0 } {
      fail 907 "$path: no further stage of $cell has its gate on $net (gate nets:\
                [join [dict keys $stages] {, }]), so $cell is not a chain of inverting stages\
                from $input to $output."
    }
    set stage [dict get $stages $net]
    lappend chain $stage
    set net [dict get $stage drain]
    if { $net eq $output && [llength $chain] < [dict size $stages] } {
      fail 907 "$path: $cell reaches its output $output after [llength $chain] of\
                [dict size $stages] stages, so it is not a single chain of inverting stages."
    }
  }
  if { $net ne $output } {
    fail 907 "$path: the last stage of $cell drives $net, not its output $output."
  }
  return $chain
}

proc rcwdrv::model_matches { model patterns } {
  foreach pattern $patterns {
    if { [string match $pattern $model] } {
      return 1
    }
  }
  return 0
}

# body statements of one subcircuit, with their line numbers
proc rcwdrv::cell_statements { path cell } {
  set statements [spice_statements [read_text $path "netlist"]]
  set names {}
  set body {}
  set inside 0
  foreach statement $statements {
    lassign $statement line text
    if { [regexp -nocase {^\.subckt\s+(\S+)} $text -> name] } {
      if { $inside } {
        fail 901 "$path:$start: .subckt $cell has no .ends before .subckt $name at line $line."
      }
      lappend names $name
      if { $name eq $cell } {
        set inside 1
        set start $line
      }
      continue
    }
    if { !$inside } {
      continue
    }
    if { [regexp -nocase {^\.ends} $text] } {
      return $body
    }
    lappend body $statement
  }
  if { $inside } {
    fail 901 "$path:$start: .subckt $cell has no .ends."
  }
  fail 901 "$path: no .subckt $cell; [nearest_names $cell $names]."
}

################################################################
# Stage circuits
################################################################

# Parallel transistors with the same model, parameters, nets and
# orientation are run once and their gate and drain currents multiplied
# by current-controlled sources, because the sky130 transistor
# subcircuits ignore an instance multiplier. Terminal currents are then
# those of the whole stage.
proc rcwdrv::stage_classes { stage } {
  set classes [dict create]
  foreach transistor [dict get $stage transistors] {
    set key [list [dict get $transistor model] [dict get $transistor parameters] \
               [dict get $transistor side] [dict get $transistor supply] [dict get $transistor bulk]]
    dict lappend classes $key $transistor
  }
  return [dict values $classes]
}

proc rcwdrv::stage_subckt { name stage supply_ports } {
  set lines [list ".subckt $name g d [join $supply_ports { }]"]
  foreach class [stage_classes $stage] {
    set first [lindex $class 0]
    set count [llength $class]
    set device [dict get $first name]
    set gate g
    set drain d
    if { $count > 1 } {
      set gate g_$device
      set drain d_$device
      lappend lines "* $count in parallel: [join [lmap transistor $class {dict get $transistor name}] { }]" \
        "Vgate_$device g $gate 0" "Vdrain_$device d $drain 0" \
        "Fgate_$device g 0 Vgate_$device [expr {$count - 1}]" \
        "Fdrain_$device d 0 Vdrain_$device [expr {$count - 1}]"
    }
    set supply [dict get $first supply]
    set ends [expr {[dict get $first side] eq "drain" ? [list $drain $supply] : [list $supply $drain]}]
    lappend lines [join [list $device [lindex $ends 0] $gate [lindex $ends 1] [dict get $first bulk] \
                           [dict get $first model] {*}[dict get $first parameters]] " "]
  }
  lappend lines ".ends $name"
  return [join $lines "\n"]
}

# Extraction circuit. Each stage is a subcircuit with ports g, d and the
# given supply ports, which are tied to the given nodes.
proc rcwdrv::stage_circuit { title header subckts names supply_nodes vdd } {
  set copies {}
  set index 0
  foreach name $names {
    incr index
    foreach copy {a b} {
      lappend copies "Vsg$index$copy g$copy g$index$copy 0" "Vsd$index$copy d$copy d$index$copy 0" \
        [join [list X$index$copy g$index$copy d$index$copy {*}$supply_nodes $name] " "]
    }
  }
  return [spice::fill [spice::template driver_stages.sp] [dict create title $title header $header \
      stages [join $subckts "\n\n"] vdd $vdd copies [join $copies "\n"]] "driver_stages.sp"]
}

################################################################
# Grids
################################################################

# Low, high, step and count of a grid that holds 0 V and vdd and reaches
# at least the pad beyond each rail. A fast edge into a light load lifts
# the output about 0.4 V beyond a sky130 rail, and table2d leaves its
# output unset past the last entry, so the pad is 0.5 V.
proc rcwdrv::driver_grid { vdd step } {
  variable driver_pad
  set rail_steps [expr {$vdd / $step}]
  if { abs($rail_steps - round($rail_steps)) > 1e-6 } {
    fail 921 "a table grid from 0 V to $vdd V does not hold a whole number of $step V steps."
  }
  set pad_steps [expr {int(ceil($driver_pad / $step - 1e-9))}]
  set low [expr {-$pad_steps * $step}]
  set high [expr {$vdd + $pad_steps * $step}]
  return [dict create low $low high $high step $step count [expr {round($rail_steps) + 2 * $pad_steps + 1}]]
}

proc rcwdrv::grid_axis { grid } {
  dict with grid {}
  set axis {}
  for { set index 0 } { $index < $count } { incr index } {
    lappend axis [format %.6g [expr {round(($low + $index * $step) * 1e9) / 1e9}]]
  }
  return $axis
}

################################################################
# Tables from ngspice
################################################################

# The current sweep and the AC points run as one block, so that the
# model files are hashed once for its digest. Gives the current tables
# and the capacitance tables of every stage.
proc rcwdrv::sweep_tables { session stage_count current_grid charge_grid vdd } {
  variable driver_ac_frequency
  variable driver_rail_offset
  set vectors {}
  set rows {}
  set names {}
  for { set stage 1 } { $stage <= $stage_count } { incr stage } {
    lappend vectors "let current$stage = -i(vsd${stage}a)"
    lappend rows "  let values = current$stage\[first,last\]" "  echo current$stage \$&values"
    lappend names vsg${stage}a vsd${stage}a vsg${stage}b vsd${stage}b
  }
  set text [spice::fill [spice::template driver_dc.ctl] [dict merge $current_grid \
      [dict create vectors [join $vectors "\n"] rows [join $rows "\n"]]] "driver_dc.ctl"]

  # capacitance rows, those on a rail twice
  set row_text [spice::template driver_ac_row.ctl]
  set currents [join [lmap name $names {set name "imag(i($name))"}] " "]
  set rows {}
  set index 0
  foreach drain [grid_axis $charge_grid] {
    set offsets [expr {abs($drain) < 1e-9 || abs($drain - $vdd) < 1e-9 ? [list -$driver_rail_offset $driver_rail_offset] : 0}]
    foreach offset $offsets {
      lappend rows [spice::fill $row_text [dict merge $charge_grid [dict create row $index \
          drain [format %.6g [expr {$drain + $offset}]] frequency $driver_ac_frequency currents $currents]] \
          "driver_ac_row.ctl"]
    }
    incr index
  }
  append text "\n" [spice::fill [spice::template driver_ac.ctl] [dict create rows [join $rows ""]] "driver_ac.ctl"]
  lassign [spice::session_log $session tables $text] log where
  return [list [read_currents $log $where $stage_count $current_grid] \
               [read_capacitances $log $where $stage_count $charge_grid]]
}

# One DC sweep sets every stage's current table, as rows over the drain
# voltage. Gives one table {xs ys rows} a stage.
proc rcwdrv::read_currents { log where stage_count grid } {
  set count [dict get $grid count]
  set axis [grid_axis $grid]
  set points ""
  set gates {}
  set drains {}
  set tables [dict create]
  foreach line [split $log "\n"] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
      current_points {
        set points [lindex $words 1]
      }
      current_gates {
        set gates [lrange $words 1 end]
      }
      current_row {
        lappend drains [lindex $words 2]
      }
      current[0-9]* {
        dict lappend tables [string range [lindex $words 0] 7 end] [lrange $words 1 end]
      }
    }
  }
  if { $points ne $count * $count } {
    fail 922 "$where: the sweep gives '$points' points, not $count x $count."
  }
  check_axis $axis $gates "gate voltages of the sweep" $where
  check_axis $axis $drains "drain voltages of the sweep" $where
  set out {}
  for { set stage 1 } { $stage <= $stage_count } { incr stage } {
    set rows [expr {[dict exists $tables $stage] ? [dict get $tables $stage] : {}}]
    check_printed $rows $count $count "current of stage $stage" $where
    lappend out [dict create xs $axis ys $axis rows $rows]
  }
  return $out
}

# AC at each charge grid point gives the four capacitances of every
# stage, as dicts gg gd dg dd of tables over the grid (gd is the change
# of gate charge with drain voltage).
proc rcwdrv::read_capacitances { log where stage_count grid } {
  variable driver_ac_frequency
  set count [dict get $grid count]
  set names {}
  for { set stage 1 } { $stage <= $stage_count } { incr stage } {
    lappend names vsg${stage}a vsd${stage}a vsg${stage}b vsd${stage}b
  }

  # printed rows, each a list of points in print order
  set axis [grid_axis $grid]
  set indices {}
  set drains {}
  set rows {}
  set point {}
  foreach line [split $log "\n"] {
    if { [regexp {^charge_row\s+(\S+)\s+(\S+)} $line -> index drain] } {
      if { $point ne {} } {
        fail 923 "$where: a grid point before row $index prints [llength $point] of\
                  [llength $names] currents."
      }
      lappend indices $index
      lappend drains $drain
      lappend rows {}
    } elseif { [regexp {^imag\(i\((\w+)\)\)\s*=\s*(\S+)\s*$} $line -> name value] } {
      if { $rows eq {} || $name ne [lindex $names [llength $point]] } {
        fail 923 "$where: '[string trim $line]' is out of order."
      }
      lappend point $value
      if { [llength $point] == [llength $names] } {
        lset rows end [concat [lindex $rows end] [list $point]]
        set point {}
      }
    }
  }
  if { $point ne {} } {
    fail 923 "$where: the last grid point prints [llength $point] of [llength $names] currents."
  }
  lassign [merge_rail_rows $indices $drains $rows $where] drains rows
  check_axis $axis $drains "drain voltages of the AC points" $where
  set omega [expr {2.0 * acos(-1.0) * $driver_ac_frequency}]
  set out {}
  for { set stage 0 } { $stage < $stage_count } { incr stage } {
    set tables [dict create]
    foreach key {gg dg gd dd} offset {0 1 2 3} {
      set table {}
      foreach row $rows {
        set values {}
        foreach point $row {
          set value [lindex $point [expr {4 * $stage + $offset}]]
          if { ![finite_number $value] } {
            fail 923 "$where: stage [expr {$stage + 1}] current '$value' is not a finite number."
          }
          lappend values [expr {$value / $omega}]
        }
        lappend table $values
      }
      check_printed $table $count $count "capacitance $key of stage [expr {$stage + 1}]" $where
      dict set tables $key [dict create xs $axis ys $axis rows $table]
    }
    lappend out $tables
  }
  return $out
}

# A row printed twice, either side of a rail, is the mean of both. Gives
# the drain voltages and rows in grid order.
proc rcwdrv::merge_rail_rows { indices drains rows where } {
  variable driver_rail_offset
  set merged_drains {}
  set merged_rows {}
  set at 0
  set expected 0
  while { $at < [llength $indices] } {
    set index [lindex $indices $at]
    if { $index ne $expected } {
      fail 922 "$where: AC row $index is printed where row $expected is due."
    }
    if { [lindex $indices $at+1] ne $index } {
      lappend merged_drains [lindex $drains $at]
      lappend merged_rows [lindex $rows $at]
      incr at
    } else {
      lassign [lrange $drains $at $at+1] below above
      if { ![finite_number $below] || ![finite_number $above]
           || abs($above - $below - 2.0 * $driver_rail_offset) > 1e-6 } {
        fail 922 "$where: AC row $index is printed at '$below' V and '$above' V, not either side of one voltage."
      }
      if { [llength [lindex $rows $at]] != [llength [lindex $rows $at+1]] } {
        fail 922 "$where: the two halves of AC row $index hold [llength [lindex $rows $at]] and\
                  [llength [lindex $rows $at+1]] points."
      }
      lappend merged_drains [expr {0.5 * ($below + $above)}]
      lappend merged_rows [lmap first [lindex $rows $at] second [lindex $rows $at+1] {
        lmap a $first b $second {
          if { ![finite_number $a] || ![finite_number $b] } {
            fail 923 "$where: AC row $index holds '$a' and '$b', not finite numbers."
          }
          expr {0.5 * ($a + $b)}
        }
      }]
      incr at 2
    }
    incr expected
  }
  return [list $merged_drains $merged_rows]
}

proc rcwdrv::check_axis { axis printed what where } {
  if { [llength $printed] != [llength $axis] } {
    fail 922 "$where: [llength $printed] $what printed, not [llength $axis]."
  }
  foreach expected $axis value $printed {
    if { ![finite_number $value] || abs($value - $expected) > 1e-5 } {
      fail 922 "$where: $what reach '$value' V where the grid has $expected V."
    }
  }
}

proc rcwdrv::check_printed { rows row_count column_count what where } {
  if { [llength $rows] != $row_count } {
    fail 922 "$where: [llength $rows] rows of the $what printed, not $row_count."
  }
  set index 0
  foreach row $rows {
    incr index
    if { [llength $row] != $column_count } {
      fail 922 "$where: row $index of the $what holds [llength $row] values, not $column_count."
    }
    foreach value $row {
      if { ![finite_number $value] } {
        fail 923 "$where: row $index of the $what holds '$value', not a finite number."
      }
    }
  }
}

################################################################
# Charge integration
################################################################

# Charge on a grid from its partial derivatives along x and y, zero at
# the first corner. The trapezoid rule runs along both path orders (x
# then y, y then x) and the two charges are averaged.
proc rcwdrv::integrate_charge { xs ys along_x along_y } {
  set columns [llength $xs]
  set rows [llength $ys]

  # path x then y
  set base 0.0
  set bottom [list 0.0]
  for { set i 1 } { $i < $columns } { incr i } {
    set width [expr {[lindex $xs $i] - [lindex $xs $i-1]}]
    set base [expr {$base + 0.5 * $width * ([lindex $along_x 0 $i-1] + [lindex $along_x 0 $i])}]
    lappend bottom $base
  }
  set first_path [list $bottom]
  for { set j 1 } { $j < $rows } { incr j } {
    set height [expr {[lindex $ys $j] - [lindex $ys $j-1]}]
    set row {}
    for { set i 0 } { $i < $columns } { incr i } {
      lappend row [expr {[lindex $first_path end $i]
                         + 0.5 * $height * ([lindex $along_y $j-1 $i] + [lindex $along_y $j $i])}]
    }
    lappend first_path $row
  }

  # path y then x
  set side [list 0.0]
  for { set j 1 } { $j < $rows } { incr j } {
    set height [expr {[lindex $ys $j] - [lindex $ys $j-1]}]
    lappend side [expr {[lindex $side end] + 0.5 * $height * ([lindex $along_y $j-1 0] + [lindex $along_y $j 0])}]
  }
  set charge {}
  for { set j 0 } { $j < $rows } { incr j } {
    set value [lindex $side $j]
    set row [list [expr {0.5 * ($value + [lindex $first_path $j 0])}]]
    for { set i 1 } { $i < $columns } { incr i } {
      set width [expr {[lindex $xs $i] - [lindex $xs $i-1]}]
      set value [expr {$value + 0.5 * $width * ([lindex $along_x $j $i-1] + [lindex $along_x $j $i])}]
      lappend row [expr {0.5 * ($value + [lindex $first_path $j $i])}]
    }
    lappend charge $row
  }
  return $charge
}

################################################################
# Table files
################################################################

# XSPICE table2d text: x count, y count, x axis, y axis, then one row a
# y value. Comments start with '*'.
proc rcwdrv::table2d_text { xs ys rows comments } {
  set lines [lmap comment $comments {set comment "* $comment"}]
  lappend lines [llength $xs] [llength $ys] [join [lmap value $xs {table_number $value}] " "] \
    [join [lmap value $ys {table_number $value}] " "]
  foreach row $rows {
    lappend lines [join [lmap value $row {table_number $value}] " "]
  }
  return "[join $lines "\n"]\n"
}

# a value that is not a finite number stays as it is, for the check
proc rcwdrv::table_number { value } {
  if { [finite_number $value] } {
    return [format %.7g $value]
  }
  return $value
}

rcwdrv::define_cmd_args "write_table2d" {path xs ys rows [comments]}

proc rcwdrv::write_table2d { path xs ys rows {comments {}} } {
  set text [table2d_text $xs $ys $rows $comments]
  parse_table2d $text $path
  write_file_atomic $path $text
  return $path
}

rcwdrv::define_cmd_args "read_table2d" {path}

proc rcwdrv::read_table2d { path } {
  if { ![file isfile $path] || ![file readable $path] } {
    fail 911 "cannot read table $path."
  }
  return [parse_table2d [read_text $path "table"] $path]
}

# Checks as XSPICE would read the text and more: counts of 2 or more,
# axes rising, every entry a finite number and no line left over.
# Errors name the file and line.
proc rcwdrv::parse_table2d { text path } {
  set lines {}
  set number 0
  foreach line [split [string trimright $text "\n"] "\n"] {
    incr number
    if { [string index $line 0] eq "*" || [string trim $line] eq "" } {
      continue
    }
    lappend lines [list $number [regexp -all -inline {\S+} $line]]
  }
  set fields {"x count" "y count" "x axis" "y axis"}
  if { [llength $lines] < 4 } {
    fail 912 "$path: the table ends after [llength $lines] lines, before its [lindex $fields [llength $lines]]."
  }

  # counts
  set counts {}
  foreach entry [lrange $lines 0 1] field [lrange $fields 0 1] {
    lassign $entry number words
    if { [llength $words] != 1 || ![string is integer -strict [lindex $words 0]] || [lindex $words 0] < 2 } {
      fail 912 "$path:$number: the $field is '[join $words { }]', not a whole number of 2 or more."
    }
    lappend counts [lindex $words 0]
  }
  lassign $counts x_count y_count

  # rising axes
  set axes {}
  foreach entry [lrange $lines 2 3] field [lrange $fields 2 3] size $counts {
    lassign $entry number words
    if { [llength $words] != $size } {
      fail 913 "$path:$number: the $field holds [llength $words] values, not $size."
    }
    check_table_numbers $words $path $number
    for { set index 1 } { $index < $size } { incr index } {
      if { !([lindex $words $index] > [lindex $words $index-1]) } {
        fail 915 "$path:$number: the $field does not rise at value [expr {$index + 1}]\
                  ([lindex $words $index-1], then [lindex $words $index])."
      }
    }
    lappend axes $words
  }

  # one row a y value
  set rows {}
  foreach entry [lrange $lines 4 end] {
    lassign $entry number words
    if { [llength $rows] == $y_count } {
      fail 917 "$path:$number: a row beyond the $y_count that the y count gives."
    }
    if { [llength $words] != $x_count } {
      fail 916 "$path:$number: the row holds [llength $words] values, not $x_count."
    }
    check_table_numbers $words $path $number
    lappend rows $words
  }
  if { [llength $rows] != $y_count } {
    fail 917 "$path:$number: the table ends after [llength $rows] of $y_count rows."
  }
  return [dict create xs [lindex $axes 0] ys [lindex $axes 1] rows $rows]
}

proc rcwdrv::check_table_numbers { words path number } {
  set index 0
  foreach word $words {
    incr index
    if { ![finite_number $word] } {
      fail 914 "$path:$number: value $index is '$word', not a finite number."
    }
  }
}

rcwdrv::define_cmd_args "check_deck_tables" {deck_text [where]}

# Every table2d model of a deck and of the files it includes: verbose=1,
# so that an input beyond the table is reported, and a file that reads
# as a good table. Model libraries (.lib) are not read. Gives the table
# files checked.
proc rcwdrv::check_deck_tables { text {where "deck"} } {
  return [deck_tables $text $where [pwd] {}]
}

# An include is found from the folder of the file that names it.
proc rcwdrv::deck_tables { text where folder seen } {
  set lower [string tolower $text]
  if { [string first table2d $lower] < 0 && [string first .inc $lower] < 0 } {
    return {}
  }
  set paths {}
  foreach statement [spice_statements $text] {
    lassign $statement line body
    if { [regexp -nocase {^\.inc(?:lude)?\s+["']?([^"'\s]+)} $body -> include] } {
      set include [file normalize [file join $folder $include]]
      if { $include in $seen } {
        continue
      }
      lappend seen $include
      spice::check_deck_file $include
      lappend paths {*}[deck_tables [read_text $include "included file"] $include \
                          [file dirname $include] $seen]
      continue
    }
    if { ![regexp -nocase {^\.model\s+(\S+)\s+table2d\M(.*)$} $body -> name rest] } {
      continue
    }
    if { ![regexp -nocase {\mverbose\s*=\s*1\M} $rest] } {
      fail 918 "$where, line $line: table2d model $name is not verbose=1, so an input beyond its\
                table would pass silently."
    }
    if { ![regexp -nocase {\mfile\s*=\s*"?([^"\s)]+)"?} $rest -> path] } {
      fail 918 "$where, line $line: table2d model $name names no file."
    }
    read_table2d $path
    lappend paths $path
  }
  return $paths
}

################################################################
# Extraction
################################################################

rcwdrv::define_cmd_args "extract_driver" {cell_name -corner corner_name [-kit kit_name]}

proc rcwdrv::extract_driver { args } {
  return [lindex [extract "extract_driver" $args 1] 0]
}

rcwdrv::define_cmd_args "extract_drivers" {cell_names -corner corner_name [-kit kit_name] [-jobs count]}

proc rcwdrv::extract_drivers { args } {
  return [extract "extract_drivers" $args 0]
}

# one coroutine a cell, one job pool
proc rcwdrv::extract { cmd argv single } {
  set keys_known [expr {$single ? {-corner -kit} : {-corner -kit -jobs}}]
  parse_key_args $cmd argv keys $keys_known
  set names [cell_names_argument $cmd $argv $single 931 931]
  require_keys $cmd keys {-corner}
  set kit [get_kit $cmd [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]]
  set corner [get_corner $cmd [dict get $kit name] $keys(-corner)]
  set hold ""
  if { [info exists keys(-jobs)] } {
    set hold [spice::hold_job_limit [check_positive_integer $cmd -jobs $keys(-jobs)]]
  }

  set start [clock milliseconds]
  set tasks {}
  foreach name $names {
    lappend tasks $name [list rcwdrv::extract_one $kit $corner $name]
  }
  try {
    spice::concurrently $tasks
  } finally {
    if { $hold ne "" } {
      spice::release_job_limit $hold
    }
  }
  if { [llength $names] > 1 } {
    progress "extracted [llength $names] drivers at [dict get $corner name]\
              in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
  }
  return $names
}

proc rcwdrv::extract_one { kit corner cell } {
  variable drivers
  variable driver_current_steps
  variable driver_charge_step
  set start [clock milliseconds]
  set kit_name [dict get $kit name]
  set corner_name [dict get $corner name]
  set bench [cell_bench $kit $corner $cell]
  set vdd [dict get $bench vdd]
  set supplies [dict create]
  set supply_ports {}
  foreach port [dict get $bench ports] {
    if { [dict exists $bench nodes $port] } {
      dict set supplies $port [dict get $bench nodes $port]
      lappend supply_ports $port
    }
  }
  set stages [split_stages [dict get $kit netlist] $cell [dict get $bench input] \
                [dict get $bench output] $supplies $kit_name]
  set current_grid [driver_grid $vdd [dict get $driver_current_steps $kit_name]]
  set charge_grid [driver_grid $vdd $driver_charge_step]
  progress "extracting $cell at $corner_name: [llength $stages] stage[expr {[llength $stages] == 1 ? "" : "s"}],\
            [dict get $current_grid count] x [dict get $current_grid count] current and\
            [dict get $charge_grid count] x [dict get $charge_grid count] charge points"

  # stage circuit
  set subckts {}
  set names {}
  set index 0
  foreach stage $stages {
    set name ${cell}_stage[incr index]
    lappend subckts [stage_subckt $name $stage $supply_ports]
    lappend names $name
  }
  set circuit [stage_circuit "$cell stages at $corner_name" [dict get $bench model_header] \
                 $subckts $names [dict values $supplies] $vdd]

  # one ngspice session, so the models load once
  set run "drivers/$kit_name/$corner_name/$cell"
  set session "${kit_name}_${cell}_${corner_name}_drivers"
  spice::with_session $session $circuit $kit_name $run {
    lassign [sweep_tables $session [llength $stages] $current_grid $charge_grid $vdd] currents capacitances
  }

  # Every stage is checked and every table text read back before the
  # first file is written, so a failure leaves the files of the last
  # good run as they were.
  set folder [file normalize [file join $spice::build_dir $kit_name $corner_name drivers]]
  set axes "x gate voltage (V), y drain voltage (V)"
  set records {}
  set files {}
  set index 0
  foreach stage $stages current $currents capacitance $capacitances {
    incr index
    check_stage_signs $current $capacitance $vdd "$cell at $corner_name, stage $index"
    set gate [dict get $stage gate]
    set drain [dict get $stage drain]
    set about "$cell stage $index (gate $gate, drain $drain) at $corner_name"
    set record [dict create gate $gate drain $drain transistors [llength [dict get $stage transistors]]]
    set path [file join $folder $cell.i$index.tbl]
    lappend files $path [table2d_text [dict get $current xs] [dict get $current ys] [dict get $current rows] \
        [list "$about: current delivered into the drain net (A)" $axes "from an ngspice DC sweep"]]
    dict set record current [dict create file $path table $current grid $current_grid]

    set xs [dict get $capacitance gg xs]
    set ys [dict get $capacitance gg ys]
    foreach key {gate_charge drain_charge} suffix {qg qd} along {{gg gd} {dg dd}} net [list $gate $drain] {
      lassign $along along_x along_y
      set rows [integrate_charge $xs $ys [dict get $capacitance $along_x rows] [dict get $capacitance $along_y rows]]
      set path [file join $folder $cell.$suffix$index.tbl]
      lappend files $path [table2d_text $xs $ys $rows \
          [list "$about: charge on net $net (C), zero at the first corner" $axes \
             "from ngspice AC capacitances, trapezoid rule along both path orders"]]
      dict set record $key [dict create file $path table [dict create xs $xs ys $ys rows $rows] grid $charge_grid]
    }
    lappend records $record
  }
  foreach {path text} $files {
    parse_table2d $text $path
  }
  foreach {path text} $files {
    write_file_atomic $path $text
  }

  set driver [dict create cell $cell kit $kit_name corner $corner_name vdd $vdd \
      temperature [dict get $corner temperature] ports [dict get $bench ports] \
      input [dict get $bench input] output [dict get $bench output] sense [dict get $bench sense] \
      roles [dict get $bench roles] stages $records subckt ${cell}_csm]
  set path [file join $folder $cell.sp]
  set text [csm_text $driver]
  check_deck_tables $text $path
  write_file_atomic $path $text
  dict set driver file $path
  dict set driver text $text
  dict set driver stats [spice::stage_stats $run]
  dict set driver wall_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
  set drivers($kit_name,$corner_name,$cell) $driver
  progress "$cell at $corner_name: tables and $path in [format %.1f [dict get $driver wall_seconds]] s,\
            [format %.1f [dict get $driver stats cpu_seconds]] CPU s"
  return $cell
}

# A stage pulls its drain up with its gate at the low end of the grid
# and down at the high end, and its own capacitances are positive.
proc rcwdrv::check_stage_signs { current capacitance vdd where } {
  set rows [dict get $current rows]
  set pull_up [lindex $rows 0 0]
  set pull_down [lindex $rows end end]
  if { !($pull_up > 0) || !($pull_down < 0) } {
    fail 924 "$where: the stage delivers $pull_up A with gate and drain at the low end of the grid\
              and $pull_down A at the high end, so it does not invert."
  }
  foreach key {gg dd} {
    set table [dict get $capacitance $key]
    foreach y [dict get $table ys] row [dict get $table rows] {
      foreach x [dict get $table xs] value $row {
        if { !($value > 0) } {
          fail 925 "$where: capacitance $key is $value F at gate $x V and drain $y V, not positive."
        }
      }
    }
  }
}

################################################################
# Current-source model
################################################################

# Subcircuit text of a driver record: one current and two charge tables
# a stage, the internal nets as nodes, the cell's own ports in order.
proc rcwdrv::csm_text { driver } {
  variable driver_rail_resistance
  variable driver_table_order
  set cell [dict get $driver cell]
  set roles [dict get $driver roles]
  set power ""
  set ground ""
  foreach port [dict get $driver ports] {
    if { [dict exists $roles $port] } {
      switch -- [dict get $roles $port] {
        primary_power  { set power $port }
        primary_ground { set ground $port }
      }
    }
  }
  if { $power eq "" || $ground eq "" } {
    fail 926 "$cell: no primary power and ground port among [join [dict get $driver ports] {, }]."
  }

  set parts {}
  set index 0
  set stages [dict get $driver stages]
  foreach stage $stages {
    incr index
    lappend parts [spice::fill [spice::template driver_csm_stage.sp] [dict create \
        stage $index prefix $cell order $driver_table_order \
        gate [csm_node $driver [dict get $stage gate]] drain [csm_node $driver [dict get $stage drain]] \
        current [dict get $stage current file] gate_charge [dict get $stage gate_charge file] \
        drain_charge [dict get $stage drain_charge file] power $power ground $ground \
        rrail "{rrail}"] "driver_csm_stage.sp"]
  }
  return [spice::fill [spice::template driver_csm.sp] [dict create \
      title "$cell at [dict get $driver corner], current-source model from the project's own tables" \
      name [dict get $driver subckt] ports [join [dict get $driver ports] " "] \
      rrail $driver_rail_resistance stages [join $parts "\n"]] "driver_csm.sp"]
}

# An internal net keeps its kit name with any character that a node name
# may not hold replaced, and must not meet a port.
proc rcwdrv::csm_node { driver net } {
  if { [lsearch -exact [dict get $driver ports] $net] >= 0 } {
    return $net
  }
  set node [regsub -all {[^A-Za-z0-9_]} $net _]
  if { [lsearch -exact [dict get $driver ports] $node] >= 0 } {
    fail 926 "[dict get $driver cell]: internal net $net would be named $node, which is a port."
  }
  return $node
}

################################################################
# Pending rows
################################################################

# Rows rcwdrv:PART:ITEM/CORNER of the pending file as a dict from
# {item corner} to the row's reason. Other rows pass unread, and so does
# a plan row of the part, whose item is one word that names no known item.
proc rcwdrv::read_driver_pending { path known_cells known_corners } {
  return [read_pending_items $path drivers $known_cells $known_corners]
}

# row noun, item word and item noun of each part with pending rows
namespace eval rcwdrv {
  variable pending_parts {
    drivers   {driver   CELL cell}
    repeaters {repeater CASE case}
  }
}

proc rcwdrv::read_pending_items { path part known_items known_corners } {
  variable pending_parts
  lassign [dict get $pending_parts $part] noun word
  if { ![file isfile $path] || ![file readable $path] } {
    fail 937 "cannot read the pending list $path."
  }
  set rows [dict create]
  set number 0
  foreach line [split [read_text $path "pending list"] "\n"] {
    incr number
    set text [string trim $line]
    if { ![regexp "^rcwdrv:$part:(\\S*)\\s*(.*)\$" $text -> item reason] } {
      continue
    }
    set parts [split $item /]
    if { [llength $parts] == 1 && [lsearch -exact $known_items $item] < 0 } {
      continue
    }
    if { [llength $parts] != 2 || [lindex $parts 0] eq "" || [lindex $parts 1] eq "" } {
      fail 934 "$path:$number: $noun row '$text' does not name one $word/CORNER."
    }
    if { ![regexp {^worst [0-9]+\.[0-9][0-9] of the bound \(.+\)$} $reason] } {
      fail 934 "$path:$number: $noun row $item gives '$reason', not 'worst N.NN of the bound (...)'."
    }
    lassign $parts name corner
    if { [lsearch -exact $known_corners $corner] < 0 } {
      fail 936 "$path:$number: $noun row $item names corner $corner, which no kit defines\
                ([join $known_corners {, }])."
    }
    if { [dict exists $rows [list $name $corner]] } {
      fail 935 "$path:$number: $noun row $item is given twice."
    }
    dict set rows [list $name $corner] [dict create reason $reason line $number]
  }
  return $rows
}

################################################################
# Results files
################################################################

rcwdrv::define_cmd_args "write_drivers" {-corner corner_name [-kit kit_name] [-pending path]}

proc rcwdrv::write_drivers { args } {
  variable drivers
  variable cells
  variable kits
  variable home
  variable version
  package require json::write
  parse_key_args "write_drivers" args keys {-corner -kit -pending}
  check_argc_eq0 "write_drivers" $args
  lassign [keyed_kit_corner "write_drivers" keys] kit_name corner
  set corner_name [dict get $corner name]
  set pending [expr {[info exists keys(-pending)] ? $keys(-pending)
                     : [file join [file dirname $home] signoff pending]}]

  set names [lsort [lmap key [array names drivers "$kit_name,$corner_name,*"] {lindex [split $key ,] 2}]]
  if { $names eq {} } {
    fail 932 "write_drivers: no driver of $kit_name has been extracted at $corner_name."
  }
  set corners {}
  foreach kit [array names kits] {
    lappend corners {*}[dict keys [dict get $kits($kit) corners]]
  }
  set rows [read_driver_pending $pending $names $corners]
  dict for {key row} $rows {
    lassign $key cell row_corner
    if { $row_corner eq $corner_name && [lsearch -exact $names $cell] < 0 } {
      fail 936 "$pending:[dict get $row line]: driver row $cell/$row_corner names a cell that was not\
                extracted at $corner_name ([join $names {, }])."
    }
  }
  if { [llength [info procs ::rcwdrv::linear_summary]] == 0 } {
    fail 939 "write_drivers: rcwdrv::linear_summary is not loaded, so no driver can be summarised."
  }

  set folder [file join $spice::build_dir $kit_name $corner_name]
  set texts [list "* current-source driver models of $kit_name at $corner_name" \
                  "* from the project's own ngspice tables, written by rcwdrv $version"]
  set entries {}
  set left_out {}
  foreach cell $names {
    if { [dict exists $rows [list $cell $corner_name]] } {
      lappend left_out $cell [json::write string [dict get $rows [list $cell $corner_name] reason]]
      continue
    }
    if { ![info exists cells($kit_name,$corner_name,$cell)] } {
      fail 933 "write_drivers: $cell was not characterised at $corner_name in this run, so it has no summary."
    }
    set driver $drivers($kit_name,$corner_name,$cell)
    set last [lindex [dict get $driver stages] end]
    set summary [linear_summary $cells($kit_name,$corner_name,$cell) [dict get $last drain_charge table]]
    lappend texts "" [string trimright [dict get $driver text] "\n"]
    lappend entries $cell [driver_json $driver [summary_json $cell $summary]]
  }

  set json [json::write object \
      generator [json::write string "rcwdrv $version write_drivers"] \
      kit [json::write string $kit_name] corner [json::write string $corner_name] \
      temperature_c [dict get $corner temperature] vdd_v [dict get $corner voltage] \
      left_out [json::write object {*}$left_out] cells [json::write object {*}$entries]]
  set spice_path [file join $folder drivers.sp]
  set json_path [file join $folder drivers.json]
  write_file_atomic $spice_path "[join $texts "\n"]\n"
  write_file_atomic $json_path "$json\n"
  progress "wrote $spice_path and $json_path ([expr {[llength $entries] / 2}] drivers,\
            [expr {[llength $left_out] / 2}] left out)"
  return [list $spice_path $json_path]
}

proc rcwdrv::driver_json { driver summary } {
  variable driver_rail_resistance
  set stages {}
  foreach stage [dict get $driver stages] {
    set tables {}
    foreach key {current gate_charge drain_charge} {
      set table [dict get $stage $key]
      set grid [dict get $table grid]
      lappend tables $key [json::write object file [json::write string [dict get $table file]] \
          x_count [dict get $grid count] y_count [dict get $grid count] \
          low_v [dict get $grid low] high_v [dict get $grid high] step_v [dict get $grid step]]
    }
    lappend stages [json::write object gate [json::write string [dict get $stage gate]] \
        drain [json::write string [dict get $stage drain]] \
        transistors [dict get $stage transistors] {*}$tables]
  }
  set stats [dict get $driver stats]
  return [json::write object \
      subckt [json::write string [dict get $driver subckt]] \
      file [json::write string [dict get $driver file]] \
      ports [json::write array {*}[lmap port [dict get $driver ports] {json::write string $port}]] \
      input [json::write string [dict get $driver input]] \
      output [json::write string [dict get $driver output]] \
      sense [json::write string [dict get $driver sense]] \
      rail_resistance_ohm $driver_rail_resistance \
      stages [json::write array {*}$stages] \
      summary $summary \
      cpu_seconds [dict get $stats cpu_seconds] wall_seconds [dict get $driver wall_seconds] \
      processes [dict get $stats processes] cached_decks [dict get $stats cached] \
      peak_kb [dict get $stats peak_kb]]
}

# summary in customary units, every figure finite
proc rcwdrv::summary_json { cell summary } {
  set fields {
    slews            slews_ps         1e12
    ro_rise          ro_rise_ohm      1
    ro_fall          ro_fall_ohm      1
    b_rise           b_rise_ps        1e12
    b_fall           b_fall_ps        1e12
    ro_rise_mid      ro_rise_mid_ohm  1
    ro_fall_mid      ro_fall_mid_ohm  1
    guess_rise       guess_rise_ohm   1
    guess_fall       guess_fall_ohm   1
    co               co_ff            1e15
    cp_rise          cp_rise_ff       1e15
    cp_fall          cp_fall_ff       1e15
    cp               cp_ff            1e15
  }
  set lists {slews ro_rise ro_fall b_rise b_fall}
  set out {}
  foreach {key name scale} $fields {
    if { ![dict exists $summary $key] } {
      fail 938 "write_drivers: the linear summary of $cell has no $key."
    }
    set values [dict get $summary $key]
    if { $key ni $lists && [llength $values] != 1 } {
      fail 938 "write_drivers: $key of the linear summary of $cell is '$values', not one number."
    }
    set scaled {}
    foreach value $values {
      if { ![finite_number $value] } {
        fail 938 "write_drivers: $key of the linear summary of $cell holds '$value', not a finite number."
      }
      lappend scaled [expr {$value * $scale}]
    }
    lappend out $name [expr {$key in $lists ? [json::write array {*}$scaled] : [lindex $scaled 0]}]
  }
  return [json::write object {*}$out]
}
