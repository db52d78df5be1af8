################################################################
# magic.test  Magic wire extraction, cache and output readers
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

set magic_folder [file join $rcwtest::scratch magic]

# R in ohms and C in farads of a wire from the kit's own Magic rules
# (sheet resistance in milliohms a square, area cap in aF/um2, perimeter
# cap in aF/um of edge)
proc hand_rc { rsheet area_cap perimeter_cap width length } {
  set resistance [expr {$rsheet * 1e-3 * $length / $width}]
  set capacitance [expr {($area_cap * $width * $length + $perimeter_cap * 2.0 * ($width + $length)) * 1e-18}]
  return [list $resistance $capacitance]
}

proc rc_check { result expected } {
  lassign $expected resistance capacitance
  return [list [near [dict get $result resistance] $resistance 0.02] \
            [near [dict get $result capacitance] $capacitance 0.02]]
}

################################################################
# Layer table
################################################################

# LEF name to paint type from the tech file's lef and types sections
proc tech_routing { path } {
  set text [file_text $path]
  set types [dict create]
  set section ""
  set routing [dict create]
  foreach line [split $text "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if { $words eq {} || [string index [lindex $words 0] 0] eq "#" } {
      continue
    }
    if { [llength $words] == 1 && $section eq "" } {
      set section [lindex $words 0]
      continue
    }
    if { $words eq "end" } {
      set section ""
      continue
    }
    if { $section eq "types" && [llength $words] == 2 } {
      set names [split [lindex $words 1] ,]
      foreach name $names {
        dict set types $name [lindex $names 0]
      }
    } elseif { $section eq "lef" && [lindex $words 0] eq "routing" } {
      foreach name [lrange $words 2 end] {
        dict set routing $name [lindex $words 1]
      }
    }
  }
  set out [dict create]
  dict for {name alias} $routing {
    dict set out $name [dict get $types $alias]
  }
  return $out
}

test magic-layers-match-tech {each layer paints the type that the kit's tech file routes it on} -body {
  set misses {}
  dict for {kit entry} $rcwdrv::magic::kit_table {
    set routing [tech_routing [file join $rcwtest::pdk_root $kit [dict get $entry tech]]]
    dict for {layer type} [dict get $entry layers] {
      if { ![dict exists $routing $layer] || [dict get $routing $layer] ne $type } {
        lappend misses "$kit $layer $type"
      }
    }
  }
  set misses
} -result {}

################################################################
# Extraction against the tech rules
################################################################

test magic-sky130-met1 {100 um of met1 at 0.14 um matches the sky130A rules} -body {
  need_kit sky130A
  set result [rcwdrv::magic_wire sky130A met1 0.14 100 $magic_folder]
  rc_check $result [hand_rc 125 25.78 40.57 0.14 100]
} -result {ok ok}

test magic-ihp-metal1 {100 um of Metal1 at 0.16 um matches the ihp-sg13g2 typical rules} -body {
  need_kit ihp-sg13g2
  set result [rcwdrv::magic_wire ihp-sg13g2 Metal1 0.16 100 $magic_folder]
  rc_check $result [hand_rc 110 35.015 39.585 0.16 100]
} -result {ok ok}

# tap nodes of one instance
proc taps { instance } {
  return [lmap tap {1 2 3 4 5 6 7 8 9} {string cat x$instance t $tap}]
}

