################################################################
# report_repeaters.tcl  repeater report and its datasheet tables
################################################################

# bench limits and budget of the specification
set repeater_bound_pct     $rcwdrv::repeater_bound_pct
set repeater_neighbour_pct $rcwdrv::repeater_neighbour_pct
set repeater_budget_s      600.0

# cases of the bench, lengths in um
set sized_lengths_um {3000.0 10000.0}
set own_length_um    10000.0

# Figures that the files derive from others are compared with the
# report's own arithmetic to this share, because both keep full
# precision.
set derived_tolerance 1e-6

# names, and_list and close_to come from report_drivers.tcl, which is
# read first.

################################################################
# Readers
################################################################

proc derived { value computed } {
  global derived_tolerance
  return [expr {abs($value - $computed) <= $derived_tolerance * max(1.0, abs($value), abs($computed))}]
}

proc check_derived { where name value computed } {
  if { ![derived $value $computed] } {
    stop [format "%s: %s is %.6g, but its own figures give %.6g." $where $name $value $computed]
  }
}

proc check_stage { values path kit corner } {
  foreach {name value} [list kit $kit corner $corner] {
    if { [field $values $path $name] ne $value } {
      stop "$path: $name is '[dict get $values $name]', not $value."
    }
  }
}

proc mean { values } {
  return [expr {[sum $values] / [llength $values]}]
}

# slew factors of one kit and corner
proc read_fit { kit corner } {
  set path build/$kit/$corner/repeaters.json
  set values [read_json $path "run 'make' first."]
  check_stage $values $path $kit $corner
  set figures [read_numbers $values $path {temperature_c vdd_v}]
  dict set figures layer [field $values $path layer]
  dict set figures sections [count $values $path sections]

  dict for {cell entry} [named_entries $values $path cells] {
    set where "$path cell $cell"
    set fit [read_numbers $entry $where {kappa worst_pct}]
    if { !([dict get $fit kappa] > 0.0) } {
      stop "$where: kappa is [dict get $fit kappa], not a positive factor."
    }

    # single-stage points
    set points {}
    set index 0
    foreach point [entries $entry $where points] {
      set point_where "$where point [incr index]"
      set edge [field $point $point_where edge]
      if { $edge ni {rise fall} } {
        stop "$point_where: edge is '$edge', not rise or fall."
      }
      set figures_of_point [read_numbers $point $point_where {length_um input_slew_ps tau_ps slew_ps delay_ps
                                                              expression_ps}]
      dict set figures_of_point edge $edge
      dict with figures_of_point {
        foreach name {tau_ps slew_ps} {
          if { !([set $name] > 0.0) } {
            stop "$point_where: $name is [set $name], not a positive time."
          }
        }
        if { $delay_ps == 0.0 } {
          stop "$point_where: delay_ps is 0, so the expression has no relative error."
        }
        set error_pct [expr {100.0 * ($expression_ps - $delay_ps) / abs($delay_ps)}]
      }
      dict set figures_of_point error_pct $error_pct
      lappend points $figures_of_point
    }
    if { [llength $points] < 2 } {
      stop "$where has one point, and a fit needs two."
    }

    # least squares through the origin
    set product 0.0
    set square 0.0
    foreach point $points {
      set product [expr {$product + [dict get $point slew_ps] * [dict get $point tau_ps]}]
      set square [expr {$square + [dict get $point tau_ps] ** 2}]
    }
    check_derived $where kappa [dict get $fit kappa] [expr {$product / $square}]
    set worst 0.0
    foreach point $points {
      dict with point {
        set worst [expr {max($worst, 100.0 * abs($slew_ps - [dict get $fit kappa] * $tau_ps) / $slew_ps)}]
      }
    }
    check_derived $where worst_pct [dict get $fit worst_pct] $worst
    dict set fit points $points
    dict set figures cells $cell $fit
  }
  dict set figures path $path
  return $figures
}

# a case name from its cell, length and sizing
proc case_name { cell length_um sized } {
  return "${cell}_[format %g [expr {$length_um / 1000.0}]]mm[expr {$sized ? "_sized" : ""}]"
}

# chains that a case may hold, with their k and n
proc chain_shapes { k n h sized } {
  set shapes [dict create chosen [list $k $n] k+1 [list [expr {$k + 1}] $n]]
  if { $k > 1 } {
    dict set shapes k-1 [list [expr {$k - 1}] $n]
  }
  if { $sized } {
    dict set shapes h/sqrt2 [list $k [expr {max(1, round($h / sqrt(2.0)))}]]
    dict set shapes h*sqrt2 [list $k [expr {round($h * sqrt(2.0))}]]
  }
  return $shapes
}

