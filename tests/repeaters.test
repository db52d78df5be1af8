################################################################
# repeaters.test  repeater expression, search and slew factor
################################################################

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
namespace import -force rcwtest::*

set ln2 [expr {log(2.0)}]

################################################################
# Hand-made entries
################################################################

# an entry as tcllib json reads one cells.CELL object of drivers.json
proc rep_entry { sense slews ro_rise ro_fall b_rise b_fall co } {
  return [dict create sense $sense summary [dict create slews_ps $slews ro_rise_ohm $ro_rise \
            ro_fall_ohm $ro_fall b_rise_ps $b_rise b_fall_ps $b_fall co_ff $co]]
}

# Tables as tcllib json reads one cells.CELL object of cells.json, from
# values in ps and fF. Each row is the line b + ln2 Ro C over the loads,
# which bilinear interpolation follows exactly, and each transition is
# the same at every point.
proc rep_tables { slews loads ro_rise ro_fall b_rise b_fall transitions } {
  set tables [dict create slews_ns [lmap slew $slews {expr {$slew * 1e-3}}] \
                loads_pf [lmap load $loads {expr {$load * 1e-3}}] delay_tables_ns {}]
  foreach edge {rise fall} ros [list $ro_rise $ro_fall] intercepts [list $b_rise $b_fall] \
      transition $transitions {
    dict set tables delay_tables_ns cell_$edge [lmap ro $ros b $intercepts {
      lmap load $loads {expr {($b + $::ln2 * $ro * $load * 1e-3) * 1e-3}}
    }]
    dict set tables delay_tables_ns ${edge}_transition \
      [lrepeat [llength $slews] [lrepeat [llength $loads] [expr {$transition * 1e-3}]]]
  }
  return $tables
}

# The entry and tables of one set of lists. A transition of 1e18 ps
# leaves each line unshielded, so Ceff is C + CL to 1e-12.
proc rep_model { sense slews ro_rise ro_fall b_rise b_fall co kappa {transitions {1e18 1e18}} \
                   {loads {1e-3 1e5}} } {
  set entry [rep_entry $sense $slews $ro_rise $ro_fall $b_rise $b_fall $co]
  set tables [rep_tables $slews $loads $ro_rise $ro_fall $b_rise $b_fall $transitions]
  return [rcwdrv::repeater_model test_cell $entry $kappa $tables]
}

# the same values at every slew of the grid
proc rep_constant { sense slews ro_rise ro_fall b_rise b_fall co kappa {transitions {1e18 1e18}} } {
  set count [llength $slews]
  return [rep_model $sense $slews [lrepeat $count $ro_rise] [lrepeat $count $ro_fall] \
            [lrepeat $count $b_rise] [lrepeat $count $b_fall] $co $kappa $transitions]
}

proc rep_with { entry key value } {
  dict set entry summary $key $value
  return $entry
}

proc rep_without { entry key } {
  dict set entry summary [dict remove [dict get $entry summary] $key]
  return $entry
}

proc ps { seconds } {
  return [format %.4f [expr {$seconds * 1e12}]]
}

# Four slews whose values all differ, so every interval has its own
# slope at both edges.
set good [rep_entry negative_unate {10 20 40 80} {1000 1100 1300 1700} {900 950 1050 1250} \
            {5 7 12 20} {4 6 9 15} 4.5]

# Three slews (10, 20, 40 ps) and three loads (1, 3, 7 fF) whose values
# all differ in each table, with no row or column a multiple of another.
set good_tables [dict create slews_ns {0.01 0.02 0.04} loads_pf {0.001 0.003 0.007} delay_tables_ns [dict create \
    cell_rise       {{0.005 0.009 0.016} {0.007 0.012 0.021} {0.011 0.017 0.030}} \
    cell_fall       {{0.004 0.006 0.011} {0.005 0.008 0.014} {0.008 0.012 0.020}} \
    rise_transition {{0.010 0.020 0.041} {0.013 0.024 0.046} {0.019 0.031 0.055}} \
    fall_transition {{0.008 0.015 0.030} {0.010 0.018 0.034} {0.015 0.024 0.042}}]]

proc table_with { key value } {
  set tables $::good_tables
  if { $key in {slews_ns loads_pf} } {
    dict set tables $key $value
  } else {
    dict set tables delay_tables_ns $key $value
  }
  return $tables
}

################################################################
# Model
################################################################

test repeaters-model-si {ps, ohm and fF become SI and the sense sets inverting} -body {
  set model [rcwdrv::repeater_model inv $good 0.9]
  set buffer [rcwdrv::repeater_model buf [dict replace $good sense positive_unate]]
  list [dict get $model cell] [dict get $model inverting] [dict get $buffer inverting] \
    [lmap value [dict get $model slews] {ps $value}] [dict get $model ro_fall] \
    [lmap value [dict get $model b_rise] {ps $value}] [near [dict get $model co] 4.5e-15 1e-12] \
    [dict get $model kappa] [dict get $buffer kappa]
} -result {inv 1 0 {10.0000 20.0000 40.0000 80.0000} {900.0 950.0 1050.0 1250.0}\
  {5.0000 7.0000 12.0000 20.0000} ok 0.9 {}}

test repeaters-model-missing {a missing sense, summary or summary field fails} -body {
  list [failure { rcwdrv::repeater_model inv [dict remove $good sense] } "no sense"] \
       [failure { rcwdrv::repeater_model inv [dict remove $good summary] } "no summary"] \
       [failure { rcwdrv::repeater_model inv [rep_without $good ro_fall_ohm] } "no ro_fall_ohm"] \
       [failure { rcwdrv::repeater_model inv [rep_without $good co_ff] } "no co_ff"] \
       [failure { rcwdrv::repeater_model inv {not a dict at all} } "not a JSON object"] \
       [failure { rcwdrv::repeater_model inv [dict create sense negative_unate summary {1 2 3}] } "not a JSON object"]
} -result {{1001 {no sense}} {1001 {no summary}} {1001 {no ro_fall_ohm}} {1001 {no co_ff}}\
  {1001 {not a JSON object}} {1001 {not a JSON object}}}

test repeaters-model-not-finite {NaN, Inf, 1e999 and a word fail in a list or in Co} -body {
  list [failure { rcwdrv::repeater_model inv [rep_with $good ro_rise_ohm {1000 NaN 1300 1700}] } NaN] \
       [failure { rcwdrv::repeater_model inv [rep_with $good b_fall_ps {4 6 9 Inf}] } Inf] \
       [failure { rcwdrv::repeater_model inv [rep_with $good slews_ps {10 20 1e999 80}] } 1e999] \
       [failure { rcwdrv::repeater_model inv [rep_with $good co_ff small] } small] \
       [failure { rcwdrv::repeater_model inv [rep_with $good b_rise_ps "5 7 \{12"] } "not a list"]
} -result {{1002 NaN} {1002 Inf} {1002 1e999} {1002 small} {1002 {not a list}}}

