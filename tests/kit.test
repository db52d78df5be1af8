################################################################
# kit.test  kit set-up, corners and the kit file readers
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Case variants
################################################################

# one text of a case file changed
proc case_variant { case name from to } {
  set text [file_text [case $case]]
  set changed [string map [list $from $to] $text]
  if { $changed eq $text } {
    error "case_variant $name: no '$from' in $case"
  }
  return [put_text [file join $rcwtest::scratch $name[file extension $case]] $changed]
}

################################################################
# Kits
################################################################

test kit-pdk-root-holds-kits {PDK_ROOT is set and holds both kits} -body {
  list [info exists ::env(PDK_ROOT)] \
       [file isdirectory [file join $rcwtest::pdk_root sky130A]] \
       [file isdirectory [file join $rcwtest::pdk_root ihp-sg13g2]]
} -result {1 1 1}

test kit-read-both {both kits read from PDK_ROOT} -body {
  list [rcwdrv::read_kit sky130A] [rcwdrv::read_kit ihp-sg13g2] [rcwdrv::read_kit sky130A]
} -output "*kit sky130A*kit ihp-sg13g2*" -match glob -result {sky130A ihp-sg13g2 sky130A}

# Each kit keeps its own model section, start-up lines and environment
# after the other has been read.
proc kit_root { name } {
  return [file join $rcwtest::pdk_root $name]
}

test kit-model-header-sg13g2 {ihp-sg13g2 loads section mos_tt of cornerMOSlv.lib at the corner's temperature} -setup {
  need_kit ihp-sg13g2
  need_kit sky130A
} -body {
  rcwdrv::model_header ihp-sg13g2 {name typ_1p20V_125C process tt voltage 1.2 temperature 125.0}
} -result [format ".lib \"%s\" mos_tt\n.temp 125.0" \
             [file join [kit_root ihp-sg13g2] libs.tech ngspice models cornerMOSlv.lib]]

test kit-model-header-sky130 {sky130A loads section tt of the combined library} -setup {
  need_kit sky130A
} -body {
  rcwdrv::model_header sky130A {name tt_025C_1v80 process tt voltage 1.8 temperature 25.0}
} -result [format ".lib \"%s\" tt\n.temp 25.0" \
             [file join [kit_root sky130A] libs.tech combined sky130.lib.spice]]

test kit-init-sg13g2 {ihp-sg13g2 starts one thread with its PSP103 and other OSDI modules} -setup {
  need_kit ihp-sg13g2
} -body {
  set init [split [rcwdrv::spice_init ihp-sg13g2] "\n"]
  set osdi [file join [kit_root ihp-sg13g2] libs.tech ngspice osdi]
  list [expr {"set num_threads=1" in $init}] [expr {"osdi '[file join $osdi psp103.osdi]'" in $init}] \
       [llength [lsearch -all $init osdi*]] [expr {"set ngbehavior=hsa" in $init}]
} -result {1 1 4 0}

test kit-init-sky130 {sky130A starts one thread in hsa mode without OSDI} -setup {
  need_kit sky130A
} -body {
  set init [split [rcwdrv::spice_init sky130A] "\n"]
  list [expr {"set num_threads=1" in $init}] [expr {"set ngbehavior=hsa" in $init}] \
       [llength [lsearch -all $init osdi*]]
} -result {1 1 0}

test kit-environment {each kit sets PDK to its own name} -body {
  list [rcwdrv::spice_environment ihp-sg13g2] [rcwdrv::spice_environment sky130A]
} -result {{PDK ihp-sg13g2} {PDK sky130A}}

test kit-nokit-lists-known {an unknown kit fails listing the known kits} -body {
  failure { rcwdrv::read_kit nokit } nokit sky130A ihp-sg13g2
} -result {110 nokit sky130A ihp-sg13g2}

test kit-root-without-kit {a PDK root without the kit folder fails} -setup {
  set root [file join $rcwtest::scratch empty_pdk]
  file mkdir $root
} -body {
  failure { rcwdrv::read_kit sky130A -pdk_root $root } [file join $root sky130A]
} -result [list 202 [file join $rcwtest::scratch empty_pdk sky130A]]

