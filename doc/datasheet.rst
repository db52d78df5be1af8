================
rcwdrv Datasheet
================

1. Design
=========

rcwdrv is a Tcl package that characterises standard-cell drivers on the
sky130A and ihp-sg13g2 kits with ngspice 45 and writes Liberty libraries
that OpenSTA and Yosys read, wire models of every routing layer, and
current-source driver models that ngspice plays back in place of the
cells' transistors. It runs in plain ``tclsh`` and inside OpenSTA's
``sta``. Every table value comes from the project's own ngspice runs of the
kit's plain transistor netlist and device models. The kit's Liberty file is
read for its header thresholds and for the first and last index of each
cell's tables, never for a value.

The commands of the first release are listed below.

======================  ==========================================================
command                 function
======================  ==========================================================
``read_kit``            reads a kit's paths, start-up lines and Liberty header
``define_corner``       names a corner by process, supply and temperature
``characterize_cell``   measures the delay and slew tables and pin capacitance
``characterize_cells``  characterises several cells of one kit and corner at once
``write_liberty``       writes one library per kit and corner
``write_cells_json``    writes the measured grid, refinement and run figures
``concurrently``        runs several of the commands above at once, in one pool
======================  ==========================================================

Each simulation is a deck filled from a template in ``templates/``. A field
left without a value stops the fill. Decks run in a pool of ngspice
processes, one thread each, in their own run folder. A cell is characterised
in one session: a single ngspice process in pipe mode loads the cell's
circuit and model library once, and then runs the probe and every
refinement round as blocks of commands. A session holds one place in the
pool from its first block to its close. A result is read only from
``.measure`` and ``print`` lines, and a failed measure, an ngspice error, a
non-zero exit or a process that ends inside a block stops the stage with
the circuit and the block's log named. Every deck and every block is cached
under a digest of its text, the circuit, the ngspice version, the start-up
lines and the contents of every file it reads.

2. Kits and Corners
===================

The kits and corners of the specification are listed below. The kits ship
no typical library at 125 C, so the written libraries are the only timing
views of those corners.

==========  ===============  ==============  =======  ==========  ===============  ==============
kit         library          corner          process  supply (V)  temperature (C)  status
==========  ===============  ==============  =======  ==========  ===============  ==============
sky130A     sky130_fd_sc_hd  tt_025C_1v80    tt       1.80        25               built
sky130A     sky130_fd_sc_hd  tt_125C_1v80    tt       1.80        125              built
ihp-sg13g2  sg13g2_stdcell   typ_1p20V_25C   tt       1.20        25               built
ihp-sg13g2  sg13g2_stdcell   typ_1p20V_125C  tt       1.20        125              built
==========  ===============  ==============  =======  ==========  ===============  ==============

The sky130A decks load section ``tt`` of ``libs.tech/combined/sky130.lib.spice``
and start ngspice with one thread and ``ngbehavior=hsa``. The ihp-sg13g2
decks load section ``mos_tt`` of ``libs.tech/ngspice/models/cornerMOSlv.lib``,
set ``PDK`` in the environment and start ngspice with one thread and the
kit's PSP103, r3_cmc and varactor OSDI modules. Port order is read from each
netlist's ``.subckt`` line, which differs between the kits (``A VGND VNB VPB
VPWR Y`` against ``Y A VDD VSS``). Both kits give delay thresholds of 50% and
slew thresholds of 20% to 80%, with a derate of 1, in their Liberty headers.
A table slew ``s`` is therefore driven as a straight full-swing ramp of
``s / 0.6``, which is the ``driver_waveform`` that the written library names.

3. Cells
========

3.1 Method
----------

Function comes from the kit's Verilog and area from the kit's LEF. Each
cell is first probed at its operating points. With the output held at the
opposite rail through a 1 milliohm resistor, they give the output current with
the input at each rail. With that resistor set to 1e18 ohm, which leaves the
output free, they give the leakage. One transient into the lightest load
follows. The output current and that transient set the window of every
later transient, which is twelve times the estimated delay after each input
edge, about twice what a 2% settle needs. The time step is left to
ngspice's truncation error control, held tight (``reltol=1e-4``,
``chgtol=1e-16``, ``trtol=0.15``), up to a fiftieth of the run. A fixed fine
step would spend most of its points on the input ramp and on the settled
output. Each transient ends with a check that the output has settled within
2% of its rail, so a window that is too short is an error.

By default the grid starts at eight slews and eight loads (``-slews`` and
``-loads``), spaced geometrically over the kit's own index range. The centre of every grid cell is simulated as
well. Where bilinear interpolation misses ngspice at a centre by more than
half the bound, that is 2.5% or 1 ps, whichever is larger, the interval is
split on the axis whose estimated curvature error is larger. Refinement
stops when every centre is within half the bound, or after five rounds
(``-rounds``). The half bound leaves a margin for sign-off points that fall
near a centre. Each cell's starting grid, round limit, bound and margin are
written to ``cells.json``, and the run report states them from there.

