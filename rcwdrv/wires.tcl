################################################################
# wires.tcl  layer model checks against ngspice and Magic
################################################################

namespace eval rcwdrv {
  # gates, percent
  variable magic_limit_pct       2.0
  variable temperature_limit_pct 1.0

  # The isolated-line formula is Sakurai and Tamaru's for a line over a
  # plane in one dielectric, while the kit's stack has several, so this
  # bound only catches a unit or factor error.
  variable hand_limit_pct        15.0

  # Magic comparison circuit
  variable magic_source_resistance 1000.0
  variable magic_load              10e-15
  variable magic_sections          100

  variable vacuum_permittivity 8.8541878128e-18
}

################################################################
# Resistance at temperature
################################################################

# One ngspice run of the kit's own resistor model at its reference
# temperature and at the hot one. The ratio is compared, because the
# model's sheet value and width bias differ from the routing values.
proc rcwdrv::resistor_temperature_check { kit_name layer_name temperature } {
  variable temperature_limit_pct
  set cmd "resistor_temperature_check"
  set kit [get_kit $cmd $kit_name]
  set layer [routing_layer $cmd $kit_name $layer_name]
  check_float $cmd temperature $temperature
  set model [dict get $kit resistor_models_of $layer_name]
  set width [expr {10.0 * [dict get $layer width]}]
  set length 1000.0
  set resistance [wire_resistance [dict get $layer rsheet] $width $length]
  lassign [dict get $kit resistor_library] library section
  set reference [dict get $layer tref]

  set name [string map {- _} "rt_${kit_name}_$layer_name"]
  set text [spice::fill [spice::template resistor_temperature.sp] [dict create \
      title "metal resistor $model of $kit_name at $reference C and $temperature C" \
      library ".lib \"[file join [dict get $kit root] $library]\" $section" \
      resistor [format [dict get $kit resistor_instance] $model $width $length $resistance] \
      reference $reference temperature $temperature] "resistor_temperature.sp"]
  set measured [dict get [spice::run [list [dict create name $name text $text \
      measures {r_reference r_hot}]] -kit $kit_name -stage resistor_temperature] $name]

  set simulated [expr {[dict get $measured r_hot] / [dict get $measured r_reference]}]
  set predicted [temperature_factor $layer $temperature $layer_name]
  set error [error_pct $predicted $simulated]
  return [dict create kit $kit_name layer $layer_name model $model temperature $temperature \
            reference $reference r_reference [dict get $measured r_reference] \
            r_hot [dict get $measured r_hot] simulated_ratio $simulated predicted_ratio $predicted \
            error_pct $error limit_pct $temperature_limit_pct \
            pass [within_limit $error $temperature_limit_pct]]
}

################################################################
# Isolated-line capacitance
################################################################

# Sakurai and Tamaru's line over a plane, per micron:
#   C = eps * (1.15 W/H + 2.80 (T/H)^0.222)
# H is the height of the line above the substrate, the sum of the
# dielectrics listed below it in the ITF, and eps is their series value.
proc rcwdrv::isolated_line_capacitance { kit_name layer_name width } {
  variable layer_reference
  set cmd "isolated_line_capacitance"
  if { ![info exists layer_reference($kit_name)] || ![dict exists $layer_reference($kit_name) stack] } {
    fail 651 "$cmd: kit $kit_name has no ITF stack; its layers come from another source."
  }
  return [line_over_plane $cmd [dict get $layer_reference($kit_name) stack] $layer_name $width]
}

proc rcwdrv::line_over_plane { cmd stack layer_name width } {
  variable vacuum_permittivity
  check_positive_float $cmd -width $width
  set index [lsearch -exact -index 1 $stack $layer_name]
  if { $index < 0 || [lindex $stack $index 0] ne "conductor" } {
    fail 652 "$cmd: no conductor $layer_name in the ITF stack."
  }
  set thickness [lindex $stack $index 2]
  set height 0.0
  set ratio 0.0
  foreach entry [lrange $stack [expr {$index + 1}] end] {
    if { [lindex $entry 0] eq "dielectric" } {
      lassign $entry -> name layer_thickness permittivity
      set height [expr {$height + $layer_thickness}]
      set ratio [expr {$ratio + $layer_thickness / $permittivity}]
    }
  }
  if { $height <= 0.0 } {
    fail 653 "$cmd: conductor $layer_name has no dielectric below it."
  }
  set permittivity [expr {$vacuum_permittivity * $height / $ratio}]
  set per_um [expr {$permittivity * (1.15 * $width / $height + 2.80 * pow($thickness / $height, 0.222))}]
  return [dict create capacitance_per_um $per_um height $height thickness $thickness \
            relative_permittivity [expr {$height / $ratio}]]
}

