Corners and table transistors
=============================

windowfit solves the kit's transistors from tables. ngspice-45 sweeps every
distinct transistor geometry of a circuit once per corner, with the kit's
own BSIM4 models, and the transient solver then reads currents and charges
from those tables at every Newton iteration. A table is a function of the
transistor's terminal voltages alone, so one sweep serves every instance of
that geometry in every circuit run at the corner.

Corners
-------

A corner is named as the kit's sky130_fd_sc_hd Liberty files are, for
example ``tt_025C_1v80``: the model section, the temperature in degrees
Celsius (``n40C`` is -40 C) and the supply (``1v80`` is 1.80 V). The model
section is the name's first field and must be a section of
``libs.tech/combined/sky130.lib.spice``, the library that signoff simulates
with. Supply and temperature are read from the ``operating_conditions``
group of ``sky130_fd_sc_hd__NAME.lib`` and must agree with the name to 1 mV
and 0.01 C. The header's ``process`` attribute is never used, because it is
1.0 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Section
     - Supply
     - Temperature
     - Use
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
     - the shipped macro Liberty's corner
   * - ss_100C_1v40
     - ss
     - 1.40 V
     - 100 C
     - slow, low supply
   * - ff_100C_1v65
     - ff
     - 1.65 V
     - 100 C
     - fast, low supply
   * - ss_n40C_1v28
     - ss
     - 1.28 V
     - -40 C
     - cold corner of the second phase, not run yet

A corner the kit ships no library for is written ``section:supply:temperature``
(``tt:1.2:25``). It is named in the kit's form (``tt_025C_1v20``), and every
report of a run at such a corner says that the kit ships no sky130_fd_sc_hd
tables there. A temperature below -40 C or above 125 C is reported as
extrapolated; the limits themselves are not. An unknown section, a name not
in the kit's form, a missing Liberty file, a garbled or missing
``operating_conditions`` field or a disagreement with the name is an error
naming the corner and, for a file, its line. The kit is
``$PDK_ROOT/$PDK`` (``/opt/pdk/sky130A`` by default), and a kit that is not
installed is an error naming it.

Netlists
--------

A deck for a corner includes the kit's cell netlist by its path in the PDK
and holds its own sources, cell instances and ``.meas`` cards. The reader
flattens ``.subckt`` definitions with dotted names: element ``x0`` of
instance ``x1`` becomes ``x1.x0``, and its internal node ``a_113_47#``
becomes ``x1.a_113_47#``, as ngspice names them. Definitions are stored
unexpanded, and only the cells instantiated are checked, so the whole kit
netlist is read quickly and its cells that nobody uses may hold cards that
windowfit does not read.

An ``X`` card that names an undefined subcircuit whose name starts with
``sky130_fd_pr__`` and holds ``nfet`` or ``pfet``, or an ``M`` card that
names such a family, is a table transistor with its drain, gate, source and
body in card order. Its instance parameters (``w``, ``l``, ``nf``, ``ad``
and the rest) are kept as given and, with the family, form its geometry.
Only ``m`` multiplies currents and charges. ``mult`` is an ordinary
parameter, because the kit's subcircuits use it in their mismatch term
alone and ngspice gives ``mult=2`` the current of ``mult=1``. ``.option
scale`` scales the ``w``, ``l``, ``ad``, ``as``, ``pd`` and ``ps`` of ``M``
cards, as in ngspice. ``.lib`` and ``.temp`` cards are recorded and not
read. A deck run at a corner may hold no ``.lib`` card, because its
transistors come from the tables, and its ``.temp``, if any, must equal the
corner's.

The topology check treats a transistor's channel and its two junctions as
paths and its gate as none, so a node that meets only gates is reported as
having no path to ground.

Device tables
-------------

One ngspice deck per corner sweeps every geometry that the cache does not
hold yet. A gate source and a drain source are shared by all geometries, and
one body source serves each polarity, so the models load once and the cost
grows linearly with the number of geometries. Each device has a zero-volt
source in each of its four terminals, whose current is the current from the
node into that terminal. A ``.control`` loop steps the body, and a nested
``dc`` sweep runs the drain inside the gate at each body value.

