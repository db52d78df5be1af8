# rcwdrv

rcwdrv is a Tcl command set that characterises standard-cell drivers and
routing wires on the sky130A and ihp-sg13g2 process kits, reduces nets to
compact RC models, and writes Liberty and SPEF that OpenSTA and Yosys read.
Every figure in a written model comes from the project's own ngspice runs
on the kit's transistor netlists and device models.

## Set-up

The main job and the full test run are:

    make
    make test

`make` characterises the drivers and writes the Liberty files under
`build/KIT/CORNER/lib/`. `make test` runs the unit tests, the main job and
`signoff run` on both sign-off configurations in `signoff/`.

## Tools

The project needs Tcl 8.6 with tcllib, ngspice 45, OpenSTA (`sta`), Yosys,
GNU make, `/usr/bin/time`, the kits under `$PDK_ROOT`, and the sign-off
command `signoff`. `.ci/run` installs what is missing from the Debian
packages and calls `make test`.

`signoff` judges the written libraries by simulating them again. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failed item stands in `signoff/pending`, the list of
figures not yet met and parts of the plan not yet built.

## Use

The package loads in `tclsh` and in OpenSTA's `sta`:

    lappend auto_path /path/to/rcwdrv
    package require rcwdrv
    read_kit sky130A
    define_corner tt_025C_1v80 -process tt -voltage 1.8 -temperature 25
    characterize_cell sky130_fd_sc_hd__inv_2 -corner tt_025C_1v80
    write_liberty -corner tt_025C_1v80

`rcwdrv::help` lists every command with its usage. The datasheet is in
`doc/datasheet.rst`, and run reports are under `runs/`.
