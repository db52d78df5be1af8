################################################################
# repeaters.tcl  repeater expression against simulated chains
################################################################

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set bench_name repeaters.tcl
source [file join $root flows bench_common.tcl]

################################################################
# Cases of each kit
################################################################

set kit_cells {
  sky130A    {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__clkinv_4
              sky130_fd_sc_hd__buf_16}
  ihp-sg13g2 {sg13g2_inv_1 sg13g2_buf_8}
}

# The unit inverter is sized on both lines, and every cell runs as its
# own repeater on the long one.
set sized_lengths {3000.0 10000.0}
set own_length    10000.0

################################################################
# Inputs
################################################################

proc arguments { argv } {
  rcwdrv::parse_key_args "repeaters.tcl" argv keys {-kit}
  rcwdrv::check_argc_eq0 "repeaters.tcl" $argv
  rcwdrv::require_keys "repeaters.tcl" keys {-kit}
  return $keys(-kit)
}

proc case_name { cell length sized } {
  return [format "%s_%gmm%s" $cell [expr {$length / 1000.0}] [expr {$sized ? "_sized" : ""}]]
}

proc kit_cases { kit_name } {
  global kit_cells sized_lengths own_length
  set unit [dict get $::rcwdrv::repeater_unit $kit_name]
  set cases {}
  foreach length $sized_lengths {
    lappend cases [dict create name [case_name $unit $length 1] cell $unit length $length sized 1]
  }
  foreach cell [dict get $kit_cells $kit_name] {
    lappend cases [dict create name [case_name $cell $own_length 0] cell $cell length $own_length sized 0]
  }
  return $cases
}

proc read_inputs { kit_name environment } {
  global kit_cells root
  rcwdrv::check_member "repeaters.tcl" kit $kit_name [dict keys $kit_cells]
  set kit [rcwdrv::get_kit "repeaters.tcl" $kit_name]
  set corner [rcwdrv::signoff_corner $kit_name $environment]
  set corner_name [dict get $corner name]
  set layer [dict get $::rcwdrv::repeater_layer $kit_name]
  set run [dict create kit_name $kit_name kit $kit corner $corner corner_name $corner_name layer $layer \
      width [dict get [rcwdrv::routing_layer "repeaters.tcl" $kit_name $layer] width] \
      cases [kit_cases $kit_name] jobs [expr {max(1, [rcwdrv::spice::environment_jobs] / 2)}] \
      stage repeaters/$kit_name/$corner_name \
      header [rcwdrv::read_text [dict get $environment header] "SIGNOFF_HEADER"] \
      netlist [rcwdrv::read_text [dict get $environment netlist] "SIGNOFF_NETLIST"]]

  # pending rows over every kit and corner
  set every_case {}
  set every_corner {}
  foreach name [rcwdrv::kit_names] {
    lappend every_case {*}[lmap case [kit_cases $name] {dict get $case name}]
    lappend every_corner {*}[dict keys [dict get [rcwdrv::get_kit "repeaters.tcl" $name] corners]]
  }
  dict set run pending_rows [rcwdrv::read_pending_rows [file join $root signoff pending] \
                               $every_case $every_corner repeaters]
  foreach cell [dict get $kit_cells $kit_name] {
    rcwdrv::check_model_ports [rcwdrv::cell_bench $kit $corner $cell] [dict get $environment netlist] $cell \
      "SIGNOFF_NETLIST cell"
  }
  return $run
}

################################################################
# Chains
################################################################

# the chosen chain and its neighbours, each with the expression at both
# input edges
proc case_plan { run case } {
  dict with run {}
  set row [rcwdrv::repeater_case [dict merge $case [dict create kit $kit_name corner $corner layer $layer \
                                                      width $width]]]
  set model [dict get $row model]
  set chains {}
  set expressions [dict create]
  foreach neighbour [rcwdrv::repeater_neighbours [dict get $row k] [dict get $row n] [dict get $row h] \
                       [dict get $case sized]] {
    set name [dict get $neighbour name]
    set k [dict get $neighbour k]
    set n [dict get $neighbour n]
    set delays [expr {$name eq "chosen" ? [dict get $row chains]
                      : [rcwdrv::repeater_delay $model $k $n [dict get $row rint] [dict get $row cint]]}]
    dict set expressions $name $delays
    lappend chains [dict merge [rcwdrv::chain_of [chain_word $name] $k $n $delays] [dict create label $name]]
  }
  return [dict create row $row chains $chains expressions $expressions]
}

# SPICE node names take no sign
proc chain_word { name } {
  return [string map {chosen c0 k-1 km k+1 kp h/sqrt2 hm h*sqrt2 hp} $name]
}

################################################################
# Scores
################################################################

# expression against each chain and edge, and the chosen chain's mean
# delay over its best neighbour's
proc case_scores { plan simulated } {
  set chains [lmap chain [dict get $plan chains] {
    dict create label [dict get $chain label] k [dict get $chain k] n [dict get $chain n] \
      expression [dict get $plan expressions [dict get $chain label]] \
      simulated [dict get $simulated [dict get $chain name]]
  }]
  return [rcwdrv::chain_scores $chains]
}

################################################################
# Bench
################################################################

