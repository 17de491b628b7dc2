Design review
=============

Each row is one finding against the plan: the case that fails, its severity,
the fix or the reason for none, and the test or run that covers it. A finding
on a part that is not built yet names the ``signoff/pending`` row that carries
its rule until the part lands.

The first table holds the findings of "Design review of the windowfit plan"
(sections R1 to R14). The second holds the cases of a later reading of the
plan and the specification, which were found by reasoning and were not
simulated when they were filed. The third holds the findings of the review
that attacked the plan as amended by those cases. The fourth holds the third
round of the same document (sections R15 to R17), on transient analysis,
table transistors and the sample library. The fifth holds the findings of a
review of the transient solver's step control as built, which refines the
plan's section Transient analysis, by a reviewer who read only the
specification, the plan and that refinement. The sixth holds the findings
of a review of the refinement of the plan's sections Corners and Table
transistors and of the inverter-chain check, by a reviewer who read only the
specification, the plan and that refinement, and backed each finding with
short ngspice-45 runs that are not committed. The seventh holds a second
review of the same sections as built, and the eighth a review of the sample
library's refinement of the plan's sections Sample library, Measurements and
Output, each by a reviewer with the same reading. The ninth holds the fourth
round of that document (sections R18 to R22), on extraction, the constraint
bench and the surrogate's cost, and the tenth a review of the extraction as
built, by a reviewer with the same reading.

