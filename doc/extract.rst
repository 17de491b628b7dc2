Capture-path extraction
=======================

windowfit characterises a macro's input pins on small circuits cut from its
netlist rather than on the whole macro. Every input pin of the kit's SRAM
macros is the D input of one ``sky130_fd_bd_sram__openram_dff``, and every
clock pin drives its flip-flops through one six-inverter driver, so the
circuit that decides a pin's setup and hold is that flip-flop, its clock
driver with everything else that driver loads, and the cells on the
flip-flop's output. ``windowfit extract`` groups the pins whose circuits are
the same into pin classes, cuts one circuit for each class and writes it as
a path deck that windowfit and ngspice both run.

::

   build/bin/windowfit extract config/sky130_sram_1kbyte_1rw1r_32x256_8.toml [--corner C ...]

The decks go to ``build/paths/MACRO/CORNER/CLASS.setup.sp`` and
``CLASS.hold.sp``, and the class table to ``build/paths/MACRO/classes.md``.

Configuration
-------------

One TOML file per macro names the kit's files and the few facts the
netlist does not state. Paths may name ``$PDK_ROOT``. An unknown key, a
missing table or a value of the wrong kind is an error naming the file and
line.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Key
     - Meaning
   * - ``name``, ``spice``, ``lef``, ``liberty``
     - the macro's subcircuit name and the kit's SPICE netlist, LEF and
       shipped Liberty of it
   * - ``corners``, ``output``
     - the corners extracted by default and the folder of the path decks
   * - ``[power]``
     - the supply and ground pins; ground is tied to node 0
   * - ``[[clock]]``
     - each clock pin with its port
   * - ``[capture]``
     - the capture cell's subcircuit and its data, clock and output ports
   * - ``[stimulus]``
     - the path decks' transition, clock period and ``.tran`` step, in the
       shipped Liberty's time unit
   * - ``[checks]``
     - the classes whose cut ngspice runs again with every load apart
       (``merge``) and with one more level of fanout (``depth``)

The input pins are the LEF's pins of direction INPUT other than the clock
pins. The header of the shipped Liberty gives the time unit and the
thresholds of the measurements.

Reading the macro
-----------------

The macro's subcircuit is flattened at the top level with its ports as node
names, ground on node 0, and every transistor of a sky130_fd_pr family read
as a table transistor. The reader records each subcircuit instance with its
ports, so every transistor belongs to a leaf cell, the innermost instance it
stands in. ngspice ties a port named gnd to ground inside every subcircuit
and drops the net an instance connects to it. In both macros only vssd1
reaches such ports, so the reader ties vssd1 to node 0 and refuses a gnd
port reached by any other net, naming the file and line of the instance.

Pin classes
-----------

Each input pin's net must reach exactly one leaf cell, a capture cell, and
only on its data port. A pin that reaches no capture cell, two of them,
another cell's gate or a transistor channel is an error naming the pin. The
capture cell's clock net is followed back through its driving cells to a
clock pin. Each of those cells must be the only cell with a channel on its
output and have a single input.

Two pins form one class when their capture circuits are the same. The
class key holds the capture cell, the clock pin, every cell gated by the
capture cell's Q with its subcircuit, device sizes and the port it is
driven on, and the cells gated by those cells' outputs, described the same
way. That second level is in the key because the cut carries it as the
load of the first. Bus names play no part in the grouping, and only name
the classes.

The 1 KB macro gives the 17 classes that the plan's review counted
("Design review of the windowfit plan", section R19), in the extraction run
of d7c9bab on the development machine:

.. list-table::
   :header-rows: 1
   :widths: 14 20 12 34 10 10

   * - Class
     - Pins
     - Clock
     - Cells on Q
     - As cut
     - Merged
   * - din0
     - din0[0] to din0[31]
     - clk0
     - write_driver (din)
     - 1,046
     - 78
   * - addr0_0
     - addr0[0]
     - clk0
     - pinv_0 (a)
     - 1,032
     - 64
   * - addr0_1_3
     - addr0[1], addr0[3]
     - clk0
     - pinv_dec (a), nand2_dec (a) x2
     - 1,040
     - 94
   * - addr0_2_4
     - addr0[2], addr0[4]
     - clk0
     - pinv_dec (a), nand2_dec (b) x2
     - 1,040
     - 94
   * - addr0_5, addr0_6, addr0_7
     - one bit each
     - clk0
     - pinv_dec (a), nand3_dec (a, b or c) x4
     - 1,056
     - 132
   * - addr1_0 to addr1_7
     - as addr0
     - clk1
     - as addr0
     - 218 to 242
     - 64 to 132
   * - csb0, web0
     - one pin each
     - clk0
     - pinv_1 (a)
     - 1,032
     - 64
   * - csb1
     - csb1
     - clk1
     - pinv_1 (a)
     - 218
     - 64
   * - wmask0
     - wmask0[0] to wmask0[3]
     - clk0
     - pnand2 (a)
     - 1,034
     - 66

