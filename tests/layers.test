################################################################
# layers.test  layer readers, define_layer, R(T) and layers.json
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

proc layer_kit { kit_name } {
  need_layers $kit_name
}

proc layer_field { kit_name layer field } {
  return [dict get [rcwdrv::get_layer "test" $kit_name $layer] $field]
}

# one text of a case file changed
proc case_variant { case name from to } {
  set text [file_text [case $case]]
  set changed [string map [list $from $to] $text]
  if { $changed eq $text } {
    error "case_variant $name: no '$from' in $case"
  }
  return [put_text [file join $rcwtest::scratch $name[file extension $case]] $changed]
}

# names in a folder, hidden ones too
proc folder_entries { folder } {
  set names {}
  foreach name [glob -nocomplain -tails -directory $folder * .*] {
    if { $name ni {. ..} } {
      lappend names $name
    }
  }
  return [lsort $names]
}

# layers and reference values of a kit, whether or not they exist
proc layer_state { kit_name } {
  list [array get rcwdrv::layers $kit_name] [array get rcwdrv::layer_reference $kit_name]
}

################################################################
# Technology LEF
################################################################

test layers-lef-values {routing and cut values with units converted once} -body {
  set found [rcwdrv::parse_tech_lef [case tech_layers.lef]]
  list [dict keys $found] [dict get $found m1 type] [dict get $found m1 width] \
    [dict get $found m1 thickness] [dict get $found m1 rsheet] \
    [near [dict get $found m1 area_cap] 34.9e-18 1e-9] [near [dict get $found m1 edge_cap] 31.6e-18 1e-9] \
    [dict get $found v1 type] [dict get $found m2 width]
} -result {{m1 v1 m2} routing 0.16 0.4 0.135 ok ok cut 0.2}

test layers-lef-commented-resistance {a resistance line commented out is never read} -body {
  dict get [rcwdrv::parse_tech_lef [case tech_layers.lef]] v1 cut_resistance
} -result 20.0

test layers-lef-kit-via3 {the kit's Via3 keeps its live resistance line} -body {
  layer_kit ihp-sg13g2
  dict get $rcwdrv::layer_reference(ihp-sg13g2) Via3 lef cut_resistance
} -result 20.0

test layers-lef-semicolon {a missing semicolon names the file and line} -body {
  failure { rcwdrv::parse_tech_lef [case tech_semicolon.lef] } tech_semicolon.lef:7 "no closing"
} -result {612 tech_semicolon.lef:7 {no closing}}

test layers-lef-unclosed {a layer without END names the line it opened} -body {
  failure { rcwdrv::parse_tech_lef [case tech_unclosed.lef] } tech_unclosed.lef:4 m1
} -result {613 tech_unclosed.lef:4 m1}

test layers-lef-number {a value that is not a number names the line} -body {
  failure { rcwdrv::parse_tech_lef [case tech_number.lef] } tech_number.lef:9 40.5x7E-6
} -result {616 tech_number.lef:9 40.5x7E-6}

test layers-lef-units {capacitance in other units is refused} -body {
  failure { rcwdrv::parse_tech_lef [case tech_units.lef] } FEMTOFARADS
} -result {615 FEMTOFARADS}

test layers-lef-missing {a missing LEF file fails} -body {
  failure { rcwdrv::parse_tech_lef [case no_such.lef] } no_such.lef
} -result {112 no_such.lef}

test layers-lef-trailing {a second number after a value names the line} -body {
  failure { rcwdrv::parse_tech_lef [case tech_trailing.lef] } tech_trailing.lef:7 "0.125 0.3"
} -result {616 tech_trailing.lef:7 {0.125 0.3}}

test layers-lef-negative {a negative capacitance names the line} -body {
  failure { rcwdrv::parse_tech_lef [case tech_negative.lef] } tech_negative.lef:8 -2.5E-05
} -result {617 tech_negative.lef:8 -2.5E-05}

test layers-lef-zero {a fringe capacitance of zero is read} -body {
  dict get [rcwdrv::parse_tech_lef [case tech_zero.lef]] m1 edge_cap
} -result 0.0

test layers-lef-ohms {resistance in other units is refused} -body {
  failure { rcwdrv::parse_tech_lef [case tech_ohms.lef] } KOHMS
} -result {615 KOHMS}

test layers-lef-runon {a statement that runs into the next layer names its line} -body {
  failure { rcwdrv::parse_tech_lef [case tech_runon.lef] } tech_runon.lef:7 "';' is missing"
} -result {612 tech_runon.lef:7 {';' is missing}}

test layers-lef-capacitance-kind {a capacitance other than CPERSQDIST is refused} -body {
  failure { rcwdrv::parse_tech_lef [case tech_cap_kind.lef] } tech_cap_kind.lef:8 PERDIST
} -result {614 tech_cap_kind.lef:8 PERDIST}

test layers-lef-misnamed-end {an END under another name names that line} -body {
  failure { rcwdrv::parse_tech_lef [case tech_misnamed.lef] } tech_misnamed.lef:8 "END m2"
} -result {613 tech_misnamed.lef:8 {END m2}}

test layers-lef-infinite {a width of Inf or an overflowing number names the line} -body {
  list [failure { rcwdrv::parse_tech_lef [case_variant tech_layers.lef tech_inf "WIDTH 0.16 ;" "WIDTH Inf ;"] } \
          tech_inf.lef:20 Inf] \
    [failure { rcwdrv::parse_tech_lef [case_variant tech_layers.lef tech_huge "RPERSQ 0.135" "RPERSQ 1e999"] } \
       tech_huge.lef:27 1e999]
} -result {{616 tech_inf.lef:20 Inf} {616 tech_huge.lef:27 1e999}}

