################################################################
# cmdargs.tcl  command usage, key parsing and numbered errors
################################################################

namespace eval rcwdrv {
  variable cmd_args
  array set cmd_args {}
}

################################################################
# Usage strings
################################################################

proc rcwdrv::define_cmd_args { cmd arglist } {
  variable cmd_args
  set cmd_args($cmd) $arglist
  namespace export $cmd
}

proc rcwdrv::cmd_usage { cmd } {
  variable cmd_args
  if { [info exists cmd_args($cmd)] } {
    return [regsub -all {\s+} "$cmd $cmd_args($cmd)" " "]
  }
  return $cmd
}

proc rcwdrv::help { {pattern *} } {
  variable cmd_args
  set lines [list \
      "Lengths are in um, resistance in ohm, capacitance in F and times in s." \
      "The report_* commands print in customary units and return SI values." \
      ""]
  foreach cmd [lsort [array names cmd_args $pattern]] {
    lappend lines [cmd_usage $cmd]
  }
  return [join $lines "\n"]
}

################################################################
# Errors
################################################################

# Every error carries a number, so scripts and tests can tell them apart
# without matching the wording.
proc rcwdrv::fail { id message } {
  return -code error -errorcode [list RCWDRV $id] "Error $id: $message"
}

proc rcwdrv::warn { id message } {
  puts stderr "Warning $id: $message"
}

proc rcwdrv::progress { message } {
  puts "rcwdrv: $message"
  flush stdout
}

################################################################
# Key parsing
################################################################

# Sets the caller's arrays keys_var and flags_var from args_var and
# leaves the positional arguments in args_var.
proc rcwdrv::parse_key_args { cmd args_var keys_var keys {flags_var ""} {flags {}} } {
  upvar 1 $args_var argv
  upvar 1 $keys_var key_values
  if { $flags_var ne "" } {
    upvar 1 $flags_var flag_values
    foreach flag $flags {
      set flag_values($flag) 0
    }
  }
  array set key_values {}
  set rest {}
  while { [llength $argv] > 0 } {
    set arg [lindex $argv 0]
    if { [lsearch -exact $keys $arg] >= 0 } {
      if { [llength $argv] < 2 } {
        fail 101 "$cmd $arg is missing its value."
      }
      set key_values($arg) [lindex $argv 1]
      set argv [lrange $argv 2 end]
    } elseif { [lsearch -exact $flags $arg] >= 0 } {
      set flag_values($arg) 1
      set argv [lrange $argv 1 end]
    } elseif { [string match -* $arg] && ![string is double -strict $arg] } {
      fail 102 "$cmd has no option $arg (usage: [cmd_usage $cmd])."
    } else {
      lappend rest $arg
      set argv [lrange $argv 1 end]
    }
  }
  set argv $rest
}

proc rcwdrv::check_argc_eq0 { cmd argv } {
  if { [llength $argv] != 0 } {
    fail 103 "$cmd takes no positional argument (usage: [cmd_usage $cmd])."
  }
}

proc rcwdrv::check_argc_eq1 { cmd argv } {
  if { [llength $argv] != 1 } {
    fail 104 "$cmd takes one positional argument (usage: [cmd_usage $cmd])."
  }
}

proc rcwdrv::require_keys { cmd keys_var names } {
  upvar 1 $keys_var key_values
  foreach name $names {
    if { ![info exists key_values($name)] } {
      fail 105 "$cmd needs $name (usage: [cmd_usage $cmd])."
    }
  }
}

################################################################
# Value checks
################################################################

# Tcl reads Inf, NaN and an overflowing 1e999 as doubles, so a value is
# also converted and checked for a finite result.
proc rcwdrv::finite_number { value } {
  if { ![string is double -strict $value] || [catch { expr {double($value)} } number] } {
    return 0
  }
  return [expr {abs($number) < Inf}]
}

proc rcwdrv::check_float { cmd key value } {
  if { ![finite_number $value] } {
    fail 106 "$cmd $key must be a finite number, not '$value'."
  }
  return $value
}

proc rcwdrv::check_positive_float { cmd key value } {
  check_float $cmd $key $value
  if { !($value > 0.0) } {
    fail 107 "$cmd $key must be greater than zero, not $value."
  }
  return $value
}

proc rcwdrv::check_positive_integer { cmd key value } {
  if { ![string is integer -strict $value] || $value < 1 } {
    fail 108 "$cmd $key must be a whole number of at least 1, not '$value'."
  }
  return $value
}

proc rcwdrv::check_count { cmd key value } {
  if { ![string is integer -strict $value] || $value < 0 } {
    fail 109 "$cmd $key must be a whole number of at least 0, not '$value'."
  }
  return $value
}

proc rcwdrv::check_member { cmd what value known } {
  if { [lsearch -exact $known $value] < 0 } {
    fail 110 "$cmd: unknown $what '$value'; known: [join $known {, }]."
  }
  return $value
}

################################################################
# Files
################################################################

# Writes under a temporary name and renames, so a reader never sees a
# file in part. A failed write removes its temporary file and any folder
# it made.
proc rcwdrv::write_file_atomic { path text } {
  if { $path eq "" } {
    fail 113 "cannot write a file without a name."
  }
  if { [file isdirectory $path] } {
    fail 114 "cannot write $path: it is a folder."
  }
  set folder [file dirname $path]
  set made ""
  for {set parent $folder} {![file exists $parent]} {set parent [file dirname $parent]} {
    set made $parent
    if { [file dirname $parent] eq $parent } {
      break
    }
  }

  set temporary "$path.tmp[pid]"
  set stream ""
  if { [catch {
    file mkdir $folder
    set stream [open $temporary w]
    puts -nonewline $stream $text
    close $stream
    set stream ""
    file rename -force $temporary $path
  } message] } {
    if { $stream ne "" } {
      catch { close $stream }
    }
    catch { file delete -force $temporary }
    if { $made ne "" } {
      catch { file delete -force $made }
    }
    fail 111 "cannot write $path: $message"
  }
}

proc rcwdrv::read_text { path {what file} } {
  if { ![file readable $path] } {
    fail 112 "cannot read $what $path."
  }
  set stream [open $path r]
  set text [read $stream]
  close $stream
  return $text
}
