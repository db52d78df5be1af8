################################################################
# spice.tcl  deck templates, ngspice job pool and result cache
################################################################

namespace eval rcwdrv::spice {
  variable template_dir [file join [file dirname [file dirname [file normalize [info script]]]] templates]
  variable build_dir build
  variable ngspice_version ""
  variable stats
  array set stats {}
}

################################################################
# Templates
################################################################

proc rcwdrv::spice::template { name } {
  variable template_dir
  return [rcwdrv::read_text [file join $template_dir $name] "template"]
}

# Replaces each {field} by its value. A field left without a value is an
# error, so no deck ever runs with a hole in it.
proc rcwdrv::spice::fill { text values {what "template"} } {
  set fields [lsort -unique [lmap {all name} [regexp -all -inline {\{([A-Za-z_]\w*)\}} $text] {set name}]]
  set missing {}
  set map {}
  foreach name $fields {
    if { [dict exists $values $name] } {
      lappend map "\{$name\}" [dict get $values $name]
    } else {
      lappend missing $name
    }
  }
  if { $missing ne {} } {
    rcwdrv::fail 301 "$what: no value for field [join $missing {, }]."
  }
  return [string map $map $text]
}

################################################################
# Measure reader
################################################################

# Reads 'name = value' lines of an ngspice log. Every requested measure
# must be there with a number; a failed measure is an error.
proc rcwdrv::spice::read_measures { log_text requested {where "ngspice log"} } {
  set failed {}
  set found [dict create]
  foreach line [split $log_text "\n"] {
    if { [regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!} $line -> name] } {
      lappend failed [string tolower $name]
    } elseif { [regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name] } {
      lappend failed [string tolower $name]
    } elseif { [regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$} $line -> name value rest] } {
      set name [string tolower $name]
      if { [lsearch -exact $requested $name] < 0 } {
        continue
      }
      if { ![string is double -strict $value] } {
        rcwdrv::fail 311 "$where: measure $name reads '$value', not a number: '[string trim $line]'."
      }
      dict set found $name $value
    }
  }
  if { $failed ne {} } {
    rcwdrv::fail 312 "$where: measure [lindex $failed 0] failed."
  }
  foreach name $requested {
    if { ![dict exists $found $name] } {
      rcwdrv::fail 313 "$where: measure $name is missing."
    }
  }
  return $found
}

# Lines of an ngspice log or its error stream that void the run.
proc rcwdrv::spice::log_errors { text } {
  set errors {}
  foreach line [split $text "\n"] {
    if { [regexp -nocase {^\s*error:\s*measure\s} $line]
         || [regexp -nocase {^\s*\.?meas(?:ure)?\s.*failed!} $line] } {
      continue
    }
    if { [regexp {^\s*(Error|ERROR|Fatal|FATAL)\M} $line]
         || [regexp {^\s*error:} $line]
         || [regexp {simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line|Unable to open|singular matrix|Too (few|many) parameters} $line] } {
      lappend errors [string trim $line]
    }
  }
  return $errors
}

################################################################
# Digest
################################################################

# No memo by time stamp, because a file rewritten within the same second at
# the same size would keep its old digest.
proc rcwdrv::spice::file_digest { path } {
  check_deck_file $path
  return [lindex [exec sha256sum $path] 0]
}

proc rcwdrv::spice::check_deck_file { path } {
  if { ![file readable $path] } {
    rcwdrv::fail 321 "deck reads $path, which does not exist."
  }
}