test layers-lef-zero-width {a routing width, thickness or sheet resistance of zero names the line} -body {
  list [failure { rcwdrv::parse_tech_lef [case_variant tech_layers.lef tech_width0 "WIDTH 0.16 ;" "WIDTH 0 ;"] } \
          tech_width0.lef:20 "WIDTH 0"] \
    [failure { rcwdrv::parse_tech_lef [case_variant tech_layers.lef tech_thick0 "THICKNESS 0.4" "THICKNESS 0.0"] } \
       tech_thick0.lef:26 "THICKNESS 0.0"] \
    [failure { rcwdrv::parse_tech_lef [case_variant tech_layers.lef tech_rsheet0 "RPERSQ 0.135" "RPERSQ 0"] } \
       tech_rsheet0.lef:27 "RPERSQ 0"] \
    [dict get [rcwdrv::parse_tech_lef [case_variant tech_layers.lef tech_width_small "WIDTH 0.16 ;" "WIDTH 1e-6 ;"]] \
       m1 width]
} -result {{628 tech_width0.lef:20 {WIDTH 0}} {628 tech_thick0.lef:26 {THICKNESS 0.0}}\
  {628 tech_rsheet0.lef:27 {RPERSQ 0}} 1e-6}

################################################################
# ITF
################################################################

test layers-itf-values {conductors, vias and the stack from the top down} -body {
  lassign [rcwdrv::parse_itf [case stack.itf]] conductors vias stack
  list [dict keys $conductors] [dict get $conductors M1] [dict get $vias V1] \
    [lmap entry $stack {lrange $entry 0 1}]
} -result {{M2 M1} {rsheet 0.11 width 0.16 thickness 0.4} {cut_resistance 9.0}\
  {{dielectric ox2} {conductor M2} {dielectric ox1} {conductor M1} {dielectric field} {conductor Poly}}}

test layers-itf-number {a sheet resistance that is not a number names the line} -body {
  failure { rcwdrv::parse_itf [case stack_number.itf] } stack_number.itf:4 RPSQ=0.0x9
} -result {626 stack_number.itf:4 RPSQ=0.0x9}

test layers-itf-brace {an unclosed brace names the line it opened} -body {
  failure { rcwdrv::parse_itf [case stack_brace.itf] } stack_brace.itf:5
} -result {621 stack_brace.itf:5}

test layers-itf-field {a field without its value names the line} -body {
  failure { rcwdrv::parse_itf [case stack_field.itf] } stack_field.itf:10 TO
} -result {624 stack_field.itf:10 TO}

test layers-itf-missing {a conductor without RPSQ names the line} -body {
  failure { rcwdrv::parse_itf [case stack_missing.itf] } stack_missing.itf:4 RPSQ
} -result {625 stack_missing.itf:4 RPSQ}

test layers-itf-no-conductor {a stack without a routing conductor fails} -body {
  failure { rcwdrv::parse_itf [case stack_empty.itf] } stack_empty.itf "no routing CONDUCTOR"
} -result {623 stack_empty.itf {no routing CONDUCTOR}}

test layers-itf-negative {a negative thickness names the line} -body {
  failure { rcwdrv::parse_itf [case stack_negative.itf] } stack_negative.itf:3 THICKNESS=-0.9
} -result {626 stack_negative.itf:3 THICKNESS=-0.9}

test layers-itf-zero {a via of zero resistance is read} -body {
  lassign [rcwdrv::parse_itf [case stack_zero.itf]] conductors vias stack
  dict get $vias V1
} -result {cut_resistance 0.0}

test layers-itf-wmin-zero {a conductor of zero minimum width names the line} -body {
  failure { rcwdrv::parse_itf [case stack_wmin_zero.itf] } stack_wmin_zero.itf:5 WMIN=0
} -result {627 stack_wmin_zero.itf:5 WMIN=0}

test layers-itf-wmin-small {the least positive minimum width is read} -body {
  lassign [rcwdrv::parse_itf [case_variant stack.itf stack_wmin_small "WMIN=0.16" "WMIN=1e-6"]] conductors
  dict get $conductors M1 width
} -result 1e-6

test layers-itf-zero-fields {a conductor's RPSQ or THICKNESS and a dielectric's ER of zero name the line} -body {
  list [failure { rcwdrv::parse_itf [case_variant stack.itf stack_rpsq0 "RPSQ=0.09" "RPSQ=0"] } \
          stack_rpsq0.itf:4 RPSQ=0] \
    [failure { rcwdrv::parse_itf [case_variant stack.itf stack_thick0 "THICKNESS=0.4 " "THICKNESS=0.0 "] } \
       stack_thick0.itf:6 THICKNESS=0.0] \
    [failure { rcwdrv::parse_itf [case_variant stack.itf stack_er0 "ER=4.1" "ER=0"] } stack_er0.itf:5 ER=0]
} -result {{627 stack_rpsq0.itf:4 RPSQ=0} {627 stack_thick0.itf:6 THICKNESS=0.0} {627 stack_er0.itf:5 ER=0}}

test layers-itf-infinite {a sheet resistance of NaN or Inf names the line} -body {
  list [failure { rcwdrv::parse_itf [case_variant stack.itf stack_nan "RPSQ=0.09" "RPSQ=NaN"] } \
          stack_nan.itf:4 RPSQ=NaN] \
    [failure { rcwdrv::parse_itf [case_variant stack.itf stack_inf "RPSQ=0.09" "RPSQ=Inf"] } \
       stack_inf.itf:4 RPSQ=Inf]
} -result {{626 stack_nan.itf:4 RPSQ=NaN} {626 stack_inf.itf:4 RPSQ=Inf}}