proc read_case { entry where } {
  global repeater_bound_pct
  set case [dict create name [field $entry $where name] cell [field $entry $where cell] \
                sized [flag $entry $where sized] best [field $entry $where best]]
  set case [dict merge $case [read_numbers $entry $where {length_um rint_ohm cint_ff kappa h expression_ps
      simulated_ps classic_error_pct worst_share ratio}]]
  foreach name {k n} {
    set value [count $entry $where $name]
    if { $value < 1 } {
      stop "$where: $name is 0, not a count of one or more."
    }
    dict set case $name $value
  }
  dict set case classic [read_numbers [field $entry $where classic] "$where classic" {k h t50_ps}]
  set where "$where ([dict get $case name])"

  dict with case {
    set expected [case_name $cell $length_um $sized]
    if { $name ne $expected } {
      stop "$where: a case of $cell on $length_um um[expr {$sized ? ", sized," : ""}] is named $expected."
    }
    if { !$sized && $h != 1.0 } {
      stop "$where: h is $h, but a case that is not sized has h = 1."
    }
    if { $n != max(1, round($h)) } {
      stop "$where: n is $n, not h = $h rounded."
    }
    if { !($simulated_ps > 0.0) } {
      stop "$where: simulated_ps is $simulated_ps, not a positive delay."
    }
    set shapes [chain_shapes $k $n $h $sized]
  }

  # chains by name and edge
  set chains [dict create]
  set index 0
  foreach chain [entries $entry $where chains] {
    set chain_where "$where chain [incr index]"
    set chain_name [field $chain $chain_where chain]
    set edge [field $chain $chain_where edge]
    if { ![dict exists $shapes $chain_name] } {
      stop "$chain_where: chain is '$chain_name', not one of [join [dict keys $shapes] {, }]."
    }
    if { $edge ni {rise fall} } {
      stop "$chain_where: edge is '$edge', not rise or fall."
    }
    if { [dict exists $chains $chain_name $edge] } {
      stop "$chain_where: the $chain_name chain has a second $edge row."
    }
    set figures [dict create k [count $chain $chain_where k] n [count $chain $chain_where n]]
    if { [list [dict get $figures k] [dict get $figures n]] ne [dict get $shapes $chain_name] } {
      lassign [dict get $shapes $chain_name] shape_k shape_n
      stop "$chain_where: the $chain_name chain has k = [dict get $figures k] and n = [dict get $figures n],\
            not $shape_k and $shape_n."
    }
    set figures [dict merge $figures [read_numbers $chain $chain_where {expression_ps simulated_ps error_pct
                                                                        share}]]
    dict with figures {
      if { !($simulated_ps > 0.0) } {
        stop "$chain_where: simulated_ps is $simulated_ps, not a positive delay."
      }
      check_derived $chain_where error_pct $error_pct [expr {100.0 * ($expression_ps - $simulated_ps) / $simulated_ps}]
      check_derived $chain_where share $share \
          [expr {abs($expression_ps - $simulated_ps) / ($repeater_bound_pct / 100.0 * $simulated_ps)}]
    }
    dict set chains $chain_name $edge $figures
  }
  if { ![dict exists $chains chosen] } {
    stop "$where has no chosen chain."
  }
  dict for {chain_name edges} $chains {
    foreach edge {rise fall} {
      if { ![dict exists $edges $edge] } {
        stop "$where: the $chain_name chain has no $edge row."
      }
    }
  }
  dict set case chains $chains

  # means of both edges, and the fastest neighbour
  set means [dict create]
  dict for {chain_name edges} $chains {
    dict set means $chain_name [mean [lmap edge {rise fall} {dict get $edges $edge simulated_ps}]]
  }
  set chosen [dict get $means chosen]
  dict with case {
    check_derived $where expression_ps $expression_ps \
        [mean [lmap edge {rise fall} {dict get $chains chosen $edge expression_ps}]]
    check_derived $where simulated_ps $simulated_ps $chosen
    check_derived $where classic_error_pct $classic_error_pct \
        [expr {100.0 * ([dict get $classic t50_ps] - $simulated_ps) / $simulated_ps}]
    check_derived $where worst_share $worst_share \
        [tcl::mathfunc::max {*}[concat {*}[lmap {chain_name edges} $chains {
          lmap edge {rise fall} {dict get $edges $edge share}
        }]]]
    set neighbours [dict remove $means chosen]
    if { [dict size $neighbours] == 0 } {
      stop "$where has no neighbour of the chosen chain."
    }
    set fastest [tcl::mathfunc::min {*}[dict values $neighbours]]
    if { ![dict exists $neighbours $best] || [dict get $neighbours $best] != $fastest } {
      set names [lmap {chain_name value} $neighbours {expr {$value == $fastest ? $chain_name : [continue]}}]
      stop [format "%s: best is '%s', but the fastest neighbour is %s (%.6g ps)." $where $best \
                [join $names " or "] $fastest]
    }
    check_derived $where ratio $ratio [expr {$chosen / $fastest}]
  }
  dict with case {}
  dict set case error_pct [expr {100.0 * ($expression_ps - $simulated_ps) / $simulated_ps}]
  return $case
}