The specification's bound of 5% or 2 ps, whichever is larger, remains the
gate. A cell whose centres are all within the bound, but not all within half
of it, is still written to the library, and the run report gives its worst
centre miss as a share of the bound. A cell with a centre over the bound
after five rounds is left out of the library.

Input pin capacitance is the charge delivered by the input source over one
edge, divided by the supply, at the grid point nearest the middle of both
axes.

The cells of one kit and corner are characterised concurrently through one
pool of ngspice jobs, and the main job runs every kit and corner at once
through the same pool. The rounds of each cell run in order, because each
round's points follow from the misses of the round before. Each round is one
block of the cell's session, so the model library loads once a cell and
corner. Each point saves only the input, the output and the source currents,
and its plot is destroyed after its measures. The run report gives the wall
time and the CPU time of every stage.

3.2 Power
---------

Leakage is measured in each input state with the output free. It is the
supply's power, plus, with the input high, the power that the input source
delivers into the gate at the supply level. A low input at 0 V delivers no
power. The library gives both states in ``leakage_power`` groups with their
``when`` condition and their mean as ``cell_leakage_power``, in nW.

Internal energy is measured at every grid point, in the same transients as
the delays. For each input edge, the supply's energy is integrated from the
start of the edge to the start of the next. The supply leakage of the state
after the edge, times that window, is taken off, and where the output
rises, so is the load's C*V^2, which the supply delivers into the load. The
library gives the result as ``rise_power`` and ``fall_power`` of the output
pin's ``internal_power`` group, by the edge of the output, in pJ (the unit
of capacitance times voltage squared).

3.3 Measured Results
--------------------

The figures below come from the run at commit 78ce98a. It was made on two
cores of the 8-core machine, from a fresh clone with an empty home folder,
with ``.ci/run`` (the unit tests, ``make readme``, ``make wires``, ``make``,
``make signoff`` and ``make mapping``) followed by ``make report``. The run
report of each kit and corner, and the library report, hold the full
figures. The grid is the number of slews and loads after refinement. The
centre share is the largest interpolation miss at a grid-cell centre in the
last round, as a share of the bound. The arc share is signoff's worst arc
error over the items it simulated at that corner, divided by 5% or 2 ps,
whichever is larger.

=========================  ==============  ============  ======  =======  ============  =========
cell                       corner          grid (S x L)  rounds  CPU (s)  centre share  arc share
=========================  ==============  ============  ======  =======  ============  =========
sky130_fd_sc_hd__inv_2     tt_025C_1v80    14 x 16       3       23.4     0.48          0.15
sky130_fd_sc_hd__inv_8     tt_025C_1v80    14 x 16       2       51.7     0.50          0.19
sky130_fd_sc_hd__clkinv_4  tt_025C_1v80    13 x 15       2       31.8     0.48          0.16
sky130_fd_sc_hd__buf_16    tt_025C_1v80    14 x 14       3       148.7    0.45          0.09
sky130_fd_sc_hd__inv_2     tt_125C_1v80    12 x 15       2       18.2     0.46          0.08
sky130_fd_sc_hd__inv_8     tt_125C_1v80    13 x 15       2       41.3     0.49          0.25
sky130_fd_sc_hd__clkinv_4  tt_125C_1v80    13 x 13       2       23.9     0.41          0.07
sky130_fd_sc_hd__buf_16    tt_125C_1v80    12 x 12       2       89.0     0.50          0.13
sg13g2_inv_1               typ_1p20V_25C   14 x 13       1       11.8     0.36          0.23
sg13g2_buf_8               typ_1p20V_25C   8 x 9         1       11.9     0.47          0.30
sg13g2_inv_1               typ_1p20V_125C  14 x 13       1       13.7     0.35          0.24
sg13g2_buf_8               typ_1p20V_125C  8 x 8         0       9.1      0.48          0.39
=========================  ==============  ============  ======  =======  ============  =========

Every cell met the half-bound margin, and both sign-off configurations
passed at both corners. The median error against the kit's tables at 25 C
was 11.4% on sky130A and 6.9% on ihp-sg13g2, where the specification allows
25% for plain netlists. The library report gives the histogram of these
errors. The largest relative errors lie on falling delays near zero at slow
input slews, where the output crosses 50% before the input does.