################################################################
# Magic rules
################################################################

test layers-magic-typical {only the typical variant is read} -body {
  set rules [rcwdrv::parse_magic_rules [case rules.tech]]
  list [dict get $rules areacap allm1] [dict get $rules perimeter allm1] \
    [dict get $rules areacap m2fill] [dict get $rules resist allm1] [dict get $rules resist allm2] \
    [dict get $rules contact via1]
} -result {35.015 39.585 18.18 110.0 88.0 9000.0}

test layers-magic-repeated {a later rule replaces the earlier and a rule over another layer is skipped} -body {
  set rules [rcwdrv::parse_magic_rules [case rules_repeated.tech]]
  list [dict get $rules areacap allm1] [dict get $rules perimeter allm1]
} -result {35.015 39.585}

test layers-magic-number {a rule value that is not a number names the line} -body {
  failure { rcwdrv::parse_magic_rules [case rules_number.tech] } rules_number.tech:18 39.5x5
} -result {633 rules_number.tech:18 39.5x5}

test layers-magic-infinite {a rule value of NaN or Inf names the line} -body {
  list [failure { rcwdrv::parse_magic_rules [case_variant rules.tech rules_nan "metal1 35.015" "metal1 NaN"] } \
          rules_nan.tech:17 NaN] \
    [failure { rcwdrv::parse_magic_rules [case_variant rules.tech rules_inf "metal2 88 0.5" "metal2 -Inf 0.5"] } \
       rules_inf.tech:12 -Inf]
} -result {{633 rules_nan.tech:17 NaN} {633 rules_inf.tech:12 -Inf}}

# Magic takes a contact's resistance from the last field, ignores the size
# fields of the older form and passes over a contact without resistance.
test layers-magic-comments {comments after rules, and contacts of the old and short forms} -body {
  set rules [rcwdrv::parse_magic_rules [case rules_comment.tech]]
  list [dict get $rules resist allm1] [dict get $rules areacap allm1] [dict get $rules perimeter allm1] \
    [dict get $rules contact via1] [dict get $rules contact via2] [dict exists $rules contact via3]
} -result {110.0 35.015 39.585 9000.0 9000.0 0}

test layers-magic-resist {a sheet resistance rule without its plane names the line} -body {
  failure { rcwdrv::parse_magic_rules [case rules_resist.tech] } rules_resist.tech:8 "(allm2) 88"
} -result {632 rules_resist.tech:8 {(allm2) 88}}

test layers-magic-missing-type {a kit layer without a capacitance rule names its type} -setup {
  layer_kit ihp-sg13g2
  set saved $rcwdrv::layers(ihp-sg13g2)
  set saved_reference $rcwdrv::layer_reference(ihp-sg13g2)
} -cleanup {
  set rcwdrv::layers(ihp-sg13g2) $saved
  set rcwdrv::layer_reference(ihp-sg13g2) $saved_reference
} -body {
  failure { rcwdrv::read_magic_rules [case rules.tech] -kit ihp-sg13g2 } rules.tech allm3 Metal3
} -result {631 rules.tech allm3 Metal3}

################################################################
# Resistor models
################################################################

test layers-resistor-models {coefficients from numbers, parameters and a subcircuit} -body {
  lassign [rcwdrv::parse_resistor_models [case resistor_models.spice]] models parameters
  set first [rcwdrv::model_coefficients x 1 [lindex [dict get $models case_m1] 1] $parameters]
  set second [rcwdrv::model_coefficients x 1 [lindex [dict get $models case_rpara] 1] $parameters]
  list $first $second
} -result {{tc1 0.003179 tc2 3.094e-7 tref 30.0} {tc1 0.00353 tc2 0.0}}

test layers-resistor-unknown-parameter {a coefficient that names no parameter fails with its line} -body {
  lassign [rcwdrv::parse_resistor_models [case resistor_models.spice]] models parameters
  lassign [dict get $models case_m2] line card
  failure { rcwdrv::model_coefficients [case resistor_models.spice] $line $card $parameters } \
    resistor_models.spice:6 unknown_parameter
} -result {642 resistor_models.spice:6 unknown_parameter}

test layers-resistor-comment {a coefficient after a $ comment is not read} -body {
  lassign [rcwdrv::parse_resistor_models [case resistor_scope.spice]] models parameters
  rcwdrv::model_coefficients x 1 [lindex [dict get $models case_m3] 1] $parameters
} -result {tc1 0.0031 tref 25.0}

test layers-resistor-scope {parameters of a subcircuit stay inside it} -body {
  lassign [rcwdrv::parse_resistor_models [case resistor_scope.spice]] models parameters
  set global [rcwdrv::model_coefficients x 1 [lindex [dict get $models case_m5] 1] $parameters]
  lassign [dict get $models case_m4] line card
  list [lsort [dict keys $models]] $global \
    [failure { rcwdrv::model_coefficients x $line $card $parameters } tc1_local]
} -result {{case_local case_m3 case_m4 case_m5 case_m6} {tc1 0.0032 tc2 1.5e-7} {642 tc1_local}}

test layers-resistor-garbled {a coefficient that is not a number names the line} -body {
  set path [case resistor_scope.spice]
  lassign [rcwdrv::parse_resistor_models $path] models parameters
  lassign [dict get $models case_m6] line card
  failure { rcwdrv::model_coefficients $path $line $card $parameters } resistor_scope.spice:14 3.2e-3x
} -result {642 resistor_scope.spice:14 3.2e-3x}

