# rcwdrv

rcwdrv is a Tcl command set that characterises standard-cell drivers on the
sky130A and ihp-sg13g2 process kits with ngspice 45 and writes Liberty that
OpenSTA and Yosys read. Every table value in a written library comes from
the project's own ngspice runs on the kit's transistor netlists and device
models.

The package today characterises single-input, single-output drivers. The
main job measures the driver library of both kits at their typical and hot
corners: sky130_fd_sc_hd__inv_2, __inv_8, __clkinv_4 and __buf_16 at
tt_025C_1v80 and tt_125C_1v80, and sg13g2_inv_1 and sg13g2_buf_8 at
typ_1p20V_25C and typ_1p20V_125C. It writes one Liberty library for each kit
and corner, with delay, slew, pin capacitance, leakage and internal energy,
and a `cells.json` of the run's figures. For every cell and corner it also
writes a current-source driver model (CSM): the current and charge tables of
each inverting stage, played back in ngspice through XSPICE `table2d`, with
a linear summary (`Ro`, `Co`, `Cp` and the intrinsic delay `b`) beside the
`Vdd/(2 Isat)` guess. The unit tests, `signoff run` and a Yosys mapping test
check these files, and an unseen-point bench under `signoff run` scores every
driver model against its transistor-level cell behind long wires.

Each kit's routing layers are read from its own technology files: the tech
LEF on sky130A, and the typical ITF with Magic's typical extraction rules on
ihp-sg13g2. The main job writes a `layers.json` for every kit and corner,
with the resistance scaled by the kit's metal resistor models. `make wires`
checks the layer model against Magic's extraction of a 1000 um wire on
every layer and against ngspice.

For repeated lines, `report_repeaters` gives Bakoglu and Meindl's classic
repeater count, size and delay beside a gated expression, and simulates the
chosen chain at transistor level. The gated expression times each stage
from the cell's characterised delay table at an effective capacitance and
carries each stage's slew from the driver models' linear summary. A
repeater bench under `signoff run` checks it against simulated chains of the
unit inverter and of every cell on both kits. Net reduction, SPEF, timed
paths and the reliability figures are not built yet. Each of these parts
stands as a row of `signoff/pending`, the list of open items, where every
repeater case that misses its bound is also listed with its measured error.

## Set-up

The main job and the full test run are:

    make
    make test

`make` characterises the drivers and writes the Liberty files under
`build/KIT/CORNER/lib/`, the driver models in `build/KIT/CORNER/drivers.sp`
and `drivers.json` (their tables under `build/KIT/CORNER/drivers/`), the
layer values in `build/KIT/CORNER/layers.json`, and the slew factors of the
repeater expression in `build/KIT/CORNER/repeaters.json`.
`make test` runs the unit tests, the session of the Use section below
(`make readme`), the wire checks (`make wires`), the main job, `signoff run`
on both sign-off configurations in `signoff/` and the Yosys mapping test on
every written library. `make report` then writes the run reports under
`runs/`.

The number of ngspice processes that run at once in the main job and the
wire checks is set with `make JOBS=N` (for example `make JOBS=2 test`). It
defaults to the core count, and one process runs one cell and corner on one
thread.

## Tools

The project needs Tcl 8.6 with tcllib, ngspice 45, OpenSTA (`sta`), Yosys,
Magic 8.3, GNU make, `/usr/bin/time`, the kits under `$PDK_ROOT`, and the sign-off
command `signoff`. `.ci/run` installs what is missing from the Debian
packages and calls `make test`.

`signoff` judges the written libraries by simulating them again. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failed item stands in `signoff/pending`.

## Use

The package loads in `tclsh` and in OpenSTA's `sta`:

    lappend auto_path /path/to/rcwdrv
    package require rcwdrv
    read_kit sky130A
    define_corner tt_025C_1v80 -process tt -voltage 1.8 -temperature 25
    characterize_cell sky130_fd_sc_hd__inv_2 -corner tt_025C_1v80
    write_liberty -corner tt_025C_1v80

Commands typed in a session write under `build/` of the current folder: the
Liberty file above goes to
`build/sky130A/tt_025C_1v80/lib/rcwdrv_sky130_fd_sc_hd__tt_025C_1v80.lib`,
and every ngspice run and its result cache go under `build/runs/` and
`build/cache/`.