Each cell ran in one ngspice process, so the whole library took 12
processes and 474.5 s of CPU time, against the budget of 25 core-minutes.
sky130_fd_sc_hd__buf_16 at tt_025C_1v80 took 148.7 s against its own budget
of 3 core-minutes, and every other cell stayed under 2 core-minutes. The
peak memory of a process was 79 MB. On two cores the six make steps took
1243 s together, against the 60-minute limit of CI, of which the README
session took 174 s and ``make signoff``, with the driver bench of section
5.3, 579 s. CPU time for the same decks varies between runs and machines.
The runs at 3b22de5 and 17532af made the same tables and grids in 501.0 s
and 340.2 s.

The input capacitance of each cell and its delays at one slew and load are
listed in the table below, which the library report writes.

.. include:: ../runs/datasheet_cells.rst

The kit's own libraries put their hot corner at 100 C and the project puts
its hot corner at 125 C, so only the direction of each delay's change with
temperature can be compared, not its size. The table below gives the
cell_rise and cell_fall of each sky130A cell at the same slew and load, from
the kit's tables at 25 C and 100 C and from the project's at 25 C and 125 C.
In both, the rise delays of the three inverters fall as the temperature
rises and their fall delays grow. Only the rise delay of
sky130_fd_sc_hd__buf_16 moves the other way, by less than 1% in each.

.. include:: ../runs/datasheet_hot_corner.rst

Yosys mapped the test design, a chain and a fanout tree of ten inverter
and five buffer stages, onto each of the four libraries with no warning or
error, and the result was proved equivalent to the design. It used ten
sky130_fd_sc_hd__inv_2 and five sky130_fd_sc_hd__buf_16 cells on sky130A,
and ten sg13g2_inv_1 and five sg13g2_buf_8 cells on ihp-sg13g2. ABC, which
Yosys calls for the mapping, needs three cell functions at least, so the
check adds three large and slow dummy cells to its own copy of each library.
A result that uses one of them fails.

Leakage and internal energy are compared by signoff with its own ngspice
runs. At both corners of both kits the leakage of each input state equals
signoff's figure over all sources to four digits, or within one count of
the fourth (6.924 pW against 6.923 pW for sky130_fd_sc_hd__inv_2 with the
input low at tt_025C_1v80). The rise plus fall
energy at signoff's point (10 ps and 0.5 fF on sky130A, 18.6 ps and 1 fF on
ihp-sg13g2) lies within 0.7% of signoff's, for example 5.497 fJ against
5.467 fJ for sky130_fd_sc_hd__inv_2 at tt_025C_1v80. The high-input leakage
includes the power that the input source delivers into the gate.

4. Wire Models
==============

4.1 Layer Values
----------------

Each routing layer is described by its minimum width W, sheet resistance
Rsq, area capacitance Ca and edge capacitance Cf, and each cut layer by the
resistance of one cut. The sources of these values are listed below.

==========  ==============  ====================================================
kit         value           source
==========  ==============  ====================================================
sky130A     W               ``WIDTH`` of the tech LEF
sky130A     Rsq             ``RESISTANCE RPERSQ`` of the tech LEF
sky130A     cut resistance  ``RESISTANCE`` of the cut layer in the tech LEF
sky130A     Ca              ``CAPACITANCE CPERSQDIST`` of the tech LEF
sky130A     Cf              ``EDGECAPACITANCE`` of the tech LEF
ihp-sg13g2  W, Rsq          ``WMIN`` and ``RPSQ`` of the typical ITF
ihp-sg13g2  cut resistance  ``RPV`` of the typical ITF
ihp-sg13g2  Ca, Cf          ``defaultareacap`` and ``defaultperimeter`` of the
                            first variant of Magic's typical extraction rules
both        tc1, tc2, tref  the kit's metal resistor model of the layer
==========  ==============  ====================================================

The tech LEF of sky130A is ``sky130_fd_sc_hd__nom.tlef``. The ITF of
ihp-sg13g2 is ``sg13g2_typ.itf`` and its extraction rules are
``ihp-sg13g2-extract.tech``. The tech LEF of ihp-sg13g2 is read as well,
and the run report lists its values beside the ones used, but it is not
used. Its sheet resistances are those of the high-resistance variant of
Magic's rules (0.135 ohm/sq on Metal1 against 0.110 ohm/sq in the typical
ITF), and its vias are 20 ohm against 9 ohm. A LEF line that is commented
out is never read.

4.2 Resistance and Capacitance
------------------------------

A straight wire of length L and width W has the resistance and capacitance
below.

::

   R = Rsq * L / W
   C = (Ca * W + 2 * Cf) * L

The sheet resistance holds at the reference temperature tref of the
layer's metal resistor model, and the resistance at the corner temperature
T is scaled as follows.

::

   R(T) = R * (1 + tc1 * dT + tc2 * dT^2),   dT = T - tref

