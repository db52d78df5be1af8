################################################################
# wires.test  isolated line, R(T) run and worst-row pick
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Isolated line
################################################################

# M1 of the case stack lies on 0.6 um of field oxide (er 3.9), 0.4 um thick
test wires-line-over-plane {Sakurai and Tamaru by hand on the case stack} -body {
  lassign [rcwdrv::parse_itf [case stack.itf]] conductors vias stack
  set line [rcwdrv::line_over_plane test $stack M1 0.5]
  set hand [expr {3.9 * 8.8541878128e-18 * (1.15 * 0.5 / 0.6 + 2.80 * pow(0.4 / 0.6, 0.222))}]
  list [near [dict get $line capacitance_per_um] $hand 1e-9] [dict get $line height]
} -result {ok 0.6}

# M2 lies on ox1 (0.9 um, er 4.1) over the field oxide (0.6 um, er 3.9)
test wires-line-series-permittivity {dielectrics below the line in series} -body {
  lassign [rcwdrv::parse_itf [case stack.itf]] conductors vias stack
  set line [rcwdrv::line_over_plane test $stack M2 0.6]
  near [dict get $line relative_permittivity] [expr {1.5 / (0.9 / 4.1 + 0.6 / 3.9)}] 1e-12
} -result ok

test wires-line-series-capacitance {the series permittivity sets the capacitance of M2} -body {
  lassign [rcwdrv::parse_itf [case stack.itf]] conductors vias stack
  set line [rcwdrv::line_over_plane test $stack M2 0.6]
  set permittivity [expr {1.5 / (0.9 / 4.1 + 0.6 / 3.9) * 8.8541878128e-18}]
  near [dict get $line capacitance_per_um] \
    [expr {$permittivity * (1.15 * 0.6 / 1.5 + 2.80 * pow(0.5 / 1.5, 0.222))}] 1e-9
} -result ok

# The case stack ends in a conductor, so this one ends in its dielectric.
test wires-line-last-dielectric {the lowest dielectric of the stack counts} -body {
  set stack {{dielectric ox1 0.9 4.1} {conductor M1 0.4} {dielectric field 0.6 3.9}}
  dict get [rcwdrv::line_over_plane test $stack M1 0.5] height
} -result 0.6

test wires-line-no-dielectric {a conductor at the bottom of the stack fails} -body {
  lassign [rcwdrv::parse_itf [case stack.itf]] conductors vias stack
  failure { rcwdrv::line_over_plane test $stack Poly 0.5 } Poly
} -result {653 Poly}

test wires-line-unknown {a layer that is no conductor of the stack fails} -body {
  lassign [rcwdrv::parse_itf [case stack.itf]] conductors vias stack
  failure { rcwdrv::line_over_plane test $stack ox1 0.5 } ox1
} -result {652 ox1}

test wires-line-no-stack {a kit without an ITF has no hand calculation} -body {
  need_kit sky130A
  rcwdrv::read_layers -kit sky130A
  failure { rcwdrv::isolated_line_capacitance sky130A met1 0.14 } sky130A
} -result {651 sky130A}

test wires-line-check-limit {the hand check passes inside its bound} -body {
  need_kit ihp-sg13g2
  rcwdrv::read_layers -kit ihp-sg13g2
  set row [rcwdrv::isolated_line_check ihp-sg13g2 Metal1 0.48]
  list [dict get $row pass] [expr {abs([dict get $row error_pct]) < $rcwdrv::hand_limit_pct}]
} -result {1 1}

# The layer capacitance is set to put the model just outside and just
# inside the bound on either side of the hand value.
test wires-line-check-bound {15.01 % from the hand value fails and 14.99 % passes} -setup {
  need_kit ihp-sg13g2
  rcwdrv::read_layers -kit ihp-sg13g2
  set saved $rcwdrv::layers(ihp-sg13g2)
} -cleanup {
  set rcwdrv::layers(ihp-sg13g2) $saved
} -body {
  set hand [dict get [rcwdrv::isolated_line_capacitance ihp-sg13g2 Metal1 0.48] capacitance_per_um]
  set verdicts {}
  foreach pct {15.01 14.99 -14.99 -15.01} {
    set target [expr {$hand * (1.0 + $pct / 100.0)}]
    rcwdrv::define_layer Metal1 -kit ihp-sg13g2 -area_cap [expr {$target / (2.0 * 0.48)}] \
      -edge_cap [expr {$target / 4.0}]
    set row [rcwdrv::isolated_line_check ihp-sg13g2 Metal1 0.48]
    lappend verdicts [format %.2f [dict get $row error_pct]] [dict get $row pass]
  }
  set verdicts
} -result {15.01 0 14.99 1 -14.99 1 -15.01 0}

################################################################
# Resistance at temperature
################################################################

test wires-temperature-sg13g2 {Rparasitic at 125 C against its own TC1 by hand} -body {
  need_kit ihp-sg13g2
  rcwdrv::read_layers -kit ihp-sg13g2
  set row [rcwdrv::resistor_temperature_check ihp-sg13g2 Metal1 125]
  list [near [dict get $row simulated_ratio] [expr {1 + 0.00353 * 98}] 1e-5] \
    [near [dict get $row predicted_ratio] [expr {1 + 0.00353 * 98}] 1e-12] [dict get $row pass]
} -result {ok ok 1}