clk0 reaches its 46 flip-flops through pdriver_1 (pinv_6, pinv_6, pinv_7,
pinv_8, pinv_9, pinv_10) and clk1 its 9 through pdriver_6, whose last stage
is pinv_20. csb0 and web0 capture into the same dff_buf_0 circuit and share
their first level, but the inverter on csb0's Q drives the cs net of the
control logic and web0's drives we, so the second level parts them.

The 2 KB macro gives 19 classes. Its 9-bit addresses take two column
address bits (addr0_0 and addr0_1 drive a pinv_1 and two pnand2_0 on ports a
and b), two two-bit predecoders (addr0_2_4, addr0_3_5) and one three-bit
predecoder (addr0_6, addr0_7, addr0_8), on each port. clk0 carries 47
flip-flops through pdriver_2 and clk1 10 through pdriver_6. din0 and wmask0
are classes as in the 1 KB macro, and csb0, web0 and csb1 are classes of one,
each with a pinv_2 on Q.

The cut
-------

A class's cut keeps, as whole leaf cells at transistor level, the
representative pin's capture cell, the clock driver's stages, every cell
with a gate on any clock net from the pin to the capture cell's clock (the
other flip-flops among them), and every cell gated by the capture cell's Q.
An input of a kept cell that no kept cell drives is held by a voltage
source at its background level. Every output of a kept cell carries a
grounded capacitor for the gates outside the cut on its net, each gate's
charge swing over the supply from the corner's device tables with drain,
source and body at the rail of its polarity, overlap charge included. The
outputs of flip-flops other than the path's own carry no load, because in
the background they hold their state through the clock edge. Channels of
transistors outside the cut on a kept output, such as the write driver's
bit lines, are left open.

Gate loads on the clock nets that are identical in subcircuit, devices,
held levels, connections and load are merged into one cell whose devices
carry the count in their multiplier. For din0 the 45 other flip-flops on
clk_buf0 become one, and the cut shrinks from 1,046 transistors to 78. No
cut holds a bit-cell latch device.

Background
----------

The other flip-flops load the clock driver differently with their data, so
every path deck states the value each holds. Both uniform patterns are
evaluated on the whole macro with the clock pins low, every capture cell
holding the pattern on Q and D, and every other transistor taken as a
switch in three-valued logic: a node is 1 when an on path reaches the
supply and no path that may conduct reaches ground, 0 the other way round,
and unknown otherwise. A held input that stays unknown is an error naming
it.

Each kept flip-flop starts from the node voltages of a lone capture cell at
the corner with its data at the value, its clock low and Q held by ``.ic``;
every node that only its own channels drive gets that voltage by ``.ic``.
The path's own flip-flop starts at 0.

For each clock pin the first class on it is run in windowfit under both
patterns at the corner. The pattern with the earlier rising crossing of the
clock net is the setup background and the other the hold background. Both
crossings, from the clock pin's 50% point, in the extraction runs of
d7c9bab on the development machine:

.. list-table::
   :header-rows: 1

   * - Macro
     - Clock
     - Corner
     - All at 0
     - All at 1
   * - 1 KB
     - clk0
     - tt_025C_1v80
     - 276.62 ps
     - 265.22 ps
   * - 1 KB
     - clk0
     - ss_100C_1v40
     - 509.56 ps
     - 491.36 ps
   * - 1 KB
     - clk0
     - ff_100C_1v65
     - 281.57 ps
     - 271.05 ps
   * - 1 KB
     - clk1
     - tt_025C_1v80
     - 239.66 ps
     - 237.69 ps
   * - 1 KB
     - clk1
     - ss_100C_1v40
     - 450.45 ps
     - 447.06 ps
   * - 1 KB
     - clk1
     - ff_100C_1v65
     - 244.25 ps
     - 242.36 ps
   * - 2 KB
     - clk0
     - tt_025C_1v80
     - 284.84 ps
     - 273.78 ps
   * - 2 KB
     - clk0
     - ss_100C_1v40
     - 525.10 ps
     - 507.43 ps
   * - 2 KB
     - clk0
     - ff_100C_1v65
     - 290.00 ps
     - 279.80 ps
   * - 2 KB
     - clk1
     - tt_025C_1v80
     - 243.49 ps
     - 241.39 ps
   * - 2 KB
     - clk1
     - ss_100C_1v40
     - 457.35 ps
     - 453.74 ps
   * - 2 KB
     - clk1
     - ff_100C_1v65
     - 248.16 ps
     - 246.15 ps

Setup therefore takes every flip-flop at 1 and hold every flip-flop at 0 on
both ports at every corner. Switching of other bits near the clock edge is
not characterised.

Path decks
----------

``decks/path.sp`` is the template of every path deck: a title line, the
cut, the supply, the held inputs, the loads, the stimulus, the flip-flops'
``.ic`` and the measurements. The deck carries no model cards. windowfit
runs it on the corner's device tables, and ngspice with the corner's model
section, ``.temp`` and the same tolerances added. Each deck states in
comments that its pin RC is empty, because the kit netlists hold no
wiring; layout pin RC stands on ``signoff/pending`` as ``plan:pin-rc``.