On sky130A the models are ``sky130_fd_pr__res_generic_l1`` for li1 and
``sky130_fd_pr__res_generic_m1`` to ``_m5`` for met1 to met5. Their model
cards give tref = 30 C, and the scaling is applied at both corners, so the
resistance of met1 at 25 C is 1.6% under the LEF value. On ihp-sg13g2 the
model is the ``Rparasitic`` subcircuit, which names no reference
temperature, so ngspice's nominal 27 C is taken. Capacitance does not
change with temperature.

4.3 RC Trees and Stage Delay
----------------------------

A wire is modelled as a ladder of N pi sections, each a resistor R/N
between two capacitors C/(2N). The single pi model is the case N = 1. The
delay to each node of an RC tree is estimated by its Elmore delay, the sum
over the capacitors of each capacitance times the resistance that its path
to the root shares with the node's.

A stage is a driver of output resistance Ro and output capacitance Cp that
drives a wire R, C into a load CL. Its 50% delay is estimated as follows.

::

   T50 = 0.69 * Ro * (Cp + C + CL) + R * (0.38 * C + 0.69 * CL)

Here 0.69 stands for ln 2, the 50% point of a step into a lumped RC, and
0.38 is the 50% point of a distributed line.

The commands of the wire models are listed below.

======================  ==========================================================
command                 function
======================  ==========================================================
``read_layers``         reads the layer values and temperature coefficients of a kit
``define_layer``        sets a new layer, or overrides values of one layer
``report_wire``         prints and returns R and C of a straight wire, at a corner if named
``write_layers``        writes the layer values of a kit and corner to JSON
``report_stage_delay``  prints and returns the stage delay T50 of a driver, wire and load
======================  ==========================================================

The report commands print one line in ohm, fF and ps, and return ohm, F
and s. A new routing layer must be given every value (sheet resistance,
both capacitances, width, tc1, tc2 and the reference temperature) and a new
cut layer its resistance, while an existing layer can take any of them. A
wire narrower than its layer's minimum width, and a number that is not
finite, are refused. A read of the layers is built apart and takes the
place of the kit's layers only when every file has been read, so a read
that fails leaves the layers as they were.

4.4 Checks
----------

The wire checks of ``make wires`` and their limits are listed below. An
error is taken against the second figure of the comparison.

==================  =============================================  =======  ==========
check               comparison                                     limit    gated on
==================  =============================================  =======  ==========
Magic R, C and T50  layer model against Magic's extraction          2%      sky130A
R(T)                layer model against the kit's resistor in       1%      both kits
                    ngspice
isolated line       layer model against the hand calculation       15%      ihp-sg13g2
ladder              N = 10 against N = 200 sections                 1%      sky130A
0.69                0.69 RC against ngspice                         1%      sky130A
==================  =============================================  =======  ==========

Magic extracts a straight wire of 1000 um on every routing layer, at
minimum and three times minimum width, with ``extract`` for capacitance and
``extresist`` for resistance. The layer model is taken at the kit's
reference temperature, as Magic's sheet values are. Both the extracted
network and a 100-section ladder of the model are simulated behind 1 kohm
into 10 fF, and the 50% delays at the far end are compared. On ihp-sg13g2
the layer values and Magic's extraction come from the same rules, so its
rows are reported only, and its capacitance is checked by hand instead.

Magic 8.3.629 writes the whole capacitance of a net on one node of its
``extresist`` network, and splits the resistance only at ports. The script
therefore places 9 tap ports along the wire, which gives 10 resistors, and
the comparison spreads the extracted capacitance over those resistors in
proportion to their resistance, half at each end
(``rcwdrv::magic::distributed_tree``). The extracted wires carry 0.005 ohm
more than their squares at Magic's sheet values on every metal layer. That
is about 0.02 squares of met5 for each of the 10 resistors and 0.08% of the
met5 resistance at three times minimum width. ``extresist all`` crashed this
Magic version on a two-port wire, so only the net of the wire is given to
it.

The hand check uses Sakurai and Tamaru's formula for a line over a plane,
on ihp-sg13g2 Metal1 at three times minimum width.

::

   C = eps * (1.15 * W/H + 2.80 * (T/H)^0.222)

H is the sum of the ITF dielectrics below the line and eps is their series
value. The bound catches a unit or factor error, but not the formula's own
error on a layered stack.

The R(T) check is one ngspice run of the kit's own metal resistor model, at
ten times minimum width and 1000 um, at its reference temperature and at
125 C. The ratio of the two resistances is compared with the layer model's,
because the model's sheet value and width bias differ from the routing
values. ngspice 45 ignores the ``tref`` parameter of the sky130 resistor
models (it warns and uses TNOM, 27 C), so the kit's model in ngspice scales
from 27 C, while the layer model scales from the 30 C that the model card
names. The R(T) check measures this as 0.21% at 125 C on met1.

