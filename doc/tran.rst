Transient analysis
==================

The transient solver integrates the modified nodal equations of a circuit
from a DC operating point at time zero to the stop time of the deck's
``.tran`` card. Capacitors are replaced at every step by a companion model,
each time point is solved by Newton iteration, and the step is chosen from an
estimate of the local truncation error of the capacitor charges. The same
deck runs in ngspice-45, so every result can be compared with ngspice on the
same netlist and the same ``.meas`` cards.

Operating point
---------------

The run starts from the operating point at time zero, with every source at
the value of its waveform at that time and every capacitor open. A node named
on an ``.ic`` card is held at its value by a 1e10 S conductance during the
operating point and released for the transient, as ngspice does without
``uic``. Such a node converges on its voltage change alone: the hold turns
round-off of 1e-17 V into 1e-7 A, which no tolerance on the node's own
currents would pass, and a path deck's Q held near 0 V found no operating
point at ss_100C_1v40 until it did. The capacitor currents start at zero. The operating point may take
up to 100 Newton iterations, and only the nodes of a diode or a transistor
are limited to 0.3 V per iteration there, so a linear supply of any voltage
is reached in one solve. When a circuit with transistors finds no operating
point that way, it steps gmin as ngspice does: a conductance from every node
to ground, 10 mS at first and a decade less at each of ten steps, each
solved from the last, then none. A deck that fails the topology check of
the MNA core is not run.

Companion models
----------------

Each capacitor is stamped as a conductance and a current source, from the
capacitor's voltage and current at the last accepted point. The stamps are
those of the MNA core (see the MNA core manual, section Stamps). The method
is chosen for the whole run, apart from the first step after a breakpoint.

.. list-table::
   :header-rows: 1

   * - Method
     - Order
     - Conductance
     - Current into p
   * - backward Euler (``be``)
     - 1
     - C/h
     - (C/h) v_n
   * - trapezoidal (``trap``, the default)
     - 2
     - 2C/h
     - (2C/h) v_n + i_n

The capacitor's new current is its conductance times the new voltage less
the source. The voltage and current of every capacitor change only when a
point is accepted, so a rejected attempt leaves the state as it was. With
step control the first step after time zero and after every breakpoint is
taken by backward Euler whatever the method, as in ngspice, because the
capacitor currents there (zero after the operating point, or those before a
source corner) do not hold over the step, and the trapezoidal rule would
carry their error on as a ringing current.

Newton iteration
----------------

Every element is stamped at the present guess. A diode contributes its small
signal conductance and an equivalent current source. The linear solve gives
the next guess, and no node may move by more than 0.3 V in one iteration. A
point has converged when every unknown changed by less than reltol times its
magnitude plus vntol (nodes) or abstol (source currents), and every row of
the equations held at the guess to reltol times the largest term of that row
plus abstol (node rows) or vntol (source rows). A limited move never counts
as converged. A linear circuit therefore converges in two iterations when
no node moves by more than 0.3 V in the step, and in one when its sources do
not move.

Linear solves go through one solver object for the run. Systems of up to
200 unknowns use dense LU with partial pivoting, and larger ones sparse LU
whose column order is computed once for the run and reused while the stamp
pattern stays the same. Both keep their factors while the matrix values and
column scales are unchanged, as they are for a linear circuit at a constant
step. The pivot test is that of the MNA core.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - reltol
     - 1e-4 (``.option reltol``)
   * - vntol
     - 1 µV (``.option vntol``)
   * - abstol
     - 1 pA (``.option abstol``)
   * - node change per iteration
     - at most 0.3 V
   * - iterations per time point
     - 20
   * - iterations for the operating point
     - 100
   * - rejected steps in a row
     - 30 halvings
   * - retakes of a first step after a breakpoint
     - 10
   * - minimum step
     - maximum step / 2^36
   * - truncation-error factor trtol
     - 5
   * - charge floor chgtol
     - 1e-14 C

Step control
------------

The maximum step is the fourth field of ``.tran`` or, when it is absent, the
smaller of the print step and a fiftieth of the simulated span, as in ngspice.
Every corner of a PULSE or PWL source is a breakpoint, and so is the stop
time. Corners closer together than 5e-5 of the maximum step (ngspice's
breakpoint spacing when it is built without XSPICE) are one breakpoint, the
earlier of them, except that the stop time absorbs a corner just before it.
A step that would reach or pass the next breakpoint lands on it exactly, and
one that would leave less than itself before the breakpoint is cut to half
the gap. A step that does not advance the time in double precision is an
error.

