Characterisation
================

Every timing, power and capacitance figure in the Liberty files comes from transistor-level runs of
the extracted netlist of the cell (``build/extracted/C2.spice``) with the kit's PSP models. The runs
are made by the project's own characteriser in ``char/``, which writes one ngspice deck for each table
and search, and ``char/liberty.tcl`` turns the results into one library for each corner. Nothing is
scaled from another corner or copied from another library.

Building the libraries
----------------------

You rebuild the views, the extraction, the figures and the libraries with::

    make views
    signoff extract signoff/ihp_async.toml
    tclsh char/char.tcl build C2
    tclsh char/liberty.tcl build C2 -corner typ_1p20V_25C -corner slow_1p08V_125C

The characteriser runs one ngspice process for each core (``CHAR_WORKERS`` sets another count). Each
run has its own folder under ``build/char/CORNER/C2/`` with its deck and log, so you can run any deck
again by hand. The figures of a corner are kept in ``build/char/CORNER/C2.tcl`` and the libraries are
written to ``build/lib/ihp_async_CORNER.lib``. Committed copies are in ``views/lib/``.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - models
     - supply
     - temperature
   * - typ_1p20V_25C
     - ``.lib cornerMOSlv.lib mos_tt``
     - 1.20 V
     - 25 C
   * - slow_1p08V_125C
     - ``.lib cornerMOSlv.lib mos_ss``
     - 1.08 V
     - 125 C

The libraries use ns, pF and pW (leakage). Energies in the ``internal_power`` tables are in pJ.

Delay tables
------------

An input is driven by an ideal straight ramp whose 20 to 80% time is the input slew of the table, so
the full swing takes the slew divided by 0.6. The load is a capacitor on Q equal to ``index_2``. The
delay runs from 50% of the input to 50% of Q, and the output transition from 20% to 80% of Q (80% to
20% on a falling edge).

.. list-table:: Table grid
   :header-rows: 1

   * - index
     - values
   * - input slew (ns)
     - 0.02, 0.08, 0.25, 0.6, 1.5
   * - load (pF)
     - 0.001, 0.005, 0.015, 0.04, 0.1
   * - constrained and related slew of the constraints (ns)
     - 0.02, 0.6

Each edge is run from a stated side state, in which the other inputs have already settled. The state
is set at time zero and Q is held at its level by a 10 mS pull until 0.2 ns, so the cell starts from
its DC point. The input edge starts at 0.4 ns. When an arc has several side states, each figure of the
table (delay, transition and energy) takes the largest value over them.

.. list-table:: Side states
   :header-rows: 1

   * - arc
     - Q edge
     - state before the edge
   * - A to Q
     - rise
     - A=0 B=1 RESET_B=1 Q=0
   * - A to Q
     - fall
     - A=1 B=0 RESET_B=1 Q=1 (B fell first, then A falls)
   * - B to Q
     - rise
     - A=1 B=0 RESET_B=1 Q=0
   * - B to Q
     - fall
     - A=0 B=1 RESET_B=1 Q=1 (A fell first, then B falls)
   * - RESET_B to Q (clear)
     - fall
     - Q=1 with A B = 11, 10 and 01
   * - RESET_B to Q (when A&B)
     - rise
     - A=1 B=1 RESET_B=0 Q=0

The largest time step of a run is a tenth of the faster of the input ramp and the expected output
transition, between 1 ps and 25 ps, with Gear integration and ``reltol=1e-3``. A run lasts 0.5 ns
plus six expected output transitions after the ramp has ended.

Energy, capacitance and leakage
-------------------------------

The ``rise_power`` and ``fall_power`` tables of Q hold the energy drawn from VDD over the edge, less
leakage, and less C_load x VDD^2 when Q rises. The leakage taken off is the mean supply current
between 0.3 ns and 0.38 ns times the length of the window. Because the load's own energy is taken
out, you add C_load x VDD^2 for each rising Q in your power analysis.

The ``internal_power`` tables of the inputs hold the energy of input edges that leave Q alone,
averaged over the states listed in ``cells/C2/char.tcl``. Note that a rising input gives the charge of
its capacitance to VDD back to the supply, so its energy can be below zero.

The capacitance of an input is the charge delivered by its source over the edge divided by VDD. It is
the mean over every edge of that pin in the delay tables (all 25 points and every side state) and in
the quiet runs. The range gives the smallest and largest of them, and ``capacitance`` is the mean of
the rising and falling figures.

