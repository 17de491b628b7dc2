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
specification, the plan and that refinement.

The figures of rows R1 to R17 are quoted from that document and were not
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
     - Not built: ``plan:calibration``, ``plan:calibration:kit-median-scope``,
       ``plan:corner:tt_025C_1v80``.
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
     - Not built: ``plan:corners``, ``plan:fault:process-from-header``.
   * - R4
     - At ff_100C_1v65 with a 1.25 ps clock edge, pinv_6's output swings to
       2.12 V and -0.40 V, past a table of -0.1 to 1.75 V.
     - high
     - Sweep at least -(VDD + 0.5 V) to VDD + 0.5 V, extrapolate linearly
       with matching slope, and count accepted points outside the grid.
     - Not built: ``plan:device-tables``, ``plan:fault:clamped-device-tables``.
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
     - Not built: ``plan:device-tables``.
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
       ``ladder1_5ps`` with backward Euler. Not built: refinement
       (``plan:measure``) and the inverter chains
       (``plan:tran:inverter-chains``).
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
     - Not built: ``plan:device-tables``, whose row carries the key and the
       test that changes each part of it.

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
       reltol max(|q|, chgtol).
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