test repeaters-model-lengths {a list one longer or one shorter than the slews fails} -body {
  list [failure { rcwdrv::repeater_model inv [rep_with $good ro_fall_ohm {900 950 1050 1250 1400}] } \
          "4 slews but 5 values of ro_fall_ohm"] \
       [failure { rcwdrv::repeater_model inv [rep_with $good b_rise_ps {5 7 12}] } "4 slews but 3 values of b_rise_ps"]
} -result {{1003 {4 slews but 5 values of ro_fall_ohm}} {1003 {4 slews but 3 values of b_rise_ps}}}

test repeaters-model-one-slew {one slew fails and two pass} -body {
  set one [rep_entry negative_unate {10} {1000} {900} {5} {4} 4.5]
  set two [rep_entry negative_unate {10 20} {1000 1100} {900 950} {5 7} {4 6} 4.5]
  list [failure { rcwdrv::repeater_model inv $one } "1 slews"] \
       [llength [dict get [rcwdrv::repeater_model inv $two] slews]]
} -result {{1003 {1 slews}} 2}

test repeaters-model-slews {equal, falling and zero slews fail, slews 1e-6 ps apart pass} -body {
  list [failure { rcwdrv::repeater_model inv [rep_with $good slews_ps {10 20 20 80}] } "20 ps follows 20 ps"] \
       [failure { rcwdrv::repeater_model inv [rep_with $good slews_ps {10 40 20 80}] } "20 ps follows 40 ps"] \
       [failure { rcwdrv::repeater_model inv [rep_with $good slews_ps {0 20 40 80}] } "0 ps follows"] \
       [llength [dict get [rcwdrv::repeater_model inv [rep_with $good slews_ps {10 20 20.000001 80}]] slews]]
} -result {{1004 {20 ps follows 20 ps}} {1004 {20 ps follows 40 ps}} {1004 {0 ps follows}} 4}

test repeaters-model-resistance {a zero or negative Ro and a zero Co fail, 1e-6 ohm and 1e-6 fF pass} -body {
  list [failure { rcwdrv::repeater_model inv [rep_with $good ro_rise_ohm {1000 1100 0 1700}] } "ro_rise_ohm of cell inv holds 0,"] \
       [failure { rcwdrv::repeater_model inv [rep_with $good ro_fall_ohm {-900 950 1050 1250}] } "ro_fall_ohm of cell inv holds -900"] \
       [failure { rcwdrv::repeater_model inv [rep_with $good co_ff 0.0] } "co_ff of cell inv is 0.0"] \
       [dict get [rcwdrv::repeater_model inv [rep_with $good ro_rise_ohm {1000 1100 1e-6 1700}]] cell] \
       [near [dict get [rcwdrv::repeater_model inv [rep_with $good co_ff 1e-6]] co] 1e-21 1e-9]
} -result {{1005 {ro_rise_ohm of cell inv holds 0,}} {1005 {ro_fall_ohm of cell inv holds -900}} {1005 {co_ff of cell inv is 0.0}} inv ok}

test repeaters-model-kappa {kappa zero, negative, NaN or a word fails, 1e-9 and empty pass} -body {
  list [failure { rcwdrv::repeater_model inv $good 0.0 } "'0.0'"] \
       [failure { rcwdrv::repeater_model inv $good -0.9 } "'-0.9'"] \
       [failure { rcwdrv::repeater_model inv $good NaN } "'NaN'"] \
       [failure { rcwdrv::repeater_model inv $good fitted } "'fitted'"] \
       [dict get [rcwdrv::repeater_model inv $good 1e-9] kappa] \
       [dict get [rcwdrv::repeater_model inv $good ""] kappa]
} -result {{1006 '0.0'} {1006 '-0.9'} {1006 'NaN'} {1006 'fitted'} 1e-9 {}}

test repeaters-model-sense {a sense other than the two unate ones fails} -body {
  list [failure { rcwdrv::repeater_model xor [dict replace $good sense non_unate] } non_unate] \
       [failure { rcwdrv::repeater_model xor [dict replace $good sense ""] } "sense ''"]
} -result {{1007 non_unate} {1007 {sense ''}}}

test repeaters-model-arguments {a model without its keys, a bad edge, slew and count fail} -body {
  set model [rcwdrv::repeater_model inv $good 0.9]
  list [failure { rcwdrv::summary_at [dict remove $model co] rise 15e-12 } "no co"] \
       [failure { rcwdrv::summary_at "" rise 15e-12 } "no cell"] \
       [failure { rcwdrv::summary_at "a \{" rise 15e-12 } "not a repeater model"] \
       [failure { rcwdrv::summary_at $model up 15e-12 } "'up'"] \
       [failure { rcwdrv::summary_at $model rise fast } "slew 'fast'"] \
       [failure { rcwdrv::stage_tau $model rise 15e-12 0 100.0 1e-15 } "h '0'"] \
       [failure { rcwdrv::repeater_chain $model 0 1.0 100.0 1e-15 rise } "k '0'"] \
       [failure { rcwdrv::repeater_delay $model 1.5 1.0 100.0 1e-15 } "k '1.5'"] \
       [failure { rcwdrv::repeater_search $model 100.0 -1e-15 } "cint '-1e-15'"]
} -result {{1014 {no co}} {1014 {no cell}} {1014 {not a repeater model}} {1008 'up'} {1011 {slew 'fast'}} {1011 {h '0'}}\
  {1012 {k '0'}} {1012 {k '1.5'}} {1011 {cint '-1e-15'}}}

################################################################
# Summary at a slew
################################################################

# 25 ps is a quarter of the way from 20 to 40 ps:
#   Ro rise 1100 + 0.25 x 200 = 1150, b rise 7 + 0.25 x 5 = 8.25 ps
#   Ro fall  950 + 0.25 x 100 =  975, b fall 6 + 0.25 x 3 = 6.75 ps
test repeaters-summary-middle {a slew inside the second interval, both edges} -body {
  set model [rcwdrv::repeater_model inv $good 0.9]
  set rise [rcwdrv::summary_at $model rise 25e-12]
  set fall [rcwdrv::summary_at $model fall 25e-12]
  list [within [dict get $rise ro] 1150.0 1e-9] [ps [dict get $rise b]] \
       [within [dict get $fall ro] 975.0 1e-9] [ps [dict get $fall b]]
} -result {ok 8.2500 ok 6.7500}