Leakage is the mean current of every source between 3 ns and 4 ns in each of the ten states the cell
can hold, with the inputs held high counted as well. ``cell_leakage_power`` is the mean of the states.

Constraints
-----------

Recovery and removal give how close the release of RESET_B may come to a falling A or B. Both start
from A=1 B=1 RESET_B=0 Q=0, where Q rises after the release unless the other input falls first.

- A reference run releases RESET_B alone and times Q from RESET_B.
- For recovery, the related input falls an offset after the release. An offset works when Q rises no
  more than 1% later than in the reference run and ends above 90% of the supply.
- For removal, the release follows the fall of the related input by the offset. An offset works when
  Q never rises above 10% of the supply.

Each figure is a bisection search for the least offset that works. The bracket is -0.5 ns to 1.0 ns.
It is widened about its middle up to two times when its low end works or its high end fails, and then
halved ten times, so the figure is within 1.5 ps of the boundary for an unwidened bracket. The library
gives the working end.

The least pulse width is the shortest RESET_B low pulse, between its 50% crossings, that clears a
stored one from A B = 10 and from A B = 01. A width works when Q ends below 10% of the supply in both
states. A pulse shorter than its ramps becomes a triangle of reduced depth. The search halves the
bracket from 1 ps to 1 ns ten times.

Cross-checks
------------

``tools/char_check.tcl`` compares the typical library with figures made apart from the
characteriser. You run it after the libraries have been written::

    tclsh tools/char_check.tcl build

A second argument names another Liberty file, for example the committed one in ``views/lib/``. The
tool runs the two decks in ``benches/char_check/`` with ``ngspice -b`` on one thread, each in its own
folder under ``build/char_check/`` beside a copy of the extracted netlist and the kit's
``.spiceinit``. It reads the Liberty with ``char/libparse.tcl``, works out the hand figures from the
extracted netlist and the kit's model constants, prints every pair of figures with their difference,
and exits non-zero when a difference is past its tolerance. A missing input, a failed or missing
measure, an ngspice error or an unreadable log line also stop it with an error. The device names that
the energy deck probes are checked against the extracted netlist before the runs.

The difference is (Liberty - check) / check. Every check figure below comes from
``tclsh tools/char_check.tcl build`` at commit 25dab62, run by ``make check-char`` in
``taskset -c 0,1 .ci/run`` on a fresh clone, where the stage took 2 s. The figures named "Liberty" come from
``build/lib/ihp_async_typ_1p20V_25C.lib``, written by the commands under `Building the libraries`_ in
the same run. They equal the committed libraries of commit 08c519a, as sign-off's ``rebuilt`` check
found in that run.

.. list-table:: Tolerances
   :header-rows: 1

   * - comparison
     - tolerance
     - reason
   * - delay, second simulation
     - 2%
     - The deck measures the same edge with another integration method and a finer step.
   * - energy, second simulation
     - 3%
     - The deck reaches its side states by input edges, so a floating stack node starts from another
       level than in the characteriser, which holds the state from its DC point.
   * - input capacitance, hand
     - 20%
     - The hand figure counts every gate term at full value, while the gate charge of a run depends
       on bias. A factor of 2 is 100% or 50% off.
   * - switching energy, CV^2 and short circuit
     - 20%
     - Rise and fall energies swapped are 53% and 38% off. A factor of 2 is 100% or 50% off.

Delays
~~~~~~

``c2_delay.sp`` releases RESET_B, raises B, and then raises A with an 80 ps slew into 5 fF. It lowers
B and then A to give the falling edge. The deck uses the default trapezoidal integration with a 0.5 ps
largest step, and it checks that Q held its level before each A edge.

.. list-table:: A to Q at 80 ps and 5 fF
   :header-rows: 1

   * - Q edge
     - Liberty (ps)
     - second simulation (ps)
     - difference
   * - rise
     - 198.90
     - 199.32
     - -0.21%
   * - fall
     - 218.10
     - 218.66
     - -0.26%

Input capacitance
~~~~~~~~~~~~~~~~~

The hand figure of an input is the gate capacitance of every device it drives plus the extracted
wiring capacitance on its net. The gate capacitance is built as the PSP model builds it, from the
constants of ``sg13g2_moslv_parm.lib`` for ``pre_layout=0`` (the extracted case)::

    C_gate = Cox W_cv L_cv + 2 (Cox_ov W_cv lov + cfrw (W + dwq) / 1 um)

The first term is the channel and the second the overlap and outer fringe on the drain and source
side.

