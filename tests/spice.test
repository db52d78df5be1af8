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
      input in output out load 1f dut "R1 in out 1k" fixture "" runs "tran 1p 1n"]]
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

################################################################
# Cache and included files
################################################################

# Runs the deck, edits the file behind it and runs the deck again. Gives
# whether the digest changed, the second stage's figures and both delays.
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

cleanupTests
