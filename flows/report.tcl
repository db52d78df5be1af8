################################################################
# report.tcl  run reports, library report and Liberty samples
################################################################

package require json
package require csv

# kit, corner, sign-off configuration, and whether the kit ships a library there
set stages {
  sky130A    tt_025C_1v80   sky130hd 1
  sky130A    tt_125C_1v80   sky130hd 0
  ihp-sg13g2 typ_1p20V_25C  sg13g2   1
  ihp-sg13g2 typ_1p20V_125C sg13g2   0
}

# arcs item kinds
set gated_kinds  {delay slew}
set passed_kinds {capacitance energy leakage}

# budgets and limits of the specification
set cpu_budget_s        120.0
set cell_cpu_budgets_s  {sky130_fd_sc_hd__buf_16 180.0}
set memory_budget_kb    1048576
set library_budget_s    1500.0
set ci_limit_s          3600.0

# make steps with a time file
set steps {unit wires all signoff mapping}

# point of the cell table
set table_slew_ns 0.1
set table_load_pf 0.01

# error histogram
set bin_width_pct 5
set bin_limit_pct 50

proc stop { message } {
  puts stderr "report: $message"
  exit 1
}

# checkout or a copied build tree
if { $argc > 1 } {
  stop "usage: tclsh flows/report.tcl \[root\]"
}
set flows [file dirname [file normalize [info script]]]
set root [file normalize [expr {$argc == 1 ? [lindex $argv 0] : [file join $flows ..]}]]
if { ![file isdirectory $root] } {
  stop "root $root is not a folder."
}

# The package comes from this checkout, because a copied build tree has none.
lappend auto_path [file dirname $flows]
if { [catch { package require rcwdrv } message] } {
  stop "the rcwdrv package does not load: $message"
}

# wire gates of the package, percent
set magic_limit_pct       $rcwdrv::magic_limit_pct
set temperature_limit_pct $rcwdrv::temperature_limit_pct
set ladder_limit_pct      $rcwdrv::ladder_limit_pct
set lumped_limit_pct      $rcwdrv::lumped_limit_pct
set hand_bound_pct        $rcwdrv::hand_limit_pct

# kits whose tech LEF is read beside the layer values but not used
set lef_beside_kits [lmap kit [rcwdrv::kit_names] {
  expr {[dict get $rcwdrv::kit_table $kit layer_source] ne "lef" ? $kit : [continue]}
}]

cd $root
source [file join $flows commit.tcl]
set commit [source_commit $root]

################################################################
# Readers
################################################################

proc read_text { path hint } {
  if { ![file readable $path] } {
    stop "$path is missing; $hint"
  }
  set stream [open $path r]
  set text [read $stream]
  close $stream
  return $text
}

proc read_json { path hint } {
  set text [read_text $path $hint]
  if { [catch { json::json2dict $text } values] } {
    stop "$path is not JSON: $values"
  }
  return $values
}

proc read_dict { path hint } {
  set text [read_text $path $hint]
  if { [catch { dict size $text } message] } {
    stop "$path is not a Tcl dict: $message"
  }
  return $text
}

# field readers, no defaults
proc field { values where args } {
  if { ![dict exists $values {*}$args] } {
    stop "$where has no [join $args .]."
  }
  return [dict get $values {*}$args]
}

proc number { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is double -strict $value] } {
    stop "$where: [join $args .] is '$value', not a number."
  }
  return $value
}

proc count { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is entier -strict $value] || $value < 0 } {
    stop "$where: [join $args .] is '$value', not a count."
  }
  return $value
}

proc flag { values where args } {
  set value [field $values $where {*}$args]
  if { ![string is boolean -strict $value] } {
    stop "$where: [join $args .] is '$value', not true or false."
  }
  return [string is true $value]
}

proc read_numbers { values where names } {
  set figures [dict create]
  foreach name $names {
    dict set figures $name [number $values $where $name]
  }
  return $figures
}

# a non-empty list of records
proc entries { values where args } {
  set list [field $values $where {*}$args]
  if { [catch { llength $list } length] || $length == 0 } {
    stop "$where: [join $args .] is not a list of entries."
  }
  return $list
}

# records by name
proc named_entries { values where args } {
  set named [field $values $where {*}$args]
  if { [catch { dict size $named } size] || $size == 0 } {
    stop "$where: [join $args .] is not a set of named entries."
  }
  return $named
}

proc numbers { values where args } {
  set list [field $values $where {*}$args]
  if { [catch { llength $list }] || [llength $list] == 0 } {
    stop "$where: [join $args .] is '$list', not a list of numbers."
  }
  foreach value $list {
    if { ![string is double -strict $value] } {
      stop "$where: [join $args .] holds '$value', not a number."
    }
  }
  return $list
}

proc axis { values where args } {
  set list [numbers $values $where {*}$args]
  if { [llength $list] < 2 } {
    stop "$where: [join $args .] has fewer than two points."
  }
  foreach low [lrange $list 0 end-1] high [lrange $list 1 end] {
    if { !($high > $low) } {
      stop "$where: [join $args .] is not ascending ($low, then $high)."
    }
  }
  return $list
}

# rows over the slews, one value a load
proc table { values where rows columns args } {
  set table [field $values $where {*}$args]
  set name [join $args .]
  if { [catch { llength $table } length] || $length != $rows } {
    stop "$where: $name has [expr {[string is entier $length] ? $length : "no"}] rows,\
          not $rows (one a slew)."
  }
  set index 0
  foreach row $table {
    if { [catch { llength $row } length] || $length != $columns } {
      stop "$where: $name row $index does not hold $columns values (one a load)."
    }
    foreach value $row {
      if { ![string is double -strict $value] } {
        stop "$where: $name row $index holds '$value', not a number."
      }
    }
    incr index
  }
  return $table
}

# a total against its limit in seconds, with a note when over
proc against_limit { used limit used_text limit_text over_text } {
  set lines [list "" [format $used_text $used] [format $limit_text $limit [expr {$limit / 60.0}]]]
  if { $used > $limit } {
    lappend lines "" [format $over_text [expr {$used - $limit}]]
  }
  return $lines
}

proc format_list { values } {
  return [join [lmap value $values {format %.4g $value}] ", "]
}

proc sum { values } {
  return [expr {[tcl::mathop::+ 0.0 {*}$values]}]
}

proc percent { value } {
  return [format %g%% $value]
}