# netlist present, LEF missing
test kit-missing-file {a kit folder missing a kit file fails naming it} -setup {
  set root [file join $rcwtest::scratch partial_pdk]
  put_text [file join $root sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] "* empty\n"
} -body {
  failure { rcwdrv::read_kit sky130A -pdk_root $root } \
    [file join $root sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] (lef)
} -result [list 203 [file join $rcwtest::scratch partial_pdk sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] (lef)]

test kit-no-pdk-root {no PDK_ROOT and no -pdk_root fails} -setup {
  set saved $::env(PDK_ROOT)
  unset ::env(PDK_ROOT)
} -body {
  failure { rcwdrv::read_kit sky130A } PDK_ROOT
} -cleanup {
  set ::env(PDK_ROOT) $saved
} -result {201 PDK_ROOT}

################################################################
# Reading a kit again
################################################################

# A kit folder under root whose files link to the kit's own, except the
# fields given in replace, which link to case files.
proc kit_mirror { root name {replace {}} } {
  set kit [dict get $rcwdrv::kit_table $name]
  foreach field {netlist lef verilog liberty tech_lef itf magic_rules magic_rc resistor_models models osdi} {
    foreach path [dict get $kit $field] {
      set link [file join $root $name $path]
      set target [expr {[dict exists $replace $field] ? [dict get $replace $field]
                        : [file join $rcwtest::pdk_root $name $path]}]
      file mkdir [file dirname $link]
      file delete $link
      file link -symbolic $link $target
    }
  }
  return $root
}

proc kit_layers_read { name } {
  need_kit $name
  if { [rcwdrv::layer_names $name routing] eq {} } {
    rcwdrv::read_layers -kit $name
  }
}

# every kit, the current kit and the layers of both kits
proc kit_state {} {
  list [array get rcwdrv::kits] $rcwdrv::current_kit \
    [array get rcwdrv::layers] [array get rcwdrv::layer_reference]
}

proc restore_kit_state { state } {
  lassign $state kits current layers reference
  array unset rcwdrv::kits
  array set rcwdrv::kits $kits
  set rcwdrv::current_kit $current
  array unset rcwdrv::layers
  array set rcwdrv::layers $layers
  array unset rcwdrv::layer_reference
  array set rcwdrv::layer_reference $reference
}

test kit-reread-other-root {a kit read from another root drops its layers and keeps the other kit's} -setup {
  kit_layers_read sky130A
  kit_layers_read ihp-sg13g2
  set saved [kit_state]
  set root [kit_mirror [file join $rcwtest::scratch mirror_pdk] sky130A]
  set other [list [array get rcwdrv::layers ihp-sg13g2] [array get rcwdrv::layer_reference ihp-sg13g2]]
} -cleanup {
  restore_kit_state $saved
} -body {
  rcwdrv::read_kit sky130A -pdk_root $root
  list [dict get $rcwdrv::kits(sky130A) root] [rcwdrv::layer_names sky130A] \
    [failure { rcwdrv::report_wire -kit sky130A -layer met1 -length 10 } read_layers] \
    [expr {[list [array get rcwdrv::layers ihp-sg13g2] [array get rcwdrv::layer_reference ihp-sg13g2]]
           eq $other}]
} -output "*kit sky130A*" -match glob \
  -result [list [file join $rcwtest::scratch mirror_pdk sky130A] {} {604 read_layers} 1]

test kit-reread-same-root {a kit read again from its own root keeps its layers} -setup {
  kit_layers_read sky130A
  set saved [kit_state]
  set layers [array get rcwdrv::layers sky130A]
} -cleanup {
  restore_kit_state $saved
} -body {
  rcwdrv::read_kit sky130A -pdk_root $rcwtest::pdk_root
  expr {[array get rcwdrv::layers sky130A] eq $layers}
} -output "*kit sky130A*" -match glob -result 1