Several cells of one kit and corner can be characterised at once with
`characterize_cells CELLS -corner NAME`. The cells run concurrently through
one pool of ngspice jobs, while the refinement rounds of each cell run in
order:

    characterize_cells {sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_8} -corner tt_025C_1v80

Both kits can be read into one session, and `concurrently` runs several
such calls at once through the same pool, as the main job does for every
kit and corner:

    read_kit ihp-sg13g2
    define_corner typ_1p20V_25C -process tt -voltage 1.2 -temperature 25
    concurrently [list \
      sky130 {characterize_cells {sky130_fd_sc_hd__inv_2} -kit sky130A -corner tt_025C_1v80} \
      sg13g2 {characterize_cells {sg13g2_inv_1} -kit ihp-sg13g2 -corner typ_1p20V_25C}]

The main job prints progress lines (beginning with `rcwdrv:`) as each cell's
grid and refinement rounds run.

A characterised cell gets its driver model at the same corner.
`extract_driver` splits the cell into inverting stages and measures each
stage's current and charge tables in one ngspice session, `write_drivers`
writes the SPICE subcircuits (`CELL_csm`, with the cell's own ports) and
`drivers.json`, and `report_drivers` prints the linear summary of every
written cell:

    extract_driver sky130_fd_sc_hd__inv_2 -kit sky130A -corner tt_025C_1v80
    write_drivers -kit sky130A -corner tt_025C_1v80
    report_drivers -kit sky130A -corner tt_025C_1v80

A deck includes `build/sky130A/tt_025C_1v80/drivers.sp` and instantiates
`sky130_fd_sc_hd__inv_2_csm` where it would place the cell, with its ground
on node 0 and its supply at the corner's voltage, because the model's sources
ignore its supply ports. The table files are named by absolute path, so a
build folder cannot be moved.

Wires are built from the layers of a kit that has been read. A wire's
resistance and capacitance, and the closed-form delay of a driver, wire and
load stage, are:

    read_layers -kit sky130A
    define_corner tt_125C_1v80 -kit sky130A -process tt -voltage 1.8 -temperature 125
    set wire [report_wire -kit sky130A -layer met1 -length 1000 -corner tt_125C_1v80]
    report_stage_delay -ro 1000 -r [dict get $wire resistance] -c [dict get $wire capacitance] -load 10e-15

Each `report_` command prints one line in customary units (ohm, fF, ps) and
returns its values in SI units (ohm, F, s). `define_layer` sets a layer by
hand or overrides one of its values, and `write_layers` writes a kit's
layers at a corner. Nets are held as RC trees, in which
`rc_tree_add_segment` places a wire as N pi sections and `elmore` gives the
Elmore delay of every node in seconds:

    set tree [rcwdrv::rc_tree drv]
    rcwdrv::rc_tree_add_segment tree drv far [dict get $wire resistance] [dict get $wire capacitance] 10
    rcwdrv::rc_tree_add_capacitance tree far 10e-15
    puts [format "far end %.2f ps" [expr {[dict get [rcwdrv::elmore $tree] far] * 1e12}]]

Repeaters need the driver models, the characterised tables in `cells.json`
and the layers of the kit. `fit_repeaters`
runs each written driver of a corner behind four wire lengths into a copy
of itself and fits the factor `kappa` between a stage's output slew and its
Elmore constant. `report_repeaters` then prints, for a line of a given layer
and length, the classic optimum and the gated one for the unit inverter
(sky130_fd_sc_hd__inv_2, sg13g2_inv_1), or for `-cell CELL` at one copy a
stage, with the simulated delay of the chosen chain and the errors of both
expressions:

    write_cells_json -kit sky130A -corner tt_025C_1v80
    fit_repeaters -kit sky130A -corner tt_025C_1v80
    report_repeaters -kit sky130A -corner tt_025C_1v80 -line met3 -length 3000

The chain is simulated as the expression assumes it: `n = round(h)` parallel
copies a stage (never an instance multiplier, which the sky130 transistors
ignore), a 20-section ladder a segment, an extra stage of the same size
before the first measured stage and another at the end of the line. The
delay runs from the first measured stage's input to the end stage's input,
for both input edges.

`rcwdrv::help` lists every command with its usage. The rcwdrv Datasheet and
the Design Review notes are in `doc/`, and run reports are under `runs/`.