.. list-table:: Kit constants at L = 0.13 um
   :header-rows: 1

   * - constant
     - sg13_lv_nmos
     - sg13_lv_pmos
   * - Cox and Cox_ov (fF/um2)
     - 15.41
     - 17.53
   * - L_cv, the length that carries channel charge (nm)
     - 37.4
     - 24.9
   * - W_cv (um)
     - W + 0.01
     - W - 0.015
   * - overlap length lov (nm)
     - 20.4
     - 16.4
   * - outer fringe cfrw (fF for each um of width and side)
     - 0.20
     - 0.10

For nA (W = 0.70 um) the channel gives 15.41 x 0.71 x 0.0374 = 0.410 fF and each side gives
15.41 x 0.71 x 0.0204 + 0.20 x 0.69 = 0.361 fF, so the gate is 1.133 fF. Note that L_cv is far below
the drawn 0.13 um. Cox over the drawn area of nA and pA alone gives 3.68 fF, 58% above the 2.33 fF
of the model.

.. list-table:: Input capacitance (fF)
   :header-rows: 1

   * - pin
     - gates
     - wiring
     - hand
     - Liberty rise / fall
     - difference
   * - A
     - nA 1.133, pA 1.199
     - 0.60
     - 2.93
     - 2.81 / 2.82
     - -4.2% / -4.0%
   * - B
     - nB 1.133, pB 1.199
     - 0.76
     - 3.09
     - 2.79 / 2.76
     - -9.8% / -10.6%
   * - RESET_B
     - nR 1.133, nRK 0.490, pR 1.199
     - 1.86
     - 4.69
     - 4.52 / 4.46
     - -3.6% / -4.7%

The library figures are lower because the channel term is mostly absent below threshold and the
overlap region depletes. The charge of A depends on whether Q switches, because QN on the drains of nA
and pA then moves against A. In the runs of ``tclsh char/char.tcl build C2`` at commit 25dab62, A takes
3.07 fF to 3.14 fF on the 25 points of each A to Q table and 2.00 fF to 2.11 fF on the 10 quiet edges
of each direction. The library gives the mean of the 35 edges, so you should take the range into
account when an input sees mostly one kind of edge.

Switching energy
~~~~~~~~~~~~~~~~

``c2_energy.sp`` drives one full Q cycle from B with a 20 ps slew into 1 fF. A is moved 2.3 ns ahead
of each B edge, so that the floating stack nodes have settled. The deck measures the supply energy of
each edge as the characteriser defines it, and the charge through the keeper and through the output
inverter device that conducts against its partner. These currents are read from the extracted devices
X3 (pK) and X2 (nQ) on the rise and X4 (nK) and X5 (pQ) on the fall.

The hand part is the capacitance charged from VDD on each edge, worked out from the same branches as
the input capacitance (wiring, gates, and the junctions of the diffusions at their charge over a full
swing). A node that falls draws the charge of its capacitance to VDD from VDD, and a rising B gives the
charge of its capacitance to VDD back. QN rises before Q falls, so the QN pull-up charges the
capacitance between QN and Q twice on the fall.

.. list-table:: Capacitance charged from VDD (fF)
   :header-rows: 1

   * - Q edge
     - term
     - C
   * - rise
     - B rises against VDD
     - -0.87
   * - rise
     - B rises against QN and the pull-up stack node, both held high
     - -0.42
   * - rise
     - QN falls, recharging its capacitance to VDD
     - 2.15
   * - rise
     - Q rises, against every node but VDD and without the load
     - 2.61
   * - rise
     - sum, 5.00 fJ at 1.2 V
     - 3.47
   * - fall
     - B falls against VDD
     - 0.87
   * - fall
     - QN and the stack node rise, against every node but VDD
     - 5.24
   * - fall
     - QN to Q once more, as Q falls against QN held high
     - 1.08
   * - fall
     - Q falls, recharging its capacitance to VDD
     - 0.83
   * - fall
     - sum, 11.55 fJ at 1.2 V
     - 8.02

.. list-table:: B to Q at 20 ps and 1 fF (fJ)
   :header-rows: 1

   * - figure
     - Liberty
     - check
     - difference
   * - rise, second simulation
     - 12.17
     - 12.16
     - +0.07%
   * - fall, second simulation
     - 17.75
     - 17.63
     - +0.67%
   * - rise, CV^2 5.00 with keeper 6.01 and inverter 0.61
     - 12.17
     - 11.61
     - +4.8%
   * - fall, CV^2 11.55 with keeper 7.37 and inverter 0.71
     - 17.75
     - 19.63
     - -9.6%
   * - cycle
     - 29.92
     - 31.24
     - -4.2%