.. list-table:: Grid at a supply of VDD
   :header-rows: 1

   * - Axis
     - n-channel
     - p-channel
     - Step
   * - vgs, vds
     - -(VDD + 1 V) to VDD + 1 V
     - the same
     - 50 mV
   * - vbs
     - -(VDD + 1 V) to 1 V
     - -1 V to VDD + 1 V
     - 100 mV
   * - junction (vbd, vbs)
     - -(VDD + 2 V) to 1 V
     - -1 V to VDD + 2 V
     - 10 mV
   * - overlap (vgs, vgd, vgb)
     - -(VDD + 2 V) to VDD + 2 V
     - the same
     - 10 mV

Every axis holds 0 V, and its ends are rounded outward to whole steps. The
1 V margin beyond each rail covers the overshoot of fast edges: an inv_4
driven by a 1.25 ps edge at ff_100C_1v65 swings its output to 2.53 V and
-0.85 V in ngspice (the run recorded in ``tests/cases/overshoot``), and a
pfet of dfxtp_1 sees vbs = -0.514 V at tt (design review, row C2).

The bias table holds the drain, gate and body currents and the BSIM4
charges ``qg``, ``qd`` and ``qb`` (the source's are minus their sums), read
at tight tolerances (reltol 1e-6, abstol 1e-15 A, vntol 1 nV) with ngspice's
default gmin. ngspice reports the charges of a p-channel device with the
n-channel sign, so they are turned when read. Those charges leave out two
parts, which are swept on their own:

* Junction charge. ``capbd`` and ``capbs`` are swept against the body with
  the other terminals at 0 V and integrated by the trapezoidal rule from
  0 V into the body-drain and body-source charges.
* Overlap charge. ``cgso``, ``cgdo`` and ``cgbo`` are swept against the gate
  with the other terminals at 0 V and integrated into the gate-source,
  gate-drain and gate-body charges. Without them an nfet of W = 0.65 um at
  tt moves 0.756 fC into its gate from 0 to 1.8 V where an ngspice transient
  moves 1.333 fC, and the inverter chains ran 30% to 40% fast.

Every run folder's ``.spiceinit`` sets one thread, ``ngbehavior=hsa`` and
``ng_nomodcheck``, the compatibility mode of the kit's ngspice set-up and of
signoff, because it changes how some instance parameters (``nf``) reach the
models. A sweep is checked as it is read: the plot and point counts, the
variable names, every swept voltage against its grid value, finite values,
capacitances of at least zero, and the four terminal currents of each device
summing to zero within 1e-6 of the largest plus 10 fA. Anything else is an
error naming the raw file and the log, and nothing is stored.

Tables are float32, one file per geometry and corner, in
``$WINDOWFIT_CACHE``, else ``$XDG_CACHE_HOME/windowfit``, else
``$HOME/.cache/windowfit``, and never in ``build/`` or the repository. The
key of a table is the SHA-256 of the table-format version, the ngspice
version line with the ``.spiceinit`` text, the path and contents of every
file the model section loads, and the text of the sweep deck that the
geometry would have alone at that corner (grid, ranges, ``.temp``, section
and device card). A change to any of them sweeps again. A file is written
under a temporary name and renamed, and a file that does not read back is an
error naming it.

The two geometries of inv_1 and inv_4 (nfet W = 0.65 um and pfet_hvt
W = 1 um, both L = 0.15 um) take about 23 s to sweep at tt_025C_1v80 on one
thread and 12 MB each in the cache (``SweepRealTables.*``).

Interpolation
-------------

Values come from monotone cubic Hermite interpolation along vds, then vgs,
then vbs, each level interpolating the results of the one before. Node
slopes follow the Fritsch-Butland rule (the harmonic mean of the two
secants, zero where they differ in sign) with pchip's end slopes. The
gradient is the exact derivative of this interpolant, the limited slopes
included, computed with dual numbers, so Newton sees a Jacobian consistent
with the values. Beyond the grid each axis continues linearly with the end
value and end slope. The junction and overlap charges are one-dimensional
tables read the same way.

Table transistors in the solver
-------------------------------

Each Newton iteration evaluates every transistor at the present guess and
stamps, for each terminal, the partial derivatives of its current against
vgs, vds and vbs as conductances and VCCSs with one equivalent current
source. Each terminal charge is integrated by the companion of the run's
method, backward Euler or trapezoidal, the same forms as a capacitor's with
the charge difference in place of C times the voltage difference, and its
Jacobian joins the current's. The junction charge sits on the body with its
image on drain or source, and the overlap charge on the gate with its image
on source, drain or body. The multiplier scales everything. The four
terminal charges of every transistor join the capacitor charges in the
truncation-error estimate.

A table is read from the terminal the body is tied to. In the kit's netlists
that terminal is often the one named the drain (``X0 VGND A Y VNB``), and
read from the other side a channel that conducts backwards needs the sum of
three large partials for its conductance, which cancels to noise of either
sign: a 20-stage chain then had a negative diagonal and no operating point.
Read from the tied terminal the body axis also drops out, and only the
vbs = 0 slab is interpolated. A transistor tied to neither terminal (the
upper device of a series stack) is read from whichever side its channel runs
from for its currents, and from the source named on its card for its
charges, so that the charge Jacobian stays continuous where vds changes
sign.

Below vds = 0 the sweep keeps ngspice's ``qd``, which is the charge of the
channel's drain and so of the netlist source. The solver reads the netlist
drain's own charge there, minus the sum of ``qg``, ``qd`` and ``qb``, at
every grid node of that half, so the interpolant stays smooth across
vds = 0. Read as swept, the idle middle pfet of nor3b_1's stack at
vds = 0.5 uV had a drain-source capacitance block with a negative
eigenvalue, and the pulled-down cells case (``tests/cases/pulled_down``)
grew away from its operating point at ff_100C_1v65 until Newton failed at
1.98 ps.

Every accepted time point at which any transistor's bias lies beyond any of
its axes is counted, and every run with transistors prints the count. A
comparison with a reference that has such a point is void, and the chain
bench holds it to zero.

Running a deck at a corner
--------------------------

``windowfit tran DECK --corner C`` reads the deck, gets the tables of its
transistors from the cache or from one sweep in ``build/runs/tables/C``,
runs the transient and prints every ``.meas`` and ``outside_points``. The
ngspice deck of a comparison is the same deck text with the corner's
``.lib`` line and ``.temp`` put before ``.end``, so both simulators see one
netlist; ``windowfit bench chain`` may take the models and temperature from
a header of its own instead (signoff's ``$SIGNOFF_HEADER``), so that a
corner resolved wrongly shows as an error rather than on both sides.

Inverter-chain bench
--------------------

``windowfit bench chain tests/cases/chain --corner C`` runs every deck of
``tests/cases/chain/C`` in windowfit on the corner's tables and in ngspice on
the kit's models, with one netlist, reltol 1e-4, the trapezoidal rule, one
thread and a run folder of its own for each deck, each deck linted first. It
compares each stage's own delay, from 50% of its input to 50% of its output,
and its own 10-90% slew, never a crossing time from the start of the run.
Each error is printed as a share of the specification's bound, 5% of the
ngspice value or 2 ps, whichever is larger, and of the solver's design target,
3.75% or 1.5 ps. The decks are written by ``generate.py`` in that folder.

.. list-table:: Decks at each corner
   :header-rows: 1

   * - Deck
     - Stages
     - Load on each stage
     - Input ramp (10-90%)
   * - ``inv1_fo3_inv1_fast``, ``_slow``
     - 6 inv_1
     - 3 inv_1
     - 10 ps, 400 ps
   * - ``inv1_fo1_inv4_fast``, ``_slow``
     - 6 inv_1
     - 1 inv_4
     - 10 ps, 400 ps
   * - ``inv4_fo3_inv4_fast``, ``_slow``
     - 6 inv_4
     - 3 inv_4
     - 10 ps, 400 ps
   * - ``inv4_fo3_inv1_fast``, ``_slow``
     - 6 inv_4
     - 3 inv_1
     - 10 ps, 400 ps
   * - ``inv1_chain20_fast``
     - 20 inv_1
     - the next stage alone
     - 10 ps
   * - ``inv4_overshoot`` (ff_100C_1v65 only)
     - 1 inv_4
     - 1 inv_1
     - a 1.25 ps full-swing edge

Every deck has ``.tran 1p``, so both simulators step at most 1 ps. The decks
at ss_100C_1v40 run 2.5 times as long as at the other corners. Each deck's
supply is its source ``vdd``, which must equal the supply windowfit read for
the corner. Under signoff, ngspice's side includes signoff's own header of
the corner (``--reference-header $SIGNOFF_HEADER``) in place of windowfit's
``.lib`` line and ``.temp``.

Besides the stage delays and slews, the bench prints three more figures:

* The peak and trough of the ``inv4_overshoot`` output, driven past both
  rails, against ngspice's, as a share of the project's own bound of 5% of
  ngspice's excursion past the rail or 10 mV, whichever is larger.
* The 20-stage chain run again with windowfit's maximum step at 20 ps
  (``--coarse-step``), so that the truncation-error estimate rather than the
  1 ps cap sets the step, against ngspice's run at 1 ps, as a share of the
  5%-or-2 ps bound.
* The time of windowfit's transient of the 20-stage chain over ngspice's
  ``Transient analysis time`` (``.options acct``) for the same deck, and the
  same ratio for the coarse run.

Results
-------

The figures below are from the signoff run inside ``.ci/run`` on a fresh
clone of commit 3fd9938 with an empty cache, on the 8-core development
machine, where the three corners ran at once. Each share is of the bound
named; 1 is at the bound.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v40
     - ff_100C_1v65
   * - delays and slews compared
     - 276
     - 276
     - 276
   * - worst share of 5% or 2 ps
     - 0.28 (``delay_n20_fall``)
     - 0.30 (``slew_n20_fall``)
     - 0.33 (``delay_n20_fall``)
   * - worst share of 3.75% or 1.5 ps
     - 0.38
     - 0.40
     - 0.44
   * - points outside the tables
     - 0
     - 0
     - 0
   * - coarse run, worst share of 5% or 2 ps
     - 0.55
     - 0.96
     - 0.54
   * - peak past the upper rail, windowfit against ngspice
     - 2.714 V against 2.636 V (1.86)
     - 2.169 V against 2.132 V (1.00)
     - 2.600 V against 2.528 V (1.64)
   * - trough past ground, windowfit against ngspice
     - -0.863 V against -0.812 V
     - -0.702 V against -0.674 V
     - -0.892 V against -0.852 V
   * - 20-stage chain, windowfit over ngspice, same deck
     - 0.85 (356 against 420 ms)
     - 0.99 (768 against 775 ms)
     - 0.70 (297 against 426 ms)
   * - coarse run over ngspice at 1 ps
     - 0.30
     - 0.16
     - 0.19

Every delay and slew is inside the specification's bound and the design
target at all three corners, with no point outside the tables. Two figures
fall short of their goals and stand on ``signoff/pending``:

* The peak past the rail on a 1.25 ps edge is 37 to 77 mV higher than
  ngspice's, past the project's bound at tt and ff and at it at ss
  (``miss:chain:overshoot-peak``). A single pfet_01v8_hvt pushed below
  ground through its gate agrees with ngspice within 2 mV on 5 ps and 20 ps
  edges and is 51 mV deeper on a 1.25 ps edge (runs by hand during the work
  on commit 637851f). The tables hold no internal series or body
  resistance of the kit's device, which could damp so fast an edge; that is
  not confirmed.
* windowfit takes 0.7 to 1.0 times ngspice's transient time for the same
  deck, against a goal of one tenth (``plan:tran:chain-speed``). The ratios
  move with the load of the machine: the CI run of 761ea7b, on the same
  sources of the solver, gave 0.87, 1.02 and 1.18. At a 20 ps
  maximum step it takes 0.16 to 0.30 of ngspice's 1 ps run and stays inside
  the bound. Table lookups take about half of windowfit's time (a perf
  profile by hand).

The faults planted against this part are caught in the same run: the
tables held at the rails (``clamped_device_tables``) by
``chain_outside_points``, and the model section taken as tt at every corner
(``process_from_header``) by ``chain_crossing_error``.