# 70 ps is three quarters of the way from 40 to 80 ps:
#   Ro rise 1300 + 0.75 x 400 = 1600, b rise 12 + 0.75 x 8 = 18 ps
#   Ro fall 1050 + 0.75 x 200 = 1200, b fall  9 + 0.75 x 6 = 13.5 ps
test repeaters-summary-last {a slew inside the last interval, both edges} -body {
  set model [rcwdrv::repeater_model inv $good 0.9]
  set rise [rcwdrv::summary_at $model rise 70e-12]
  set fall [rcwdrv::summary_at $model fall 70e-12]
  list [within [dict get $rise ro] 1600.0 1e-9] [ps [dict get $rise b]] \
       [within [dict get $fall ro] 1200.0 1e-9] [ps [dict get $fall b]]
} -result {ok 18.0000 ok 13.5000}

test repeaters-summary-ends {the first and last slews give the end values} -body {
  set model [rcwdrv::repeater_model inv $good 0.9]
  list [dict get [rcwdrv::summary_at $model rise 10e-12] ro] [dict get [rcwdrv::summary_at $model fall 80e-12] ro] \
       [ps [dict get [rcwdrv::summary_at $model fall 10e-12] b]] [ps [dict get [rcwdrv::summary_at $model rise 80e-12] b]]
} -result {1000.0 1250.0 4.0000 20.0000}

test repeaters-summary-off-grid {a slew just below or above the grid fails with the off-grid number} -body {
  set model [rcwdrv::repeater_model inv $good 0.9]
  set low [failure { rcwdrv::summary_at $model rise 9.999e-12 } 9.999 "10 to 80 ps" inv]
  set high [failure { rcwdrv::summary_at $model fall 80.001e-12 } 80 "10 to 80 ps" "output fall"]
  catch { rcwdrv::summary_at $model rise 5e-12 } message options
  list $low $high [dict get $options -errorcode] $rcwdrv::repeater_off_grid
} -result {{1009 9.999 {10 to 80 ps} inv} {1009 80 {10 to 80 ps} {output fall}} {RCWDRV 1009} 1009}

test repeaters-classic-resistance {the mean Ro at the middle slew, the second of four} -body {
  rcwdrv::classic_resistance [rcwdrv::repeater_model inv $good 0.9]
} -result 1025.0

################################################################
# Classic optimum
################################################################

# Ro 1000 ohm, Co 10 fF, Rint 1120 ohm, Cint 1 pF: Ro Co 10 ps and
# Rint Cint 1120 ps.
#   k   = sqrt(0.4 x 1120 / (0.7 x 10)) = sqrt(64) = 8
#   h   = sqrt(1000 x 1e-12 / (1120 x 1e-14)) = sqrt(89.2857) = 9.44911
#   T50 = 2.5 x sqrt(10 x 1120) ps = 2.5 x 105.8301 = 264.575 ps
test repeaters-classic {Bakoglu and Meindl's count, size and delay by hand} -body {
  set classic [rcwdrv::classic_repeaters 1000.0 10e-15 1120.0 1e-12]
  list [within [dict get $classic k] 8.0 1e-9] [near [dict get $classic h] 9.44911 1e-6] \
       [near [dict get $classic t50] 264.575e-12 1e-6]
} -result {ok ok ok}

test repeaters-classic-bad {a zero or garbled value fails} -body {
  list [failure { rcwdrv::classic_repeaters 0.0 10e-15 1120.0 1e-12 } "ro '0.0'"] \
       [failure { rcwdrv::classic_repeaters 1000.0 10e-15 Inf 1e-12 } "rint 'Inf'"]
} -result {{1011 {ro '0.0'}} {1011 {rint 'Inf'}}}

################################################################
# One stage
################################################################

# Ro rise 2000, Ro fall 1000 ohm, b rise 10, b fall 6 ps, Co 5 fF,
# kappa 0.8, h 4, Rw 400 ohm, Cw 100 fF, and transitions of 60 ps
# rising and 30 ps falling at every point. Each copy drives R = h Rw =
# 1600 ohm and C = Cw / h = 25 fF into CL = Co = 5 fF, so a = CL / C =
# 0.2 and
#   y1 = 30 fF
#   y2 = -R C^2 (1/3 + a + a^2) = -1e-24 x 0.573333 = -5.73333e-25
#   y3 = R^2 C^3 (2/15 + 2a/3 + 4a^2/3 + a^3) = 4e-35 x 0.328 = 1.312e-35
#   C2 = y2^2 / y3 = 25.0542 fF, C1 = 4.9458 fF, R2 C2 = -y3 / y2 = 22.8837 ps
#   rise: Tr = 60 / 0.6 = 100 ps, x = 0.228837, exp(-1/x) = 0.0126523,
#         1 - x (1 - exp(-1/x)) = 0.774058, Ceff = 24.3392 fF
#   fall: Tr = 50 ps, x = 0.457674, exp(-1/x) = 0.112482, 0.593806,
#         Ceff = 19.8231 fF
# The far end adds Rw (Cw / 2 + h Co) = 400 x 70 fF = 28 ps.
#   rise: delay 10 + ln2 x 2000 x 24.3392 fF + 28 = 10 + 33.7413 + 28
#         = 71.7413 ps
#         tau 60 + 400 x (50 + 20) fF = 88 ps, slew 70.4 ps
#   fall: delay 6 + ln2 x 1000 x 19.8231 fF + 28 = 6 + 13.7403 + 28
#         = 47.7403 ps
#         tau 30 + 28 = 58 ps, slew 46.4 ps
set grid {1 10 100 1000}
proc stage_model { sense {kappa 0.8} } {
  return [rep_constant $sense $::grid 2000 1000 10 6 5 $kappa {60 30}]
}

test repeaters-stage {delay, Ceff, tau and slew of one stage at each output edge} -body {
  set model [stage_model negative_unate]
  set rise [rcwdrv::repeater_stage $model rise 30e-12 4.0 400.0 100e-15]
  set fall [rcwdrv::repeater_stage $model fall 30e-12 4.0 400.0 100e-15]
  list [ps [dict get $rise delay]] [ps [dict get $rise tau]] [ps [dict get $rise slew]] [dict get $rise ro] \
       [ps [dict get $fall delay]] [ps [dict get $fall tau]] [ps [dict get $fall slew]] [ps [dict get $fall b]] \
       [ps [rcwdrv::stage_tau $model fall 30e-12 4.0 400.0 100e-15]] \
       [near [dict get $rise ceff] 24.3392e-15 1e-5] [near [dict get $fall ceff] 19.8231e-15 1e-5]
} -result {71.7413 88.0000 70.4000 2000.0 47.7403 58.0000 46.4000 6.0000 58.0000 ok ok}

