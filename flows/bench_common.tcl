################################################################
# bench_common.tcl  shared parts of the sign-off benches
################################################################

# Each bench sets root and bench_name (its script's name, which its
# errors give) before sourcing this file.

lappend auto_path $root
package require rcwdrv
package require json
package require json::write

################################################################
# Inputs and runs
################################################################

proc read_json_file { path what } {
  if { ![file readable $path] } {
    rcwdrv::fail 972 "$::bench_name: no $what at $path; run 'make' first."
  }
  if { [catch { json::json2dict [rcwdrv::read_text $path $what] } parsed] } {
    rcwdrv::fail 972 "$::bench_name: $what $path is not JSON: $parsed"
  }
  return $parsed
}

# Runs the tasks in one pool and gives their results and wall time.
proc run_phase { tasks jobs } {
  set start [clock milliseconds]
  set hold [rcwdrv::spice::hold_job_limit $jobs]
  try {
    set results [rcwdrv::concurrently $tasks]
  } finally {
    rcwdrv::spice::release_job_limit $hold
  }
  return [list $results [expr {([clock milliseconds] - $start) / 1000.0}]]
}

################################################################
# Results file and figures
################################################################

proc ps { seconds } {
  return [expr {$seconds * 1e12}]
}

proc json_stats { stage wall } {
  set stats [rcwdrv::spice::stage_stats $stage]
  return [json::write object cpu_seconds [dict get $stats cpu_seconds] processes [dict get $stats processes] \
            cached_blocks [dict get $stats cached] peak_kb [dict get $stats peak_kb] wall_seconds $wall]
}

proc json_strings { values } {
  return [json::write array {*}[lmap value $values {json::write string $value}]]
}

proc json_number { value } {
  return [expr {$value eq "" ? "null" : $value}]
}

proc figure_line { name value } {
  puts [format "%s = %.6g" $name $value]
}