The ladder check drives a step into the bare met1 line of sky130A, 1000 um
at minimum width, with 1, 2, 5 and 10 sections, and compares the 50% delay
at the far end with that of 200 sections. The 0.69 check drives a step
through 1 kohm into 100 fF.

4.5 Measured Results
--------------------

The wire report under ``runs/`` gives every layer at both corners with its
sources, every row of the Magic comparison and the figures of every check.
The largest gated errors, -1.75% and -1.81% on the resistance of met5, come
from the sheet values themselves, because the tech LEF gives 0.0285 ohm/sq
and Magic's rules 0.029 ohm/sq. Every other gated error of the Magic
comparison stays within 0.35%. The tables below are written by the run
report, and the figures quoted in this section come from the same run.

.. include:: ../runs/datasheet_wires.rst

5. Driver Models
================

Every cell of section 2 has a current-source driver model (CSM) at each
corner. The model is the cell's own transistors reduced to tables, played
back in ngspice through the XSPICE ``table2d`` model, so a net can be timed
with the driver and the receiver in place of their transistors. ``Ro``,
``Co``, ``Cp`` and the intrinsic delay ``b`` form its linear summary, which
serves hand analysis and the repeater expressions and never times a net.

The driver commands are listed below.

======================  ==========================================================
command                 function
======================  ==========================================================
``extract_driver``      measures the current and charge tables of one cell
``extract_drivers``     extracts several cells of one kit and corner at once
``write_drivers``       writes ``drivers.sp``, the tables and ``drivers.json``
``report_drivers``      prints the linear summary of every written cell
======================  ==========================================================

5.1 Form
--------

A cell is split into inverting stages by the gate net of its transistors.
Each transistor of a stage joins the stage's drain net to a supply, the
first stage's gate is the cell input, each later stage's gate is the drain
of the one before, and the last drain is the cell output. An inverter has
one stage, and a buffer two, joined by its internal net (``a_109_47#`` in
sky130_fd_sc_hd__buf_16, ``net1`` in sg13g2_buf_8). A cell that is not such
a chain, for example a NAND gate or a transmission gate, is refused with the
netlist file and line. Each stage is simulated as a copy of the cell's
subcircuit that holds only that stage's transistors, with its gate and drain
nets as ports, so the internal net of a buffer becomes a port of both copies.

Each stage is described by three tables over its gate and drain voltages,
which are listed below.

==========  ==================================================  ====================================
table       meaning                                             source
==========  ==================================================  ====================================
I(Vg, Vd)   current that the stage delivers into its drain net  nested DC sweep of both voltages
Qg(Vg, Vd)  charge on the gate net                              AC capacitances, integrated
Qd(Vg, Vd)  charge on the drain net                             AC capacitances, integrated
==========  ==================================================  ====================================

The current tables have steps of 20 mV on sky130A and 15 mV on ihp-sg13g2,
and the charge tables steps of 50 mV. Every grid holds 0 V and the supply
and reaches at least 0.5 V beyond each rail, from -0.5 V to 2.3 V on sky130A,
which gives 141 by 141 currents and 57 by 57 charges. The pad was 0.3 V
until the driver-only run of section 5.3 failed with tables of that span.
There, at the kit's lightest table point (10 ps and 0.5 fF), the model of
sky130_fd_sc_hd__inv_8 drove its output to 2.1027 V, past the 2.1 V top of
its tables, and ``table2d`` leaves its output unset beyond the last entry.
A transistor-level run of the cell at the same point, made while the pad
was chosen and not repeated by CI, reached 2.218 V and -0.338 V.

At each point of the charge grid one AC analysis at 1 MHz gives the four
small-signal capacitances of the stage, because the deck holds two copies of
it, one driven at the gate and one at the drain. The charges are integrated
by the trapezoid rule along both path orders, which are averaged, with zero
charge at the grid's first corner. The sky130 capacitances jump where drain
and source change roles, at a drain voltage on a rail, so the rows on a rail
are run 0.1 mV to either side and averaged. Parallel transistors with the
same model, size, orientation and supplies are simulated once and their
currents multiplied, because the sky130 models ignore the instance
multiplier. A stage must pull up with its gate low and down with its gate
high, and its own gate and drain capacitances must be positive, or the
extraction stops.

The stages are played back in cascade with the internal net as a real node.
Each current table drives its stage's drain net. Each charge table sets the
voltage of a node in femtocoulombs, and the current through 1 fF on that
node, which is the charge's time derivative, is drawn from the gate or drain
net by a current-controlled source. A 1 Gohm resistor from each drain net to
each rail keeps the matrix regular, because the flat end of a current table
leaves the drain without a DC path. The tables hold at the corner's supply.
Every source of the model is taken against node 0, so its supply ports carry
only the rail resistors and its well ports nothing, and a supply that moves
is not modelled. Every ``drivers.sp`` sets
``.option noopiter``, so that each operating point of a deck that includes
it starts with gmin stepping, because plain Newton steps carried a buffer's
output beyond its tables. The ``table2d`` order is 2. The tables are written
with six significant digits and checked for their size, rising axes and
finite entries when they are written and again before every run that reads
them. Every ``table2d`` is written with ``verbose=1``, and its "exceeds
table limits" message fails the run.