test layers-resistor-infinite {a coefficient of Inf, given or by parameter, names the line} -body {
  set path [case_variant resistor_models.spice resistor_inf "tc1m1 = 3.179e-3" "tc1m1 = inf"]
  lassign [rcwdrv::parse_resistor_models $path] models parameters
  lassign [dict get $models case_m1] line card
  set by_parameter [failure { rcwdrv::model_coefficients $path $line $card $parameters } resistor_inf.spice:4 tc1]
  set path [case_variant resistor_models.spice resistor_nan "tref = 30\n.model" "tref = NaN\n.model"]
  lassign [rcwdrv::parse_resistor_models $path] models parameters
  lassign [dict get $models case_m1] line card
  list $by_parameter [failure { rcwdrv::model_coefficients $path $line $card $parameters } resistor_nan.spice:4 NaN]
} -result {{642 resistor_inf.spice:4 tc1} {642 resistor_nan.spice:4 NaN}}

test layers-resistor-no-model {a kit model missing from the file is named} -body {
  need_kit sky130A
  failure { rcwdrv::read_resistor_models [case resistor_models.spice] -kit sky130A } \
    resistor_models.spice sky130_fd_pr__res_generic_l1 li1
} -result {641 resistor_models.spice sky130_fd_pr__res_generic_l1 li1}

################################################################
# Kit layers
################################################################

test layers-sky130-lef {sky130A takes R and C from its tech LEF} -body {
  layer_kit sky130A
  list [rcwdrv::layer_names sky130A routing] [layer_field sky130A met1 rsheet] \
    [near [layer_field sky130A met1 area_cap] 25.7784e-18 1e-9] \
    [near [layer_field sky130A met1 edge_cap] 40.567e-18 1e-9] \
    [layer_field sky130A met5 width] [layer_field sky130A via cut_resistance] \
    [layer_field sky130A met1 tc1] [layer_field sky130A met1 tref]
} -result {{li1 met1 met2 met3 met4 met5} 0.125 ok ok 1.6 4.5 0.003179 30.0}

test layers-sg13g2-sources {ihp-sg13g2 takes R from its ITF and C from Magic's rules} -body {
  layer_kit ihp-sg13g2
  list [rcwdrv::layer_names ihp-sg13g2 routing] [layer_field ihp-sg13g2 Metal1 rsheet] \
    [near [layer_field ihp-sg13g2 Metal1 area_cap] 35.015e-18 1e-9] \
    [near [layer_field ihp-sg13g2 Metal1 edge_cap] 39.585e-18 1e-9] \
    [layer_field ihp-sg13g2 Via1 cut_resistance] \
    [dict get $rcwdrv::layer_reference(ihp-sg13g2) Metal1 lef rsheet] \
    [layer_field ihp-sg13g2 TopMetal2 tc1] [layer_field ihp-sg13g2 TopMetal2 tref]
} -result {{Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} 0.11 ok ok 9.0 0.135 0.00353 27.0}

test layers-sg13g2-magic-reference {Magic's milliohm values are kept in ohms for the report} -body {
  layer_kit ihp-sg13g2
  list [dict get $rcwdrv::layer_reference(ihp-sg13g2) Metal1 magic rsheet] \
    [dict get $rcwdrv::layer_reference(ihp-sg13g2) Via1 magic cut_resistance] \
    [dict get $rcwdrv::layer_reference(ihp-sg13g2) TopVia2 magic cut_resistance]
} -result {0.11 9.0 1.1}

test layers-kit-no-coefficients {a routing layer without a resistor model is named} -setup {
  layer_kit sky130A
  set saved_kit $rcwdrv::kits(sky130A)
  set saved $rcwdrv::layers(sky130A)
  set saved_reference $rcwdrv::layer_reference(sky130A)
} -cleanup {
  set rcwdrv::kits(sky130A) $saved_kit
  set rcwdrv::layers(sky130A) $saved
  set rcwdrv::layer_reference(sky130A) $saved_reference
} -body {
  dict set rcwdrv::kits(sky130A) resistor_models [case resistor_models.spice]
  dict set rcwdrv::kits(sky130A) resistor_models_of {li1 case_m1}
  failure { rcwdrv::read_layers -kit sky130A } tc1 met1 resistor_models.spice
} -result {607 tc1 met1 resistor_models.spice}

test layers-unknown {an unknown layer is named with the layers that exist} -body {
  layer_kit sky130A
  failure { rcwdrv::report_wire -layer nolayer -length 100 -kit sky130A } nolayer "li1, met1, met2"
} -result {604 nolayer {li1, met1, met2}}

test layers-cut-as-wire {a cut layer is no wire} -body {
  layer_kit sky130A
  failure { rcwdrv::report_wire -layer via2 -length 100 -kit sky130A } via2 met5
} -result {605 via2 met5}

test layers-length-zero {a zero length names the option} -body {
  layer_kit sky130A
  failure { rcwdrv::report_wire -layer met1 -length 0 -kit sky130A } -length
} -result {107 -length}

test layers-width-negative {a negative width names the option} -body {
  layer_kit sky130A
  failure { rcwdrv::report_wire -layer met1 -length 10 -width -0.14 -kit sky130A } -width
} -result {107 -width}

