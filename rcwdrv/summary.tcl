################################################################
# summary.tcl  linear driver summary and its report
################################################################

namespace eval rcwdrv {
  variable summary_senses {positive_unate negative_unate}
}

################################################################
# Load regression
################################################################

# least squares of delay against lumped load
proc rcwdrv::load_regression { loads delays } {
  set count [llength $loads]
  if { [llength $delays] != $count } {
    fail 942 "load_regression: $count loads but [llength $delays] delays."
  }
  if { $count < 2 } {
    fail 941 "load_regression: a line needs two points or more, not $count."
  }
  foreach load $loads delay $delays {
    if { ![finite_number $load] || ![finite_number $delay] } {
      fail 943 "load_regression: load '$load' with delay '$delay' is not a pair of finite numbers."
    }
  }
  if { [llength [lsort -real -unique $loads]] < 2 } {
    fail 944 "load_regression: every load is [lindex $loads 0], so the slope is undefined."
  }

  set load_sum 0.0
  set delay_sum 0.0
  foreach load $loads delay $delays {
    set load_sum [expr {$load_sum + $load}]
    set delay_sum [expr {$delay_sum + $delay}]
  }
  set load_mean [expr {$load_sum / $count}]
  set delay_mean [expr {$delay_sum / $count}]
  set spread 0.0
  set covariance 0.0
  foreach load $loads delay $delays {
    set spread [expr {$spread + ($load - $load_mean) ** 2}]
    set covariance [expr {$covariance + ($load - $load_mean) * ($delay - $delay_mean)}]
  }
  set slope [expr {$covariance / $spread}]
  return [dict create slope $slope intercept [expr {$delay_mean - $slope * $load_mean}]]
}

################################################################
# Linear summary
################################################################

# The middle slew is the one at index (count - 1) / 2, the middle of an
# odd grid and the lower of the two middle slews of an even one. On the
# eight-slew start grid it is the slew of the pin capacitance point.
proc rcwdrv::middle_index { count } {
  return [expr {($count - 1) / 2}]
}

proc rcwdrv::linear_summary { result qd_table } {
  variable lumped_50
  variable summary_senses
  set where [summary_where $result]
  foreach key {slews loads tables rise_capacitance fall_capacitance isat_high isat_low sense vdd} {
    if { ![dict exists $result $key] } {
      fail 945 "linear_summary: the result of $where has no $key."
    }
  }
  set slews [dict get $result slews]
  set loads [dict get $result loads]
  foreach name {slews loads} {
    set axis [set $name]
    if { [catch { llength $axis } count] || $count < 2
         || [lsearch -exact [lmap value $axis {finite_number $value}] 0] >= 0 } {
      fail 945 "linear_summary: $name of $where are not two finite numbers or more ($axis)."
    }
  }
  set vdd [dict get $result vdd]
  if { ![finite_number $vdd] || !($vdd > 0.0) } {
    fail 945 "linear_summary: vdd of $where is '$vdd', not a positive number."
  }
  set sense [dict get $result sense]
  if { $sense ni $summary_senses } {
    fail 945 "linear_summary: sense of $where is '$sense', not [join $summary_senses { or }]."
  }

  # delay against load at each slew
  set summary [dict create slews $slews]
  foreach edge {rise fall} {
    set rows [summary_delays $result cell_$edge $where]
    set resistances {}
    set intercepts {}
    foreach slew $slews row $rows {
      try {
        set fit [load_regression $loads $row]
      } trap {RCWDRV} {message options} {
        return -options $options "$message (cell_$edge of $where)"
      }
      set resistance [expr {[dict get $fit slope] / $lumped_50}]
      if { !($resistance > 0.0) } {
        fail 947 "linear_summary: cell_$edge of $where does not grow with load at slew\
                  [format %.4g [expr {$slew * 1e12}]] ps (Ro [format %.4g $resistance] ohm)."
      }
      lappend resistances $resistance
      lappend intercepts [dict get $fit intercept]
    }
    dict set summary ro_$edge $resistances
    dict set summary b_$edge $intercepts
  }
  set middle [middle_index [llength $slews]]
  foreach edge {rise fall} {
    dict set summary ro_${edge}_mid [lindex [dict get $summary ro_$edge] $middle]
  }

  # Vdd/(2 Isat) guess
  dict for {edge key} [edge_currents $sense] {
    set current [dict get $result $key]
    if { ![finite_number $current] || !($current > 0.0) } {
      fail 948 "linear_summary: $key of $where is '$current', not a positive current."
    }
    dict set summary guess_$edge [expr {$vdd / (2.0 * $current)}]
  }

  # input and output capacitance
  foreach key {rise_capacitance fall_capacitance} {
    set value [dict get $result $key]
    if { ![finite_number $value] || !($value > 0.0) } {
      fail 949 "linear_summary: $key of $where is '$value', not a positive capacitance."
    }
  }
  dict set summary co [expr {([dict get $result rise_capacitance] + [dict get $result fall_capacitance]) / 2.0}]
  lassign [drain_capacitances $qd_table $vdd $where] cp_rise cp_fall
  dict set summary cp_rise $cp_rise
  dict set summary cp_fall $cp_fall
  dict set summary cp [expr {($cp_rise + $cp_fall) / 2.0}]
  return $summary
}

