################################################################
# power.test  leakage and internal energy
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Energy arithmetic
################################################################

# Windows of 4 ns and 6 ns, 1 uW of leakage low and 2 uW high, 10 fF
# of load at 1.8 V, so C*V^2 is 32.4 fJ.
set times {t_rise 0.0 t_fall 4e-9 stop 1e-8}
proc energies { function w1 w2 } {
  set bench [dict create vdd 1.8 function $function input A supply_leakage_low 1e-6 supply_leakage_high 2e-6 \
                 leakage_low 5e-6 leakage_high 7e-6]
  return [rcwdrv::internal_energies $bench [dict create w1_p0 $w1 w2_p0 $w2] p0 1e-14 $::times]
}

proc energy_list { values } {
  return [list [format %.4g [dict get $values rise_power]] [format %.4g [dict get $values fall_power]]]
}

# inverter: edge 1 leaves the input high and the output falling
test power-energy-inverter {the rising output loses C*V^2 and each edge its own leakage} -body {
  energy_list [energies "(!A)" -10e-15 -30e-15]
} -result {1.56e-14 1e-14}

# buffer: edge 1 leaves the input high and the output rising
test power-energy-buffer {a buffer's first edge is the rising output} -body {
  energy_list [energies "(A)" -30e-15 -10e-15]
} -result {1.36e-14 1.2e-14}

################################################################
# Leakage arithmetic
################################################################

proc leakage { low high {gate 0.0} } {
  set bench [dict create cell case vdd 1.2]
  return [rcwdrv::leakage_powers $bench [dict create leak_low $low leak_high $high gate_high $gate] deck]
}

test power-leakage-states {each state keeps its own current, and the high input adds its gate power} -body {
  set powers [leakage 1e-9 3e-9 0.5e-9]
  lmap key {supply_leakage_low supply_leakage_high leakage_low leakage_high} {
    format %.3g [dict get $powers $key]
  }
} -result {1.2e-09 3.6e-09 1.2e-09 4.2e-09}

test power-leakage-zero-low {no current with the input low fails} -body {
  failure { leakage 0.0 3e-9 } "input low" deck
} -result {417 {input low} deck}

test power-leakage-negative-high {a supply taking current in with the input high fails} -body {
  failure { leakage 1e-9 -1e-12 } "input high"
} -result {417 {input high}}

################################################################
# Against the switched inverter
################################################################

proc switch_bench { {cell switch_inverter} } {
  need_kit sky130A
  return [dict create kit sky130A cell $cell ports {A Y VDD VSS} input A output Y \
      function "(!A)" sense negative_unate nodes {VDD vdd VSS 0} \
      roles {VDD primary_power VSS primary_ground} vdd 1.8 \
      header [rcwdrv::read_liberty_header $rcwtest::sky130_liberty] model_header "" \
      netlist [string trim [file_text [case $cell.sp]]]]
}

proc switch_probe { {cell switch_inverter} } {
  if { ![info exists ::switch_probed($cell)] } {
    set ::switch_probed($cell) [session_measure [switch_bench $cell] ${cell}_probe {
      rcwdrv::probe_cell [switch_bench $cell] $session {1e-11 1e-10} {1e-14 5e-14}
    }]
  }
  return $::switch_probed($cell)
}

# 1.8 V over 1 Mohm, and with the input high 1 uA more from the supply
# and 1 uA from the input source, so 3.24 uW and 6.84 uW.
test power-leakage-resistor {leakage is V^2/R low, and with the input high adds V*1 uA twice} -body {
  set bench [switch_probe]
  list [near [dict get $bench leakage_low] 3.24e-6 0.001] [near [dict get $bench leakage_high] 6.84e-6 0.001]
} -result {ok ok}

# The supply delivers C*V^2 = 162 fJ into 50 fF as the output rises,
# and next to nothing as it falls, so both internal energies are near
# zero once leakage and C*V^2 are taken off.
test power-energy-capacitor {the supply's C*V^2 into a pure capacitor leaves no internal energy} -body {
  set wanted [list [list 1e-11 5e-14 0]]
  set bench [switch_probe]
  set values [dict get [session_measure $bench switch_energy {
    rcwdrv::measure_points $bench $session $wanted t
  }] [rcwdrv::point_key 1e-11 5e-14]]
  list [within [dict get $values rise_power] 0.0 1.62e-15] [within [dict get $values fall_power] 0.0 1.62e-15]
} -result {ok ok}

# Node N of the internal inverter takes C1*V^2 = 20 fF * 1.8 V^2 = 64.8 fJ
# from the supply as the input rises and the output falls. The output
# rise takes the load's 162 fJ, which is taken off, and 1 % of that is
# the margin of the near-zero edge.
test power-energy-internal-node {the falling output's internal energy is C1*V^2 of the charged node} -body {
  set wanted [list [list 1e-11 5e-14 0]]
  set bench [switch_probe internal_inverter]
  set values [dict get [session_measure $bench internal_energy {
    rcwdrv::measure_points $bench $session $wanted t
  }] [rcwdrv::point_key 1e-11 5e-14]]
  list [near [dict get $values fall_power] 64.8e-15 0.01] [within [dict get $values rise_power] 0.0 1.62e-15]
} -result {ok ok}

cleanupTests
