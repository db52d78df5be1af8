################################################################
# magic.tcl  Magic extraction of a straight wire
################################################################

namespace eval rcwdrv::magic {
  variable program magic
  variable done_marker "rcwdrv: magic script done"

  # paths under the kit root, LEF layer and Magic paint type
  variable kit_table {
    sky130A {
      rcfile  libs.tech/magic/sky130A.magicrc
      tech    libs.tech/magic/sky130A.tech
      style   ngspice()
      grid    0.005
      layers  {
        li1        locali
        met1       metal1
        met2       metal2
        met3       metal3
        met4       metal4
        met5       metal5
      }
    }
    ihp-sg13g2 {
      rcfile  libs.tech/magic/ihp-sg13g2.magicrc
      tech    libs.tech/magic/ihp-sg13g2.tech
      style   ngspice()
      grid    0.005
      layers  {
        Metal1     metal1
        Metal2     metal2
        Metal3     metal3
        Metal4     metal4
        Metal5     metal5
        TopMetal1  metal6
        TopMetal2  metal7
      }
    }
  }

  # Magic 8.3.629 splits a wire's resistance only at ports and writes the
  # whole capacitance of a net on one node. Tap ports along the wire give
  # a chain of resistors, over which the comparison spreads the
  # capacitance (see distributed_tree).
  variable tap_count 10

  # The port labels are lines on the two end edges, so that extresist
  # measures the whole length. SUB names the substrate node, and 0 puts
  # every capacitor to ground in the netlist.
  #
  # Magic 8.3.629 crashes in extresist when it visits port A, which extract
  # merges into the net of B with no location of its own. Only the net
  # named in the .ext file is given to extresist, to avoid the crash.
  variable script_template {crashbackups stop
drc off
units microns
snap internal
set SUB 0
load @CELL@ -silent
extract style @STYLE@

box 0um 0um @LENGTH@um @WIDTH@um
paint @TYPE@
box 0um 0um 0um @WIDTH@um
label A w @TYPE@
port make 1
box @LENGTH@um 0um @LENGTH@um @WIDTH@um
label B e @TYPE@
port make 2
@TAPS@
save @CELL@

extract all
set stream [open @CELL@.ext r]
set nets [regexp -all -inline -line {^node "([^"]+)"} [read $stream]]
close $stream
if { [llength $nets] != 2 } {
  puts "Error: @CELL@.ext holds [expr {[llength $nets] / 2}] nets instead of one."
  quit -noprompt
}
extresist include [lindex $nets 1]
extresist all

ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice extresist on
ext2spice -o @CELL@.spice
puts "@DONE@"
quit -noprompt
}

