################################################################
# liberty.tcl  Liberty library writer
################################################################

rcwdrv::define_cmd_args "write_liberty" {-corner corner_name [-kit kit_name] [-cells cell_names] \
                                           [-library name] [-comment text] [-file path]}

proc rcwdrv::write_liberty { args } {
  variable cells
  parse_key_args "write_liberty" args keys {-corner -kit -cells -library -comment -file}
  check_argc_eq0 "write_liberty" $args
  require_keys "write_liberty" keys {-corner}
  set kit [get_kit "write_liberty" [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]]
  set kit_name [dict get $kit name]
  set corner [get_corner "write_liberty" $kit_name $keys(-corner)]
  set corner_name [dict get $corner name]

  set done {}
  foreach key [lsort [array names cells "$kit_name,$corner_name,*"]] {
    lappend done [lindex [split $key ,] 2]
  }
  set names [expr {[info exists keys(-cells)] ? $keys(-cells) : $done}]
  if { $names eq {} } {
    fail 501 "write_liberty: no cell of $kit_name has been characterised at $corner_name."
  }
  set written {}
  set left_out {}
  foreach name $names {
    check_member "write_liberty" "cell characterised at $corner_name" $name $done
    if { [dict get $cells($kit_name,$corner_name,$name) passed] } {
      lappend written $name
    } else {
      lappend left_out $name
    }
  }
  if { $written eq {} } {
    fail 502 "write_liberty: every cell missed its bound at $corner_name ([join $left_out {, }]); no library is written."
  }

  # The library name is also the default file name, and a comment is
  # written inside /* */, so neither may hold what would end it early.
  set library [expr {[info exists keys(-library)] ? $keys(-library) : "rcwdrv_[dict get $kit library]__$corner_name"}]
  if { ![regexp {^[A-Za-z_][A-Za-z0-9_.-]*$} $library] } {
    fail 504 "write_liberty -library '$library' must be a name of letters, digits, '_', '.' and '-'."
  }
  set path [expr {[info exists keys(-file)] ? $keys(-file)
                  : [file join $spice::build_dir $kit_name $corner_name lib $library.lib]}]
  set comment [expr {[info exists keys(-comment)] ? $keys(-comment) : ""}]
  if { [string first "*/" $comment] >= 0 } {
    fail 505 "write_liberty -comment holds '*/', which would end the comment in the library."
  }
  set text [liberty_text $kit $corner $library $comment [lmap name $written {set cells($kit_name,$corner_name,$name)}]]
  write_file_atomic $path $text
  foreach name $left_out {
    warn 503 "write_liberty: $name is left out of $path because its tables miss the bound."
  }
  progress "wrote $path ([llength $written] cells)"
  return $path
}

################################################################
# Text
################################################################

proc rcwdrv::liberty_number { value } {
  return [format %.6g $value]
}

proc rcwdrv::liberty_list { values scale } {
  return "\"[join [lmap value $values {liberty_number [expr {$value * $scale}]}] {, }]\""
}