# tc1 is set to put the prediction just outside and just inside the limit
# on either side of the simulated ratio, which does not depend on tc1.
test wires-temperature-limit {a ratio 1.01 % off fails and 0.99 % off passes} -setup {
  need_kit ihp-sg13g2
  rcwdrv::read_layers -kit ihp-sg13g2
  set saved $rcwdrv::layers(ihp-sg13g2)
} -cleanup {
  set rcwdrv::layers(ihp-sg13g2) $saved
} -body {
  set simulated [dict get [rcwdrv::resistor_temperature_check ihp-sg13g2 Metal1 125] simulated_ratio]
  set verdicts {}
  foreach pct {1.01 0.99 -0.99 -1.01} {
    rcwdrv::define_layer Metal1 -kit ihp-sg13g2 -tc2 0 \
      -tc1 [expr {($simulated * (1.0 + $pct / 100.0) - 1.0) / 98.0}]
    set row [rcwdrv::resistor_temperature_check ihp-sg13g2 Metal1 125]
    lappend verdicts [format %.2f [dict get $row error_pct]] [dict get $row pass]
  }
  set verdicts
} -result {1.01 0 0.99 1 -0.99 1 -1.01 0}

# Rparasitic keeps its own TNOM of 27 C, so the run at the layer's 30 C
# reference already carries three kelvin of TC1.
test wires-temperature-reference {the reference run is at the layer's tref} -setup {
  need_kit ihp-sg13g2
  rcwdrv::read_layers -kit ihp-sg13g2
  set saved $rcwdrv::layers(ihp-sg13g2)
} -cleanup {
  set rcwdrv::layers(ihp-sg13g2) $saved
} -body {
  rcwdrv::define_layer Metal1 -kit ihp-sg13g2 -tref 30
  set row [rcwdrv::resistor_temperature_check ihp-sg13g2 Metal1 125]
  list [dict get $row reference] \
    [near [dict get $row simulated_ratio] [expr {(1 + 0.00353 * 98) / (1 + 0.00353 * 3)}] 1e-5]
} -result {30.0 ok}

test wires-temperature-unknown {an unknown layer names the layers} -body {
  need_kit ihp-sg13g2
  rcwdrv::read_layers -kit ihp-sg13g2
  failure { rcwdrv::resistor_temperature_check ihp-sg13g2 Metal9 125 } Metal9 TopMetal2
} -result {604 Metal9 TopMetal2}

################################################################
# Worst row
################################################################

test wires-worst-first {the larger error first} -body {
  dict get [rcwdrv::worst_row {{name a error -3.0} {name b error 2.0}} error] name
} -result a

test wires-worst-second {the larger error second} -body {
  dict get [rcwdrv::worst_row {{name a error 2.0} {name b error -3.0}} error] name
} -result b

test wires-worst-equal {of equal sizes the first is kept, in either order of sign} -body {
  list [dict get [rcwdrv::worst_row {{name a error -3.0} {name b error 3.0}} error] name] \
    [dict get [rcwdrv::worst_row {{name a error 3.0} {name b error -3.0}} error] name]
} -result {a a}

test wires-worst-empty {no rows fails} -body {
  failure { rcwdrv::worst_row {} error } error
} -result {655 error}

################################################################
# Magic comparison
################################################################

# An extraction as magic_wires gives it, split into two resistors
proc made_extraction { resistance capacitance } {
  return [dict create netlist case_wire.spice resistance $resistance capacitance $capacitance \
            resistors [list [list A n1 [expr {$resistance / 2.0}]] [list n1 B [expr {$resistance / 2.0}]]]]
}

# Each extraction is set from the model so that one figure sits just
# outside the 2 % limit and the other just inside it.
test wires-magic-limit {a 2.01 % error fails and 1.99 % passes} -body {
  need_kit sky130A
  rcwdrv::read_layers -kit sky130A
  set cases {{met1 0.14 20} {met1 0.14 30}}
  set extractions {}
  foreach case $cases {resistance_pct capacitance_pct} {2.01 -1.99 1.99 -2.01} {
    lassign $case layer width length
    set model [rcwdrv::wire_values test sky130A $layer $width $length]
    lappend extractions [made_extraction \
        [expr {[dict get $model resistance] / (1.0 + $resistance_pct / 100.0)}] \
        [expr {[dict get $model capacitance] / (1.0 + $capacitance_pct / 100.0)}]]
  }
  set verdicts {}
  foreach row [rcwdrv::magic_comparison sky130A $cases $extractions] {
    foreach figure {resistance capacitance} {
      lappend verdicts [format %.2f [dict get $row ${figure}_error_pct]] [dict get $row ${figure}_pass]
    }
  }
  set verdicts
} -result {2.01 0 -1.99 1 1.99 1 -2.01 0}

# 0.14 * 3 is 0.42000000000000004 in Tcl
test wires-magic-run-names {run folders carry the width and length as %g prints them} -body {
  need_kit sky130A
  rcwdrv::read_layers -kit sky130A
  set width [expr {0.14 * 3}]
  set model [rcwdrv::wire_values test sky130A met1 $width 1000.0]
  set extraction [made_extraction [dict get $model resistance] [dict get $model capacitance]]
  set runs [file join $rcwdrv::spice::build_dir runs]
  foreach folder [glob -nocomplain -directory $runs magic_sky130A_met1_w0p42*] {
    file delete -force $folder
  }
  rcwdrv::magic_comparison sky130A [list [list met1 $width 1000.0]] [list $extraction]
  lsort [lmap folder [glob -nocomplain -directory $runs magic_sky130A_met1_w0p42*] {file tail $folder}]
} -result {magic_sky130A_met1_w0p42_l1000_magic magic_sky130A_met1_w0p42_l1000_model}

test wires-magic-count {cases and extractions of different counts fail} -body {
  need_kit sky130A
  rcwdrv::read_layers -kit sky130A
  failure { rcwdrv::magic_comparison sky130A {{met1 0.14 20} {met1 0.14 30}} \
              [list [made_extraction 17.0 1.7e-15]] } "2 cases" "1 extractions"
} -result {654 {2 cases} {1 extractions}}

cleanupTests
