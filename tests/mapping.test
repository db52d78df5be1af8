################################################################
# mapping.test  Yosys mapping check on hand-made libraries
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

set mapping_script [file join [file dirname $rcwtest::tests] flows mapping.tcl]
source $mapping_script
set mapping_root [file join $rcwtest::scratch mapping]
set mapping_good [file_text [case mapping/drivers.lib]]

# cell groups of the good library, cut at their headers
proc mapping_cell_text { name } {
  set first [string first "  cell ($name)" $::mapping_good]
  set next [string first "  cell (" $::mapping_good [expr {$first + 1}]]
  if { $next < 0 } {
    set next [string last "\}" $::mapping_good]
  }
  return [string range $::mapping_good $first [expr {$next - 1}]]
}

# library text written under the scratch folder
proc mapping_library { name text } {
  return [put_text [file join $::mapping_root $name.lib] $text]
}

# verdict and cells of one library in its own folder
proc mapping_run { name text } {
  set path [mapping_library $name $text]
  set outcome [mapping::check_library $path [file join $::mapping_root build $name]]
  set reasons [dict get $outcome reasons]
  return [list [expr {$reasons eq {} ? "PASS" : "FAIL"}] [dict get $outcome cells] $reasons]
}

# FAIL and each expected word found in the reasons
proc mapping_fails { name text args } {
  lassign [mapping_run $name $text] verdict cells reasons
  set out [list $verdict]
  foreach word $args {
    lappend out [expr {[string first $word $reasons] >= 0 ? $word : "no '$word' in: $reasons"}]
  }
  return $out
}

################################################################
# Mapping runs
################################################################

test mapping-good {the made-up library maps with one cell a stage and passes} -body {
  mapping_run good $mapping_good
} -result {PASS {5 case_buf_2, 10 case_inv_1} {}}

test mapping-inverters-only {a library without a buffer passes with its buffers left as wires} -body {
  mapping_run inverters [string map [list [mapping_cell_text case_buf_2] ""] $mapping_good]
} -result {PASS {10 case_inv_1 (no buffer cell, so buffers are left as wires)} {}}

# The buffer gets a second output, which ABC skips with a warning while
# the run still ends well.
test mapping-warning {a library that makes Yosys warn fails} -body {
  mapping_fails two_outputs [string map {"pin (X) \{" "pin (XN) \{\n      direction : output ;\n      function : \"!A\" ;\n    \}\n    pin (X) \{"} \
      $mapping_good] "1 warning or error line" "ABC: Warning: Detected 1 multi-output cells"
} -result {FAIL {1 warning or error line} {ABC: Warning: Detected 1 multi-output cells}}

# The buffer's output pin loses the colon of its direction.
test mapping-garbled {a library with a broken attribute fails in Yosys} -body {
  mapping_fails garbled [string map {"direction : output ;\n      function : \"A\"" "direction output ;\n      function : \"A\""} \
      $mapping_good] "yosys exited with status 1" "Syntax error in liberty file on line 105"
} -result {FAIL {yosys exited with status 1} {Syntax error in liberty file on line 105}}

# ABC crashes on a library without an inverter, which the exit status
# of Yosys reports.
test mapping-no-inverter {a library without an inverter cannot take the design and fails} -body {
  mapping_fails no_inverter [string map [list [mapping_cell_text case_inv_1] "" [mapping_cell_text case_inv_4] ""] $mapping_good] \
      "yosys exited with status 1" "ABC failed"
} -result {FAIL {yosys exited with status 1} {ABC failed}}

# ABC reads the function as !A ^ (!A & A), which is !A, and so maps the
# design onto it. Yosys gives ^ the higher precedence, which reads it as
# (!A ^ !A) & A, always 0.
test mapping-wrong-function {an inverter whose function Yosys reads otherwise fails the equivalence} -body {
  lassign [mapping_run wrong_function [string map {"function : \"!A\"" "function : \"!A ^ !A * A\""} $mapping_good]] \
      verdict cells reasons
  list $verdict $cells [regexp -inline {unproven \$equiv cells in 'equiv_status -assert'} $reasons]
} -result {FAIL {5 case_buf_2, 10 case_inv_1} {{unproven $equiv cells in 'equiv_status -assert'}}}

# Yosys reads the escaped quote, but ABC's own reader ends the string
# there, so ABC cannot map onto the library and the check fails.
test mapping-abc-parse {a library that ABC cannot parse fails quoting ABC's parse line} -body {
  lassign [mapping_run abc_parse [string map {"technology (cmos) ;\n" "technology (cmos) ;\n  comment : \"made by \\\"rcwdrv\\\"\" ;\n"} \
      $mapping_good]] verdict cells reasons
  list $verdict $reasons
} -result [list FAIL [list \
    "ABC cannot read the library ('ABC: File \"[file join $mapping_root build abc_parse library.lib]\". Line      6. Failed to parse entry \"comment\".')" \
    "yosys exited with status 1 (ERROR: ABC script did not complete successfully)" \
    "8 warning or error lines in the log"]]