proc repeaters { argv } {
  set start [clock milliseconds]
  set kit_name [arguments $argv]
  set environment [rcwdrv::signoff_environment [array get ::env]]
  source [file join $::root flows corners.tcl]
  set run [read_inputs $kit_name $environment]
  dict with run {}
  rcwdrv::progress "repeater chains of $kit_name at $corner_name on $layer, $jobs ngspice processes at once"

  # one deck a case
  set plans [dict create]
  set tasks {}
  foreach case $cases {
    set name [dict get $case name]
    set plan [case_plan $run $case]
    dict set plans $name $plan
    set bench [dict get $plan row bench]
    lappend tasks $name [list rcwdrv::simulate_chains $kit_name $bench $header $netlist [dict get $plan chains] \
                           [string map {- _} "chains_${kit_name}_${corner_name}_$name"] $stage]
  }
  lassign [run_phase $tasks $jobs] results wall

  # scores and verdict
  set scores [dict create]
  set shares [dict create]
  set places [dict create]
  foreach case $cases {
    set name [dict get $case name]
    set score [case_scores [dict get $plans $name] [dict get $results $name]]
    dict set scores $name $score
    set neighbour_share [expr {([dict get $score ratio] - 1.0) * 100.0 / $::rcwdrv::repeater_neighbour_pct}]
    dict set shares $name [expr {max([dict get $score worst share], $neighbour_share)}]
    dict set places $name [format "expression %.2f at %s %s, chosen %.4f of %s" [dict get $score worst share] \
        [dict get $score worst chain] [dict get $score worst edge] [dict get $score ratio] [dict get $score best]]
  }
  set verdict [rcwdrv::pending_verdict $shares $places $pending_rows $corner_name repeaters]
  set gated [lmap case $cases {
    expr {[dict get $case name] in [dict get $verdict pending] ? [continue] : [dict get $case name]}
  }]

  # progress report
  foreach case $cases {
    set name [dict get $case name]
    set score [dict get $scores $name]
    set row [dict get $plans $name row]
    rcwdrv::progress [format "%s: k %d, h %.2f (n %d), expression %.1f ps, chain %.1f ps, worst %.3f of the bound,\
        chosen %.4f of %s%s" $name [dict get $row k] [dict get $row h] [dict get $row n] \
        [expr {[dict get $row delay] * 1e12}] [expr {[dict get $score means chosen] * 1e12}] \
        [dict get $score worst share] [dict get $score ratio] [dict get $score best] \
        [expr {$name in [dict get $verdict pending] ? ", pending" : ""}]]
  }
  set stats [rcwdrv::spice::stage_stats $stage]
  rcwdrv::progress [format "chains: %.1f CPU s in %d processes, %.1f s wall" [dict get $stats cpu_seconds] \
                      [dict get $stats processes] $wall]

  # results file
  rcwdrv::write_file_atomic [file join build repeaters repeaters_${kit_name}_$corner_name.json] "[json::write object \
      kit [json::write string $kit_name] corner [json::write string $corner_name] \
      temperature_c [dict get $corner temperature] vdd_v [dict get $corner voltage] \
      layer [json::write string $layer] sections $::rcwdrv::repeater_sections \
      bound_pct $::rcwdrv::repeater_bound_pct neighbour_pct $::rcwdrv::repeater_neighbour_pct \
      pending [json_strings [dict get $verdict pending]] problems [json_strings [dict get $verdict problems]] \
      cases [json::write array {*}[lmap case $cases {
        case_json $case [dict get $plans [dict get $case name]] [dict get $scores [dict get $case name]]
      }]] \
      runs [json_stats $stage $wall]]\n"

  # figures
  foreach line [dict get $verdict missing] {
    puts stderr "missing pending row: $line"
  }
  foreach problem [dict get $verdict problems] {
    puts stderr "repeaters.tcl: $problem"
  }
  if { $gated ne {} } {
    set figures [rcwdrv::gated_figures $scores $gated]
    figure_line worst_share [dict get $figures worst_share]
    figure_line neighbour_ratio [dict get $figures neighbour_ratio]
  }
  foreach case $cases {
    set name [dict get $case name]
    figure_line share_$name [dict get $scores $name worst share]
    figure_line ratio_$name [dict get $scores $name ratio]
  }
  figure_line cpu_seconds [dict get $stats cpu_seconds]
  if { [dict get $verdict problems] ne {} } {
    rcwdrv::fail 1091 "repeaters.tcl: [llength [dict get $verdict problems]] pending rows are wrong; see above."
  }
  if { $gated eq {} } {
    rcwdrv::fail 1091 "repeaters.tcl: every case of $kit_name at $corner_name has a pending row, so nothing is gated."
  }
}

proc case_json { case plan score } {
  set row [dict get $plan row]
  set classic [dict get $row classic]
  return [json::write object name [json::write string [dict get $case name]] \
      cell [json::write string [dict get $case cell]] length_um [dict get $case length] \
      sized [expr {[dict get $case sized] ? "true" : "false"}] \
      rint_ohm [dict get $row rint] cint_ff [expr {[dict get $row cint] * 1e15}] kappa [dict get $row kappa] \
      classic [json::write object k [dict get $classic k] h [dict get $classic h] t50_ps [ps [dict get $classic t50]]] \
      k [dict get $row k] h [dict get $row h] n [dict get $row n] \
      expression_ps [ps [dict get $row delay]] simulated_ps [ps [dict get $score means chosen]] \
      classic_error_pct [rcwdrv::error_pct [dict get $classic t50] [dict get $score means chosen]] \
      worst_share [dict get $score worst share] ratio [dict get $score ratio] \
      best [json::write string [dict get $score best]] \
      chains [json::write array {*}[lmap entry [dict get $score rows] {
        json::write object chain [json::write string [dict get $entry chain]] k [dict get $entry k] \
          n [dict get $entry n] edge [json::write string [dict get $entry edge]] \
          expression_ps [ps [dict get $entry expression]] simulated_ps [ps [dict get $entry simulated]] \
          error_pct [dict get $entry error_pct] share [dict get $entry share]
      }]]]
}

if { [catch { repeaters $argv } message] } {
  puts stderr $message
  exit 1
}
