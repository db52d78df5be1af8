################################################################
# mapping.tcl  Yosys mapping check of written libraries
################################################################

package require json
lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require rcwdrv

namespace eval mapping {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable design [file join $root tests cases mapping drivers.v]
  variable top drivers
  variable yosys yosys

  # Yosys's own script for Liberty mapping, less scorr and dretime. Both
  # act on registers only, and scorr warns on a purely combinational
  # network, which would hide a real warning among expected ones.
  variable abc_script "+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put"

  # Yosys's spellings and those of the ABC lines it relays
  variable problem_pattern {(?:Warnings?|ERROR|Error):}

  # ABC's own Liberty parser, which reads no escape in a string
  variable abc_parse_pattern {^ABC: .*(?:Failed to parse|Parsing failed)}
}

proc mapping::stop { message } {
  puts stderr "mapping: $message"
  exit 1
}

################################################################
# Liberty groups
################################################################

# The groups directly inside the body from first to last, as a list of
# kind, name, body start and body end.
proc mapping::child_groups { text first last path } {
  set groups {}
  set start $first
  while { [regexp -start $start -indices {(\w+)\s*\(([^()]*)\)\s*\{} $text match kind name]
          && [lindex $match 1] <= $last } {
    set covered [rcwdrv::liberty_covered $text $start [lindex $match 0]]
    if { $covered >= 0 } {
      set start [expr {$covered + 1}]
      continue
    }
    set open [lindex $match 1]
    set what "group [string range $text {*}$kind]"
    set close [rcwdrv::liberty_group_end $text $open $path $what]
    if { $close > $last } {
      error "$path:[rcwdrv::line_number $text $open]: $what is not closed."
    }
    set name [string trim [string range $text {*}$name] " \t\n\""]
    lappend groups [list [string range $text {*}$kind] $name [expr {$open + 1}] [expr {$close - 1}]]
    set start [expr {$close + 1}]
  }
  return $groups
}

proc mapping::simple_attribute { body name } {
  set pattern [format {(?:^|[\s;])%s\s*:\s*("[^"]*"|[^;\s]+)\s*;} $name]
  if { [regexp $pattern $body -> value] } {
    return [string trim $value "\""]
  }
  return ""
}

# Gives a dict with the library name, the index of its closing brace and
# its cells, in file order. Each cell has its area and its pins, each pin
# its direction and function.
proc mapping::read_library { text {path library} } {
  set plain [rcwdrv::liberty_blank_comments $text]
  if { ![regexp -indices {\mlibrary\s*\(([^()]*)\)\s*\{} $plain match name] } {
    error "no library group"
  }
  set open [lindex $match 1]
  set close [rcwdrv::liberty_group_end $plain $open $path "the library group"]
  rcwdrv::liberty_check_tail $text [expr {$close + 1}] $path "the library group"
  set cells [dict create]
  foreach group [child_groups $plain [expr {$open + 1}] [expr {$close - 1}] $path] {
    lassign $group kind cell first last
    if { $kind ne "cell" } {
      continue
    }
    set pins [dict create]
    foreach child [child_groups $plain $first $last $path] {
      lassign $child child_kind pin pin_first pin_last
      if { $child_kind ne "pin" } {
        continue
      }
      set body [string range $plain $pin_first $pin_last]
      dict set pins $pin [dict create direction [simple_attribute $body direction] \
                              function [simple_attribute $body function]]
    }
    dict set cells $cell [dict create area [simple_attribute [string range $plain $first $last] area] \
                              pins $pins]
  }
  return [dict create name [string trim [string range $plain {*}$name] " \t\n\""] \
              end $close cells $cells]
}

# Smallest-area cell with one input, one output and the input as its
# function, as a list of cell, input and output, or empty.
proc mapping::buffer_cell { cells } {
  set best {}
  dict for {cell entry} $cells {
    set inputs {}
    set outputs {}
    dict for {pin values} [dict get $entry pins] {
      switch -- [dict get $values direction] {
        input  { lappend inputs $pin }
        output { lappend outputs $pin }
      }
    }
    if { [llength $inputs] != 1 || [llength $outputs] != 1 } {
      continue
    }
    set function [string map {( "" ) "" " " ""} [dict get $cells $cell pins $outputs function]]
    if { $function ne $inputs } {
      continue
    }
    set area [dict get $entry area]
    if { ![string is double -strict $area] } {
      continue
    }
    if { $best eq {} || $area < [lindex $best 0] } {
      set best [list $area $cell $inputs $outputs]
    }
  }
  return [lrange $best 1 end]
}

################################################################
# Padding cells
################################################################

# ABC's read_lib refuses a library of fewer than three cell classes, and
# its mapper crashes on one without a buffer. A library of drivers may
# hold just inverters, or inverters and buffers, so these cells are added
# to the copy that Yosys and ABC read. They are large and slow, so the
# mapper passes them over, and a netlist that uses one fails the check.
proc mapping::padding {} {
  set timing {
      timing () {
        related_pin : "@pin@" ;
        cell_rise (rcwdrv_mapping_pad) { values ("90, 90", "90, 90") ; }
        cell_fall (rcwdrv_mapping_pad) { values ("90, 90", "90, 90") ; }
        rise_transition (rcwdrv_mapping_pad) { values ("90, 90", "90, 90") ; }
        fall_transition (rcwdrv_mapping_pad) { values ("90, 90", "90, 90") ; }
      }}
  set text "\n  /* added for ABC by flows/mapping.tcl */\n"
  append text {  lu_table_template (rcwdrv_mapping_pad) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
}
  foreach {cell function pins} {
    rcwdrv_mapping_pad_buf   "A"      {A}
    rcwdrv_mapping_pad_nand2 "!(A&B)" {A B}
    rcwdrv_mapping_pad_nor2  "!(A|B)" {A B}
  } {
    append text "  cell ($cell) \{\n    area : 1000 ;\n"
    foreach pin $pins {
      append text "    pin ($pin) \{ direction : input ; capacitance : 1 ; \}\n"
    }
    append text "    pin (Y) \{\n      direction : output ;\n      function : \"$function\" ;"
    foreach pin $pins {
      append text [string map [list @pin@ $pin] $timing]
    }
    append text "\n    \}\n  \}\n"
  }
  return $text
}

################################################################
# Yosys run
################################################################

proc mapping::yosys_script { library json buffer } {
  variable design
  variable top
  variable abc_script

  # Once synthesised, a buffer stage is a wire between the ports of its
  # module. insbuf puts the library's buffer there, as a flow does for a
  # port fed straight from another.
  set insbuf [expr {$buffer eq {} ? "" : "insbuf -buf [join $buffer { }]"}]
  return [string map [list @library@ $library @design@ $design @json@ $json @top@ $top \
                          @abc_script@ $abc_script @insbuf@ $insbuf] {# mapping
read_liberty -lib "@library@"
read_verilog "@design@"
synth -top @top@ -noabc
abc -liberty "@library@" -script @abc_script@
opt_clean -purge
@insbuf@
setattr -mod -unset keep_hierarchy
flatten
opt_clean -purge
check -assert -mapped
stat
write_json "@json@"

# equivalence, with the cells read again with their functions
design -reset
read_json "@json@"
rename @top@ gate
read_liberty -overwrite "@library@"
read_verilog -overwrite "@design@"
rename @top@ gold
setattr -mod -unset keep_hierarchy
# read_json marks the gate as top, and flatten would drop the gold
setattr -mod -unset top
flatten gold gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_status -assert
}]
}

# Exit status of Yosys, or a reason that it did not run. TMPDIR is the
# run's own, because the Liberty cache of ABC there is keyed on the
# path and time stamp of the library alone.
proc mapping::run_yosys { folder script log } {
  variable yosys
  set temporary [file join $folder tmp]
  file mkdir $temporary
  # yosys-abc waits for ever on its pipe to yosys when TERM is unset or
  # dumb, as in a bare CI environment, so yosys runs with a plain type.
  if { [catch { exec env TMPDIR=$temporary TERM=vt100 $yosys -s $script >& $log } message options] } {
    set code [dict get $options -errorcode]
    if { [lindex $code 0] eq "CHILDSTATUS" } {
      return [lindex $code 2]
    }
    return "yosys did not run ($message)"
  }
  return 0
}

################################################################
# Checks
################################################################

# lines with a warning or an error
proc mapping::log_problems { text } {
  variable problem_pattern
  return [regexp -all -inline -line "^.*$problem_pattern.*\$" $text]
}

# stages of the design by module
proc mapping::design_instances {} {
  variable design
  set stream [open $design r]
  set text [read $stream]
  close $stream
  set counts [dict create drivers_inv 0 drivers_buf 0]
  foreach {match module} [regexp -all -inline -line {^\s*(drivers_inv|drivers_buf)\s+\w+\s*\(} $text] {
    dict incr counts $module
  }
  return $counts
}

# Number of cells by type in the top module of the mapped netlist, or an
# error that names what is wrong with the file.
proc mapping::mapped_cells { json } {
  variable top
  if { ![file readable $json] } {
    error "no mapped netlist $json"
  }
  set stream [open $json r]
  set text [read $stream]
  close $stream
  if { [catch { json::json2dict $text } netlist] } {
    error "$json is not JSON: $netlist"
  }
  if { ![dict exists $netlist modules $top cells] } {
    error "$json has no module $top"
  }
  set counts [dict create]
  dict for {name cell} [dict get $netlist modules $top cells] {
    if { ![dict exists $cell type] } {
      error "$json: cell $name has no type"
    }
    dict incr counts [dict get $cell type]
  }
  return $counts
}

# Reasons against the run, the most basic first, and none for a pass.
# Counts of "unread" stand for a netlist that could not be read.
proc mapping::verdict { status log_text counts cells expected } {
  variable abc_parse_pattern
  set reasons {}
  set problems [log_problems $log_text]

  # Once ABC cannot parse the library, the other warnings come from that,
  # so its parse line is quoted in their place.
  set parse [lsearch -inline -regexp [split $log_text "\n"] $abc_parse_pattern]
  if { $parse ne "" } {
    lappend reasons "ABC cannot read the library ('[string trim $parse]')"
  }
  if { $status ne "0" } {
    if { ![string is integer -strict $status] } {
      lappend reasons $status
    } else {
      set first [lsearch -inline -regexp $problems {^ERROR:}]
      if { $first eq "" } {
        lappend reasons "yosys exited with status $status"
      } else {
        lappend reasons "yosys exited with status $status ($first)"
        set problems [lsearch -all -inline -exact -not $problems $first]
      }
    }
  }
  if { $problems ne {} } {
    set count [llength $problems]
    set lines [expr {$count == 1 ? "warning or error line" : "warning or error lines"}]
    if { $parse ne "" } {
      lappend reasons "$count $lines in the log"
    } else {
      lappend reasons "$count $lines in the log, first '[lindex $problems 0]'"
    }
  }
  if { $counts eq "unread" } {
    return $reasons
  }

  set foreign {}
  foreach type [lsort [dict keys $counts]] {
    if { ![dict exists $cells $type] } {
      lappend foreign $type
    }
  }
  if { $foreign ne {} } {
    lappend reasons "cells not in the library: [join $foreign {, }]"
  }
  set total [tcl::mathop::+ 0 {*}[dict values $counts]]
  if { $total == 0 } {
    lappend reasons "the mapped design has no cell"
  } elseif { $total != $expected } {
    lappend reasons "$total cells mapped for the $expected stages of the design"
  }
  return $reasons
}

proc mapping::count_text { counts } {
  if { [dict size $counts] == 0 } {
    return "no cells"
  }
  return [join [lmap type [lsort [dict keys $counts]] {
    format "%d %s" [dict get $counts $type] $type
  }] ", "]
}

################################################################
# One library
################################################################

# Gives the cells by type and the reasons against the library. The
# folder is emptied first, so that nothing of an earlier run is read as
# this one's.
proc mapping::check_library { path folder } {
  variable yosys
  if { ![file exists $path] } {
    return [outcome "no cells" "the library is missing"]
  }
  if { ![file isfile $path] || ![file readable $path] } {
    return [outcome "no cells" "the library cannot be read"]
  }
  set stream [open $path r]
  set text [read $stream]
  close $stream
  if { [catch { read_library $text [file tail $path] } library] } {
    return [outcome "no cells" "not a Liberty library: $library"]
  }
  set cells [dict get $library cells]
  if { [dict size $cells] == 0 } {
    return [outcome "no cells" "the library defines no cell"]
  }
  if { [auto_execok $yosys] eq "" } {
    return [outcome "no cells" "yosys ($yosys) is not found"]
  }

  file delete -force $folder
  file mkdir $folder
  set copy [file join $folder library.lib]
  set json [file join $folder mapped.json]
  set script [file join $folder mapping.ys]
  set log [file join $folder yosys.log]
  set end [dict get $library end]
  set stream [open $copy w]
  puts -nonewline $stream "[string range $text 0 $end-1][padding][string range $text $end end]"
  close $stream
  set buffer [buffer_cell $cells]
  set stream [open $script w]
  puts -nonewline $stream [yosys_script $copy $json $buffer]
  close $stream

  set status [run_yosys $folder $script $log]
  set log_text ""
  if { [file readable $log] } {
    set stream [open $log r]
    set log_text [read $stream]
    close $stream
  }
  set instances [design_instances]
  set expected [dict get $instances drivers_inv]
  if { $buffer ne {} } {
    incr expected [dict get $instances drivers_buf]
  }

  # A run that failed need not have written the netlist.
  set counts unread
  set json_reason {}
  if { [catch { mapped_cells $json } message] } {
    if { $status eq "0" } {
      set json_reason $message
    }
  } else {
    set counts $message
  }
  set reasons [verdict $status $log_text $counts $cells $expected]
  if { $json_reason ne {} } {
    lappend reasons $json_reason
  }

  set cell_text [expr {$counts eq "unread" ? "no cells" : [count_text $counts]}]
  if { $buffer eq {} } {
    append cell_text " (no buffer cell, so buffers are left as wires)"
  }
  return [dict create cells $cell_text reasons $reasons log $log]
}

proc mapping::outcome { cell_text reason } {
  return [dict create cells $cell_text reasons [list $reason] log ""]
}

proc mapping::result_line { path outcome } {
  set reasons [dict get $outcome reasons]
  if { $reasons eq {} } {
    return "$path  [dict get $outcome cells]  PASS"
  }
  set line "$path  [dict get $outcome cells]  FAIL  [join $reasons ", and "]"
  if { [dict get $outcome log] ne "" } {
    append line "  (log [dict get $outcome log])"
  }
  return $line
}

################################################################
# Command
################################################################

proc mapping::main { arguments } {
  variable root
  set build [file join $root build mapping]
  if { [lindex $arguments 0] eq "-build_dir" } {
    if { [llength $arguments] < 2 } {
      stop "usage: tclsh flows/mapping.tcl \[-build_dir folder\] library \[library ...\]"
    }
    set build [file normalize [lindex $arguments 1]]
    set arguments [lrange $arguments 2 end]
  }
  if { $arguments eq {} } {
    stop "usage: tclsh flows/mapping.tcl \[-build_dir folder\] library \[library ...\]"
  }

  # one folder a library, named after its file
  set failed 0
  set folders [dict create]
  foreach path $arguments {
    set name [file rootname [file tail $path]]
    if { ![regexp {^[\w-][\w.-]*$} $name] } {
      set name library
    }
    set folder $name
    for { set index 2 } { [dict exists $folders $folder] } { incr index } {
      set folder $name-$index
    }
    dict set folders $folder $path
    set outcome [check_library $path [file join $build $folder]]
    puts [result_line $path $outcome]
    if { [dict get $outcome reasons] ne {} } {
      incr failed
    }
  }
  exit [expr {$failed > 0 ? 1 : 0}]
}

if { [info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] } {
  mapping::main $argv
}