################################################################
# Checks that stop before Yosys
################################################################

test mapping-missing {a missing or unreadable library fails} -body {
  set folder [file join $mapping_root folder.lib]
  file mkdir $folder
  list [mapping::check_library [file join $mapping_root absent.lib] [file join $mapping_root build absent]] \
       [mapping::check_library $folder [file join $mapping_root build folder]]
} -result {{cells {no cells} reasons {{the library is missing}} log {}}\
           {cells {no cells} reasons {{the library cannot be read}} log {}}}

test mapping-unparsable {a cut library, one without a library group or one without cells fails} -body {
  set cut [string range $mapping_good 0 [string first "  cell (case_buf_2)" $mapping_good]]
  set empty [string map [list [mapping_cell_text case_inv_1] "" [mapping_cell_text case_inv_4] "" [mapping_cell_text case_buf_2] ""] $mapping_good]
  lmap {name text} [list cut $cut headless "cell (case_inv_1) \{\n\}\n" empty $empty] {
    dict get [mapping::check_library [mapping_library $name $text] [file join $mapping_root build $name]] reasons
  }
} -result {{{not a Liberty library: Error 255: cut.lib:4: the library group is not closed.}}\
           {{not a Liberty library: no library group}} {{the library defines no cell}}}

test mapping-no-yosys {a missing yosys fails every library} -setup {
  set saved $mapping::yosys
  set mapping::yosys rcwdrv-no-such-yosys
} -body {
  dict get [mapping::check_library [case mapping/drivers.lib] [file join $mapping_root build no_yosys]] reasons
} -cleanup {
  set mapping::yosys $saved
} -result {{yosys (rcwdrv-no-such-yosys) is not found}}

################################################################
# Log, netlist and cell names
################################################################

set mapping_log {7. Executing CHECK pass (checking for obvious problems).
Found and reported 0 problems.
ABC: + read_scl /tmp/yosys-liberty-scl-cache/yosys_merged.scl
Warning: ABC: merged SCL conversion failed, falling back to liberty format
Removing temp directory.
ERROR: ABC failed with status 6
}

test mapping-log-lines {a warning and an error are both found, and nothing else} -body {
  list [mapping::log_problems $mapping_log] [mapping::verdict 1 $mapping_log unread {} 0]
} -result {{{Warning: ABC: merged SCL conversion failed, falling back to liberty format}\
            {ERROR: ABC failed with status 6}}\
           {{yosys exited with status 1 (ERROR: ABC failed with status 6)}\
            {1 warning or error line in the log, first 'Warning: ABC: merged SCL conversion failed, falling back to liberty format'}}}

# Yosys prints the cache warning before it relays ABC's output.
test mapping-log-abc-parse {ABC's parse line is quoted ahead of the warnings before it} -body {
  set log "Warning: ABC: failed to rename a.scl.tmp to a.scl, falling back to liberty format\n"
  append log "ERROR: ABC script did not complete successfully\n"
  append log "ABC: File \"library.lib\". Line      6. Failed to parse entry \"comment\".\n"
  append log "ABC: Parsing failed.  Parsing time =     0.00 sec\n"
  list [mapping::verdict 1 $log unread {} 0] \
       [mapping::verdict 1 "ABC: Parsing failed.  Parsing time =     0.00 sec\n" unread {} 0]
} -result {{{ABC cannot read the library ('ABC: File "library.lib". Line      6. Failed to parse entry "comment".')}\
            {yosys exited with status 1 (ERROR: ABC script did not complete successfully)}\
            {1 warning or error line in the log}}\
           {{ABC cannot read the library ('ABC: Parsing failed.  Parsing time =     0.00 sec')}\
            {yosys exited with status 1}}}

test mapping-log-clean-run {warning or error lines fail a run that exited well} -body {
  set cells {case_inv_1 {} case_buf_2 {}}
  list [mapping::verdict 0 "ABC: Error: Current library is not available.\n" {case_inv_1 2} $cells 2] \
       [mapping::verdict 0 "Warning: Resizing cell port gate.c0 from 2 bits to 1 bits.\n" {case_inv_1 2} $cells 2] \
       [mapping::verdict 0 "Found and reported 0 problems.\n" {case_inv_1 2} $cells 2]
} -result {{{1 warning or error line in the log, first 'ABC: Error: Current library is not available.'}}\
           {{1 warning or error line in the log, first 'Warning: Resizing cell port gate.c0 from 2 bits to 1 bits.'}}\
           {}}