test layers-wire-corner {a corner takes the resistance to its temperature} -body {
  layer_kit sky130A
  rcwdrv::define_corner case_wire_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
  set wire [rcwdrv::report_wire -kit sky130A -layer met1 -length 100 -corner case_wire_hot]
  list [near [dict get $wire resistance] \
          [expr {0.125 * 100 / 0.14 * (1 + 3.179e-3 * 95 + 3.094e-7 * 95 * 95)}] 1e-12] \
    [near [dict get $wire capacitance] [expr {(25.7784e-18 * 0.14 + 2 * 40.567e-18) * 100}] 1e-9]
} -result {ok ok}

# met1 at its own width by hand: R = rsheet * L / W, C = (area_cap * W + 2 * edge_cap) * L
test layers-report-wire-line {report_wire prints its line in ohm and fF at the layer's tref and returns SI} -setup {
  layer_kit sky130A
} -body {
  set wire [rcwdrv::report_wire -kit sky130A -layer met1 -length 100]
  list [near [dict get $wire resistance] [expr {0.125 * 100 / 0.14}] 1e-12] \
    [near [dict get $wire capacitance] [expr {(25.7784e-18 * 0.14 + 2 * 40.567e-18) * 100}] 1e-12]
} -output "wire sky130A met1 width 0.14 um length 100 um at 30 C: R 89.29 ohm, C 8.474 fF\n" -result {ok ok}

test layers-report-wire-corner-line {report_wire at a corner prints the corner's temperature and width given} -setup {
  layer_kit sky130A
  rcwdrv::define_corner case_wire_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
} -body {
  set wire [rcwdrv::report_wire -kit sky130A -layer met1 -length 100 -width 0.42 -corner case_wire_hot]
  near [dict get $wire resistance] [expr {0.125 * 100 / 0.42 * (1 + 3.179e-3 * 95 + 3.094e-7 * 95 * 95)}] 1e-12
} -output "wire sky130A met1 width 0.42 um length 100 um at 125 C: R 38.83 ohm, C 9.196 fF\n" -result ok

test layers-width-minimum {a width under the layer's minimum names it, and the minimum itself is taken} -setup {
  layer_kit sky130A
} -body {
  list [failure { rcwdrv::report_wire -kit sky130A -layer met1 -length 10 -width 0.1399 } 0.1399 0.14 met1] \
    [failure { rcwdrv::report_wire -kit sky130A -layer met1 -length 10 -width 0.01 } 0.01 0.14] \
    [near [dict get [rcwdrv::report_wire -kit sky130A -layer met1 -length 10 -width 0.14] resistance] \
       [expr {0.125 * 10 / 0.14}] 1e-12]
} -output "wire sky130A met1 width 0.14 um length 10 um at 30 C: R 8.929 ohm, C 0.8474 fF\n"\
  -result {{610 0.1399 0.14 met1} {610 0.01 0.14} ok}

test layers-length-infinite {a length of Inf, NaN or 1e999 names the option} -setup {
  layer_kit sky130A
} -body {
  lmap length {Inf NaN 1e999 -Inf} {
    failure { rcwdrv::report_wire -kit sky130A -layer met1 -length $length } -length '$length'
  }
} -result {{106 -length 'Inf'} {106 -length 'NaN'} {106 -length '1e999'} {106 -length '-Inf'}}

################################################################
# define_layer
################################################################

test layers-define {a layer typed by hand gives the wire of its numbers} -setup { layer_kit sky130A; set saved $rcwdrv::layers(sky130A) } -cleanup {
  set rcwdrv::layers(sky130A) $saved
} -body {
  need_kit sky130A
  rcwdrv::define_layer case_metal -kit sky130A -rsheet 0.1 -area_cap 20e-18 -edge_cap 40e-18 \
    -width 0.2 -tc1 3e-3 -tc2 1e-6 -tref 25
  set wire [rcwdrv::wire_values test sky130A case_metal 0.2 1000.0 125]
  list [near [dict get $wire resistance] [expr {500.0 * (1 + 0.3 + 0.01)}] 1e-12] \
    [near [dict get $wire capacitance] [expr {(20e-18 * 0.2 + 80e-18) * 1000}] 1e-12]
} -result {ok ok}

test layers-define-override {define_layer changes one value and keeps the others} -setup { layer_kit sky130A; set saved $rcwdrv::layers(sky130A) } -cleanup {
  set rcwdrv::layers(sky130A) $saved
} -body {
  need_kit sky130A
  rcwdrv::define_layer case_override -kit sky130A -rsheet 0.1 -area_cap 20e-18 -edge_cap 40e-18 -width 0.2 \
    -tc1 3e-3 -tc2 0 -tref 25
  rcwdrv::define_layer case_override -kit sky130A -rsheet 0.2
  list [layer_field sky130A case_override rsheet] [layer_field sky130A case_override width] \
    [dict get [rcwdrv::get_layer test sky130A case_override] sources rsheet]
} -result {0.2 0.2 define_layer}

test layers-define-zero {a zero sheet resistance names the option} -setup { layer_kit sky130A; set saved $rcwdrv::layers(sky130A) } -cleanup {
  set rcwdrv::layers(sky130A) $saved
} -body {
  need_kit sky130A
  failure { rcwdrv::define_layer case_zero -kit sky130A -rsheet 0 } -rsheet
} -result {107 -rsheet}

test layers-define-mixed {a cut resistance with a sheet resistance is refused} -setup { layer_kit sky130A; set saved $rcwdrv::layers(sky130A) } -cleanup {
  set rcwdrv::layers(sky130A) $saved
} -body {
  need_kit sky130A
  failure { rcwdrv::define_layer case_mixed -kit sky130A -rsheet 0.1 -cut_resistance 4 } rsheet
} -result {601 rsheet}