proc median { values } {
  set sorted [lsort -real $values]
  set middle [expr {[llength $sorted] / 2}]
  if { [llength $sorted] % 2 } {
    return [lindex $sorted $middle]
  }
  return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Prose filled to lines of at most width characters. A line never starts
# with a word that Markdown would read as a list marker or a heading.
proc paragraph { text {width 90} } {
  set lines {}
  set line ""
  foreach word [regexp -all -inline {\S+} $text] {
    if { $line ne "" && [string length "$line $word"] > $width
         && ![regexp {^(?:[-+*#>=|]|[0-9]+[.)])$} $word] } {
      lappend lines $line
      set line $word
    } else {
      set line [string trimleft "$line $word"]
    }
  }
  lappend lines $line
  return $lines
}

proc markdown_table { header rows } {
  set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
  foreach row $rows {
    lappend lines "| [join $row { | }] |"
  }
  return $lines
}

# simple table, columns as wide as their longest entry
proc rst_table { header rows } {
  set widths [lmap heading $header {string length $heading}]
  foreach row $rows {
    set widths [lmap width $widths value $row {expr {max($width, [string length $value])}}]
  }
  set rule [join [lmap width $widths {string repeat = $width}] "  "]
  set row_format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
  set lines [list $rule [string trimright [format $row_format {*}$header]] $rule]
  foreach row $rows {
    lappend lines [string trimright [format $row_format {*}$row]]
  }
  lappend lines $rule
  return $lines
}

################################################################
# Cell results
################################################################

proc read_cells { kit corner } {
  set libraries [glob -nocomplain build/$kit/$corner/lib/*.lib]
  if { $libraries eq {} } {
    stop "no library under build/$kit/$corner/lib; run 'make' first."
  }

  set path build/$kit/$corner/cells.json
  set results [read_json $path "run 'make' first."]
  set stage [field $results $path stage]
  set cells [field $results $path cells]
  set where "$path stage"
  foreach {name value} [list kit $kit corner $corner] {
    if { [field $stage $where $name] ne $value } {
      stop "$where: $name is '[dict get $stage $name]', not $value."
    }
  }
  if { [count $stage $where cells] != [dict size $cells] } {
    stop "$where: cells is [dict get $stage cells], but [dict size $cells] cells are listed."
  }
  if { [dict size $cells] == 0 } {
    stop "$path lists no cell."
  }
  set stage_figures [dict create cells [dict size $cells]]
  foreach name {wall_seconds cpu_seconds peak_kb} {
    dict set stage_figures $name [number $stage $where $name]
  }
  foreach name {processes cached_decks jobs cores} {
    dict set stage_figures $name [count $stage $where $name]
  }

  set entries [dict create]
  foreach cell [lsort [dict keys $cells]] {
    set entry [dict get $cells $cell]
    set where "$path cell $cell"
    set rounds [field $entry $where rounds]
    if { [llength $rounds] == 0 } {
      stop "$where: rounds is empty."
    }
    set points 0
    set number 0
    foreach round $rounds {
      incr points [count $round "$where round $number" points]
      incr number
    }
    set slews [axis $entry $where slews_ns]
    set loads [axis $entry $where loads_pf]
    set cell_figures [dict create rounds [expr {[llength $rounds] - 1}] points $points \
        slews $slews loads $loads processes [count $entry $where processes] \
        passed [flag $entry $where passed] margin_met [flag $entry $where margin_met]]
    foreach name {worst_ratio wall_seconds cpu_seconds peak_kb rise_capacitance_pf
                  fall_capacitance_pf leakage_low_nw leakage_high_nw} {
      dict set cell_figures $name [number $entry $where $name]
    }
    foreach name {cell_rise cell_fall} {
      dict set cell_figures $name [table $entry $where [llength $slews] [llength $loads] \
                                          delay_tables_ns $name]
    }
    dict set entries $cell $cell_figures
  }
  return [dict create libraries $libraries stage $stage_figures cells $entries]
}

################################################################
# Sign-off items
################################################################

# worst arc error of each cell at one corner of the configuration
proc worst_arcs { signoff path corner corners } {
  global gated_kinds passed_kinds
  set worst [dict create]
  set index 0
  foreach item [field $signoff $path checks arcs items] {
    incr index
    set where "$path arcs item $index"
    set name [field $item $where name]
    if { ![regexp {^([^/]+)/([^/]+)/([^/]+)/.} $name -> cell item_corner kind] } {
      stop "$where: name '$name' is not CELL/CORNER/KIND/..."
    }
    set where "$path arcs item $name"
    if { [lsearch -exact $corners $item_corner] < 0 } {
      stop "$where is at corner $item_corner, which is not one of [join $corners {, }]."
    }
    if { [lsearch -exact $passed_kinds $kind] >= 0 } {
      continue
    }
    if { [lsearch -exact $gated_kinds $kind] < 0 } {
      stop "$where is of kind '$kind', which the report does not know\
            (known: [join [concat $gated_kinds $passed_kinds] {, }])."
    }
    if { $item_corner ne $corner } {
      continue
    }
    set table [number $item $where table_ps]
    foreach simulated [numbers $item $where ngspice_ps] {
      set error_ps [expr {abs($table - $simulated)}]
      set error_pct [expr {100.0 * $error_ps / abs($simulated)}]
      set share [rcwdrv::miss_ratio [expr {$table * 1e-12}] [expr {$simulated * 1e-12}]]
      if { ![dict exists $worst $cell] || $share > [lindex [dict get $worst $cell] 0] } {
        dict set worst $cell [list $share $error_pct $error_ps $name]
      }
    }
  }
  if { [dict size $worst] == 0 } {
    stop "$path has no delay or slew item at $corner."
  }
  return $worst
}

# signed error of each own entry against the kit's, in percent
proc read_reference { path cells } {
  set header {cell arc timing_type table index own_ps kit_ps}
  set text [read_text $path "run 'make signoff' first."]
  set lines [lmap line [split [string trimright $text "\r\n"] "\n"] {string trimright $line "\r"}]
  if { [lindex $lines 0] ne [join $header ,] } {
    stop "$path does not begin with the header [join $header ,]."
  }
  set errors {}
  set number 1
  foreach line [lrange $lines 1 end] {
    incr number
    set where "$path line $number"
    if { [catch { csv::split $line } fields] || [llength $fields] != 7 } {
      stop "$where does not hold the 7 fields of the header."
    }
    lassign $fields cell arc timing_type name index own kit
    if { [lsearch -exact $cells $cell] < 0 } {
      stop "$where is of cell '$cell', which the stage does not list."
    }
    if { [lsearch -exact {cell_rise cell_fall rise_transition fall_transition} $name] < 0 } {
      stop "$where is of table '$name', not a delay or transition table."
    }
    foreach {label value} [list own_ps $own kit_ps $kit] {
      if { ![string is double -strict $value] } {
        stop "$where: $label is '$value', not a number."
      }
    }
    if { $kit == 0 } {
      stop "$where: kit_ps is zero, so it has no relative error."
    }
    lappend errors [expr {100.0 * ($own - $kit) / abs($kit)}]
  }
  if { $errors eq {} } {
    stop "$path has no entry."
  }
  return $errors
}

# Bins hold errors from their lower edge up to but not including the upper
# one. The first and last bins take everything beyond the range.
proc histogram { errors } {
  global bin_width_pct bin_limit_pct
  set last [expr {2 * $bin_limit_pct / $bin_width_pct + 1}]
  set bins [lrepeat [expr {$last + 1}] 0]
  foreach error $errors {
    if { $error < -$bin_limit_pct } {
      set bin 0
    } elseif { $error >= $bin_limit_pct } {
      set bin $last
    } else {
      set bin [expr {1 + int(floor(($error + $bin_limit_pct) / double($bin_width_pct)))}]
    }
    lset bins $bin [expr {[lindex $bins $bin] + 1}]
  }
  return $bins
}

proc bin_labels {} {
  global bin_width_pct bin_limit_pct
  set labels [list "below -$bin_limit_pct"]
  for { set low -$bin_limit_pct } { $low < $bin_limit_pct } { incr low $bin_width_pct } {
    lappend labels "$low to [expr {$low + $bin_width_pct}]"
  }
  lappend labels "$bin_limit_pct and above"
  return $labels
}

################################################################
# Make step times
################################################################

proc read_step { step } {
  set path build/timing/$step.txt
  set text [string trim [read_text $path "the Makefile writes it at the end of 'make $step'."]]
  if { ![regexp {^seconds=(\S+) cores=(\S+)$} $text -> seconds cores]
       || ![string is double -strict $seconds] || $seconds < 0
       || ![string is entier -strict $cores] || $cores < 1 } {
    stop "$path is '$text', not one line 'seconds=N cores=N'."
  }
  return [list $seconds $cores]
}

################################################################
# Wire models
################################################################

# file name in place of every path of a source
proc source_name { source } {
  regsub -all {/\S*/} $source {} name
  return $name
}

# routing layers of one kit and corner
proc read_layer_file { kit corner } {
  global lef_beside_kits
  set path build/$kit/$corner/layers.json
  set values [read_json $path "run 'make' first."]
  foreach {name value} [list kit $kit corner $corner] {
    if { [field $values $path $name] ne $value } {
      stop "$path: $name is '[dict get $values $name]', not $value."
    }
  }

  set layers [dict create]
  dict for {name layer} [named_entries $values $path layers] {
    set where "$path layer $name"
    set type [field $layer $where type]
    if { $type eq "cut" } {
      continue
    }
    if { $type ne "routing" } {
      stop "$where: type is '$type', not routing or cut."
    }
    set figures [read_numbers $layer $where {width_um rsheet_ohm rsheet_at_corner_ohm area_cap_af_per_um2
                                             edge_cap_af_per_um resistance_ohm_per_um capacitance_ff_per_um
                                             tc1 tc2 tref_c}]
    dict set figures r_source [source_name [field $layer $where sources rsheet]]
    dict set figures c_source [join [lsort -unique [lmap part {area_cap edge_cap} {
      source_name [field $layer $where sources $part]
    }]] ", "]
    set tc_source [source_name [field $layer $where sources tc1]]
    regexp {^resistor model (\S+) in } $tc_source -> tc_source
    dict set figures tc_source $tc_source
    if { [lsearch -exact $lef_beside_kits $kit] >= 0 } {
      dict set figures lef [read_numbers [field $layer $where reported_beside lef] \
                                "$where reported_beside.lef" {width rsheet area_cap_af edge_cap_af}]
    }
    dict set layers $name $figures
  }
  if { [dict size $layers] == 0 } {
    stop "$path lists no routing layer."
  }
  return $layers
}

proc check_limit { values where limit } {
  set value [number $values $where limit_pct]
  if { $value != $limit } {
    stop "$where: limit_pct is $value, not the [percent $limit] that the report states."
  }
}

# figures of build/wires/results.dict
proc read_wires { path } {
  global magic_limit_pct temperature_limit_pct hand_bound_pct
  set wires [read_dict $path "run 'make wires' first."]
  set commit [field $wires $path commit]

  set magic {}
  set names {width length magic_cpu_seconds}
  foreach figure {resistance capacitance delay} {
    lappend names ${figure}_model ${figure}_magic ${figure}_error_pct
  }
  set index 0
  foreach row [entries $wires $path magic] {
    set where "$path magic row [incr index]"
    check_limit $row $where $magic_limit_pct
    lappend magic [dict merge [dict create kit [field $row $where kit] layer [field $row $where layer] \
                                   gated [flag $row $where gated]] [read_numbers $row $where $names]]
  }

  set temperature {}
  set index 0
  foreach row [entries $wires $path temperature] {
    set where "$path temperature row [incr index]"
    check_limit $row $where $temperature_limit_pct
    lappend temperature [dict merge [dict create kit [field $row $where kit] layer [field $row $where layer] \
                                         model [field $row $where model]] \
        [read_numbers $row $where {reference temperature r_reference r_hot simulated_ratio predicted_ratio
                                   error_pct}]]
  }

  set row [field $wires $path hand]
  set where "$path hand"
  check_limit $row $where $hand_bound_pct
  set hand [dict merge [dict create kit [field $row $where kit] layer [field $row $where layer]] \
                [read_numbers $row $where {width thickness height relative_permittivity capacitance_per_um
                                           model_per_um error_pct}]]

  set where "$path ladder"
  set ladder [read_numbers [field $wires $path ladder] $where {reference_delay_s gate_error_pct}]
  foreach name {reference_sections gate_sections} {
    dict set ladder $name [count $wires $path ladder $name]
  }
  dict set ladder case [dict create kit [field $wires $path ladder case kit] \
      layer [field $wires $path ladder case layer] length [number $wires $path ladder case length]]
  set index 0
  dict set ladder rows [lmap row [entries $wires $path ladder rows] {
    set where "$path ladder row [incr index]"
    dict merge [dict create sections [count $row $where sections]] \
               [read_numbers $row $where {delay_s error_pct}]
  }]

  set lumped [read_numbers [field $wires $path lumped] "$path lumped" {predicted simulated error_pct}]
  foreach name {resistance capacitance} {
    dict set lumped $name [number $wires $path lumped case $name]
  }
  return [dict create commit $commit magic $magic temperature $temperature hand $hand ladder $ladder \
            lumped $lumped]
}

# a kit and layer of the wire checks against the layer files
proc check_wire_layer { kit layer where } {
  global routing
  if { ![dict exists $routing $kit] } {
    stop "$where is of kit '$kit', which has no layer file (kits: [join [dict keys $routing] {, }])."
  }
  set layers [dict keys [lindex [dict get $routing $kit] 1]]
  if { [lsearch -exact $layers $layer] < 0 } {
    stop "$where is of layer '$layer', not a routing layer of $kit ([join $layers {, }])."
  }
}

################################################################
# Inputs
################################################################

set kits {}
set configs [dict create]
foreach {kit corner config reference} $stages {
  if { [lsearch -exact $kits $kit] < 0 } {
    lappend kits $kit
  }
  dict lappend configs $config $corner
}

set results [dict create]
foreach {kit corner config reference} $stages {
  dict set results $kit/$corner [read_cells $kit $corner]
}

set signoffs [dict create]
foreach config [dict keys $configs] {
  set path build/signoff/$config/report.json
  set signoff [read_json $path "run 'make signoff' first."]
  dict set signoffs $config verdict [field $signoff $path verdict]
  dict set signoffs $config values $signoff
  foreach corner [dict get $configs $config] {
    dict set signoffs $config worst $corner [worst_arcs $signoff $path $corner [dict get $configs $config]]
  }
}

# reference at the corners with a kit library
set medians [dict create]
set errors [dict create]
foreach {kit corner config reference} $stages {
  if { !$reference } {
    continue
  }
  dict set medians $kit/$corner [number [dict get $signoffs $config values] \
      build/signoff/$config/report.json figures kit_median_error_${corner}_plain_pct]
  set cells [dict keys [dict get $results $kit/$corner cells]]
  dict set errors $kit [read_reference build/signoff/$config/models/reference.$corner.csv $cells]
}

set step_times [dict create]
foreach step $steps {
  dict set step_times $step [read_step $step]
}

set layer_files [dict create]
foreach {kit corner config reference} $stages {
  dict set layer_files $kit/$corner [read_layer_file $kit $corner]
}
set wires_path build/wires/results.dict
set wires [read_wires $wires_path]

# cell table point inside every cell's axes
dict for {stage result} $results {
  dict for {cell figures} [dict get $result cells] {
    set slews [dict get $figures slews]
    set loads [dict get $figures loads]
    if { $table_slew_ns < [lindex $slews 0] || $table_slew_ns > [lindex $slews end]
         || $table_load_pf < [lindex $loads 0] || $table_load_pf > [lindex $loads end] } {
      stop [format "the cell table point (%g ns, %g pF) lies outside the axes of %s at %s\
                    (slews %g to %g ns, loads %g to %g pF)." $table_slew_ns $table_load_pf $cell \
                    [lindex [split $stage /] 1] [lindex $slews 0] [lindex $slews end] \
                    [lindex $loads 0] [lindex $loads end]]
    }
  }
}

# same cells at both corners of a kit
foreach kit $kits {
  set listed {}
  foreach {stage_kit corner config reference} $stages {
    if { $stage_kit eq $kit } {
      lappend listed $corner [lsort [dict keys [dict get $results $kit/$corner cells]]]
    }
  }
  foreach {corner cells} [lrange $listed 2 end] {
    if { $cells ne [lindex $listed 1] } {
      stop "$kit lists [join [lindex $listed 1] {, }] at [lindex $listed 0] but [join $cells {, }] at $corner."
    }
  }
}

# same routing layers, coefficients and sources at both corners of a kit
set routing [dict create]
foreach {kit corner config reference} $stages {
  set layers [dict get $layer_files $kit/$corner]
  if { ![dict exists $routing $kit] } {
    dict set routing $kit [list $corner $layers]
    continue
  }
  lassign [dict get $routing $kit] first first_layers
  if { [dict keys $layers] ne [dict keys $first_layers] } {
    stop "$kit lists the routing layers [join [dict keys $first_layers] {, }] at $first but\
          [join [dict keys $layers] {, }] at $corner."
  }
  dict for {name figures} $layers {
    foreach {field label} {tc1 tc1 tc2 tc2 tref_c tref r_source "R source" c_source "C source"
                           tc_source "R(T) model"} {
      if { [dict get $figures $field] ne [dict get $first_layers $name $field] } {
        stop "$kit $name has $label '[dict get $first_layers $name $field]' at $first but\
              '[dict get $figures $field]' at $corner."
      }
    }
  }
}

# wire checks on known routing layers, and every layer compared with Magic
set index 0
foreach row [dict get $wires magic] {
  check_wire_layer [dict get $row kit] [dict get $row layer] "$wires_path magic row [incr index]"
}
set index 0
foreach row [dict get $wires temperature] {
  check_wire_layer [dict get $row kit] [dict get $row layer] "$wires_path temperature row [incr index]"
}
check_wire_layer [dict get $wires hand kit] [dict get $wires hand layer] "$wires_path hand"
check_wire_layer [dict get $wires ladder case kit] [dict get $wires ladder case layer] \
    "$wires_path ladder case"
set compared [lmap row [dict get $wires magic] {list [dict get $row kit] [dict get $row layer]}]
dict for {kit entry} $routing {
  foreach layer [dict keys [lindex $entry 1]] {
    if { [lsearch -exact $compared [list $kit $layer]] < 0 } {
      stop "$wires_path has no Magic row of $kit $layer."
    }
  }
}

################################################################
# Run report of each kit and corner
################################################################

proc cell_budget { cell } {
  global cpu_budget_s cell_cpu_budgets_s
  if { [dict exists $cell_cpu_budgets_s $cell] } {
    return [dict get $cell_cpu_budgets_s $cell]
  }
  return $cpu_budget_s
}

proc stage_lines { kit corner config reference result signoff median } {
  global commit memory_budget_kb cpu_budget_s cell_cpu_budgets_s
  set rows {}
  set notes {}
  set axes {}
  dict for {cell figures} [dict get $result cells] {
    dict with figures {
      lappend rows [format "| %s | %d | %d | %d | %d | %d | %.1f | %.1f | %.0f | %.2f | %s | %.3f / %.3f | %.4g / %.4g |" \
          $cell [llength $slews] [llength $loads] $rounds $points $processes $wall_seconds $cpu_seconds \
          [expr {$peak_kb / 1024.0}] $worst_ratio [expr {$margin_met ? "met" : "not met"}] \
          [expr {$rise_capacitance_pf * 1e3}] [expr {$fall_capacitance_pf * 1e3}] \
          $leakage_low_nw $leakage_high_nw]
      lappend axes "- $cell slews: [format_list $slews]" "- $cell loads: [format_list $loads]"
      set budget [cell_budget $cell]
      if { $cpu_seconds > $budget } {
        lappend notes [format "%s used %.1f CPU s, over its budget of %.0f s of a cell and corner." \
                           $cell $cpu_seconds $budget]
      }
      if { $peak_kb > $memory_budget_kb } {
        lappend notes [format "%s peaked at %.0f kB in one ngspice process, over the budget of %.0f kB (1 GB)." \
                           $cell $peak_kb $memory_budget_kb]
      }
      if { !$passed } {
        lappend notes [format "%s missed the bound, with a worst share of %.2f, and is left out of the library." \
                           $cell $worst_ratio]
      } elseif { !$margin_met } {
        lappend notes [format "%s met the bound but not the half-bound margin, with a worst share of %.2f,\
                               and is still written to the library." $cell $worst_ratio]
      }
    }
  }

  set stage [dict get $result stage]
  set ratio "none (no CPU time)"
  if { [dict get $stage cpu_seconds] > 0 } {
    set ratio [format %.2f [expr {[dict get $stage wall_seconds] / [dict get $stage cpu_seconds]}]]
  }
  set stage_row [format "| %d | %.1f | %.1f | %s | %d | %d | %.0f | %d | %d |" \
      [dict get $stage cells] [dict get $stage wall_seconds] [dict get $stage cpu_seconds] $ratio \
      [dict get $stage processes] [dict get $stage cached_decks] [expr {[dict get $stage peak_kb] / 1024.0}] \
      [dict get $stage jobs] [dict get $stage cores]]

  set exceptions [lmap {cell budget} $cell_cpu_budgets_s {
    if { ![dict exists $result cells $cell] } {
      continue
    }
    format "%s has a budget of %.0f core-minutes." $cell [expr {$budget / 60.0}]
  }]

  set lines {}
  lappend lines "# Run report: $kit at $corner"
  lappend lines ""
  lappend lines "Generated by \`make report\` (flows/report.tcl) at commit $commit from the main job"
  lappend lines "(\`make\`, which runs flows/run.tcl) and \`signoff run signoff/$config.toml\`. Do not edit."
  lappend lines ""
  lappend lines "## Characterisation"
  lappend lines ""
  lappend lines "Each cell started on an 8 by 8 geometric grid over the kit's index range and was refined"
  lappend lines "for up to five rounds, until every grid-cell centre was within half the bound. The gate"
  lappend lines "stays the whole bound (5% or 2 ps, whichever is larger). The rounds column counts the"
  lappend lines "refinement rounds after the first grid. The worst share is the largest bilinear"
  lappend lines "interpolation error at a grid-cell centre in the last round, as a share of the bound, so"
  lappend lines "a value under 1 passes and a value up to 0.5 meets the margin. CPU time and memory are"
  lappend lines "summed and peaked over every ngspice process of the cell, against the specification's"
  lappend lines [format "budget of %.0f core-minutes of CPU a cell and corner and 1 GB a process." \
                     [expr {$cpu_budget_s / 60.0}]]
  lappend lines {*}$exceptions
  lappend lines "A cell's wall time runs from its start to its end, and includes any wait for a place"
  lappend lines "in the job pool."
  lappend lines "Leakage is the static power with the input held low and high: the supply's power and,"
  lappend lines "with the input high, the power that the input source delivers into the gate."
  lappend lines ""
  lappend lines "| cell | slews | loads | rounds | points | ngspice processes | wall (s) | CPU (s) | peak memory (MB) | worst share | half-bound margin | input C rise / fall (fF) | leakage low / high (nW) |"
  lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
  lappend lines {*}$rows
  if { $notes ne {} } {
    lappend lines ""
    lappend lines {*}$notes
  }
  lappend lines ""
  lappend lines "The figures of the whole stage are listed below. CPU time is summed over every ngspice"
  lappend lines "process, so the ratio of wall time to CPU time falls towards one over the pool limit"
  lappend lines "as the pool keeps more processes running."
  lappend lines ""
  lappend lines "| cells | wall (s) | CPU (s) | wall / CPU | ngspice processes | cached blocks | peak memory (MB) | pool limit | cores |"
  lappend lines "|---|---|---|---|---|---|---|---|---|"
  lappend lines $stage_row
  lappend lines ""
  lappend lines "The axes after refinement are listed below (slews in ns, loads in pF)."
  lappend lines ""
  lappend lines {*}$axes
  lappend lines ""
  lappend lines "## Sign-off"
  lappend lines ""
  lappend lines "The verdict of \`signoff run signoff/$config.toml\` was [dict get $signoff verdict]."
  if { $reference } {
    lappend lines "Its median error of the own tables against the kit's at $corner was [format %.1f $median]%"
    lappend lines "(the specification's bound is 25% for plain netlists)."
  } else {
    lappend lines "The kit ships no typical library at $corner, so there is no kit table to compare with."
  }
  lappend lines "The worst arc error of each cell at $corner over the items that signoff simulated is"
  lappend lines "listed below, with its share of the bound (5% or 2 ps, whichever is larger)."
  lappend lines ""
  lappend lines "| cell | worst arc error (ps) | (%) | share of bound | item |"
  lappend lines "|---|---|---|---|---|"
  set worst [dict get $signoff worst $corner]
  foreach cell [lsort [dict keys $worst]] {
    lassign [dict get $worst $cell] share error_pct error_ps item
    lappend lines [format "| %s | %.2f | %.2f | %.2f | %s |" $cell $error_ps $error_pct $share $item]
  }
  lappend lines ""
  return $lines
}

set reports [dict create]
foreach {kit corner config reference} $stages {
  set median [expr {$reference ? [dict get $medians $kit/$corner] : ""}]
  dict set reports $kit/$corner [stage_lines $kit $corner $config $reference \
      [dict get $results $kit/$corner] [dict get $signoffs $config] $median]
}

################################################################
# Cell table
################################################################

# one row a cell and corner, kits in stage order
set cell_rows {}
foreach kit $kits {
  set corners {}
  foreach {stage_kit corner config reference} $stages {
    if { $stage_kit eq $kit } {
      lappend corners $corner
    }
  }
  foreach cell [lsort [dict keys [dict get $results $kit/[lindex $corners 0] cells]]] {
    foreach corner $corners {
      set figures [dict get $results $kit/$corner cells $cell]
      set delays {}
      foreach name {cell_rise cell_fall} {
        lappend delays [expr {1e3 * [rcwdrv::bilinear [dict get $figures slews] [dict get $figures loads] \
                                          [dict get $figures $name] $table_slew_ns $table_load_pf]}]
      }
      lappend cell_rows [list $cell $corner \
          [format %.3f [expr {[dict get $figures rise_capacitance_pf] * 1e3}]] \
          [format %.3f [expr {[dict get $figures fall_capacitance_pf] * 1e3}]] \
          {*}[lmap delay $delays {format %.2f $delay}]]
    }
  }
}
set cell_header [list cell corner "C rise (fF)" "C fall (fF)" "cell_rise (ps)" "cell_fall (ps)"]
set point_text [format "an input slew of %g ns and a load of %g fF" $table_slew_ns [expr {$table_load_pf * 1e3}]]

################################################################
# Library report
################################################################

set lines {}
lappend lines "# Library report"
lappend lines ""
lappend lines "Generated by \`make report\` (flows/report.tcl) at commit $commit from the main job"
lappend lines "(\`make\`), \`make signoff\` and the make step times under build/timing. Do not edit."
lappend lines "Each kit and corner has its own run report under runs/KIT/CORNER, and the wire models"
lappend lines "theirs in runs/wires.md."
lappend lines ""
lappend lines "## Stages"
lappend lines ""
lappend lines "The stages of the main job are listed below. CPU time is summed and memory peaked over"
lappend lines "every ngspice process of the stage."
lappend lines ""
lappend lines "| kit | corner | cells | CPU (s) | wall (s) | ngspice processes | peak memory (MB) |"
lappend lines "|---|---|---|---|---|---|---|"
set total_cpu_s 0.0
foreach {kit corner config reference} $stages {
  set stage [dict get $results $kit/$corner stage]
  set total_cpu_s [expr {$total_cpu_s + [dict get $stage cpu_seconds]}]
  lappend lines [format "| %s | %s | %d | %.1f | %.1f | %d | %.0f |" $kit $corner [dict get $stage cells] \
      [dict get $stage cpu_seconds] [dict get $stage wall_seconds] [dict get $stage processes] \
      [expr {[dict get $stage peak_kb] / 1024.0}]]
}
lappend lines {*}[against_limit $total_cpu_s $library_budget_s \
    "The stages used %.1f CPU s together, against the specification's budget" \
    "of %.0f s (%.0f core-minutes) for the library of both kits at both corners." \
    "The library is over its CPU budget by %.1f s."]

lappend lines ""
lappend lines "## Make steps"
lappend lines ""
lappend lines "The wall time of each make step and the cores it ran on are listed below."
lappend lines ""
lappend lines "| step | wall (s) | cores |"
lappend lines "|---|---|---|"
set total_wall_s 0.0
foreach step $steps {
  lassign [dict get $step_times $step] seconds cores
  set total_wall_s [expr {$total_wall_s + $seconds}]
  lappend lines [format "| make %s | %.1f | %d |" $step $seconds $cores]
}
lappend lines {*}[against_limit $total_wall_s $ci_limit_s \
    "The steps took %.1f s together, against the specification's CI limit" \
    "of %.0f s (%.0f minutes)." \
    "The steps are over the CI limit by %.1f s."]

lappend lines ""
lappend lines "## Error against the kit's tables"
lappend lines ""
lappend lines "Signoff compares every own delay and transition entry that lies inside the kit's index"
lappend lines "range with the kit's table at 25 C. The kits ship no typical library at 125 C. The"
lappend lines "signed error (own - kit) / kit is counted below in bins of $bin_width_pct points, each holding"
lappend lines "errors from its lower edge up to but not including its upper edge. The median of the"
lappend lines "absolute error is computed here from the same entries."
lappend lines ""
lappend lines "| error (%) | [join $kits { | }] |"
lappend lines "|---|[string repeat ---| [llength $kits]]"
set counts [lmap kit $kits {histogram [dict get $errors $kit]}]
set bin 0
foreach label [bin_labels] {
  lappend lines "| $label | [join [lmap bins $counts {lindex $bins $bin}] { | }] |"
  incr bin
}
lappend lines "| entries | [join [lmap kit $kits {llength [dict get $errors $kit]}] { | }] |"
lappend lines "| median of the absolute error (%) |\
               [join [lmap kit $kits {format %.1f [median [lmap error [dict get $errors $kit] {expr {abs($error)}}]]}] { | }] |"

lappend lines ""
lappend lines "## Cells"
lappend lines ""
lappend lines "The input capacitance of each cell and its delays at $point_text,"
lappend lines "interpolated bilinearly in its own tables, are listed below."
lappend lines ""
lappend lines {*}[markdown_table $cell_header $cell_rows]
lappend lines ""
set library_lines $lines

################################################################
# Wire report
################################################################

proc kit_corners { kit } {
  global stages
  set corners {}
  foreach {stage_kit corner config reference} $stages {
    if { $stage_kit eq $kit } {
      lappend corners $corner
    }
  }
  return $corners
}

proc verdict { error_pct limit_pct } {
  return [expr {[rcwdrv::within_limit $error_pct $limit_pct] ? "within" : "over"}]
}

proc wire_text { row } {
  return [format "%s %s at %g um" [dict get $row kit] [dict get $row layer] [dict get $row width]]
}

# layers by kit and layer, both corners together
set layer_rows {}
set source_rows {}
set beside_rows {}
foreach kit $kits {
  set corners [kit_corners $kit]
  dict for {name figures} [dict get $layer_files $kit/[lindex $corners 0]] {
    foreach corner $corners {
      set values [dict get $layer_files $kit/$corner $name]
      lappend layer_rows [list $kit $name $corner {*}[lmap field {width_um rsheet_ohm rsheet_at_corner_ohm
          area_cap_af_per_um2 edge_cap_af_per_um resistance_ohm_per_um capacitance_ff_per_um} {
        format %.4g [dict get $values $field]
      }]]
    }
    lappend source_rows [list $kit $name [format %.4g [dict get $figures tc1]] \
        [format %.4g [dict get $figures tc2]] [format %g [dict get $figures tref_c]] \
        [dict get $figures r_source] [dict get $figures c_source] [dict get $figures tc_source]]
    if { [dict exists $figures lef] } {
      set row [list $kit $name]
      foreach {used beside} {width_um width rsheet_ohm rsheet area_cap_af_per_um2 area_cap_af
                             edge_cap_af_per_um edge_cap_af} {
        lappend row [format %.4g [dict get $figures $used]] [format %.4g [dict get $figures lef $beside]]
      }
      lappend beside_rows $row
    }
  }
}

set magic [dict get $wires magic]
set magic_rows [lmap row $magic {
  set values [list [dict get $row kit] [dict get $row layer] [format %g [dict get $row width]]]
  foreach {figure scale} {resistance 1.0 capacitance 1e15 delay 1e12} {
    lappend values [format %.6g [expr {[dict get $row ${figure}_model] * $scale}]] \
        [format %.6g [expr {[dict get $row ${figure}_magic] * $scale}]] \
        [format %+.3f [dict get $row ${figure}_error_pct]]
  }
  lappend values [expr {[dict get $row gated] ? "gated" : "reported"}] \
      [format %.2f [dict get $row magic_cpu_seconds]]
}]

# worst of the gated rows, then of those reported only
set worst_rows {}
foreach {figure label} {resistance R capacitance C delay T50} {
  foreach {gated kind} {1 gated 0 "reported only"} {
    set rows [lmap row $magic {expr {[dict get $row gated] == $gated ? $row : [continue]}}]
    if { $rows eq {} } {
      continue
    }
    set worst [rcwdrv::worst_row $rows ${figure}_error_pct]
    set error [dict get $worst ${figure}_error_pct]
    lappend worst_rows [list $label $kind [format %+.3f $error] [wire_text $worst] \
                            [verdict $error $magic_limit_pct]]
  }
}

set lengths [lmap length [lsort -real -unique [lmap row $magic {dict get $row length}]] {format %g $length}]
set source_text [format "%g ohm" $rcwdrv::magic_source_resistance]
set load_text [format "%g fF" [expr {$rcwdrv::magic_load * 1e15}]]
set magic_cpu_s [sum [lmap row $magic {dict get $row magic_cpu_seconds}]]
set cpu_parts [lmap kit $kits {
  set seconds [lmap row $magic {
    expr {[dict get $row kit] eq $kit ? [dict get $row magic_cpu_seconds] : [continue]}
  }]
  format "%.1f CPU s on %s (%d extractions)" [sum $seconds] $kit [llength $seconds]
}]

set temperature_rows [lmap row [dict get $wires temperature] {
  list [dict get $row kit] [dict get $row layer] [dict get $row model] [format %g [dict get $row reference]] \
      [format %g [dict get $row temperature]] [format %.6g [dict get $row r_reference]] \
      [format %.6g [dict get $row r_hot]] [format %.5f [dict get $row simulated_ratio]] \
      [format %.5f [dict get $row predicted_ratio]] [format %+.3f [dict get $row error_pct]] \
      [verdict [dict get $row error_pct] $temperature_limit_pct]
}]

set hand [dict get $wires hand]
set hand_row [list [dict get $hand kit] [dict get $hand layer] [format %g [dict get $hand width]] \
    [format %g [dict get $hand thickness]] [format %g [dict get $hand height]] \
    [format %.3f [dict get $hand relative_permittivity]] \
    [format %.2f [expr {[dict get $hand capacitance_per_um] * 1e18}]] \
    [format %.2f [expr {[dict get $hand model_per_um] * 1e18}]] [format %+.2f [dict get $hand error_pct]] \
    [verdict [dict get $hand error_pct] $hand_bound_pct]]

set ladder [dict get $wires ladder]
set case [dict get $ladder case]
set ladder_text [format "%s %s, %g um long at minimum width" [dict get $case kit] [dict get $case layer] \
                     [dict get $case length]]
set reference_sections [dict get $ladder reference_sections]
set gate_sections [dict get $ladder gate_sections]
set ladder_rows [lmap row [dict get $ladder rows] {
  list [dict get $row sections] [format %.4f [expr {[dict get $row delay_s] * 1e12}]] \
      [format %+.3f [dict get $row error_pct]]
}]
lappend ladder_rows [list $reference_sections \
    [format %.4f [expr {[dict get $ladder reference_delay_s] * 1e12}]] reference]

set lumped [dict get $wires lumped]
set lumped_row [list [format %g [dict get $lumped resistance]] \
    [format %g [expr {[dict get $lumped capacitance] * 1e15}]] \
    [format %.4f [expr {[dict get $lumped predicted] * 1e12}]] \
    [format %.4f [expr {[dict get $lumped simulated] * 1e12}]] [format %+.4f [dict get $lumped error_pct]] \
    [verdict [dict get $lumped error_pct] $lumped_limit_pct]]

set lines {}
lappend lines "# Wire report" ""
lappend lines {*}[paragraph "Generated by \`make report\` (flows/report.tcl) at commit $commit from the layer\
    files of the main job (\`make\`, which runs flows/run.tcl) and the results of \`make wires\`\
    (flows/wires.tcl) at commit [dict get $wires commit]. Do not edit."]

lappend lines "" "## Layers" ""
lappend lines {*}[paragraph "The sheet resistance Rsq that the kit gives for each routing layer is taken at\
    the reference temperature tref of the kit's metal resistor model and scaled to the corner by\
    1 + tc1 dT + tc2 dT^2, with dT taken from tref. R and C are those of one micron of wire at the minimum\
    width W and the corner, R = Rsq / W and C = Ca W + 2 Cf."]
lappend lines ""
lappend lines {*}[markdown_table {kit layer corner "W (um)" "Rsq at tref (ohm/sq)" "Rsq at corner (ohm/sq)"
                                  "Ca (aF/um2)" "Cf (aF/um)" "R (ohm/um)" "C (fF/um)"} $layer_rows]
lappend lines ""
lappend lines {*}[paragraph "The temperature coefficients and the source of each layer's values, which are the\
    same at both corners of a kit, are listed below."]
lappend lines ""
lappend lines {*}[markdown_table {kit layer "tc1 (1/K)" "tc2 (1/K2)" "tref (C)" "R from" "C from"
                                  "R(T) from"} $source_rows]
if { $beside_rows ne {} } {
  lappend lines ""
  lappend lines {*}[paragraph "The tech LEF of [join $lef_beside_kits {, }] is read beside the values used,\
      but not used itself. Both are listed below, with the used Rsq at tref."]
  lappend lines ""
  lappend lines {*}[markdown_table {kit layer "W used (um)" "W LEF (um)" "Rsq used (ohm/sq)" "Rsq LEF (ohm/sq)"
                                    "Ca used (aF/um2)" "Ca LEF (aF/um2)" "Cf used (aF/um)" "Cf LEF (aF/um)"} \
                        $beside_rows]
}

lappend lines "" "## Magic comparison" ""
lappend lines {*}[paragraph "Each routing layer was drawn as a straight wire of [join $lengths { and }] um at\
    minimum and three times minimum width, and Magic extracted its capacitance with \`extract\` and its\
    resistance with \`extresist\`. The layer model is taken at the kit's reference temperature, as Magic's\
    sheet values are. T50 is the 50% delay at the far end behind $source_text into $load_text, of a\
    $rcwdrv::magic_sections-section ladder of the model and of the extracted network. Each error is\
    (model - Magic) / Magic. The specification's limit is [percent $magic_limit_pct] on each figure of a\
    gated row, and the other rows are reported only."]
lappend lines ""
lappend lines {*}[markdown_table {kit layer "W (um)" "R model (ohm)" "R Magic (ohm)" "R error (%)"
                                  "C model (fF)" "C Magic (fF)" "C error (%)" "T50 model (ps)"
                                  "T50 Magic (ps)" "T50 error (%)" gate "Magic CPU (s)"} $magic_rows]
lappend lines "" "The worst error of each figure is listed below." ""
lappend lines {*}[markdown_table {figure rows "worst error (%)" at "against the limit"} $worst_rows]
lappend lines ""
lappend lines {*}[paragraph "The Magic extractions used [join $cpu_parts { and }],\
    [format %.1f $magic_cpu_s] s together. An extraction taken from the cache counts the CPU time of the run\
    that stored it."]

lappend lines "" "## Resistance at temperature" ""
lappend lines {*}[paragraph "One ngspice run of each kit's own metal resistor model gives its resistance at\
    the model's reference temperature and at the hot corner. The ratio of the two is compared with the layer\
    model's, (layer - ngspice) / ngspice, against the specification's limit of\
    [percent $temperature_limit_pct]."]
lappend lines ""
lappend lines {*}[markdown_table {kit layer model "tref (C)" "T (C)" "R at tref (ohm)" "R at T (ohm)"
                                  "ratio ngspice" "ratio layer" "error (%)" "against the limit"} \
                      $temperature_rows]

lappend lines "" "## Isolated line by hand" ""
lappend lines {*}[paragraph "Sakurai and Tamaru's line over a plane,\
    C = eps (1.15 W/H + 2.80 (T/H)^0.222), is compared with the layer model, (model - hand) / hand. H is the\
    sum of the ITF dielectrics below the line and eps their series value. The bound of\
    [percent $hand_bound_pct] catches a unit or factor error, but not the formula's own error on a layered\
    stack."]
lappend lines ""
lappend lines {*}[markdown_table {kit layer "W (um)" "T (um)" "H (um)" "eps_r" "hand (aF/um)" "model (aF/um)"
                                  "error (%)" "against the bound"} [list $hand_row]]

lappend lines "" "## Ladder convergence" ""
lappend lines {*}[paragraph "A step into the bare line of $ladder_text, is simulated as a ladder of N pi\
    sections, each R/N between two C/(2N). Its 50% delay at the far end is compared with that of\
    $reference_sections sections, and the specification's limit is [percent $ladder_limit_pct] at\
    N = $gate_sections."]
lappend lines ""
lappend lines {*}[markdown_table [list N "T50 (ps)" "error against N = $reference_sections (%)"] $ladder_rows]
lappend lines ""
set gate_error [dict get $ladder gate_error_pct]
lappend lines [format "At N = %d the error is %+.3f%%, %s the limit." $gate_sections $gate_error \
                   [verdict $gate_error $ladder_limit_pct]]

lappend lines "" "## The 0.69 factor" ""
lappend lines {*}[paragraph "A step through a resistor into a capacitor is simulated, and its 50% delay is\
    compared with 0.69 RC, where 0.69 stands for ln 2. The specification's limit is\
    [percent $lumped_limit_pct]."]
lappend lines ""
lappend lines {*}[markdown_table {"R (ohm)" "C (fF)" "0.69 RC (ps)" "ngspice (ps)" "error (%)"
                                  "against the limit"} [list $lumped_row]]
lappend lines ""
set wire_lines $lines

################################################################
# Datasheet tables
################################################################

set lines {}
lappend lines "The input capacitance of each cell and its delays at $point_text,"
lappend lines "from the run at commit $commit, are listed below."
lappend lines ""
lappend lines {*}[rst_table $cell_header $cell_rows]
lappend lines ""
set datasheet_lines $lines

set lines {}
foreach kit $kits {
  set rows [lmap row $layer_rows {
    if { [lindex $row 0] ne $kit } {
      continue
    }
    concat [lrange $row 1 3] [lrange $row 5 end]
  }]
  lappend lines {*}[paragraph "The routing layers of $kit at both corners, from the run at commit $commit, are\
      listed below. Rsq is the sheet resistance at the corner, and R and C are those of one micron of wire at\
      the minimum width W."]
  lappend lines ""
  lappend lines {*}[rst_table {layer corner "W (um)" "Rsq (ohm/sq)" "Ca (aF/um2)" "Cf (aF/um)" "R (ohm/um)"
                               "C (fF/um)"} $rows]
  lappend lines ""
}
lappend lines {*}[paragraph "The comparison with Magic, from the wire checks at commit\
    [dict get $wires commit], is listed below. Each error is (model - Magic) / Magic. The gated rows are held to the limit, and the\
    others are reported only."]
lappend lines ""
lappend lines {*}[rst_table {kit layer "W (um)" "R Magic (ohm)" "R error (%)" "C Magic (fF)" "C error (%)"
                             "T50 Magic (ps)" "T50 error (%)" gate} \
                      [lmap row $magic_rows {concat [lrange $row 0 2] [lrange $row 4 5] [lrange $row 7 8] \
                                                       [lrange $row 10 12]}]]
lappend lines ""
set datasheet_wire_lines $lines

################################################################
# Output
################################################################

proc write_lines { path lines } {
  set stream [open $path.tmp w]
  puts -nonewline $stream [join $lines "\n"]
  close $stream
  file rename -force $path.tmp $path
}

# runs/ is written only once every input has been read, so a report that
# stops leaves the last samples and reports as they were.
foreach {kit corner config reference} $stages {
  set folder runs/$kit/$corner
  file mkdir $folder
  foreach library [dict get $results $kit/$corner libraries] {
    file copy -force $library $folder/[file tail $library]
  }
  write_lines $folder/report.md [dict get $reports $kit/$corner]
  puts "report: wrote $folder/report.md"
}
write_lines runs/report.md $library_lines
write_lines runs/datasheet_cells.rst $datasheet_lines
puts "report: wrote runs/report.md and runs/datasheet_cells.rst"
write_lines runs/wires.md $wire_lines
write_lines runs/datasheet_wires.rst $datasheet_wire_lines
puts "report: wrote runs/wires.md and runs/datasheet_wires.rst"