# The Liberty header is read last, after every file has been found.
test kit-read-failed {a read_kit that fails leaves every kit, corner and layer as it was} -setup {
  kit_layers_read sky130A
  kit_layers_read ihp-sg13g2
  rcwdrv::define_corner case_kept -kit sky130A -process tt -voltage 1.8 -temperature 40
  set saved [kit_state]
  set rcwdrv::current_kit ihp-sg13g2
  set before [kit_state]
  set root [kit_mirror [file join $rcwtest::scratch garbled_pdk] sky130A \
              [dict create liberty [case header_garbled.lib]]]
} -cleanup {
  restore_kit_state $saved
} -body {
  list [failure { rcwdrv::read_kit sky130A -pdk_root $root } garbled_pdk 1v80.lib:9:] \
    [expr {[kit_state] eq $before}] [dict get [rcwdrv::get_corner test sky130A case_kept] temperature]
} -result {{212 garbled_pdk 1v80.lib:9:} 1 40.0}

################################################################
# Corners
################################################################

test kit-corner-defined {a corner holds its process, voltage and temperature} -setup {
  need_kit sky130A
} -body {
  rcwdrv::define_corner ss_100C_1v60 -process ss -voltage 1.6 -temperature 100 -kit sky130A
  set corner [rcwdrv::get_corner test sky130A ss_100C_1v60]
  list [dict get $corner process] [dict get $corner voltage] [dict get $corner temperature]
} -result {ss 1.6 100.0}

test kit-corner-negative-voltage {a negative -voltage fails naming -voltage} -setup {
  need_kit sky130A
} -body {
  failure { rcwdrv::define_corner bad -process tt -voltage -1.8 -temperature 25 -kit sky130A } -voltage -1.8
} -result {107 -voltage -1.8}

test kit-corner-missing-key {a corner without -temperature fails naming it} -setup {
  need_kit sky130A
} -body {
  failure { rcwdrv::define_corner bad -process tt -voltage 1.8 -kit sky130A } -temperature
} -result {105 -temperature}

test kit-corner-unknown-process {an unknown process fails listing the known ones} -setup {
  need_kit sky130A
} -body {
  failure { rcwdrv::define_corner bad -process xx -voltage 1.8 -temperature 25 -kit sky130A } \
    'xx' "tt, ss, ff, sf, fs"
} -result {110 'xx' {tt, ss, ff, sf, fs}}

test kit-corner-below-absolute-zero {a temperature below absolute zero fails} -setup {
  need_kit sky130A
} -body {
  failure { rcwdrv::define_corner bad -process tt -voltage 1.8 -temperature -300 -kit sky130A } -300
} -result {206 -300}

test kit-corner-kit-not-read {a corner of a kit not read fails listing the read kits} -setup {
  need_kit sky130A
} -body {
  failure { rcwdrv::define_corner bad -process tt -voltage 1.8 -temperature 25 -kit nokit } nokit sky130A
} -result {205 nokit sky130A}

test kit-corner-unknown-name {an undefined corner fails listing the defined ones} -setup {
  need_kit sky130A
  rcwdrv::define_corner tt_025C_1v80 -process tt -voltage 1.8 -temperature 25 -kit sky130A
} -body {
  failure { rcwdrv::get_corner test sky130A ff_n40C_1v95 } ff_n40C_1v95 tt_025C_1v80
} -result {207 ff_n40C_1v95 tt_025C_1v80}

################################################################
# Liberty header
################################################################

proc header_thresholds { path } {
  set header [rcwdrv::read_liberty_header $path]
  set out {}
  foreach name {input_threshold_pct_rise input_threshold_pct_fall
                output_threshold_pct_rise output_threshold_pct_fall
                slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                slew_derate_from_library} {
    lappend out [expr {double([dict get $header $name])}]
  }
  return $out
}

test kit-header-sky130 {the sky130A Liberty gives 50 % delay and 20/80 slew thresholds} -body {
  header_thresholds $rcwtest::sky130_liberty
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0}

test kit-header-sg13g2 {the ihp-sg13g2 Liberty gives 50 % delay and 20/80 slew thresholds} -body {
  header_thresholds $rcwtest::sg13g2_liberty
} -result {50.0 50.0 50.0 50.0 20.0 20.0 80.0 80.0 1.0}