The first step is that of ngspice: a tenth of the smallest of a tenth of the
print step, a thousandth of the stop time, the maximum step and a tenth of
the first breakpoint. After a breakpoint the step restarts at a tenth of the
smaller of the last step and the gap to the next breakpoint.

After each converged attempt the divided differences of every capacitor
charge, and of the four terminal charges of every table transistor, over the
points since the last breakpoint give the local truncation error. With the trapezoidal rule the third difference D3 gives h^3 D3 / 2
once three earlier points exist, and otherwise the second difference D2
gives h^2 D2. Over a step from charge q_0 and current i_0 to q_1 and i_1,
the tolerance of each capacitor is

.. code-block:: text

   trtol * max(reltol * max(|q_0|, |q_1|, chgtol), h * (reltol * max(|i_0|, |i_1|) + abstol))

and the attempt is accepted when no capacitor's error exceeds its
tolerance. ngspice takes trtol = 7. windowfit takes 5, because with 7 the
20-stage inv_1 chain at ss_100C_1v40, stepped at most 20 ps, gave its last
falling slew as 19.48 ps against ngspice's 17.45 ps at a 1 ps step, 1.016 of
the 5%-or-2 ps bound (spec row ``chain_coarse_error`` in the CI run of
4a876bd), once the kit's transistors read their own drain charge. With 5 the
same run gives 18.30 ps and takes 8% more points.

The first step after a breakpoint has no earlier points of its own, so it is
judged when the next attempt has converged, by the second difference through
the three points. When it exceeds its tolerance, both points are dropped,
the run returns to the breakpoint, and the first step is taken again at
least halved. This counts as a rejection of that step. After ten retakes the
first step stands and the point at the breakpoint leaves the differences,
because a charge that jumps with a near-vertical source edge (a capacitor
across an ideal source) gives the same error at any step size.

An accepted step grows by the error ratio to the power of minus one over the
difference order, at most to twice its size and to the maximum step. A
rejected step, by Newton or by the error estimate, is at least halved. The
31st rejection in a row stops the run, and so does a step below the minimum.
Both errors name the time and the node, for the error estimate the node of
the worst capacitor. With ``--fixed-step`` the run steps at the ``.tran``
print step by the chosen method alone, with no estimate and no rejection,
and a point that does not converge stops the run.

Sources and diodes
------------------

PULSE and PWL follow ngspice. A PULSE rise or fall time that is left out or
zero takes the print step, and a width or period left out or zero takes the
stop time. A PWL holds its first value before its first time and its last
value after its last time, and its times must increase strictly.

The diode is ngspice's junction with no series resistance and no junction
capacitance, I = IS (exp(V / (N Vt)) - 1) + 1e-12 V, with ngspice's cubic
reverse characteristic below -3 N Vt. Vt is taken at 27 C with ngspice-45's
constants (k = 1.38064852e-23 J/K, q = 1.6021766208e-19 C, T = 300.15 K).
With 1 mA into IS = 1e-14 and N = 1.5, an ngspice-45 operating point with
tight tolerances printed 0.9826768434437104 V, the value that
``TransientDiode.OperatingPointOfAForwardDiode`` holds windowfit to.

Measurements
------------

Two ``.meas tran`` forms are read, and any other form is an error:

.. code-block:: spice

   .meas tran NAME TRIG v(a) VAL=0.9 RISE=1 TARG v(b) VAL=0.9 RISE=1
   .meas tran NAME WHEN v(b)=0.9 FALL=2

A crossing is found between two accepted points at or after the ``.tran``
start time, by linear interpolation. As in ngspice, each sample is below the
level or not, and a sample that reaches the level from the other side ends a
rise or a fall, so a waveform that touches the level and turns back rises
and falls there. CROSS counts both. TRIG and TARG are searched from the start
independently, and the result is the target time less the trigger time.
``windowfit tran`` prints each result as ``NAME = value`` in seconds, as
ngspice prints it. A crossing that does not happen is an error naming the
measurement and the number of crossings found, and so is one between two
samples that both sit at the level, where ngspice fails as well.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``windowfit tran DECK [--method be|trap] [--fixed-step]``
     - every ``.meas`` of the deck; point and iteration counts on stderr
   * - ``windowfit bench tran DIR [--runs D]``
     - every deck of DIR in windowfit and ngspice, both methods
   * - ``windowfit bench recursion``
     - fixed-step RC ladders against the exact recursion of each method