# Each routing value left out in turn; the failed define leaves the kit's
# layers as they were and write_layers still works.
test layers-define-incomplete {a new routing layer must give every value} -setup {
  layer_kit sky130A
  rcwdrv::define_corner case_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
  set before [layer_state sky130A]
} -cleanup {
  set rcwdrv::layers(sky130A) [lindex $before 0 1]
} -body {
  set full {-rsheet 0.1 -area_cap 20e-18 -edge_cap 40e-18 -width 0.2 -tc1 3e-3 -tc2 0 -tref 25}
  set results {}
  foreach {key value} $full {
    set given [dict remove $full $key]
    lappend results [failure { rcwdrv::define_layer case_part -kit sky130A {*}$given } case_part $key]
  }
  set path [rcwdrv::write_layers [file join $rcwtest::scratch after_define.json] -kit sky130A -corner case_hot]
  list $results [expr {[layer_state sky130A] eq $before}] [file exists $path]
} -result {{{618 case_part -rsheet} {618 case_part -area_cap} {618 case_part -edge_cap} {618 case_part -width}\
  {618 case_part -tc1} {618 case_part -tc2} {618 case_part -tref}} 1 1}

test layers-define-cut {a new cut layer needs only its resistance} -setup {
  layer_kit sky130A
  set saved $rcwdrv::layers(sky130A)
} -cleanup {
  set rcwdrv::layers(sky130A) $saved
} -body {
  rcwdrv::define_layer case_cut -kit sky130A -cut_resistance 3
  list [layer_field sky130A case_cut type] [layer_field sky130A case_cut cut_resistance]
} -result {cut 3.0}

test layers-define-existing {one value of a read layer can be overridden} -setup {
  layer_kit sky130A
  set saved $rcwdrv::layers(sky130A)
} -cleanup {
  set rcwdrv::layers(sky130A) $saved
} -body {
  rcwdrv::define_layer met2 -kit sky130A -tc1 4e-3
  list [layer_field sky130A met2 tc1] [layer_field sky130A met2 rsheet] \
    [dict get [rcwdrv::get_layer test sky130A met2] sources tc1]
} -result {0.004 0.125 define_layer}

test layers-define-infinite {Inf, NaN and an overflowing number are refused and change nothing} -setup {
  layer_kit sky130A
  set before [layer_state sky130A]
} -body {
  list [failure { rcwdrv::define_layer met1 -kit sky130A -tc1 Inf } -tc1 'Inf'] \
    [failure { rcwdrv::define_layer met1 -kit sky130A -tref NaN } -tref 'NaN'] \
    [failure { rcwdrv::define_layer met1 -kit sky130A -rsheet 1e999 } -rsheet '1e999'] \
    [expr {[layer_state sky130A] eq $before}]
} -result {{106 -tc1 'Inf'} {106 -tref 'NaN'} {106 -rsheet '1e999'} 1}

# A layer set by hand without its capacitance, as no command now makes it
test layers-wire-incomplete {a routing layer without capacitance cannot make a wire} -setup {
  layer_kit sky130A
  set saved $rcwdrv::layers(sky130A)
} -cleanup {
  set rcwdrv::layers(sky130A) $saved
} -body {
  dict set rcwdrv::layers(sky130A) case_part {type routing rsheet 0.1 width 0.2 tc1 0 tc2 0 tref 25}
  failure { rcwdrv::wire_values test sky130A case_part 0.2 10 } area_cap
} -result {606 area_cap}

test layers-wire-no-tref {report_wire without a corner needs the layer's reference temperature} -setup {
  layer_kit sky130A
  set saved $rcwdrv::layers(sky130A)
} -cleanup {
  set rcwdrv::layers(sky130A) $saved
} -body {
  dict unset rcwdrv::layers(sky130A) met1 tref
  failure { rcwdrv::report_wire -kit sky130A -layer met1 -length 10 } met1 tref
} -result {609 met1 tref}

################################################################
# Temperature
################################################################

# sky130 met1 at 125 C against its model's tref of 30 C
test layers-temperature-factor {R(T) by hand at 125 C and 25 C} -body {
  layer_kit sky130A
  set layer [rcwdrv::get_layer test sky130A met1]
  list [near [rcwdrv::temperature_factor $layer 125] [expr {1 + 3.179e-3 * 95 + 3.094e-7 * 95 * 95}] 1e-12] \
    [near [rcwdrv::temperature_factor $layer 25] [expr {1 - 3.179e-3 * 5 + 3.094e-7 * 25}] 1e-12]
} -result {ok ok}

test layers-temperature-sg13g2 {Rparasitic scales from 27 C} -body {
  layer_kit ihp-sg13g2
  set wire [rcwdrv::wire_values test ihp-sg13g2 Metal1 0.16 1000.0 125]
  near [dict get $wire resistance] [expr {0.11 * 1000 / 0.16 * (1 + 0.00353 * 98)}] 1e-12
} -result ok

################################################################
# layers.json
################################################################

test layers-json {every routing layer with its per-micron values at the corner} -body {
  package require json
  layer_kit sky130A
  rcwdrv::define_corner case_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
  set path [rcwdrv::write_layers [file join $rcwtest::scratch layers.json] -kit sky130A -corner case_hot]
  set data [json::json2dict [file_text $path]]
  set met1 [dict get $data layers met1]
  list [dict get $data temperature_c] [near [dict get $met1 resistance_ohm_per_um] \
      [expr {0.125 / 0.14 * (1 + 3.179e-3 * 95 + 3.094e-7 * 95 * 95)}] 1e-5] \
    [near [dict get $met1 capacitance_ff_per_um] [expr {(25.7784e-3 * 0.14 + 2 * 40.567e-3)}] 1e-5] \
    [dict get $data layers via cut_resistance_ohm]
} -result {125 ok ok 4.5}