test kit-header-garbled {a broken header line fails naming file and line} -body {
  failure { rcwdrv::read_liberty_header [case header_garbled.lib] } \
    header_garbled.lib:9: "input_threshold_pct_fall 50"
} -result {212 header_garbled.lib:9: {input_threshold_pct_fall 50}}

test kit-header-missing-attribute {a header without the derate fails naming it} -body {
  failure { rcwdrv::read_liberty_header [case header_no_derate.lib] } \
    header_no_derate.lib slew_derate_from_library
} -result {213 header_no_derate.lib slew_derate_from_library}

test kit-header-threshold-at-limit {a slew threshold of 100 fails} -body {
  failure { rcwdrv::read_liberty_header [case header_pct_at_limit.lib] } \
    slew_upper_threshold_pct_rise '100'
} -result {214 slew_upper_threshold_pct_rise '100'}

test kit-header-threshold-inside {a slew threshold of 99.9 is read} -body {
  dict get [rcwdrv::read_liberty_header [case header_pct_inside.lib]] slew_upper_threshold_pct_rise
} -result 99.9

test kit-header-distinct {every threshold and a derate of 0.5 are read from their own attribute} -body {
  header_thresholds [case header_distinct.lib]
} -result {45.0 55.0 40.0 60.0 10.0 15.0 90.0 85.0 0.5}

test kit-header-derate-zero {a derate of 0 fails} -body {
  set path [case_variant header_distinct.lib derate_zero ": 0.5 ;" ": 0 ;"]
  failure { rcwdrv::read_liberty_header $path } derate_zero.lib slew_derate_from_library '0'
} -result {214 derate_zero.lib slew_derate_from_library '0'}

test kit-header-derate-one {a derate of 1 is read} -body {
  set path [case_variant header_distinct.lib derate_one ": 0.5 ;" ": 1 ;"]
  dict get [rcwdrv::read_liberty_header $path] slew_derate_from_library
} -result 1

test kit-header-derate-above-one {a derate of 1.01 fails} -body {
  set path [case_variant header_distinct.lib derate_above_one ": 0.5 ;" ": 1.01 ;"]
  failure { rcwdrv::read_liberty_header $path } derate_above_one.lib slew_derate_from_library '1.01'
} -result {214 derate_above_one.lib slew_derate_from_library '1.01'}

test kit-header-time-unit-ps {a time unit of 1ps fails} -body {
  set path [case_variant header_distinct.lib time_ps {"1ns"} {"1ps"}]
  failure { rcwdrv::read_liberty_header $path } time_ps.lib "time_unit 1ps"
} -result {215 time_ps.lib {time_unit 1ps}}

test kit-header-cap-unit-ff {a capacitance unit of 1,ff fails} -body {
  set path [case_variant header_distinct.lib cap_ff "(1,pf)" "(1,ff)"]
  failure { rcwdrv::read_liberty_header $path } cap_ff.lib "capacitive_load_unit 1,ff"
} -result {215 cap_ff.lib {capacitive_load_unit 1,ff}}

test kit-header-unbalanced {a stray closing brace in the header fails naming the file} -body {
  set path [case_variant header_distinct.lib unbalanced ": 0.5 ;\n" ": 0.5 ;\n  \}\n"]
  failure { rcwdrv::read_liberty_header $path } unbalanced.lib: "unbalanced '\}'"
} -result [list 211 unbalanced.lib: "unbalanced '\}'"]

# OpenSTA reads a comment opener inside a string as part of the string.
test kit-header-comment-in-string {a comment opener in a string with an escaped quote hides no attribute} -body {
  set path [case_variant header_distinct.lib comment_in_string "  delay_model" \
                "  comment : \"a \\\" /* b\" ;\n  delay_model"]
  header_thresholds $path
} -result {45.0 55.0 40.0 60.0 10.0 15.0 90.0 85.0 0.5}