test magic-netlist-in-deck {the netlist holds only R and C and gives its R and C in ngspice} -body {
  need_kit sky130A
  set result [rcwdrv::magic_wire sky130A met1 0.14 100 $magic_folder]
  set netlist [rcwdrv::magic::read_netlist [dict get $result netlist]]
  set subckt [dict get $result subckt]
  set deck [file join $rcwtest::scratch magic_deck.sp]
  put_text $deck [join [list "* magic netlist check" \
      ".include [dict get $result netlist]" \
      "V1 a 0 dc 1" "X1 a b [taps 1] $subckt" "Vm b 0 dc 0" "V2 d 0 dc 0 ac 1" "X2 d c [taps 2] $subckt" \
      ".control" "op" "let wire_r = 1/i(vm)" "print wire_r" \
      "ac lin 1 1meg 1meg" "let wire_c = abs(imag(i(v2)))/(2*pi*1meg)" "print wire_c" \
      ".endc" ".end"] "\n"]
  set log [exec ngspice -b $deck 2>@1]
  regexp -line {^wire_r = (\S+)} $log -> deck_r
  regexp -line {^wire_c = (\S+)} $log -> deck_c
  list [dict get $netlist ports] [llength [dict get $netlist resistors]] \
    [near $deck_r [dict get $result resistance] 1e-4] [near $deck_c [dict get $result capacitance] 1e-4]
} -result {{A B T1 T2 T3 T4 T5 T6 T7 T8 T9} 10 ok ok}

# A chain of 100, 200 and 300 ohms from A to B with 6 fF on one node:
# 1, 2 and 3 fF go to the three resistors, half at each end.
test magic-distributed-tree {capacitance spread over the chain in proportion to resistance} -body {
  set result [dict create netlist case resistance 600.0 capacitance 6e-15 \
                resistors {{T2 B 300.0} {A T1 100.0} {T1 T2 200.0}}]
  set tree [rcwdrv::magic::distributed_tree $result]
  set delays [rcwdrv::elmore $tree]
  set hand [expr {100.0 * 1.5e-15 + 300.0 * 2.5e-15 + 600.0 * 1.5e-15}]
  list [near [dict get $delays B] $hand 1e-12] [near [dict get $tree capacitance A] 0.5e-15 1e-12]
} -result {ok ok}

test magic-distributed-open {resistors that do not reach B fail} -body {
  set result [dict create netlist case resistance 300.0 capacitance 6e-15 \
                resistors {{A T1 100.0} {T2 B 200.0}}]
  failure { rcwdrv::magic::distributed_tree $result } case
} -result {729 case}

################################################################
# Cache
################################################################

test magic-cache-no-rerun {a second call reads the stored result and runs no Magic} -body {
  need_kit sky130A
  set first [rcwdrv::magic_wire sky130A met1 0.14 100 $magic_folder]
  set runs $rcwdrv::magic::runs
  set stamp [file mtime [dict get $first log]]
  set second [rcwdrv::magic_wire sky130A met1 0.14 100 $magic_folder]
  list [expr {$rcwdrv::magic::runs - $runs}] [dict get $second cached] \
    [expr {[file mtime [dict get $second log]] == $stamp}] \
    [expr {[dict get $second resistance] == [dict get $first resistance]}] \
    [expr {[dict get $second capacitance] == [dict get $first capacitance]}]
} -result {0 1 1 1 1}

test magic-cache-copied-folder {a copy of the result folder is read without running Magic} -body {
  need_kit sky130A
  rcwdrv::magic_wire sky130A met1 0.14 100 $magic_folder
  set copy [file join $rcwtest::scratch magic_copy]
  file delete -force $copy
  file copy $magic_folder $copy
  set runs $rcwdrv::magic::runs
  set result [rcwdrv::magic_wire sky130A met1 0.14 100 $copy]
  list [expr {$rcwdrv::magic::runs - $runs}] [dict get $result cached] \
    [string equal [file dirname [dict get $result netlist]] [file normalize $copy]]
} -result {0 1 1}

test magic-cache-other-digest {a stored result of another digest is extracted again} -body {
  need_kit sky130A
  set first [rcwdrv::magic_wire sky130A met1 0.14 100 $magic_folder]
  set path [file rootname [dict get $first netlist]].result
  put_text $path [string map [list [lindex [file_text $path] 1] 0123abcd] [file_text $path]]
  set runs $rcwdrv::magic::runs
  set second [rcwdrv::magic_wire sky130A met1 0.14 100 $magic_folder]
  list [expr {$rcwdrv::magic::runs - $runs}] [dict get $second cached] \
    [expr {[lindex [file_text $path] 1] ne "0123abcd"}]
} -result {1 0 1}