# the hand calculation against the layer model at one width
proc rcwdrv::isolated_line_check { kit_name layer_name width } {
  variable hand_limit_pct
  set hand [isolated_line_capacitance $kit_name $layer_name $width]
  set model [dict get [wire_values "isolated_line_check" $kit_name $layer_name $width 1.0] capacitance]
  set error [error_pct $model [dict get $hand capacitance_per_um]]
  return [dict merge $hand [dict create kit $kit_name layer $layer_name width $width \
            model_per_um $model error_pct $error limit_pct $hand_limit_pct \
            pass [within_limit $error $hand_limit_pct]]]
}

################################################################
# Magic cross-check
################################################################

# The extracted wires and the layer model, each behind the same source
# resistance into the same load, in one batch of the kit. The model is
# taken at the kit's reference temperature, as Magic's sheet values are.
# Each case is {layer width length} with the extraction of it.
proc rcwdrv::magic_comparison { kit_name cases extractions } {
  variable magic_limit_pct
  variable magic_source_resistance
  variable magic_load
  variable magic_sections
  set cmd "magic_comparison"
  if { [llength $cases] != [llength $extractions] || $cases eq {} } {
    fail 654 "$cmd: [llength $cases] cases and [llength $extractions] extractions of kit $kit_name."
  }

  set decks {}
  set models {}
  foreach case $cases extracted $extractions {
    lassign $case layer_name width length
    set model [wire_values $cmd $kit_name $layer_name $width $length]
    set resistance [dict get $model resistance]
    set capacitance [dict get $model capacitance]
    set tree [ladder_tree $magic_source_resistance $resistance $capacitance $magic_load $magic_sections]
    set time_constant [expr {($magic_source_resistance + $resistance) * ($capacitance + $magic_load)}]
    set name [string map {- _ . p} [format "magic_%s_%s_w%g_l%g" $kit_name $layer_name $width $length]]
    set label [format "%s %s %.4g um x %.6g um" $kit_name $layer_name $width $length]
    lappend decks [rc_line_deck ${name}_model "layer model of $label" $tree far $time_constant]
    set wire [magic::distributed_tree $extracted]
    set lines [list "Rsource in A $magic_source_resistance" [rc_tree_spice $wire m] "Cload B 0 $magic_load"]
    set magic_time_constant [expr {($magic_source_resistance + [dict get $extracted resistance])
                                   * ([dict get $extracted capacitance] + $magic_load)}]
    lappend decks [rc_text_deck ${name}_magic "Magic extraction of $label" [join $lines "\n"] \
                     B $magic_time_constant]
    lappend models [list $name $model]
  }
  set results [spice::run $decks -kit $kit_name -stage magic_delay]

  set rows {}
  foreach case $cases extracted $extractions entry $models {
    lassign $case layer_name width length
    lassign $entry name model
    set row [dict create kit $kit_name layer $layer_name width $width length $length \
               limit_pct $magic_limit_pct]
    foreach {figure model_value magic_value} [list \
        resistance [dict get $model resistance] [dict get $extracted resistance] \
        capacitance [dict get $model capacitance] [dict get $extracted capacitance] \
        delay [dict get $results ${name}_model delay] [dict get $results ${name}_magic delay]] {
      set error [error_pct $model_value $magic_value]
      dict set row ${figure}_model $model_value
      dict set row ${figure}_magic $magic_value
      dict set row ${figure}_error_pct $error
      dict set row ${figure}_pass [within_limit $error $magic_limit_pct]
    }
    lappend rows $row
  }
  return $rows
}