test repeaters-stage-no-kappa {without kappa the delay and tau work and the slew fails} -body {
  set model [stage_model negative_unate ""]
  list [ps [rcwdrv::repeater_stage_delay $model rise 30e-12 4.0 400.0 100e-15]] \
       [ps [rcwdrv::stage_tau $model rise 30e-12 4.0 400.0 100e-15]] \
       [failure { rcwdrv::repeater_stage $model rise 30e-12 4.0 400.0 100e-15 } "no kappa"] \
       [failure { rcwdrv::ramp_slew $model 4.0 400.0 100e-15 rise } "no kappa"] \
       [failure { rcwdrv::repeater_search $model 800.0 200e-15 } "no kappa"]
} -result {71.7413 88.0000 {1010 {no kappa}} {1010 {no kappa}} {1010 {no kappa}}}

# The summary alone still gives tau and the slew, but no delay.
test repeaters-stage-no-tables {without tables tau and the slew work and every delay fails} -body {
  set model [rcwdrv::repeater_model inv [rep_entry negative_unate $grid {2000 2000 2000 2000} {1000 1000 1000 1000} \
                                          {10 10 10 10} {6 6 6 6} 5] 0.8]
  list [ps [rcwdrv::stage_tau $model rise 30e-12 4.0 400.0 100e-15]] \
       [ps [rcwdrv::ramp_slew $model 4.0 400.0 100e-15 fall]] \
       [dict get [rcwdrv::summary_at $model fall 30e-12] ro] \
       [failure { rcwdrv::repeater_stage_delay $model rise 30e-12 4.0 400.0 100e-15 } "no characterised tables" inv] \
       [failure { rcwdrv::repeater_stage $model rise 30e-12 4.0 400.0 100e-15 } "no characterised tables"] \
       [failure { rcwdrv::repeater_chain $model 2 4.0 800.0 200e-15 rise } "no characterised tables"] \
       [failure { rcwdrv::repeater_search $model 800.0 200e-15 } "no characterised tables"] \
       [failure { rcwdrv::table_delay $model rise 30e-12 10e-15 } "no characterised tables"] \
       [failure { rcwdrv::effective_capacitance $model rise 30e-12 100.0 10e-15 0.0 } "no characterised tables"]
} -result {88.0000 46.4000 1000.0 {1026 {no characterised tables} inv} {1026 {no characterised tables}}\
  {1026 {no characterised tables}} {1026 {no characterised tables}} {1026 {no characterised tables}}\
  {1026 {no characterised tables}}}

################################################################
# Chains of two stages
################################################################

proc stage_rows { chain } {
  lmap stage [dict get $chain stages] {
    list [dict get $stage extra] [dict get $stage input_edge] [ps [dict get $stage input_slew]] \
      [dict get $stage output_edge] [ps [dict get $stage delay]] [ps [dict get $stage output_slew]]
  }
}

proc chain_row { chain } {
  list [dict get $chain ramp_edge] [ps [dict get $chain ramp]] [ps [dict get $chain delay]] \
    [dict get $chain end_edge] [ps [dict get $chain estimate]] [dict get $chain rw] \
    [format %.4f [expr {[dict get $chain cw] * 1e15}]]
}

# Rint 800 ohm, Cint 200 fF in k = 2 segments of 400 ohm and 100 fF.
# A rising edge at in1 is made by the extra stage from a falling ramp,
# whose settled slew is the output slew of a falling stage, 46.4 ps.
#   extra   fall 46.4 -> rise 71.7413 ps, 70.4
#   stage 1 rise 70.4 -> fall 47.7403 ps, 46.4
#   stage 2 fall 46.4 -> rise 71.7413 ps, 70.4
#   delay 119.4817 ps, estimate adds the extra stage and an end stage
#   (rise input, 47.7403 ps) for 238.9633 ps
test repeaters-chain-inverting {two inverting stages by hand, slews carried} -body {
  set model [stage_model negative_unate]
  set chain [rcwdrv::repeater_chain $model 2 4.0 800.0 200e-15 rise]
  list [chain_row $chain] {*}[stage_rows $chain]
} -result {{fall 46.4000 119.4817 rise 238.9633 400.0 100.0000}\
  {1 fall 46.4000 rise 71.7413 70.4000} {0 rise 70.4000 fall 47.7403 46.4000} {0 fall 46.4000 rise 71.7413 70.4000}}

test repeaters-chain-inverting-fall {the falling chain starts from a rising ramp} -body {
  set model [stage_model negative_unate]
  set chain [rcwdrv::repeater_chain $model 2 4.0 800.0 200e-15 fall]
  list [chain_row $chain] {*}[stage_rows $chain]
} -result {{rise 70.4000 119.4817 fall 238.9633 400.0 100.0000}\
  {1 rise 70.4000 fall 47.7403 46.4000} {0 fall 46.4000 rise 71.7413 70.4000} {0 rise 70.4000 fall 47.7403 46.4000}}

# A buffer keeps the edge, so the rising chain is three rising stages
# and the falling one three falling stages:
#   rise delay 2 x 71.741305 = 143.4826 ps, estimate 4 x 71.741305 = 286.9652 ps
#   fall delay 2 x 47.740347 = 95.4807 ps, estimate 190.9614 ps
#   mean delay 119.4817 ps
test repeaters-chain-buffer {two non-inverting stages by hand, both edges and the mean} -body {
  set model [stage_model positive_unate]
  set chains [rcwdrv::repeater_delay $model 2 4.0 800.0 200e-15]
  list [chain_row [dict get $chains rise]] [stage_rows [dict get $chains rise]] \
       [chain_row [dict get $chains fall]] [ps [dict get $chains delay]]
} -result {{rise 70.4000 143.4826 rise 286.9652 400.0 100.0000}\
  {{1 rise 70.4000 rise 71.7413 70.4000} {0 rise 70.4000 rise 71.7413 70.4000} {0 rise 70.4000 rise 71.7413 70.4000}}\
  {fall 46.4000 95.4807 fall 190.9614 400.0 100.0000} 119.4817}

# With b = b0 + 0.5 x slew in the summary and the tables, each stage
# adds half its own input slew:
#   extra   fall 46.4 -> rise 71.7413 + 23.2 = 94.9413 ps
#   stage 1 rise 70.4 -> fall 47.7403 + 35.2 = 82.9403 ps
#   stage 2 fall 46.4 -> rise 94.9413 ps
test repeaters-chain-slew-intercept {an intercept linear in slew takes each stage's own input slew} -body {
  set b_rise [lmap slew $grid {expr {10 + 0.5 * $slew}}]
  set b_fall [lmap slew $grid {expr {6 + 0.5 * $slew}}]
  set model [rep_model negative_unate $grid {2000 2000 2000 2000} {1000 1000 1000 1000} $b_rise $b_fall 5 0.8 {60 30}]
  set chain [rcwdrv::repeater_chain $model 2 4.0 800.0 200e-15 rise]
  list [ps [dict get $chain delay]] [lmap stage [dict get $chain stages] {ps [dict get $stage delay]}]
} -result {177.8817 {94.9413 82.9403 94.9413}}

