################################################################
# readme.test  README session runner
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

source [file join [file dirname $rcwtest::tests] flows readme.tcl]
set readme_root [file join $rcwtest::scratch readme]
set readme_marker $readme::done_marker

proc readme_script { blocks } {
  return [readme::session_script $blocks /path/to/rcwdrv [file dirname $rcwtest::tests] $::readme_marker]
}

proc readme_error { script } {
  if { [catch { uplevel 1 $script } message] } {
    return $message
  }
  return "no error"
}

################################################################
# Blocks
################################################################

test readme-blocks {blocks of the Use section only, a blank line kept inside a block} -body {
  readme::section_blocks [file_text [case readme_blocks.md]] Use
} -result {{{lappend auto_path /path/to/rcwdrv} {package require rcwdrv}} {{set first 1} {} {set second 2}}}

test readme-blocks-no-section {a README without the section fails} -body {
  readme_error { readme::section_blocks [file_text [case readme_blocks.md]] Examples }
} -result {the README has no '## Examples' section}

test readme-blocks-empty {a section without a code block fails} -body {
  readme_error { readme::section_blocks "## Use\n\nOnly words.\n## Tools\n" Use }
} -result {the README's '## Use' section has no code block}

test readme-script-no-path {blocks that never name the package path fail} -body {
  readme_error { readme_script {{{package require rcwdrv}}} }
} -result {the README's blocks name the package path /path/to/rcwdrv 0 times, not once}

test readme-script-two-paths {blocks that name the package path twice fail} -body {
  readme_error { readme_script {{{lappend auto_path /path/to/rcwdrv}} {{lappend auto_path /path/to/rcwdrv}}} }
} -result {the README's blocks name the package path /path/to/rcwdrv 2 times, not once}

test readme-script-path {the package path becomes the checkout's} -body {
  set script [readme_script {{{lappend auto_path /path/to/rcwdrv}}}]
  list [string first /path/to/rcwdrv $script] \
    [expr {[string first "lappend auto_path [file dirname $rcwtest::tests]\n" $script] >= 0}]
} -result {-1 1}

################################################################
# Verdict
################################################################

# a session folder with or without a Liberty file under build/
proc readme_folder { name liberty } {
  set folder [file join $::readme_root verdict $name]
  file delete -force $folder
  file mkdir $folder
  if { $liberty } {
    put_text [file join $folder build kit corner lib case.lib] "library (case) { }\n"
  }
  return $folder
}

set readme_good "readme: block 1\nreadme: block 2\n$readme_marker\n"

test readme-verdict-pass {a session of every block, its marker and a Liberty file passes} -body {
  readme::verdict 0 $readme_good 2 $readme_marker [readme_folder pass 1]
} -result {}

test readme-verdict-status {a nonzero exit status fails} -body {
  readme::verdict 1 $readme_good 2 $readme_marker [readme_folder status 1]
} -result {{exit status 1}}

test readme-verdict-block-failed {the failed block is quoted} -body {
  readme::verdict 0 "readme: block 1\nreadme: block 1 failed: Error 207: no corner\n$readme_marker\n" 1 \
    $readme_marker [readme_folder failed 1]
} -result {{readme: block 1 failed: Error 207: no corner}}

test readme-verdict-block-missing {a block that never started fails, block 1 is not block 10} -body {
  readme::verdict 0 "readme: block 10\n$readme_marker\n" 10 $readme_marker [readme_folder missing 1]
} -result {{block 1 did not run} {block 2 did not run} {block 3 did not run} {block 4 did not run} {block 5 did not run} {block 6 did not run} {block 7 did not run} {block 8 did not run} {block 9 did not run}}

test readme-verdict-unfinished {a session without its end marker fails} -body {
  readme::verdict 0 "readme: block 1\nreadme: block 2\n" 2 $readme_marker [readme_folder unfinished 1]
} -result {{the session did not end}}

test readme-verdict-no-liberty {a session that wrote no Liberty file under build/ fails} -body {
  set folder [readme_folder no_liberty 0]
  string equal [readme::verdict 0 $readme_good 2 $readme_marker $folder] \
    [list "no Liberty file under build/ of $folder"]
} -result 1

################################################################
# Sessions
################################################################

# Both interpreters run at once on blocks that load the package; the
# second block fails in the sta session only, where sta's own command
# of that name is missing.
test readme-sessions {each interpreter runs the blocks in its own folder and reports its failed block} -body {
  set script [readme_script {{{lappend auto_path /path/to/rcwdrv} {package require rcwdrv}
                              {puts "readme: folder [pwd]"}}
                             {{if { [info commands read_liberty] ne {} } { error "sta session" }}}}]
  set sessions [readme::run_sessions {tclsh sta} $script [file join $::readme_root sessions]]
  lmap name {tclsh sta} {
    lassign [dict get $sessions $name] status output
    list $name $status [regexp -all -line {^readme: block \d+$} $output] \
      [regexp -inline -line {^readme: block \d failed: .*$} $output] \
      [expr {[string first $::readme_marker $output] >= 0}] \
      [expr {[string first "readme: folder [file join $::readme_root sessions $name]\n" $output] >= 0}]
  }
} -result {{tclsh 0 2 {} 1 1} {sta 1 2 {{readme: block 2 failed: sta session}} 0 1}}

test readme-sessions-missing {an interpreter that is not installed is not run and fails} -body {
  set saved $readme::interpreters
  dict set readme::interpreters tclsh {rcwdrv_no_such_interpreter}
  try {
    set sessions [readme::run_sessions {tclsh} [readme_script {{{lappend auto_path /path/to/rcwdrv}}}] \
                      [file join $::readme_root missing]]
  } finally {
    set readme::interpreters $saved
  }
  dict get $sessions tclsh
} -result {{not run (rcwdrv_no_such_interpreter is not found)} {}}

cleanupTests
