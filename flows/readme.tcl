################################################################
# readme.tcl  runs the README's use section as a session
################################################################

namespace eval readme {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable section "Use"
  variable placeholder "/path/to/rcwdrv"
  variable done_marker "readme: session done"

  # interpreter name and command line, the script last
  variable interpreters {
    tclsh {tclsh}
    sta   {sta -no_init -no_splash -exit}
  }
}

proc readme::stop { message } {
  puts stderr "readme: $message"
  exit 1
}

################################################################
# Blocks
################################################################

# The code blocks of one section, as lists of lines with the four-space
# indent removed. A blank line inside a block belongs to it.
proc readme::section_blocks { text section } {
  set lines [split $text "\n"]
  set first [lsearch -exact $lines "## $section"]
  if { $first < 0 } {
    error "the README has no '## $section' section"
  }
  set blocks {}
  set block {}
  set blank 0
  foreach line [lrange $lines [expr {$first + 1}] end] {
    if { [string match "## *" $line] || [string match "# *" $line] } {
      break
    }
    if { [string match "    *" $line] } {
      if { $block ne {} && $blank } {
        lappend block ""
      }
      lappend block [string range $line 4 end]
      set blank 0
    } elseif { [string trim $line] eq "" } {
      set blank 1
    } else {
      if { $block ne {} } {
        lappend blocks $block
      }
      set block {}
      set blank 0
    }
  }
  if { $block ne {} } {
    lappend blocks $block
  }
  if { $blocks eq {} } {
    error "the README's '## $section' section has no code block"
  }
  return $blocks
}

# One script of every block in order. The package path is the checkout's,
# and each block stops the session with its own number on an error.
proc readme::session_script { blocks placeholder root marker } {
  set text [join [lmap block $blocks {join $block "\n"}] "\n"]
  set count [regexp -all -- [string map {. \\.} $placeholder] $text]
  if { $count != 1 } {
    error "the README's blocks name the package path $placeholder $count times, not once"
  }
  set script ""
  set number 0
  foreach block $blocks {
    incr number
    set body [string map [list $placeholder $root] [join $block "\n"]]
    append script "puts \"readme: block $number\"\n"
    append script "if \{ \[catch \{\n$body\n\} message\] \} \{\n"
    append script "  puts \"readme: block $number failed: \$message\"\n"
    append script "  exit 1\n\}\n"
  }
  append script "puts \"$marker\"\nexit 0\n"
  return $script
}

################################################################
# Run
################################################################

# Starts one interpreter on the script in its folder. Its output is
# gathered by collect, which sets finished(name) at the end.
proc readme::start_session { name command script folder } {
  variable outputs
  variable statuses
  set outputs($name) ""
  if { [auto_execok [lindex $command 0]] eq "" } {
    set statuses($name) "not run ([lindex $command 0] is not found)"
    return 0
  }
  set here [pwd]
  cd $folder
  set failed [catch { open "|[list {*}$command $script 2>@1]" r } stream]
  cd $here
  if { $failed } {
    set statuses($name) "not run ($stream)"
    return 0
  }
  fconfigure $stream -blocking 0
  fileevent $stream readable [list readme::collect $name $stream]
  return 1
}

proc readme::collect { name stream } {
  variable outputs
  variable statuses
  variable finished
  append outputs($name) [read $stream]
  if { ![eof $stream] } {
    return
  }
  fconfigure $stream -blocking 1
  set statuses($name) 0
  if { [catch { close $stream } message options] } {
    set code [dict get $options -errorcode]
    set statuses($name) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "ended ($message)"}]
  }
  set finished($name) 1
}

# Runs the script in every named interpreter at once, each in a new
# folder of its own under folder, so that nothing of an earlier session
# is read as this one's. The sessions run together because each
# characterises one cell after another on one process. Gives name ->
# {status output}.
proc readme::run_sessions { names script folder } {
  variable interpreters
  variable outputs
  variable statuses
  variable finished
  array unset finished
  set running {}
  foreach name $names {
    set work [file join $folder $name]
    file delete -force $work
    file mkdir $work
    set path [file join $work session.tcl]
    set stream [open $path w]
    puts -nonewline $stream $script
    close $stream
    if { [start_session $name [dict get $interpreters $name] $path $work] } {
      lappend running $name
    }
  }
  foreach name $running {
    if { ![info exists finished($name)] } {
      vwait readme::finished($name)
    }
  }
  set sessions [dict create]
  foreach name $names {
    dict set sessions $name [list $statuses($name) $outputs($name)]
  }
  return $sessions
}

# reasons against a session, none for a pass
proc readme::verdict { status output blocks marker folder } {
  set reasons {}
  if { $status ne "0" } {
    lappend reasons "exit status $status"
  }
  set failed [regexp -inline -line {^readme: block \d+ failed: .*$} $output]
  if { $failed ne {} } {
    lappend reasons [lindex $failed 0]
  }
  for { set number 1 } { $number <= $blocks } { incr number } {
    if { [string first "readme: block $number\n" "$output\n"] < 0 } {
      lappend reasons "block $number did not run"
    }
  }
  if { [string first $marker $output] < 0 } {
    lappend reasons "the session did not end"
  }
  if { [glob -nocomplain -directory $folder -type f build/*/*/lib/*.lib] eq {} } {
    lappend reasons "no Liberty file under build/ of $folder"
  }
  return $reasons
}

proc readme::main { arguments } {
  variable root
  variable section
  variable placeholder
  variable done_marker
  variable interpreters
  set usage "usage: tclsh flows/readme.tcl \[-readme file\] \[-build_dir folder\] \[-with tclsh|sta ...\]"
  set readme [file join $root README.md]
  set folder [file join $root build readme]
  set names [dict keys $interpreters]
  while { $arguments ne {} } {
    set option [lindex $arguments 0]
    if { [llength $arguments] < 2 || $option ni {-readme -build_dir -with} } {
      stop $usage
    }
    switch -- $option {
      -readme    { set readme [file normalize [lindex $arguments 1]] }
      -build_dir { set folder [file normalize [lindex $arguments 1]] }
      -with      {
        set names [lindex $arguments 1]
        if { $names eq {} } {
          stop $usage
        }
        foreach name $names {
          if { ![dict exists $interpreters $name] } {
            stop $usage
          }
        }
      }
    }
    set arguments [lrange $arguments 2 end]
  }

  if { ![file readable $readme] } {
    stop "cannot read $readme"
  }
  set stream [open $readme r]
  set text [read $stream]
  close $stream
  if { [catch { section_blocks $text $section } blocks] } {
    stop "[file tail $readme]: $blocks"
  }
  if { [catch { session_script $blocks $placeholder $root $done_marker } script] } {
    stop "[file tail $readme]: $script"
  }

  set start [clock seconds]
  set sessions [run_sessions $names $script $folder]
  set failed 0
  foreach name $names {
    set work [file join $folder $name]
    set log [file join $work session.out]
    lassign [dict get $sessions $name] status output
    set stream [open $log w]
    puts -nonewline $stream $output
    close $stream
    set reasons [verdict $status $output [llength $blocks] $done_marker $work]
    if { $reasons eq {} } {
      puts "readme: $name ran [llength $blocks] blocks in [expr {[clock seconds] - $start}] s  PASS"
    } else {
      puts "readme: $name  FAIL  [join $reasons {, and }]  (log $log)"
      incr failed
    }
  }
  exit [expr {$failed > 0 ? 1 : 0}]
}

if { [info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] } {
  readme::main $argv
}