test kit-header-comment-lines {a comment over two lines, after an attribute, is passed over} -body {
  set path [case_variant header_distinct.lib comment_lines "  slew_derate_from_library      : 0.5 ;" \
                "  slew_derate_from_library : 0.5 ; /* two\n  slew_derate_from_library : 0.25 ; */"]
  dict get [rcwdrv::read_liberty_header $path] slew_derate_from_library
} -result 0.5

test kit-header-missing-file {a missing Liberty file fails naming it} -body {
  set path [file join $rcwtest::scratch no_such.lib]
  failure { rcwdrv::read_liberty_header $path } $path
} -result [list 216 [file join $rcwtest::scratch no_such.lib]]

################################################################
# Netlist ports
################################################################

test kit-ports-sky130-inv {sky130A inv_2 ports in netlist order} -body {
  rcwdrv::read_subckt_ports $rcwtest::sky130_netlist sky130_fd_sc_hd__inv_2
} -result {A VGND VNB VPB VPWR Y}

test kit-ports-sg13g2-inv {ihp-sg13g2 inv_1 ports in netlist order} -body {
  rcwdrv::read_subckt_ports $rcwtest::sg13g2_netlist sg13g2_inv_1
} -result {Y A VDD VSS}

test kit-ports-differ {the two kits order inverter ports differently} -body {
  expr {[rcwdrv::read_subckt_ports $rcwtest::sky130_netlist sky130_fd_sc_hd__inv_2]
        ne [rcwdrv::read_subckt_ports $rcwtest::sg13g2_netlist sg13g2_inv_1]}
} -result 1

test kit-ports-unknown-cell {an unknown cell fails naming the close subcircuit and the count} -body {
  failure { rcwdrv::read_subckt_ports [case continued_subckt.spice] cont_inx } \
    "no .subckt cont_inx; 2 cells, closest: cont_inv."
} -result {221 {no .subckt cont_inx; 2 cells, closest: cont_inv.}}

test kit-ports-unknown-far {a name far from every sky130A cell fails with the count alone} -body {
  failure { rcwdrv::read_subckt_ports $rcwtest::sky130_netlist nokit_inv_2 } \
    "no .subckt nokit_inv_2; 437 cells, none close to nokit_inv_2."
} -result {221 {no .subckt nokit_inv_2; 437 cells, none close to nokit_inv_2.}}

test kit-subckt-text-unknown-cell {the subcircuit text of an unknown cell fails naming the close one} -body {
  failure { rcwdrv::subckt_text [case continued_subckt.spice] cont_inx } \
    "no .subckt cont_inx; 2 cells, closest: cont_inv."
} -result {221 {no .subckt cont_inx; 2 cells, closest: cont_inv.}}

test kit-ports-cut-subckt {a .subckt line with one port fails with file and line} -body {
  failure { rcwdrv::read_subckt_ports [case cut_subckt.spice] cut_inv } cut_subckt.spice:7 "1 ports"
} -result {222 cut_subckt.spice:7 {1 ports}}

test kit-ports-two {a .subckt line with two ports is read} -body {
  rcwdrv::read_subckt_ports [case cut_subckt.spice] good_inv
} -result {A Y}

test kit-ports-continued {a continuation line gives its port and stops at the parameters} -body {
  rcwdrv::read_subckt_ports [case continued_subckt.spice] cont_inv
} -result {A VDD VSS Y}

test kit-ports-after-parameter {no port is taken after a parameter (w = 2u)} -body {
  rcwdrv::read_subckt_ports [case continued_subckt.spice] cont_buf
} -result {A X}

test kit-ports-missing-file {a missing netlist fails naming it} -body {
  set path [file join $rcwtest::scratch no_such.spice]
  failure { rcwdrv::read_subckt_ports $path cont_inv } $path
} -result [list 216 [file join $rcwtest::scratch no_such.spice]]

################################################################
# LEF area
################################################################

test kit-lef-area-inv {sky130A inv_2 is 1.38 by 2.72} -body {
  within [rcwdrv::read_lef_area $rcwtest::sky130_lef sky130_fd_sc_hd__inv_2] 3.7536 0.0001
} -result ok

test kit-lef-area-case {the good macro of the case LEF is read} -body {
  within [rcwdrv::read_lef_area [case garbled.lef] case_inv_good] 3.7536 0.0001
} -result ok