test magic-result-garbled {a result file that is not key and value lines fails on its line} -body {
  failure { rcwdrv::magic::read_result [case magic_garbled.result] } "magic_garbled.result:2" "0.81 s"
} -result {726 magic_garbled.result:2 {0.81 s}}

################################################################
# Input checks
################################################################

test magic-layer-unknown-sky130 {an unknown layer fails with the layers of the kit} -body {
  need_kit sky130A
  failure { rcwdrv::magic_wire sky130A metal1 0.14 100 $magic_folder } \
    "no layer 'metal1'" "li1, met1, met2, met3, met4, met5"
} -result {702 {no layer 'metal1'} {li1, met1, met2, met3, met4, met5}}

test magic-layer-unknown-ihp {an unknown ihp-sg13g2 layer lists the top metals too} -body {
  need_kit ihp-sg13g2
  failure { rcwdrv::magic_wire ihp-sg13g2 TopMetal3 2.0 100 $magic_folder } \
    "no layer 'TopMetal3'" "Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2"
} -result {702 {no layer 'TopMetal3'} {Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2}}

test magic-width-zero {a zero width fails naming the width} -body {
  need_kit sky130A
  failure { rcwdrv::magic_wire sky130A met1 0 100 $magic_folder } "magic_wire width" "not 0"
} -result {704 {magic_wire width} {not 0}}

test magic-length-negative {a negative length fails naming the length} -body {
  need_kit sky130A
  failure { rcwdrv::magic_wires sky130A {{met1 0.14 -100}} $magic_folder } "magic_wires length" "not -100"
} -result {704 {magic_wires length} {not -100}}

test magic-width-not-number {a width that is not a number fails naming the width} -body {
  need_kit sky130A
  failure { rcwdrv::magic_wire sky130A met1 0.14um 100 $magic_folder } "magic_wire width" "'0.14um'"
} -result {703 {magic_wire width} '0.14um'}

test magic-width-off-grid {a width off the 5 nm grid fails} -body {
  need_kit sky130A
  failure { rcwdrv::magic_wire sky130A met1 0.142 100 $magic_folder } "width 0.142 um" "0.005 um grid"
} -result {705 {width 0.142 um} {0.005 um grid}}

test magic-case-shape {a case without three fields fails} -body {
  need_kit sky130A
  failure { rcwdrv::magic_wires sky130A {{met1 0.14}} $magic_folder } "case 'met1 0.14'"
} -result {706 {case 'met1 0.14'}}

# 0.005 um grid, so 28 steps is 0.14 um and each offset below is in steps
test magic-grid-tolerance {half a millionth of a step off the grid passes, five millionths fails} -body {
  set out {}
  foreach value {0.1400000025 0.1399999975} {
    lappend out [rcwdrv::magic::size_text magic_wire width $value 0.005]
  }
  foreach value {0.140000025 0.139999975} {
    lappend out [failure { rcwdrv::magic::size_text magic_wire width $value 0.005 } "width $value um"]
  }
  set out
} -result {0.14 0.14 {705 {width 0.140000025 um}} {705 {width 0.139999975 um}}}

################################################################
# Magic script
################################################################

# tap boxes with the label that follows each
proc tap_lines { script } {
  return [lmap {all box label} [regexp -all -inline -line {^(box .*)\nlabel (T\d+) } $script] {
    list $label $box
  }]
}

test magic-taps-1000 {a 1000 um wire has nine taps, 100 um to 900 um, in order} -body {
  need_kit sky130A
  set setup [rcwdrv::magic::kit_setup magic_wire sky130A]
  set job [rcwdrv::magic::prepare magic_wire $setup {met1 0.14 1000} $magic_folder]
  tap_lines [dict get $job script]
} -result {{T1 {box 100um 0um 100um 0.14um}} {T2 {box 200um 0um 200um 0.14um}}\
  {T3 {box 300um 0um 300um 0.14um}} {T4 {box 400um 0um 400um 0.14um}} {T5 {box 500um 0um 500um 0.14um}}\
  {T6 {box 600um 0um 600um 0.14um}} {T7 {box 700um 0um 700um 0.14um}} {T8 {box 800um 0um 800um 0.14um}}\
  {T9 {box 900um 0um 900um 0.14um}}}

