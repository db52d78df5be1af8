################################################################
# kit.tcl  process kits, corners and the kit file readers
################################################################

namespace eval rcwdrv {
  variable kits
  variable kit_table
  array set kits {}

  # paths under PDK_ROOT, supply pg_types
  set kit_table {
    sky130A {
      library      sky130_fd_sc_hd
      signoff_kit  sky130hd
      models       {libs.tech/combined/sky130.lib.spice}
      section      {%s}
      osdi         {}
      init         {{set num_threads=1} {set ngbehavior=hsa} {set ng_nomodcheck}}
      netlist      libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
      lef          libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
      verilog      libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
      liberty      libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
      supplies     {VPWR primary_power VGND primary_ground VPB nwell VNB pwell}
      layer_source    lef
      tech_lef        libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
      itf             {}
      magic_rules     {}
      magic_rc        libs.tech/magic/sky130A.magicrc
      resistor_models libs.tech/combined/continuous/models_resistors.spice
      resistor_library {libs.tech/combined/sky130.lib.spice tt}
      resistor_instance {R1 a 0 %1$s w=%2$s l=%3$s}
      routing_layers  {li1 allli met1 allm1 met2 allm2 met3 allm3 met4 allm4 met5 allm5}
      cut_layers      {mcon mcon via m2c via2 m3c via3 via3 via4 via4}
      resistor_models_of {
        li1  sky130_fd_pr__res_generic_l1
        met1 sky130_fd_pr__res_generic_m1
        met2 sky130_fd_pr__res_generic_m2
        met3 sky130_fd_pr__res_generic_m3
        met4 sky130_fd_pr__res_generic_m4
        met5 sky130_fd_pr__res_generic_m5
      }
    }
    ihp-sg13g2 {
      library      sg13g2_stdcell
      signoff_kit  ihp-sg13g2
      models       {libs.tech/ngspice/models/cornerMOSlv.lib}
      section      {mos_%s}
      osdi         {libs.tech/ngspice/osdi/psp103.osdi libs.tech/ngspice/osdi/psp103_nqs.osdi
                    libs.tech/ngspice/osdi/r3_cmc.osdi libs.tech/ngspice/osdi/mosvar.osdi}
      init         {{set num_threads=1} {set ng_nomodcheck}}
      netlist      libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
      lef          libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
      verilog      libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
      liberty      libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
      supplies     {VDD primary_power VSS primary_ground}
      layer_source    itf
      tech_lef        libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
      itf             libs.tech/parasitics/itf/sg13g2_typ.itf
      magic_rules     libs.tech/magic/ihp-sg13g2-extract.tech
      magic_rc        libs.tech/magic/ihp-sg13g2.magicrc
      resistor_models libs.tech/ngspice/models/resistors_mod.lib
      resistor_library {libs.tech/ngspice/models/cornerRES.lib res_typ}
      resistor_instance {X1 a 0 %1$s R=%4$s}
      routing_layers  {Metal1 allm1 Metal2 allm2 Metal3 allm3 Metal4 allm4 Metal5 allm5
                       TopMetal1 allm6 TopMetal2 allm7}
      cut_layers      {Via1 via1 Via2 via2 Via3 via3 Via4 via4 TopVia1 via5 TopVia2 via6}
      resistor_models_of {
        Metal1 Rparasitic Metal2 Rparasitic Metal3 Rparasitic Metal4 Rparasitic
        Metal5 Rparasitic TopMetal1 Rparasitic TopMetal2 Rparasitic
      }
    }
  }
}

################################################################
# Kits
################################################################

rcwdrv::define_cmd_args "read_kit" {kit_name [-pdk_root path]}