test repeaters-chain-segment {Rw and Cw are the line over k} -body {
  set chain [rcwdrv::repeater_chain [stage_model negative_unate] 3 4.0 900.0 300e-15 rise]
  list [dict get $chain rw] [format %.6f [expr {[dict get $chain cw] * 1e15}]] [dict get $chain k] \
       [llength [dict get $chain stages]]
} -result {300.0 100.000000 3 4}

################################################################
# Settled ramp slew
################################################################

# A buffer at h 1 with Rw 100 ohm, Cw 50 fF, Co 10 fF and kappa 1, where
# Ro = R0 + 15 ohm/ps x slew, gives
#   slew_out = 60 fF x Ro + 100 x 35 fF = 0.06 R0 ps + 3.5 ps + 0.9 slew_in
# so the slew settles to 10 x (0.06 R0 + 3.5) ps from the middle slew of
# 100 ps, with the step shrinking by 0.9 a stage. The test at stage n is
# 0.9^(n-1) x 0.1 x |100 - s*| <= 1e-6 s*.
#   R0 185: s* 146 ps, r = 46/146 = 0.3151, passes at n = 100 (0.930e-6)
#           and not at n = 99 (1.033e-6)
#   R0 200: s* 155 ps, r = 55/155 = 0.3548, not at n = 100 (1.047e-6)
proc settle_model { sense r_rise r_fall per_ps } {
  set slews {1 100 1e6}
  set ro_rise [lmap slew $slews {expr {$r_rise + $per_ps * $slew}}]
  set ro_fall [lmap slew $slews {expr {$r_fall + $per_ps * $slew}}]
  return [rcwdrv::repeater_model settle [rep_entry $sense $slews $ro_rise $ro_fall {1 1 1} {1 1 1} 10] 1.0]
}

test repeaters-ramp-settles {a buffer whose slew settles at the hundredth stage} -body {
  near [rcwdrv::ramp_slew [settle_model positive_unate 185.0 185.0 15.0] 1.0 100.0 50e-15 rise] 146e-12 1e-5
} -result ok

test repeaters-ramp-unsettled {a buffer that needs a hundred and one stages fails} -body {
  failure { rcwdrv::ramp_slew [settle_model positive_unate 200.0 200.0 15.0] 1.0 100.0 50e-15 rise } \
    "did not settle in 100 stages"
} -result {1013 {did not settle in 100 stages}}

# An inverter with Ro rise 1000 + 5 ohm/ps x slew and Ro fall 500 + 5
# ohm/ps x slew, same wire: a rising stage gives 63.5 + 0.3 slew_in and
# a falling one 33.5 + 0.3 slew_in (ps). The rising slew x and falling
# slew y meet x = 63.5 + 0.3 y and y = 33.5 + 0.3 x:
#   x = (63.5 + 0.3 x 33.5) / (1 - 0.09) = 80.8242 ps, y = 57.7473 ps
test repeaters-ramp-inverting {an inverter's rising and falling ramps by hand} -body {
  set model [settle_model negative_unate 1000.0 500.0 5.0]
  list [ps [rcwdrv::ramp_slew $model 1.0 100.0 50e-15 rise]] [ps [rcwdrv::ramp_slew $model 1.0 100.0 50e-15 fall]]
} -result {80.8242 57.7473}

test repeaters-ramp-off-grid {a ramp that leaves the grid fails with the off-grid number} -body {
  failure { rcwdrv::ramp_slew [settle_model positive_unate 185.0 185.0 15.0] 1.0 100.0 50e-9 rise } "outside its grid"
} -result {1009 {outside its grid}}

################################################################
# Count and size search
################################################################

# With constant data, unshielded lines (Ceff = Cw / h + Co) and kappa 1
# a stage takes b + ln2 Ro (Cw / h + Co) + Rw (Cw / 2 + h Co), so the
# line's delay is
#   D(k) = k A + B / k + ln2 Ro Cint / h + Rint Co h
# with A = b + ln2 Ro Co and B = 0.5 Rint Cint. Ro 1000 ohm, Co 10 fF
# and b 20 ps give A = 26.9315 ps; h is 1, Cint 1 pF and Rint sets B / A.
set wide {1 1e3 1e6}
proc count_case { ratio } {
  set a [expr {20e-12 + $::ln2 * 1000.0 * 10e-15}]
  set rint [expr {$ratio * $a / (0.5 * 1e-12)}]
  set model [rep_constant negative_unate $::wide 1000 1000 20 20 10 1.0]
  set found [rcwdrv::repeater_search $model $rint 1e-12 1]
  set k [dict get $found k]
  set expected [expr {$k * $a + $ratio * $a / $k + $::ln2 * 1000.0 * 1e-12 + $rint * 10e-15}]
  list $k [dict get $found n] [near [dict get $found delay_real] $expected 1e-9] \
    [near [dict get $found delay] $expected 1e-9] [llength [dict get $found curve]]
}

# B = 10 A: D(2) 7 A, D(3) 6.333 A, D(4) 6.5 A, so k 3 with k 2 worse
# than k 4; the search stops at k 6, three counts past the best.
test repeaters-search-three-of-four {k 3 is least and k 2 is worse than k 4} -body {
  count_case 10.0
} -result {3 1 ok ok 6}

# B = 7 A: D(2) 5.5 A, D(3) 5.333 A, D(4) 5.75 A, so k 3 with k 4 worse
# than k 2.
test repeaters-search-three-of-two {k 3 is least and k 4 is worse than k 2} -body {
  count_case 7.0
} -result {3 1 ok ok 6}

# B = 1.5 A: D(1) 2.5 A and D(2) 2.75 A. B = 2.5 A: D(1) 3.5 A and D(2)
# 3.25 A, so k 2 once B passes 2 A.
test repeaters-search-short {a short line takes one stage, one just longer two} -body {
  list [count_case 1.5] [count_case 2.5]
} -result {{1 1 ok ok 4} {2 1 ok ok 5}}

# B = 61^2 A puts the least at k 61, decided at k 64. B = 62^2 A puts it
# at k 62, which the limit of 64 counts cannot decide.
test repeaters-search-stage-limit {the least at k 61 passes, at k 62 the search fails} -body {
  list [count_case 3721.0] \
       [failure { count_case 3844.0 } "still falling" "best k 62"]
} -result {{61 1 ok ok 64} {1017 {still falling} {best k 62}}}