test layers-json-fields {sheet values at the corner, aF units and the reference temperature} -body {
  package require json
  layer_kit sky130A
  rcwdrv::define_corner case_json_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
  set path [rcwdrv::write_layers [file join $rcwtest::scratch fields.json] -kit sky130A -corner case_json_hot]
  set met1 [dict get [json::json2dict [file_text $path]] layers met1]
  set factor [expr {1 + 3.179e-3 * 95 + 3.094e-7 * 95 * 95}]
  list [near [dict get $met1 rsheet_at_corner_ohm] [expr {0.125 * $factor}] 1e-5] \
    [near [dict get $met1 temperature_factor] $factor 1e-5] \
    [dict get $met1 area_cap_af_per_um2] [dict get $met1 edge_cap_af_per_um] \
    [dict get $met1 tc1] [dict get $met1 tc2] [dict get $met1 tref_c] [dict get $met1 thickness_um]
} -result {ok ok 25.7784 40.567 0.003179 3.094e-07 30 0.35}

test layers-json-reference {values reported beside the model keep their sources and units} -body {
  package require json
  layer_kit ihp-sg13g2
  rcwdrv::define_corner case_json_hot -kit ihp-sg13g2 -process tt -voltage 1.2 -temperature 125
  set path [rcwdrv::write_layers [file join $rcwtest::scratch reference.json] -kit ihp-sg13g2 \
              -corner case_json_hot]
  set layers [dict get [json::json2dict [file_text $path]] layers]
  list [dict get $layers Metal1 reported_beside magic] \
    [dict get $layers Metal1 reported_beside lef area_cap_af] \
    [dict get $layers Metal1 reported_beside lef edge_cap_af] \
    [dict get $layers Via1 reported_beside]
} -result {{rsheet 0.11} 34.9 31.6 {magic {cut_resistance 9} lef {type cut cut_resistance 20}}}

test layers-json-no-layers {a kit whose layers were not read writes nothing} -body {
  need_kit sky130A
  set saved $rcwdrv::layers(sky130A)
  set rcwdrv::layers(sky130A) {}
  set path [file join $rcwtest::scratch none.json]
  set result [failure { rcwdrv::write_layers $path -kit sky130A -corner case_hot } read_layers]
  set rcwdrv::layers(sky130A) $saved
  list $result [file exists $path]
} -result {{608 read_layers} 0}

test layers-json-folder {write_layers to an existing folder fails and leaves it as it was} -setup {
  layer_kit sky130A
  rcwdrv::define_corner case_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
  set folder [file join $rcwtest::scratch json_folder]
  file mkdir $folder
} -body {
  list [failure { rcwdrv::write_layers $folder -kit sky130A -corner case_hot } json_folder folder] \
    [file isdirectory $folder] [folder_entries $folder] \
    [glob -nocomplain -directory $rcwtest::scratch json_folder.tmp*]
} -result {{114 json_folder folder} 1 {} {}}

test layers-json-empty-name {write_layers to an empty name fails and leaves no temporary file} -setup {
  layer_kit sky130A
  rcwdrv::define_corner case_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
  set folder [file join $rcwtest::scratch json_empty]
  file mkdir $folder
  set here [pwd]
  cd $folder
} -cleanup {
  cd $here
} -body {
  list [failure { rcwdrv::write_layers "" -kit sky130A -corner case_hot } name] \
    [folder_entries $folder]
} -result {{113 name} {}}

# A regular file cannot hold a folder, which holds even for root.
test layers-json-unwritable {write_layers under a regular file fails numbered and leaves nothing} -setup {
  layer_kit sky130A
  rcwdrv::define_corner case_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
  set folder [file join $rcwtest::scratch json_unwritable]
  set blocker [put_text [file join $folder plain.txt] "text\n"]
} -body {
  list [failure { rcwdrv::write_layers [file join $blocker sub layers.json] -kit sky130A -corner case_hot } \
          "cannot write" plain.txt] \
    [folder_entries $folder] [file_text $blocker]
} -result [list {111 {cannot write} plain.txt} plain.txt "text\n"]

################################################################
# Failed reads
################################################################

# met1 overridden first, so a read that installed anything would show.
test layers-read-garbled-lef {a read_layers that fails leaves the layers before it and write_layers working} -setup {
  layer_kit sky130A
  rcwdrv::define_corner case_hot -kit sky130A -process tt -voltage 1.8 -temperature 125
  set saved_kit $rcwdrv::kits(sky130A)
  set saved [layer_state sky130A]
  rcwdrv::define_layer met1 -kit sky130A -rsheet 0.2
  set before [layer_state sky130A]
} -cleanup {
  set rcwdrv::kits(sky130A) $saved_kit
  set rcwdrv::layers(sky130A) [lindex $saved 0 1]
  set rcwdrv::layer_reference(sky130A) [lindex $saved 1 1]
} -body {
  dict set rcwdrv::kits(sky130A) tech_lef [case garbled.lef]
  set result [failure { rcwdrv::read_layers -kit sky130A } sky130A]
  set wire [rcwdrv::report_wire -kit sky130A -layer met1 -length 100]
  set path [rcwdrv::write_layers [file join $rcwtest::scratch after_garbled.json] -kit sky130A -corner case_hot]
  list $result [expr {[layer_state sky130A] eq $before}] \
    [near [dict get $wire resistance] [expr {0.2 * 100 / 0.14}] 1e-12] [file exists $path]
} -output "wire sky130A met1 width 0.14 um length 100 um at 30 C: R 142.9 ohm, C 8.474 fF\n" \
  -result {{604 sky130A} 1 ok 1}