# results of the repeater bench at one kit and corner
proc read_repeater_bench { kit corner } {
  global repeater_bound_pct repeater_neighbour_pct
  set path build/repeaters/repeaters_${kit}_$corner.json
  set values [read_json $path "run 'make signoff' first."]
  check_stage $values $path $kit $corner
  foreach {name value} [list bound_pct $repeater_bound_pct neighbour_pct $repeater_neighbour_pct] {
    if { [number $values $path $name] != $value } {
      stop "$path: $name is [dict get $values $name], not the $value that the report states."
    }
  }
  set problems [names $values $path problems]
  if { $problems ne {} } {
    stop "$path lists problems, so the bench failed: [join $problems { }]"
  }
  set figures [read_numbers $values $path {temperature_c vdd_v}]
  dict set figures layer [field $values $path layer]
  dict set figures sections [count $values $path sections]
  set pending [names $values $path pending]

  set cases [dict create]
  set index 0
  foreach entry [entries $values $path cases] {
    set case [read_case $entry "$path case [incr index]"]
    set name [dict get $case name]
    if { [dict exists $cases $name] } {
      stop "$path lists the case $name twice."
    }
    dict set case pending [expr {$name in $pending}]
    dict set cases $name $case
  }
  foreach name $pending {
    if { ![dict exists $cases $name] } {
      stop "$path: pending names $name, which is not one of its cases."
    }
  }
  dict set figures cases $cases
  dict set figures pending $pending

  set where "$path runs"
  set runs [field $values $path runs]
  dict set figures runs [read_numbers $runs $where {cpu_seconds wall_seconds peak_kb}]
  foreach name {processes cached_blocks} {
    dict set figures runs $name [count $runs $where $name]
  }
  dict set figures path $path
  return $figures
}

################################################################
# Inputs
################################################################

set repeater_fits [dict create]
set repeater_benches [dict create]
foreach {kit corner config reference} $stages {
  set fit [read_fit $kit $corner]
  set bench [read_repeater_bench $kit $corner]
  set fit_path [dict get $fit path]
  set bench_path [dict get $bench path]

  # one stage in both files
  foreach name {temperature_c vdd_v} {
    if { [dict get $fit $name] != [dict get $bench $name] } {
      stop "$fit_path has $name [dict get $fit $name], but $bench_path has [dict get $bench $name]."
    }
  }

  # a slew factor for every written driver
  set written [lsort [dict keys [dict get $driver_results $kit/$corner cells]]]
  set fitted [lsort [dict keys [dict get $fit cells]]]
  if { $fitted ne $written } {
    stop "$fit_path fits kappa of [join $fitted {, }], but build/$kit/$corner/drivers.json writes\
          [join $written {, }]."
  }

  # the sized unit inverter and every cell on its own
  set sized_cases {}
  set own {}
  dict for {name case} [dict get $bench cases] {
    dict with case {
      if { ![dict exists $fit cells $cell] } {
        stop "$bench_path: the case $name is of $cell, which $fit_path does not fit."
      }
      if { ![close_to $kappa [dict get $fit cells $cell kappa] 1e-9] } {
        stop "$bench_path: the case $name has kappa $kappa, but $fit_path fits\
              [dict get $fit cells $cell kappa] for $cell."
      }
      if { $sized } {
        lappend sized_cases [list $cell $length_um]
      } elseif { $length_um != $own_length_um } {
        stop "$bench_path: the case $name is not sized, so it runs on [format %g $own_length_um] um,\
              not $length_um um."
      } else {
        lappend own $cell
      }
    }
  }
  set sized_cells [lsort -unique [lmap pair $sized_cases {lindex $pair 0}]]
  set lengths [lsort -real [lmap pair $sized_cases {lindex $pair 1}]]
  if { [llength $sized_cells] != 1 || [llength $lengths] != [llength $sized_lengths_um]
       || [lmap length $lengths {expr {double($length)}}] ne $sized_lengths_um } {
    stop "$bench_path has sized cases of [and_list $sized_cells] on [and_list $lengths] um, not of one\
          cell on [and_list $sized_lengths_um] um."
  }
  if { [lsort $own] ne $fitted } {
    stop "$bench_path runs [join [lsort $own] {, }] as their own repeaters, but $fit_path fits\
          [join $fitted {, }]."
  }

  dict set repeater_fits $kit/$corner $fit
  dict set repeater_benches $kit/$corner $bench
}