test mapping-netlist-cells {foreign cells, no cell or a lost stage fail the netlist} -body {
  set cells {case_inv_1 {} case_buf_2 {}}
  list [mapping::verdict 0 "" {case_inv_1 9 rcwdrv_mapping_pad_nand2 1} $cells 10] \
       [mapping::verdict 0 "" {} $cells 10] \
       [mapping::verdict 0 "" {case_inv_1 9} $cells 10] \
       [mapping::verdict 0 "" {case_inv_1 10} $cells 10]
} -result {{{cells not in the library: rcwdrv_mapping_pad_nand2}} {{the mapped design has no cell}}\
           {{9 cells mapped for the 10 stages of the design}} {}}

test mapping-netlist-count-over {one cell more than the stages fails the netlist} -body {
  set cells {case_inv_1 {} case_buf_2 {}}
  list [mapping::verdict 0 "" {case_inv_1 11} $cells 10] \
       [mapping::verdict 0 "" {case_inv_1 6 case_buf_2 5} $cells 10]
} -result {{{11 cells mapped for the 10 stages of the design}} {{11 cells mapped for the 10 stages of the design}}}

test mapping-netlist-file {a missing, garbled or other netlist is reported} -body {
  set json [file join $mapping_root netlist.json]
  file delete $json
  set out {}
  lappend out [catch { mapping::mapped_cells $json } message] [string match "no mapped netlist *" $message]
  put_text $json "\{\"modules\": \{\"drivers\": \{\"cells\": \{"
  lappend out [catch { mapping::mapped_cells $json } message] [string match "*is not JSON*" $message]
  put_text $json {{"modules": {"other": {"cells": {}}}}}
  lappend out [catch { mapping::mapped_cells $json } message] [string match "*has no module drivers" $message]
  put_text $json {{"modules": {"drivers": {"cells": {"a": {"type": "case_inv_1"}, "b": {"type": "case_buf_2"},
                                                     "c": {"type": "case_inv_1"}}}}}}
  lappend out [mapping::mapped_cells $json]
} -result {1 1 1 1 1 1 {case_inv_1 2 case_buf_2 1}}

test mapping-cell-names {cell names are read in file order, whatever the order} -body {
  set inverter [mapping_cell_text case_inv_1]
  set buffer [mapping_cell_text case_buf_2]
  set swapped [string map [list $inverter $buffer $buffer $inverter] $mapping_good]
  set library [mapping::read_library $mapping_good]
  set other [mapping::read_library $swapped]
  list [dict keys [dict get $library cells]] [dict keys [dict get $other cells]] \
       [mapping::buffer_cell [dict get $other cells]] [dict get $other cells case_inv_1]
} -result {{case_inv_1 case_inv_4 case_buf_2} {case_buf_2 case_inv_4 case_inv_1} {case_buf_2 A X}\
           {area 2 pins {A {direction input function {}} Y {direction output function !A}}}}

# pins of a made-up cell, each given as name, direction and function
proc mapping_pins { args } {
  set pins [dict create]
  foreach {name direction function} $args {
    dict set pins $name [dict create direction $direction function $function]
  }
  return $pins
}

test mapping-buffer-choice {the buffer for insbuf is the smallest one-input cell that copies its input} -body {
  set large  [dict create area 9 pins [mapping_pins A input "" X output "(A)"]]
  set small  [dict create area 4 pins [mapping_pins A input "" X output " A "]]
  set dual   [dict create area 1 pins [mapping_pins A input "" X output "A" XN output "!A"]]
  set gate   [dict create area 1 pins [mapping_pins A input "" B input "" X output "A"]]
  set invert [dict create area 1 pins [mapping_pins A input "" Y output "!A"]]
  list [mapping::buffer_cell [dict create case_buf_8 $large case_buf_2 $small]] \
       [mapping::buffer_cell [dict create case_buf_8 $large case_dual $dual case_and $gate case_inv $invert]] \
       [mapping::buffer_cell [dict create case_dual $dual case_and $gate case_inv $invert]]
} -result {{case_buf_2 A X} {case_buf_8 A X} {}}

test mapping-comments {names inside comments are not cells} -body {
  set text [string map [list "  cell (case_inv_4)" "  /* cell (case_old) \{ \} */\n  cell (case_inv_4)"] $mapping_good]
  dict keys [dict get [mapping::read_library $text] cells]
} -result {case_inv_1 case_inv_4 case_buf_2}

################################################################
# Liberty strings and stray braces
################################################################