proc rcwdrv::liberty_text { kit corner library comment results } {
  set header [dict get $kit header]
  set vdd [dict get $corner voltage]
  set corner_name [dict get $corner name]
  set lines {}
  if { $comment ne "" } {
    foreach line [split $comment "\n"] {
      lappend lines "/* $line */"
    }
  }
  lappend lines "library (\"$library\") \{"
  lappend lines "  technology (cmos) ;"
  lappend lines "  delay_model : table_lookup ;"
  lappend lines "  time_unit : \"1ns\" ;"
  lappend lines "  voltage_unit : \"1V\" ;"
  lappend lines "  current_unit : \"1mA\" ;"
  lappend lines "  pulling_resistance_unit : \"1kohm\" ;"
  lappend lines "  leakage_power_unit : \"1nW\" ;"
  lappend lines "  capacitive_load_unit (1, pf) ;"
  foreach name [lsort [dict keys $header *_pct_*]] {
    lappend lines "  $name : [liberty_number [dict get $header $name]] ;"
  }
  lappend lines "  slew_derate_from_library : [liberty_number [dict get $header slew_derate_from_library]] ;"
  lappend lines "  nom_process : 1 ;"
  lappend lines "  nom_voltage : [liberty_number $vdd] ;"
  lappend lines "  nom_temperature : [liberty_number [dict get $corner temperature]] ;"
  lappend lines "  operating_conditions (\"$corner_name\") \{"
  lappend lines "    process : 1 ;"
  lappend lines "    voltage : [liberty_number $vdd] ;"
  lappend lines "    temperature : [liberty_number [dict get $corner temperature]] ;"
  lappend lines "  \}"
  lappend lines "  default_operating_conditions : \"$corner_name\" ;"

  # supply voltages
  foreach {port role} [dict get $kit supplies] {
    set level [expr {$role in {primary_power nwell} ? $vdd : 0}]
    lappend lines "  voltage_map ($port, [liberty_number $level]) ;"
  }

  # straight ramp driver waveform over every slew of the library
  set slews {}
  foreach result $results {
    lappend slews {*}[dict get $result slews]
  }
  set slews [lsort -real -unique $slews]
  set span [expr {([dict get $header slew_upper_threshold_pct_rise]
                   - [dict get $header slew_lower_threshold_pct_rise]) / 100.0}]
  set derate [dict get $header slew_derate_from_library]
  # Templates carry as many index points as the tables that name them,
  # because ABC rejects a table whose index differs in size from its
  # template's.
  lappend lines {*}[liberty_template lu_table_template driver_waveform_template \
                      input_net_transition normalized_voltage [llength $slews] 3]
  lappend lines "  normalized_driver_waveform (driver_waveform_template) \{"
  lappend lines "    driver_waveform_name : \"ramp\" ;"
  lappend lines "    index_1 ([liberty_list $slews 1e9]) ;"
  lappend lines "    index_2 (\"0, 0.5, 1\") ;"
  set rows {}
  foreach slew $slews {
    set ramp [expr {$slew * $derate / $span}]
    lappend rows [liberty_list [list 0 [expr {$ramp / 2}] $ramp] 1e9]
  }
  lappend lines "    values ([join $rows ", \\\n            "]) ;"
  lappend lines "  \}"

  set sizes [lsort -unique [lmap result $results {table_size $result}]]
  foreach size $sizes {
    lassign [split $size x] slew_count load_count
    lappend lines {*}[liberty_template lu_table_template delay_template_$size \
                        input_net_transition total_output_net_capacitance $slew_count $load_count]
    lappend lines {*}[liberty_template power_lut_template energy_template_$size \
                        input_transition_time total_output_net_capacitance $slew_count $load_count]
  }

  foreach result $results {
    lappend lines {*}[liberty_cell $result]
  }
  lappend lines "\}"
  return "[join $lines \n]\n"
}

proc rcwdrv::liberty_cell { result } {
  set lines {}
  set cell [dict get $result cell]
  set input [dict get $result input]
  set output [dict get $result output]
  set rise [dict get $result rise_capacitance]
  set fall [dict get $result fall_capacitance]
  lappend lines "  cell (\"$cell\") \{"
  lappend lines "    area : [liberty_number [dict get $result area]] ;"
  lappend lines "    driver_waveform_rise : \"ramp\" ;"
  lappend lines "    driver_waveform_fall : \"ramp\" ;"

  # leakage in nW, by input state
  set low [dict get $result leakage_low]
  set high [dict get $result leakage_high]
  lappend lines "    cell_leakage_power : [liberty_number [expr {($low + $high) / 2.0 * 1e9}]] ;"
  foreach when [list "!$input" $input] power [list $low $high] {
    lappend lines "    leakage_power () \{"
    lappend lines "      when : \"$when\" ;"
    lappend lines "      value : [liberty_number [expr {$power * 1e9}]] ;"
    lappend lines "    \}"
  }
  set power ""
  set ground ""
  foreach port [dict get $result ports] {
    if { [dict exists [dict get $result roles] $port] } {
      set role [dict get $result roles $port]
      lappend lines "    pg_pin ($port) \{"
      lappend lines "      voltage_name : $port ;"
      lappend lines "      pg_type : $role ;"
      lappend lines "    \}"
      if { $role eq "primary_power" } {
        set power $port
      } elseif { $role eq "primary_ground" } {
        set ground $port
      }
    }
  }
  lappend lines "    pin ($input) \{"
  lappend lines "      direction : input ;"
  lappend lines "      related_power_pin : $power ;"
  lappend lines "      related_ground_pin : $ground ;"
  lappend lines "      capacitance : [liberty_number [expr {($rise + $fall) / 2.0 * 1e12}]] ;"
  lappend lines "      rise_capacitance : [liberty_number [expr {$rise * 1e12}]] ;"
  lappend lines "      fall_capacitance : [liberty_number [expr {$fall * 1e12}]] ;"
  lappend lines "    \}"
  lappend lines "    pin ($output) \{"
  lappend lines "      direction : output ;"
  lappend lines "      function : \"[dict get $result function]\" ;"
  lappend lines "      related_power_pin : $power ;"
  lappend lines "      related_ground_pin : $ground ;"
  lappend lines "      max_capacitance : [liberty_number [expr {[lindex [dict get $result loads] end] * 1e12}]] ;"
  lappend lines "      timing () \{"
  lappend lines "        related_pin : \"$input\" ;"
  lappend lines "        timing_sense : [dict get $result sense] ;"
  lappend lines "        timing_type : combinational ;"
  foreach name {cell_rise rise_transition cell_fall fall_transition} {
    lappend lines {*}[liberty_table $result $name delay_template_[table_size $result] 1e9]
  }
  lappend lines "      \}"

  # energy in pJ, the unit of capacitance times voltage squared
  lappend lines "      internal_power () \{"
  lappend lines "        related_pin : \"$input\" ;"
  foreach name {rise_power fall_power} {
    lappend lines {*}[liberty_table $result $name energy_template_[table_size $result] 1e12]
  }
  lappend lines "      \}"
  lappend lines "    \}"
  lappend lines "  \}"
  return $lines
}

