################################################################
# cmdargs.test  key parsing, value checks and numbered errors
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Errors
################################################################

test cmdargs-fail-errorcode {fail gives the number in the error code and message} -body {
  catch { rcwdrv::fail 999 "case message." } message options
  list [dict get $options -errorcode] $message
} -result {{RCWDRV 999} {Error 999: case message.}}

test cmdargs-warn-stderr {warn writes a numbered warning to stderr} -body {
  rcwdrv::warn 998 "case warning."
} -errorOutput "Warning 998: case warning.\n" -result ""

################################################################
# Key parsing
################################################################

test cmdargs-keys-and-flags {keys, flags and positional arguments are parted} -body {
  set words {first -kit sky130A -quiet second}
  rcwdrv::parse_key_args "case_cmd" words keys {-kit} flags {-quiet -verbose}
  list $words [array get keys] $flags(-quiet) $flags(-verbose)
} -result {{first second} {-kit sky130A} 1 0}

test cmdargs-negative-positional {a negative number is a positional argument} -body {
  set words {-1.5 -kit sky130A}
  rcwdrv::parse_key_args "case_cmd" words keys {-kit}
  list $words $keys(-kit)
} -result {-1.5 sky130A}

test cmdargs-missing-value {a key without its value fails} -body {
  failure { rcwdrv::define_corner tt_025C_1v80 -process } -process
} -result {101 -process}

test cmdargs-unknown-option {an unknown option fails with the usage} -body {
  failure { rcwdrv::read_kit sky130A -root [file join $rcwtest::scratch pdk] } -root "read_kit kit_name"
} -result {102 -root {read_kit kit_name}}

test cmdargs-extra-positional {a positional argument to write_liberty fails} -body {
  failure { rcwdrv::write_liberty extra -corner tt_025C_1v80 } write_liberty
} -result {103 write_liberty}

test cmdargs-no-positional {read_kit without a kit name fails} -body {
  failure { rcwdrv::read_kit } read_kit
} -result {104 read_kit}

################################################################
# Value checks
################################################################

test cmdargs-float-word {a word where a number is wanted fails} -body {
  failure { rcwdrv::check_float case_cmd -voltage high } -voltage 'high'
} -result {106 -voltage 'high'}

test cmdargs-float-finite {Inf, NaN and numbers past the double range fail, the largest double passes} -body {
  list {*}[lmap value {Inf -inf NaN 1e999 -1.8e308} {
    failure { rcwdrv::check_float case_cmd -length $value } -length '$value'
  }] [rcwdrv::check_float case_cmd -length 1.7e308] [rcwdrv::check_float case_cmd -length -1.7e308]
} -result {{106 -length 'Inf'} {106 -length '-inf'} {106 -length 'NaN'} {106 -length '1e999'}\
  {106 -length '-1.8e308'} 1.7e308 -1.7e308}

test cmdargs-positive-infinite {Inf is not a positive number either} -body {
  failure { rcwdrv::check_positive_float case_cmd -voltage Inf } -voltage 'Inf'
} -result {106 -voltage 'Inf'}

test cmdargs-positive-zero {zero is not a positive number} -body {
  failure { rcwdrv::check_positive_float case_cmd -voltage 0 } -voltage
} -result {107 -voltage}

test cmdargs-positive-integer {a fraction is not a job count} -body {
  list [rcwdrv::check_positive_integer case_cmd -jobs 2] \
       [failure { rcwdrv::check_positive_integer case_cmd -jobs 1.5 } -jobs] \
       [failure { rcwdrv::check_positive_integer case_cmd -jobs 0 } -jobs]
} -result {2 {108 -jobs} {108 -jobs}}

test cmdargs-count {a count may be zero and not negative} -body {
  list [rcwdrv::check_count case_cmd -rounds 0] [failure { rcwdrv::check_count case_cmd -rounds -1 } -rounds]
} -result {0 {109 -rounds}}

test cmdargs-member {an unknown member fails listing the known ones} -body {
  failure { rcwdrv::check_member case_cmd kit nokit {sky130A ihp-sg13g2} } nokit "sky130A, ihp-sg13g2"
} -result {110 nokit {sky130A, ihp-sg13g2}}

################################################################
# Files
################################################################

test cmdargs-atomic-write {an atomic write leaves the file and no temporary} -setup {
  set folder [file join $rcwtest::scratch atomic]
} -body {
  rcwdrv::write_file_atomic [file join $folder out.txt] "line\n"
  list [file_text [file join $folder out.txt]] [glob -nocomplain -directory $folder *.tmp*]
} -result [list "line\n" {}]

test cmdargs-atomic-replace {an atomic write replaces an existing file} -setup {
  set path [put_text [file join $rcwtest::scratch atomic_replace out.txt] "old\n"]
} -body {
  rcwdrv::write_file_atomic $path "new\n"
  list [file_text $path] [glob -nocomplain -tails -directory [file dirname $path] *]
} -result [list "new\n" out.txt]

test cmdargs-atomic-folder {a write to a folder fails and leaves the folder empty} -setup {
  set folder [file join $rcwtest::scratch atomic_folder]
  file mkdir $folder
} -body {
  list [failure { rcwdrv::write_file_atomic $folder "line\n" } atomic_folder folder] \
    [glob -nocomplain -directory $folder *] [glob -nocomplain -directory $rcwtest::scratch atomic_folder.*]
} -result {{114 atomic_folder folder} {} {}}