################################################################
# CPU time
################################################################

# time(1) puts a status line above the figures when the command fails
test magic-cpu-seconds-sum {user and system seconds are added from the last line} -body {
  set folder [file join $rcwtest::scratch magic_time]
  set single [put_text [file join $folder single.txt] "0.39 0.08\n"]
  set status [put_text [file join $folder status.txt] "Command exited with non-zero status 1\n0.04 1.25\n"]
  list [within [rcwdrv::magic::read_cpu_seconds $single] 0.47 1e-9] \
    [within [rcwdrv::magic::read_cpu_seconds $status] 1.29 1e-9]
} -result {ok ok}

test magic-cpu-seconds-garbled {a time file that is not two numbers fails naming it} -body {
  set path [file join $rcwtest::scratch magic_time garbled.txt]
  set out {}
  foreach text {"0.39" "0.39 x" "0.39 0.08 5120" "0.39,0.08" "1..2 0.08" ""} {
    put_text $path "$text\n"
    lappend out [failure { rcwdrv::magic::read_cpu_seconds $path } garbled.txt]
  }
  lappend out [failure { rcwdrv::magic::read_cpu_seconds [file join $rcwtest::scratch magic_time none.txt] } \
                 none.txt]
} -result {{727 garbled.txt} {727 garbled.txt} {727 garbled.txt} {727 garbled.txt} {727 garbled.txt}\
  {727 garbled.txt} {727 none.txt}}

################################################################
# Netlist reader
################################################################

test magic-netlist-bridge {the resistance of a bridge comes from nodal analysis} -body {
  set values [rcwdrv::magic::netlist_values [case magic_bridge.spice]]
  list [dict get $values subckt] [near [dict get $values resistance] [expr {7750.0 / 37}] 1e-9] \
    [near [dict get $values capacitance] 4e-15 1e-9]
} -result {bridge ok ok}

test magic-netlist-chain {a series chain sums and a dangling branch adds nothing} -body {
  set values [rcwdrv::magic::netlist_values [case magic_chain.spice]]
  near [dict get $values resistance] 60.0 1e-9
} -result ok

test magic-netlist-no-resistor {a netlist without a resistor fails naming the file} -body {
  failure { rcwdrv::magic::netlist_values [case magic_no_resistor.spice] } "magic_no_resistor.spice" "no resistor"
} -result {722 magic_no_resistor.spice {no resistor}}

test magic-netlist-bad-value {a value that is not a number fails on its line} -body {
  failure { rcwdrv::magic::netlist_values [case magic_bad_value.spice] } "magic_bad_value.spice:4" "89.28x"
} -result {721 magic_bad_value.spice:4 89.28x}

test magic-netlist-device {an element other than R or C fails on its line} -body {
  failure { rcwdrv::magic::netlist_values [case magic_device.spice] } "magic_device.spice:6" "not a resistor"
} -result {724 magic_device.spice:6 {not a resistor}}

test magic-netlist-ports {a subckt without ports A and B fails} -body {
  failure { rcwdrv::magic::netlist_values [case magic_ports.spice] } "magic_ports.spice" "not 'A B'"
} -result {723 magic_ports.spice {not 'A B'}}

test magic-netlist-open {resistors that do not join A and B fail} -body {
  failure { rcwdrv::magic::netlist_values [case magic_open.spice] } "magic_open.spice" "joins A and B"
} -result {725 magic_open.spice {joins A and B}}

test magic-netlist-substrate {a capacitor to a named substrate instead of 0 fails} -body {
  failure { rcwdrv::magic::netlist_values [case magic_substrate.spice] } "magic_substrate.spice:5" "ground (0)"
} -result {728 magic_substrate.spice:5 {ground (0)}}

test magic-netlist-missing {a missing netlist fails naming it} -body {
  failure { rcwdrv::magic::netlist_values [case magic_none.spice] } "magic_none.spice" "no netlist"
} -result {715 magic_none.spice {no netlist}}