test kit-lef-garbled-size {a broken SIZE line fails naming file and line} -body {
  failure { rcwdrv::read_lef_area [case garbled.lef] case_inv_garbled } garbled.lef:16: "SIZE 1.380 BY ;"
} -result {231 garbled.lef:16: {SIZE 1.380 BY ;}}

test kit-lef-unknown-macro {an unknown macro fails naming the close macro and the count} -body {
  failure { rcwdrv::read_lef_area [case garbled.lef] case_inv_goad } \
    "no MACRO case_inv_goad; 2 cells, closest: case_inv_good."
} -result {232 {no MACRO case_inv_goad; 2 cells, closest: case_inv_good.}}

################################################################
# Verilog function
################################################################

test kit-verilog-sky130-inv {sky130A inv_2 is an inverter} -body {
  rcwdrv::read_verilog_function $rcwtest::sky130_verilog sky130_fd_sc_hd__inv_2
} -result {Y (!A)}

test kit-verilog-sky130-buf {sky130A buf_16 is a buffer} -body {
  rcwdrv::read_verilog_function $rcwtest::sky130_verilog sky130_fd_sc_hd__buf_16
} -result {X A}

test kit-verilog-sg13g2-buf {ihp-sg13g2 buf_8 is a buffer} -body {
  rcwdrv::read_verilog_function $rcwtest::sg13g2_verilog sg13g2_buf_8
} -result {X A}

test kit-verilog-gates {each gate primitive gives its function} -body {
  lmap gate {nand2 and2 nor2 or2 xor2 xnor2 inv buf} {
    rcwdrv::read_verilog_function [case gates.v] case_$gate
  }
} -result {{Y !(A&B)} {Y (A&B)} {Y !(A|B)} {Y (A|B)} {Y (A^B)} {Y !(A^B)} {Y (!A)} {Y A}}

# outputs for AB 00 01 10 11, or A 0 1
proc truth_table { cell } {
  set function [dict get [rcwdrv::read_verilog_function [case gates.v] $cell] Y]
  set out {}
  foreach a {0 1} {
    if { [regexp {\mB\M} $function] } {
      foreach b {0 1} {
        lappend out [rcwdrv::logic_value [regsub -all {\mB\M} $function $b] A $a]
      }
    } else {
      lappend out [rcwdrv::logic_value $function A $a]
    }
  }
  return $out
}

test kit-verilog-truth-tables {nand and the other gates evaluate to their truth tables} -body {
  lmap gate {nand2 and2 nor2 or2 xor2 xnor2 inv buf} {
    list $gate [truth_table case_$gate]
  }
} -result {{nand2 {1 1 1 0}} {and2 {0 0 0 1}} {nor2 {1 0 0 0}} {or2 {0 1 1 1}} {xor2 {0 1 1 0}} {xnor2 {1 0 0 1}} {inv {1 0}} {buf {0 1}}}

# case_and2 is one edit further from case_nand3 than case_nand2, though
# it comes first by name.
test kit-verilog-unknown-module {an unknown module fails naming the close modules, nearest first} -body {
  failure { rcwdrv::read_verilog_function [case gates.v] case_nand3 } \
    "no module case_nand3; 8 cells, closest: case_nand2, case_and2."
} -result {241 {no module case_nand3; 8 cells, closest: case_nand2, case_and2.}}

################################################################
# Kit table range
################################################################

test kit-index-range-inv {sky130A inv_2 tables span 0.01 to 1.5 ns} -body {
  lassign [rcwdrv::read_liberty_index_range $rcwtest::sky130_liberty sky130_fd_sc_hd__inv_2] \
    slew_low slew_high load_low load_high
  list [within $slew_low 0.01 1e-9] [within $slew_high 1.5 1e-9] \
       [within $load_low 0.0005 1e-9] [expr {$load_high > $load_low}]
} -result {ok ok ok 1}

