================
rcwdrv Datasheet
================

1. Design
=========

rcwdrv is a Tcl package that characterises standard-cell drivers on the
sky130A and ihp-sg13g2 kits with ngspice 45 and writes Liberty libraries
that OpenSTA and Yosys read. It runs in plain ``tclsh`` and inside OpenSTA's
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
======================  ==========================================================

Each simulation is a deck filled from a template in ``templates/``. A field
left without a value stops the fill. Decks run in a pool of ngspice
processes, one thread each, in their own run folder. A result is read only
from ``.measure`` lines, and a failed measure, an ngspice error or a
non-zero exit stops the stage with the deck and its log named. Results are
cached under a digest of the deck, the ngspice version, the start-up lines
and the contents of every file the deck reads.

2. Kits and Corners
===================

The kits and corners of the specification are listed below. The 125 C
corners and the whole ihp-sg13g2 library are not characterised yet and stand
as open items.

==========  ===============  ==============  =======  ==========  ===============  ==============
kit         library          corner          process  supply (V)  temperature (C)  status
==========  ===============  ==============  =======  ==========  ===============  ==============
sky130A     sky130_fd_sc_hd  tt_025C_1v80    tt       1.80        25               built
sky130A     sky130_fd_sc_hd  tt_125C_1v80    tt       1.80        125              open
ihp-sg13g2  sg13g2_stdcell   typ_1p20V_25C   tt       1.20        25               open
ihp-sg13g2  sg13g2_stdcell   typ_1p20V_125C  tt       1.20        125              open
==========  ===============  ==============  =======  ==========  ===============  ==============

The sky130A decks load section ``tt`` of ``libs.tech/combined/sky130.lib.spice``
and start ngspice with one thread and ``ngbehavior=hsa``. Delay thresholds
are 50% and slew thresholds 20% to 80%, with a derate of 1, as read from the
kit's Liberty header. A table slew ``s`` is therefore driven as a straight
full-swing ramp of ``s / 0.6``, which is the ``driver_waveform`` that the
written library names.

3. Cells
========

3.1 Method
----------

Port order comes from the ``.subckt`` line, function from the kit's Verilog
and area from the kit's LEF. Each cell is first probed with two operating
points, which give the output current with the output held at the opposite
rail, and with one transient into the lightest load. These set the window
and the largest time step of every later transient: the window after an
input edge is twenty times the estimated delay, and the step is a twentieth
of that delay. Each transient ends with a check that the output has settled
within 2% of its rail, so a window that is too short is an error.

The grid starts at eight slews and eight loads, spaced geometrically over
the kit's own index range. The centre of every grid cell is simulated as
well. Where bilinear interpolation misses ngspice at a centre by more than
half the bound, that is 2.5% or 1 ps, whichever is larger, the interval is
split on the axis whose estimated curvature error is larger. Refinement
stops when every centre is within half the bound, or after five rounds. The
half bound leaves a margin for sign-off points that fall near a centre.

The specification's bound of 5% or 2 ps, whichever is larger, remains the
gate. A cell whose centres are all within the bound, but not all within half
of it, is still written to the library, and the run report gives its worst
centre miss as a share of the bound. A cell with a centre over the bound
after five rounds is left out of the library.

Input pin capacitance is the charge delivered by the input source over one
edge, divided by the supply, at the grid point nearest the middle of both
axes.

The cells of one kit and corner are characterised concurrently through one
pool of ngspice jobs. The rounds of each cell run in order, because each
round's points follow from the misses of the round before. The points of a
round are shared evenly among the fewest decks of at most 200 points each
(``-points_per_deck``), one ngspice process a deck, so the model library
loads once a deck rather than once a point. Each point saves only the input,
the output and the source current, and its plot is destroyed after its
measures. The run report gives the wall time and the CPU time of the stage.

3.2 Measured Results
--------------------

The figures below come from the run at commit 5b7c050, made with ``make``,
``make signoff`` and ``make report`` on an 8-core machine from an empty build
folder, with both cells characterised concurrently. The sky130A run report of
tt_025C_1v80 holds the full figures. The worst centre share is the largest
interpolation miss at a grid-cell centre in the last round, as a share of the
bound. The arc error is signoff's worst over the items it simulated, and its
share divides it by 5% or 2 ps, whichever is larger.

=========================  ============  ======  =======  ============  ============  ==============  ============
cell                       grid (S x L)  rounds  CPU (s)  centre share  input C (fF)  worst arc (ps)  arc share
=========================  ============  ======  =======  ============  ============  ==============  ============
sky130_fd_sc_hd__inv_2     14 x 16       3       65.5     0.46          4.11          0.29            0.14
sky130_fd_sc_hd__inv_8     14 x 17       3       142.8    0.48          16.45         2.41            0.22
=========================  ============  ======  =======  ============  ============  ==============  ============

Both cells reached the half-bound margin in three rounds. The stage took
152.6 s of wall time and 208.4 s of CPU time in 11 ngspice processes, a ratio
of 0.73, because a round of one cell is one or two decks and only two cells
ran. inv_8 needs 142.8 CPU s, over the budget of 2 core-minutes for one cell
at one corner, and stands as an open item. About 8 s of each ngspice process
is spent loading the sky130A model library, and inv_8 ran five processes. The
same decks took 167.0 CPU s for inv_8 in the run at commit 1e0b600, so CPU
time varies by about 15% between runs on this machine. The
peak memory of an ngspice process was 78 MB, against 1 GB.

The median error against the kit's tables at tt_025C_1v80 was 8.3%, where
the specification allows 25% for plain netlists. The signed median of each
table, taken from the same run's comparison file of signoff, is listed below
(positive where the own table is slower than the kit's).

=========================  =========  =========  ===============  ===============
cell                       cell_rise  cell_fall  rise_transition  fall_transition
=========================  =========  =========  ===============  ===============
sky130_fd_sc_hd__inv_2     +12.7%     -3.4%      +4.2%            -1.9%
sky130_fd_sc_hd__inv_8     -8.1%      -7.1%      -10.0%           -10.6%
=========================  =========  =========  ===============  ===============

The own tables come from the plain netlist, which carries no wiring
capacitance, and the specification's 25% bound is the one for such
netlists. The inv_2 rising delays lie above the kit's while the inv_8 ones
lie below, so the gap is not a single offset. The largest relative errors
lie on falling delays near zero at slow input slews, where the output
crosses 50% before the input does.
