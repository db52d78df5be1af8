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

test wires-worst-empty {no rows fails} -body {
  failure { rcwdrv::worst_row {} error } error
} -result {655 error}

cleanupTests