# With constant data dD/dh = Rint Co - ln2 Ro Cint / h^2 = 0 gives
#   h = sqrt(ln2 Ro Cint / (Rint Co)) = sqrt(ln2 x 200) = 11.7741
# between the coarse sizes 11.31 and 13.45. With b 40 ps, A = 46.9315 ps
# and B = 1000 ps give k 5 (D(4) 437.7, D(5) 434.7, D(6) 448.3 ps plus
# the size terms). At that size the delay is
#   5 A + B / 5 + 2 sqrt(ln2 Ro Cint Rint Co) = 434.657 + 235.483 = 670.140 ps
# and at n = 12 the size terms are (ln2 x 2000 / 12 + 10 x 12) ps.
test repeaters-search-size {the size search finds dD/dh = 0 between coarse points} -body {
  set model [rep_constant negative_unate $wide 1000 1000 40 40 10 1.0]
  set found [rcwdrv::repeater_search $model 1000.0 2e-12]
  set a [expr {40e-12 + $ln2 * 1e-11}]
  set at_n [expr {5 * $a + 200e-12 + ($ln2 * 2000.0 / 12 + 120.0) * 1e-12}]
  list [dict get $found k] [near [dict get $found h] [expr {sqrt($ln2 * 200.0)}] 1e-4] [dict get $found n] \
       [near [dict get $found delay_real] 670.140e-12 1e-5] [near [dict get $found delay] $at_n 1e-9] \
       [dict get $found skipped]
} -result {5 ok 12 ok ok 0}

# Cint 2.3409 pF / ln2 = 3.37721 pF moves the optimum to sqrt(234.09) =
# 15.3, below the nearest coarse size of 16, so the refinement must look
# below it too.
test repeaters-search-size-below {an optimum just below the best coarse size} -body {
  set model [rep_constant negative_unate $wide 1000 1000 40 40 10 1.0]
  set found [rcwdrv::repeater_search $model 1000.0 [expr {2.3409e-12 / $ln2}]]
  list [near [dict get $found h] 15.3 1e-4] [dict get $found n]
} -result {ok 15}

# Cint 336.4 fF puts the least tau at h = sqrt(33.64) = 5.8. At k 1 the
# slew is tau = 336.4 / h + 10 + 168.2 + 10 h ps = 294.2 + 116 (cosh u - 1)
# ps with u = ln(h / 5.8), so a grid ending at 294.57 ps keeps only
# |u| <= 0.08: the coarse size 5.66 and the whole size 6, but neither 4
# nor 8. The tables take Ro / ln2 as their resistance, so a stage takes
# b + Ro (Cw / h + Co) + Rw (Cw / 2 + h Co) and the least delay is at
# h = 5.8 too. There A = b + Ro Co = 110 ps with b 100 ps, and B = 0.5
# Rint Cint = 168.2 ps, so D(1) = 278.2 ps and D(2) = 304.1 ps plus the
# size terms of 116 ps. k 1 is 25.9 ps ahead of k 2, and a grid of nine
# coarse sizes would miss it.
test repeaters-search-narrow {a narrow window of sizes on the grid is found} -body {
  set slews {1 100 294.57}
  set entry [rep_entry negative_unate $slews {1000 1000 1000} {1000 1000 1000} {100 100 100} {100 100 100} 10]
  set ro [expr {1000 / $ln2}]
  set tables [rep_tables $slews {1e-3 1e5} [list $ro $ro $ro] [list $ro $ro $ro] {100 100 100} {100 100 100} {1e18 1e18}]
  set model [rcwdrv::repeater_model narrow $entry 1.0 $tables]
  set found [rcwdrv::repeater_search $model 1000.0 336.4e-15]
  list [dict get $found k] [near [dict get $found h] 5.8 1e-4] [dict get $found n] \
       [expr {[dict get $found skipped] > 0}]
} -result {1 ok 6 1}

# Rint 1 ohm and Cint 1.6 pF want h = sqrt(1000 x 1.6e-12 / 1e-14) = 400.
test repeaters-search-size-limit {a size over 256 stops at 256} -body {
  set model [rep_constant negative_unate $wide 1000 1000 40 40 10 1.0]
  set found [rcwdrv::repeater_search $model 1.0 1.6e-12]
  list [dict get $found k] [near [dict get $found h] 256.0 1e-12] [dict get $found n]
} -result {1 ok 256}

# Ro 1000 ohm, Co 10 fF, Rint 1000 ohm, Cint 1 pF, b 100 ps, h 1.4:
# tau at k 1 is 1238 ps, at k 2 499.1 ps (640 ps with one copy), at k 3
# 308.3 ps. A = 106.93 ps and B = 500 ps make k 2 the least of k 2 and
# up (D(2) 463.9, D(3) 487.5 ps plus the size terms). At k 2 the size
# terms add (ln2 x 1000 / 1.4 + 10 x 1.4) ps = 509.1 ps.
proc size_case { top } {
  set model [rep_constant negative_unate [list 1 100 $top] 1000 1000 100 100 10 1.0]
  return [rcwdrv::repeater_search $model 1000.0 1e-12 1.4]
}

test repeaters-search-skipped {off-grid counts are skipped and counted} -body {
  set found [size_case 650]
  set a [expr {100e-12 + $ln2 * 1e-11}]
  set expected [expr {2 * $a + 250e-12 + ($ln2 * 1000.0 / 1.4 + 14.0) * 1e-12}]
  set curve [dict get $found curve]
  list [dict get $found k] [dict get $found h] [dict get $found n] [dict get $found skipped] \
       [dict get [lindex $curve 0] delay] [near [dict get [lindex $curve 1] delay] $expected 1e-9] \
       [near [dict get $found delay_real] $expected 1e-9]
} -result {2 1.4 1 1 {} ok ok}

test repeaters-search-skipped-none {a grid up to 1240 ps keeps k 1 and skips nothing} -body {
  dict get [size_case 1240] skipped
} -result 0

test repeaters-search-rounded-off-grid {a size on the grid whose whole copies leave it fails} -body {
  failure { size_case 550 } "h 1.4" "not with 1 whole copies"
} -result {1016 {h 1.4} {not with 1 whole copies}}

test repeaters-search-none {no feasible candidate fails} -body {
  set model [rep_constant negative_unate {1 2} 1000 1000 100 100 10 1.0]
  list [failure { rcwdrv::repeater_search $model 1000.0 1e-12 } "no count from 1 to 64" "off the grid"] \
       [failure { rcwdrv::repeater_search $model 1000.0 1e-12 1 } "no count from 1 to 64"]
} -result {{1015 {no count from 1 to 64} {off the grid}} {1015 {no count from 1 to 64}}}