The files of one kit and corner are listed below. Table files are named by
absolute path, so a build folder cannot be moved.

========================================  =====================================================
file                                      content
========================================  =====================================================
``build/KIT/CORNER/drivers/CELL.sp``      subcircuit ``CELL_csm`` with the cell's own ports
``build/KIT/CORNER/drivers/CELL.i1.tbl``  current table of stage 1 (``.qg1``, ``.qd1``: charges)
``build/KIT/CORNER/drivers.sp``           the subcircuits of every cell that is written
``build/KIT/CORNER/drivers.json``         stages, grids, linear summary and run figures
========================================  =====================================================

5.2 Linear Summary
------------------

For each output edge and each slew of the cell's Liberty grid, the
characterised delays are fitted by least squares over the load axis as

::

   delay(s, CL) = b(s) + 0.69 * Ro(s) * CL

``Ro`` is ``Ro(s)`` at the middle slew of the grid, the slew at index
(n - 1) / 2 of the n slews after refinement, so the slew differs between
cells. The guess beside it is ``Vdd / (2 * Isat)``, with ``Isat`` the output
current of the cell's probe (section 3.1), with the input at the active rail
and the output held at the opposite rail. ``Co`` is the mean of the rise and
fall pin capacitances. ``Cp`` is the charge that the last stage's drain
table moves over the full swing with its gate held at the rail of each
edge's final state, divided by the supply, averaged over both edges.

The linear summary of every cell at both corners is listed below, from the
run named in its introduction.

.. include:: ../runs/datasheet_drivers.rst

The guess lies at 0.59 to 0.64 times the fitted ``Ro`` on every cell, edge
and corner of both kits. It takes the saturation current over the whole half
swing, while the transistors carry less once they leave saturation near the
end of the edge.

5.3 Scoring
-----------

Every cell of section 2 is scored at every corner by a bench that
``signoff run`` runs, the unseen-point bench (``flows/unseen.tcl``). It
compares the transistor-level cell, simulated with signoff's model header
and netlist, with its CSM in the same circuit. The cell drives a 50-section
ladder of a middle routing layer at minimum width (met3 on sky130A, Metal4
on ihp-sg13g2), with the layer's resistance and capacitance at the corner's
temperature, into a lumped load. The input slews are the midpoint of every
slew interval of the cell's refined Liberty grid, the last included. At
each slew the wire is 0.1 mm, 0.71 mm and 5 mm long and the load 2 fF, 20 fF
and 200 fF, which gives nine points. Each point is timed on both edges, with
the delay from the input to the far end and the slew at the far end, by the
Liberty thresholds of section 2. No fit has seen these points.

The bound is the specification's, 5% or 2 ps, whichever is larger, and each
figure is scored as its error over the bound. The bench prints the worst
share of each cell and corner, and the worst over all cells, which its
sign-off row ``unseen_points`` holds to at most 1. A model that misses is
left out of ``drivers.sp`` and ``drivers.json`` only where a committed row
of the open items names it with its measured error, the run never edits
that list, and a row that names a passing model fails the bench.

The bench also runs the cases below, each with its own sign-off row.

=================  ========================================================  ======================
row                case                                                      bound
=================  ========================================================  ======================
buffer_receiver    inverter behind 3 mm of met1 (Metal2) into the buffer,    5% or 2 ps
                   the buffer's transistors against its CSM, at the buffer
                   output
rail_resistor      CSM with 1 Gohm rail resistors against 1 Tohm, at the     0.01%
                   lightest and heaviest point of the buffer
driver_only        CSM into the kit's table loads at the kit's table slews,  median 25%
median             against the kit's 25 C tables
=================  ========================================================  ======================

The buffer receiver case uses sky130_fd_sc_hd__inv_2 into
sky130_fd_sc_hd__buf_16 and sg13g2_inv_1 into sg13g2_buf_8, at the middle
slew of the inverter's grid, with the buffer driving the geometric middle of
its own characterised loads (50 fF and 49 fF). The driver-only median is
taken at the 25 C corners only, because the kits ship no 125 C library.

A Thevenin ramp behind the fitted ``Ro`` and one behind the guess, each with
``Co`` and ``Cp``, are timed at the same points and printed beside the CSM.
Their ramp is rail to rail over the input's full ramp time, with its 50%
point at the input's plus ``b(s) - 0.69 * R * Cp``. They are not gated,
because no constant resistance meets the bound over this range of wires and
loads.

