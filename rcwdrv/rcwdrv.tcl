################################################################
# rcwdrv.tcl  package loader
################################################################

namespace eval rcwdrv {
  variable version 0.1
  variable home [file dirname [file normalize [info script]]]
}

foreach rcwdrv::file {cmdargs kit layers spice magic cells liberty rctree wires drivers summary score repeaters chains} {
  source [file join $rcwdrv::home $rcwdrv::file.tcl]
}

# Commands go to the global namespace unless the interpreter already has
# one of the same name (OpenSTA's own stay in charge).
apply {{} {
  foreach command [array names rcwdrv::cmd_args] {
    if { [info commands ::$command] eq "" && [info commands ::rcwdrv::$command] ne "" } {
      interp alias {} ::$command {} rcwdrv::$command
    }
  }
}}

package provide rcwdrv $rcwdrv::version