Over the cycle, QN (6.79 fF) and the inside of Q (3.44 fF) switch 10.23 fF, whose C V^2 is 14.7 fJ.
The terms above add up to 16.6 fJ, a little more than half of the 29.9 fJ in the library.
Short-circuit current takes 14.7 fJ, or 49% of the cycle, and 13.4 fJ of that passes the keeper. The
keeper (pK and nK at 0.30 um) is held fully on by Q, so it fights the stack for the whole QN edge and
the delay of the output inverter. Only 1.3 fJ passes the output inverter.

A slower Q keeps the keeper on for longer, so the Q energy of the library rises with the load although
the load's C V^2 is taken out. For Q rising after B at 20 ps it is 12.2 fJ at 1 fF and 30.7 fJ at
100 fF. The energy deck run with ``load=100f`` and a 1.5 ns rise window at commit 25dab62 gives
24.1 fJ in the keeper, against 6.0 fJ at 1 fF, which accounts for the rise.

The hand figure of the fall is 9.6% high. The stack node starts from 0.38 V rather than from ground,
which accounts for 0.36 fJ (0.79 fF x 0.38 V x 1.2 V), and the gate channel terms are counted at full
value.

What is not cross-checked
~~~~~~~~~~~~~~~~~~~~~~~~~

The cross-checks cover one point of the A to Q delay tables, one point of the B to Q energy tables
and the capacitance of every input, at typ_1p20V_25C only. The output transitions, the RESET_B arcs,
the input energies, leakage, recovery, removal and the least pulse width are not checked against a
second method, and nothing at slow_1p08V_125C is.

Retention
---------

The keepers of C2 and C2A are switched off by the inputs, so they hold QN only while the inputs
disagree. The benches ``benches/c2_retention.sp`` and ``benches/c2a_retention.sp`` hold each such
state with the inputs at the rails and read QN, not Q, because QN can drift a third of the supply
before the output inverter moves Q. Each state is reached by input edges, with RESET_B released at
1 ns and high from then on.

.. list-table:: Kept states
   :header-rows: 1

   * - instance
     - inputs during the hold
     - QN
     - sequence before the hold
   * - C2 ``Xlow10``
     - A=1 B=0
     - low
     - A and B rise, then B falls
   * - C2 ``Xlow01``
     - A=0 B=1
     - low
     - A and B rise, then A falls
   * - C2 ``Xhigh10``
     - A=1 B=0
     - high
     - A and B rise and fall, then A rises
   * - C2 ``Xhigh01``
     - A=0 B=1
     - high
     - A and B rise and fall, then B rises
   * - C2A ``Xlow``
     - A=1 P=0
     - low
     - P and then A rise, then P falls
   * - C2A ``Xhigh``
     - A=1 P=0
     - high
     - A rises and falls with P high, P falls, then A rises

The last edge of every instance is at 6 ns and the hold is measured from 8 ns for 100 us. For each
instance the bench prints the largest distance of QN from its rail over the hold, on either side of
the rail, as a share of the supply (``droop_low10`` and so on), and ``droop_share`` is the largest
of them. The rows ``c2_retention`` and ``c2a_retention`` allow at most 0.05 at 125 C. Both corners
are run at that temperature, so typ_1p20V_25C stands for tt at 1.2 V and 125 C here. The decks use
Gear integration with ``reltol=1e-5``. With the default trapezoidal rule, the long steps of the hold
ring on a floating QN and read about 0.02 of the supply high, and the default ``reltol`` leaves about
1 mV of noise on a kept node.

Choosing the hold
~~~~~~~~~~~~~~~~~

The hold must be long enough that a cell without its keeper fails the row on leakage. That copy was
made by deleting pKA, pKB, pKQ, nKA, nKB, nKQ and nKR from ``cells/C2/netlist.tcl`` and pKP, pKQ,
nKA and nKQ from ``cells/C2A/netlist.tcl`` in a scratch copy of the project, and writing the
netlists with ``tclsh lib/netlist.tcl CELL build``. The tables give ``droop_share`` of both versions
from::

    signoff sim build/retention.toml c2_retention --schematic --at hold=10n,100n,1u,3u,10u,30u,100u
    signoff sim build/retention.toml c2a_retention --schematic --at hold=10n,100n,1u,3u,10u,30u,100u

where ``build/retention.toml`` was a copy of ``signoff/ihp_async.toml``. The runs were made on the
working tree over commit 031567a, with the placeholder sizes of the redrawn schematics (every keeper
device 0.15 um wide, pR of C2 0.15 um).