# library text with one line added after the technology line
proc mapping_with_line { line } {
  return [string map [list "technology (cmos) ;\n" "technology (cmos) ;\n$line\n"] $::mapping_good]
}

proc mapping_cell_names { text } {
  return [dict keys [dict get [mapping::read_library $text] cells]]
}

# The brace after the escaped quote would close the library early if
# the quote ended the string.
test mapping-escaped-one {one escaped quote in a string keeps every cell} -body {
  mapping_cell_names [mapping_with_line "  comment : \"one \\\" \} quote\" ;"]
} -result {case_inv_1 case_inv_4 case_buf_2}

# Read as a string that ends and one that opens, the pair would leave
# the brace between them outside both.
test mapping-escaped-two {a brace between two escaped quotes stays in the string} -body {
  mapping_cell_names [mapping_with_line "  comment : \"two \\\"\}\\\" quotes\" ;"]
} -result {case_inv_1 case_inv_4 case_buf_2}

test mapping-comment-in-string {a comment opener inside a string hides no cell} -body {
  set text [mapping_with_line {  comment : "a \" /* b" ;}]
  mapping_cell_names [string map [list "  cell (case_inv_4)" "  /* case_inv_4 */\n  cell (case_inv_4)"] $text]
} -result {case_inv_1 case_inv_4 case_buf_2}

test mapping-head-in-string {a group head inside a string is no cell} -body {
  mapping_cell_names [mapping_with_line "  comment : \"\\\"cell (case_ghost) \{\\\"\" ;"]
} -result {case_inv_1 case_inv_4 case_buf_2}

# The file holds 133 lines, so the brace after a blank line is on line
# 135.
test mapping-stray-brace-end {a brace after the library fails at its own line} -body {
  dict get [mapping::check_library [mapping_library stray_end "$mapping_good\n\}\n"] \
                [file join $mapping_root build stray_end]] reasons
} -result [list "not a Liberty library: Error 211: stray_end.lib:135: '\}' has no opening brace."]

# The extra brace closes case_inv_4 at line 68, and the brace of that
# cell then closes the library, so the last brace of the file, line 133,
# is the one left without an opening.
test mapping-stray-brace-cell {a brace too many in a cell fails at the brace left over} -body {
  set text [string map [list "      capacitance : 0.008 ;\n    \}" "      capacitance : 0.008 ;\n    \} \}"] $mapping_good]
  dict get [mapping::check_library [mapping_library stray_cell $text] [file join $mapping_root build stray_cell]] reasons
} -result [list "not a Liberty library: Error 211: stray_cell.lib:133: '\}' has no opening brace."]

# The library closes at line 97 as in the test before, and the last
# brace is cut, so the buffer follows a comment line after the library.
test mapping-text-after-library {a cell after the closed library fails at its line} -body {
  set text [string map [list "      capacitance : 0.008 ;\n    \}" "      capacitance : 0.008 ;\n    \} \}" \
                             "  cell (case_buf_2)" "  /* buffer */\n  cell (case_buf_2)"] \
                [string range $mapping_good 0 [string last "\}" $mapping_good]-1]]
  dict get [mapping::check_library [mapping_library after_library $text] [file join $mapping_root build after_library]] reasons
} -result [list "not a Liberty library: Error 217: after_library.lib:99: 'cell (case_buf_2) \{' follows the library group."]

test mapping-comment-after-library {a comment after the library passes the reader} -body {
  mapping_cell_names "$mapping_good/* end of library */\n"
} -result {case_inv_1 case_inv_4 case_buf_2}

################################################################
# Command
################################################################

# exit status and printed lines
proc mapping_command { args } {
  set status 0
  if { [catch { exec [info nameofexecutable] $::mapping_script {*}$args 2>@1 } output options] } {
    set status [lindex [dict get $options -errorcode] end]
    regsub {\nchild process exited abnormally$} $output "" output
  }
  return [list $status [split $output "\n"]]
}

test mapping-command {the command prints a line a library and fails on any failure} -body {
  set build [file join $mapping_root command]
  set out [mapping_command -build_dir $build [case mapping/drivers.lib] [file join $mapping_root absent.lib]]
  lappend out [file exists [file join $build drivers mapped.json]]
} -result [list 1 [list "[case mapping/drivers.lib]  5 case_buf_2, 10 case_inv_1  PASS" \
                        "[file join $mapping_root absent.lib]  no cells  FAIL  the library is missing"] 1]

test mapping-usage {the command without a library stops} -body {
  mapping_command
} -result {1 {{mapping: usage: tclsh flows/mapping.tcl [-build_dir folder] library [library ...]}}}

cleanupTests
