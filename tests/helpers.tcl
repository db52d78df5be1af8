################################################################
# helpers.tcl  shared set-up of the rcwdrv unit tests
################################################################

package require tcltest 2.5
namespace import -force ::tcltest::*

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require rcwdrv

namespace eval rcwtest {
  namespace export need_kit need_layers with_drivers failure put_text file_text case near within rc_deck ideal_bench sta_run \
    session_measure
  variable tests [file dirname [file normalize [info script]]]
  variable cases [file join $tests cases]
  variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
}

################################################################
# Scratch folder
################################################################

# all.tcl makes the scratch folder and deletes it at the end. A test file
# run on its own makes its own and deletes it in cleanupTests.
if { ![info exists rcwtest::scratch] } {
  set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
  set rcwtest::scratch [file normalize [file join $temporary rcwdrv-tests-[pid]]]
  file mkdir $rcwtest::scratch
  unset temporary
  proc tcltest::cleanupTestsHook {} {
    file delete -force $::rcwtest::scratch
  }
}
set rcwdrv::spice::build_dir [file join $rcwtest::scratch build]

################################################################
# Kit files
################################################################

namespace eval rcwtest {
  variable sky130_lib     [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd]
  variable sg13g2_lib     [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell]
  variable sky130_liberty [file join $sky130_lib lib sky130_fd_sc_hd__tt_025C_1v80.lib]
  variable sg13g2_liberty [file join $sg13g2_lib lib sg13g2_stdcell_typ_1p20V_25C.lib]
  variable sky130_netlist [file join $sky130_lib spice sky130_fd_sc_hd.spice]
  variable sg13g2_netlist [file join $sg13g2_lib spice sg13g2_stdcell.spice]
  variable sky130_lef     [file join $sky130_lib lef sky130_fd_sc_hd.lef]
  variable sky130_verilog [file join $sky130_lib verilog sky130_fd_sc_hd.v]
  variable sg13g2_verilog [file join $sg13g2_lib verilog sg13g2_stdcell.v]
}

# Reads the kit once. A missing kit raises the error, so a test that
# needs it fails instead of being skipped.
proc rcwtest::need_kit { name } {
  if { ![info exists rcwdrv::kits($name)] } {
    rcwdrv::read_kit $name -pdk_root $rcwtest::pdk_root
  }
}

################################################################
# Error checks
################################################################

# Runs the script and gives the rcwdrv error number followed by each
# expected word found in the message. A missing word is given with the
# whole message, so a failing test shows what was said.
# the kit with its routing layers read once
proc rcwtest::need_layers { name } {
  need_kit $name
  if { [rcwdrv::layer_names $name routing] eq {} } {
    rcwdrv::read_layers -kit $name
  }
}

proc rcwtest::failure { script args } {
  if { ![catch { uplevel 1 $script } message options] } {
    return [list "no error" $message]
  }
  set code [dict get $options -errorcode]
  set number [expr {[lindex $code 0] eq "RCWDRV" ? [lindex $code 1] : "not RCWDRV ($code)"}]
  set out [list $number]
  foreach word $args {
    if { [string first $word $message] >= 0 } {
      lappend out $word
    } else {
      lappend out "no '$word' in: $message"
    }
  }
  return $out
}

################################################################
# Files and numbers
################################################################

proc rcwtest::put_text { path text } {
  file mkdir [file dirname $path]
  set stream [open $path w]
  puts -nonewline $stream $text
  close $stream
  return $path
}

proc rcwtest::file_text { path } {
  set stream [open $path r]
  set text [read $stream]
  close $stream
  return $text
}

proc rcwtest::case { name } {
  return [file join $rcwtest::cases $name]
}

# Gives "ok" when value is within the relative tolerance of expected,
# otherwise both numbers.
proc rcwtest::near { value expected tolerance } {
  if { abs($value - $expected) <= $tolerance * abs($expected) } {
    return ok
  }
  return "$value, expected $expected within [expr {$tolerance * 100}] %"
}

proc rcwtest::within { value expected margin } {
  if { abs($value - $expected) <= $margin } {
    return ok
  }
  return "$value, expected $expected within $margin"
}

################################################################
# OpenSTA
################################################################

# exit status and merged output
proc rcwtest::sta_run { script } {
  if { [catch { exec sta -no_init -no_splash -exit $script 2>@1 } output options] } {
    set code [dict get $options -errorcode]
    if { [lindex $code 0] eq "CHILDSTATUS" } {
      return [list [lindex $code 2] $output]
    }
    return [list "not run ($code)" $output]
  }
  return [list 0 $output]
}

################################################################
# Decks without kit models
################################################################

# An RC step deck from tests/cases/rc_step.sp. The title keeps decks of
# different tests apart in the result cache.
proc rcwtest::rc_deck { name resistor {commands ""} {target 0.5} } {
  set text [rcwdrv::spice::fill [file_text [case rc_step.sp]] [dict create \
      title $name resistor $resistor commands $commands target $target] \
      "rc_step.sp"]
  return [dict create name $name text $text measures {tdelay}]
}

# A bench dict as cell_bench and probe_cell give it, for an ideal
# inverter with 5 fF on its input and no kit models.
proc rcwtest::ideal_bench {} {
  need_kit sky130A
  return [dict create kit sky130A cell ideal_inverter ports {A Y} input A output Y \
      function "(!A)" sense negative_unate nodes {} roles {} vdd 1.8 \
      header [rcwdrv::read_liberty_header $rcwtest::sky130_liberty] model_header "" \
      netlist [string trim [file_text [case ideal_inverter.sp]]] \
      resistance 4e3 light_delay 10e-12 leakage_low 0.0 leakage_high 0.0 \
      supply_leakage_low 0.0 supply_leakage_high 0.0]
}

# Runs a script with a session of the bench's circuit, named in the
# caller's variable session.
proc rcwtest::session_measure { bench name script } {
  uplevel 1 [list set session $name]
  return [uplevel 1 [list rcwdrv::spice::with_session $name [rcwdrv::deck_text $bench $name] \
                       [dict get $bench kit] tests/$name $script]]
}

# Runs the script with build_dir at a folder of its own and the kit
# table holding sky130A with the given corners only, then restores both.
proc rcwtest::with_drivers { corners files script {voltage 1.8} } {
  rcwtest::need_kit sky130A
  set saved_kits [array get ::rcwdrv::kits]
  set saved_build $::rcwdrv::spice::build_dir
  set build [file join $::rcwtest::scratch summary_build]
  file delete -force $build
  try {
    set kit [dict replace $::rcwdrv::kits(sky130A) corners {}]
    array unset ::rcwdrv::kits
    set ::rcwdrv::kits(sky130A) $kit
    foreach {name temperature} $corners {
      ::rcwdrv::define_corner $name -process tt -voltage $voltage -temperature $temperature -kit sky130A
    }
    set ::rcwdrv::spice::build_dir $build
    foreach {corner text} $files {
      rcwtest::put_text [file join $build sky130A $corner drivers.json] $text
    }
    return [uplevel 1 $script]
  } finally {
    array unset ::rcwdrv::kits
    array set ::rcwdrv::kits $saved_kits
    set ::rcwdrv::spice::build_dir $saved_build
  }
}
