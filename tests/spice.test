################################################################
# spice.test  templates, measure reader, job pool and cache
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

################################################################
# Tools
################################################################

test spice-ngspice-45-found {ngspice 45 is on PATH} -body {
  rcwdrv::spice::version
} -result ngspice-45

set version_banner [join {
  "******"
  "** ngspice-45 : Circuit level simulation program"
  "** Compiled with KLU Direct Linear Solver"
  "** The U. C. Berkeley CAD Group"
  "******"
} "\n"]

test spice-version-banner {the version is read from the ngspice banner} -body {
  rcwdrv::spice::parse_version $version_banner
} -result ngspice-45

test spice-version-unnamed {version text without ngspice- fails} -body {
  failure { rcwdrv::spice::parse_version [string map {ngspice-45 ngspice45} $version_banner] } \
    "names no version" "ngspice45"
} -result {322 {names no version} ngspice45}

test spice-version-not-run {a failed start without version text fails} -body {
  failure { rcwdrv::spice::parse_version {couldn't execute "ngspice": no such file or directory} 1 } \
    "cannot run ngspice" "no such file"
} -result {322 {cannot run ngspice} {no such file}}

################################################################
# Template fill
################################################################

test spice-fill-missing-field-named {a field without a value fails naming it} -body {
  failure { rcwdrv::spice::fill "R1 {node} 0 {value}\n" {node a} "case.sp" } \
    "no value for field value" case.sp
} -result {301 {no value for field value} case.sp}

test spice-fill-value-not-rescanned {a value holding {x} is left as it is} -body {
  rcwdrv::spice::fill "* {title}\nR1 {node} 0 1k\n" {title {deck {x} of {node}} node a}
} -result "* deck {x} of {node}\nR1 a 0 1k\n"

test spice-fill-deck-no-braces {the filled deck template has no brace left} -body {
  set text [rcwdrv::spice::fill [rcwdrv::spice::template arc_deck.sp] [dict create \
      title "fill case" header "" netlist "* none" supplies "Vsupply vdd 0 1.8" vdd 1.8 \
      input in output out load 1f dut "R1 in out 1k"]]
  list [string first "\{" $text] [string first "\}" $text]
} -result {-1 -1}

test spice-fill-arc-run-no-braces {an arc control block has no brace left} -body {
  set text [rcwdrv::arc_run [ideal_bench] p0 1e-10 1e-14 \
                [dict create t_rise 10e-12 settle 1e-9 max_step 1e-12] 1]
  list [string first "\{" $text] [string first "\}" $text] [regexp {q1_p0} $text]
} -result {-1 -1 1}

################################################################
# Measure reader
################################################################

test spice-measures-read {name = value lines give the requested measures} -body {
  set log [join {
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    "d1_p0               =  6.931472e-10 targ=  6.936472e-10 trig=  5.000000e-13"
    "s1_p0               =  -1.250000e-11 targ=  2.5e-10 trig=  2.6e-10"
    "other               =  garbage"
  } "\n"]
  rcwdrv::spice::read_measures $log {d1_p0 s1_p0}
} -result {d1_p0 6.931472e-10 s1_p0 -1.250000e-11}

test spice-measures-failed-line {a measure that ngspice reports failed! is an error} -body {
  set log "d1_p0 = 1e-10\n meas tran bad trig v(a) val=0.5 rise=1 targ v(b) val=2.0 rise=1 failed!\n"
  failure { rcwdrv::spice::read_measures $log {d1_p0 bad} } "measure bad failed"
} -result {312 {measure bad failed}}

test spice-measures-out-of-interval {an out of interval error line is an error} -body {
  set log "d1_p0 = 1e-10\nError: measure  bad  trig(TARG) : out of interval\n"
  failure { rcwdrv::spice::read_measures $log {d1_p0 bad} } "measure bad failed"
} -result {312 {measure bad failed}}

test spice-measures-garbled-value {a value that is not a number is an error} -body {
  failure { rcwdrv::spice::read_measures "d1_p0 = 1.2.3e-9\n" {d1_p0} } d1_p0 1.2.3e-9
} -result {311 d1_p0 1.2.3e-9}

test spice-measures-missing {a requested measure that is absent is an error} -body {
  failure { rcwdrv::spice::read_measures "d1_p0 = 1e-10\n" {d1_p0 d2_p0} } "measure d2_p0 is missing"
} -result {313 {measure d2_p0 is missing}}

################################################################
# Run verdict
################################################################

set clean_log [join {
  "Circuit: * verdict case"
  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
  "No. of Data Rows : 5012"
  "tdelay              =  6.931472e-10 targ=  6.936472e-10 trig=  5.000000e-13"
  "Note: Simulation executed from .control section "
} "\n"]

test spice-log-errors-clean {a clean log gives no error line} -body {
  rcwdrv::spice::log_errors $clean_log
} -result {}

test spice-log-errors-timestep {a timestep collapse voids the run} -body {
  rcwdrv::spice::log_errors \
    {doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 2.5e-24: trouble with node "b"}
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 2.5e-24: trouble with node "b"}}

test spice-log-errors-singular {a singular matrix warning voids the run} -body {
  rcwdrv::spice::log_errors "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node d\n"
} -result {{Warning: singular matrix:  check node d}}

test spice-verdict-clean {a clean log with exit status 0 gives its measures} -body {
  rcwdrv::spice::job_verdict verdict $clean_log "" 0 {tdelay}
} -result {tdelay 6.931472e-10}

test spice-verdict-exit-status {a non-zero exit fails a clean log} -body {
  failure { rcwdrv::spice::job_verdict verdict $clean_log "" 3 {tdelay} } "deck verdict" "exit status 3"
} -result {331 {deck verdict} {exit status 3}}

test spice-verdict-error-stream {an error line on the error stream fails a clean log} -body {
  failure { rcwdrv::spice::job_verdict verdict $clean_log "Error: unknown subckt: x1 a b inv" 0 {tdelay} } \
    "deck verdict" "unknown subckt"
} -result {331 {deck verdict} {unknown subckt}}

################################################################
# Job pool
################################################################

# RC is 1 ns, so the 50 % delay of a step is ln 2 ns.
set rc_delay [expr {log(2.0) * 1e-9}]

test spice-pool-two-decks {two good decks give their own measures} -setup {
  need_kit sky130A
} -body {
  set results [rcwdrv::spice::run [list [rc_deck pool_a "R1 a b 1k"] [rc_deck pool_b "R1 a b 2k"]] \
                 -kit sky130A -jobs 2 -stage pool_two]
  list [lsort [dict keys $results]] \
       [near [dict get $results pool_a tdelay] $rc_delay 0.002] \
       [near [dict get $results pool_b tdelay] [expr {2 * $rc_delay}] 0.002] \
       [dict get [rcwdrv::spice::stage_stats pool_two] processes]
} -result {{pool_a pool_b} ok ok 2}

test spice-pool-ngspice-error {an ngspice error fails the call and names the log} -setup {
  need_kit sky130A
} -body {
  set decks [list [rc_deck pool_good "R1 a b 1.1k"] [rc_deck pool_bogus "R1 a b 1k" "bogus_command"]]
  failure { rcwdrv::spice::run $decks -kit sky130A -jobs 2 -stage pool_error } \
    "deck pool_bogus" [file join $rcwdrv::spice::build_dir runs pool_bogus deck.log]
} -result [list 331 "deck pool_bogus" [file join $rcwtest::scratch build runs pool_bogus deck.log]]

test spice-pool-missing-include {a deck naming a missing include fails before any run} -setup {
  need_kit sky130A
} -body {
  set missing [file join $rcwtest::scratch no_such_part.sp]
  failure { rcwdrv::spice::run [list [rc_deck pool_missing ".include $missing"]] \
              -kit sky130A -jobs 2 -stage pool_missing } $missing
} -result [list 321 [file join $rcwtest::scratch no_such_part.sp]]

test spice-pool-failed-measure {a failed measure fails the call} -setup {
  need_kit sky130A
} -body {
  set decks [list [rc_deck pool_measure "R1 a b 1k" "" 2.0]]
  failure { rcwdrv::spice::run $decks -kit sky130A -jobs 2 -stage pool_measure } \
    "measure tdelay failed" [file join $rcwdrv::spice::build_dir runs pool_measure deck.log]
} -result [list 331 "measure tdelay failed" [file join $rcwtest::scratch build runs pool_measure deck.log]]

test spice-pool-failure-not-cached {a deck that failed runs again and fails again} -setup {
  need_kit sky130A
} -body {
  set decks [list [rc_deck pool_measure "R1 a b 1k" "" 2.0]]
  set number [lindex [failure { rcwdrv::spice::run $decks -kit sky130A -jobs 2 -stage pool_again }] 0]
  list $number [dict get [rcwdrv::spice::stage_stats pool_again] cached]
} -result {331 0}

test spice-pool-cached {an unchanged deck comes from the cache the second time} -setup {
  need_kit sky130A
} -body {
  set deck [rc_deck pool_cache "R1 a b 1k"]
  set first [rcwdrv::spice::run [list $deck] -kit sky130A -jobs 2 -stage cache_first]
  set second [rcwdrv::spice::run [list $deck] -kit sky130A -jobs 2 -stage cache_second]
  list [expr {$first eq $second}] \
       [dict get [rcwdrv::spice::stage_stats cache_first] processes] \
       [dict get [rcwdrv::spice::stage_stats cache_second] cached] \
       [dict get [rcwdrv::spice::stage_stats cache_second] processes]
} -result {1 1 1 0}

test spice-pool-environment {each run sees its own folder and kit, and the interpreter's environment stays live} -setup {
  need_kit sky130A
} -body {
  set before [lsort -stride 2 [array get ::env]]
  set out {}
  foreach name {environment_first environment_second} {
    rcwdrv::spice::run [list [rc_deck $name "R1 a b 1k" "shell printenv SPICE_USERINIT_DIR PDK"]] \
      -kit sky130A -stage environment
    set folder [file join $rcwdrv::spice::build_dir runs $name]
    set lines [split [file_text [file join $folder deck.log]] "\n"]
    lappend out [expr {$folder in $lines}] [expr {"sky130A" in $lines}]
  }
  lappend out [expr {[lsort -stride 2 [array get ::env]] eq $before}]
  set ::env(RCWDRV_PROBE) after_runs
  lappend out [exec sh -c {echo $RCWDRV_PROBE}]
} -cleanup {
  unset -nocomplain ::env(RCWDRV_PROBE)
} -result {1 1 1 1 1 after_runs}

test spice-pool-singular-matrix {a floating capacitor fails the run on its singular matrix} -setup {
  need_kit sky130A
} -body {
  set decks [list [rc_deck pool_singular "R1 a b 1k\nC9 c d 1p"]]
  failure { rcwdrv::spice::run $decks -kit sky130A -stage pool_singular } "deck pool_singular" "singular matrix"
} -result {331 {deck pool_singular} {singular matrix}}

################################################################
# Run checks with a stand-in ngspice
################################################################

# The stand-in answers for ngspice through PATH. The memoised version is
# set apart, so its logs never meet those of ngspice 45 in the cache.
proc stub_setup {} {
  set folder [file join $rcwtest::scratch stub_bin]
  file mkdir $folder
  file copy -force [case ngspice_stub.sh] [file join $folder ngspice]
  file attributes [file join $folder ngspice] -permissions 0755
  set ::stub_saved [list $::env(PATH) $rcwdrv::spice::ngspice_version]
  set ::env(PATH) "$folder:$::env(PATH)"
  set rcwdrv::spice::ngspice_version ngspice-stub
  need_kit sky130A
}

proc stub_cleanup {} {
  lassign $::stub_saved ::env(PATH) rcwdrv::spice::ngspice_version
}

proc stub_deck { name lines } {
  return [dict create name $name text "* $name\n$lines\n.end\n" measures {tdelay}]
}

test spice-stub-clean {a clean stand-in run gives its measure} -setup stub_setup -body {
  rcwdrv::spice::run [list [stub_deck stub_clean ""]] -kit sky130A -stage stub_clean
} -cleanup stub_cleanup -result {stub_clean {tdelay 6.931472e-10}}

test spice-stub-exit-status {a clean log with a non-zero exit fails the run} -setup stub_setup -body {
  failure { rcwdrv::spice::run [list [stub_deck stub_exit "* stub exit 3"]] -kit sky130A -stage stub_exit } \
    "deck stub_exit" "exit status 3"
} -cleanup stub_cleanup -result {331 {deck stub_exit} {exit status 3}}

test spice-stub-no-error-stream {a run without stderr.txt fails naming its folder} -setup stub_setup -body {
  failure { rcwdrv::spice::run [list [stub_deck stub_stream "* stub no stderr"]] -kit sky130A -stage stub_stream } \
    "error stream" "run folder [file join $rcwdrv::spice::build_dir runs stub_stream]"
} -cleanup stub_cleanup -result [list 331 "error stream" "run folder [file join $rcwtest::scratch build runs stub_stream]"]

test spice-stub-failures-not-counted {failed stand-in runs add no process} -body {
  list [dict get [rcwdrv::spice::stage_stats stub_exit] processes] \
       [dict get [rcwdrv::spice::stage_stats stub_stream] processes] \
       [dict get [rcwdrv::spice::stage_stats stub_clean] processes]
} -result {0 0 1}

################################################################
# Stage figures
################################################################

test spice-time-read {a time line adds its process, CPU time and memory} -body {
  set path [put_text [file join $rcwtest::scratch time_read time.txt] "0.25 0.05 5120\n"]
  rcwdrv::spice::record_time time_read $path
  rcwdrv::spice::stage_stats time_read
} -result {processes 1 cached 0 cpu_seconds 0.3 peak_kb 5120}

test spice-time-peak-both-orders {the peak memory is the greater in either order} -body {
  set low [put_text [file join $rcwtest::scratch time_peak low.txt] "0.1 0.0 5000\n"]
  set high [put_text [file join $rcwtest::scratch time_peak high.txt] "0.1 0.0 7000\n"]
  rcwdrv::spice::record_time peak_up $low
  rcwdrv::spice::record_time peak_up $high
  rcwdrv::spice::record_time peak_down $high
  rcwdrv::spice::record_time peak_down $low
  list [dict get [rcwdrv::spice::stage_stats peak_up] peak_kb] [dict get [rcwdrv::spice::stage_stats peak_down] peak_kb]
} -result {7000 7000}

test spice-time-missing {a missing time.txt fails naming it} -body {
  set path [file join $rcwtest::scratch time_missing time.txt]
  failure { rcwdrv::spice::record_time time_missing $path } $path
} -result [list 341 [file join $rcwtest::scratch time_missing time.txt]]

# a finished run folder holding the error stream and no time.txt
test spice-finish-missing-time {a finished run without time.txt fails and is not cached} -setup {
  set folder [file join $rcwtest::scratch finish_missing]
  put_text [file join $folder stderr.txt] ""
  set deck [dict create name finish_missing measures {tdelay} digest finish_missing_digest]
} -body {
  list {*}[failure { rcwdrv::spice::finish_job $deck $folder "tdelay = 1e-10\n" 0 finish_missing } \
             [file join $folder time.txt]] \
       [file exists [file join $rcwdrv::spice::build_dir cache finish_missing_digest.log]]
} -result [list 341 [file join $rcwtest::scratch finish_missing time.txt] 0]

test spice-time-garbled {garbled time lines fail and add nothing} -body {
  set out {}
  foreach text {"0.25 x 5120" "0.25 0.05" "0.25 0.05 5120 7" "0.25 0.05 5.1k" "0.25 0.05 5120.5" "1..2 0.05 5120" ""} {
    set path [put_text [file join $rcwtest::scratch time_garbled time.txt] "$text\n"]
    lappend out [lindex [failure { rcwdrv::spice::record_time time_garbled $path }] 0]
  }
  lappend out [dict get [rcwdrv::spice::stage_stats time_garbled] processes]
} -result {341 341 341 341 341 341 341 0}

################################################################
# Shared pool
################################################################

test spice-limit-checked {the pool limit must be a whole number of at least 1} -body {
  list [lindex [failure { rcwdrv::spice::set_job_limit 0 }] 0] \
       [lindex [failure { rcwdrv::spice::set_job_limit 1.5 }] 0] \
       [rcwdrv::spice::set_job_limit 1] [rcwdrv::spice::job_limit]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {108 108 1 1}

# decks that log their start order
proc order_deck { name resistor order } {
  return [rc_deck $name $resistor "echo $name >> $order"]
}

proc run_order { path } {
  return [split [string trim [file_text $path]] "\n"]
}

# one run_decks call a deck, as refinement rounds are
proc run_each { decks stage args } {
  set results [dict create]
  foreach deck $decks {
    set results [dict merge $results [rcwdrv::spice::run [list $deck] -kit sky130A -stage $stage {*}$args]]
  }
  return $results
}

# delays of each task's decks against their RC products
proc task_delays { results expected } {
  set out {}
  foreach {task deck factor} $expected {
    lappend out [near [dict get $results $task $deck tdelay] [expr {$factor * $::rc_delay}] 0.002]
  }
  return $out
}

test spice-tasks-empty {no task gives an empty dict} -body {
  rcwdrv::spice::concurrently {}
} -result {}

test spice-tasks-name-twice {a task name given twice fails} -body {
  failure { rcwdrv::spice::concurrently {one {set a 1} one {set b 2}} } "task one twice"
} -result {333 {task one twice}}

test spice-tasks-odd-list {a task without its command fails} -body {
  lindex [failure { rcwdrv::spice::concurrently {one {set a 1} two} }] 0
} -result 333

test spice-tasks-results {each task gives its own result in task order, not in order of ending} -setup {
  need_kit sky130A
} -body {
  set deck [rc_deck results_slow "R1 a b 1k"]
  set results [rcwdrv::spice::concurrently [list \
      slow [list rcwdrv::spice::run [list $deck] -kit sky130A -stage results] quick {expr {2 * 3}}]]
  list [dict keys $results] [near [dict get $results slow results_slow tdelay] $rc_delay 0.002] \
       [dict get $results quick]
} -result {{slow quick} ok 6}

test spice-tasks-error-code {a task's own error is raised again with its message and code} -body {
  catch { rcwdrv::spice::concurrently {a {set x 1} b {error boom "" {TEST BOOM}}} } message options
  list $message [dict get $options -errorcode]
} -result {boom {TEST BOOM}}

# The late task fails in ngspice after the early one has failed in Tcl,
# whichever of the two is listed first.
test spice-tasks-first-failure-both-orders {the first failure in time is raised in either order} -setup {
  need_kit sky130A
} -body {
  set late [list rcwdrv::spice::run [list [rc_deck first_late "R1 a b 1k" "bogus_command"]] -kit sky130A -stage first]
  set early {error "early failure" "" {TEST EARLY}}
  list [catch { rcwdrv::spice::concurrently [list late $late early $early] } message] $message \
       [catch { rcwdrv::spice::concurrently [list early $early late $late] } message] $message
} -result {1 {early failure} 1 {early failure}}

# Task b fails in Tcl while task a waits on its first inner deck, so a's
# second inner deck is never run, in whichever order a and b are listed.
proc nested_tasks { order } {
  set first [list rcwdrv::spice::run [list [rc_deck nested_first_$order "R1 a b 1k"]] -kit sky130A -stage nested]
  set second [list rcwdrv::spice::run [list [rc_deck nested_second_$order "R1 a b 2k"]] -kit sky130A -stage nested]
  set a [list rcwdrv::concurrently [list inner [list run_scripts [list $first $second]]]]
  set b {error "outer failure" "" {TEST OUTER}}
  set tasks [expr {$order eq "ab" ? [list a $a b $b] : [list b $b a $a]}]
  catch { rcwdrv::concurrently $tasks } message
  return [list $message [file exists [file join $rcwdrv::spice::build_dir runs nested_second_$order]]]
}

proc run_scripts { scripts } {
  foreach script $scripts {
    uplevel #0 $script
  }
}

test spice-tasks-nested-stop {a failed task stops the inner tasks of its siblings, in either order} -setup {
  need_kit sky130A
} -body {
  list [nested_tasks ab] [nested_tasks ba]
} -result {{{outer failure} 0} {{outer failure} 0}}

test spice-tasks-limit-one {under a limit of 1 two batches run one process at a time, in order} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 1
  set order [file join $rcwtest::scratch limit_one order.txt]
  file mkdir [file dirname $order]
} -body {
  set a [list [order_deck one_a1 "R1 a b 1k" $order] [order_deck one_a2 "R1 a b 2k" $order]]
  set b [list [order_deck one_b1 "R1 a b 1.5k" $order] [order_deck one_b2 "R1 a b 3k" $order]]
  set results [rcwdrv::spice::concurrently [list \
      a [list rcwdrv::spice::run $a -kit sky130A -stage limit_one] \
      b [list rcwdrv::spice::run $b -kit sky130A -stage limit_one]]]
  list [rcwdrv::spice::pool_peak] [run_order $order] \
       [task_delays $results {a one_a1 1 a one_a2 2 b one_b1 1.5 b one_b2 3}]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {1 {one_a1 one_a2 one_b1 one_b2} {ok ok ok ok}}

test spice-tasks-rounds-interleave {a task waiting on its round lets the other task run} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 1
  set order [file join $rcwtest::scratch rounds order.txt]
  file mkdir [file dirname $order]
} -body {
  set a [list [order_deck round_a1 "R1 a b 1k" $order] [order_deck round_a2 "R1 a b 2k" $order]]
  set b [list [order_deck round_b1 "R1 a b 1.5k" $order] [order_deck round_b2 "R1 a b 3k" $order]]
  set results [rcwdrv::spice::concurrently [list a [list run_each $a rounds] b [list run_each $b rounds]]]
  list [rcwdrv::spice::pool_peak] [run_order $order] \
       [task_delays $results {a round_a1 1 a round_a2 2 b round_b1 1.5 b round_b2 3}]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {1 {round_a1 round_b1 round_a2 round_b2} {ok ok ok ok}}

test spice-tasks-limit-two {three tasks under a limit of 2 run exactly two processes at once} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 2
} -body {
  set tasks {}
  foreach task {a b c} factor {1 2 3} {
    set decks [list [rc_deck two_${task}1 "R1 a b ${factor}k"] [rc_deck two_${task}2 "R1 a b [expr {2 * $factor}]k"]]
    lappend tasks $task [list run_each $decks limit_two]
  }
  set results [rcwdrv::spice::concurrently $tasks]
  list [rcwdrv::spice::pool_peak] \
       [task_delays $results {a two_a1 1 a two_a2 2 b two_b1 2 b two_b2 4 c two_c1 3 c two_c2 6}] \
       [dict get [rcwdrv::spice::stage_stats limit_two] processes]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {2 {ok ok ok ok ok ok} 6}

test spice-tasks-batch-cap {a batch's -jobs 1 holds it to one process under a limit of 4} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 4
} -body {
  set capped [lmap index {1 2 3} {rc_deck cap_a$index "R1 a b ${index}k"}]
  set open [lmap index {1 2} {rc_deck cap_b$index "R1 a b ${index}k"}]
  set results [rcwdrv::spice::concurrently [list \
      a [list rcwdrv::spice::run $capped -kit sky130A -jobs 1 -stage batch_cap] \
      b [list rcwdrv::spice::run $open -kit sky130A -stage batch_cap]]]
  list [rcwdrv::spice::pool_peak] [task_delays $results {a cap_a1 1 a cap_a2 2 a cap_a3 3 b cap_b1 1 b cap_b2 2}]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {3 {ok ok ok ok ok}}

test spice-tasks-deck-name-in-use {a deck name already in the pool or given twice fails} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 1
} -body {
  set deck [rc_deck in_use "R1 a b 1k"]
  list [failure { rcwdrv::spice::concurrently [list \
                    a [list rcwdrv::spice::run [list $deck] -kit sky130A -stage in_use] \
                    b [list rcwdrv::spice::run [list $deck] -kit sky130A -stage in_use]] } "deck in_use"] \
       [failure { rcwdrv::spice::run [list $deck $deck] -kit sky130A -stage in_use } "deck in_use"] \
       [dict get [rcwdrv::spice::stage_stats in_use] processes]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {{334 {deck in_use}} {334 {deck in_use}} 1}

# Under a limit of 1 the good deck starts as the bad one ends, ahead of
# the failing task's own error.
test spice-tasks-failure-stops-later-runs {a failed task stops the next run of another, even a cached one} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 1
  set ::second_call ""
  set second [rc_deck stop_second "R1 a b 2k"]
  rcwdrv::spice::run [list $second] -kit sky130A -stage stop_cached
} -body {
  set bad [list [rc_deck stop_bad "R1 a b 1k" "bogus_command"]]
  set first [rc_deck stop_first "R1 a b 1k"]
  set outcome [failure { rcwdrv::spice::concurrently [list \
      bad [list rcwdrv::spice::run $bad -kit sky130A -stage stop_bad] \
      good [list apply {{first second} {
        rcwdrv::spice::run [list $first] -kit sky130A -stage stop_good
        set ::second_call [failure { rcwdrv::spice::run [list $second] -kit sky130A -stage stop_good } \
                             "task bad failed"]
      }} $first $second]] } "deck stop_bad" "bogus_command"]
  list $outcome $::second_call [rcwdrv::spice::running_jobs] \
       [dict get [rcwdrv::spice::stage_stats stop_good] processes]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {{331 {deck stop_bad} bogus_command} {332 {task bad failed}} 0 1}

test spice-tasks-failure-drops-queued {a failed task drops the queued decks of another} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 1
  set ::queued_call ""
} -body {
  set bad [list [rc_deck drop_bad "R1 a b 1k" "bogus_command"]]
  set good [list [rc_deck drop_1 "R1 a b 1k"] [rc_deck drop_2 "R1 a b 2k"]]
  set outcome [failure { rcwdrv::spice::concurrently [list \
      bad [list rcwdrv::spice::run $bad -kit sky130A -stage drop_bad] \
      good [list apply {{decks} {
        set ::queued_call [failure { rcwdrv::spice::run $decks -kit sky130A -stage drop_good } "task bad failed"]
      }} $good]] } "deck drop_bad"]
  list $outcome $::queued_call [rcwdrv::spice::running_jobs] \
       [dict get [rcwdrv::spice::stage_stats drop_good] processes]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {{331 {deck drop_bad}} {332 {task bad failed}} 0 1}

test spice-tasks-after-failure {runs and tasks after a failed call run again} -setup {
  need_kit sky130A
} -body {
  set failed [lindex [failure { rcwdrv::spice::concurrently [list bad [list rcwdrv::spice::run \
      [list [rc_deck after_bad "R1 a b 1k" "bogus_command"]] -kit sky130A -stage after_bad]] }] 0]
  set plain [rcwdrv::spice::run [list [rc_deck after_plain "R1 a b 1k"]] -kit sky130A -stage after]
  set tasks [rcwdrv::spice::concurrently [list again \
      [list rcwdrv::spice::run [list [rc_deck after_task "R1 a b 2k"]] -kit sky130A -stage after]]]
  list $failed [near [dict get $plain after_plain tdelay] $rc_delay 0.002] \
       [task_delays $tasks {again after_task 2}]
} -result {331 ok ok}

################################################################
# Cache and included files
################################################################

# run, edit the file, run again
proc edit_and_rerun { deck path new_text stage {keep_mtime 0} } {
  set init [rcwdrv::spice_init sky130A]
  set before [rcwdrv::spice::deck_digest [dict get $deck text] $init]
  set first [rcwdrv::spice::run [list $deck] -kit sky130A -jobs 2 -stage ${stage}_first]
  set mtime [file mtime $path]
  put_text $path $new_text
  if { $keep_mtime } {
    file mtime $path $mtime
  }
  set after [rcwdrv::spice::deck_digest [dict get $deck text] $init]
  set second [rcwdrv::spice::run [list $deck] -kit sky130A -jobs 2 -stage ${stage}_second]
  set name [dict get $deck name]
  set figures [rcwdrv::spice::stage_stats ${stage}_second]
  return [list [expr {$before ne $after}] [dict get $figures cached] [dict get $figures processes] \
               [dict get $first $name tdelay] [dict get $second $name tdelay]]
}

test spice-include-edit-reruns {an edited include gives a new digest and a new run} -setup {
  need_kit sky130A
  set part [put_text [file join $rcwtest::scratch include_edit part.sp] "R1 a b 1k\n"]
} -body {
  lassign [edit_and_rerun [rc_deck include_edit ".include $part"] $part "R1 a b 1.5k\n" include_edit] \
    changed cached processes first second
  list $changed $cached $processes [near $first $rc_delay 0.002] [near $second [expr {1.5 * $rc_delay}] 0.002]
} -result {1 0 1 ok ok}

# The edit keeps the size and the whole-second mtime, as an edit within
# the same second does (a patched table written right after a run).
test spice-include-same-size-edit-reruns {an include edited in the same second runs again} -setup {
  need_kit sky130A
  set part [put_text [file join $rcwtest::scratch include_same part.sp] "R1 a b 1k\n"]
} -body {
  lassign [edit_and_rerun [rc_deck include_same ".include $part"] $part "R1 a b 2k\n" include_same 1] \
    changed cached processes first second
  list $changed $cached $processes [near $first $rc_delay 0.002] [near $second [expr {2 * $rc_delay}] 0.002]
} -result {1 0 1 ok ok}

test spice-nested-include-edit-reruns {an edited nested include gives a new run} -setup {
  need_kit sky130A
  set folder [file join $rcwtest::scratch nested_edit]
  set inner [put_text [file join $folder inner.sp] "R1 a b 1k\n"]
  set outer [put_text [file join $folder outer.sp] "* outer part\n.include inner.sp\n"]
} -body {
  lassign [edit_and_rerun [rc_deck nested_edit ".include $outer"] $inner "R1 a b 1.5k\n" nested_edit] \
    changed cached processes first second
  list $changed $cached $processes [near $first $rc_delay 0.002] [near $second [expr {1.5 * $rc_delay}] 0.002]
} -result {1 0 1 ok ok}

test spice-nested-include-same-size-edit-reruns {a nested include edited in the same second runs again} -setup {
  need_kit sky130A
  set folder [file join $rcwtest::scratch nested_same]
  set inner [put_text [file join $folder inner.sp] "R1 a b 1k\n"]
  set outer [put_text [file join $folder outer.sp] "* outer part\n.include inner.sp\n"]
} -body {
  lassign [edit_and_rerun [rc_deck nested_same ".include $outer"] $inner "R1 a b 2k\n" nested_same 1] \
    changed cached processes first second
  list $changed $cached $processes [near $first $rc_delay 0.002] [near $second [expr {2 * $rc_delay}] 0.002]
} -result {1 0 1 ok ok}

################################################################
# Sessions
################################################################

# an RC circuit with no control block, and a block that steps it
proc rc_circuit { title } {
  return "* $title\nV1 a 0 PULSE(0 1 0 1p 1p 1 2)\nR1 a b 1k\nC1 b 0 1p\n.end\n"
}

proc rc_block { capacitor {commands ""} } {
  return "alter c1 $capacitor\ntran 1p 5n\n$commands\nmeas tran tdelay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\ndestroy all"
}

proc session_delays { name title blocks } {
  rcwdrv::spice::session_open $name [rc_circuit $title] sky130A session_$name
  set delays {}
  try {
    foreach {block capacitor} $blocks {
      lappend delays [dict get [rcwdrv::spice::session_run $name $block [rc_block $capacitor] tdelay] tdelay]
    }
  } finally {
    rcwdrv::spice::session_close $name
  }
  return $delays
}

test spice-session-blocks {two blocks run in one ngspice process and give their own delays} -setup {
  need_kit sky130A
} -body {
  lassign [session_delays two "session two" {b1 1p b2 2p}] first second
  list [near $first $rc_delay 0.002] [near $second [expr {2 * $rc_delay}] 0.002] \
       [dict get [rcwdrv::spice::stage_stats session_two] processes]
} -result {ok ok 1}

test spice-session-cached {a session whose blocks are all cached starts no process} -setup {
  need_kit sky130A
  session_delays cached_first "session cached" {b1 1p b2 2p}
} -body {
  lassign [session_delays cached "session cached" {b1 1p b2 2p}] first second
  list [near $second [expr {2 * $rc_delay}] 0.002] [rcwdrv::spice::stage_stats session_cached]
} -result {ok {processes 0 cached 2 cpu_seconds 0.0 peak_kb 0}}

test spice-session-error {an ngspice error in a block fails naming the block and its log} -setup {
  need_kit sky130A
} -body {
  rcwdrv::spice::session_open bad [rc_circuit "session bad"] sky130A session_bad
  try {
    failure { rcwdrv::spice::session_run bad b1 [rc_block 1p bogus_command] tdelay } "block b1" b1.log bogus_command
  } finally {
    rcwdrv::spice::session_close bad
  }
} -result {331 {block b1} b1.log bogus_command}

test spice-session-ended {ngspice quitting inside a block fails the block} -setup {
  need_kit sky130A
} -body {
  rcwdrv::spice::session_open quits [rc_circuit "session quits"] sky130A session_quits
  try {
    failure { rcwdrv::spice::session_run quits b1 "quit" tdelay } "block b1" "ended before"
  } finally {
    catch { rcwdrv::spice::session_close quits }
  }
} -result {336 {block b1} {ended before}}

# ngspice is killed after the first block, and the end of its output is
# read before the second block is asked for.
test spice-session-killed {a session whose ngspice has died between blocks fails the next one} -setup {
  need_kit sky130A
} -body {
  rcwdrv::spice::session_open killed [rc_circuit "session killed"] sky130A session_killed
  try {
    rcwdrv::spice::session_run killed b1 [rc_block 1p] tdelay
    exec pkill -KILL -f "ngspice -p deck.sp" -P [lindex [pid $rcwdrv::spice::sessions(killed,stream)] end]
    rcwdrv::spice::await ::rcwdrv::spice::sessions(killed,eof)
    failure { rcwdrv::spice::session_run killed b2 [rc_block 2p] tdelay } killed "ended between blocks"
  } finally {
    catch { rcwdrv::spice::session_close killed }
  }
} -result {336 killed {ended between blocks}}

test spice-session-missing-measure {a block without a requested measure fails} -setup {
  need_kit sky130A
} -body {
  rcwdrv::spice::session_open short [rc_circuit "session short"] sky130A session_short
  try {
    failure { rcwdrv::spice::session_run short b1 [rc_block 1p] {tdelay other} } other
  } finally {
    rcwdrv::spice::session_close short
  }
} -result {313 other}

test spice-session-twice {a session name in use fails} -setup {
  need_kit sky130A
  rcwdrv::spice::session_open twice [rc_circuit "session twice"] sky130A session_twice
} -body {
  failure { rcwdrv::spice::session_open twice [rc_circuit "session twice"] sky130A session_twice } twice
} -cleanup {
  rcwdrv::spice::session_close twice
} -result {334 twice}

# The script fails after its first block has started ngspice, so the
# session must give its pool place back and leave no state behind.
test spice-session-closed-on-error {with_session closes the session when its script fails} -setup {
  need_kit sky130A
} -body {
  set caught [catch {
    rcwdrv::spice::with_session failing [rc_circuit "session failing"] sky130A session_failing {
      rcwdrv::spice::session_run failing b1 [rc_block 1p] tdelay
      error "script failure" "" {TEST SCRIPT}
    }
  } message]
  list $caught $message [rcwdrv::spice::running_jobs] [array names rcwdrv::spice::sessions failing,*] \
       [dict get [rcwdrv::spice::stage_stats session_failing] processes]
} -result {1 {script failure} 0 {} 1}

test spice-session-result {with_session gives the script's result and runs it in the caller's frame} -setup {
  need_kit sky130A
} -body {
  set capacitor 2p
  set delay [rcwdrv::spice::with_session framed [rc_circuit "session framed"] sky130A session_framed {
    dict get [rcwdrv::spice::session_run framed b1 [rc_block $capacitor] tdelay] tdelay
  }]
  list [near $delay [expr {2 * $rc_delay}] 0.002] [array names rcwdrv::spice::sessions framed,*]
} -result {ok {}}

test spice-session-not-open {a block of a session not opened fails} -body {
  failure { rcwdrv::spice::session_run nosession b1 "tran 1p 1n" {} } nosession
} -result {336 nosession}

test spice-session-bad-circuit {a circuit that ngspice cannot load fails on the first block} -setup {
  need_kit sky130A
} -body {
  rcwdrv::spice::session_open unloadable "* unloadable\nV1 a 0 1\nQ1 a\n.end\n" sky130A session_unloadable
  try {
    lindex [failure { rcwdrv::spice::session_run unloadable b1 "op" {} } "cannot load"] 0
  } finally {
    catch { rcwdrv::spice::session_close unloadable }
  }
} -result 331

# A session holds its place in the pool until it is closed, so under a
# limit of 1 the second session starts only after the first has closed,
# in whichever order the tasks are listed.
proc session_order { first second order } {
  set script {
    rcwdrv::spice::session_open $name [rc_circuit "session order $name"] sky130A session_order
    try {
      rcwdrv::spice::session_run $name b1 [rc_block 1p "echo $name-1 >> $order"] tdelay
      rcwdrv::spice::session_run $name b2 [rc_block 2p "echo $name-2 >> $order"] tdelay
    } finally {
      rcwdrv::spice::session_close $name
    }
  }
  set tasks {}
  foreach name [list $first $second] {
    lappend tasks $name [list apply [list {name order} $script] $name $order]
  }
  rcwdrv::concurrently $tasks
  return [run_order $order]
}

test spice-session-pool-place {a session keeps its pool place from first block to close} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 1
  set order_ab [file join $rcwtest::scratch session_order ab.txt]
  set order_ba [file join $rcwtest::scratch session_order ba.txt]
  file mkdir [file dirname $order_ab]
} -body {
  list [session_order sa sb $order_ab] [session_order sd sc $order_ba] [rcwdrv::spice::pool_peak]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {{sa-1 sa-2 sb-1 sb-2} {sd-1 sd-2 sc-1 sc-2} 1}

test spice-session-stopped {a session queued behind a failed task never starts} -setup {
  need_kit sky130A
  rcwdrv::spice::set_job_limit 1
} -body {
  set hold [list rcwdrv::spice::run [list [rc_deck session_hold "R1 a b 3.3k"]] -kit sky130A -stage stopped]
  set queued {
    rcwdrv::spice::session_open queued [rc_circuit "session queued"] sky130A session_queued
    try {
      rcwdrv::spice::session_run queued b1 [rc_block 1p] tdelay
    } finally {
      rcwdrv::spice::session_close queued
    }
  }
  set failing {error "sibling failure" "" {TEST SIBLING}}
  list [catch { rcwdrv::concurrently [list hold $hold queued $queued failing $failing] } message] $message \
       [file exists [file join $rcwdrv::spice::build_dir runs queued]]
} -cleanup {
  rcwdrv::spice::set_job_limit [rcwdrv::spice::core_count]
} -result {1 {sibling failure} 0}

################################################################
# Job count from make
################################################################

proc jobs_with { value } {
  set saved [array get ::env JOBS]
  if { $value eq "-unset" } {
    unset -nocomplain ::env(JOBS)
  } else {
    set ::env(JOBS) $value
  }
  try {
    return [rcwdrv::spice::environment_jobs]
  } finally {
    unset -nocomplain ::env(JOBS)
    array set ::env $saved
  }
}

test spice-environment-jobs {JOBS sets the count, and unset or empty gives the core count} -body {
  list [jobs_with 3] [jobs_with 1] [expr {[jobs_with -unset] == [rcwdrv::spice::core_count]}] \
    [expr {[jobs_with ""] == [rcwdrv::spice::core_count]}]
} -result {3 1 1 1}

test spice-environment-jobs-bad {a JOBS of zero or not a count fails} -body {
  list [failure { jobs_with 0 } "make JOBS" "'0'"] [failure { jobs_with two } "'two'"]
} -result {{108 {make JOBS} '0'} {108 'two'}}

cleanupTests
