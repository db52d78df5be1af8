################################################################
# wires.tcl  wire model gates against Magic and ngspice
################################################################

lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
package require rcwdrv

source [file join [file dirname [info script]] commit.tcl]
set commit [source_commit [file dirname [file dirname [file normalize [info script]]]]]
set groups {magic temperature hand ladder lumped}

# tclsh flows/wires.tcl [-check group ...]
set wanted $groups
if { [lindex $argv 0] eq "-check" } {
  set wanted [lrange $argv 1 end]
  foreach group $wanted {
    if { $group ni $groups } {
      puts "wires: unknown check '$group'; checks: [join $groups {, }]"
      exit 2
    }
  }
} elseif { $argv ne {} } {
  puts "wires: usage: tclsh flows/wires.tcl \[-check [join $groups |] ...\]"
  exit 2
}

source [file join [file dirname [info script]] corners.tcl]
rcwdrv::spice::set_job_limit [rcwdrv::spice::environment_jobs]

################################################################
# Cases
################################################################

# Every routing layer at minimum and three times minimum width. Only the
# sky130A rows are gated; the ihp-sg13g2 rows are reported, and its
# capacitance is checked by hand at one point.
set magic_length 1000.0
set magic_gated {sky130A 1 ihp-sg13g2 0}
set hand_point {ihp-sg13g2 Metal1 3}
set temperature_points {sky130A met1 125 ihp-sg13g2 Metal1 125}

# A step into the bare line, where the far-end lumped fault shows most.
set ladder_case {sky130A met1 1000.0}

# a step into 1 kohm and 100 fF
set lumped_case {1000.0 100e-15}

set result [dict create commit $commit]
set failures {}

proc gate { name pass detail } {
  global failures
  if { $pass } {
    puts "PASS $name: $detail"
  } else {
    puts "FAIL $name: $detail"
    lappend failures $name
  }
}

proc magic_cases { kit } {
  global magic_length
  set cases {}
  foreach layer [rcwdrv::layer_names $kit routing] {
    set width [dict get [rcwdrv::get_layer wires $kit $layer] width]
    foreach factor {1 3} {
      lappend cases [list $layer [expr {$factor * $width}] $magic_length]
    }
  }
  return $cases
}

################################################################
# Magic
################################################################

if { "magic" in $wanted } {
  set rows {}
  foreach {kit gated} $magic_gated {
    set cases [magic_cases $kit]
    set extractions [rcwdrv::magic_wires $kit $cases [file join build magic $kit]]
    foreach row [rcwdrv::magic_comparison $kit $cases $extractions] extracted $extractions {
      dict set row gated $gated
      dict set row magic_cpu_seconds [dict get $extracted cpu_seconds]
      lappend rows $row
    }
  }
  dict set result magic $rows

  puts [format "%-10s %-9s %6s  %9s %9s %7s  %8s %8s %7s  %8s %8s %7s" kit layer W_um \
          R_model R_magic err% C_model_fF C_magic err% T50_model T50_magic err%]
  foreach row $rows {
    puts [format "%-10s %-9s %6.3f  %9.2f %9.2f %7.3f  %8.3f %8.3f %7.3f  %8.3f %8.3f %7.3f" \
            [dict get $row kit] [dict get $row layer] [dict get $row width] \
            [dict get $row resistance_model] [dict get $row resistance_magic] [dict get $row resistance_error_pct] \
            [expr {[dict get $row capacitance_model] * 1e15}] [expr {[dict get $row capacitance_magic] * 1e15}] \
            [dict get $row capacitance_error_pct] \
            [expr {[dict get $row delay_model] * 1e12}] [expr {[dict get $row delay_magic] * 1e12}] \
            [dict get $row delay_error_pct]]
  }
  set gated [lmap row $rows {expr {[dict get $row gated] ? $row : [continue]}}]
  foreach figure {resistance capacitance delay} {
    set worst [rcwdrv::worst_row $gated ${figure}_error_pct]
    set passed [expr {[lsearch -exact [lmap row $gated {dict get $row ${figure}_pass}] 0] < 0}]
    gate magic_$figure $passed [format "worst %s %s at %.3f um, %+.3f%% (limit %.1f%%)" \
        [dict get $worst kit] [dict get $worst layer] [dict get $worst width] \
        [dict get $worst ${figure}_error_pct] [dict get $worst limit_pct]]
  }
}