################################################################
# Sections of a kit and corner
################################################################

proc signed { value digits } {
  return [format "%+.${digits}f" $value]
}

proc case_lines { bench } {
  global repeater_bound_pct
  set rows {}
  dict for {name case} [dict get $bench cases] {
    dict with case {
      lappend rows [list $name $k [format %.2f $h] $n [format %.2f [dict get $classic k]] \
          [format %.2f [dict get $classic h]] [format %.1f [dict get $classic t50_ps]] [format %.1f $expression_ps] \
          [format %.1f $simulated_ps] [signed $error_pct 2] [signed $classic_error_pct 1] \
          [format %.3f $worst_share] [format %.4f $ratio] $best [expr {$pending ? "pending" : "gated"}]]
    }
  }
  set lines [list "### Cases" ""]
  lappend lines {*}[paragraph [format "Each case is a line of %s cut into k equal segments, each a ladder of %d\
      sections, with a repeater of n parallel copies of its cell before every segment. The cases ran at %g C\
      and %g V. The classic k, h and T50 are those of Bakoglu and Meindl and are not gated. The gated T50 is\
      the expression's delay at the chosen k and n, and the simulated delay that of the same chain at\
      transistor level, each the mean of both input edges. Each error is taken against the simulated delay.\
      The worst share is the largest error of the case's chains as a share of the specification's bound of\
      %g%%, and the ratio is the chosen chain's delay over that of its fastest neighbour." \
      [dict get $bench layer] [dict get $bench sections] [dict get $bench temperature_c] \
      [dict get $bench vdd_v] $repeater_bound_pct]]
  lappend lines ""
  lappend lines {*}[markdown_table {case k h n "classic k" "classic h" "classic T50 (ps)" "gated T50 (ps)"
                                    "simulated (ps)" "gated error (%)" "classic error (%)" "worst share"
                                    "chosen / best" "best neighbour" gate} $rows]

  lappend lines "" "### Chains"
  dict for {name case} [dict get $bench cases] {
    lappend lines "" "#### $name" ""
    dict with case {
      lappend lines {*}[paragraph [format "The line of %g um has a resistance of %.1f ohm and a capacitance of\
          %.1f fF, and kappa is %.4g." $length_um $rint_ohm $cint_ff $kappa]]
    }
    set rows {}
    dict for {chain_name edges} [dict get $case chains] {
      dict for {edge figures} $edges {
        lappend rows [list $chain_name [dict get $figures k] [dict get $figures n] $edge \
                          [format %.1f [dict get $figures expression_ps]] [format %.1f [dict get $figures simulated_ps]] \
                          [signed [dict get $figures error_pct] 2] [format %.3f [dict get $figures share]]]
      }
    }
    lappend lines ""
    lappend lines {*}[markdown_table {chain k n edge "expression (ps)" "simulated (ps)" "error (%)" share} $rows]
  }
  return $lines
}

# the row of the greatest value of a field, the first of equals
proc greatest { rows field } {
  set greatest [lindex $rows 0]
  foreach row [lrange $rows 1 end] {
    if { [dict get $row $field] > [dict get $greatest $field] } {
      set greatest $row
    }
  }
  return $greatest
}

################################################################
# Repeater report
################################################################

set lines {}
lappend lines "# Repeater report" ""
lappend lines {*}[paragraph "Generated by \`make report\` (flows/report.tcl) at commit $commit from the\
    repeaters.json of the main job (\`make\`, which runs flows/run.tcl) and the results of the repeater\
    bench (flows/repeaters.tcl) under \`make signoff\`. Do not edit."]