5.4 Measured Results
--------------------

The figures below come from the run at commit 78ce98a, the run of section
3.3, and the driver-model report under ``runs/`` gives each of them. The
tables of one cell and corner took 4.5 s to 19.9 s of CPU time in one
ngspice process, against the specification's 2 core-minutes, and peaked at
101 MB. With its characterisation, sky130_fd_sc_hd__buf_16 at tt_025C_1v80
took 168.5 s, the most of any cell, against its budget of 3 core-minutes
for the Liberty and driver model together.

Every model met the bound at every point, so no pending row leaves one out.
The worst share was 0.18, on sky130_fd_sc_hd__buf_16 at tt_025C_1v80, where
a rise delay of 15.99 ps at an input slew of 4.6 ns, behind 0.1 mm into
2 fF, came out at 15.63 ps. The worst point of every cell and corner lies
on the shortest wire into the lightest load, where the 2 ps floor of the
bound applies. The worst delay error of the CSM was 0.10% to 2.26% a cell
and corner, while the Thevenin ramp behind the fitted ``Ro`` missed delays
by 27% to 731%, and the one behind the guess by 22% to 685%. The buffer
receiver case gave 0.062 of the bound on sky130A and 0.088 on ihp-sg13g2.
The rail resistors moved no delay by more than 0.0016%. Into the kit's own
table points, the models' median error against the kit's 25 C tables was
14.3% on sky130A and 4.8% on ihp-sg13g2, within the 25% that the
specification allows for plain netlists.

The transistor-level references of every cell and corner took 138.0 s of
CPU time, against their budget of 15 core-minutes, and ``make signoff``
took 579 s on two cores with the bench, its fault and the other sign-off
checks. The planted fault ``drain_charge_units`` plays the drain charge
tables back a thousand times too small, and in the same run's sign-off the
bench caught it at 24.2 times the bound on sky130A and 5.8 times on
ihp-sg13g2.

The worst share of every cell and corner is listed below.

.. include:: ../runs/datasheet_unseen.rst

6. Repeaters
============

6.1 Expressions
---------------

A line of total resistance ``Rint`` and capacitance ``Cint`` is cut into
``k`` equal segments (``Rw = Rint/k``, ``Cw = Cint/k``), each driven by a
repeater of ``h`` copies of a cell. The unit inverter is the smallest
inverter of each kit, sky130_fd_sc_hd__inv_2 and sg13g2_inv_1.
``report_repeaters`` gives two optimums for the unit inverter, or for a
named cell at one copy a stage.

Bakoglu and Meindl's classic optimum uses one resistance, the mean of the
rise and fall ``Ro`` at the middle slew of section 5.2, and the input
capacitance ``Co``:

::

   k   = sqrt(0.4 * Rint * Cint / (0.7 * Ro * Co))
   h   = sqrt(Ro * Cint / (Rint * Co))
   T50 = 2.5 * sqrt(Ro * Co * Rint * Cint)

It has no intrinsic delay, is reported with its error against the simulated
chain, and is not gated.

The gated expression sums the stages of the chain, each at the slew that
its input sees. A stage whose output edge is ``e`` and whose input slew is
``s`` takes

::

   T_stage = D_e(s, Ceff) + Rw * (Cw/2 + h*Co)

``D_e`` is the cell's characterised delay table of that edge (section 3),
interpolated in input slew and load, and a point off either axis is an
error. ``Ceff`` is the load that one copy's driver sees behind its share of
the segment (``Rw*h``, ``Cw/h``, ``Co``). The segment is reduced to the
O'Brien and Savarino pi model (``C1``, ``R2``, ``C2``) from the first three
moments of its input admittance, and ``Ceff = C1 + C2 * (1 - x * (1 -
exp(-1/x)))`` with ``x = R2*C2/Tr``, where ``Tr`` is the copy's full output
ramp, its transition table at ``Ceff`` over the 60% span. The iteration
starts from ``C1 + C2`` and runs 20 times, and a last change above 1e-4
stops it. The second term is the Elmore lag of the segment's far end behind
its near end.

The plan's first form, ``b(s) + 0.69 * (Ro(s)/h) * (Cw + h*Co) + Rw *
(0.38*Cw + 0.69*h*Co)`` from the linear summary of section 5.2, timed every
inverter chain at one copy a stage 11% to 17% fast. At slow slews the delay
grows with load along a concave curve, and the straight line of the summary
lies up to 25% under the characterised table at the middle loads that these
stages drive (sky130_fd_sc_hd__inv_2 at 358 ps and 36 fF: 177 ps in the
table, 132 ps on the line). The sized chains met the bound only because that
error cancelled the shielding of a strong driver behind a long segment,
which the effective capacitance now carries.