proc rcwdrv::summary_where { result } {
  set words {}
  foreach {key prefix} {cell "" kit "of " corner "at "} {
    if { [dict exists $result $key] } {
      lappend words "$prefix[dict get $result $key]"
    }
  }
  return [expr {$words eq {} ? "the cell" : [join $words " "]}]
}

# rows over the slews, each over the loads
proc rcwdrv::summary_delays { result name where } {
  set slew_count [llength [dict get $result slews]]
  set load_count [llength [dict get $result loads]]
  if { ![dict exists $result tables $name] } {
    fail 946 "linear_summary: the result of $where has no $name table."
  }
  set rows [dict get $result tables $name]
  check_summary_rows 946 $rows $slew_count slews $load_count loads "$name of $where" delay
  return $rows
}

# a table of rows, each of the same count of finite numbers
proc rcwdrv::check_summary_rows { id rows row_count row_words column_count column_words what value_words } {
  if { [llength $rows] != $row_count } {
    fail $id "linear_summary: $what has [llength $rows] rows for $row_count $row_words."
  }
  set index 0
  foreach row $rows {
    if { [llength $row] != $column_count } {
      fail $id "linear_summary: row $index of $what has [llength $row] values for $column_count $column_words."
    }
    foreach value $row {
      if { ![finite_number $value] } {
        fail $id "linear_summary: row $index of $what holds '$value', not a finite $value_words."
      }
    }
    incr index
  }
}

# The probe gives isat_high with the input high and isat_low with it
# low. The edge that each one drives follows from the sense.
proc rcwdrv::edge_currents { sense } {
  if { $sense eq "positive_unate" } {
    return [dict create rise isat_high fall isat_low]
  }
  return [dict create rise isat_low fall isat_high]
}

################################################################
# Output capacitance
################################################################

# Every stage inverts, so the last stage pulls its drain up with its gate
# at 0 V and down with its gate at vdd. A table2d table holds one row a
# drain voltage, so the drain axis is the first axis of bilinear.
proc rcwdrv::drain_capacitances { table vdd where } {
  check_charge_table $table $where
  set gates [dict get $table xs]
  set drains [dict get $table ys]
  set rows [dict get $table rows]
  foreach {name axis} [list gate $gates drain $drains] {
    if { [lindex $axis 0] > 0.0 || [lindex $axis end] < $vdd } {
      fail 951 "linear_summary: the drain charge table of $where spans $name voltages\
                [lindex $axis 0] V to [lindex $axis end] V, not 0 V to $vdd V."
    }
  }
  set capacitances {}
  foreach {edge gate} [list rise 0.0 fall $vdd] {
    set charge_high [bilinear $drains $gates $rows $vdd $gate]
    set charge_low [bilinear $drains $gates $rows 0.0 $gate]
    set capacitance [expr {($charge_high - $charge_low) / $vdd}]
    if { !($capacitance > 0.0) } {
      fail 952 "linear_summary: the drain charge of $where with the gate at $gate V falls or stays\
                flat over the output swing (Cp $edge [format %.4g $capacitance] F)."
    }
    lappend capacitances $capacitance
  }
  return $capacitances
}

