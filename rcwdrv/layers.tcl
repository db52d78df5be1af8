################################################################
# layers.tcl  routing layer resistance and capacitance
################################################################

namespace eval rcwdrv {
  variable layers
  variable layer_reference
  array set layers {}
  array set layer_reference {}

  # ngspice takes a resistor's temperature coefficients from TNOM, so a
  # subcircuit model without a reference temperature of its own uses this.
  variable spice_nominal_temperature 27.0

  variable routing_fields {rsheet area_cap edge_cap width tc1 tc2 tref}
}

################################################################
# Layer definition
################################################################

rcwdrv::define_cmd_args "define_layer" {layer_name [-kit kit_name] [-rsheet ohms_per_square] \
                                          [-area_cap farads_per_um2] [-edge_cap farads_per_um] \
                                          [-width um] [-thickness um] [-cut_resistance ohms] \
                                          [-tc1 per_kelvin] [-tc2 per_kelvin2] [-tref celsius]}

# Sets a layer or overrides some of its values. A new layer must give
# every value that write_layers needs.
proc rcwdrv::define_layer { args } {
  variable routing_fields
  parse_key_args "define_layer" args keys {-kit -rsheet -area_cap -edge_cap -width -thickness \
                                             -cut_resistance -tc1 -tc2 -tref}
  check_argc_eq1 "define_layer" $args
  set name [lindex $args 0]
  set kit_name [dict get [get_kit "define_layer" [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]

  set values [dict create]
  foreach {key field} {-rsheet rsheet -area_cap area_cap -edge_cap edge_cap -width width
                       -thickness thickness -cut_resistance cut_resistance} {
    if { [info exists keys($key)] } {
      dict set values $field [expr {double([check_positive_float "define_layer" $key $keys($key)])}]
    }
  }
  foreach {key field} {-tc1 tc1 -tc2 tc2 -tref tref} {
    if { [info exists keys($key)] } {
      dict set values $field [expr {double([check_float "define_layer" $key $keys($key)])}]
    }
  }
  if { [dict exists $values cut_resistance] && [dict size [dict remove $values cut_resistance tc1 tc2 tref]] > 0 } {
    fail 601 "define_layer $name: -cut_resistance makes a cut layer, which takes no\
              [join [dict keys [dict remove $values cut_resistance tc1 tc2 tref]] {, }]."
  }
  if { [dict size $values] == 0 } {
    fail 602 "define_layer $name: no value given (usage: [cmd_usage define_layer])."
  }
  dict set values type [expr {[dict exists $values cut_resistance] ? "cut" : "routing"}]

  set layer_set [kit_layer_set $kit_name]
  if { ![dict exists $layer_set layers $name] && [dict get $values type] eq "routing" } {
    set missing {}
    foreach field $routing_fields {
      if { ![dict exists $values $field] } {
        lappend missing -$field
      }
    }
    if { $missing ne {} } {
      fail 618 "define_layer $name: kit $kit_name has no layer $name, so a new routing layer needs\
                [join $missing {, }] as well."
    }
  }
  merge_layer layer_set $kit_name $name $values "define_layer"
  install_layer_set $kit_name $layer_set
  return $name
}

# The layers and reference values of a kit travel as one layer set, so a
# reader builds the new set apart and installs it only when complete.
proc rcwdrv::kit_layer_set { kit_name } {
  variable layers
  variable layer_reference
  return [dict create \
      layers [expr {[info exists layers($kit_name)] ? $layers($kit_name) : {}}] \
      reference [expr {[info exists layer_reference($kit_name)] ? $layer_reference($kit_name) : {}}]]
}

proc rcwdrv::install_layer_set { kit_name layer_set } {
  variable layers
  variable layer_reference
  set layers($kit_name) [dict get $layer_set layers]
  set layer_reference($kit_name) [dict get $layer_set reference]
}

# one reader on a copy of the kit's set, installed once it returns
proc rcwdrv::read_into_layer_set { kit_name reader args } {
  set layer_set [kit_layer_set $kit_name]
  set result [$reader layer_set {*}$args]
  install_layer_set $kit_name $layer_set
  return $result
}

# merge into a layer of the set, keeping a record of each value's source
proc rcwdrv::merge_layer { set_var kit_name name values source } {
  upvar 1 $set_var layer_set
  set layer [expr {[dict exists $layer_set layers $name] ? [dict get $layer_set layers $name] : [dict create]}]
  if { [dict exists $layer type] && [dict exists $values type]
       && [dict get $layer type] ne [dict get $values type] } {
    fail 603 "$source: layer $name of kit $kit_name is a [dict get $layer type] layer, not a\
              [dict get $values type] layer."
  }
  dict for {field value} $values {
    dict set layer $field $value
    if { $field ne "type" } {
      dict set layer sources $field $source
    }
  }
  dict set layer_set layers $name $layer
}

proc rcwdrv::layer_names { kit_name {type ""} } {
  return [layer_names_in [dict get [kit_layer_set $kit_name] layers] $type]
}

proc rcwdrv::layer_names_in { kit_layers {type ""} } {
  set names {}
  dict for {name layer} $kit_layers {
    if { $type eq "" || ([dict exists $layer type] && [dict get $layer type] eq $type) } {
      lappend names $name
    }
  }
  return $names
}

proc rcwdrv::get_layer { cmd kit_name name } {
  return [find_layer $cmd $kit_name [dict get [kit_layer_set $kit_name] layers] $name]
}

proc rcwdrv::find_layer { cmd kit_name kit_layers name } {
  if { ![dict exists $kit_layers $name] } {
    set known [layer_names_in $kit_layers]
    fail 604 "$cmd: unknown layer '$name' of kit $kit_name; layers:\
              [expr {$known eq {} ? {none (read_layers first)} : [join $known {, }]}]."
  }
  return [dict get $kit_layers $name]
}

proc rcwdrv::routing_layer { cmd kit_name name } {
  return [find_routing_layer $cmd $kit_name [dict get [kit_layer_set $kit_name] layers] $name]
}

proc rcwdrv::find_routing_layer { cmd kit_name kit_layers name } {
  set layer [find_layer $cmd $kit_name $kit_layers $name]
  if { [dict get $layer type] ne "routing" } {
    fail 605 "$cmd: layer $name of kit $kit_name is a cut layer; routing layers:\
              [join [layer_names_in $kit_layers routing] {, }]."
  }
  foreach field {rsheet area_cap edge_cap width} {
    if { ![dict exists $layer $field] } {
      fail 606 "$cmd: layer $name of kit $kit_name has no $field; set it with define_layer."
    }
  }
  return $layer
}

################################################################
# Kit sources
################################################################

rcwdrv::define_cmd_args "read_layers" {[-kit kit_name]}

# Each kit reads its resistance and capacitance from the sources named in
# its kit table, and its temperature coefficients from its own metal
# resistor models. The layers are built apart and replace the kit's only
# when every source has been read and checked.
proc rcwdrv::read_layers { args } {
  parse_key_args "read_layers" args keys {-kit}
  check_argc_eq0 "read_layers" $args
  set kit [get_kit "read_layers" [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]]
  set kit_name [dict get $kit name]
  set layer_set [dict create layers {} reference {}]

  switch -- [dict get $kit layer_source] {
    lef {
      add_tech_lef layer_set [dict get $kit tech_lef] $kit_name 0
    }
    itf {
      add_itf layer_set [dict get $kit itf] $kit_name
      add_magic_rules layer_set [dict get $kit magic_rules] $kit
      add_tech_lef layer_set [dict get $kit tech_lef] $kit_name 1
    }
  }
  add_resistor_models layer_set [dict get $kit resistor_models] $kit

  # only the kit's routing and cut layers
  set found [dict get $layer_set layers]
  set kept [dict create]
  foreach name [concat [dict keys [dict get $kit routing_layers]] [dict keys [dict get $kit cut_layers]]] {
    dict set kept $name [find_layer "read_layers" $kit_name $found $name]
  }
  foreach name [dict keys [dict get $kit routing_layers]] {
    find_routing_layer "read_layers" $kit_name $kept $name
    foreach field {tc1 tc2 tref} {
      if { ![dict exists $kept $name $field] } {
        fail 607 "read_layers: kit $kit_name has no $field for layer $name in\
                  [dict get $kit resistor_models]."
      }
    }
  }
  foreach name [dict keys [dict get $kit cut_layers]] {
    if { ![dict exists $kept $name cut_resistance] } {
      fail 606 "read_layers: cut layer $name of kit $kit_name has no resistance."
    }
  }
  dict set layer_set layers $kept
  install_layer_set $kit_name $layer_set
  progress "layers $kit_name: [join [dict keys [dict get $kit routing_layers]] { }]"
  return [dict keys $kept]
}

# path and kit of a reader call
proc rcwdrv::reader_arguments { cmd argv } {
  parse_key_args $cmd argv keys {-kit}
  check_argc_eq1 $cmd $argv
  return [list [lindex $argv 0] [get_kit $cmd [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]]]
}

################################################################
# Technology LEF
################################################################

rcwdrv::define_cmd_args "read_tech_lef" {path [-kit kit_name] [-reference]}

# LEF gives capacitance in picofarads and resistance in ohms unless its
# UNITS say otherwise, and lengths in microns. With -reference the values
# are kept for the report only.
proc rcwdrv::read_tech_lef { args } {
  parse_key_args "read_tech_lef" args keys {-kit} flags {-reference}
  check_argc_eq1 "read_tech_lef" $args
  set kit_name [dict get [get_kit "read_tech_lef" [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]
  return [read_into_layer_set $kit_name add_tech_lef [lindex $args 0] $kit_name $flags(-reference)]
}

proc rcwdrv::add_tech_lef { set_var path kit_name reference } {
  upvar 1 $set_var layer_set
  set found [parse_tech_lef $path]
  dict for {name values} $found {
    if { $reference } {
      dict set layer_set reference $name lef $values
    } else {
      merge_layer layer_set $kit_name $name $values "tech LEF $path"
    }
  }
  return [dict keys $found]
}

# statements as {line tokens terminated}; comments dropped, strings kept
# whole. A block head or end (LAYER met1, END met1) is a line of its own
# without a semicolon.
proc rcwdrv::lef_statements { path } {
  set text [read_text $path "LEF file"]
  set statements {}
  set tokens {}
  set first 0
  set number 0
  foreach line [split $text "\n"] {
    incr number
    set words {}
    set rest $line
    while { [regexp {^\s*("[^"]*"|[^\s;#"]+|;|#|")(.*)$} $rest -> token rest] } {
      if { $token eq "#" } {
        break
      }
      if { $token eq "\"" } {
        fail 611 "$path:$number: a string is not closed."
      }
      lappend words $token
    }
    if { $words eq {} } {
      continue
    }
    if { $tokens eq {} && ";" ni $words
         && [lindex $words 0] in {LAYER END SITE VIA VIARULE MACRO UNITS PROPERTYDEFINITIONS
                                   NONDEFAULTRULE SPACING} } {
      lappend statements [list $number $words 0]
      continue
    }
    foreach token $words {
      if { $tokens eq {} } {
        set first $number
      }
      if { $token eq ";" } {
        lappend statements [list $first $tokens 1]
        set tokens {}
      } else {
        lappend tokens $token
      }
    }
  }
  if { $tokens ne {} } {
    fail 612 "$path:$first: '[join $tokens { }]' has no closing ';'."
  }
  return $statements
}

proc rcwdrv::parse_tech_lef { path } {
  set found [dict create]
  set block ""
  set name ""
  set opened 0
  set layer [dict create]
  set capacitance_unit PICOFARADS
  set resistance_unit OHMS
  foreach statement [lef_statements $path] {
    lassign $statement number tokens terminated
    set keyword [lindex $tokens 0]

    # block ends
    if { $keyword eq "END" } {
      set closing [lindex $tokens 1]
      if { $block eq "LAYER" && $closing eq $name } {
        dict set found $name $layer
        set block ""
      } elseif { $block ne "" && $block ne "LAYER" && $closing in [list $name $block] } {
        set block ""
      } elseif { $block eq "LAYER" } {
        fail 613 "$path:$number: END $closing inside LAYER $name (opened at line $opened)."
      }
      continue
    }
    if { $block eq "" } {
      if { !$terminated && $keyword eq "LAYER" } {
        set block LAYER
        set name [lindex $tokens 1]
        set opened $number
        set layer [dict create]
      } elseif { !$terminated } {
        set block $keyword
        set name [lindex $tokens 1]
        set opened $number
      }
      continue
    }

    # units
    if { $block eq "UNITS" } {
      switch -- $keyword {
        CAPACITANCE { set capacitance_unit [lindex $tokens 1] }
        RESISTANCE  { set resistance_unit [lindex $tokens 1] }
      }
      continue
    }
    if { $block ne "LAYER" } {
      continue
    }
    if { "END" in $tokens || "LAYER" in $tokens } {
      fail 612 "$path:$number: a statement in LAYER $name runs into '[join $tokens { }]'; a ';' is missing."
    }
    switch -- $keyword {
      TYPE {
        switch -- [lindex $tokens 1] {
          ROUTING { dict set layer type routing }
          CUT     { dict set layer type cut }
          default { dict set layer type other }
        }
      }
      WIDTH {
        dict set layer width [lef_number $path $number $tokens 1 positive]
      }
      THICKNESS {
        dict set layer thickness [lef_number $path $number $tokens 1 positive]
      }
      RESISTANCE {
        if { [lindex $tokens 1] eq "RPERSQ" } {
          dict set layer rsheet [lef_number $path $number $tokens 2 positive]
        } else {
          dict set layer cut_resistance [lef_number $path $number $tokens 1]
        }
      }
      CAPACITANCE {
        if { [lindex $tokens 1] ne "CPERSQDIST" } {
          fail 614 "$path:$number: CAPACITANCE [lindex $tokens 1] is not read; only CPERSQDIST."
        }
        dict set layer area_cap [expr {[lef_number $path $number $tokens 2] * 1e-12}]
      }
      EDGECAPACITANCE {
        dict set layer edge_cap [expr {[lef_number $path $number $tokens 1] * 1e-12}]
      }
    }
  }
  if { $block ne "" } {
    fail 613 "$path:$opened: $block $name is not closed."
  }
  if { $capacitance_unit ne "PICOFARADS" || $resistance_unit ne "OHMS" } {
    fail 615 "$path: UNITS give capacitance in $capacitance_unit and resistance in $resistance_unit;\
              only PICOFARADS and OHMS are read."
  }

  # other layer kinds are not wires
  set kept [dict create]
  dict for {name layer} $found {
    if { [dict exists $layer type] && [dict get $layer type] in {routing cut} } {
      dict set kept $name $layer
    }
  }
  return $kept
}

# A width, thickness or sheet resistance of zero is refused, while a cut
# or a fringe may have none.
proc rcwdrv::lef_number { path number tokens index {least zero} } {
  set value [lindex $tokens $index]
  if { ![finite_number $value] || [llength $tokens] != $index + 1 } {
    fail 616 "$path:$number: '[join $tokens { }]' does not end in one finite number."
  }
  if { $value < 0 } {
    fail 617 "$path:$number: '[join $tokens { }]' is negative."
  }
  if { $least eq "positive" && $value == 0 } {
    fail 628 "$path:$number: '[join $tokens { }]' must be greater than zero."
  }
  return [expr {double($value)}]
}

################################################################
# Interconnect technology file
################################################################

rcwdrv::define_cmd_args "read_itf" {path [-kit kit_name]}

# Takes sheet resistance, thickness and minimum width of each conductor
# and the resistance of each via. The dielectric stack is kept for the
# isolated-line hand calculation.
proc rcwdrv::read_itf { args } {
  lassign [reader_arguments "read_itf" $args] path kit
  return [read_into_layer_set [dict get $kit name] add_itf $path [dict get $kit name]]
}

proc rcwdrv::add_itf { set_var path kit_name } {
  upvar 1 $set_var layer_set
  lassign [parse_itf $path] conductors vias stack
  dict for {name values} $conductors {
    merge_layer layer_set $kit_name $name [dict merge {type routing} $values] "ITF $path"
  }
  dict for {name values} $vias {
    merge_layer layer_set $kit_name $name [dict merge {type cut} $values] "ITF $path"
  }
  dict set layer_set reference stack $stack
  return [concat [dict keys $conductors] [dict keys $vias]]
}

proc rcwdrv::parse_itf { path } {
  set text [read_text $path "ITF file"]
  set conductors [dict create]
  set vias [dict create]
  set stack {}
  set pending ""
  set first 0
  set number 0
  foreach line [split $text "\n"] {
    incr number
    set line [string trim $line]
    if { $pending eq "" && ($line eq "" || [string index $line 0] eq "\$") } {
      continue
    }
    if { $pending eq "" } {
      set first $number
    }
    append pending " " $line
    set opens [regexp -all {\{} $pending]
    set closes [regexp -all {\}} $pending]
    if { $closes > $opens } {
      fail 621 "$path:$first: '$pending' closes a brace that was not opened."
    }
    if { $opens > $closes } {
      continue
    }
    set statement [string trim $pending]
    set pending ""

    if { [regexp {^TECHNOLOGY\s*=\s*\S+$} $statement] } {
      continue
    }
    if { ![regexp {^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}$} $statement -> kind name body] } {
      fail 622 "$path:$first: '$statement' is not a DIELECTRIC, CONDUCTOR or VIA statement."
    }
    set fields [itf_fields $path $first $body]
    switch -- $kind {
      DIELECTRIC {
        lappend stack [list dielectric $name \
            [itf_value $path $first $fields THICKNESS] [itf_value $path $first $fields ER positive]]
      }
      CONDUCTOR {
        set thickness [itf_value $path $first $fields THICKNESS positive]
        lappend stack [list conductor $name $thickness]
        if { ![dict exists $fields LAYER_TYPE] } {
          dict set conductors $name [dict create \
              rsheet [itf_value $path $first $fields RPSQ positive] \
              width [itf_value $path $first $fields WMIN positive] \
              thickness $thickness]
        }
      }
      VIA {
        dict set vias $name [dict create cut_resistance [itf_value $path $first $fields RPV]]
      }
    }
  }
  if { $pending ne "" } {
    fail 621 "$path:$first: '[string trim $pending]' is not closed."
  }
  if { [dict size $conductors] == 0 } {
    fail 623 "$path: no routing CONDUCTOR found."
  }
  return [list $conductors $vias $stack]
}

proc rcwdrv::itf_fields { path number body } {
  set fields [dict create]
  set rest [string trim $body]
  while { $rest ne "" } {
    if { ![regexp {^([A-Za-z_]\w*)\s*=\s*(\S+)\s*(.*)$} $rest -> key value rest] } {
      fail 624 "$path:$number: cannot read '$rest' as KEY=VALUE."
    }
    dict set fields $key $value
  }
  return $fields
}

# A via may have no resistance, while a conductor's width, thickness and
# sheet resistance and a dielectric's permittivity must be positive.
proc rcwdrv::itf_value { path number fields key {least zero} } {
  if { ![dict exists $fields $key] } {
    fail 625 "$path:$number: $key is missing."
  }
  set value [dict get $fields $key]
  if { ![finite_number $value] || $value < 0 } {
    fail 626 "$path:$number: $key=$value is not a finite number of at least zero."
  }
  if { $least eq "positive" && $value == 0 } {
    fail 627 "$path:$number: $key=$value must be greater than zero."
  }
  return [expr {double($value)}]
}

################################################################
# Magic extraction rules
################################################################

rcwdrv::define_cmd_args "read_magic_rules" {path [-kit kit_name]}

# Reads the typical variant, the first of the extract style. Area
# capacitance is in aF/um2, perimeter capacitance in aF/um, sheet
# resistance in milliohms a square and contacts in milliohms. Capacitance
# is taken into the layers and Magic's resistances are kept for the report.
proc rcwdrv::read_magic_rules { args } {
  lassign [reader_arguments "read_magic_rules" $args] path kit
  return [read_into_layer_set [dict get $kit name] add_magic_rules $path $kit]
}

proc rcwdrv::add_magic_rules { set_var path kit } {
  upvar 1 $set_var layer_set
  set kit_name [dict get $kit name]
  set rules [parse_magic_rules $path]

  dict for {name type} [dict get $kit routing_layers] {
    foreach {field rule scale} {area_cap areacap 1e-18 edge_cap perimeter 1e-18} {
      if { ![dict exists $rules $rule $type] } {
        fail 631 "$path: no default$rule for $type (layer $name) in the typical variant."
      }
      merge_layer layer_set $kit_name $name [dict create type routing \
          $field [expr {[dict get $rules $rule $type] * $scale}]] "Magic rules $path"
    }
    if { [dict exists $rules resist $type] } {
      dict set layer_set reference $name magic rsheet [expr {[dict get $rules resist $type] * 1e-3}]
    }
  }
  dict for {name type} [dict get $kit cut_layers] {
    if { [dict exists $rules contact $type] } {
      dict set layer_set reference $name magic cut_resistance \
          [expr {[dict get $rules contact $type] * 1e-3}]
    }
  }
  return $rules
}

# rule -> type -> value, from lines of the typical variant
proc rcwdrv::parse_magic_rules { path } {
  set text [read_text $path "Magic rules file"]
  set rules [dict create]
  set active 1
  set number 0
  foreach line [split $text "\n"] {
    incr number
    set line [string trim [regsub {#.*$} $line ""]]
    if { $line eq "" } {
      continue
    }
    set words [regexp -all -inline {\S+} $line]
    set keyword [lindex $words 0]
    if { $keyword eq "variants" } {
      set list [join [lrange $words 1 end] ""]
      set active [expr {$list eq "*" || "()" in [split $list ","]}]
      continue
    }
    if { !$active } {
      continue
    }
    switch -- $keyword {
      defaultareacap -
      defaultperimeter {
        # the longer forms name the layers below, not the substrate
        if { [llength $words] != 4 } {
          continue
        }
        set rule [string range $keyword 7 end]
        lassign $words -> types plane value
      }
      resist {
        if { [llength $words] == 3 && [lindex $words 2] eq "None" } {
          continue
        }
        if { ![regexp {^resist\s+\(?([^)\s/]+)\)?/(\S+)\s+(\S+)(\s+\S+)?$} $line -> types plane value] } {
          fail 632 "$path:$number: cannot read '$line' as resist TYPES/PLANE VALUE."
        }
        set rule resist
      }
      contact {
        if { [llength $words] < 3 } {
          continue
        }
        set rule contact
        set types [lindex $words 1]
        set value [lindex $words end]
      }
      default {
        continue
      }
    }
    if { ![finite_number $value] } {
      fail 633 "$path:$number: '$line' has '$value' where a finite number belongs."
    }
    # a later rule for the same type replaces the earlier, as in Magic
    foreach type [split $types ","] {
      dict set rules $rule $type [expr {double($value)}]
    }
  }
  return $rules
}

################################################################
# Metal resistor models
################################################################

rcwdrv::define_cmd_args "read_resistor_models" {path [-kit kit_name]}

# A .model card gives tc1, tc2 and tref, with values or {parameter}
# names; a subcircuit (ihp-sg13g2 Rparasitic) gives TC1 and TC2 on its
# .param line and has ngspice's nominal temperature as reference.
proc rcwdrv::read_resistor_models { args } {
  lassign [reader_arguments "read_resistor_models" $args] path kit
  return [read_into_layer_set [dict get $kit name] add_resistor_models $path $kit]
}

proc rcwdrv::add_resistor_models { set_var path kit } {
  variable spice_nominal_temperature
  upvar 1 $set_var layer_set
  set kit_name [dict get $kit name]
  lassign [parse_resistor_models $path] models parameters
  dict for {name model} [dict get $kit resistor_models_of] {
    if { ![dict exists $models $model] } {
      fail 641 "$path: no resistor model $model (layer $name of kit $kit_name)."
    }
    lassign [dict get $models $model] number card
    set values [model_coefficients $path $number $card $parameters]
    if { ![dict exists $values tref] } {
      dict set values tref $spice_nominal_temperature
    }
    merge_layer layer_set $kit_name $name [dict merge {type routing} $values] \
        "resistor model $model in $path"
  }
  return [dict keys $models]
}

# models as name -> {line values}, with the file's plain parameters
proc rcwdrv::parse_resistor_models { path } {
  set text [read_text $path "resistor model file"]

  set parameters [dict create]
  set models [dict create]
  set subckt ""
  foreach entry [spice_statements $text] {
    lassign $entry number line
    set line [string trim [regsub {\s\$.*$} $line ""]]
    if { [regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt] } {
      continue
    }
    if { [regexp -nocase {^\.ends} $line] } {
      set subckt ""
      continue
    }
    if { [regexp -nocase {^\.param\s+(.*)$} $line -> body] } {
      set pairs [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|\S+)} $body]
      set values [dict create]
      foreach {all key value} $pairs {
        set key [string tolower $key]
        dict set values $key $value
        if { $subckt eq "" } {
          dict set parameters $key $value
        }
      }
      if { $subckt ne "" && ([dict exists $values tc1] || [dict exists $values tc2]) } {
        dict set models $subckt [list $number $values]
      }
      continue
    }
    if { [regexp -nocase {^\.model\s+(\S+)\s+r\s+(.*)$} $line -> name body] } {
      set values [dict create]
      foreach {all key value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|\S+)} $body] {
        dict set values [string tolower $key] $value
      }
      dict set models $name [list $number $values]
    }
  }
  return [list $models $parameters]
}

# tc1, tc2 and tref as numbers; a name in braces is looked up
proc rcwdrv::model_coefficients { path number values parameters } {
  set result [dict create]
  foreach key {tc1 tc2 tref} {
    if { ![dict exists $values $key] } {
      continue
    }
    set value [string trim [dict get $values $key] "{} "]
    set name [string tolower $value]
    if { ![string is double -strict $value] && [dict exists $parameters $name] } {
      set value [string trim [dict get $parameters $name] "{} "]
    }
    if { ![finite_number $value] } {
      fail 642 "$path:$number: $key = [dict get $values $key] is not a finite number."
    }
    dict set result $key [expr {double($value)}]
  }
  return $result
}

################################################################
# Wire values
################################################################

proc rcwdrv::temperature_factor { layer temperature {name "the layer"} } {
  foreach field {tc1 tc2 tref} {
    if { ![dict exists $layer $field] } {
      fail 609 "$name has no $field, so its resistance at $temperature C is not known; set it with\
                define_layer."
    }
  }
  set delta [expr {$temperature - [dict get $layer tref]}]
  return [expr {1.0 + [dict get $layer tc1] * $delta + [dict get $layer tc2] * $delta * $delta}]
}

# resistance and capacitance of a straight wire no narrower than the
# layer's minimum width
proc rcwdrv::wire_values { cmd kit_name layer_name width length {temperature ""} } {
  set layer [routing_layer $cmd $kit_name $layer_name]
  check_positive_float $cmd -width $width
  check_positive_float $cmd -length $length
  if { $width < [dict get $layer width] } {
    fail 610 "$cmd: -width $width um is under the minimum width [dict get $layer width] um of layer\
              $layer_name of kit $kit_name."
  }
  set per_um [wire_resistance [dict get $layer rsheet] $width 1.0]
  set resistance [expr {$per_um * $length}]
  if { $temperature ne "" } {
    set resistance [expr {$resistance * [temperature_factor $layer $temperature $layer_name]}]
  }
  set capacitance [wire_capacitance [dict get $layer area_cap] [dict get $layer edge_cap] $width $length]
  return [dict create resistance $resistance capacitance $capacitance]
}

rcwdrv::define_cmd_args "report_wire" {-layer name -length um [-width um] [-kit kit_name] \
                                         [-corner corner_name]}

# Without -width the layer's minimum width is taken, and without -corner
# the resistance is the one read from the kit at the layer's reference
# temperature.
proc rcwdrv::report_wire { args } {
  parse_key_args "report_wire" args keys {-layer -length -width -kit -corner}
  check_argc_eq0 "report_wire" $args
  require_keys "report_wire" keys {-layer -length}
  set kit_name [dict get [get_kit "report_wire" [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]
  set layer [routing_layer "report_wire" $kit_name $keys(-layer)]
  set width [expr {[info exists keys(-width)] ? $keys(-width) : [dict get $layer width]}]
  if { [info exists keys(-corner)] } {
    set temperature [dict get [get_corner "report_wire" $kit_name $keys(-corner)] temperature]
  } elseif { [dict exists $layer tref] } {
    set temperature [dict get $layer tref]
  } else {
    fail 609 "report_wire: layer $keys(-layer) of kit $kit_name has no tref; set it with define_layer."
  }
  set wire [wire_values "report_wire" $kit_name $keys(-layer) $width $keys(-length) $temperature]
  puts [format "wire %s %s width %g um length %g um at %g C: R %.4g ohm, C %.4g fF" \
          $kit_name $keys(-layer) $width $keys(-length) $temperature \
          [dict get $wire resistance] [expr {[dict get $wire capacitance] * 1e15}]]
  return $wire
}

################################################################
# layers.json
################################################################

rcwdrv::define_cmd_args "write_layers" {path -corner corner_name [-kit kit_name]}

proc rcwdrv::write_layers { args } {
  package require json::write
  parse_key_args "write_layers" args keys {-corner -kit}
  check_argc_eq1 "write_layers" $args
  require_keys "write_layers" keys {-corner}
  set path [lindex $args 0]
  set kit_name [dict get [get_kit "write_layers" [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]
  set corner [get_corner "write_layers" $kit_name $keys(-corner)]
  set temperature [dict get $corner temperature]
  if { [layer_names $kit_name routing] eq {} } {
    fail 608 "write_layers: kit $kit_name has no routing layer; run read_layers first."
  }

  set layer_set [kit_layer_set $kit_name]
  set entries {}
  foreach name [layer_names $kit_name] {
    set layer [dict get $layer_set layers $name]
    set fields [list type [json::write string [dict get $layer type]]]
    if { [dict get $layer type] eq "routing" } {
      routing_layer "write_layers" $kit_name $name
      set factor [temperature_factor $layer $temperature]
      set width [dict get $layer width]
      set unit [wire_values "write_layers" $kit_name $name $width 1.0 $temperature]
      lappend fields \
          rsheet_ohm [json_number [dict get $layer rsheet]] \
          rsheet_at_corner_ohm [json_number [expr {[dict get $layer rsheet] * $factor}]] \
          area_cap_af_per_um2 [json_number [expr {[dict get $layer area_cap] * 1e18}]] \
          edge_cap_af_per_um [json_number [expr {[dict get $layer edge_cap] * 1e18}]] \
          width_um [json_number $width] \
          resistance_ohm_per_um [json_number [dict get $unit resistance]] \
          capacitance_ff_per_um [json_number [expr {[dict get $unit capacitance] * 1e15}]] \
          tc1 [json_number [dict get $layer tc1]] tc2 [json_number [dict get $layer tc2]] \
          tref_c [json_number [dict get $layer tref]] temperature_factor [json_number $factor]
      if { [dict exists $layer thickness] } {
        lappend fields thickness_um [json_number [dict get $layer thickness]]
      }
    } else {
      lappend fields cut_resistance_ohm [json_number [dict get $layer cut_resistance]]
    }
    set sources {}
    dict for {field source} [dict get $layer sources] {
      lappend sources $field [json::write string $source]
    }
    lappend fields sources [json::write object {*}$sources]
    set reference [expr {[dict exists $layer_set reference $name] \
                           ? [dict get $layer_set reference $name] : {}}]
    if { $reference ne {} } {
      lappend fields reported_beside [reference_json $reference]
    }
    lappend entries $name [json::write object {*}$fields]
  }

  set text [json::write object \
      kit [json::write string $kit_name] \
      corner [json::write string $keys(-corner)] \
      temperature_c [json_number $temperature] \
      layers [json::write object {*}$entries]]
  write_file_atomic $path "$text\n"
  return $path
}

proc rcwdrv::reference_json { reference } {
  set groups {}
  dict for {source values} $reference {
    set fields {}
    dict for {field value} $values {
      switch -- $field {
        area_cap - edge_cap {
          lappend fields ${field}_af [json_number [expr {$value * 1e18}]]
        }
        type {
          lappend fields type [json::write string $value]
        }
        default {
          lappend fields $field [json_number $value]
        }
      }
    }
    lappend groups $source [json::write object {*}$fields]
  }
  return [json::write object {*}$groups]
}

proc rcwdrv::json_number { value } {
  return [format %.6g $value]
}