The output slew of a stage (20% to 80%) is ``kappa`` times its Elmore
constant ``(Ro(s)/h) * (Cw + h*Co) + Rw * (Cw/2 + h*Co)``, and it is the
next stage's input slew. ``Ro(s)`` is the linear summary's resistance at
the slew, linear between the grid slews, and a slew off the grid is an
error, never a clamped value. ``kappa`` is fitted for each cell and corner
by ``fit_repeaters`` from single-stage transistor-level runs of the cell
behind 0.35, 0.7, 1.3 and 2.2 mm of the kit's middle routing layer into a
copy of itself, lengths that no chain uses. Each run has an extra copy
ahead of the measured one to shape its input edge.

The search takes ``k`` over whole numbers from one upward, until three
counts in a row past the best are slower (64 at most). For each ``k`` it
takes ``h`` on 33 points of a log scale from 1 to 256 and refines around
the best one with 20 golden-section steps. A candidate whose slews leave the
grid is skipped. The chain that is simulated has ``n = round(h)`` copies a
stage, so the expression is evaluated again at ``n``, and that figure is
the one gated.

6.2 Chains
----------

A chain is simulated in the form that the expression assumes. Every stage
is ``n`` separate instances of the cell in parallel, because the sky130
transistors ignore an instance multiplier. Each stage drives a 20-section
ladder of ``Rw`` and ``Cw`` into the next one. An extra stage of the same
size, driven by an ideal ramp, feeds the first measured stage through its
own segment, and an extra stage ends the line with its own segment. The
ramp of each edge has the slew that the expression settles to for that
edge. The delay runs from the 50% point at the first measured stage's input
to the 50% point at the end stage's input, for both input edges.

The repeater bench (``flows/repeaters.tcl``) runs under ``signoff run`` at
every corner of both kits. Its cases are listed below.

===============================  ==============  =========================================
case                             line            neighbours beside the chosen chain
===============================  ==============  =========================================
unit inverter, sized             3 mm and 10 mm  ``k - 1`` (where ``k > 1``), ``k + 1``,
                                                 ``h / sqrt(2)``, ``h * sqrt(2)``
every cell of section 2, h = 1   10 mm           ``k - 1`` (where ``k > 1``), ``k + 1``
===============================  ==============  =========================================

The line is the middle routing layer of each kit at its least width (met3
on sky130A, Metal4 on ihp-sg13g2). Every chain and edge must lie within 10%
of the expression, and each chosen chain's mean delay over both edges
within 5% of its fastest neighbour's. A case that misses stands in
``signoff/pending`` by name with its measured error and is left out of the
gated figures, and a pending case that meets both bounds stops the bench.

A unit test checks on both kits that 11 parallel copies, the size built for
``h = 10.6``, deliver 11 times the unit cell's DC output current within 1%.

6.3 Measured Results
--------------------

The figures below are from the run at commit 718b8d9 on two cores. The
slew factor ``kappa`` came out at 0.893 to 1.015 over every cell and
corner. On the single-stage runs that fit it, the expression's stage delay
lay between -9.1% and +20.5% of the transistor level (printed, not gated).
The largest error, +20.5%, is sky130_fd_sc_hd__inv_8 behind the shortest
wire, where its 47 ps stage delay is mostly its own.

Of the 20 cases, 17 met both bounds on every chain and edge, with the
worst gated share at 0.89 of the bound (sg13g2_inv_1 at one copy on 10 mm
at typ_1p20V_25C, whose chosen chain took 3144 ps against 2890 ps from the
expression). Every chosen chain lay within
1.6% of its fastest neighbour, and the unit inverter's chosen chains within
3.5% of the expression. The three cases that miss are the sized unit
inverter on 3 mm at both sky130A corners and at typ_1p20V_25C. In each of
them it is the neighbour with one segment (``k = 1``) whose rising input
edge the expression times 11% to 20% slow, while its chosen chain lies
within 3.5%. The three cases stand in ``signoff/pending`` with their
measured errors. The classic expression lay 31% to 40% under the sized
chains. For a cell at one copy it gives its own optimum size, not one copy,
so its 68% to 91% gap there compares different chains. The chains of both
kits and corners took 149.0 s of CPU time, against the 10 core-minutes of
their budget.

The planted fault ``ro_co_swap`` trades the written ``Ro`` and ``Co`` of
sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__inv_8. The refitted ``kappa``
absorbs most of the ``Ro`` swap in the slews, but the unit inverter's
swapped ``Co`` misplaces its size and load, and the sized chains missed the
expression by 12.4 to 12.5 times the bound in the same run's sign-off.
Each kit and corner's cases are listed below.

.. include:: ../runs/datasheet_repeaters.rst