################################################################
# Neighbours
################################################################

proc neighbour_rows { neighbours } {
  lmap entry $neighbours {list [dict get $entry name] [dict get $entry k] [dict get $entry n]}
}

test repeaters-neighbours-sized {a sized chain has five neighbours in order} -body {
  neighbour_rows [rcwdrv::repeater_neighbours 3 10 10.3 1]
} -result {{chosen 3 10} {k-1 2 10} {k+1 4 10} {h/sqrt2 3 7} {h*sqrt2 3 15}}

test repeaters-neighbours-unsized {an unsized chain at k 1 has no k-1 and no size neighbours} -body {
  list [neighbour_rows [rcwdrv::repeater_neighbours 1 5 5.2 0]] \
       [neighbour_rows [rcwdrv::repeater_neighbours 2 5 5.2 0]]
} -result {{{chosen 1 5} {k+1 2 5}} {{chosen 2 5} {k-1 1 5} {k+1 3 5}}}

test repeaters-neighbours-duplicates {size neighbours equal to the chosen chain are dropped} -body {
  list [neighbour_rows [rcwdrv::repeater_neighbours 2 1 1.0 1]] \
       [neighbour_rows [rcwdrv::repeater_neighbours 2 1 1.1 1]] \
       [neighbour_rows [rcwdrv::repeater_neighbours 1 1 0.6 1]]
} -result {{{chosen 2 1} {k-1 1 1} {k+1 3 1}} {{chosen 2 1} {k-1 1 1} {k+1 3 1} {h*sqrt2 2 2}}\
  {{chosen 1 1} {k+1 2 1}}}

test repeaters-neighbours-bad {a zero count, a fractional size count and a bad flag fail} -body {
  list [failure { rcwdrv::repeater_neighbours 0 5 5.0 1 } "k '0'"] \
       [failure { rcwdrv::repeater_neighbours 2 2.5 2.5 1 } "n '2.5'"] \
       [failure { rcwdrv::repeater_neighbours 2 5 5.0 yes } "'yes'"]
} -result {{1012 {k '0'}} {1012 {n '2.5'}} {1012 'yes'}}

################################################################
# Slew factor
################################################################

# tau 10, 20, 40 ps against slews 9, 22, 37 ps:
#   kappa = (90 + 440 + 1480) / (100 + 400 + 1600) = 2010 / 2100 = 0.957143
#   residuals 9 - 9.57143, 22 - 19.14286, 37 - 38.28571 ps
#   = 6.349 %, 12.987 % and 3.475 % of the slew, worst 12.987 %
proc kappa_points { pairs } {
  lmap {tau slew} $pairs {dict create tau [expr {$tau * 1e-12}] slew [expr {$slew * 1e-12}]}
}

test repeaters-kappa-hand {three points by hand} -body {
  set fit [rcwdrv::fit_kappa [kappa_points {10 9 20 22 40 37}]]
  list [near [dict get $fit kappa] 0.957143 1e-6] [format %.3f [dict get $fit worst_pct]]
} -result {ok 12.987}

test repeaters-kappa-order {the worst residual first or last gives the same fit} -body {
  set first [rcwdrv::fit_kappa [kappa_points {20 22 10 9 40 37}]]
  set last [rcwdrv::fit_kappa [kappa_points {10 9 40 37 20 22}]]
  list [format %.6f [dict get $first kappa]] [format %.3f [dict get $first worst_pct]] \
       [format %.6f [dict get $last kappa]] [format %.3f [dict get $last worst_pct]]
} -result {0.957143 12.987 0.957143 12.987}

test repeaters-kappa-count {one point fails and two pass} -body {
  list [failure { rcwdrv::fit_kappa [kappa_points {10 9}] } "two points"] \
       [failure { rcwdrv::fit_kappa {} } "two points"] \
       [format %.6f [dict get [rcwdrv::fit_kappa [kappa_points {10 9 20 18}]] kappa]]
} -result {{1018 {two points}} {1018 {two points}} 0.900000}

test repeaters-kappa-values {a zero, negative, NaN or missing value fails, 1e-18 passes} -body {
  list [failure { rcwdrv::fit_kappa [kappa_points {10 9 20 0}] } "slew '0.0'"] \
       [failure { rcwdrv::fit_kappa [kappa_points {-10 9 20 18}] } "tau '-1e-11'"] \
       [failure { rcwdrv::fit_kappa [list [dict create tau NaN slew 1e-12] [dict create tau 1e-12 slew 1e-12]] } \
          "tau 'NaN'"] \
       [failure { rcwdrv::fit_kappa [list [dict create tau 1e-12] [dict create tau 1e-12 slew 1e-12]] } \
          "not a dict of slew and tau"] \
       [failure { rcwdrv::fit_kappa {garbled "point \{" list} } "point 'garbled'"] \
       [failure { rcwdrv::fit_kappa "\{tau 1e-12 slew 1e-12\} \{" } "two points"] \
       [failure { rcwdrv::fit_kappa {{tau 1e-12 slew} {tau 1e-12 slew 1e-12}} } "not a dict"] \
       [format %.3f [dict get [rcwdrv::fit_kappa [list [dict create tau 1e-18 slew 1e-18] \
                                                   [dict create tau 2e-18 slew 2e-18]]] kappa]]
} -result {{1019 {slew '0.0'}} {1019 {tau '-1e-11'}} {1019 {tau 'NaN'}} {1019 {not a dict of slew and tau}}\
  {1019 {point 'garbled'}} {1018 {two points}} {1019 {not a dict}} 1.000}

################################################################
# Limits
################################################################

test repeaters-variables {unit cells, counts and bounds} -body {
  list [dict get $rcwdrv::repeater_unit sky130A] [dict get $rcwdrv::repeater_unit ihp-sg13g2] \
       $rcwdrv::repeater_sections $rcwdrv::repeater_bound_pct $rcwdrv::repeater_neighbour_pct \
       $rcwdrv::repeater_max_stages $rcwdrv::repeater_max_size $rcwdrv::repeater_kappa_lengths
} -result {sky130_fd_sc_hd__inv_2 sg13g2_inv_1 20 10.0 5.0 64 256 {350.0 700.0 1300.0 2200.0}}

cleanupTests

################################################################
# Best neighbour
################################################################

test repeaters-best-neighbour-order {the fastest neighbour wins in either order, never the chosen chain} -body {
  list [rcwdrv::best_neighbour [dict create chosen 1e-10 k-1 3e-10 k+1 2e-10]] \
       [rcwdrv::best_neighbour [dict create chosen 1e-10 k+1 2e-10 k-1 3e-10]] \
       [rcwdrv::best_neighbour [dict create k+1 2.0001e-10 chosen 1e-10 k-1 2e-10]]
} -result {k+1 k+1 k-1}