proc rcwdrv::table_size { result } {
  return "[llength [dict get $result slews]]x[llength [dict get $result loads]]"
}

# index points numbered from 1, the tables give their own values
proc rcwdrv::liberty_template { group name variable_1 variable_2 count_1 count_2 } {
  set lines {}
  lappend lines "  $group ($name) \{"
  lappend lines "    variable_1 : $variable_1 ;"
  lappend lines "    variable_2 : $variable_2 ;"
  foreach index {1 2} count [list $count_1 $count_2] {
    set points {}
    for { set point 1 } { $point <= $count } { incr point } {
      lappend points $point
    }
    lappend lines "    index_$index (\"[join $points {, }]\") ;"
  }
  lappend lines "  \}"
  return $lines
}

proc rcwdrv::liberty_table { result name template scale } {
  set lines {}
  lappend lines "        $name ($template) \{"
  lappend lines "          index_1 ([liberty_list [dict get $result slews] 1e9]) ;"
  lappend lines "          index_2 ([liberty_list [dict get $result loads] 1e12]) ;"
  set rows [lmap row [dict get $result tables $name] {liberty_list $row $scale}]
  lappend lines "          values ([join $rows ", \\\n                  "]) ;"
  lappend lines "        \}"
  return $lines
}

################################################################
# Kit table values
################################################################