test cmdargs-atomic-empty {a write without a name fails before any file is made} -setup {
  set folder [file join $rcwtest::scratch atomic_empty]
  file mkdir $folder
  set here [pwd]
  cd $folder
} -cleanup {
  cd $here
} -body {
  list [failure { rcwdrv::write_file_atomic "" "line\n" } name] \
    [lsort [glob -nocomplain -tails -directory $folder * .*]]
} -result {{113 name} {. ..}}

# The folders are made, then the temporary name is too long to open, so
# the made folders must go again.
test cmdargs-atomic-made-folders {a failed write removes the folders it made} -setup {
  set top [file join $rcwtest::scratch atomic_made]
  file mkdir $top
} -body {
  set path [file join $top new inner [string repeat x 300]]
  list [failure { rcwdrv::write_file_atomic $path "line\n" } "cannot write"] \
    [glob -nocomplain -tails -directory $top *]
} -result {{111 {cannot write}} {}}

test cmdargs-atomic-under-file {a write under a regular file fails numbered and leaves the file} -setup {
  set blocker [put_text [file join $rcwtest::scratch atomic_blocker plain.txt] "text\n"]
} -body {
  list [failure { rcwdrv::write_file_atomic [file join $blocker out.txt] "line\n" } plain.txt] \
    [glob -nocomplain -tails -directory [file dirname $blocker] *] [file_text $blocker]
} -result [list {111 plain.txt} plain.txt "text\n"]

test cmdargs-read-missing {reading a missing file fails naming it} -body {
  failure { rcwdrv::read_text [file join $rcwtest::scratch no_such.txt] } no_such.txt
} -result {112 no_such.txt}

################################################################
# Commands
################################################################

test cmdargs-help-usage {help gives each command with its usage} -body {
  set text [rcwdrv::help]
  list [string match "*read_kit kit_name \\\[-pdk_root path\\\]*" $text] \
       [string match "*write_liberty -corner corner_name*" $text]
} -result {1 1}

test cmdargs-help-units {help states the units first} -body {
  lrange [split [rcwdrv::help] "\n"] 0 1
} -result {{Lengths are in um, resistance in ohm, capacitance in F and times in s.}\
  {The report_* commands print in customary units and return SI values.}}

test cmdargs-help-rc-tree {help lists the RC tree commands with their usage} -body {
  set lines [split [rcwdrv::help] "\n"]
  lmap line {
    "rc_tree root_node"
    "rc_tree_nodes tree"
    "rc_tree_add_resistor tree_var from_node to_node ohms"
    "rc_tree_add_capacitance tree_var node farads"
    "rc_tree_add_segment tree_var from_node to_node ohms farads sections"
    "rc_tree_spice tree element_prefix"
    "elmore tree"
    "worst_sink delays sink_nodes"
  } { expr {$line in $lines} }
} -result {1 1 1 1 1 1 1 1}

# The loader runs at global level, so it must leave the caller's own
# variables as they were.
test cmdargs-load-keeps-globals {loading the package keeps global variables} -setup {
  set child [interp create]
  $child eval [list lappend auto_path [file dirname $rcwtest::tests]]
} -body {
  $child eval {
    set file case.lib
    set command case_cmd
    package require rcwdrv
    list [info exists file] [info exists command]
  }
} -cleanup {
  interp delete $child
} -result {1 1}

# help commands at global level
test cmdargs-commands-resolve {each listed command resolves to a procedure} -body {
  set broken {}
  foreach command [lsort [array names rcwdrv::cmd_args]] {
    set target [interp alias {} ::$command]
    if { $target ne "" && [info commands [lindex $target 0]] eq "" } {
      lappend broken "$command -> $target"
    } elseif { $target eq "" && [info commands ::$command] eq "" } {
      lappend broken "$command has no command"
    }
  }
  set broken
} -result {}

# OpenSTA has a command of its own for none of the package's names, and
# an RC tree built through the global names inside a procedure reaches
# the procedure's variable. Two 50 ohm sections of 0.5 fF and 1 fF at the
# far end give 50 * 1.75 fF + 50 * 1.25 fF = 150 fs.
set sta_alias_script [string map [list @root@ [list [file dirname $rcwtest::tests]]] {
set before [info commands ::*]
lappend auto_path @root@
package require rcwdrv
set shadowed {}
foreach command [lsort [array names rcwdrv::cmd_args]] {
  if { "::$command" in $before || [interp alias {} ::$command] ne "rcwdrv::$command" } {
    lappend shadowed $command
  }
}
puts "shadowed: $shadowed"
proc far_delay {} {
  set tree [rc_tree in]
  rc_tree_add_segment tree in far 100 1e-15 2
  rc_tree_add_capacitance tree far 1e-15
  return [dict get [elmore $tree] far]
}
puts [format "far delay: %.6g" [far_delay]]
}]

test cmdargs-sta-commands {inside sta every command is the package's and the RC tree commands work} -setup {
  set script [put_text [file join $rcwtest::scratch sta aliases.tcl] $sta_alias_script]
} -body {
  lassign [sta_run $script] status output
  list $status [regexp -inline -line {^shadowed:.*$} $output] [regexp -inline -line {^far delay:.*$} $output]
} -result {0 {{shadowed: }} {{far delay: 1.5e-13}}}

cleanupTests
