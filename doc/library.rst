Sample library
==============

``windowfit characterise config/sample.toml`` writes one Liberty library a
corner of four sky130_fd_sc_hd cells, inv_1, inv_4, nand2_1 and dfxtp_1, at
tt_025C_1v80, ss_100C_1v40 and ff_100C_1v65. Every delay, transition and pin
capacitance comes from windowfit's transient solver on the corner's device
tables, run on the kit's plain SPICE netlist of the cell. The kit's Liberty
of the corner is read for its header and for the index values of its tables,
never for a table value. signoff then simulates the libraries again in
ngspice with its liberty, logic, arcs and reference checks.

Configuration
-------------

``config/sample.toml`` names the library, its corners and its output folder
(``build/lib``), and states each cell in the project's own terms: its input
pins, its outputs with their Liberty functions, the flip-flop group of
dfxtp_1, and the arcs with their timing sense and type. An arc may give the
levels of the inputs that do not switch (nand2_1's side input sits at 1), and
a clocked arc names its data pin. For dfxtp_1 the configuration also names the
nodes of the slave latch and the level each holds when Q is high, from which
the starting state of a run is set. A configuration error names the file and
line.

Header
------

The header of the kit's ``sky130_fd_sc_hd__CORNER.lib`` gives the units
(1 ns, 1 pF), the input and output thresholds (50%), the slew thresholds
(20% and 80%), the slew derate (1.0), the templates and their variable order,
and the operating conditions. A missing ``slew_derate_from_library`` takes
Liberty's default of 1.0, which the parsed header records as not given; every
other missing or garbled header item is an error naming the file and line.
The kit's templates hold placeholder indices (``del_1_7_7`` is 1 to 7), so the
index values of each table are taken from the cell's own table group in the
kit's file.

Measurement
-----------

Each input edge is a straight ramp of the full swing, lasting the table's
transition times the derate divided by the distance between the slew
thresholds; a transition of 0.01 ns is a 16.7 ps ramp. The output carries an
ideal capacitor of the table's load. VPWR and VPB are on the corner's supply,
VGND and VNB on ground. The delay runs from the input's 50% point to the
output's, and the transition is the time between the output's 20% and 80%
points divided by the derate.

A first run with a 20 ps maximum step finds when the output has settled. The
measuring run then steps at most 1 ps, the step the inverter-chain bench
holds to the bound, or for a slow output a two-hundredth of its swing, up to
10 ps; the input ramp's corners are breakpoints, so a fast input needs no
shorter step. A run with any point outside the device tables stops the
cell's characterisation at that corner.

dfxtp_1's clock-to-output arc is measured on a rising clock edge with D held
at the new value. The slave latch and Q start at the other value, held by
``.ic`` during the operating point with the clock low and released for the
transient, so one run needs no earlier clock pulse.

An input's capacitance is the charge drawn from its source over a 0.05 ns
edge and its settling, divided by the supply, for a rising and a falling
edge, with the other inputs at the levels of the arc from that input
(dfxtp_1: CLK with D low, D with CLK low). The pin's ``capacitance`` is the
mean of the two.

Grids
-----

Each table starts from the kit's index values and gains points until the
solver's value at the centre of every two-axis interval, and at the middle of
every span along the grid's outer edges, lies within 1.25% or 0.5 ps,
whichever is larger, of the interpolation of the corners, for the delay and
the transition alike. An outer span that misses is halved. A centre that
misses halves its interval on the axis along which the interval's edges bend
more, and on both axes when both edges miss. After four rounds a table that
still misses is an error, and its cell is left out (below). The outer edges
are held as well as the centres because a bend on the grid's edge, such as
the transition at the smallest load, is averaged away at the centre (design
review, row L1). Together with the solver's design
target of 3.75% or 1.5 ps, the specification's 5% or 2 ps then holds between
grid points as at them. The delay and transition tables of one output edge share a grid. Each
table refers to a template of its own size (``windowfit_N_M``) with the kit
template's variables, because a refined table outgrows the kit's. Each input's
``max_transition`` is its last characterised transition, and each output's
``max_capacitance`` its last load. The area is the cell's ``SIZE`` in the
kit's LEF.

What the library leaves out
---------------------------

A cell whose runs fail (a point outside the device tables, an output that
does not switch) or whose grid still misses after four rounds is left out of
its corner's library, and the run lists it in ``left_out.txt`` beside the
library as ``windowfit:liberty:CELL/CORNER/present`` with what it missed by.
``windowfit pending left-out signoff/pending build/lib/*/left_out.txt`` fails
when those parts differ from the ones ``signoff/pending`` lists, and
``.ci/run`` calls it after the characterisation.

The libraries hold no leakage or internal power yet, and dfxtp_1 has no
setup and hold, which come with the bisection. Both are stated in a comment
of each library and stand on ``signoff/pending``.

Benchmark
---------

``windowfit bench sample config/sample.toml --corner C`` runs every entry of
the kit's own grids of the four cells (no refined point) in windowfit and
then in ngspice, one ngspice session an arc and output edge, with the same
ramps, loads, run lengths and thresholds, and prints both times, their ratio
and the worst delay or transition error as a share of 5% or 2 ps. It is a
benchmark, not a timed test: ``.ci/run`` runs it at tt_025C_1v80 and prints
its figures.

Mapping
-------

``windowfit map LIBRARY DESIGN --top NAME`` maps a design with Yosys
(``synth``, ``dfflibmap`` and ``abc -liberty``) onto a written library, and
fails unless every mapped cell is a cell of the library and the mapped
netlist is proven equivalent to the design. The proof takes each cell's
function from the kit's own Liberty, so that a wrong function in a written
library is not proven against itself, and runs after ``clk2fflogic``, so that
a flip-flop on the wrong edge fails. ABC refuses a library of fewer than three
cell classes, and the sample library has two (inverter and NAND), so ABC
reads a copy with a buffer of area 10^6 added; the check fails if that
buffer appears in a mapped netlist. ``.ci/run`` maps
``tests/cases/mapping/counter_nand.v``, a 3-bit counter with an enable and a
registered NAND, onto each library it has written.

Results
-------

The figures below are from the CI run of 6268e61 on a fresh clone with an
empty cache, on the 8-core development machine, with the three corners
characterised side by side. The per-corner reports in ``results/sample/``
are written from the same run by ``scripts/sample_report.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v40
     - ff_100C_1v65
   * - median error against the kit's tables (signoff reference, at most 25%)
     - 7.2%
     - 18.9%
     - 14.8%
   * - worst delay or slew against ngspice (signoff arcs), share of 5% or 2 ps
     - 0.20
     - 0.27
     - 0.21
   * - table points, of which added by refinement
     - 2,589, 171
     - 4,247, 253
     - 2,412, 162
   * - solver transients
     - 6,370
     - 10,651
     - 5,892
   * - seconds on one thread
     - 327
     - 849
     - 260
   * - cells left out
     - 0
     - 0
     - 0

signoff passed its liberty (48 items), logic (12), arcs (138) and reference
(3) checks on the three libraries, and its rebuilt check found the committed
samples equal to those just built. The liberty check notes that dfxtp_1's
setup and hold are missing, and the arcs check compares capacitance only
roughly; the pin capacitance of inv_1's input is compared with ngspice's
charge over swing within 2% by ``CellBench.PinCapacitanceAgreesWithNgspice``,
and the value at the centre of an interval with ngspice's by
``CellBench.CentreOfAnIntervalAgreesWithNgspice``.

The benchmark at tt_025C_1v80 ran the 490 entries of the kit's grids in
20.8 s in windowfit against 50.6 s in ngspice, a ratio of 0.41, with a worst
error of 0.29 of 5% or 2 ps. In that run ``.ci/run`` took 200 s to build and
test and 849 s to characterise the three corners, the time of the slow
corner alone.