# Delay tables of a kit's Liberty by cell and table name, each with its
# slews in ns, loads in pF and rows over the slews. A table is taken from
# the one timing group of the cell's one output pin.
proc rcwdrv::read_liberty_tables { path cells names } {
  read_liberty_header $path
  set text [read_kit_text $path "Liberty"]
  if { ![regexp {\mnom_temperature\s*:\s*"?([^;"]*)"?\s*;} $text -> temperature]
       || ![string is double -strict [string trim $temperature]] } {
    fail 279 "$path: the library has no nom_temperature that is a number."
  }

  set tables [dict create]
  foreach cell $cells {
    set name [regsub -all {\W} $cell {\\&}]
    set open [liberty_group_open $text "\\mcell\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\\{" 0 [string length $text]]
    if { $open < 0 } {
      fail 271 "$path: no cell $cell."
    }
    set close [liberty_group_end $text $open $path "cell $cell"]

    # the output pin
    set outputs {}
    set at $open
    while { [set pin [liberty_group_open $text {\mpin\s*\(\s*"?\w+"?\s*\)\s*\{} $at $close]] >= 0 } {
      set pin_end [liberty_group_end $text $pin $path "a pin of $cell"]
      if { [regexp {\mdirection\s*:\s*"?output"?\s*;} [string range $text $pin $pin_end]] } {
        lappend outputs [list $pin $pin_end]
      }
      set at $pin_end
    }
    if { [llength $outputs] != 1 } {
      fail 272 "$path: cell $cell has [llength $outputs] output pins, not one."
    }
    lassign [lindex $outputs 0] pin pin_end

    # its timing group
    set groups {}
    set at $pin
    while { [set timing [liberty_group_open $text {\mtiming\s*\(\s*\)\s*\{} $at $pin_end]] >= 0 } {
      set timing_end [liberty_group_end $text $timing $path "the timing group of $cell"]
      lappend groups [list $timing $timing_end]
      set at $timing_end
    }
    if { [llength $groups] != 1 } {
      fail 273 "$path: the output pin of $cell has [llength $groups] timing groups, not one."
    }
    lassign [lindex $groups 0] timing timing_end

    foreach table_name $names {
      set table [liberty_group_open $text "\\m$table_name\\s*\\(\\s*\"?\\w+\"?\\s*\\)\\s*\\\{" $timing $timing_end]
      if { $table < 0 } {
        fail 274 "$path: the timing group of $cell has no $table_name table."
      }
      set head [string range $text [string last $table_name $text $table] $table]
      regexp {\(\s*"?(\w+)"?\s*\)} $head -> template
      set table_end [liberty_group_end $text $table $path "the $table_name table of $cell"]
      set body [regsub -all {/\*.*?\*/} [string range $text $table $table_end] " "]
      dict set tables $cell $table_name \
          [liberty_table_values $text $path $body $template "the $table_name table of $cell"]
    }
  }
  return [dict create temperature [string trim $temperature] tables $tables]
}

# index and values of one table, slews first whatever the template's order
proc rcwdrv::liberty_table_values { text path body template what } {
  set indexes {}
  foreach index {index_1 index_2} {
    if { ![regexp "\\m$index\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $body -> list] } {
      fail 275 "$path: $what has no $index."
    }
    lappend indexes [liberty_axis $list $path "$index of $what"]
  }
  if { ![regexp {\mvalues\s*\(([^)]*)\)} $body -> list] } {
    fail 275 "$path: $what has no values."
  }
  set rows [lmap {all row} [regexp -all -inline {"([^"]*)"} $list] {
    liberty_numbers $row $path "values of $what"
  }]
  lassign $indexes index_1 index_2
  if { [llength $rows] != [llength $index_1]
       || [lsort -unique [lmap row $rows {llength $row}]] ne [llength $index_2] } {
    fail 276 "$path: $what does not hold [llength $index_1] rows of [llength $index_2] values, one\
              row an index_1 point."
  }

  # variable order of the template
  set group [regsub -all {\W} $template {\\&}]
  set open [liberty_group_open $text "\\mlu_table_template\\s*\\(\\s*\"?$group\"?\\s*\\)\\s*\\\{" \
                0 [string length $text]]
  if { $open < 0 } {
    fail 277 "$path: $what names the template $template, which the library does not define."
  }
  set close [liberty_group_end $text $open $path "the template $template"]
  set variables {}
  foreach variable {variable_1 variable_2} {
    regexp "\\m$variable\\s*:\\s*\"?(\\w+)\"?\\s*;" [string range $text $open $close] -> value
    lappend variables [expr {[info exists value] ? $value : ""}]
    unset -nocomplain value
  }
  switch -- $variables {
    {input_net_transition total_output_net_capacitance} {
      return [dict create slews $index_1 loads $index_2 values $rows]
    }
    {total_output_net_capacitance input_net_transition} {
      set columns [lmap column [lindex $rows 0] {list}]
      foreach row $rows {
        set columns [lmap column $columns value $row {linsert $column end $value}]
      }
      return [dict create slews $index_2 loads $index_1 values $columns]
    }
  }
  fail 277 "$path: the template $template of $what has the variables '[join $variables {', '}]',\
            not input_net_transition and total_output_net_capacitance."
}

proc rcwdrv::liberty_numbers { list path what } {
  set numbers [lmap value [split $list ","] {string trim $value}]
  foreach value $numbers {
    if { ![finite_number $value] } {
      fail 275 "$path: $what holds '$value', not a finite number."
    }
  }
  return $numbers
}

proc rcwdrv::liberty_axis { list path what } {
  set numbers [liberty_numbers $list $path $what]
  if { [llength $numbers] < 2 } {
    fail 275 "$path: $what has fewer than two points."
  }
  foreach low [lrange $numbers 0 end-1] high [lrange $numbers 1 end] {
    if { !($high > $low) } {
      fail 275 "$path: $what is not ascending ($low, then $high)."
    }
  }
  return $numbers
}

# A point outside the index is refused, because bilinear interpolation
# would extrapolate from the end intervals.
proc rcwdrv::liberty_table_value { table slew load what } {
  set slews [dict get $table slews]
  set loads [dict get $table loads]
  if { $slew < [lindex $slews 0] || $slew > [lindex $slews end]
       || $load < [lindex $loads 0] || $load > [lindex $loads end] } {
    fail 278 [format "%s: the point (%g ns, %g pF) lies outside its index (slews %g to %g ns, loads %g to %g pF)." \
                  $what $slew $load [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end]]
  }
  return [bilinear $slews $loads [dict get $table values] $slew $load]
}