The figures of rows R1 to R22 are quoted from that document and were not
measured again for this table, except where a row names the run that
measured them. The figures of rows D1 to D10 were read from
the kit's Liberty files or measured by short OpenSTA and ngspice probes
during that review, which are not committed, except where a row names a
committed script.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The shipped macro tables are OpenRAM's bare flip-flop constants
       (setup 102.5 ps, hold -56 ps) without the 280 to 316 ps clock driver,
       so the kit-median gate at tt_025C_1v80 misses however good the model.
     - high
     - The gate stays on the pin-level tables, relative to the shipped
       magnitude. A missed corner is left out and listed with its median,
       and the report adds the clock-driver-corrected histogram and the bare
       flip-flop as diagnostics.
     - Not built: ``plan:calibration``, ``plan:calibration:kit-median-scope``.
   * - R2
     - A missed gate turned into a pending row lets CI pass with SIGNOFF OPEN.
     - high
     - ``.ci/run`` runs ``windowfit pending check``, which fails on any row
       that names an accuracy check (signoff's arcs, reference, spec or goals)
       and accepts only parts not built, left-out parts with their measured
       error, listed misses of project test cases, and ``tool:`` rows on
       signoff's logic and arcs. The comparison of generated and committed
       left-out parts comes with the library writer.
     - ``PendingGuard.*`` and the ctest cases
       ``command.pending_guard_fails_on_accuracy_row``,
       ``command.pending_guard_passes_tool_row`` and
       ``command.pending_guard_on_the_project_list``. The left-out comparison
       is not built: ``plan:library-writer``.
   * - R3
     - Every header says ``process : 1.0``, so a lookup on it falls back to
       tt and runs slow and fast corners with typical devices on both sides.
     - medium
     - The model section is the corner name's first field, checked against
       sky130.lib.spice. Supply and temperature come from operating_conditions
       and must match the name. A wrong-kit test uses the name nokit.
     - ``KitCorner*`` and ``KitName*`` in ``tests/unit/test_kit.cpp`` (the four
       phase corners read from the kit, the name nokit, a mismatched,
       garbled and missing header field). The fault
       ``tests/faults/process_from_header.patch`` takes tt at every corner;
       with signoff's own corner header on ngspice's side the chain bench at
       ss_100C_1v40 gave a worst share of 4.8 against 0.30 (runs by hand of
       the working tree just before commit 1984a0a), and ``signoff run``
       holds it to spec row ``chain_crossing_error``.
   * - R4
     - At ff_100C_1v65 with a 1.25 ps clock edge, pinv_6's output swings to
       2.12 V and -0.40 V, past a table of -0.1 to 1.75 V.
     - high
     - Sweep at least -(VDD + 0.5 V) to VDD + 0.5 V, extrapolate linearly
       with matching slope, and count accepted points outside the grid.
     - The grid now runs 1 V past each rail (row C2). ``windowfit bench
       chain`` counts points outside the tables (spec row
       ``chain_outside_points``, at most 0) and ``command.tran_overshoot_inside_the_tables``
       drives an inv_4 with a 1.25 ps edge at ff_100C_1v65 past both rails
       with none outside. The fault ``tests/faults/clamped_device_tables.patch``
       is caught by ``chain_outside_points`` (row C6).
   * - R5
     - sky130_fd_sc_hd templates hold placeholder indices, so a grid taken
       from the header is wrong and kit points are too coarse for 5% or 2 ps.
     - high
     - Axis order from the template, index values from each cell's own
       tables, and a refinement step between points.
     - Not built: ``plan:library-writer``, ``plan:measure``.
   * - R6
     - Full-macro reference bisection costs 54 to 179 CPU-hours per corner.
     - high
     - Hoisted model cards, defined start states, KLU, several experiments
       per transient, a reference study before the counts are fixed.
     - Not built: ``plan:reference-sessions``.
   * - R7
     - Workers exceed memory, and a killed worker would be cached as a result.
     - high
     - Pool sized from measured peak memory. Only deterministic simulator
       failures are stored.
     - Not built: ``plan:reference-sessions``, ``plan:fault:cached-crash``.
   * - R8
     - The macro surrogate on every table entry does not fit CI on 2 cores.
     - high
     - CI runs the fixed sample of ``config/ci.toml`` and recomputes
       committed entries within 0.5 ps. Each stage prints its time.
     - ``.ci/run`` prints the time of each stage. The fixed sample is not
       built: ``plan:ci-sample``.
   * - R9
     - A device sweep with sources per geometry is quadratic in geometries
       (73 minutes at tt) and its tables take 2.6 GB.
     - medium
     - Shared gate and drain sources, float32 tables cached outside
       ``build/`` and never committed.
     - ``SweepDeck.*`` (one shared gate and drain source, one body source
       a polarity, one model load), ``TableCacheFile.*`` (float32 files),
       ``cache_folder`` outside ``build/``.
   * - R10
     - addr0 bits drive different predecoder inputs, so one search across
       the bus mixes different boundaries.
     - high
     - Pin classes from the whole output fanout on the netlist in use.
     - Not built: ``plan:extraction``.
   * - R11
     - The capture clock moves with the data held in the other flip-flops.
     - high
     - Every deck states the background, setup and hold never share a
       transient, and each transient records the clock driver's crossing.
     - Not built: ``plan:background``, ``plan:reference-sessions``.
   * - R12
     - A 0.5 ps one-point equivalence test is as wide as the resolution.
     - medium
     - Each search is confirmed by single-experiment transients at both
       bounds, with a fallback to one experiment per transient.
     - Not built: ``plan:reference-sessions``.
   * - R13
     - Layout pin RC was dropped without being listed.
     - high
     - Layout pin RC stays a planned part, and the report states empty pin
       RC until then.
     - Listed: ``plan:pin-rc``.
   * - R14
     - With a layout netlist the bits of a bus differ, yet a 32-way search
       would still run and the plain 25% bound would stay.
     - medium
     - Pin classes are formed again on the netlist in use, and the bound
       follows the netlist kind.
     - Not built: ``plan:extraction``, ``plan:pin-rc``.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The macro constraint grid is 1.25, 5 and 40 ps on both axes, while
       sky130_fd_sc_hd allows 5 ns at ss_n40C_1v28 (its
       default_max_transition), so OpenSTA extrapolates far past the last
       simulated point. Read from the kit Liberty files. The OpenSTA probe
       ``tcl/probes/addr_slew.tcl`` (one buf_1 driving the eight addr0 pins,
       OpenSTA 3.1.0, run on 2026-12-19) gives 5.51 ns at ss_n40C_1v28,
       1.89 ns at ss_100C_1v40, 0.73 ns at ff_100C_1v65 and 0.86 ns at
       tt_025C_1v80.
     - high
     - Both axes end at the largest legal slew of the corner, converted to
       the macro's slew thresholds. The added points are simulated, and an
       anchor and check points sit at the slow end.
     - Not built: ``plan:measure:slow-end-slews``.
   * - S2
     - The macro kit-median row either keeps CI red at a left-out corner or
       judges an empty library, and the sample cells are never compared with
       the kit.
     - high
     - The gate judges the sample cells at every corner where the kit ships
       them, and a macro's row exists only for a written corner.
     - Not built: ``plan:calibration:kit-median-scope``.
   * - S3
     - A reference search keyed by its transients' deck hashes loses every
       key when the surrogate moves by 0.05 ps, and reference and calibration
       depend on each other.
     - high
     - Finished searches are keyed without bracket or edge times, and
       anchor searches start from the uncalibrated surrogate.
     - Not built: ``plan:reference-sessions:search-key``.
   * - S4
     - No gate times whole paths, so a table with swapped axes, or used
       outside its grid, passes every check point.
     - high
     - A timed-paths gate with OpenSTA on the written libraries against
       ngspice at every written corner.
     - Not built: ``plan:sta-paths``.

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ss_100C_1v40 and ss_n40C_1v28 load the same section of one model
       file, so a search key without temperature, supply, arc, edge, pin
       class and hoisted-card set serves one corner's result to the other.
     - high
     - The key is a canonical search description: model section, ``.temp``,
       supply, netlist and hoisted-card hashes, class and bit, arc, edge,
       related pin, background, table point, criteria, window, resolution,
       stimulus writer and ngspice version. A unit test changes each field.
     - Not built: ``plan:reference-sessions:search-key``.
   * - D2
     - Plain ngspice on the kit's inv_1 netlist against the kit's own tables
       had a median error of 28.8% at ss_100C_1v40 and 41.4% at ss_n40C_1v28
       (probe during this review, first slew row only, not committed), so
       the sample-cell gate at the ss corners judges the kit's drift.
     - high
     - All four cells are measured against the kit at every corner before
       the gate is set, and the fault runs and timed paths do not depend on
       a cell that may be left out.
     - Not built: ``plan:calibration:kit-median-scope``.
   * - D3
     - A full-macro path bisection costs hours, so the timed-paths gate
       cannot run inside CI, and a path deck has no table point for a key.
     - high
     - The main job computes the paths and stores them under a path-deck
       key, and CI reads them.
     - Not built: ``plan:sta-paths``.
   * - D4
     - A slack difference is dominated by the launch cell's own error
       (about 100 ps at ss_n40C_1v28 within the 5% delay bound), and the
       written library has no buffer cell.
     - high
     - The macro pin's arrival and slew from ngspice are given to OpenSTA,
       so only the macro side is compared, and the buffer is inv_1 followed
       by inv_4.
     - Not built: ``plan:sta-paths``.
   * - D5
     - sky130_fd_sc_hd measures slew at 20 and 80% and the macro at 10 and
       90%, so an axis ending at 5.0 ns misses a legal 5.0 ns cell slew.
     - medium
     - The axis ends at the corner's default_max_transition converted by the
       two headers' slew thresholds (2.0, 2.0, 13.3 and 6.67 ns).
     - Not built: ``plan:measure:slow-end-slews``.
   * - D6
     - addr0, wmask0 and addr1 ship max_transition 0.04 ns, so every
       extended point is illegal if copied, and dropping it allows slews the
       macro never carried.
     - medium
     - Each pin's max_transition is its last characterised axis value, and
       the report says so.
     - Not built: ``plan:library-writer``.
   * - D7
     - A 13.3 ns ramp makes a reference transient tens of times longer, and
       a bracket taken from the 40 ps neighbour needs more than eight
       doublings to reach a setup that moves by 3.8 ns along one axis.
     - medium
     - One slow-end transient is measured in the reference study first, the
       axis gets log-spaced points, and brackets start from a slope
       extrapolation.
     - Not built: ``plan:measure:slow-end-slews``.
   * - D8
     - The macros ship constant tables at one corner, so a macro kit-median
       row is never generated, and a left-out arc leaves its pin silently
       unconstrained in OpenSTA.
     - medium
     - A whole pin class or corner is left out rather than one arc, and the
       timed-paths gate fails on any pin with no check.
     - Not built: ``plan:calibration:kit-median-scope``, ``plan:sta-paths``.
   * - D9
     - Check searches start from the calibrated surrogate, which needs the
       anchors, so the reference stage still waits for calibration.
     - medium
     - The stage runs anchors, then calibration, then checks, and
       ``reference --verify`` compares within the resolution.
     - Not built: ``plan:reference-sessions:search-key``.
   * - D10
     - A pivot rule relative to the column is blind to scale: 1 ohm to a
       node held by 1e-14 S is called singular, and a node held only by
       1e-20 S is solved. Dense and sparse orders differ.
     - medium
     - The rule stays the plan's. The first case has a condition number
       near 1e14, where double precision keeps under three digits, and the
       exact mode solves it. The second is solved as posed. Both paths
       measure a pivot against the largest stamp of the same original
       column, taken before summing so that cancelling stamps are caught,
       and the tests force each path. Inductors have no stamp and no L card
       yet.
     - ``LinearSolve.WeakPathBelowTheToleranceIsSingularInDouble``,
       ``LinearSolve.UniformlySmallColumnSolves``,
       ``LinearSolve.BothPathsNameTheSameColumnAfterReordering``,
       ``LinearSolve.NearlyCancellingStampsAreSingular``,
       ``LinearSolve.PivotToleranceEdges``. Not built: ``plan:inductor``.

Review of transient analysis, table transistors and the sample library
------------------------------------------------------------------------

The figures in the last column come from the ``.ci/run`` of commit 6a5d415
on the development machine: ``windowfit bench
tran`` over the ten decks of ``tests/cases/tran/`` against ngspice-45, and
``windowfit bench recursion``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Refinement that stops at 2 ps between grid points and a solver that
       may be 2 ps off ngspice add up to more than the bound at the point
       between grid points that signoff samples. Errors taken as a share of
       a crossing time 3 ns into a chain allow 150 ps.
     - high
     - The bound is split: refinement to 1.25% or 0.5 ps, and a solver
       design target of 3.75% or 1.5 ps printed as a stretch row beside the
       gate. Every crossing error is a share of that stage's own delay or
       slew.
     - ``windowfit bench tran`` measures every node's delay from the input
       and from its neighbour nearer the input and its own 10-90% slew, and
       takes each error as a share of that value: worst 0.21 of the gate
       (spec row ``crossing_error``) and 0.28 of the design target (stretch
       row ``crossing_target``), both on ``slew_n1_fall`` of
       ``ladder1_5ps`` with backward Euler. ``windowfit bench chain`` takes
       each stage's own delay and slew of the sky130_fd_sc_hd inverter chains
       (spec rows ``chain_crossing_error`` and ``chain_crossing_target``).
       Not built: refinement (``plan:measure``).
   * - R16
     - With the companion current reversed, a quiet node flips by about
       3.3 V every step, so a run with step control ends in an error, a
       non-finite value or a time-out, and no constraint moves.
     - high
     - The solver faults are aimed at a fixed-step RC-ladder bench that
       prints the worst difference from the exact step recursion of both
       methods. Rejections by the error estimate count with Newton's, and a
       step below a minimum stops the run with an error naming the time and
       node.
     - ``windowfit bench recursion`` (spec row ``recursion_difference``,
       at most 1 nV; 30 fV on the clean build). The fault
       ``tests/faults/capacitor_companion_reversed.patch`` is caught by that
       row at 1.8e15 fV in ``signoff run``. ``TransientLimits.*`` hold a
       case just past the Newton limit, the halvings in a row and the
       minimum step. With the same patch, ``windowfit tran`` on
       ``ladder5_5ps`` stopped with "step below the minimum" for both
       methods; that run is not a committed test.
   * - R17
     - A table cache keyed by model files, geometry and corner keeps serving
       old tables after the sweep deck or the ngspice version changes.
     - medium
     - The key is the SHA-256 of the whole sweep deck text, the contents of
       every included model file, the ngspice version and a table-format
       version.
     - ``TableCacheKey.*`` change each part of the key (format, version line,
       ``.spiceinit``, grid steps, margin, supply, temperature, section,
       parameters, family, a model file's path, contents and order) and see
       a new key; ``SweepRealTables.SweptOnceThenLoadedFromTheCache`` loads
       a second time without a sweep.

Review of the step control as built
-----------------------------------

The refinement under review: the first step of every segment between
breakpoints goes by backward Euler and is judged, with a rollback, once the
next point exists; corners closer than a spacing are merged; the operating
point limits only the nodes of nonlinear elements; ``.meas`` crossings follow
ngspice's rule. The reviewer worked the cases below with ngspice-45 and a
model of the rules of its own, not with the project's code. Every test named
in the last column is in ``tests/unit/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Two clock phases whose corners land one rounding step apart near
       120 ns (2.6e-23 s, 1.8 times the minimum step) are not merged, and the
       restart step after the first of them is below the minimum, or does
       not advance the time.
     - medium
     - Corners are merged at ngspice's spacing of 5e-5 of the maximum step,
       and a step that does not advance the time is an error.
     - ``TransientStepping.TwoPhaseClockPastAThousandPeriods``, which
       holds windowfit within 2 ps of ngspice-45's 7.354 ps at the 121st
       period (windowfit gave 7.350 ps when both were run by hand on the
       test's deck),
       ``TransientStepping.CornersARoundingStepApart``,
       ``TransientStepping.ResistiveDeckWithCloseCornersEnds``.
   * - T2
     - A near-vertical source edge across a capacitor makes the charge jump
       inside the first step, so its error is the same at every step size
       and the rollbacks run down to the minimum step.
     - medium
     - The first step is taken again at most ten times, and then it stands
       and the breakpoint point leaves the differences. A PULSE rise or fall
       of zero takes the print step, as in ngspice.
     - ``TransientStepping.VerticalEdgeAcrossACapacitor``, which holds
       windowfit within 2 ps of ngspice-45's 105.88 ps (windowfit gave
       105.87 ps when both were run by hand on the test's deck),
       ``PulseValue.LeftOutOrZeroEdgesTakeThePrintStep``.
   * - T3
     - A corner one rounding step before the stop time, merged into the
       stop, would leave a last step below the minimum.
     - low
     - The stop time absorbs a corner just before it, so the run ends at the
       stop time with no such step. This was already so in the code and is
       now in the manual.
     - ``TransientStepping.CornersARoundingStepApart`` (eight periods of
       2.5 ns end a rounding step before 20 ns).
   * - T4
     - A first step of a tenth of the first breakpoint is ten times
       ngspice's when a corner lies very early.
     - low
     - The first step is a tenth of the smallest of the print-step and
       stop-time terms, the maximum step and a tenth of the first
       breakpoint, as in ngspice. A corner at time zero is not a breakpoint.
     - ``TransientLimits.*`` (each case states the first step it relies on),
       ``TransientHand.SlowRampFromTimeZero``.
   * - T5
     - A comparison deck with a coarse print step and no maximum step
       measures ngspice's own truncation error (2.5 ps on a 42 ps slew)
       rather than the solver's.
     - medium
     - The bench decks of ``tests/cases/tran/`` step at most 1 or 2 ps on
       both sides against edges of 5 ps and more, and a comparison deck must
       keep its maximum step at that scale. No deck was changed.
     - ``windowfit bench tran``: worst share 0.21 of the bound. On a probe
       deck with a 1.18 ns maximum step, both simulators run with a 0.1 ps
       maximum step gave 378.0 ps, against which windowfit at the deck's
       step was 0.75% off and ngspice 3.6% (run by hand, not a committed
       test).
   * - T6
     - The tolerance sentence can be read as max(reltol q, chgtol), which
       at 7e-14 C switches error control off for femtofarad nodes.
     - medium
     - The manual gives the tolerance as a formula. The code was already
       ``reltol max(|q|, chgtol)``.
     - ``TransientHand.StepIntoRcCrossesHalfAtRcLn2``,
       ``TransientHand.SlowRampFromTimeZero``.
   * - T7
     - A companion current reversed in the stamp alone grows about 2.7 times
       a step with the trapezoidal rule, so the fixed-step bench ends in a
       Newton error, which is no catch. The manual's claim of two Newton
       iterations for a linear circuit is false when a node moves more than
       0.3 V.
     - low
     - The planted fault reverses the companion's own source, which stays
       bounded with both methods and is caught with a figure. The manual
       says two iterations only when no node moves more than 0.3 V.
     - ``signoff run``: ``capacitor_companion_reversed`` caught by
       ``recursion_difference`` at 1.8e15 fV.

Review of corners, device tables and chains
-------------------------------------------

The refinement under review: corners from the kit's Liberty names, the
reader's hierarchy and table transistors, one shared sweep deck per corner
with a 0.5 V margin past the rails, junction charge from ``capbd`` and
``capbs``, a cache keyed by the SHA-256 of the deck, the model files and the
ngspice version, nested monotone Hermite interpolation, and the inverter
chains against ngspice on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ngspice's ``qg``, ``qd`` and ``qb`` leave out the overlap and
       fringing charge. An nfet of W = 0.65 um at tt has 2.50e-16 F of
       ``qg`` slope at vgs = 0 against 5.70e-16 F from its gate current,
       and without the overlaps a 6-stage inv_1 chain runs 30% to 38% fast.
     - high
     - The sweep also records ``cgso``, ``cgdo`` and ``cgbo`` against the
       gate with the other terminals at 0 V and integrates them into three
       overlap tables, each read at its own gate voltage. The reviewer's way
       (model parameters through ``showmod``) was not taken, because
       ngspice's own bias-dependent overlap capacitances already hold them.
     - ``SweepRealTables.GridValuesAgreeWithNgspice``: the gate charge of the
       tables over a 0 to 1.8 V gate ramp is within 0.005% (nfet) and 0.016%
       (pfet_hvt) of an ngspice transient's, where ``qg`` alone misses by
       43% and 17%. The chain bench (spec row ``chain_crossing_error``).
   * - C2
     - At tt a pfet of dfxtp_1 sees vbs = -0.514 V when D rises 133 ps
       before a 16.7 ps clock edge, past a body axis that ends at -0.5 V;
       an inv_4 at ss_100C_1v40 reaches 1.910 V against a 1.90 V grid end.
     - high
     - The gate, drain and body axes run 1 V past each rail. At 1.8 V that
       is 113 by 113 by 39 points a geometry, and the two inverter
       geometries sweep in about 23 s.
     - ``SweepDeck.*`` check the ranges at 1.8 V and 1.4 V and that -0.81 V,
       2.50 V and vbs = -0.514 V lie inside them;
       ``command.tran_overshoot_inside_the_tables``.
   * - C3
     - ``mult`` is no multiplier in ngspice: an X card of the kit's nfet with
       ``mult=2`` draws 296.2 uA, as with ``mult=1``, and ``m=2`` draws
       592.3 uA.
     - medium
     - Only ``m`` multiplies. ``mult`` is a parameter of the geometry, and
       the deck writer writes ``m``.
     - ``ReaderSubcktTransistors.MultiplierFromMAlone``,
       ``ReaderSubcktWriteDeck.RoundTripOfKitCells``.
   * - C4
     - The chain bench runs ngspice on the kit's models, so it measures table
       error and solver error together, up to 2.2% of current near
       threshold at tt.
     - medium
     - No same-table bench (XSPICE ``table3d``) was added. The bench holds
       the sum of both errors to the specification's bound, which is the
       stricter check, and ``DeviceRegions.*`` measure the table alone
       against ngspice at one off-grid point per region for both devices.
     - ``windowfit bench chain`` (spec row ``chain_crossing_error``);
       ``DeviceRegions.*``, worst 0.89 of a 1%-or-10 pA bound (pfet_hvt
       drain current with the drain reversed).
   * - C5
     - A fixed 2.2 ns window is too short at ss_n40C_1v28, where stage 10
       of a 20-stage chain crosses at 1.30 and 1.69 ns.
     - medium
     - The chain decks are written per corner, with run times 2.5 times as
       long at ss_100C_1v40. The cold corner gets decks of its own when it
       is run.
     - ``tests/cases/chain/generate.py``. Not built:
       ``plan:corner:ss_n40C_1v28``.
   * - C6
     - A fault that clamps the tables at the grid ends changes nothing,
       because the chain nodes stay inside the grid.
     - medium
     - The planted fault holds every lookup at the rails, 1 V inside the
       grid ends. Held there, the ff_100C_1v65 inv_4 on a 1.25 ps edge swings
       past the junction axis at 6 accepted points, and the chain bench's
       worst share at that corner rises from 0.33 to 0.71 (runs by hand of
       the working tree just before commit 1984a0a).
     - ``signoff run``: ``clamped_device_tables`` against spec row
       ``chain_outside_points``; ``command.tran_overshoot_inside_the_tables``
       would also fail.
   * - C7
     - The key leaves out ngspice's compatibility mode: an nfet of W = 1.3 um
       and nf = 2 draws 592.3 uA with ``ngbehavior=hsa`` and 585.1 uA
       without, under one version line. It also changes needlessly with the
       PDK path and with supplies that share a section.
     - low
     - Every run folder's ``.spiceinit`` sets ``ngbehavior=hsa`` and
       ``ng_nomodcheck``, as the kit and signoff do, and the key holds that
       text. Paths and supplies stay in the key: a moved kit or a second
       supply sweeps again and never serves a wrong table.
     - ``TableCacheKey`` test of the ``.spiceinit`` text; the run-folder test
       of ``ngspice::spice_init``.
   * - C8
     - At ss_n40C_1v28 the 50 mV grid overstates current at grid midpoints
       near threshold by 4.8% (n) and 5.0% (p).
     - low
     - Not changed yet: the cold corner is not run. The fix (log-current
       interpolation or a finer gate step where a midpoint check misses)
       comes with it.
     - Not built: ``plan:corner:ss_n40C_1v28``.

The reviewer found sound: the p-channel charge sign, junction charge left
out of ``qd`` and ``qb``, the current and charge accuracy of the grid at tt,
ss and ff (at most 3.6% in subthreshold and 0.1% above 1 V), an operating
point of the 20-stage chain from all nodes at zero in 9 to 13 iterations,
and a bench resolution well below 2 ps. In windowfit itself the 20-stage
chain first found no operating point: read from the source named on the
card, the kit's reversed pull-down channels gave a negative conductance, and
at ss_100C_1v40 a supply held only by leakage left a false near-zero pivot.
The fixes (the reference terminal, the row scaling and gmin stepping) were
given to the second review below.

Second review of corners, device tables and chains
--------------------------------------------------

The refinement under review adds to the first: overlap charges from
``cgso``, ``cgdo`` and ``cgbo``, a 1 V margin, ``m`` alone as the
multiplier, ngspice's ``hsa`` mode in every run, tables read from the
terminal the body is tied to, gmin stepping, rows scaled before every
factorisation, and the chain bench with signoff's own corner header on
ngspice's side and its two faults. The reviewer read only the
specification, the plan and the two refinements, and backed each finding
with short ngspice-45 runs and models of the rules, which are not
committed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C9
     - Clamping every device at the rails with behavioural sources left an
       inv_4 on a 1.25 ps edge at ff_100C_1v65 at 2.48 V and -0.84 V, inside
       the gate and drain axes, so the outside-points row cannot catch the
       clamped-table fault, and delays move at most 0.72 of the bound.
     - high
     - In windowfit the planted patch swings that output past the junction
       axis at 6 accepted points (row C6), so the gate row does catch it.
       The peak comparison the reviewer proposed is built, but it misses
       without any fault, so it is a stretch row and a listed miss until it
       passes, and no fault can be aimed at it.
     - ``signoff run``: ``clamped_device_tables`` against
       ``chain_outside_points``. Stretch row ``chain_peak_error``, worst
       1.86 at tt_025C_1v80; ``miss:chain:overshoot-peak``.
   * - C10
     - The chain decks carry their supply as a number, so a supply read
       wrongly for the corner (1.80 V for 1.65 V moves stage delays by 7% to
       15%) changes nothing that the bench compares.
     - medium
     - The bench refuses a deck whose source ``vdd`` is not the supply
       windowfit read for the corner. No supply fault is planted: a wrong
       supply stops the bench with an error, which is no catch, and the
       catch by a figure comes with the library, which signoff simulates at
       its own supply.
     - ``command.bench_chain_supply_not_the_corners``. Not built:
       ``plan:library-writer``.
   * - C11
     - With ``.tran 1p`` the step never leaves its cap, so the chain bench
       would pass a solver that ignores its error estimate; at a 50 ps cap
       with the estimate off, ngspice's stage 4 moves by 13%.
     - medium
     - The 20-stage chain runs a second time with windowfit's maximum step
       at 20 ps, so that the error estimate sets the step, and is compared
       with ngspice's run at 1 ps. No fault that ignores the estimate is
       planted.
     - Spec row ``chain_coarse_error``: worst 0.55, 0.96 and 0.54 of the
       bound at tt, ss and ff (the CI run of 3fd9938); ngspice's own run
       at a 20 ps cap is 2.7 and 4.1 of the bound off its 1 ps run at tt and
       ff (runs by hand).
   * - C12
     - The pivot rule can call a matrix singular from gain alone: a 20-stage
       chain linearised at mid-rail has a smallest pivot ratio of 2.4e-19.
     - low
     - Not changed. In the operating point such a report starts gmin
       stepping. In a transient it ends the run with an error naming the
       unknown, and no chain deck has shown one since the rows were scaled.
     - ``windowfit bench chain`` at three corners.

The reviewer found sound: overlap charge read from ``cgso`` and ``cgdo``
holds the fringing term and follows the p-channel device's bias-dependent
overlap within 1.9e-5; the kit's devices are exactly symmetric under an
exchange of source and drain, gmin currents included, so the frame of a
device tied to neither side flips without a jump; ``m`` and ``mult`` as
read; gmin stepping settles dfxtp_1 in a stable state; the chain windows at
every corner; and a sweep of 12 nfet geometries in 95 s at tt.

Review of the sample library
----------------------------

The refinement under review: the kit's header and table indices, straight
input ramps from the slew thresholds and derate, dfxtp_1 started from its
slave latch by ``.ic``, charge over swing for pin capacitance, grids refined
at the centre of every interval to 1.25% or 0.5 ps, templates of each
table's own size, no leakage or power, the Yosys mapping with a filler cell
for ABC, and signoff's liberty, logic, arcs and reference checks. The
reviewer read only the specification, the plan and that refinement, and
worked with dense ngspice-45 runs of inv_1 and models of the rules, which
are not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A bend on the grid's outer edge is averaged away at the centre: at
       ss_n40C_1v28 inv_1's rise transition at 0.5 fF bends between 0.22 and
       0.43 ns, the centre passes at 0.96 of its allowance while the edge
       middle is 1.64 of it, and at ss_100C_1v40 and ff_100C_1v65 edge
       middles miss by 0.69 and 0.60 ps against 0.5 ps.
     - high
     - The middle of every span on the grid's outer edges is held to the
       same bound as the centres, and a span that misses is halved. Holding
       every interior edge as well cost 1.7 times the runs at tt for one more
       grid point there (runs by hand), and the stricter 0.7 of the bound the
       reviewer proposed was not taken, because the solver's measured error
       leaves room (row L2).
     - ``Refine.BendOnTheOuterEdgeIsSplit`` and the other ``Refine.*``;
       signoff's arcs check of the three libraries.
   * - L2
     - The split of the bound leans on the solver's design target, which is
       only a stretch row: a solver 1.8 ps off on a 20 ps delay passes its
       gate, and with 0.5 ps of interpolation a point between grid points is
       2.3 ps off.
     - medium
     - Not changed. The solver's worst error is measured where the library
       lives: ``windowfit bench sample`` compares all 490 entries of the
       kit's grids of the four cells at tt_025C_1v80 with ngspice, and
       signoff's arcs check samples a point between grid points of every
       table.
     - ``windowfit bench sample`` at tt_025C_1v80 in ``.ci/run``: worst 0.29
       of 5% or 2 ps over the 490 entries in the CI run of 6268e61;
       signoff's arcs check.
   * - L3
     - Refinement grows inv_1 from 98 to 1,488 points at tt and 2,812 at
       ss_100C_1v40, and the reviewer's estimate of the sample tables alone
       is 67 CPU-minutes, past the CI budget on 2 cores.
     - high
     - The measuring step follows the output's swing alone (row L4), and
       ``.ci/run`` runs the three corners side by side and prints each
       stage's time. A cell that still misses after four rounds is left out
       and listed rather than failing the run. The solver gate was not
       tightened to shrink the grids.
     - The stage times of ``.ci/run``; ``PendingLeftOut.*`` and
       ``command.pending_left_out_*``.
   * - L4
     - The measuring step followed the shorter of the input ramp and the
       output's swing, so a fast input into a heavy load stepped 1 ps over an
       11 ns tail (about 11,000 steps at tt).
     - low
     - The step follows the output's swing alone, clamped to 1 to 10 ps; the
       input ramp's corners are breakpoints.
     - Signoff's arcs check of the libraries written with it.
   * - L5
     - nand2_1's A pin draws 2.056 fF with B high and 1.436 fF with B low, a
       ratio past signoff's factor of 1.35.
     - medium
     - Not changed: the pin's capacitance is taken with the side input at
       its non-controlling value, the state of the pin's arc, and signoff's
       arcs check reported 2.054 to 2.057 fF in ngspice for the same pin.
     - signoff's arcs check, capacitance items.
   * - L6
     - The libraries carry no leakage or internal power, which signoff's arcs
       check compares within a factor of 1.35.
     - medium
     - The libraries say so in a comment, and ``plan:library:power`` stands
       on ``signoff/pending`` until leakage by state and internal power are
       written.
     - ``plan:library:power``.

The reviewer found sound: the straight input ramp over slew / 0.6 equals
the kit's normalized driver waveform at all four corners; dfxtp_1 started by
``.ic`` agrees with a clocked sequence within 0.59 ps over three slews and
seven loads; charge over swing does not depend on the edge's slew; OpenSTA
and Yosys read tables of their own sizes against any template; and the
mapping with the filler cell maps the design with no filler in it.

Fourth round of the plan's review
---------------------------------

The fourth round of "Design review of the windowfit plan" (sections R18 to
R22) attacked the extraction, the constraint bench and the surrogate's cost,
with short ngspice runs on a din0 cut at ss_100C_1v40 that are not
committed. Its figures are quoted from that document.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - Switching the 45 load flip-flops of the din0 cut moves the clk_buf
       crossing by -0.169 to +0.196 ps a bit, with a sign that depends on
       when the bit switches, so a transient with a second experiment would
       always break a 0.1 ps rejection limit.
     - high
     - No rejection. Each experiment's data offset is taken against its own
       capture cell's CLK crossing, and the single-experiment delay from the
       clock pin to that crossing is added. The path decks measure that
       crossing and the capture cell's own CLK to Q already
       (``clock_net_rise``, ``capture_rise``).
     - Not built: ``plan:reference-sessions`` (one search with one and with
       eight experiments on the cut in ngspice within 0.5 ps, once per clock
       driver).
   * - R19
     - The class rule splits each address port into six classes, so the 1 KB
       macro has 17 classes and 68 constraint arcs to check, not 28.
     - high
     - Classes are formed on the netlist (``doc/extract.rst``). The netlist
       gives the 17 classes the review counted for the 1 KB macro and 19 for
       the 2 KB macro. csb0 and web0 share their first level and differ in
       what their inverter on Q drives, which the rule compares.
     - ``KitMacros.OneKilobyteMacroGivesSeventeenClasses``,
       ``KitMacros.TwoKilobyteMacroGivesNineteenClasses``; the counts of
       checks and anchors stand with ``plan:calibration``.
   * - R20
     - About 66,000 surrogate transients a corner at 13.3 s each would take
       days; the target is 0.3 s a transient.
     - high
     - Both criteria share transients, the target is 0.3 s measured on the
       din0 cut, and CI recomputes only the anchor and check points.
     - ``plan:surrogate:speed`` carries the measured time of a whole din0
       path deck; ``windowfit bench path`` prints both tools' times at every
       corner.
   * - R21
     - 10% of the clock-pin-to-Q delay at ss_100C_1v40 (698.5 ps, of which
       519.8 ps is the clock driver) allows 39% pushout of the capture stage.
     - medium
     - Pushout is judged on the capture cell's own CLK-to-Q delay. The path
       decks measure it in both simulators (``capture_rise``,
       ``capture_fall``), and ``windowfit bench path`` holds it to 5% or 2 ps
       of ngspice.
     - ``windowfit bench path``; the criterion itself stands with
       ``plan:measure``.
   * - R22
     - The bit-cell latch devices are BSIM3 cards that windowfit's table
       sweep cannot read, so a hoisting check run through windowfit could
       never pass.
     - high
     - ngspice compares each hoisted geometry with the kit's subcircuit in
       one deck. No cut holds a latch device: the cuts of both macros keep
       sky130_fd_pr nfet_01v8, pfet_01v8 and special_nfet_01v8 devices only.
     - Not built: ``plan:reference-sessions``; the cuts' devices in the path
       decks that ``windowfit extract`` writes.

Review of the extraction
------------------------

The refinement under review: pin classes by capture cell, clock pin, the
cells on Q and what their outputs drive; cuts of whole leaf cells with held
inputs, linear gate loads and merged identical loads; uniform backgrounds
from a three-valued switch-level evaluation, with each flip-flop started by
``.ic``; path decks of a 5 ps transition, a 2.5 ns period and a 2 ps step;
and the bench against ngspice with the merge and depth checks. The reviewer
read only the specification, the plan, its review and a note of that
refinement with the decks written at tt_025C_1v80, and ran edited copies of
those decks in ngspice-45 at tt_025C_1v80, ss_100C_1v40, ff_100C_1v65 and
ss_n40C_1v28. Those runs are not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A 2.5 ns period cannot carry a slow-end slew: a 2.56 ns slew's 3.2 ns
       ramp runs past the clock's falling edge, and ngspice only warns of the
       non-increasing PWL times. din0's clock_net_fall came out 329.8 ps
       against 452.5 ps with a long enough period.
     - high
     - The deck writer refuses a ramp longer than a quarter of the period,
       and windowfit's reader refuses PWL times that do not increase. The
       period of slow-end decks must follow the slew and the corner, which
       comes with the slow-end axes.
     - ``PathDeck.RampTooLongForThePeriodIsAnError``;
       ``plan:measure:slow-end-slews``.
   * - E2
     - At ss_n40C_1v28 the second capture settles at about 4.33 ns, past the
       4.25 ns end of the run, so output_fall is never measured.
     - high
     - Extraction stops with an error naming the period when either capture
       of the background runs takes more than 0.8 of the half period.
       ss_100C_1v40 leaves about 0.5 ns to spare.
     - ``PathWindow.CaptureMustSettleInsideFourFifthsOfTheHalfPeriod``;
       the cold corner stands with ``plan:corner:ss_n40C_1v28``.
   * - E3
     - ngspice-45 stops with "timestep too small" on a 2 ps step at a
       13.3 ns slew, at every phase corner and the cold one; 5 to 80 ps
       steps complete and move clock_net_rise by up to 1.3 ps.
     - medium
     - The step of slow-end decks must follow the run's length and be
       recorded with the reference, which comes with the slow-end axes.
     - ``plan:measure:slow-end-slews``.
   * - E4
     - The output of csb0's inverter on Q (cs) also gates a kept pnand2_0,
       so the cut gave it no load for the two gates outside it. The missing
       13 fF moved capture_rise by 0.26 ps at tt and 1.89 ps at
       ss_n40C_1v28, and the Q slew by 7% to 9%.
     - medium
     - Every output of a kept cell carries the gate capacitance of every gate
       outside the cut on its net, whether or not a kept cell is on it too.
       With the load the reviewer's csb0 cut agreed with one more level of
       fanout within 0.07 ps.
     - ``Cut.OutputThatAlsoGatesAKeptCellCarriesItsOutsideLoad``; spec row
       ``path_depth_difference`` on csb0.
   * - E5
     - din0's deeper cut equals its cut, because the write driver's outputs
       reach channels only, so the depth check of din0 holds by construction.
     - medium
     - The check runs on din0 as planned and on addr0_5 and csb0, whose
       deeper cuts add cells, and the bench counts the classes whose deeper
       cut adds cells. The reviewer's wish to run it at the cold corner
       waits for that corner.
     - Spec row ``path_depth_classes`` (at least one); ``plan:corner:ss_n40C_1v28``.
   * - E6
     - The hold decks were never run in both simulators, though they hold
       states no setup deck has (din0's pnand2_0 output swings to 0 V with cs
       at 1, addr0_1_3's inbar_1 at 1).
     - medium
     - ``windowfit bench path`` runs every class's setup and hold deck in
       windowfit and in ngspice.
     - Spec row ``path_crossing_error``.

Not adopted: adding the held levels of the other inputs of the cells on Q
to the class key. Flipping addr0_1_3's inbar_1 moved capture_fall by
1.66 ps, but both pins of that class see the same levels, and the reviewer
found no pair of one class that differs.

The reviewer found sound: uniform 1 gave the earlier rising crossing of both
clock nets at every phase corner and at ss_n40C_1v28 for slews from 5 ps to
13.3 ns, by 11.4 to 28.1 ps on clk0 and 1.9 to 5.2 ps on clk1, and no mixed
pattern can be earlier, because the other flip-flops' clock loads add; a
setup bisection on the din0 cut at ss_n40C_1v28 gave the same order as the
crossings (-840.82 ps against -863.67 ps); every held level is the static
level at the edge; 100 fF on the merged flip-flops' outputs moved nothing by
more than 0.0005 ps; 200 fF on each bit line moved nothing; and the class
splits are real (addr0_5, addr0_6 and addr0_7 differ in capture_fall by up
to 4.3 ps at tt and 7.1 ps at ss_n40C_1v28). The falling clock crossing
orders the patterns the other way round (272.64 ps at 1 against 271.97 ps at
0 at tt), which bears on the background of min_pulse_width in the second
phase.