test magic-spice-numbers {SPICE values with scale suffixes are read, others refused} -body {
  lmap text {84.7606f 0.1k 1meg 1MEG 5e2 2.5F 1.5e-3u 89.28x 1..2 {}} {
    set value [rcwdrv::magic::spice_number $text]
    if { $value eq "" } { string cat - } else { format %.6g $value }
  }
} -result {8.47606e-14 100 1e+06 1e+06 500 2.5e-15 1.5e-09 - - -}

################################################################
# Log reader
################################################################

test magic-log-error-line {a Magic error line fails naming the log line} -body {
  failure { rcwdrv::magic::check_log [case magic_error_log.txt] } "magic_error_log.txt:5" "metal9"
} -result {713 magic_error_log.txt:5 metal9}

test magic-log-unfinished {a log without the end marker fails} -body {
  failure { rcwdrv::magic::check_log [case magic_unfinished_log.txt] } "magic_unfinished_log.txt" "stopped before the end"
} -result {714 magic_unfinished_log.txt {stopped before the end}}

test magic-log-clean {a real extraction log passes the check} -body {
  need_kit ihp-sg13g2
  set result [rcwdrv::magic_wire ihp-sg13g2 Metal1 0.16 100 $magic_folder]
  rcwdrv::magic::check_log [dict get $result log]
} -result {}

################################################################
# Process pool with a stand-in Magic
################################################################

proc magic_stub_setup {} {
  set folder [file join $rcwtest::scratch magic_stub_bin]
  file mkdir $folder
  file copy -force [case magic_stub.sh] [file join $folder magic]
  set ::magic_stub_path $::env(PATH)
  set ::env(PATH) "$folder:$::env(PATH)"
  need_kit sky130A
}

proc magic_stub_cleanup {} {
  set ::env(PATH) $::magic_stub_path
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
}

test magic-pool-limit-order {cases run at most the job limit at once and come back in order} -setup {
  magic_stub_setup
} -body {
  set folder [file join $rcwtest::scratch magic_stub_order]
  file delete -force $folder
  rcwdrv::spice::set_job_limit 2
  rcwdrv::magic::reset_peak
  set runs $rcwdrv::magic::runs
  set results [rcwdrv::magic_wires sky130A {{met4 0.3 20} {li1 0.17 20} {met1 0.14 20} {met5 1.6 20}} $folder]
  list [lmap result $results {dict get $result subckt}] [rcwdrv::magic::pool_peak] \
    [expr {$rcwdrv::magic::runs - $runs}]
} -cleanup {
  magic_stub_cleanup
} -result {{wire_sky130A_met4_0p3x20 wire_sky130A_li1_0p17x20 wire_sky130A_met1_0p14x20\
  wire_sky130A_met5_1p6x20} 2 4}

test magic-pool-one-fails {a failed case fails the call after the others have finished} -setup {
  magic_stub_setup
} -body {
  set folder [file join $rcwtest::scratch magic_stub_fail]
  file delete -force $folder
  set outcome [failure { rcwdrv::magic_wires sky130A {{met1 0.14 20} {met2 0.14 20} {met4 0.3 20}} $folder } \
                 "met2_0p14x20.magic/magic.log" "status 139"]
  list $outcome [file exists [file join $folder wire_sky130A_met1_0p14x20.result]] \
    [file exists [file join $folder wire_sky130A_met4_0p3x20.result]] \
    [file exists [file join $folder wire_sky130A_met2_0p14x20.result]]
} -cleanup {
  magic_stub_cleanup
} -result {{712 met2_0p14x20.magic/magic.log {status 139}} 1 1 0}

test magic-pool-no-netlist {a run that writes no netlist fails naming the missing file} -setup {
  magic_stub_setup
} -body {
  set folder [file join $rcwtest::scratch magic_stub_none]
  file delete -force $folder
  failure { rcwdrv::magic_wire sky130A met3 0.3 20 $folder } "wire_sky130A_met3_0p3x20.spice" "no netlist"
} -cleanup {
  magic_stub_cleanup
} -result {715 wire_sky130A_met3_0p3x20.spice {no netlist}}

cleanupTests
