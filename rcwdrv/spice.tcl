################################################################
# spice.tcl  deck templates, ngspice job pool and result cache
################################################################

namespace eval rcwdrv::spice {
  variable template_dir [file join [file dirname [file dirname [file normalize [info script]]]] templates]
  variable build_dir build
  variable ngspice_version ""
  variable stats
  array set stats {}

  # job pool, batches of run, task groups of concurrently
  variable pool
  array set pool {limit "" running 0 peak 0 queue {} serial 0}
  variable batches
  array set batches {}
  variable groups
  array set groups {}
  variable tasks
  array set tasks {}
  variable busy
  array set busy {}
  variable waiters
  array set waiters {}
  variable sessions
  array set sessions {}

  # limits held by running calls, the limit found before the first
  variable holds [dict create]
  variable held_from ""
}

################################################################
# Templates
################################################################

proc rcwdrv::spice::template { name } {
  variable template_dir
  return [rcwdrv::read_text [file join $template_dir $name] "template"]
}

# every field filled, none left empty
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

# requested measures from a log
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

# lines that void a run
proc rcwdrv::spice::log_errors { text } {
  set errors {}
  foreach line [split $text "\n"] {
    if { [regexp -nocase {^\s*error:\s*measure\s} $line]
         || [regexp -nocase {^\s*\.?meas(?:ure)?\s.*failed!} $line] } {
      continue
    }
    if { [regexp {^\s*(Error|ERROR|Fatal|FATAL)\M} $line]
         || [regexp {^\s*error:} $line]
         || [regexp {simulation\(s\) aborted|Timestep too small|no such command|is not a valid .* line|Unable to open|singular matrix|Too (few|many) parameters} $line]
         || [regexp {exceeds table limits|Message: cannot open file|(Not enough|Too many) numbers in|Not enough data in file} $line] } {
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

# files named by a deck or start-up file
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

# data and modules end the walk
proc rcwdrv::spice::files_named_by { path } {
  check_deck_file $path
  if { [file extension $path] in {.osdi .so .dat .tbl .csv} } {
    return {}
  }
  return [named_files [rcwdrv::read_text $path "deck file"] [file dirname $path]]
}

# version text decides, not exit status
proc rcwdrv::spice::version {} {
  variable ngspice_version
  if { $ngspice_version eq "" } {
    set failed [catch { exec ngspice --version } output]
    set ngspice_version [parse_version $output $failed]
  }
  return $ngspice_version
}

proc rcwdrv::spice::parse_version { output {failed 0} } {
  if { [regexp {ngspice-\S+} $output version] } {
    return $version
  }
  if { $failed } {
    rcwdrv::fail 322 "cannot run ngspice: $output"
  }
  rcwdrv::fail 322 "ngspice --version names no version: '[string trim $output]'."
}

# Every file the deck reads is hashed into the key, so a changed model or
# table behind the same path is simulated again.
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

# limit for the whole interpreter
proc rcwdrv::spice::set_job_limit { count } {
  variable pool
  set pool(limit) [rcwdrv::check_positive_integer "set_job_limit" count $count]
  set pool(peak) $pool(running)
  dispatch
  return $pool(limit)
}

# Overlapping calls each hold a limit for their own run. The least limit
# held is in force, so a call that ends never raises the limit under one
# that is still running, and the last to end puts back the limit found
# before the first.
proc rcwdrv::spice::hold_job_limit { count } {
  variable pool
  variable holds
  variable held_from
  set count [rcwdrv::check_positive_integer "set_job_limit" count $count]
  if { [dict size $holds] == 0 } {
    set held_from $pool(limit)
  }
  set hold [incr pool(serial)]
  dict set holds $hold $count
  set_job_limit [tcl::mathfunc::min {*}[dict values $holds]]
  return $hold
}

# without resetting the peak
proc rcwdrv::spice::release_job_limit { hold } {
  variable pool
  variable holds
  variable held_from
  dict unset holds $hold
  if { [dict size $holds] == 0 } {
    set pool(limit) $held_from
  } else {
    set pool(limit) [tcl::mathfunc::min {*}[dict values $holds]]
  }
  dispatch
}

proc rcwdrv::spice::job_limit {} {
  variable pool
  if { $pool(limit) eq "" } {
    set pool(limit) [core_count]
  }
  return $pool(limit)
}

# most processes at once since set_job_limit
proc rcwdrv::spice::pool_peak {} {
  variable pool
  return $pool(peak)
}

proc rcwdrv::spice::running_jobs {} {
  variable pool
  return $pool(running)
}

# JOBS from make, or the core count when it is unset or empty
proc rcwdrv::spice::environment_jobs {} {
  if { [info exists ::env(JOBS)] && $::env(JOBS) ne "" } {
    return [rcwdrv::check_positive_integer "make" JOBS $::env(JOBS)]
  }
  return [core_count]
}

proc rcwdrv::spice::core_count {} {
  if { [catch { exec nproc } count] || ![string is integer -strict $count] } {
    return 1
  }
  return $count
}

rcwdrv::define_cmd_args "concurrently" {{name script ...}}

proc rcwdrv::concurrently { tasks } {
  return [spice::concurrently $tasks]
}

rcwdrv::define_cmd_args "run_decks" {decks -kit kit_name [-jobs count] [-stage name]}

proc rcwdrv::run_decks { decks args } {
  return [spice::run $decks {*}$args]
}

# Inside a coroutine the call yields until its batch has ended, so other
# coroutines run meanwhile. Outside one it waits in vwait.
proc rcwdrv::spice::run { decks args } {
  variable build_dir
  variable pool
  variable batches
  variable busy
  rcwdrv::parse_key_args "run_decks" args keys {-kit -jobs -stage}
  rcwdrv::require_keys "run_decks" keys {-kit}
  set jobs ""
  if { [info exists keys(-jobs)] } {
    set jobs [rcwdrv::check_positive_integer "run_decks" -jobs $keys(-jobs)]
  }
  set stage [expr {[info exists keys(-stage)] ? $keys(-stage) : "spice"}]
  set group [task_group]
  check_not_stopped $group
  set init [rcwdrv::spice_init $keys(-kit)]
  set environment [rcwdrv::spice_environment $keys(-kit)]

  # one run folder a deck
  set names {}
  foreach deck $decks {
    set name [dict get $deck name]
    if { $name in $names || [info exists busy($name)] } {
      rcwdrv::fail 334 "deck $name is given twice or is already waiting or running in the job pool."
    }
    lappend names $name
  }

  # cached results, tables checked before any run or cache hit
  set results [dict create]
  set waiting {}
  foreach deck $decks {
    set name [dict get $deck name]
    rcwdrv::check_deck_tables [dict get $deck text] "deck $name"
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
  if { $waiting eq {} } {
    return $results
  }

  # batch on the shared queue
  set id [incr pool(serial)]
  array set batches [list \
      $id,group       $group \
      $id,jobs        $jobs \
      $id,stage       $stage \
      $id,init        $init \
      $id,environment $environment \
      $id,waiting     [llength $waiting] \
      $id,running     0 \
      $id,done        {} \
      $id,errors      {} \
      $id,stopped     "" \
      $id,ended       0]
  foreach deck $waiting {
    set busy([dict get $deck name]) $id
    lappend pool(queue) [list $id $deck]
  }
  dispatch
  await ::rcwdrv::spice::batches($id,ended)

  set errors $batches($id,errors)
  set stopped $batches($id,stopped)
  set done $batches($id,done)
  array unset batches $id,*
  if { $errors ne {} } {
    rcwdrv::fail 331 [join $errors "\n"]
  }
  if { $stopped ne "" } {
    rcwdrv::fail 332 "ngspice runs stopped because task $stopped failed."
  }
  foreach {name measures} $done {
    dict set results $name $measures
  }
  return $results
}

# Queued decks start first come, first served across batches, each batch
# held to its own -jobs.
proc rcwdrv::spice::dispatch {} {
  variable pool
  variable batches
  variable busy
  set kept {}
  foreach entry $pool(queue) {
    lassign $entry id deck
    if { $id eq "session" } {
      if { ![dispatch_session $deck] } {
        lappend kept $entry
      }
      continue
    }
    set cap $batches($id,jobs)
    set stopped [stopped_by $batches($id,group)]
    if { $batches($id,errors) ne {} || $stopped ne "" } {
      if { $batches($id,errors) eq {} } {
        set batches($id,stopped) $stopped
      }
      incr batches($id,waiting) -1
      unset -nocomplain busy([dict get $deck name])
    } elseif { $pool(running) < [job_limit] && ($cap eq "" || $batches($id,running) < $cap) } {
      incr batches($id,waiting) -1
      if { [catch { start_job $id $deck } message] } {
        set name [dict get $deck name]
        lappend batches($id,errors) "deck $name: cannot start ngspice: [regsub {^Error \d+: } $message {}]"
        unset -nocomplain busy($name)
      }
    } else {
      lappend kept $entry
    }
  }
  set pool(queue) $kept

  foreach key [array names batches *,ended] {
    set id [lindex [split $key ,] 0]
    if { !$batches($key) && $batches($id,waiting) == 0 && $batches($id,running) == 0 } {
      signal ::rcwdrv::spice::batches($key)
    }
  }
}

proc rcwdrv::spice::start_job { id deck } {
  variable build_dir
  variable pool
  variable batches
  set name [dict get $deck name]
  set folder [file normalize [file join $build_dir runs $name]]
  file delete -force $folder
  file mkdir $folder
  rcwdrv::write_file_atomic [file join $folder .spiceinit] "$batches($id,init)\n"
  rcwdrv::write_file_atomic [file join $folder deck.sp] [dict get $deck text]

  # The kit environment goes to the child through env(1) and ::env is left
  # alone, because unsetting and setting ::env as a whole drops its link to
  # the process environment.
  set assignments [list SPICE_USERINIT_DIR=$folder]
  foreach {key value} $batches($id,environment) {
    lappend assignments $key=$value
  }
  set command [list /usr/bin/env {*}$assignments \
                 /usr/bin/time -f "%U %S %M" -o time.txt ngspice -b deck.sp 2> stderr.txt]
  set here [pwd]
  cd $folder
  try {
    set stream [open "|$command" r]
  } finally {
    cd $here
  }

  fconfigure $stream -blocking 0
  set pool(log,$stream) ""
  incr batches($id,running)
  if { [incr pool(running)] > $pool(peak) } {
    set pool(peak) $pool(running)
  }
  fileevent $stream readable [list rcwdrv::spice::job_output $stream $id $deck $folder]
}

# exit code of a finished pipe, or the close message in brackets
proc rcwdrv::spice::exit_status { stream } {
  fconfigure $stream -blocking 1
  if { [catch { close $stream } message options] } {
    set code [dict get $options -errorcode]
    if { [lindex $code 0] eq "CHILDSTATUS" } {
      return [lindex $code 2]
    }
    return "($message)"
  }
  return 0
}

# Any failure of a finished job goes to its batch, so the running count
# always comes down and no caller waits for ever.
proc rcwdrv::spice::job_output { stream id deck folder } {
  variable pool
  variable batches
  variable busy
  append pool(log,$stream) [read $stream]
  if { ![eof $stream] } {
    return
  }

  set status [exit_status $stream]
  set log $pool(log,$stream)
  unset pool(log,$stream)

  set name [dict get $deck name]
  if { [catch { finish_job $deck $folder $log $status $batches($id,stage) } measures] } {
    lappend batches($id,errors) "[string trimright [regsub {^Error \d+: } $measures {}] .];\
        deck [file join $folder deck.sp], log [file join $folder deck.log]"
  } else {
    lappend batches($id,done) $name $measures
  }
  incr pool(running) -1
  incr batches($id,running) -1
  unset -nocomplain busy($name)
  dispatch
}

proc rcwdrv::spice::finish_job { deck folder log status stage } {
  variable build_dir
  set name [dict get $deck name]
  rcwdrv::write_file_atomic [file join $folder deck.log] $log
  if { [catch { rcwdrv::read_text [file join $folder stderr.txt] } stderr_text] } {
    rcwdrv::fail 335 "deck $name: cannot read the ngspice error stream in run folder $folder."
  }
  set measures [job_verdict $name $log $stderr_text $status [dict get $deck measures]]
  record_time $stage [file join $folder time.txt]
  rcwdrv::write_file_atomic [file join $build_dir cache [dict get $deck digest].log] $log
  return $measures
}

# verdict on a finished run
proc rcwdrv::spice::job_verdict { name log stderr_text status measures } {
  set errors [log_errors "$log\n$stderr_text"]
  if { $status ne "0" } {
    lappend errors "ngspice exit status $status"
  }
  if { $errors ne {} } {
    rcwdrv::fail 331 "deck $name failed ([lindex $errors 0])."
  }
  return [read_measures "$log\n$stderr_text" $measures "deck $name"]
}

################################################################
# Sessions
################################################################

# A session keeps one ngspice process in pipe mode on one circuit, so that
# the model library loads once for many blocks of commands. The process
# starts when a block first misses the cache, takes one place in the pool
# and keeps it until the session is closed. Each block is cached on its
# own, under the digest of the circuit and the block.
proc rcwdrv::spice::session_open { name circuit kit stage } {
  variable sessions
  variable busy
  if { [info exists sessions($name,state)] || [info exists busy($name)] } {
    rcwdrv::fail 334 "session $name is already open, or a deck of that name is in the job pool."
  }
  rcwdrv::check_deck_tables $circuit "session $name"
  array set sessions [list \
      $name,state       closed \
      $name,circuit     $circuit \
      $name,init        [rcwdrv::spice_init $kit] \
      $name,environment [rcwdrv::spice_environment $kit] \
      $name,stage       $stage \
      $name,group       [task_group] \
      $name,stream      "" \
      $name,output      "" \
      $name,block       "" \
      $name,log         "" \
      $name,problem     "" \
      $name,closing     0 \
      $name,eof         0 \
      $name,blocks      0]
  return $name
}

# measures of one block, from the cache or the session's process
proc rcwdrv::spice::session_run { name block text measures } {
  lassign [session_log $name $block $text] log where
  return [read_measures $log $measures $where]
}

# Log of one block and the place it came from, for blocks whose results
# are not .measure lines. A cached log was free of errors when it was run.
proc rcwdrv::spice::session_log { name block text } {
  variable sessions
  variable build_dir
  check_session $name
  check_not_stopped $sessions($name,group)
  set digest [deck_digest "$sessions($name,circuit)\n$text" $sessions($name,init)]
  set cached [file join $build_dir cache $digest.log]
  if { [file exists $cached] } {
    add_stats $sessions($name,stage) cached 1
    return [list [rcwdrv::read_text $cached] "session $name block $block (cached $cached)"]
  }

  if { $sessions($name,state) eq "closed" } {
    session_start $name
  }
  set log [session_send $name $block $text]
  set folder $sessions($name,folder)
  rcwdrv::write_file_atomic [file join $folder $block.log] $log
  set where "session $name block $block"
  set errors [log_errors $log]
  if { $errors ne {} } {
    rcwdrv::fail 331 "$where failed ([lindex $errors 0]); deck [file join $folder deck.sp],\
                      log [file join $folder $block.log]"
  }
  rcwdrv::write_file_atomic $cached $log
  return [list $log $where]
}

proc rcwdrv::spice::check_session { name } {
  variable sessions
  if { ![info exists sessions($name,state)] } {
    rcwdrv::fail 336 "session $name is not open."
  }
  if { $sessions($name,problem) ne "" } {
    rcwdrv::fail 336 "session $name: $sessions($name,problem)"
  }
}

# waits for a place in the pool, then loads the circuit
proc rcwdrv::spice::session_start { name } {
  variable sessions
  variable pool
  set sessions($name,state) queued
  set sessions($name,started) 0
  lappend pool(queue) [list session $name]
  dispatch
  await ::rcwdrv::spice::sessions($name,started)
  check_session $name
  check_not_stopped $sessions($name,group)
  set log [session_send $name load ""]
  set errors [log_errors $log]
  if { $errors ne {} } {
    rcwdrv::fail 331 "session $name cannot load its circuit ([lindex $errors 0]);\
                      deck [file join $sessions($name,folder) deck.sp]"
  }
}

# 1 when the queued session has started or been stopped
proc rcwdrv::spice::dispatch_session { name } {
  variable sessions
  variable pool
  set stopped [stopped_by $sessions($name,group)]
  if { $stopped ne "" } {
    set sessions($name,problem) "stopped because task $stopped failed."
  } elseif { $pool(running) < [job_limit] } {
    if { [catch { session_process $name } message] } {
      set sessions($name,problem) "cannot start ngspice: [regsub {^Error \d+: } $message {}]"
    }
  } else {
    return 0
  }
  signal ::rcwdrv::spice::sessions($name,started)
  return 1
}

proc rcwdrv::spice::session_process { name } {
  variable sessions
  variable build_dir
  variable pool
  set folder [file normalize [file join $build_dir runs $name]]
  file delete -force $folder
  file mkdir $folder
  rcwdrv::write_file_atomic [file join $folder .spiceinit] "$sessions($name,init)\n"
  rcwdrv::write_file_atomic [file join $folder deck.sp] $sessions($name,circuit)
  set assignments [list SPICE_USERINIT_DIR=$folder]
  foreach {key value} $sessions($name,environment) {
    lappend assignments $key=$value
  }
  set command [list /usr/bin/env {*}$assignments \
                 /usr/bin/time -f "%U %S %M" -o time.txt ngspice -p deck.sp 2>@1]
  set here [pwd]
  cd $folder
  try {
    set stream [open "|$command" r+]
  } finally {
    cd $here
  }
  fconfigure $stream -blocking 0 -buffering line
  set sessions($name,stream) $stream
  set sessions($name,folder) $folder
  set sessions($name,state) running
  if { [incr pool(running)] > $pool(peak) } {
    set pool(peak) $pool(running)
  }
  fileevent $stream readable [list rcwdrv::spice::session_output $name]
}

# The block ends with an echoed marker, which ngspice prints on a line of
# its own after every line of the block has run.
proc rcwdrv::spice::session_send { name block text } {
  variable sessions
  set marker "@@rcwdrv [incr sessions($name,blocks)]"
  set sessions($name,block) $marker
  set sessions($name,ended) 0
  if { [catch { puts $sessions($name,stream) "$text\necho $marker" } message] } {
    set sessions($name,problem) "ngspice no longer reads commands ($message)."
  } else {
    await ::rcwdrv::spice::sessions($name,ended)
  }
  if { $sessions($name,problem) ne "" } {
    rcwdrv::fail 336 "session $name block $block: $sessions($name,problem)\
                      Log [file join $sessions($name,folder) $block.log]"
  }
  return $sessions($name,log)
}

proc rcwdrv::spice::session_output { name } {
  variable sessions
  set stream $sessions($name,stream)
  append sessions($name,output) [read $stream]
  set marker $sessions($name,block)
  if { $marker ne "" && [regexp -indices -line "^$marker\$" $sessions($name,output) found] } {
    set sessions($name,log) [string range $sessions($name,output) 0 [expr {[lindex $found 0] - 1}]]
    set sessions($name,output) [string range $sessions($name,output) [expr {[lindex $found 1] + 2}] end]
    set sessions($name,block) ""
    signal ::rcwdrv::spice::sessions($name,ended)
  } elseif { [eof $stream] } {
    fileevent $stream readable {}
    set sessions($name,state) ended
    set sessions($name,log) $sessions($name,output)
    if { $sessions($name,block) ne "" } {
      rcwdrv::write_file_atomic [file join $sessions($name,folder) ended.log] $sessions($name,output)
      set sessions($name,problem) "ngspice ended before the block did."
      signal ::rcwdrv::spice::sessions($name,ended)
    } elseif { !$sessions($name,closing) } {
      set sessions($name,problem) "ngspice ended between blocks."
    }
    signal ::rcwdrv::spice::sessions($name,eof)
  }
}

# Runs the script in the caller's frame with the session open, and closes
# it whether the script ends or fails. The script's own error wins over
# one of the close.
proc rcwdrv::spice::with_session { name circuit kit stage script } {
  session_open $name $circuit $kit $stage
  try {
    set result [uplevel 1 $script]
  } on error {message failure} {
    catch { session_close $name }
    return -options $failure $message
  }
  session_close $name
  return $result
}

# Quits ngspice and frees its place in the pool. A session that never
# started only forgets its state.
proc rcwdrv::spice::session_close { name } {
  variable sessions
  variable pool
  if { ![info exists sessions($name,state)] } {
    return
  }
  set state $sessions($name,state)
  set problem ""
  if { $state in {running ended} } {
    set stream $sessions($name,stream)
    set sessions($name,closing) 1
    if { $state eq "running" } {
      set sessions($name,eof) 0
      if { [catch { puts $stream "quit" }] } {
        set sessions($name,eof) 1
      }
      await ::rcwdrv::spice::sessions($name,eof)
    }
    fconfigure $stream -blocking 1
    if { [catch { close $stream } message options] } {
      set code [dict get $options -errorcode]
      set problem "ngspice ended with status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]"
    }
    incr pool(running) -1
    set timing [catch { record_time $sessions($name,stage) [file join $sessions($name,folder) time.txt] } message]
    if { $timing && $problem eq "" } {
      set problem $message
    }
  } elseif { $state eq "queued" } {
    set kept {}
    foreach entry $pool(queue) {
      if { $entry ne [list session $name] } {
        lappend kept $entry
      }
    }
    set pool(queue) $kept
  }
  array unset sessions $name,*
  dispatch
  if { $problem ne "" } {
    rcwdrv::fail 336 "session $name: $problem"
  }
}

################################################################
# Coroutine tasks
################################################################

# The first failure stops every later ngspice start of the call's tasks.
# Running processes are still waited for, then the failure is raised again.
proc rcwdrv::spice::concurrently { tasks } {
  variable pool
  variable groups
  if { [llength $tasks] % 2 != 0 } {
    rcwdrv::fail 333 "concurrently takes name and command pairs, not '$tasks'."
  }
  set names {}
  foreach {name command} $tasks {
    if { $name in $names } {
      rcwdrv::fail 333 "concurrently names task $name twice."
    }
    lappend names $name
  }
  if { $names eq {} } {
    return [dict create]
  }

  # a group started inside a task stops with that task's group
  set parent [task_group]
  set group [incr pool(serial)]
  array set groups [list \
      $group,parent  $parent \
      $group,pending [llength $names] \
      $group,results {} \
      $group,failed  "" \
      $group,error   {} \
      $group,ended   0]
  foreach {name command} $tasks {
    coroutine [namespace current]::task[incr pool(serial)] rcwdrv::spice::task $group $name $command
  }
  await ::rcwdrv::spice::groups($group,ended)

  set results $groups($group,results)
  set error $groups($group,error)
  array unset groups $group,*
  if { $error ne {} } {
    lassign $error message options
    return -code error -errorcode [dict get $options -errorcode] \
      -errorinfo [dict get $options -errorinfo] $message
  }
  set ordered [dict create]
  foreach name $names {
    dict set ordered $name [dict get $results $name]
  }
  return $ordered
}

proc rcwdrv::spice::task { group name command } {
  variable tasks
  variable groups
  set coroutine [info coroutine]
  set tasks($coroutine) $group
  set code [catch { uplevel #0 $command } result options]
  unset tasks($coroutine)
  if { $code == 1 } {
    if { $groups($group,failed) eq "" } {
      set groups($group,failed) $name
      set groups($group,error) [list $result $options]
    }
  } else {
    dict set groups($group,results) $name $result
  }
  if { [incr groups($group,pending) -1] == 0 } {
    signal ::rcwdrv::spice::groups($group,ended)
  }
}

proc rcwdrv::spice::task_group {} {
  variable tasks
  set coroutine [info coroutine]
  if { $coroutine ne "" && [info exists tasks($coroutine)] } {
    return $tasks($coroutine)
  }
  return ""
}

# name of the failed task that stops the group or one around it
proc rcwdrv::spice::stopped_by { group } {
  variable groups
  while { $group ne "" } {
    if { $groups($group,failed) ne "" } {
      return $groups($group,failed)
    }
    set group $groups($group,parent)
  }
  return ""
}

proc rcwdrv::spice::check_not_stopped { group } {
  set failed [stopped_by $group]
  if { $failed ne "" } {
    rcwdrv::fail 332 "ngspice runs stopped because task $failed failed."
  }
}

################################################################
# Waiting
################################################################

# A coroutine is resumed from the event loop, never from inside the pool,
# so no pool procedure runs again while it is still on the stack.
proc rcwdrv::spice::await { flag } {
  variable waiters
  upvar #0 $flag done
  if { [info coroutine] ne "" } {
    set waiters($flag) [info coroutine]
    while { !$done } {
      yield
    }
    unset waiters($flag)
  } else {
    while { !$done } {
      vwait $flag
    }
  }
}

proc rcwdrv::spice::signal { flag } {
  variable waiters
  upvar #0 $flag done
  set done 1
  if { [info exists waiters($flag)] } {
    after 0 [list $waiters($flag)]
  }
}

################################################################
# Stage figures
################################################################

proc rcwdrv::spice::record_time { stage path } {
  if { [catch { rcwdrv::read_text $path } text] } {
    rcwdrv::fail 341 "cannot read the CPU time of an ngspice run from $path."
  }

  # last line is "user system kilobytes"
  set fields [regexp -all -inline {\S+} [lindex [split [string trim $text] "\n"] end]]
  lassign $fields user system memory
  if { [llength $fields] != 3 || ![string is double -strict $user] || ![string is double -strict $system]
       || ![string is integer -strict $memory] } {
    rcwdrv::fail 341 "cannot read the CPU time of an ngspice run from $path: '[string trim $text]'."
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