Bench against ngspice
---------------------

``windowfit bench tran`` runs each deck of the folder with both methods and
runs ngspice on the same deck text with ``.options reltol abstol vntol klu``
set to windowfit's values, adding ``method=gear maxord=1`` for the backward
Euler comparison. Each ngspice run has its own folder under
``build/runs/tran/`` and one thread, and the deck passes the topology check
first. A measurement that ngspice does not print, prints as failed, prints
twice or prints as something other than a number is an error. Each error is
taken as a share of the bound of the specification, 5% of the ngspice value
or 2 ps, whichever is larger, and as a share of the design target, 3.75% or
1.5 ps. The bench prints the worst share of each deck and method, the worst
over all (``worst_share``, bound at 1 by the sign-off row
``crossing_error``) and the worst share of the target (``worst_target_share``,
a stretch row).

The decks in ``tests/cases/tran/`` are written by ``generate.py`` in that
folder: RC ladders of 1, 5 and 20 sections, an RC tree with a light and a
heavy branch, and a diode clamp, each with 5 ps and 200 ps input ramps. Every
node other than the input has its delay from the input, its delay from the
neighbour nearer the input (50% to 50% of each node's own swing) and its 10%
to 90% slew measured on both edges, 424 measurements in all.

The figures below come from the bench run inside ``signoff run`` of the
``.ci/run`` of commit 6a5d415, on the development machine.

.. list-table:: Worst error of each deck as a share of the bound
   :header-rows: 1

   * - Deck
     - Trapezoidal
     - Backward Euler
   * - ``ladder1_5ps``
     - 0.008189
     - 0.2072
   * - ``ladder1_200ps``
     - 1.731e-05
     - 5.586e-05
   * - ``ladder5_5ps``
     - 0.0005217
     - 0.01703
   * - ``ladder5_200ps``
     - 0.0002624
     - 0.0001523
   * - ``ladder20_5ps``
     - 0.008334
     - 0.01706
   * - ``ladder20_200ps``
     - 0.0008335
     - 0.00914
   * - ``tree_5ps``
     - 0.0009292
     - 0.023
   * - ``tree_200ps``
     - 0.000534
     - 0.0004828
   * - ``clamp_5ps``
     - 0.006124
     - 0.0281
   * - ``clamp_200ps``
     - 0.001209
     - 0.0007821

Over all 848 comparisons the worst share is 0.2072 of the bound and
0.2763 of the design target, both on ``slew_n1_fall`` of
``ladder1_5ps`` with backward Euler (windowfit 44.55 ps, ngspice 45.02 ps),
a single RC whose 10% to 90% step response takes RC ln 9 = 43.9 ps.

Fixed-step recursion
--------------------

``windowfit bench recursion`` steps RC ladders of 1 and 5 sections (1 kohm
and 10 fF a section, driven by a 50 ps ramp to 1.8 V) at a fixed 1 ps for
400 steps with both methods. The bench computes the same node voltages by
the exact step recursion of each method on the ladder's nodal equations,
solved by tridiagonal elimination without the MNA stamps, and prints the
worst node difference in fV. The sign-off row ``recursion_difference`` bounds
it at 1 nV. The planted faults of the solver are aimed at this row, because
a reversed companion current flips a quiet node by volts on every step and a
run with step control then stops at the minimum step instead of giving a
figure.

Speed
-----

``windowfit bench tran`` also times windowfit and ngspice on the 20-section
ladder with the 5 ps ramp and on an RC mesh of 2,000 nodes (40 by 50, 50 ohm
and 2 fF, driven at one corner), each with the trapezoidal rule. The times
are wall-clock times of the whole run, deck reading and ngspice's start-up
included, and they gate nothing.

.. list-table::
   :header-rows: 1

   * - Circuit
     - windowfit (ms)
     - ngspice (ms)
     - Ratio
   * - ``ladder20_5ps``
     - 261.3
     - 197.5
     - 1.323
   * - 2,000-node mesh
     - 1801
     - 3611
     - 0.4987

Both ran one after the other on the 8-core development machine while another
simulation job ran beside them, so the ratio says more than either time. A
2-core machine was not measured.