################################################################
# Isolated line by hand
################################################################

if { "hand" in $wanted } {
  lassign $hand_point kit layer factor
  set width [expr {$factor * [dict get [rcwdrv::get_layer wires $kit $layer] width]}]
  set row [rcwdrv::isolated_line_check $kit $layer $width]
  dict set result hand $row
  gate isolated_line [dict get $row pass] [format "%s %s at %.3f um: Magic rules %.2f aF/um, hand %.2f aF/um,\
      %+.2f%% (limit %.0f%%)" $kit $layer $width [expr {[dict get $row model_per_um] * 1e18}] \
      [expr {[dict get $row capacitance_per_um] * 1e18}] [dict get $row error_pct] [dict get $row limit_pct]]
}

################################################################
# Resistance at 125 C
################################################################

if { "temperature" in $wanted } {
  set rows {}
  foreach {kit layer temperature} $temperature_points {
    set row [rcwdrv::resistor_temperature_check $kit $layer $temperature]
    lappend rows $row
    gate resistor_temperature [dict get $row pass] [format "%s %s (%s) R(%g C)/R(%g C): ngspice %.5f,\
        layer %.5f, %+.3f%% (limit %.0f%%)" $kit $layer [dict get $row model] $temperature \
        [dict get $row reference] [dict get $row simulated_ratio] [dict get $row predicted_ratio] \
        [dict get $row error_pct] [dict get $row limit_pct]]
  }
  dict set result temperature $rows
}

################################################################
# Ladder convergence
################################################################

if { "ladder" in $wanted } {
  lassign $ladder_case kit layer length
  set wire [rcwdrv::report_wire -kit $kit -layer $layer -length $length]
  set ladder [ladder_convergence -kit $kit -resistance [dict get $wire resistance] \
                -capacitance [dict get $wire capacitance] -sections {1 2 5 10} -reference 200]
  dict set ladder case [dict create kit $kit layer $layer length $length]
  dict set result ladder $ladder
  foreach row [dict get $ladder rows] {
    puts [format "ladder %s %s %g um: N = %3d  %9.4f ps  %+7.3f%%" $kit $layer $length \
            [dict get $row sections] [expr {[dict get $row delay_s] * 1e12}] [dict get $row error_pct]]
  }
  gate ladder_convergence [dict get $ladder pass] [format "%d sections against %d: %+.3f%% (limit %.0f%%)" \
      [dict get $ladder gate_sections] [dict get $ladder reference_sections] \
      [dict get $ladder gate_error_pct] $rcwdrv::ladder_limit_pct]
}

################################################################
# 0.69 scaling
################################################################

if { "lumped" in $wanted } {
  lassign $lumped_case resistance capacitance
  set lumped [lumped_step_check -kit sky130A -resistance $resistance -capacitance $capacitance]
  dict set lumped case [dict create resistance $resistance capacitance $capacitance]
  dict set result lumped $lumped
  gate lumped_069 [dict get $lumped pass] [format "R %g ohm, C %g fF: 0.69 R C %.4f ps, ngspice %.4f ps,\
      %+.3f%% (limit %.0f%%)" $resistance [expr {$capacitance * 1e15}] \
      [expr {[dict get $lumped predicted] * 1e12}] [expr {[dict get $lumped simulated] * 1e12}] \
      [dict get $lumped error_pct] $rcwdrv::lumped_limit_pct]
}

################################################################
# Results
################################################################

# Only a full run writes the results, as a Tcl dict for the run report,
# so a single check leaves the report's figures alone.
if { $wanted eq $groups } {
  rcwdrv::write_file_atomic [file join build wires results.dict] "$result\n"
}
if { $failures ne {} } {
  puts "wires: FAIL ([join $failures {, }])"
  exit 1
}
puts "wires: PASS ([join $wanted {, }])"