  # Magic prints most faults as plain text and goes on, so the log is
  # read for these.
  variable error_patterns {
    {\mError\M}
    {^Unrecognized}
    {^Unknown}
    {[Cc]annot open}
    {cannot be parsed}
    {[Cc]ouldn't}
    {No such}
    {not found}
    {^Usage:}
    {invalid command name}
    {Segmentation}
  }

  # processes of every call, jobs of one call
  variable runs 0
  variable pool
  array set pool {running 0 peak 0 queue {} serial 0}
  variable calls
  array set calls {}
}

################################################################
# Commands
################################################################

rcwdrv::define_cmd_args "magic_wire" {kit_name layer width_um length_um folder}

proc rcwdrv::magic_wire { kit_name layer width length folder } {
  set cases [list [list $layer $width $length]]
  return [lindex [magic::extract "magic_wire" $kit_name $cases $folder] 0]
}

rcwdrv::define_cmd_args "magic_wires" {kit_name {{layer width_um length_um} ...} folder}

proc rcwdrv::magic_wires { kit_name cases folder } {
  return [magic::extract "magic_wires" $kit_name $cases $folder]
}

# Cases of the same wire share one run. Inside a coroutine the call
# yields while Magic runs, as the ngspice pool does.
proc rcwdrv::magic::extract { cmd kit_name cases folder } {
  rcwdrv::get_kit $cmd $kit_name
  set setup [kit_setup $cmd $kit_name]
  set folder [file normalize $folder]

  # cases checked before any run
  set jobs [dict create]
  set cells {}
  foreach case $cases {
    set job [prepare $cmd $setup $case $folder]
    set cell [dict get $job cell]
    lappend cells $cell
    if { ![dict exists $jobs $cell] } {
      dict set jobs $cell $job
    }
  }

  # stored results
  set results [dict create]
  set waiting {}
  dict for {cell job} $jobs {
    set result [cached_result $job]
    if { $result eq "" } {
      lappend waiting $job
    } else {
      dict set results $cell $result
      rcwdrv::spice::add_stats magic cached 1
      report $job $result
    }
  }
  if { $waiting ne {} } {
    set results [dict merge $results [run_jobs $waiting]]
  }

  set out {}
  foreach cell $cells {
    lappend out [dict get $results $cell]
  }
  return $out
}

################################################################
# Kit set-up
################################################################

# rc file, tech files and their digests
proc rcwdrv::magic::kit_setup { cmd kit_name } {
  variable kit_table
  if { ![dict exists $kit_table $kit_name] } {
    rcwdrv::fail 701 "$cmd: kit $kit_name has no Magic set-up; kits: [join [dict keys $kit_table] {, }]."
  }
  set entry [dict get $kit_table $kit_name]
  set root [rcwdrv::kit_value $kit_name root]
  set rcfile [file join $root [dict get $entry rcfile]]
  set tech [file join $root [dict get $entry tech]]
  foreach path [list $rcfile $tech] {
    if { ![file readable $path] } {
      rcwdrv::fail 707 "$cmd: kit $kit_name has no Magic file $path."
    }
  }

  # Magic adds .tech to an include without an extension
  set files [list $rcfile $tech]
  foreach {all name} [regexp -all -inline -line {^\s*include\s+(\S+)} [rcwdrv::read_text $tech "Magic tech file"]] {
    if { [file extension $name] eq "" } {
      append name .tech
    }
    set path [file join [file dirname $tech] $name]
    if { ![file readable $path] } {
      rcwdrv::fail 707 "$cmd: $tech includes $name, which is not readable at $path."
    }
    lappend files $path
  }

  set digests {}
  foreach line [split [string trim [exec sha256sum {*}$files]] "\n"] {
    lassign $line digest path
    lappend digests [file tail $path] $digest
  }
  return [dict merge $entry [dict create kit $kit_name rcfile $rcfile \
                               pdk_root [file dirname $root] digests $digests]]
}

################################################################
# Cases
################################################################

proc rcwdrv::magic::prepare { cmd setup case folder } {
  variable script_template
  variable done_marker
  variable tap_count
  if { [llength $case] != 3 } {
    rcwdrv::fail 706 "$cmd: case '$case' is not {layer width_um length_um}."
  }
  lassign $case layer width length
  set kit_name [dict get $setup kit]
  set layers [dict get $setup layers]
  if { ![dict exists $layers $layer] } {
    rcwdrv::fail 702 "$cmd: kit $kit_name has no layer '$layer'; layers: [join [dict keys $layers] {, }]."
  }
  set grid [dict get $setup grid]
  set width_text [size_text $cmd width $width $grid]
  set length_text [size_text $cmd length $length $grid]
  set type [dict get $layers $layer]
  set cell [string map {. p - _} "wire_${kit_name}_${layer}_${width_text}x${length_text}"]

  set taps {}
  for { set tap 1 } { $tap < $tap_count } { incr tap } {
    set at [regsub {\.?0+$} [format %.3f [expr {round($length * $tap / $tap_count / $grid) * $grid}]] ""]
    lappend taps "box ${at}um 0um ${at}um ${width_text}um" "label T$tap n $type" "port make [expr {$tap + 2}]"
  }
  set script [string map [list @CELL@ $cell @STYLE@ [dict get $setup style] @TYPE@ $type \
                            @WIDTH@ $width_text @LENGTH@ $length_text @DONE@ $done_marker \
                            @TAPS@ [join $taps "\n"]] \
                $script_template]
  set key [join [concat [list $script] [dict get $setup digests]] "\n"]
  return [dict create kit $kit_name layer $layer width $width_text length $length_text \
            type $type cell $cell folder $folder script $script \
            digest [lindex [exec sha256sum << $key] 0] \
            rcfile [dict get $setup rcfile] pdk_root [dict get $setup pdk_root]]
}

# positive, on the kit grid, as Magic is given it
proc rcwdrv::magic::size_text { cmd option value grid } {
  if { ![string is double -strict $value] } {
    rcwdrv::fail 703 "$cmd $option must be a number of microns, not '$value'."
  }
  if { !($value > 0.0) } {
    rcwdrv::fail 704 "$cmd $option must be greater than zero, not $value."
  }
  set steps [expr {$value / $grid}]
  if { abs($steps - round($steps)) > 1e-6 } {
    rcwdrv::fail 705 "$cmd $option $value um is not on the $grid um grid of the kit."
  }
  return [regsub {\.?0+$} [format %.3f [expr {round($steps) * $grid}]] ""]
}

proc rcwdrv::magic::paths { job } {
  set stem [file join [dict get $job folder] [dict get $job cell]]
  return [dict create netlist $stem.spice result $stem.result kept $stem.magic \
            log [file join $stem.magic magic.log]]
}

################################################################
# Stored results
################################################################

# A result file names the digest it was made from. Another digest, or a
# missing netlist or log, means the wire is extracted again.
proc rcwdrv::magic::cached_result { job } {
  set paths [paths $job]
  set path [dict get $paths result]
  if { ![file exists $path] } {
    return ""
  }
  set stored [read_result $path]
  if { [dict get $stored digest] ne [dict get $job digest]
       || ![file exists [dict get $paths netlist]] || ![file exists [dict get $paths log]] } {
    return ""
  }
  return [result_dict $job [dict get $stored cpu_seconds] 1]
}

proc rcwdrv::magic::read_result { path } {
  set text [rcwdrv::read_text $path "Magic result"]
  set stored [dict create]
  set number 0
  foreach line [split $text "\n"] {
    incr number
    if { [string trim $line] eq "" } {
      continue
    }
    if { ![regexp {^(\w+)\s+(\S+)$} $line -> key value] } {
      rcwdrv::fail 726 "$path:$number: cannot read '$line' as a key and a value."
    }
    dict set stored $key $value
  }
  foreach key {digest cpu_seconds} {
    if { ![dict exists $stored $key] } {
      rcwdrv::fail 726 "$path: no $key."
    }
  }
  if { ![string is double -strict [dict get $stored cpu_seconds]] } {
    rcwdrv::fail 726 "$path: cpu_seconds '[dict get $stored cpu_seconds]' is not a number."
  }
  return $stored
}

proc rcwdrv::magic::result_dict { job cpu_seconds cached } {
  set paths [paths $job]
  set values [netlist_values [dict get $paths netlist]]
  if { [dict get $values subckt] ne [dict get $job cell] } {
    rcwdrv::fail 723 "[dict get $paths netlist]: .subckt [dict get $values subckt] is not\
                      [dict get $job cell]."
  }
  return [dict create resistance [dict get $values resistance] \
            capacitance [dict get $values capacitance] resistors [dict get $values resistors] \
            netlist [dict get $paths netlist] subckt [dict get $job cell] \
            log [dict get $paths log] cpu_seconds $cpu_seconds cached $cached]
}

proc rcwdrv::magic::report { job result } {
  set text [format "%.4g ohm, %.4g fF" [dict get $result resistance] \
              [expr {[dict get $result capacitance] * 1e15}]]
  if { [dict get $result cached] } {
    append text ", cached"
  } else {
    append text [format ", %.2f s CPU" [dict get $result cpu_seconds]]
  }
  rcwdrv::progress "magic [dict get $job kit] [dict get $job layer]\
                    [dict get $job width] um x [dict get $job length] um: $text"
}

################################################################
# Process pool
################################################################

# Every case runs to its end. The first failure in case order is raised
# again after the others have finished.
proc rcwdrv::magic::run_jobs { jobs } {
  variable pool
  variable calls
  set call [incr pool(serial)]
  array set calls [list $call,waiting [llength $jobs] $call,results {} $call,errors {} $call,ended 0]
  foreach job $jobs {
    lappend pool(queue) [list $call $job]
  }
  dispatch
  rcwdrv::spice::await ::rcwdrv::magic::calls($call,ended)

  set results $calls($call,results)
  set errors $calls($call,errors)
  array unset calls $call,*
  foreach job $jobs {
    set cell [dict get $job cell]
    if { [dict exists $errors $cell] } {
      lassign [dict get $errors $cell] message options
      return -options $options $message
    }
  }
  return $results
}

proc rcwdrv::magic::dispatch {} {
  variable pool
  variable calls
  while { $pool(queue) ne {} && $pool(running) < [rcwdrv::spice::job_limit] } {
    lassign [lindex $pool(queue) 0] call job
    set pool(queue) [lrange $pool(queue) 1 end]
    if { [catch { start_job $call $job } message options] } {
      dict set calls($call,errors) [dict get $job cell] [list $message $options]
      incr calls($call,waiting) -1
    }
  }
  foreach key [array names calls *,ended] {
    set call [lindex [split $key ,] 0]
    if { !$calls($key) && $calls($call,waiting) == 0 } {
      rcwdrv::spice::signal ::rcwdrv::magic::calls($key)
    }
  }
}

proc rcwdrv::magic::start_job { call job } {
  variable program
  variable pool
  variable runs
  set paths [paths $job]
  file mkdir [dict get $job folder]
  file delete -force [dict get $paths result]
  set work [file join [dict get $job folder] [dict get $job cell].tmp[pid]-[incr pool(serial)]]
  file delete -force $work
  file mkdir $work
  rcwdrv::write_file_atomic [file join $work script.tcl] [dict get $job script]

  # Standard input is /dev/null, because Magic reads commands from it
  # when the script stops early and would otherwise wait for them.
  set command [list /usr/bin/env PDK_ROOT=[dict get $job pdk_root] \
                 /usr/bin/time -f "%U %S" -o time.txt \
                 $program -dnull -noconsole -rcfile [dict get $job rcfile] script.tcl \
                 < /dev/null 2>@1]
  set here [pwd]
  cd $work
  try {
    if { [catch { open "|$command" r } stream] } {
      rcwdrv::fail 711 "cannot start Magic for [dict get $job cell]: $stream"
    }
  } finally {
    cd $here
  }

  fconfigure $stream -blocking 0
  set pool(log,$stream) ""
  incr runs
  if { [incr pool(running)] > $pool(peak) } {
    set pool(peak) $pool(running)
  }
  fileevent $stream readable [list rcwdrv::magic::job_output $stream $call $job $work]
}

proc rcwdrv::magic::job_output { stream call job work } {
  variable pool
  variable calls
  append pool(log,$stream) [read $stream]
  if { ![eof $stream] } {
    return
  }

  set status [rcwdrv::spice::exit_status $stream]
  set log $pool(log,$stream)
  unset pool(log,$stream)

  set cell [dict get $job cell]
  if { [catch { finish_job $job $work $log $status } result options] } {
    dict set calls($call,errors) $cell [list $result $options]
  } else {
    dict set calls($call,results) $cell $result
  }
  incr pool(running) -1
  incr calls($call,waiting) -1
  dispatch
}

# The run folder is kept beside the results, failed or not, so that
# every error names a file that is still there.
proc rcwdrv::magic::finish_job { job work log status } {
  set paths [paths $job]
  set kept [dict get $paths kept]
  rcwdrv::write_file_atomic [file join $work magic.log] $log
  file delete -force $kept
  file rename $work $kept

  set log_path [dict get $paths log]
  if { $status ne "0" } {
    rcwdrv::fail 712 "$log_path: Magic ended with status $status."
  }
  check_log $log_path
  set raw [file join $kept [dict get $job cell].spice]
  if { ![file exists $raw] } {
    rcwdrv::fail 715 "$raw: Magic wrote no netlist (log $log_path)."
  }
  netlist_values $raw
  set cpu_seconds [read_cpu_seconds [file join $kept time.txt]]

  # netlist first, result last
  rcwdrv::write_file_atomic [dict get $paths netlist] [rcwdrv::read_text $raw "netlist"]
  rcwdrv::write_file_atomic [dict get $paths result] \
    "digest      [dict get $job digest]\ncpu_seconds $cpu_seconds\n"
  rcwdrv::spice::add_stats magic processes 1
  rcwdrv::spice::add_stats magic cpu_seconds $cpu_seconds
  set result [result_dict $job $cpu_seconds 0]
  report $job $result
  return $result
}

proc rcwdrv::magic::read_cpu_seconds { path } {
  if { [catch { rcwdrv::read_text $path } text] } {
    rcwdrv::fail 727 "$path: cannot read the CPU time of the Magic run."
  }
  set fields [regexp -all -inline {\S+} [lindex [split [string trim $text] "\n"] end]]
  lassign $fields user system
  if { [llength $fields] != 2 || ![string is double -strict $user] || ![string is double -strict $system] } {
    rcwdrv::fail 727 "$path: cannot read the CPU time of the Magic run: '[string trim $text]'."
  }
  return [format %.3f [expr {$user + $system}]]
}

proc rcwdrv::magic::pool_peak {} {
  variable pool
  return $pool(peak)
}

proc rcwdrv::magic::reset_peak {} {
  variable pool
  set pool(peak) $pool(running)
}

################################################################
# Log reader
################################################################

proc rcwdrv::magic::check_log { path } {
  variable error_patterns
  variable done_marker
  set number 0
  set finished 0
  foreach line [split [rcwdrv::read_text $path "Magic log"] "\n"] {
    incr number
    foreach pattern $error_patterns {
      if { [regexp $pattern $line] } {
        rcwdrv::fail 713 "$path:$number: Magic reports '[string trim $line]'."
      }
    }
    if { $line eq $done_marker } {
      set finished 1
    }
  }
  if { !$finished } {
    rcwdrv::fail 714 "$path: Magic stopped before the end of its script."
  }
}

################################################################
# Netlist reader
################################################################

# subckt name, ports, R and C elements with their lines
proc rcwdrv::magic::read_netlist { path } {
  if { ![file exists $path] } {
    rcwdrv::fail 715 "$path: no netlist."
  }
  set subckt ""
  set ports {}
  set state before
  set resistors {}
  set capacitors {}
  foreach statement [rcwdrv::spice_statements [rcwdrv::read_text $path "netlist"]] {
    lassign $statement number text
    set words [regexp -all -inline {\S+} $text]
    set head [string tolower [lindex $words 0]]
    if { $head eq ".subckt" } {
      if { $state ne "before" } {
        rcwdrv::fail 723 "$path:$number: a second .subckt."
      }
      set subckt [lindex $words 1]
      set ports [lrange $words 2 end]
      set state inside
    } elseif { $head eq ".ends" } {
      if { $state ne "inside" } {
        rcwdrv::fail 723 "$path:$number: .ends without .subckt."
      }
      set state after
    } elseif { $state ne "inside" } {
      rcwdrv::fail 723 "$path:$number: '$text' is outside the .subckt."
    } elseif { [string match {[rRcC]*} $head] } {
      if { [llength $words] != 4 } {
        rcwdrv::fail 724 "$path:$number: '$text' is not NAME NODE NODE VALUE."
      }
      lassign $words name node_1 node_2 field
      set value [spice_number $field]
      if { $value eq "" } {
        rcwdrv::fail 721 "$path:$number: value '$field' of $name is not a number."
      }
      if { [string match {[rR]*} $head] } {
        if { !($value > 0.0) } {
          rcwdrv::fail 721 "$path:$number: resistor $name is $field ohms, not above zero."
        }
        lappend resistors [list $name $node_1 $node_2 $value $number]
      } else {
        if { $value < 0.0 } {
          rcwdrv::fail 721 "$path:$number: capacitor $name is $field farads, below zero."
        }
        lappend capacitors [list $name $node_1 $node_2 $value $number]
      }
    } else {
      rcwdrv::fail 724 "$path:$number: '$text' is not a resistor or a capacitor."
    }
  }
  if { $state eq "before" } {
    rcwdrv::fail 723 "$path: no .subckt."
  }
  if { $state eq "inside" } {
    rcwdrv::fail 723 "$path: .subckt $subckt has no .ends."
  }
  return [dict create subckt $subckt ports $ports resistors $resistors capacitors $capacitors]
}

# total resistance from A to B, capacitance to ground
proc rcwdrv::magic::netlist_values { path } {
  set netlist [read_netlist $path]
  set ports [dict get $netlist ports]
  if { [lrange $ports 0 1] ne {A B} || [lsearch -not -regexp [lrange $ports 2 end] {^T[0-9]+$}] >= 0 } {
    rcwdrv::fail 723 "$path: .subckt [dict get $netlist subckt] has ports\
                      '$ports', not 'A B' and taps T1, T2 and so on."
  }
  set resistors [dict get $netlist resistors]
  if { $resistors eq {} } {
    rcwdrv::fail 722 "$path: no resistor."
  }
  foreach resistor $resistors {
    lassign $resistor name node_1 node_2 value number
    if { $node_1 eq "0" || $node_2 eq "0" } {
      rcwdrv::fail 724 "$path:$number: resistor $name goes to ground."
    }
  }
  set resistance [resistance_between [lmap resistor $resistors {lrange $resistor 1 3}] A B]
  if { $resistance eq "" } {
    rcwdrv::fail 725 "$path: no resistor path joins A and B."
  }

  set capacitance 0.0
  foreach capacitor [dict get $netlist capacitors] {
    lassign $capacitor name node_1 node_2 value number
    if { ($node_1 eq "0") == ($node_2 eq "0") } {
      rcwdrv::fail 728 "$path:$number: capacitor $name is not between the wire and ground (0)."
    }
    set capacitance [expr {$capacitance + $value}]
  }
  if { !($capacitance > 0.0) } {
    rcwdrv::fail 728 "$path: no capacitance to ground."
  }
  return [dict create subckt [dict get $netlist subckt] resistance $resistance capacitance $capacitance \
            resistors [lmap resistor $resistors {lrange $resistor 1 3}]]
}

################################################################
# Distributed form
################################################################

# The extracted resistors as a tree from A, each carrying a share of the
# extracted capacitance in proportion to its resistance, half at each end.
proc rcwdrv::magic::distributed_tree { result } {
  set resistors [dict get $result resistors]
  set total_r 0.0
  foreach resistor $resistors {
    set total_r [expr {$total_r + [lindex $resistor 2]}]
  }
  set per_ohm [expr {[dict get $result capacitance] / $total_r}]
  set tree [rcwdrv::rc_tree A]
  set placed {}
  while { [llength $placed] < [llength $resistors] } {
    set added 0
    foreach resistor $resistors {
      lassign $resistor node_1 node_2 ohms
      if { $resistor in $placed } {
        continue
      }
      foreach {from to} [list $node_1 $node_2 $node_2 $node_1] {
        if { [dict exists $tree capacitance $from] && ![dict exists $tree capacitance $to] } {
          rcwdrv::rc_tree_add_resistor tree $from $to $ohms
          set half [expr {0.5 * $per_ohm * $ohms}]
          rcwdrv::rc_tree_add_capacitance tree $from $half
          rcwdrv::rc_tree_add_capacitance tree $to $half
          lappend placed $resistor
          incr added
          break
        }
      }
    }
    if { $added == 0 } {
      rcwdrv::fail 729 "[dict get $result netlist]: the resistors do not form a tree from A."
    }
  }
  if { ![dict exists $tree capacitance B] } {
    rcwdrv::fail 725 "[dict get $result netlist]: no resistor path joins A and B."
  }
  return $tree
}

proc rcwdrv::magic::spice_number { text } {
  if { ![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
           $text -> mantissa suffix] } {
    return ""
  }
  set scale [dict create "" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 \
               f 1e-15 a 1e-18]
  return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

################################################################
# Network reduction
################################################################

# Nodal analysis: 1 A into the first node with the second grounded, so
# the resistance is the first node's voltage. Empty when no path joins them.
proc rcwdrv::magic::resistance_between { resistors from to } {
  set neighbours [dict create]
  foreach resistor $resistors {
    lassign $resistor node_1 node_2
    dict lappend neighbours $node_1 $node_2
    dict lappend neighbours $node_2 $node_1
  }
  if { ![dict exists $neighbours $from] } {
    return ""
  }
  set reached [rcwdrv::reach [list $from] [list apply {{neighbours node} {
    return [dict get $neighbours $node]
  }} $neighbours]]
  if { [lsearch -exact $reached $to] < 0 } {
    return ""
  }

  # conductance matrix without the grounded node
  set nodes [lsearch -all -inline -not -exact $reached $to]
  set size [llength $nodes]
  set index [dict create]
  foreach node $nodes {
    dict set index $node [dict size $index]
  }
  for { set row 0 } { $row < $size } { incr row } {
    for { set column 0 } { $column <= $size } { incr column } {
      set matrix($row,$column) 0.0
    }
  }
  set matrix([dict get $index $from],$size) 1.0
  foreach resistor $resistors {
    lassign $resistor node_1 node_2 ohms
    if { [lsearch -exact $reached $node_1] < 0 } {
      continue
    }
    set conductance [expr {1.0 / $ohms}]
    set ends {}
    foreach node [list $node_1 $node_2] {
      lappend ends [expr {$node eq $to ? -1 : [dict get $index $node]}]
    }
    lassign $ends row column
    foreach end $ends {
      if { $end >= 0 } {
        set matrix($end,$end) [expr {$matrix($end,$end) + $conductance}]
      }
    }
    if { $row >= 0 && $column >= 0 } {
      set matrix($row,$column) [expr {$matrix($row,$column) - $conductance}]
      set matrix($column,$row) [expr {$matrix($column,$row) - $conductance}]
    }
  }

  # Gaussian elimination with partial pivoting
  for { set pivot 0 } { $pivot < $size } { incr pivot } {
    set best $pivot
    for { set row [expr {$pivot + 1}] } { $row < $size } { incr row } {
      if { abs($matrix($row,$pivot)) > abs($matrix($best,$pivot)) } {
        set best $row
      }
    }
    if { $best != $pivot } {
      for { set column $pivot } { $column <= $size } { incr column } {
        set swap $matrix($pivot,$column)
        set matrix($pivot,$column) $matrix($best,$column)
        set matrix($best,$column) $swap
      }
    }
    for { set row [expr {$pivot + 1}] } { $row < $size } { incr row } {
      set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
      if { $factor == 0.0 } {
        continue
      }
      for { set column $pivot } { $column <= $size } { incr column } {
        set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
      }
    }
  }
  for { set row [expr {$size - 1}] } { $row >= 0 } { incr row -1 } {
    set sum $matrix($row,$size)
    for { set column [expr {$row + 1}] } { $column < $size } { incr column } {
      set sum [expr {$sum - $matrix($row,$column) * $voltage($column)}]
    }
    set voltage($row) [expr {$sum / $matrix($row,$row)}]
  }
  return $voltage([dict get $index $from])
}