test kit-index-range-sg13g2-inv {ihp-sg13g2 inv_1 tables span 0.0186 to 2.5074 ns and 0.001 to 0.3 pF} -body {
  rcwdrv::read_liberty_index_range $rcwtest::sg13g2_liberty sg13g2_inv_1
} -result {0.0186 2.5074 0.001 0.3}

test kit-index-range-sg13g2-no-table {ihp-sg13g2 antennanp has no cell_rise, although buf_1 follows it} -body {
  failure { rcwdrv::read_liberty_index_range $rcwtest::sg13g2_liberty sg13g2_antennanp } \
    "sg13g2_antennanp has no cell_rise"
} -result {252 {sg13g2_antennanp has no cell_rise}}

test kit-index-range-two-space-first {a two-space cell without cell_rise fails} -body {
  failure { rcwdrv::read_liberty_index_range [case index_two_space.lib] case_tie } \
    "case_tie has no cell_rise"
} -result {252 {case_tie has no cell_rise}}

test kit-index-range-two-space-second {the next two-space cell gives its own range} -body {
  rcwdrv::read_liberty_index_range [case index_two_space.lib] case_inv
} -result {0.02 1.6 0.003 0.25}

test kit-index-range-unknown-cell {an unknown cell fails naming the close cell and the count} -body {
  failure { rcwdrv::read_liberty_index_range [case index_two_space.lib] case_inx } \
    "no cell case_inx; 2 cells, closest: case_inv."
} -result {251 {no cell case_inx; 2 cells, closest: case_inv.}}

test kit-index-range-cut {a cell group left open fails naming file and line} -body {
  failure { rcwdrv::read_liberty_index_range [case index_cut.lib] case_inv } \
    index_cut.lib:5: "cell case_inv is not closed"
} -result {255 index_cut.lib:5: {cell case_inv is not closed}}

test kit-index-range-open-comment {a comment left open in the cell fails naming file and line} -body {
  set path [case_variant index_two_space.lib open_comment "inside a comment */" "inside a comment"]
  failure { rcwdrv::read_liberty_index_range $path case_inv } \
    open_comment.lib:24: "comment in cell case_inv is not closed"
} -result {255 open_comment.lib:24: {comment in cell case_inv is not closed}}