foreach {kit corner config reference} $stages {
  lappend lines "" "## $kit at $corner" ""
  lappend lines {*}[case_lines [dict get $repeater_benches $kit/$corner]]
}

# slew factors and single-stage delays
set kappa_rows {}
set delay_rows {}
foreach kit $kits {
  set cells {}
  foreach corner [kit_corners $kit] {
    lappend cells {*}[dict keys [dict get $repeater_fits $kit/$corner cells]]
  }
  foreach cell [lsort -unique $cells] {
    foreach corner [kit_corners $kit] {
      set fit [dict get $repeater_fits $kit/$corner]
      if { ![dict exists $fit cells $cell] } {
        continue
      }
      set points [dict get $fit cells $cell points]
      lappend kappa_rows [list $cell $corner [format %.4f [dict get $fit cells $cell kappa]] \
          [format %.2f [dict get $fit cells $cell worst_pct]] [llength $points] [dict get $fit layer]]
      set worst [lindex $points 0]
      foreach point [lrange $points 1 end] {
        if { abs([dict get $point error_pct]) > abs([dict get $worst error_pct]) } {
          set worst $point
        }
      }
      dict with worst {
        lappend delay_rows [list $cell $corner [llength $points] [signed $error_pct 2] $edge [format %g $length_um] \
            [format %.1f $input_slew_ps] [format %.1f $delay_ps] [format %.1f $expression_ps]]
      }
    }
  }
}
lappend lines "" "## Slew factor" ""
lappend lines {*}[paragraph "The output slew of a stage (20% to 80%) is taken as kappa times the Elmore\
    constant of the expression. kappa is fitted for each cell and corner by least squares through the\
    origin, on single stages of a wire of the listed layer at lengths that no chain uses, and the worst\
    residual is the largest |slew - kappa tau| / slew of its points."]
lappend lines ""
lappend lines {*}[markdown_table {cell corner kappa "worst residual (%)" points layer} $kappa_rows]
lappend lines "" "## Single-stage delay" ""
lappend lines {*}[paragraph "The same single-stage runs give the expression's stage delay at the measured\
    input slew beside the measured stage delay. The error is taken against the measured delay, and is\
    printed only. The point of each cell and corner with the largest absolute error is listed below."]
lappend lines ""
lappend lines {*}[markdown_table {cell corner points "worst error (%)" edge "length (um)" "input slew (ps)"
                                  "measured (ps)" "expression (ps)"} $delay_rows]

# gates of the cases that are not pending
set gated {}
set pending_words {}
foreach {kit corner config reference} $stages {
  dict for {name case} [dict get $repeater_benches $kit/$corner cases] {
    dict set case corner $corner
    if { [dict get $case pending] } {
      lappend pending_words [format "%s at %s (worst share %.3f, ratio %.4f)" $name $corner \
                                 [dict get $case worst_share] [dict get $case ratio]]
    } else {
      lappend gated $case
    }
  }
}
set ratio_limit [expr {1.0 + $repeater_neighbour_pct / 100.0}]
lappend lines "" "## Gates" ""
lappend lines {*}[paragraph [format "A case that is not pending is held to a worst share of 1, which is the\
    specification's bound of %g%% of the simulated delay, and to a ratio of %.2f, which puts the chosen chain\
    within the specification's %g%% of its fastest neighbour. The verdict is that of \`signoff run\`, and the\
    figures below are read from the results files." $repeater_bound_pct $ratio_limit $repeater_neighbour_pct]]
lappend lines ""
if { $gated eq {} } {
  lappend lines "Every case is pending, so no case is gated."
} else {
  set worst [greatest $gated worst_share]
  set slowest [greatest $gated ratio]
  lappend lines {*}[paragraph [format "The worst share of the gated cases is %.3f (%s at %s), and the greatest\
      ratio is %.4f (%s at %s)." [dict get $worst worst_share] [dict get $worst name] [dict get $worst corner] \
      [dict get $slowest ratio] [dict get $slowest name] [dict get $slowest corner]]]
  set misses {}
  foreach case $gated {
    dict with case {
      set words {}
      if { $worst_share > 1.0 } {
        lappend words [format "a worst share of %.3f, over 1" $worst_share]
      }
      if { $ratio > $ratio_limit } {
        lappend words [format "a ratio of %.4f to its %s neighbour, over %.2f" $ratio $best $ratio_limit]
      }
      if { $words ne {} } {
        lappend misses {*}[paragraph "$name at $corner missed with [join $words {, and with }]."]
      }
    }
  }
  lappend lines ""
  if { $misses eq {} } {
    lappend lines "Every gated case is within both limits."
  } else {
    lappend lines {*}$misses
  }
}
lappend lines ""
if { $pending_words eq {} } {
  lappend lines "No repeater case stands pending."
} else {
  lappend lines {*}[paragraph "The cases below stand in signoff/pending, so they are run and listed but not\
      gated."]
  lappend lines ""
  foreach words $pending_words {
    lappend lines "- $words"
  }
}