test repeaters-best-neighbour-bad {no neighbour or a garbled delay fails} -body {
  list [failure { rcwdrv::best_neighbour [dict create chosen 1e-10] } "no neighbour"] \
       [failure { rcwdrv::best_neighbour [dict create chosen 1e-10 k+1 0.0] } k+1] \
       [failure { rcwdrv::best_neighbour [dict create chosen 1e-10 k+1 slow] } slow]
} -result {{1067 {no neighbour}} {1067 k+1} {1067 slow}}

################################################################
# Chain of an expression
################################################################

# Each ramp edge keeps the slew that its own input edge settled to, so
# the edges must not trade places.
test repeaters-chain-of {the chain takes the rise chain's ramp first and the fall chain's second} -body {
  set chains [dict create \
      rise [dict create rw 10.0 cw 1e-15 ramp 2e-11 ramp_edge fall estimate 1e-10] \
      fall [dict create rw 10.0 cw 1e-15 ramp 3e-11 ramp_edge rise estimate 2e-10]]
  set chain [rcwdrv::chain_of c0 3 4 $chains]
  list [dict get $chain ramp] [dict get $chain ramp_second] [dict get $chain ramp_edge] \
       [dict get $chain estimate] [dict get $chain k] [dict get $chain n]
} -result {2e-11 3e-11 fall 2e-10 3 4}

################################################################
# Slew factor file
################################################################

proc rep_kappa_file { text } {
  return [put_text [file join $rcwtest::scratch repeaters_kappa repeaters.json] $text]
}

test repeaters-kappa-file {a good file gives each cell's kappa} -body {
  set path [rep_kappa_file {{"kit": "sky130A", "corner": "tt_025C_1v80", "layer": "met3",
    "cells": {"case_inv": {"kappa": 0.93}}}}]
  set values [rcwdrv::read_repeaters_json $path sky130A tt_025C_1v80]
  rcwdrv::cell_kappa $values $path case_inv
} -result 0.93

test repeaters-kappa-file-bad {a missing, garbled or foreign file, or a bad kappa, fails} -body {
  set good {"kit": "sky130A", "corner": "tt_025C_1v80", "layer": "met3"}
  list [failure { rcwdrv::read_repeaters_json [file join $rcwtest::scratch none.json] sky130A tt_025C_1v80 } \
          none.json fit_repeaters] \
       [failure { rcwdrv::read_repeaters_json [rep_kappa_file "\{$good, \"cells\": "] sky130A tt_025C_1v80 } \
          "not a JSON object"] \
       [failure { rcwdrv::read_repeaters_json [rep_kappa_file "\{$good\}"] sky130A tt_025C_1v80 } "no cells"] \
       [failure { rcwdrv::read_repeaters_json [rep_kappa_file "\{$good, \"cells\": \{\}\}"] sky130A tt_125C_1v80 } \
          "corner tt_025C_1v80, not tt_125C_1v80"] \
       [failure { rcwdrv::cell_kappa [dict create cells {}] x.json case_inv } "no kappa of case_inv"] \
       [failure { rcwdrv::cell_kappa [dict create cells {case_inv {kappa 0}}] x.json case_inv } "kappa '0'"] \
       [failure { rcwdrv::cell_kappa [dict create cells {case_inv {kappa fast}}] x.json case_inv } "kappa 'fast'"]
} -result {{1062 none.json fit_repeaters} {1063 {not a JSON object}} {1063 {no cells}} {1063 {corner tt_025C_1v80, not tt_125C_1v80}} {1064 {no kappa of case_inv}} {1063 {kappa '0'}} {1063 {kappa 'fast'}}}

################################################################
# Commands, bad input
################################################################

set small [file_text [case drivers_small.json]]

proc rep_report { args } {
  need_layers sky130A
  with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 $::small] [list report_repeaters -kit sky130A {*}$args]
}

test repeaters-report-bad-input {a bad layer, length, kit or cell fails before any run} -body {
  need_layers sky130A
  list [failure { rep_report -line met9 -length 1000 } met9] \
       [failure { rep_report -line met3 -length 0 } -length] \
       [failure { rep_report -line met3 -length -5 } -length] \
       [failure { report_repeaters -kit nokit -line met3 -length 1000 } nokit] \
       [failure { rep_report -line met3 -length 1000 -corner tt_025C_1v80 } sky130_fd_sc_hd__inv_2 "none close"] \
       [failure { rep_report -line met3 -length 1000 -cell case_weak } "left out" "1.20 of the bound"] \
       [failure { rep_report -line met3 -length 1000 -cell case_inv } repeaters.json fit_repeaters] \
       [failure { report_repeaters -kit sky130A -length 1000 } -line]
} -match glob -result {{6* met9} {107 -length} {107 -length} {2* nokit} {1066 sky130_fd_sc_hd__inv_2 {none close}} {1066 {left out} {1.20 of the bound}} {1062 repeaters.json fit_repeaters} {1* -line}}

test repeaters-report-no-kappa {a kappa file without the cell fails with its name} -body {
  need_layers sky130A
  with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 $::small] {
    put_text [file join $rcwdrv::spice::build_dir sky130A tt_025C_1v80 repeaters.json] \
      {{"kit": "sky130A", "corner": "tt_025C_1v80", "layer": "met3", "cells": {"case_buffer": {"kappa": 0.9}}}}
    failure { report_repeaters -kit sky130A -line met3 -length 1000 -cell case_inv } "no kappa of case_inv"
  }
} -result {1064 {no kappa of case_inv}}

test repeaters-fit-no-drivers {fit_repeaters without a drivers.json or with no written driver fails} -body {
  need_layers sky130A
  list [with_drivers {tt_025C_1v80 25} {} { failure { fit_repeaters -kit sky130A -corner tt_025C_1v80 } drivers.json }] \
       [with_drivers {tt_025C_1v80 25} [list tt_025C_1v80 {{"kit": "sky130A", "corner": "tt_025C_1v80",
          "temperature_c": 25, "vdd_v": 1.8, "left_out": {"case_weak": "worst 1.20 of the bound (x)"}, "cells": {}}}] {
         failure { fit_repeaters -kit sky130A -corner tt_025C_1v80 } "no driver model"
       }] \
       [with_drivers {tt_025C_1v80 25} {} { failure { fit_repeaters -kit sky130A -corner tt_025C_1v80 -layer met9 } met9 }]
} -match glob -result {{954 drivers.json} {1061 {no driver model}} {6* met9}}