proc rcwdrv::check_charge_table { table where } {
  set what "the drain charge table of $where"
  if { [catch { dict size $table }] || ![dict exists $table xs] || ![dict exists $table ys]
       || ![dict exists $table rows] } {
    fail 950 "linear_summary: $what is not a dict of xs, ys and rows."
  }
  foreach name {xs ys} {
    set axis [dict get $table $name]
    if { [llength $axis] < 2 } {
      fail 950 "linear_summary: $name of $what has [llength $axis] values; two or more are needed."
    }
    set previous ""
    foreach value $axis {
      if { ![finite_number $value] || ($previous ne "" && !($value > $previous)) } {
        fail 950 "linear_summary: $name of $what is not a rising list of finite numbers ($axis)."
      }
      set previous $value
    }
  }
  check_summary_rows 950 [dict get $table rows] [llength [dict get $table ys]] "drain voltages" \
      [llength [dict get $table xs]] "gate voltages" $what charge
}

################################################################
# Report
################################################################

rcwdrv::define_cmd_args "report_drivers" {[-kit kit_name] [-corner corner_name]}

proc rcwdrv::report_drivers { args } {
  variable kits
  parse_key_args "report_drivers" args keys {-kit -corner}
  check_argc_eq0 "report_drivers" $args

  # kits and corners
  if { [info exists keys(-kit)] } {
    set kit_names [list [dict get [get_kit "report_drivers" $keys(-kit)] name]]
  } else {
    set kit_names [lsort [array names kits]]
    if { $kit_names eq {} } {
      get_kit "report_drivers"
    }
  }
  set pairs {}
  foreach kit_name $kit_names {
    set corners [dict get $kits($kit_name) corners]
    if { [info exists keys(-corner)] } {
      if { [info exists keys(-kit)] } {
        get_corner "report_drivers" $kit_name $keys(-corner)
      }
      set corners [expr {[dict exists $corners $keys(-corner)]
                         ? [dict create $keys(-corner) [dict get $corners $keys(-corner)]] : {}}]
    }
    dict for {corner_name corner} $corners {
      lappend pairs $kit_name $corner
    }
  }
  if { $pairs eq {} } {
    set wanted [expr {[info exists keys(-corner)] ? "corner $keys(-corner)" : "any corner"}]
    fail 953 "report_drivers: no kit read ([join $kit_names {, }]) defines $wanted."
  }

  set rows {}
  foreach {kit_name corner} $pairs {
    set path [file join $spice::build_dir $kit_name [dict get $corner name] drivers.json]
    set models [read_drivers_json $path $kit_name $corner]
    set kit_rows [driver_rows $models $path]
    print_driver_rows $models $kit_rows
    lappend rows {*}$kit_rows
  }
  return $rows
}

# checked against the kit and corner it was asked for
proc rcwdrv::read_drivers_json { path kit_name corner } {
  package require json
  if { ![file readable $path] } {
    fail 954 "report_drivers: cannot read $path; write_drivers writes it."
  }
  set text [read_text $path "driver models"]
  if { [catch { json::json2dict $text } models] || [catch { dict size $models }] } {
    fail 955 "report_drivers: $path is not a JSON object ([regsub {\n.*} $models {}])."
  }
  foreach key {kit corner temperature_c vdd_v left_out cells} {
    driver_field $models $path $key
  }
  set corner_name [dict get $corner name]
  foreach {key wanted} [list kit $kit_name corner $corner_name] {
    if { [dict get $models $key] ne $wanted } {
      fail 957 "report_drivers: $path holds $key [dict get $models $key], not $wanted."
    }
  }
  foreach {key wanted} [list temperature_c [dict get $corner temperature] vdd_v [dict get $corner voltage]] {
    set value [driver_number $models $path $key]
    if { $value != $wanted } {
      fail 957 "report_drivers: $path holds $key $value, but corner $corner_name of $kit_name has $wanted."
    }
  }
  foreach key {left_out cells} {
    if { [catch { dict size [dict get $models $key] }] } {
      fail 956 "report_drivers: $key in $path is not a JSON object."
    }
  }
  if { [dict size [dict get $models cells]] == 0 && [dict size [dict get $models left_out]] == 0 } {
    fail 956 "report_drivers: $path lists no cell and leaves none out."
  }
  return $models
}

proc rcwdrv::driver_field { values path args } {
  if { ![dict exists $values {*}$args] } {
    fail 956 "report_drivers: $path has no [join $args .]."
  }
  return [dict get $values {*}$args]
}

proc rcwdrv::driver_number { values path args } {
  set value [driver_field $values $path {*}$args]
  if { ![finite_number $value] } {
    fail 956 "report_drivers: [join $args .] in $path is '$value', not a finite number."
  }
  return $value
}