# bench cost
set rows {}
set bench_cpu_s 0.0
set bench_cached 0
set memory_notes {}
foreach {kit corner config reference} $stages {
  dict with repeater_benches $kit/$corner runs {
    lappend rows [list $kit $corner $processes $cached_blocks [format %.1f $cpu_seconds] [format %.1f $wall_seconds] \
                      [format %.0f [expr {$peak_kb / 1024.0}]]]
    if { $peak_kb > $memory_budget_kb } {
      lappend memory_notes [format "The chains of %s at %s peaked at %.0f kB in one ngspice process, over the\
                                    budget of %.0f kB (1 GB)." $kit $corner $peak_kb $memory_budget_kb]
    }
    set bench_cpu_s [expr {$bench_cpu_s + $cpu_seconds}]
    incr bench_cached $cached_blocks
  }
}
lappend lines "" "## Bench cost" ""
lappend lines {*}[paragraph "CPU time is summed and memory peaked over the ngspice processes of the chain\
    runs at each kit and corner. A block taken from the cache adds no CPU time."]
lappend lines ""
lappend lines {*}[cost_lines {kit corner "ngspice processes" "cached blocks" "CPU (s)" "wall (s)" "peak memory (MB)"} \
    $rows $memory_notes $bench_cpu_s $repeater_budget_s [list \
    "The chains of both kits and corners used %.1f CPU s together, against the specification's" \
    "budget of %.0f s (%.0f core-minutes) for the repeater bench." \
    "The repeater bench is over its CPU budget by %.1f s."] $bench_cached chain]
lappend lines ""
set repeater_lines $lines

################################################################
# Datasheet tables
################################################################

set lines {}
foreach kit $kits {
  set corners [kit_corners $kit]
  set names {}
  foreach corner $corners {
    foreach name [dict keys [dict get $repeater_benches $kit/$corner cases]] {
      if { $name ni $names } {
        lappend names $name
      }
    }
  }
  set rows {}
  set pending_cases {}
  foreach name $names {
    foreach corner $corners {
      if { ![dict exists $repeater_benches $kit/$corner cases $name] } {
        continue
      }
      dict with repeater_benches $kit/$corner cases $name {
        lappend rows [list $name $corner $k [format %.2f $h] $n [format %.1f [dict get $classic t50_ps]] \
                          [format %.1f $expression_ps] [format %.1f $simulated_ps] [signed $error_pct 2]]
        if { $pending } {
          lappend pending_cases "$name at $corner"
        }
      }
    }
  }
  if { $lines ne {} } {
    lappend lines ""
  }
  lappend lines {*}[paragraph "The repeater cases of $kit at both corners, from the run at commit $commit, are\
      listed below. The classic T50 is that of Bakoglu and Meindl at their own k and h, the gated T50 is the\
      expression's at the chosen k and n, and the gated error is taken against the simulated delay. Each delay\
      is the mean of both input edges."]
  lappend lines ""
  lappend lines {*}[rst_table {case corner k h n "classic T50 (ps)" "gated T50 (ps)" "simulated (ps)"
                               "gated error (%)"} $rows]
  if { $pending_cases ne {} } {
    lappend lines ""
    lappend lines {*}[paragraph "[and_list $pending_cases] [expr {[llength $pending_cases] == 1 ? "stands" : "stand"}]\
        pending and [expr {[llength $pending_cases] == 1 ? "is" : "are"}] not gated."]
  }
}
lappend lines ""
set datasheet_repeater_lines $lines

################################################################
# Output
################################################################

output_file runs/repeaters.md $repeater_lines
output_file runs/datasheet_repeaters.rst $datasheet_repeater_lines \
    "report: wrote runs/repeaters.md and runs/datasheet_repeaters.rst"