# The ITF is read before Magic's rules, so its Metal2 would be live had
# the read installed as it went.
test layers-read-garbled-rules {a read_layers failing after the ITF keeps the earlier Metal2} -setup {
  layer_kit ihp-sg13g2
  rcwdrv::define_corner case_hot -kit ihp-sg13g2 -process tt -voltage 1.2 -temperature 125
  set saved_kit $rcwdrv::kits(ihp-sg13g2)
  set saved [layer_state ihp-sg13g2]
  rcwdrv::define_layer Metal2 -kit ihp-sg13g2 -rsheet 0.5
  set before [layer_state ihp-sg13g2]
} -cleanup {
  set rcwdrv::kits(ihp-sg13g2) $saved_kit
  set rcwdrv::layers(ihp-sg13g2) [lindex $saved 0 1]
  set rcwdrv::layer_reference(ihp-sg13g2) [lindex $saved 1 1]
} -body {
  dict set rcwdrv::kits(ihp-sg13g2) magic_rules [case rules_number.tech]
  set result [failure { rcwdrv::read_layers -kit ihp-sg13g2 } rules_number.tech]
  set wire [rcwdrv::wire_values test ihp-sg13g2 Metal2 0.2 100]
  set path [rcwdrv::write_layers [file join $rcwtest::scratch after_rules.json] -kit ihp-sg13g2 \
              -corner case_hot]
  list $result [expr {[layer_state ihp-sg13g2] eq $before}] \
    [near [dict get $wire resistance] [expr {0.5 * 100 / 0.2}] 1e-12] [file exists $path]
} -result {{633 rules_number.tech} 1 ok 1}

test layers-read-first-failed {a first read_layers that fails leaves the kit without layers} -setup {
  layer_kit sky130A
  set saved_kit $rcwdrv::kits(sky130A)
  set saved [layer_state sky130A]
  unset rcwdrv::layers(sky130A) rcwdrv::layer_reference(sky130A)
} -cleanup {
  set rcwdrv::kits(sky130A) $saved_kit
  set rcwdrv::layers(sky130A) [lindex $saved 0 1]
  set rcwdrv::layer_reference(sky130A) [lindex $saved 1 1]
} -body {
  dict set rcwdrv::kits(sky130A) tech_lef [case garbled.lef]
  list [failure { rcwdrv::read_layers -kit sky130A }] [layer_state sky130A] \
    [failure { rcwdrv::report_wire -kit sky130A -layer met1 -length 10 } read_layers]
} -result {604 {{} {}} {604 read_layers}}

test layers-reader-failed {a single reader that fails installs nothing} -setup {
  layer_kit ihp-sg13g2
  set before [layer_state ihp-sg13g2]
} -body {
  list [failure { rcwdrv::read_itf [case stack_wmin_zero.itf] -kit ihp-sg13g2 } WMIN] \
    [failure { rcwdrv::read_tech_lef [case tech_number.lef] -kit ihp-sg13g2 } tech_number.lef] \
    [expr {[layer_state ihp-sg13g2] eq $before}]
} -result {{627 WMIN} {616 tech_number.lef} 1}

# The kit's layers are read again afterwards, because the case layers
# join them.
test layers-reader-installs {a single reader that succeeds installs what it read} -setup {
  layer_kit ihp-sg13g2
} -body {
  rcwdrv::read_itf [case stack.itf] -kit ihp-sg13g2
  list [layer_field ihp-sg13g2 M1 rsheet] [layer_field ihp-sg13g2 V1 cut_resistance] \
    [lindex [dict get $rcwdrv::layer_reference(ihp-sg13g2) stack] 0]
} -cleanup {
  rcwdrv::read_layers -kit ihp-sg13g2
} -result {0.11 9.0 {dielectric ox2 1.0 4.0}}

################################################################
# Layer model against typed numbers
################################################################

# 1000 um at minimum width behind 1 kohm into 10 fF, by the closed form
proc typed_delay { rsheet area_cap edge_cap width } {
  set resistance [expr {$rsheet * 1000.0 / $width}]
  set capacitance [expr {($area_cap * $width + 2.0 * $edge_cap) * 1000.0}]
  return [rcwdrv::stage_delay 1000.0 0.0 $resistance $capacitance 10e-15]
}

proc model_delay { kit_name layer } {
  set wire [rcwdrv::report_wire -kit $kit_name -layer $layer -length 1000]
  return [rcwdrv::stage_delay 1000.0 0.0 [dict get $wire resistance] [dict get $wire capacitance] 10e-15]
}

test layers-typed-sky130 {sky130A met1 from the tech LEF as typed} -body {
  layer_kit sky130A
  near [model_delay sky130A met1] [typed_delay 0.125 25.7784e-18 40.567e-18 0.14] 0.001
} -result ok

test layers-typed-sg13g2 {ihp-sg13g2 Metal2 from the ITF and Magic's rules as typed} -body {
  layer_kit ihp-sg13g2
  near [model_delay ihp-sg13g2 Metal2] [typed_delay 0.088 18.180e-18 34.798e-18 0.2] 0.001
} -result ok

cleanupTests