# Files a deck or start-up file names: includes, library sections, OSDI
# modules and model data files, resolved against the naming file.
proc rcwdrv::spice::named_files { text folder } {
  set paths {}
  foreach line [split $text "\n"] {
    # a one-word .lib line opens a section and names no file
    if { [regexp -nocase {^\s*\.(?:include|inc)\s+["']?([^"'\s]+)["']?} $line -> path]
         || [regexp -nocase {^\s*\.lib\s+["']?([^"'\s]+)["']?\s+\w+} $line -> path]
         || [regexp -nocase {^\s*osdi\s+["']?([^"'\s]+)["']?} $line -> path] } {
      lappend paths [file normalize [file join $folder $path]]
    }
    foreach {all path} [regexp -all -inline -nocase {\mfile\s*=\s*["']?([^"'\s)]+)} $line] {
      lappend paths [file normalize [file join $folder $path]]
    }
  }
  return $paths
}

proc rcwdrv::spice::reached_files { text folder } {
  return [rcwdrv::reach [named_files $text $folder] rcwdrv::spice::files_named_by]
}

# Model data and compiled modules name no further files.
proc rcwdrv::spice::files_named_by { path } {
  check_deck_file $path
  if { [file extension $path] in {.osdi .so .dat .tbl .csv} } {
    return {}
  }
  return [named_files [rcwdrv::read_text $path "deck file"] [file dirname $path]]
}

proc rcwdrv::spice::version {} {
  variable ngspice_version
  if { $ngspice_version eq "" } {
    if { [catch { exec ngspice --version } output] } {
      if { ![regexp {ngspice-\S+} $output] } {
        rcwdrv::fail 322 "cannot run ngspice: $output"
      }
    }
    regexp {ngspice-\S+} $output ngspice_version
  }
  return $ngspice_version
}

# The cache key holds the deck, the start-up lines, the ngspice version and
# the contents of every file the deck reads, so a changed model or table
# behind the same path is simulated again.
proc rcwdrv::spice::deck_digest { text init {folder .} } {
  set parts [list [version] $init $text]
  foreach path [concat [reached_files $text $folder] [reached_files $init $folder]] {
    lappend parts $path [file_digest $path]
  }
  return [lindex [exec sha256sum << [join $parts "\n"]] 0]
}

################################################################
# Job pool
################################################################

rcwdrv::define_cmd_args "run_decks" {decks -kit kit_name [-jobs count] [-stage name]}

proc rcwdrv::run_decks { decks args } {
  return [spice::run $decks {*}$args]
}

# Each deck is a dict with name, text and measures. Returns a dict from
# deck name to its measures. Any failure fails the whole call.
proc rcwdrv::spice::run { decks args } {
  variable build_dir
  variable pool
  rcwdrv::parse_key_args "run_decks" args keys {-kit -jobs -stage}
  rcwdrv::require_keys "run_decks" keys {-kit}
  set jobs [expr {[info exists keys(-jobs)] ? $keys(-jobs) : [core_count]}]
  rcwdrv::check_positive_integer "run_decks" -jobs $jobs
  set stage [expr {[info exists keys(-stage)] ? $keys(-stage) : "spice"}]
  set init [rcwdrv::spice_init $keys(-kit)]
  set environment [rcwdrv::spice_environment $keys(-kit)]

  set results [dict create]
  set waiting {}
  foreach deck $decks {
    set name [dict get $deck name]
    set digest [deck_digest [dict get $deck text] $init]
    set cached [file join $build_dir cache $digest.log]
    if { [file exists $cached] } {
      dict set results $name [read_measures [rcwdrv::read_text $cached] \
                                [dict get $deck measures] "deck $name (cached $cached)"]
      add_stats $stage cached 1
    } else {
      lappend waiting [dict merge $deck [dict create digest $digest]]
    }
  }

  set pool(running) 0
  set pool(errors) {}
  set pool(done) {}
  while { $waiting ne {} || $pool(running) > 0 } {
    while { $waiting ne {} && $pool(running) < $jobs && $pool(errors) eq {} } {
      start_job [lindex $waiting 0] $init $environment $stage
      set waiting [lrange $waiting 1 end]
    }
    if { $pool(running) == 0 } {
      break
    }
    vwait rcwdrv::spice::pool(running)
  }
  if { $pool(errors) ne {} } {
    rcwdrv::fail 331 [join $pool(errors) "\n"]
  }
  foreach {name measures} $pool(done) {
    dict set results $name $measures
  }
  return $results
}

proc rcwdrv::spice::core_count {} {
  if { [catch { exec nproc } count] || ![string is integer -strict $count] } {
    return 1
  }
  return $count
}

proc rcwdrv::spice::start_job { deck init environment stage } {
  variable build_dir
  variable pool
  set name [dict get $deck name]
  set folder [file normalize [file join $build_dir runs $name]]
  file delete -force $folder
  file mkdir $folder
  rcwdrv::write_file_atomic [file join $folder .spiceinit] "$init\n"
  rcwdrv::write_file_atomic [file join $folder deck.sp] [dict get $deck text]

  set saved_env [array get ::env]
  foreach {key value} $environment {
    set ::env($key) $value
  }
  set ::env(SPICE_USERINIT_DIR) $folder
  set here [pwd]
  cd $folder
  set command [list /usr/bin/time -f "%U %S %M" -o time.txt ngspice -b deck.sp 2> stderr.txt]
  set failed [catch { open "|$command" r } stream]
  cd $here
  array unset ::env
  array set ::env $saved_env
  if { $failed } {
    lappend pool(errors) "deck $name: cannot start ngspice: $stream"
    return
  }
  fconfigure $stream -blocking 0
  set pool(log,$stream) ""
  incr pool(running)
  fileevent $stream readable [list rcwdrv::spice::job_output $stream $deck $folder $stage]
}

proc rcwdrv::spice::job_output { stream deck folder stage } {
  variable pool
  variable build_dir
  append pool(log,$stream) [read $stream]
  if { ![eof $stream] } {
    return
  }
  fconfigure $stream -blocking 1
  set status 0
  if { [catch { close $stream } message options] } {
    set code [dict get $options -errorcode]
    if { [lindex $code 0] eq "CHILDSTATUS" } {
      set status [lindex $code 2]
    } else {
      set status "($message)"
    }
  }
  set log $pool(log,$stream)
  unset pool(log,$stream)
  set log_path [file join $folder deck.log]
  rcwdrv::write_file_atomic $log_path $log
  set name [dict get $deck name]
  set stderr_text ""
  catch { set stderr_text [rcwdrv::read_text [file join $folder stderr.txt]] }

  set errors [log_errors "$log\n$stderr_text"]
  if { $status ne "0" } {
    lappend errors "ngspice exit status $status"
  }
  if { $errors ne {} } {
    lappend pool(errors) "deck $name failed ([lindex $errors 0]); deck [file join $folder deck.sp], log $log_path"
  } elseif { [catch { read_measures "$log\n$stderr_text" [dict get $deck measures] "deck $name" } measures] } {
    lappend pool(errors) "[string trimright [regsub {^Error \d+: } $measures {}] .]; deck [file join $folder deck.sp], log $log_path"
  } else {
    lappend pool(done) $name $measures
    rcwdrv::write_file_atomic [file join $build_dir cache [dict get $deck digest].log] $log
    record_time $stage [file join $folder time.txt]
  }
  incr pool(running) -1
}

################################################################
# Stage figures
################################################################

proc rcwdrv::spice::record_time { stage path } {
  if { [catch { rcwdrv::read_text $path } text]
       || ![regexp {([0-9.]+)\s+([0-9.]+)\s+([0-9]+)\s*$} $text -> user system memory] } {
    rcwdrv::fail 341 "cannot read the CPU time of an ngspice run from $path."
  }
  add_stats $stage processes 1
  add_stats $stage cpu_seconds [expr {$user + $system}]
  max_stats $stage peak_kb $memory
}

proc rcwdrv::spice::add_stats { stage key value } {
  variable stats
  if { ![info exists stats($stage,$key)] } {
    set stats($stage,$key) 0
  }
  set stats($stage,$key) [expr {$stats($stage,$key) + $value}]
}

proc rcwdrv::spice::max_stats { stage key value } {
  variable stats
  if { ![info exists stats($stage,$key)] || $value > $stats($stage,$key) } {
    set stats($stage,$key) $value
  }
}

proc rcwdrv::spice::stage_stats { stage } {
  variable stats
  set figures [dict create processes 0 cached 0 cpu_seconds 0.0 peak_kb 0]
  foreach key [dict keys $figures] {
    if { [info exists stats($stage,$key)] } {
      dict set figures $key $stats($stage,$key)
    }
  }
  return $figures
}