The clock and data pins are driven by straight ramps of the full swing,
lasting the configured transition divided by the distance between the
header's slew thresholds (5 ps over 80%, a 6.25 ps ramp). The data rises at
100 ps, the clock rises at 500 ps, falls half a period later while the data
falls, and rises again a period after its first edge. The period is 2.5 ns
and the ``.tran`` step 2 ps at every corner. A ramp longer than a quarter of
the period is refused, and extraction stops when either capture of the
background runs takes more than 0.8 of the half period.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Measurement
     - From, to
   * - ``clock_net_rise``, ``clock_net_fall``
     - the clock pin to the capture cell's clock, both edges
   * - ``output_rise``, ``output_fall``
     - the clock pin's first and second rising edge to Q
   * - ``capture_rise``, ``capture_fall``
     - the capture cell's own clock to Q
   * - ``output_slew_rise``, ``output_slew_fall``
     - Q between the header's slew thresholds

Checks
------

``windowfit bench path CONFIG --corner C`` extracts the macro at the corner
and runs every class's setup and hold deck in windowfit and in ngspice, one
run folder and one thread each, every deck linted before ngspice gets it.
Each measurement is compared with ngspice's as a share of 5% of ngspice's
value or 2 ps, whichever is larger. ngspice then runs the merge classes
again with every gate load kept apart, and the depth classes with the cells
that the outputs of the cells on Q drive kept at transistor level and their
own outputs loaded as above. signoff runs the bench on the 1 KB macro at
the three phase corners and holds its figures to these rows:

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Row
     - Bound
     - Figure
   * - ``path_crossing_error``
     - at most 1
     - worst share of 5% or 2 ps over every measurement of every deck
   * - ``path_crossing_target``
     - at most 1, stretch
     - the same as a share of 3.75% or 1.5 ps
   * - ``path_outside_points``
     - 0
     - accepted points outside the device tables
   * - ``path_merge_difference``
     - 0.1 ps
     - din0 and addr1_0, clock to Q, merged against apart
   * - ``path_depth_difference``
     - 1 ps
     - din0, addr0_5 and csb0, clock to Q, one more level of fanout
   * - ``path_depth_classes``
     - at least 1
     - depth classes whose deeper cut adds cells

din0's deeper cut equals its cut, because the write driver's outputs reach
transistor channels only, so its depth check holds by construction; addr0_5
and csb0 add their second level of cells. The depth check cannot run on
web0 or csb1: their deeper cut reaches the pand3 of the write enable, whose
input from the replica bit line's delay chain the background leaves
unknown.

What the cut leaves out of the whole macro is measured later, by the
calibration and the unseen-point checks against full-macro ngspice runs.

Results
-------

The bench path runs of 54a0684 on the 8-core development machine, the three
corners side by side while other jobs ran, with the kit's model section on
ngspice's side (``--reference-header`` not given), gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v40
     - ff_100C_1v65
   * - worst share of 5% or 2 ps, 272 measurements of 34 decks
     - 0.054
     - 0.036
     - 0.050
   * - worst share of 3.75% or 1.5 ps
     - 0.072
     - 0.049
     - 0.067
   * - points outside the tables
     - 0
     - 0
     - 0
   * - merged against apart, worst of din0 and addr1_0
     - 0.0011 ps
     - 0.0003 ps
     - 0.0004 ps
   * - one more level of fanout: din0, addr0_5, csb0
     - 0, 0.017, 0.042 ps
     - 0, 0.027, 0.049 ps
     - 0, 0.008, 0.028 ps
   * - windowfit over ngspice, time of the 34 decks
     - 1.56
     - 1.66
     - 1.70
   * - din0 setup deck, windowfit against ngspice
     - 3.5 s, 2.9 s
     - 3.6 s, 2.1 s
     - 3.1 s, 1.4 s

The worst measurement is an output slew at every corner (din0's setup deck
at tt, addr0_0's hold deck at ss, addr1_0's hold deck at ff). The merged cut
of din0 holds 78 transistors and the one kept apart 1,046; addr0_5's deeper
cut adds 32 transistors and csb0's 6. windowfit's time is the whole run with
its operating point and ngspice's its total analysis time, without the model
load of about 9 s a deck. A whole din0 deck of about 2,200 time points takes
windowfit about 3.5 s here, against the 0.3 s a transient that the
surrogate's cost needs (``plan:surrogate:speed``). The CI run of 4a876bd,
before the solver's trtol went from 7 to 5, gave the same bounds' figures
within 0.004 on two cores.

Extraction time and memory
--------------------------

``windowfit extract`` of all three corners took 63 s for the 1 KB macro
and 100 s for the 2 KB macro, with a peak of 576 MB and 705 MB, in the runs
of d7c9bab on the development machine while other jobs ran and with the
device tables already cached. Reading and flattening took 2.4 s for the
143,910 transistors of the 1 KB macro and 4.7 s for the 277,250 of the 2 KB
macro. Forming the classes takes under 0.02 s, and each corner's two
background runs and its decks 19 to 32 s. A corner whose tables are not
cached first sweeps the 13 geometries of the cuts and their loads; in the CI
run of 4a876bd on two cores the extraction stage of both macros at three
corners, sweeps included, took 410 s.
