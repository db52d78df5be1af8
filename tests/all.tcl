################################################################
# all.tcl  runs every unit test file in one interpreter
################################################################

package require tcltest 2.5

# Runner state lives in its own namespace, because the test files and
# the package loader run at global level and may reuse global names.
namespace eval rcwrun {
  variable tests_folder [file dirname [file normalize [info script]]]
  variable known_misses [dict create]
  variable outcomes [dict create]
  variable file_errors 0
  variable arguments $::argv
}

################################################################
# Scratch folder
################################################################

namespace eval rcwtest {
  variable scratch [file normalize [file join \
      [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] rcwdrv-tests-[pid]]]
}
file delete -force $rcwtest::scratch
file mkdir $rcwtest::scratch

tcltest::configure -testdir $rcwrun::tests_folder -tmpdir $rcwtest::scratch -singleproc 1 {*}$rcwrun::arguments

# Each file's cleanupTests then leaves the counts and the summary to this
# runner instead of printing and clearing them.
set tcltest::testSingleFile false

################################################################
# Known misses
################################################################

proc rcwrun::read_known_misses { path } {
  variable known_misses
  if { ![file exists $path] } {
    return
  }
  set stream [open $path r]
  foreach line [split [read $stream] "\n"] {
    set line [string trim $line]
    if { $line eq "" || [string index $line 0] eq "#" } {
      continue
    }
    regexp {^(\S+)\s*(.*)$} $line -> name reason
    dict set known_misses $name $reason
  }
  close $stream
}

################################################################
# Outcome of each test
################################################################

# The test command is wrapped before any file imports it. The outcome is
# read from tcltest's own counters around each call.
rename tcltest::test tcltest::counted_test
proc tcltest::test { name args } {
  variable numTests
  set before [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
  uplevel 1 [list tcltest::counted_test $name {*}$args]
  lassign $before passed failed skipped
  if { $numTests(Failed) > $failed } {
    dict set ::rcwrun::outcomes $name failed
  } elseif { $numTests(Skipped) > $skipped } {
    dict set ::rcwrun::outcomes $name skipped
  } elseif { $numTests(Passed) > $passed } {
    dict set ::rcwrun::outcomes $name passed
  }
}

################################################################
# Test files
################################################################

proc rcwrun::run_files {} {
  variable outcomes
  variable file_errors
  foreach path [tcltest::getMatchingFiles] {
    set before [dict size $outcomes]
    if { [catch { uplevel #0 [list source $path] } message] } {
      puts "file [file tail $path] stopped with an error: $message"
      incr file_errors
    }
    puts "file [file tail $path]: [expr {[dict size $outcomes] - $before}] tests"
  }
}

################################################################
# Summary
################################################################

# A listed test that passes, or that did not run in a full run, counts as
# a failure, so the list of known misses cannot go stale.
proc rcwrun::summary { narrowed } {
  variable outcomes
  variable known_misses
  variable file_errors
  set passed 0
  set failed $file_errors
  set skipped 0
  dict for {name outcome} $outcomes {
    set listed [dict exists $known_misses $name]
    switch -- $outcome {
      passed {
        if { $listed } {
          puts "listed miss now passes; remove it from tests/known_misses: $name"
          incr failed
        } else {
          incr passed
        }
      }
      failed {
        if { $listed } {
          puts "known miss: $name ([dict get $known_misses $name])"
        } else {
          incr failed
        }
      }
      skipped {
        incr skipped
      }
    }
  }
  if { !$narrowed } {
    foreach name [dict keys $known_misses] {
      if { ![dict exists $outcomes $name] } {
        puts "listed miss did not run; remove it from tests/known_misses: $name"
        incr failed
      }
    }
  }
  return [list $passed $failed $skipped]
}

################################################################
# Run
################################################################

rcwrun::read_known_misses [file join $rcwrun::tests_folder known_misses]
rcwrun::run_files
lassign [rcwrun::summary [expr {$rcwrun::arguments ne {}}]] rcwrun::passed rcwrun::failed rcwrun::skipped
file delete -force $rcwtest::scratch

set rcwrun::closing "$rcwrun::passed passed, $rcwrun::failed failed"
if { $rcwrun::skipped > 0 } {
  append rcwrun::closing ", $rcwrun::skipped skipped"
}
puts $rcwrun::closing
exit [expr {$rcwrun::failed > 0 ? 1 : 0}]