.. list-table:: C2, droop_share against the hold
   :header-rows: 1

   * - hold
     - keeper, typ
     - keeper, slow
     - no keeper, typ
     - no keeper, slow
   * - 10 ns
     - 0.00039
     - 0.00059
     - 0.073
     - 0.077
   * - 100 ns
     - 0.00035
     - 0.00052
     - 0.100
     - 0.088
   * - 1 us
     - 0.00034
     - 0.00046
     - 0.391
     - 0.190
   * - 3 us
     - 0.00034
     - 0.00046
     - 0.621
     - 0.342
   * - 10 us
     - 0.00034
     - 0.00046
     - 0.960
     - 0.560
   * - 30 us
     - 0.00034
     - 0.00046
     - 0.960
     - 0.945
   * - 100 us
     - 0.00034
     - 0.00046
     - 0.960
     - 0.968

.. list-table:: C2A, droop_share against the hold
   :header-rows: 1

   * - hold
     - keeper, typ
     - keeper, slow
     - no keeper, typ
     - no keeper, slow
   * - 10 ns
     - 0.00040
     - 0.00061
     - 0.064
     - 0.070
   * - 100 ns
     - 0.00035
     - 0.00053
     - 0.072
     - 0.077
   * - 1 us
     - 0.00028
     - 0.00046
     - 0.215
     - 0.092
   * - 3 us
     - 0.00028
     - 0.00046
     - 0.489
     - 0.094
   * - 10 us
     - 0.00028
     - 0.00046
     - 0.823
     - 0.350
   * - 30 us
     - 0.00028
     - 0.00046
     - 0.883
     - 0.653
   * - 100 us
     - 0.00028
     - 0.00046
     - 0.883
     - 0.931

Without the keeper, the last input edge couples into the floating QN and pushes it past its rail,
below VSS after a falling edge and above VDD after a rising one. In the worst instance the step is
0.06 to 0.08 of the supply. At a hold of 10 ns the copy fails on that step alone, which is less than
twice the limit and depends on the capacitances of QN, so it can change with the layout.
After the step, QN leaks towards a balance point a little below VDD, whatever value it stored, and a
stored zero gets there slowest in C2A at the slow corner. The hold of 100 us is the shortest of the
tried values at which the stored zero of every copy has reached its balance point at both corners,
0.88 to 0.97 of the supply away from VSS.

With the keeper the figure does not grow with the hold. Its largest value is found at the start of
the window, where QN is still settling after the last edge, and the small changes below 1 us come
from the finer time step of the short runs, which is a 500th of the hold. A run of either bench takes
one to two seconds of CPU time at each corner, with sign-off's own work included.

Figures
~~~~~~~

You rerun the benches on the schematic with::

    signoff sim signoff/ihp_async.toml c2_retention --schematic
    signoff sim signoff/ihp_async.toml c2a_retention --schematic

The figures below come from the same commands on ``build/retention.toml`` and on its scratch copy
without the keeper, with the hold of 100 us, on the schematics named above.

.. list-table:: Distance of QN from its rail at 125 C, share of the supply
   :header-rows: 1

   * - state
     - keeper, typ
     - keeper, slow
     - no keeper, typ
     - no keeper, slow
   * - C2, A=1 B=0, QN low
     - 0.000026
     - 0.0000056
     - 0.960
     - 0.968
   * - C2, A=0 B=1, QN low
     - 0.00024
     - 0.00031
     - 0.953
     - 0.966
   * - C2, A=1 B=0, QN high
     - 0.00034
     - 0.00046
     - 0.040
     - 0.033
   * - C2, A=0 B=1, QN high
     - 0.000041
     - 0.000061
     - 0.070
     - 0.076
   * - C2A, A=1 P=0, QN low
     - 0.000015
     - 0.0000032
     - 0.883
     - 0.931
   * - C2A, A=1 P=0, QN high
     - 0.00028
     - 0.00046
     - 0.117
     - 0.093

Note that the balance point of a floating QN lies 0.03 to 0.12 of the supply below VDD, so a stored
one without its keeper fails the row only by the coupled step or not at all. A cell that loses only
the pull-up half of its keeper is therefore caught by a thin margin. In the same kind of scratch copy
with only the keeper PMOS deleted, ``droop_share`` was 0.098 (typ) and 0.073 (slow) for C2 and 0.279
and 0.124 for C2A. With only the keeper NMOS deleted, the stored zero flipped in both cells (1.00 at
both corners).