proc rcwdrv::read_kit { args } {
  variable kits
  variable kit_table
  variable layers
  variable layer_reference
  parse_key_args "read_kit" args keys {-pdk_root}
  check_argc_eq1 "read_kit" $args
  set name [lindex $args 0]
  check_member "read_kit" kit $name [dict keys $kit_table]

  if { [info exists keys(-pdk_root)] } {
    set root $keys(-pdk_root)
  } elseif { [info exists ::env(PDK_ROOT)] } {
    set root $::env(PDK_ROOT)
  } else {
    fail 201 "read_kit: PDK_ROOT is not set and -pdk_root was not given."
  }
  set kit [dict get $kit_table $name]
  set folder [file join $root $name]
  if { ![file isdirectory $folder] } {
    fail 202 "read_kit: kit folder $folder does not exist."
  }

  # kit files readable
  foreach field {netlist lef verilog liberty tech_lef itf magic_rules magic_rc resistor_models} {
    if { [dict get $kit $field] eq "" } {
      continue
    }
    set path [file join $folder [dict get $kit $field]]
    if { ![file readable $path] } {
      fail 203 "read_kit $name: missing kit file $path ($field)."
    }
    dict set kit $field $path
  }
  foreach field {models osdi} {
    set paths {}
    foreach path [dict get $kit $field] {
      set path [file join $folder $path]
      if { ![file readable $path] } {
        fail 203 "read_kit $name: missing kit file $path ($field)."
      }
      lappend paths $path
    }
    dict set kit $field $paths
  }

  dict set kit name $name
  dict set kit root $folder
  dict set kit header [read_liberty_header [dict get $kit liberty]]
  dict set kit corners {}

  # The layers came from the old root's files, so they go with it.
  if { [info exists kits($name)]
       && [file normalize [dict get $kits($name) root]] ne [file normalize $folder] } {
    unset -nocomplain layers($name) layer_reference($name)
  }
  set kits($name) $kit
  variable current_kit $name
  progress "kit $name from $folder"
  return $name
}

proc rcwdrv::kit_names {} {
  variable kit_table
  return [dict keys $kit_table]
}

proc rcwdrv::get_kit { cmd {name ""} } {
  variable kits
  variable current_kit
  if { $name eq "" } {
    if { ![info exists current_kit] } {
      fail 204 "$cmd: no kit has been read (read_kit [join [kit_names] { or }])."
    }
    set name $current_kit
  }
  if { ![info exists kits($name)] } {
    fail 205 "$cmd: kit '$name' has not been read; read: [join [lsort [array names kits]] {, }]."
  }
  return $kits($name)
}

proc rcwdrv::kit_value { kit_name key } {
  variable kits
  return [dict get $kits($kit_name) $key]
}

################################################################
# Corners
################################################################

rcwdrv::define_cmd_args "define_corner" {corner_name -process tt|ss|ff|sf|fs \
                                           -voltage volts -temperature celsius [-kit kit_name]}