proc rcwdrv::driver_numbers { values path count args } {
  set list [driver_field $values $path {*}$args]
  if { [catch { llength $list } length] || $length == 0 || ($count ne "" && $length != $count) } {
    set wanted [expr {$count eq "" ? "some numbers" : "$count numbers"}]
    fail 956 "report_drivers: [join $args .] in $path is '$list', not a list of $wanted."
  }
  foreach value $list {
    if { ![finite_number $value] } {
      fail 956 "report_drivers: [join $args .] in $path holds '$value', not a finite number."
    }
  }
  return $list
}

# one row a cell, SI
proc rcwdrv::driver_rows { models path } {
  set rows {}
  foreach cell [dict keys [dict get $models cells]] {
    set slews [driver_numbers $models $path "" cells $cell summary slews_ps]
    set count [llength $slews]
    set middle [middle_index $count]
    set picks [list 0 $middle [expr {$count - 1}]]
    set row [dict create kit [dict get $models kit] corner [dict get $models corner] \
                 temperature [dict get $models temperature_c] cell $cell \
                 slews [lmap index $picks {expr {[lindex $slews $index] * 1e-12}}]]
    foreach edge {rise fall} {
      set resistances [driver_numbers $models $path $count cells $cell summary ro_${edge}_ohm]
      set intercepts [driver_numbers $models $path $count cells $cell summary b_${edge}_ps]
      set resistance [driver_number $models $path cells $cell summary ro_${edge}_mid_ohm]
      set guess [driver_number $models $path cells $cell summary guess_${edge}_ohm]
      if { !($resistance > 0.0) || !($guess > 0.0) } {
        fail 956 "report_drivers: $cell in $path has Ro $edge $resistance ohm and guess $guess ohm;\
                  both must be positive."
      }

      # The file's middle Ro must be the list entry at the middle slew, to
      # six digits, so that a file written to another middle is caught.
      set listed [lindex $resistances $middle]
      if { abs($listed - $resistance) > 1e-6 * abs($resistance) } {
        fail 956 "report_drivers: $cell in $path has ro_${edge}_mid_ohm $resistance, but ro_${edge}_ohm\
                  holds $listed at the middle slew (index $middle of $count)."
      }
      dict set row ro_$edge $resistance
      dict set row guess_$edge $guess
      dict set row ratio_$edge [expr {double($guess) / $resistance}]
      dict set row b_$edge [lmap index $picks {expr {[lindex $intercepts $index] * 1e-12}}]
    }
    dict set row co [expr {[driver_number $models $path cells $cell summary co_ff] * 1e-15}]
    dict set row cp [expr {[driver_number $models $path cells $cell summary cp_ff] * 1e-15}]
    lappend rows $row
  }
  return $rows
}

proc rcwdrv::print_driver_rows { models rows } {
  set width [string length "cell"]
  foreach row $rows {
    set width [expr {max($width, [string length [dict get $row cell]])}]
  }
  puts [format "drivers of %s at %s, %g C, vdd %g V (slews and b in ps)" [dict get $models kit] \
          [dict get $models corner] [dict get $models temperature_c] [dict get $models vdd_v]]
  set columns "%8s %8s %10s %6s %10s %6s %6s %6s[string repeat { %7s} 9]"
  puts [format "%-*s $columns" $width "" "Ro rise" "Ro fall" "guess rise" "ratio" "guess fall" "ratio" \
          "Co" "Cp" "slew" "slew" "slew" "b rise" "b rise" "b rise" "b fall" "b fall" "b fall"]
  puts [format "%-*s $columns" $width "cell" "(ohm)" "(ohm)" "(ohm)" "" "(ohm)" "" "(fF)" "(fF)" \
          "first" "middle" "last" "first" "middle" "last" "first" "middle" "last"]
  foreach row $rows {
    set picoseconds [lmap value [concat [dict get $row slews] [dict get $row b_rise] [dict get $row b_fall]] {
      expr {$value * 1e12}
    }]
    puts [format "%-*s %8.1f %8.1f %10.1f %6.3f %10.1f %6.3f %6.2f %6.2f[string repeat { %7.1f} 9]" \
            $width [dict get $row cell] [dict get $row ro_rise] [dict get $row ro_fall] \
            [dict get $row guess_rise] [dict get $row ratio_rise] \
            [dict get $row guess_fall] [dict get $row ratio_fall] \
            [expr {[dict get $row co] * 1e15}] [expr {[dict get $row cp] * 1e15}] {*}$picoseconds]
  }
  dict for {cell reason} [dict get $models left_out] {
    puts "$cell left out: $reason"
  }
}
