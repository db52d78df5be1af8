################################################################
# sta.test  the package inside OpenSTA
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Package
################################################################

# OpenSTA 3.1 has define_corners (plural) and no read_kit or
# define_corner, so the script calls ours by their global names. Were
# OpenSTA to gain one of them, the loader would leave OpenSTA's in place
# and the resolve lines below would fail.
set sta_package_script [string map [list @root@ [list [file dirname $rcwtest::tests]]] {
lappend auto_path @root@
package require rcwdrv
puts "kit [read_kit sky130A]"
puts "corner [define_corner tt_025C_1v80 -process tt -voltage 1.8 -temperature 25]"
set values [rcwdrv::get_corner sta_test sky130A tt_025C_1v80]
puts "voltage [dict get $values voltage]"
puts "temperature [dict get $values temperature]"
foreach command {read_kit define_corner} {
  puts "$command resolves to [interp alias {} ::$command]"
}
puts "define_corners [expr {[info commands ::define_corners] ne {} && [interp alias {} ::define_corners] eq {} ?
                            {stays OpenSTA's} : {is not OpenSTA's}}]"
}]

test sta-package {the package loads in sta and reads a kit and corner} -setup {
  set script [put_text [file join $rcwtest::scratch sta package.tcl] $sta_package_script]
} -body {
  lassign [sta_run $script] status output
  set lines [split $output "\n"]
  set missing {}
  foreach line {
    "kit sky130A"
    "corner tt_025C_1v80"
    "voltage 1.8"
    "temperature 25.0"
    "read_kit resolves to rcwdrv::read_kit"
    "define_corner resolves to rcwdrv::define_corner"
    "define_corners stays OpenSTA's"
  } {
    if { [lsearch -exact $lines $line] < 0 } {
      lappend missing $line
    }
  }
  list $status [regexp -all -inline -nocase -line {^.*(?:warning|error).*$} $output] $missing $output
} -match glob -result {0 {} {} *}

cleanupTests
