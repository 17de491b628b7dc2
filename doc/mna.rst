MNA core
========

The MNA core builds and solves the modified nodal equations of a linear
circuit. It is the base of the transient solver and of the deck lint that
guards every ngspice run. The formulation and the stamps follow "Modified
nodal analysis" (section The template).

Unknowns
--------

The unknowns are the node voltages with ground removed, in the order the
nodes first appear, followed by one branch current for each voltage source
in netlist order. Node ``0`` and ``gnd`` are ground. Names are lower case,
as ngspice prints them: ``v(node)`` for a node and ``i(vname)`` for a
source current.

Stamps
------

Every current is counted from an element's first node through the element
to its second node, which is also the direction of SPICE's I, V and G cards.

.. list-table::
   :header-rows: 1

   * - Element
     - Matrix entries
     - Right-hand side
   * - conductance G from p to q
     - +G at (p,p) and (q,q), -G at (p,q) and (q,p)
     - none
   * - current source s from p to q
     - none
     - -s at p, +s at q
   * - voltage source e_p - e_q = s, branch k
     - +1 at (p,k) and (k,p), -1 at (q,k) and (k,q)
     - s at k
   * - VCCS g (e_c - e_d) from p to q
     - +g at (p,c) and (q,d), -g at (p,d) and (q,c)
     - none
   * - capacitor C, backward Euler, step h
     - conductance C/h
     - (C/h) v_n into p
   * - capacitor C, trapezoidal, step h
     - conductance 2C/h
     - (2C/h) v_n + i_n into p

A source current is negative when the source delivers power. At DC a
capacitor stamps nothing.

Solving
-------

Exact mode solves over ``boost::multiprecision::cpp_rational`` with dense
Gaussian elimination and partial pivoting, where any zero pivot means a
singular matrix. In double precision, systems of up to 200 unknowns use
``Eigen::PartialPivLU`` and larger ones ``Eigen::SparseLU`` with COLAMD
ordering. Before either factorisation every row is scaled by a power of two
to a largest stamp between 1/2 and 1, which leaves the solution exact and
lets partial pivoting weigh a node's conductances and a source's unit
entries alike. Without it, a supply node held to ground only by transistor
leakage (1e-12 S against the source's 1) gave its pivot to the supply row
and left a false near-zero pivot at the source current. A pivot at or below
1e-13 of the largest scaled stamp in its column counts as zero on both paths, and the error names the node or branch of that
column. The largest stamp is taken before the stamps are summed, so that
conductances which cancel to a rounding residue (0.1 + 0.2 - 0.3 S) are
singular and not a residue measured against itself. Because the check is
relative to the column, a node held only by a very small conductance is
still solved as posed. A result that is not finite is an error. A circuit with a diode or a
transistor has no linear DC solve, and ``windowfit op`` refuses it.

Topology check
--------------

Before any solve, a union-find over the branches applies the nonsingularity
theorem of the same page. It reports every loop of voltage sources and every
group of nodes with no path to ground, by node name and with the elements
they meet.

.. list-table::
   :header-rows: 1

   * - Branch
     - Role at DC
   * - voltage source
     - source
   * - resistor, diode, transistor channel, junction
     - path
   * - VCCS controlled by its own output pair
     - path
   * - capacitor, current source, other VCCS, gate terminal
     - no path

Negative or cancelling conductances pass the check and are caught at the
solve. ``windowfit lint`` runs the check alone, and the ngspice runner runs
it on every circuit before writing a deck, so a deck with a finding is never
sent.

SPICE subset
------------

The reader takes R, C, V, I, G and D cards, ``.op``, ``.tran``, ``.ic``,
``.meas tran``, ``.model`` for diodes, ``.option`` with reltol, abstol,
vntol and klu, and ``.end``, with comments, continuation lines and SPICE
scale suffixes (atto to tera, ``meg`` and ``mil``). Element values are kept
as exact fractions. Sources take a DC value and a PULSE or PWL function, and
a diode model takes IS and N only. Numbers, suffixes and comments follow
ngspice-45, except that digits or punctuation after a number (``1k2``,
``2k$c``), which ngspice drops, are an error, and so are PWL times that do
not increase, which ngspice only warns about. Any other card, a wrong field
count, a bad number, a zero resistance, a duplicate name, a name with ``(``,
``)`` or ``#`` (which ngspice rewrites in its results) or a deck without
elements is an error that names the file and line. The transient cards are
described in the transient analysis manual.

DC bench
--------

``windowfit bench dc DIR`` solves each deck of DIR and runs ngspice ``.op``
on the same circuit in ``build/runs/dc/NAME/``, with one thread, where it
also leaves ``compare.json`` with both values of every unknown. Decks listed
in ``hand.toml`` of the folder are also compared with their exact
hand-calculated values. The figures are the worst node-voltage difference in
fV and the worst source-current difference in fA, per deck and over all
decks. The sign-off configuration bounds the worst voltage at 1 nV and the
worst current at 1 pA, ngspice's own abstol.

Solver speed
------------

``windowfit bench mna`` times one factor and solve of a resistor ladder
(series 100 ohm, shunt 10 kohm, one source) on each path. It is a benchmark
and gates nothing. The figures below come from one run of the release build
of commit 44fa6b9 on 2026-12-19, on the 8-core development machine with
other jobs running, so they show the growth rather than a fixed speed.

.. list-table::
   :header-rows: 1

   * - Nodes
     - Dense (ms)
     - Sparse (ms)
   * - 10
     - 0.0027
     - 0.0097
   * - 100
     - 0.28
     - 0.087
   * - 1,000
     - 128
     - 1.27
   * - 10,000
     - 123,000
     - 9.4

The sparse path grows about linearly with the ladder, and dense LU about
with the cube of its size.
