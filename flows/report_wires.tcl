################################################################
# report_wires.tcl  wire report and its datasheet tables
################################################################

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

set layer_files [dict create]
foreach {kit corner config reference} $stages {
  dict set layer_files $kit/$corner [read_layer_file $kit $corner]
}
set wires_path build/wires/results.dict
set wires [read_wires $wires_path]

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
# Wire report
################################################################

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

output_file runs/wires.md $wire_lines
output_file runs/datasheet_wires.rst $datasheet_wire_lines "report: wrote runs/wires.md and runs/datasheet_wires.rst"