proc rcwdrv::define_corner { args } {
  variable kits
  parse_key_args "define_corner" args keys {-process -voltage -temperature -kit}
  check_argc_eq1 "define_corner" $args
  require_keys "define_corner" keys {-process -voltage -temperature}
  set name [lindex $args 0]
  set kit_name [dict get [get_kit "define_corner" [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]

  check_member "define_corner" process $keys(-process) {tt ss ff sf fs}
  check_positive_float "define_corner" -voltage $keys(-voltage)
  check_float "define_corner" -temperature $keys(-temperature)
  if { $keys(-temperature) < -273.15 } {
    fail 206 "define_corner -temperature $keys(-temperature) is below absolute zero."
  }
  set corner [dict create name $name kit $kit_name process $keys(-process) \
                voltage [expr {double($keys(-voltage))}] \
                temperature [expr {double($keys(-temperature))}]]
  dict set kits($kit_name) corners $name $corner
  return $name
}

# kit name and corner of a command's -kit and -corner keys
proc rcwdrv::keyed_kit_corner { cmd keys_var } {
  upvar 1 $keys_var keys
  require_keys $cmd keys {-corner}
  set kit_name [dict get [get_kit $cmd [expr {[info exists keys(-kit)] ? $keys(-kit) : ""}]] name]
  return [list $kit_name [get_corner $cmd $kit_name $keys(-corner)]]
}

proc rcwdrv::get_corner { cmd kit_name corner_name } {
  variable kits
  set corners [dict get $kits($kit_name) corners]
  if { ![dict exists $corners $corner_name] } {
    set known [dict keys $corners]
    if { $known eq {} } {
      set known {none}
    }
    fail 207 "$cmd: unknown corner '$corner_name' of kit $kit_name; defined: [join $known {, }]."
  }
  return [dict get $corners $corner_name]
}

################################################################
# SPICE set-up of a kit and corner
################################################################

# deck model header
proc rcwdrv::model_header { kit_name corner } {
  variable kits
  set kit $kits($kit_name)
  set section [format [dict get $kit section] [dict get $corner process]]
  set lines {}
  foreach path [dict get $kit models] {
    lappend lines ".lib \"$path\" $section"
  }
  lappend lines ".temp [dict get $corner temperature]"
  return [join $lines "\n"]
}

proc rcwdrv::spice_init { kit_name } {
  variable kits
  set kit $kits($kit_name)
  set lines [dict get $kit init]
  foreach path [dict get $kit osdi] {
    lappend lines "osdi '$path'"
  }
  return [join $lines "\n"]
}

proc rcwdrv::spice_environment { kit_name } {
  return [list PDK $kit_name]
}

################################################################
# Liberty header
################################################################

# library attributes before the cells
proc rcwdrv::read_liberty_header { path } {
  variable liberty_quoted
  set stream [open_kit_file $path "Liberty"]
  set attributes [dict create]
  set depth 0
  set number 0
  set continued 0
  set in_comment 0
  while { [gets $stream line] >= 0 } {
    incr number
    # comments
    if { $in_comment } {
      set end [string first "*/" $line]
      if { $end < 0 } {
        continue
      }
      set line [string range $line [expr {$end + 2}] end]
      set in_comment 0
    }
    set plain ""
    set at 0
    foreach span [regexp -all -indices -inline $liberty_quoted $line] {
      lassign $span first last
      if { [string index $line $first] ne "/" } {
        continue
      }
      append plain [string range $line $at $first-1] " "
      set at [expr {$last + 1}]
      if { $last - $first < 3 || [string range $line $last-1 $last] ne "*/" } {
        set in_comment 1
      }
    }
    append plain [string range $line $at end]
    set text [string trim $plain]

    if { $continued } {
      set continued [string match {*\\} $text]
      continue
    }
    if { $text eq "" } {
      continue
    }
    if { [regexp {^(\w+)\s*:\s*(.*?)\s*;$} $text -> name value] } {
      if { $depth == 1 } {
        dict set attributes $name [string trim $value "\""]
      }
    } elseif { [regexp {^(\w+)\s*\((.*)\)\s*\{$} $text -> group group_args] } {
      if { $depth == 1 && $group eq "cell" } {
        break
      }
      incr depth
    } elseif { [regexp {^(\w+)\s*\((.*)\)\s*;$} $text -> name value] } {
      if { $depth == 1 } {
        dict set attributes $name $value
      }
    } elseif { [regexp {^\w+\s*\(.*\\$} $text] } {
      set continued 1
    } elseif { $text eq "\}" } {
      incr depth -1
      if { $depth < 0 } {
        close $stream
        fail 211 "$path:$number: unbalanced '\}' in the Liberty header."
      }
    } else {
      close $stream
      fail 212 "$path:$number: cannot read Liberty line '$text'."
    }
  }
  close $stream

  set header [dict create file $path]
  foreach name {input_threshold_pct_rise input_threshold_pct_fall
                output_threshold_pct_rise output_threshold_pct_fall
                slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
                slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                slew_derate_from_library time_unit capacitive_load_unit} {
    if { ![dict exists $attributes $name] } {
      fail 213 "$path: the Liberty header has no $name."
    }
    dict set header $name [dict get $attributes $name]
  }
  foreach name [dict keys $header *_pct_*] {
    set value [dict get $header $name]
    if { ![string is double -strict $value] || $value <= 0 || $value >= 100 } {
      fail 214 "$path: $name is '$value', not a percentage between 0 and 100."
    }
  }
  set derate [dict get $header slew_derate_from_library]
  if { ![string is double -strict $derate] || $derate <= 0 || $derate > 1 } {
    fail 214 "$path: slew_derate_from_library is '$derate', not in (0, 1]."
  }
  if { ![regexp {^1(\.0*)?\s*ns$} [dict get $header time_unit]] } {
    fail 215 "$path: time_unit [dict get $header time_unit] is not 1ns."
  }
  if { ![regexp -nocase {^\s*1(\.0*)?\s*,\s*"?pf"?\s*$} [dict get $header capacitive_load_unit]] } {
    fail 215 "$path: capacitive_load_unit [dict get $header capacitive_load_unit] is not 1 pf."
  }
  return $header
}

proc rcwdrv::open_kit_file { path what } {
  if { ![file readable $path] } {
    fail 216 "cannot read $what file $path."
  }
  return [open $path r]
}

proc rcwdrv::read_kit_text { path what } {
  set stream [open_kit_file $path $what]
  set text [read $stream]
  close $stream
  return $text
}

################################################################
# Cell names
################################################################

# Levenshtein distance, one row at a time
proc rcwdrv::edit_distance { first second } {
  set row {}
  for { set column 0 } { $column <= [string length $second] } { incr column } {
    lappend row $column
  }
  set line 0
  foreach a [split $first ""] {
    incr line
    set next [list $line]
    set column 0
    foreach b [split $second ""] {
      set cost [expr {$a eq $b ? 0 : 1}]
      lappend next [expr {min([lindex $row $column] + $cost, [lindex $row $column+1] + 1,
                              [lindex $next $column] + 1)}]
      incr column
    }
    set row $next
  }
  return [lindex $row end]
}

# The count of the known names and the ten nearest to an unknown one.
# A name is near when its edit distance is at most a third of the
# unknown name's length (at least 2). The names are sorted before the
# distances, and lsort is stable, so equal distances go by name.
proc rcwdrv::nearest_names { name names } {
  set names [lsort -unique $names]
  set limit [expr {max(2, [string length $name] / 3)}]
  set ranked {}
  foreach known $names {
    if { abs([string length $known] - [string length $name]) > $limit } {
      continue
    }
    set distance [edit_distance $name $known]
    if { $distance <= $limit } {
      lappend ranked [list $distance $known]
    }
  }
  set nearest [lmap entry [lrange [lsort -integer -index 0 $ranked] 0 9] {lindex $entry 1}]
  set count [expr {[llength $names] == 1 ? "1 cell" : "[llength $names] cells"}]
  if { $nearest eq {} } {
    return "$count, none close to $name"
  }
  return "$count, closest: [join $nearest {, }]"
}

################################################################
# Netlist ports
################################################################

# statements as {first_line text}, continuation lines joined, blank and
# comment lines dropped
proc rcwdrv::spice_statements { text } {
  set statements {}
  set number 0
  foreach line [split $text "\n"] {
    incr number
    set line [string trim $line]
    if { $line eq "" || [string index $line 0] eq "*" } {
      continue
    }
    if { [string index $line 0] eq "+" && $statements ne {} } {
      lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
    } else {
      lappend statements [list $number $line]
    }
  }
  return $statements
}

proc rcwdrv::read_subckt_ports { path cell } {
  set stream [open_kit_file $path "netlist"]
  set number 0
  set ports {}
  set found 0
  set parameters 0
  set names {}
  while { [gets $stream line] >= 0 } {
    incr number
    if { $found } {
      if { ![regexp {^\+(.*)$} $line -> rest] } {
        break
      }
    } elseif { [regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest] } {
      lappend names $name
      if { $name ne $cell } {
        continue
      }
      set found 1
      set start $number
    } else {
      continue
    }

    # ports end at the first parameter
    foreach word [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $rest "="]] {
      if { [string first "=" $word] >= 0 } {
        set parameters 1
      }
      if { !$parameters } {
        lappend ports $word
      }
    }
  }
  close $stream
  if { !$found } {
    fail 221 "$path: no .subckt $cell; [nearest_names $cell $names]."
  }
  if { [llength $ports] < 2 } {
    fail 222 "$path:$start: .subckt $cell has [llength $ports] ports."
  }
  return $ports
}

# cell subcircuit and its callees
proc rcwdrv::subckt_text { path cell } {
  set blocks [dict create]
  set name ""
  foreach line [split [read_text $path "netlist"] "\n"] {
    if { [regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] } {
      dict set blocks $name [list $line]
    } elseif { $name ne "" } {
      dict lappend blocks $name $line
      if { [regexp -nocase {^\s*\.ends} $line] } {
        set name ""
      }
    }
  }
  if { ![dict exists $blocks $cell] } {
    fail 221 "$path: no .subckt $cell; [nearest_names $cell [dict keys $blocks]]."
  }
  set out [reach [list $cell] [list apply {{blocks name} {
    set called {}
    foreach line [dict get $blocks $name] {
      if { [regexp -nocase {^\s*x\S*\s+(.*)$} $line -> rest] } {
        foreach word $rest {
          if { [dict exists $blocks $word] } {
            lappend called $word
          }
        }
      }
    }
    return $called
  }} $blocks]]
  set text ""
  foreach name $out {
    append text [join [dict get $blocks $name] "\n"] "\n"
  }
  return $text
}

# breadth-first reach, first-seen order
proc rcwdrv::reach { start expand } {
  set queue $start
  set seen {}
  while { $queue ne {} } {
    set item [lindex $queue 0]
    set queue [lrange $queue 1 end]
    if { [lsearch -exact $seen $item] >= 0 } {
      continue
    }
    lappend seen $item
    lappend queue {*}[{*}$expand $item]
  }
  return $seen
}

################################################################
# LEF area
################################################################

proc rcwdrv::read_lef_area { path cell } {
  set stream [open_kit_file $path "LEF"]
  set number 0
  set inside 0
  set names {}
  set area ""
  while { [gets $stream line] >= 0 } {
    incr number
    set text [string trim [regsub {#.*$} $line ""]]
    if { [regexp {^MACRO\s+(\S+)$} $text -> name] } {
      lappend names $name
      set inside [expr {$name eq $cell}]
      continue
    }
    if { !$inside } {
      continue
    }
    if { [regexp {^SIZE\M} $text] } {
      if { ![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $text -> width height]
           || ![string is double -strict $width] || ![string is double -strict $height]
           || $width <= 0 || $height <= 0 } {
        close $stream
        fail 231 "$path:$number: cannot read the SIZE of $cell: '$text'."
      }
      set area [expr {$width * $height}]
    } elseif { [regexp "^END\\s+$cell\$" $text] } {
      break
    }
  }
  close $stream
  if { [lsearch -exact $names $cell] < 0 } {
    fail 232 "$path: no MACRO $cell; [nearest_names $cell $names]."
  }
  if { $area eq "" } {
    fail 233 "$path: MACRO $cell has no SIZE."
  }
  return $area
}

################################################################
# Verilog function
################################################################

# output function from gate primitives
proc rcwdrv::read_verilog_function { path cell } {
  set text [read_text $path "Verilog"]
  set modules {}
  set at 0
  while { [regexp -indices -start $at "\\mmodule\\s+[string map {$ \\$} $cell]\\s*\\(" $text found] } {
    set start [lindex $found 0]
    set end [string first "endmodule" $text $start]
    if { $end < 0 } {
      fail 244 "$path: module $cell has no endmodule."
    }
    lappend modules [string range $text $start [expr {$end - 1}]]
    set at $end
  }
  if { $modules eq {} } {
    set names [lmap {all name} [regexp -all -inline {\mmodule\s+(\w+)} $text] {set name}]
    fail 241 "$path: no module $cell; [nearest_names $cell $names]."
  }
  foreach module $modules {
    set module [regsub -all {/\*.*?\*/} $module " "]
    set module [regsub -all -line {//.*$} $module ""]
    set module [regsub -all {\mspecify\M.*?\mendspecify\M} $module ""]
    set outputs {}
    set inputs {}
    foreach {all direction names} [regexp -all -inline {\m(input|output)\s+([^;]*);} $module] {
      foreach name [split $names ", \t\n"] {
        if { $name ne "" } {
          lappend ${direction}s $name
        }
      }
    }
    set drivers [dict create]
    foreach statement [split $module ";"] {
      if { [regexp {^\s*(not|buf|and|or|nand|nor|xor|xnor|\S*udp_pwrgood\S*)\s+(?:[\w$]+\s*)?\(([^)]*)\)\s*$} \
              $statement -> gate pins] } {
        set pins [lmap pin [split $pins ","] {string trim $pin}]
        dict set drivers [lindex $pins 0] [list $gate [lrange $pins 1 end]]
      }
    }
    if { [dict size $drivers] == 0 || $outputs eq {} } {
      continue
    }
    set supplies {VPWR VGND VPB VNB VDD VSS}
    set signals [lmap name $inputs {
      if { [lsearch -exact $supplies $name] >= 0 } { continue } else { set name }
    }]
    set functions [dict create]
    foreach output $outputs {
      dict set functions $output [verilog_expression $drivers $output $signals 0 $path $cell]
    }
    return $functions
  }
  fail 242 "$path: module $cell has no gate primitives to read a function from."
}

proc rcwdrv::verilog_expression { drivers net inputs depth path cell } {
  if { [lsearch -exact $inputs $net] >= 0 } {
    return $net
  }
  if { $depth > 32 || ![dict exists $drivers $net] } {
    fail 243 "$path: module $cell: net $net is not driven by a gate or an input."
  }
  lassign [dict get $drivers $net] gate pins

  # A power-good primitive is read as a buffer of its first input, because
  # its other pins are supplies.
  if { [string match *pwrgood* $gate] } {
    set pins [lrange $pins 0 0]
  }
  set terms {}
  foreach pin $pins {
    lappend terms [verilog_expression $drivers $pin $inputs [expr {$depth + 1}] $path $cell]
  }
  switch -glob -- $gate {
    not   { return "(!$terms)" }
    buf   { return [lindex $terms 0] }
    and   { return "([join $terms &])" }
    or    { return "([join $terms |])" }
    nand  { return "!([join $terms &])" }
    nor   { return "!([join $terms |])" }
    xor   { return "([join $terms ^])" }
    xnor  { return "!([join $terms ^])" }
    default { return [lindex $terms 0] }
  }
}

################################################################
# Kit table index range
################################################################

# cell_rise index span
proc rcwdrv::read_liberty_index_range { path cell } {
  set text [read_kit_text $path "Liberty"]

  # cell group
  set name [regsub -all {\W} $cell {\\&}]
  set open [liberty_group_open $text "\\mcell\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\\{" 0 [string length $text]]
  if { $open < 0 } {
    fail 251 "$path: no cell $cell; [nearest_names $cell [liberty_cell_names $text]]."
  }

  # The cell ends at its matching brace, not at the next indented cell
  # line, because ihp-sg13g2 indents its cells by two spaces and sky130A
  # by four.
  set close [liberty_group_end $text $open $path "cell $cell"]

  # first cell_rise table of the cell
  set table [liberty_group_open $text {\mcell_rise\s*\([^)]*\)\s*\{} $open $close]
  if { $table < 0 } {
    fail 252 "$path: cell $cell has no cell_rise table."
  }
  set table_end [liberty_group_end $text $table $path "the cell_rise table of $cell"]
  set table [regsub -all {/\*.*?\*/} [string range $text $table $table_end] " "]

  set range {}
  foreach index {index_1 index_2} {
    if { ![regexp "\\m$index\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $table -> values] } {
      fail 253 "$path: the cell_rise table of $cell has no $index."
    }
    set numbers [lmap value [split $values ","] {string trim $value}]
    foreach value $numbers {
      if { ![string is double -strict $value] || $value <= 0 } {
        fail 254 "$path: $index of $cell holds '$value', not a positive number."
      }
    }
    lappend range [lindex $numbers 0] [lindex $numbers end]
  }
  return $range
}

# cell group names outside strings and comments
proc rcwdrv::liberty_cell_names { text } {
  set names {}
  set at 0
  foreach {head name} [regexp -all -indices -inline {\mcell\s*\(\s*"?(\w+)"?\s*\)\s*\{} $text] {
    if { [lindex $head 0] < $at } {
      continue
    }
    set covered [liberty_covered $text $at [lindex $head 0]]
    if { $covered >= 0 } {
      set at [expr {$covered + 1}]
      continue
    }
    lappend names [string range $text {*}$name]
    set at [lindex $head 0]
  }
  return $names
}

# first group head from first to last outside strings and comments
proc rcwdrv::liberty_group_open { text pattern first last } {
  set at $first
  while { [regexp -indices -start $at $pattern $text found] } {
    lassign $found head brace
    if { $head >= $last } {
      break
    }
    set covered [liberty_covered $text $at $head]
    if { $covered < 0 } {
      return $brace
    }
    set at [expr {$covered + 1}]
  }
  return -1
}

# Index of the first closing brace from at on that has no opening after
# at, outside strings and comments, or -1.
proc rcwdrv::liberty_unopened_brace { text at path what } {
  set depth 0
  while { [regexp -indices -start $at {[{}"]|/\*} $text token] } {
    set at [lindex $token 0]
    switch -- [string index $text $at] {
      "\{" {
        incr depth
      }
      "\}" {
        if { [incr depth -1] < 0 } {
          return $at
        }
      }
      default {
        set at [liberty_skip $text $at $path $what]
      }
    }
    incr at
  }
  return -1
}

# matching brace outside strings, comments
proc rcwdrv::liberty_group_end { text open path what } {
  set close [liberty_unopened_brace $text [expr {$open + 1}] $path $what]
  if { $close < 0 } {
    fail 255 "$path:[line_number $text $open]: $what is not closed."
  }
  return $close
}

# Only comments may follow a closed group. A closing brace there has no
# opening and is named at its own line.
proc rcwdrv::liberty_check_tail { text from path what } {
  set stray [liberty_unopened_brace $text $from $path "the text after $what"]
  if { $stray >= 0 } {
    fail 211 "$path:[line_number $text $stray]: '\}' has no opening brace."
  }
  set tail [liberty_blank_comments [string range $text $from end]]
  if { [regexp -indices {\S} $tail found] } {
    set at [expr {$from + [lindex $found 0]}]
    regexp {^[^\n]*} [string range $text $at end] line
    fail 217 "$path:[line_number $text $at]: '[string trim $line]' follows $what."
  }
}

################################################################
# Liberty strings and comments
################################################################

namespace eval rcwdrv {
  # A backslash in a string escapes the next character, as in the OpenSTA
  # reader, so \" does not end the string and a backslash at a line end
  # continues it. A plain line end stops an open string.
  variable liberty_string {"(?:[^"\\\n]|\\.)*"}

  # a string or comment from its start, closed or not
  variable liberty_quoted {"(?:[^"\\\n]|\\.)*"?|/\*(?:[^*]|\*+[^*/])*(?:\*+/?)?}
}

# last index of the string or comment that starts at index
proc rcwdrv::liberty_skip { text index path what } {
  variable liberty_string
  if { [string index $text $index] eq "\"" } {
    if { ![regexp -indices -start $index "\\A$liberty_string" $text found] } {
      fail 255 "$path:[line_number $text $index]: a string in $what is not closed."
    }
    return [lindex $found 1]
  }
  set end [string first "*/" $text [expr {$index + 2}]]
  if { $end < 0 } {
    fail 255 "$path:[line_number $text $index]: a comment in $what is not closed."
  }
  return [expr {$end + 1}]
}

# Last index of the string or comment that holds index, or -1 when it is
# in neither. The scan starts at from, which must be outside both.
proc rcwdrv::liberty_covered { text from index } {
  variable liberty_quoted
  set spans [regexp -all -indices -inline $liberty_quoted [string range $text $from $index]]
  if { $spans eq {} || [lindex $spans end 1] < $index - $from } {
    return -1
  }
  regexp -indices -start [expr {$from + [lindex $spans end 0]}] "\\A(?:$liberty_quoted)" $text found
  return [lindex $found 1]
}

# Comments are blanked in place, so that every index still points into
# the original text. A comment left open is kept for the group reader to
# report.
proc rcwdrv::liberty_blank_comments { text } {
  variable liberty_quoted
  set out ""
  set at 0
  foreach span [regexp -all -indices -inline $liberty_quoted $text] {
    lassign $span first last
    if { [string index $text $first] ne "/" || $last - $first < 3
         || [string range $text $last-1 $last] ne "*/" } {
      continue
    }
    append out [string range $text $at $first-1] [regsub -all {[^\n]} [string range $text $first $last] " "]
    set at [expr {$last + 1}]
  }
  append out [string range $text $at end]
  return $out
}

proc rcwdrv::line_number { text index } {
  return [expr {[regexp -all "\n" [string range $text 0 $index]] + 1}]
}
