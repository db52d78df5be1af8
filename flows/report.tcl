################################################################
# report.tcl  run reports, library report and Liberty samples
################################################################

package require json
package require csv

# kit, corner, sign-off configuration, and whether the kit ships a library there
set stages {
  sky130A    tt_025C_1v80   sky130hd 1
  sky130A    tt_125C_1v80   sky130hd 0
  ihp-sg13g2 typ_1p20V_25C  sg13g2   1
  ihp-sg13g2 typ_1p20V_125C sg13g2   0
}

# Each part has its own file, flows/report_PART.tcl, which reads its
# inputs and queues its files. They are read in this order.
set parts {library wires drivers repeaters}

set flows [file dirname [file normalize [info script]]]
source [file join $flows report_common.tcl]

# checkout or a copied build tree
if { $argc > 1 } {
  stop "usage: tclsh flows/report.tcl \[root\]"
}
set root [file normalize [expr {$argc == 1 ? [lindex $argv 0] : [file join $flows ..]}]]
if { ![file isdirectory $root] } {
  stop "root $root is not a folder."
}

# The package comes from this checkout, because a copied build tree has none.
lappend auto_path [file dirname $flows]
if { [catch { package require rcwdrv } message] } {
  stop "the rcwdrv package does not load: $message"
}

cd $root
source [file join $flows commit.tcl]
set commit [source_commit $root]

set kits {}
foreach {kit corner config reference} $stages {
  if { [lsearch -exact $kits $kit] < 0 } {
    lappend kits $kit
  }
}

################################################################
# Output queue
################################################################

# runs/ is written only once every part has read its inputs, so a report
# that stops leaves the last samples and reports as they were.
set outputs {}

proc output_file { path lines {message ""} } {
  lappend ::outputs [list file $path $lines $message]
}

proc output_copy { from to } {
  lappend ::outputs [list copy $to $from ""]
}

proc write_lines { path lines } {
  set stream [open $path.tmp w]
  puts -nonewline $stream [join $lines "\n"]
  close $stream
  file rename -force $path.tmp $path
}

################################################################
# Parts
################################################################

foreach part $parts {
  source [file join $flows report_$part.tcl]
}

foreach output $outputs {
  lassign $output kind path contents message
  file mkdir [file dirname $path]
  if { $kind eq "copy" } {
    file copy -force $contents $path
  } else {
    write_lines $path $contents
  }
  if { $message ne "" } {
    puts $message
  }
}