test kit-index-range-open-string {a string left open in the cell fails naming file and line} -body {
  set path [case_variant index_two_space.lib open_string {"8, 9, 10")} {"8, 9, 10)}]
  failure { rcwdrv::read_liberty_index_range $path case_inv } \
    open_string.lib:40: "string in cell case_inv is not closed"
} -result {255 open_string.lib:40: {string in cell case_inv is not closed}}

test kit-index-range-table-without-index {a cell_rise table without index_1 fails, though the next table has one} -body {
  set path [case_variant index_two_space.lib no_index {index_1 ("0.02, 0.2, 1.6") ;} ""]
  failure { rcwdrv::read_liberty_index_range $path case_inv } "cell_rise table of case_inv has no index_1"
} -result {253 {cell_rise table of case_inv has no index_1}}

test kit-index-range-zero-index {an index of 0 fails} -body {
  set path [case_variant index_two_space.lib zero_index {"0.003, 0.03, 0.25"} {"0, 0.03, 0.25"}]
  failure { rcwdrv::read_liberty_index_range $path case_inv } index_2 '0'
} -result {254 index_2 '0'}

test kit-index-range-missing-file {a missing Liberty file fails naming it} -body {
  set path [file join $rcwtest::scratch no_such_cells.lib]
  failure { rcwdrv::read_liberty_index_range $path case_inv } $path
} -result [list 216 [file join $rcwtest::scratch no_such_cells.lib]]

################################################################
# Liberty strings
################################################################

# A string holding one escaped quote and then a brace
test kit-index-range-escaped-one {one escaped quote does not end its string} -body {
  rcwdrv::read_liberty_index_range [case escaped_quotes.lib] case_one
} -result {0.01 1.1 0.001 0.11}

# The brace between two escaped quotes is read inside the string, not
# between a string that ends and one that opens.
test kit-index-range-escaped-two {a brace between two escaped quotes stays in the string} -body {
  rcwdrv::read_liberty_index_range [case escaped_quotes.lib] case_two
} -result {0.02 1.2 0.002 0.12}

test kit-index-range-escaped-backslash {an escaped backslash before the closing quote ends the string} -body {
  rcwdrv::read_liberty_index_range [case escaped_quotes.lib] case_backslash
} -result {0.03 1.3 0.003 0.13}

test kit-index-range-head-in-string {a cell head inside a string with escaped quotes is no cell} -body {
  failure { rcwdrv::read_liberty_index_range [case escaped_quotes.lib] case_ghost } \
    "no cell case_ghost; 3 cells, none close to case_ghost."
} -result {251 {no cell case_ghost; 3 cells, none close to case_ghost.}}

test kit-index-range-string-line-end {a string broken by a plain line end is not closed} -body {
  set path [case_variant escaped_quotes.lib broken_string {"two } "\"two\n"]
  failure { rcwdrv::read_liberty_index_range $path case_two } \
    broken_string.lib:36: "string in cell case_two is not closed"
} -result {255 broken_string.lib:36: {string in cell case_two is not closed}}

test kit-index-range-string-continued {a backslash at the line end continues a string} -body {
  set path [case_variant escaped_quotes.lib continued_string {"two } "\"two \\\n"]
  rcwdrv::read_liberty_index_range $path case_two
} -result {0.02 1.2 0.002 0.12}

################################################################
# Cell names
################################################################

test kit-edit-distance {edit distances checked by hand} -body {
  list [rcwdrv::edit_distance kitten sitting] [rcwdrv::edit_distance "" abc] [rcwdrv::edit_distance abc ""] \
       [rcwdrv::edit_distance xyabc abc] [rcwdrv::edit_distance case_inv_2 case_aoi_2] \
       [rcwdrv::edit_distance case_inv_2 case_inv_2]
} -result {3 3 3 2 3 0}

test kit-nearest-cap {at most ten names are given, and the count of all} -body {
  rcwdrv::nearest_names case_inv_2 {case_inv_9 case_inv_8 case_inv_7 case_inv_6 case_inv_5 case_inv_4
                                    case_inv_3 case_inv_1 case_inv_0 case_inv_20 case_inv_22 case_inv_2a}
} -result {12 cells, closest: case_inv_0, case_inv_1, case_inv_20, case_inv_22, case_inv_2a, case_inv_3, case_inv_4, case_inv_5, case_inv_6, case_inv_7}

# case_inv_4 is one edit from case_inv_2 and case_aoi_2 three, while
# case_aoi_2 comes first by name.
test kit-nearest-order {the nearer name comes first in either order} -body {
  list [rcwdrv::nearest_names case_inv_2 {case_aoi_2 case_inv_4}] \
       [rcwdrv::nearest_names case_inv_2 {case_inv_4 case_aoi_2}]
} -result {{2 cells, closest: case_inv_4, case_aoi_2} {2 cells, closest: case_inv_4, case_aoi_2}}

test kit-nearest-tie {equal distances go by name in either order} -body {
  list [rcwdrv::nearest_names case_inv_2 {case_inv_8 case_inv_1}] \
       [rcwdrv::nearest_names case_inv_2 {case_inv_1 case_inv_8}]
} -result {{2 cells, closest: case_inv_1, case_inv_8} {2 cells, closest: case_inv_1, case_inv_8}}

# A ten-letter name takes names up to three edits away.
test kit-nearest-limit {three edits are close to a ten-letter name, four are not} -body {
  list [rcwdrv::nearest_names case_inv_2 {case_aoi_2 case_aoi_3}] \
       [rcwdrv::nearest_names case_inv_2 {case_inv_2abc case_inv_2abcd}]
} -result {{2 cells, closest: case_aoi_2} {2 cells, closest: case_inv_2abc}}

test kit-nearest-none {a name with no close match gives the count alone} -body {
  list [rcwdrv::nearest_names nokit_dff {case_inv_1 case_inv_2 case_inv_1}] \
       [rcwdrv::nearest_names nokit_dff {case_inv_1}]
} -result {{2 cells, none close to nokit_dff} {1 cell, none close to nokit_dff}}

cleanupTests
