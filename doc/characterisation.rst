Characterisation
================

Every timing, power and capacitance figure in the Liberty files comes from transistor-level runs of
the extracted netlist of the cell (``build/extracted/C2.spice`` and ``build/extracted/C2A.spice``)
with the kit's PSP models. The runs
are made by the project's own characteriser in ``char/``, which writes one ngspice deck for each table
and search, and ``char/liberty.tcl`` turns the results into one library for each corner. Nothing is
scaled from another corner or copied from another library.

Building the libraries
----------------------

You rebuild the views, the extraction, the figures and the libraries with::

    make views
    signoff extract signoff/ihp_async.toml
    tclsh char/char.tcl build C2 C2A
    tclsh char/liberty.tcl build C2 C2A -corner typ_1p20V_25C -corner slow_1p08V_125C

The characteriser runs one ngspice process for each core (``CHAR_WORKERS`` sets another count). Each
run has its own folder under ``build/char/CORNER/CELL/`` with its deck and log, so you can run any
deck again by hand. The figures of a corner are kept in ``build/char/CORNER/CELL.tcl`` and the libraries are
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

The Liberty gives the constraints no load index, so every search runs twice, with 1 fF and with
100 fF on Q, the ends of the delay tables' load range, and the library gives the larger figure. Each
run ends ``0.5 ns + 6 x (0.04 ns + 5.5 ns/pF x C_load)`` after its last ramp, so that Q has settled
under either load, and Q is judged at the end. C2 commits a reset as soon as QN has risen, because
the bridges take their gate from QK, which the load on Q does not slow, so a heavy load does not
lengthen the least pulse width. A heavy load does lengthen the recovery time where the related input
falls fast. A related input that falls while QN is still falling leaves the rest of the fall to the
keeper path, and under 100 fF Q is still rising then, so the 1% bound on its rise takes a later
offset. At typ_1p20V_25C with 20 ps slews, recovery against A is 150.4 ps, where the 1 fF runs alone
gave 99.1 ps.

The sign-off bench ``benches/c2_reset.tcl`` applies the Liberty's own least pulse width and recovery
times with 1 fF and with 100 fF on Q, the ends of the load index of the Liberty's RESET_B to Q
rise, at both corners and at every point of the constraint tables, in the characteriser's own race
and pulse decks. Its rows ``c2_reset_pulse``,
``c2_recovery_level`` and ``c2_recovery_push`` require Q to end below 10% of the supply after each
pulse, and above 90% after each release, no more than 1% later than after a release alone. It also
checks its own sense: pulses and offsets of 0.9 times the Liberty's figures must fail at one of the
two loads, and the row ``c2_reset_reference`` holds its release alone at 20 ps and 1 fF within 5% of
the Liberty's RESET_B to Q rise.

Sign-off's arcs check works each constraint at one light load and requires the cell to be disturbed
30% short of the figure. The recovery times at 20 ps slews are 1.5 to 1.7 times the boundary of the
1 fF runs, because they must hold at 100 fF, so those arcs items stand in ``signoff/pending``.

Cross-checks
------------

Sign-off's arcs check simulates every delay and slew table again at one grid point, within 5 % or
2 ps, so the project keeps no second simulation of delays or slews. The arcs check compares only the
sum of rise and fall energy from one related pin, and a pin's capacitance within a factor of 1.35, so a
swap of the rise and fall energy or a halved edge would pass it. ``tools/char_check.tcl`` therefore
compares the energy of each Q edge of C2 and the rise and fall capacitance of each input with figures
made apart from the characteriser. You run it after the libraries have been written::

    tclsh tools/char_check.tcl build

A second argument names another Liberty file, for example the committed one in ``views/lib/``. The
tool runs the energy deck ``benches/char_check/c2_energy.sp`` with ``ngspice -b`` on one thread, in its
own folder under ``build/char_check/`` beside a copy of the extracted netlist and the kit's
``.spiceinit``. It reads the Liberty with ``char/libparse.tcl``, works out the hand figures from the
extracted netlist and the kit's model constants, prints every pair of figures with their difference,
and exits non-zero when a difference is past its tolerance. A missing input, a failed or missing
measure, an ngspice error or an unreadable log line also stop it with an error. Before the runs, the
device names that the energy deck probes are checked against the extracted netlist, together with the
direction in which the deck signs their current.

The difference is (Liberty - check) / check. Every check figure below comes from
``make check-char`` (``tclsh tools/char_check.tcl build``) on the working tree of the commit that
gave the bridges their gate from QK, after ``make views`` and ``make char``, which wrote the figures
named "Liberty" in ``build/lib/ihp_async_typ_1p20V_25C.lib``.

.. list-table:: Tolerances
   :header-rows: 1

   * - comparison
     - tolerance
     - reason
   * - energy, second simulation
     - 3%
     - The deck reaches its side states by input edges, so a floating path node starts from another
       level than in the characteriser, which holds the state from its DC point.
   * - input capacitance, hand
     - 20%
     - The hand figure counts every gate term at full value, while the gate charge of a run depends
       on bias. A factor of 2 is 100% or 50% off.
   * - switching energy, CV^2 and device charge
     - 20%
     - Rise and fall energies swapped are 84% and 46% off. A factor of 2 is 100% or 50% off.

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

For nA1 (W = 0.30 um) the channel gives 15.41 x 0.31 x 0.0374 = 0.179 fF and each side gives
15.41 x 0.31 x 0.0204 + 0.20 x 0.29 = 0.156 fF, so the gate is 0.490 fF. Note that L_cv is far below
the drawn 0.13 um. Cox over the drawn area of the four devices on A gives 2.93 fF, 56% above the
1.88 fF of the model.

Each input drives one device in each of the four paths, and RESET_B drives the shared foot nR and the
pull-up pR. The bridges are driven by QK, the output of a small inverter on QN.

.. list-table:: Input capacitance (fF)
   :header-rows: 1

   * - pin
     - gates
     - wiring
     - hand
     - Liberty rise / fall
     - difference
   * - A
     - nA1 and nA2 0.490 each, pA1 and pA2 0.448 each
     - 1.30
     - 3.18
     - 3.10 / 3.07
     - -2.7% / -3.6%
   * - B
     - nB1 and nB2 0.490 each, pB1 and pB2 0.448 each
     - 1.37
     - 3.24
     - 3.16 / 3.12
     - -2.6% / -3.8%
   * - RESET_B
     - nR 1.454, pR 0.351
     - 1.85
     - 3.66
     - 3.56 / 3.46
     - -2.7% / -5.4%

The library figures are lower because the channel term is mostly absent below threshold and the
overlap region depletes. The charge of A depends on whether Q switches, because QN on nA2 and pA2
then moves against A. The library gives the mean of the 35 edges of each direction (25 points of the
A to Q table and 10 quiet edges) and their range, which is 2.60 fF to 3.29 fF for a rising A, so you
should take the range into account when an input sees mostly one kind of edge.

Switching energy
~~~~~~~~~~~~~~~~

``c2_energy.sp`` drives one full Q cycle from B with a 20 ps slew into 1 fF. A is moved 2.3 ns ahead
of each B edge, so that the floating path nodes have settled. The deck measures the supply energy of
each edge as the characteriser defines it, and the charge through the bridge and through the output
inverter device that turns off. These currents are read from the extracted devices X3 (pK) and X11
(nQ) on the rise and X12 (nK) and X13 (pQ) on the fall.

PSP gives the channel current without its direction, so the deck multiplies it by the sign of the
voltage across the channel and integrates it over the edge, positive from the VDD side to the VSS
side. While A is high on the rise, every path from VDD to QN passes pB2, pK and pB1, and while A is
low on the fall, every path from QN to VSS passes nB1, nK and nB2. Each bridge therefore carries all
of the short-circuit current of the QN stage, and also the charge that moves between the two paths
(n1 and n2, or m1 and m2). The output inverter device carries its short-circuit current, and also the
charge that QN couples into Q, which nQ draws from VSS while QN falls and pQ hands back to VDD while
QN rises. All four figures come out negative, so the coupled and shared charge outweighs the short
circuit on both edges. Integrated without the sign, as an earlier form of the deck did, the same
edges give 0.14 fC through pK, 0.78 fC through nQ, 0.21 fC through nK and 0.64 fC through pQ, and the
fall then differed by -21.6%, past its tolerance.

The hand part is the capacitance charged from VDD on each edge, worked out from the same branches as
the input capacitance (wiring, gates, and the junctions of the diffusions at their charge over a full
swing). A node that falls draws the charge of its capacitance to VDD from VDD. While B moves, it gives
back or draws the charge of its capacitance to VDD and to the nodes that VDD holds or later charges.
B switches off the only hold of QN on both edges, so QN floats while B moves and is then discharged
to VSS or charged from VDD in full. On the fall A holds n1 at VDD through pA1, so n1 counts as VDD.
QN and Q move apart by twice the supply on each edge, so the capacitance between them is counted
twice, and the signed charge of the inverter takes off the part that does not pass VDD.

In a copy of ``c2_energy.sp`` with added measures of the internal nodes, run on the same netlist, QN
reached 1.26 V as B rose and -0.06 V as B fell. That is the step of 0.06 V that B couples into QN
through the 0.36 fF between them, out of 7.33 fF on QN, when nothing holds QN. m2 was at 0.77 V
before the rise, where nA2 left it after A rose, and n2 was at 0.42 V before the fall, where pA2
left it after A fell.

QK follows Q, so the capacitance between them is left out, and the capacitance between QK and QN is
counted twice like that of Q.

.. list-table:: Capacitance charged from VDD (fF)
   :header-rows: 1

   * - Q edge
     - term
     - C
   * - rise
     - B rises against VDD
     - -0.64
   * - rise
     - QN falls, recharging its capacitance to VDD
     - 1.75
   * - rise
     - m2 falls, recharging its capacitance to VDD
     - 0.08
   * - rise
     - Q and QK rise, against every node but VDD and without the load
     - 3.06
   * - rise
     - Q against QN once more
     - 0.80
   * - rise
     - QK against QN once more
     - 0.54
   * - rise
     - sum, 8.06 fJ at 1.2 V
     - 5.60
   * - fall
     - B falls against VDD, QN, n1 and n2
     - 1.31
   * - fall
     - QN and n2 rise, against every node but VDD
     - 5.92
   * - fall
     - less their capacitance to n1, which pA1 holds
     - -0.33
   * - fall
     - Q and QK fall against VDD, QN, n1 and n2, all held high
     - 2.35
   * - fall
     - sum, 13.32 fJ at 1.2 V
     - 9.25

.. list-table:: B to Q at 20 ps and 1 fF (fJ)
   :header-rows: 1

   * - figure
     - Liberty
     - check
     - difference
   * - rise, second simulation
     - 7.35
     - 7.27
     - +1.02%
   * - fall, second simulation
     - 11.36
     - 11.25
     - +0.98%
   * - rise, CV^2 8.06 with bridge -0.16 and inverter -0.59
     - 7.35
     - 7.31
     - +0.53%
   * - fall, CV^2 13.32 with bridge -0.16 and inverter -0.40
     - 11.36
     - 12.76
     - -10.97%

Over the cycle the bridges and the output inverter come to -1.32 fJ against 21.38 fJ of C V^2 in the
hand figures, so nearly all of the cycle energy goes into charging the switched nodes. No input edge
meets a keeper that holds the old value, so the Q energy of the library changes little with the load
once the load's C V^2 is taken out. For Q rising after B at 20 ps it is 7.35 fJ at 1 fF and 7.93 fJ
at 100 fF.

The hand figure of the fall is 11% high. It counts a full swing of n2, which starts from 0.42 V
rather than from ground, and it counts the gate channel terms, among them those of the bridges on
QK, at full value. The short-circuit current of the bridge gate inverter is
not counted on either edge. The hand figure of the rise comes within 1% of both simulated figures,
although it leaves out the droop of n1 and n2 while B rises (0.14 V and 0.17 V in the same copy of
the deck). What offsets that droop was not split further.

What is not cross-checked
~~~~~~~~~~~~~~~~~~~~~~~~~

The own cross-checks cover one point of the B to Q energy tables, edge by edge, and the rise and fall
capacitance of every input, at typ_1p20V_25C only. Delays and slews of every arc, the rise plus fall
energy from one related pin, leakage states, pin capacitance, recovery, removal and the least pulse
width are compared by sign-off's arcs check at both corners. The energy of an input edge that switches
no output (a quiet edge) is compared by neither at a bound that would catch a factor of 2, and the
per-edge energies of C2A and MUTEX2 are not compared with a second method.

Retention
---------

C2 keeps QN through the bridges nK and pK. QK, a copy of Q that the output load does not slow, turns
a bridge on only while the two paths that it joins hold the stored value, so no input edge fights it. C2A keeps QN through two keeper halves, of which P
cuts the pull-up and A cuts the pull-down. With equal inputs QN is driven through the paths of one
side, so in both cells the keeper alone holds QN only while the inputs disagree. The benches
``benches/c2_retention.sp`` and ``benches/c2a_retention.sp`` hold each such state with the inputs at
the rails and read QN, not Q, because QN can drift a third of the supply before the output inverter
moves Q. Each state is reached by input edges, with RESET_B released at 1 ns and high from then on.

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
of them. The rows ``c2_retention`` and ``c2a_retention`` allow at most 0.05 at 125 C on the
extracted netlists. Both corners are run at that temperature, so typ_1p20V_25C stands for tt at
1.2 V and 125 C here. The decks use Gear integration with ``reltol=1e-5`` and cap the time step at a
500th of the hold.

You rerun the benches on the schematic with::

    signoff sim signoff/ihp_async.toml c2_retention --schematic
    signoff sim signoff/ihp_async.toml c2a_retention --schematic

and on the extracted netlists, after ``make views``, with::

    signoff run signoff/ihp_async.toml --only spec -v

Choosing the hold
~~~~~~~~~~~~~~~~~

The hold must be long enough that a cell without its keeper fails the row on leakage at both
corners. For C2 that cell is a copy of the project with ``tests/faults/c2_keeper_removed.patch``
applied, which removes nK and pK from the schematic and the layout. For C2A it is a copy with pKP,
pKQ, nKA and nKQ deleted from ``cells/C2A/netlist.tcl``, run on the schematic only. The table gives
``droop_share`` from ``signoff sim CONFIG c2_retention --at hold=10n,100n,1u,3u,10u,30u,100u``
(with ``--schematic`` for the C2A rows) on a copy of ``signoff/ihp_async.toml``, run on the working
tree over commit 8be128d. C2 was then drawn with its bridges gated by Q, before the bridge gate
inverter was added.

.. list-table:: droop_share against the hold, typ / slow
   :header-rows: 1

   * - hold
     - C2 extracted
     - C2 extracted, no keeper
     - C2A schematic
     - C2A schematic, no keeper
   * - 10 ns
     - 0.00062 / 0.00092
     - 0.094 / 0.072
     - 0.00040 / 0.00061
     - 0.064 / 0.070
   * - 1 us
     - 0.00054 / 0.00062
     - 0.292 / 0.099
     - 0.00028 / 0.00046
     - 0.215 / 0.092
   * - 10 us
     - 0.00054 / 0.00062
     - 0.969 / 0.444
     - 0.00028 / 0.00046
     - 0.823 / 0.350
   * - 30 us
     - 0.00054 / 0.00062
     - 0.969 / 0.815
     - 0.00028 / 0.00046
     - 0.883 / 0.653
   * - 100 us
     - 0.00054 / 0.00062
     - 0.969 / 0.976
     - 0.00028 / 0.00046
     - 0.883 / 0.931

Without the keeper, the last input edge leaves a step on the floating QN: 0.04 of the supply on the
schematic of C2 (under the limit, so a short hold does not catch the copy at all), 0.07 to 0.10 on
the extracted copy, and 0.06 to 0.08 in C2A. After the step, QN leaks towards a balance point a little
below VDD, whatever value it stored, and a stored zero gets there slowest at the slow corner. The hold
of 100 us is the shortest of the tried values at which the stored zero of every copy has leaked to
0.88 to 0.98 of the supply at both corners, more than 17 times the limit. With the keeper the figure
does not grow with the hold; its largest value is found at the start of the window, where QN is still
settling after the last edge. A run of either bench takes about one CPU-second at each corner.

Note that a floating stored one settles only 0.02 to 0.12 of the supply below VDD, so a C2 that loses
only pK is caught by the step of the last edge: 0.056 (typ) and 0.035 (slow) on the schematic, 0.147
and 0.146 extracted. Without only nK, the stored zero flipped (1.00 at both corners, schematic). C2A
gave 0.279 and 0.124 without its keeper pull-up, and 1.00 without its pull-down.

The keeper-removed fault
~~~~~~~~~~~~~~~~~~~~~~~~

The fault ``c2_keeper_removed`` of the locked ``signoff/ihp_async.limits.toml`` plants
``tests/faults/c2_keeper_removed.patch`` in a copy of the project, rebuilds C2 with
``make cell CELL=C2`` and must fail ``spec:c2_retention``. The patch removes nK and pK from
``cells/C2/netlist.tcl``, and their devices, their gate poly and the QK gate contact from
``cells/C2/layout.tcl``. The leads from m1, m2, n1 and n2 towards the bridges stay, open at their
ends, and the bridge gate inverter stays with QK open. The patched cells pass sign-off's drc, lvs
and pex and the kit's KLayout LVS. The figures
of the fault come from the sign-off run (``signoff run signoff/ihp_async.toml``) on the working tree
of the commit that gave the bridges their gate from QK, which found it caught by
``spec:c2_retention`` at 0.976 (slow) and 0.969 (typ), where the clean cell gave 0.00047 at both
corners.

MUTEX2
------

MUTEX2 has two outputs and a state on two internal nodes, so its Liberty carries
``statetable ("R1 R2", "IG1 IG2")``, in which a tie from no grant is ``X X``. The request-to-grant arcs
hold the other request low (``when : "!R2"``), and the hand-over arcs hold it high (``when : "R2"``).
The hand-over arcs are characterised with 1 fF on the other grant. A larger load on the grant that
rises slows the grant that falls, so these arcs are optimistic when both grants are loaded.
The grants do not feed back into the latch, so ``cells/MUTEX2/char.tcl`` names the latch nodes as
inner nodes (``inner {FB1 !G1 FB2 !G2}``). Each is pulled, like an output, to the inverse of its
grant until 0.2 ns into a run. The pull reaches the node as ``xdut.fb1`` of the extracted netlist.

Sign-off's logic check runs the vectors of MUTEX2's ``[[cell]]`` entry, which change one request at a
time and mark no step, so its arcs check reaches the hand-over arcs too (R1-G1@R2, R2-G1@R1, R1-G2@R2
and R2-G2@R1 in its report). Each is simulated again at one grid point, with the delay and the slew
within 5 % or 2 ps, at both corners, so the project keeps no second simulation of them.

.. list-table:: Hand-over arcs at 80 ps and 5 fF, ``views/lib`` as written at commit 8535b51
   :header-rows: 1

   * - arc
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - R1 falling to G1 falling, when R2
     - 111.0 ps
     - 159.7 ps
   * - R1 falling to G2 rising, when R2
     - 223.9 ps
     - 342.7 ps
   * - R2 falling to G1 rising, when R1
     - 223.9 ps
     - 342.7 ps
   * - R2 falling to G2 falling, when R1
     - 110.6 ps
     - 159.0 ps

Sign-off picks its own grid point for each arc. The hand-over delays it compared in ``.ci/run`` at
commit b9ef220 are below, each with a straight input ramp. Every slew item of the same arcs passed as
well.

.. list-table:: Hand-over delays in sign-off's arcs check, ``.ci/run`` at commit b9ef220
   :header-rows: 1

   * - arc
     - corner
     - slew, load
     - table
     - ngspice
   * - R1-G1@R2 fall
     - typ
     - 600 ps, 5 fF
     - 233.3 ps
     - 232.7 ps
   * - R2-G1@R1 rise
     - typ
     - 20 ps, 40 fF
     - 529.9 ps
     - 531.3 ps
   * - R1-G2@R2 rise
     - typ
     - 600 ps, 1 fF
     - 307.3 ps
     - 305.7 ps
   * - R2-G2@R1 fall
     - typ
     - 80 ps, 15 fF
     - 153.9 ps
     - 153.5 ps
   * - R1-G1@R2 fall
     - slow
     - 20 ps, 5 fF
     - 133.0 ps
     - 132.9 ps
   * - R2-G1@R1 rise
     - slow
     - 250 ps, 5 fF
     - 411.7 ps
     - 415.3 ps
   * - R1-G2@R2 rise
     - slow
     - 250 ps, 1 fF
     - 345.8 ps
     - 344.0 ps
   * - R2-G2@R1 fall
     - slow
     - 600 ps, 100 fF
     - 962.4 ps
     - 958.4 to 1036 ps over the side states

The quiet energy of R1 while G2 holds the grant is not compared. Sign-off's arcs notes list the
energy of R1 and R2 as not simulated, and the figure depends on what the floating stack node s1 last
held. The Liberty gives 0.50 fJ for a rise and fall at 80 ps, the first R1 pulse
after a hand-over draws 0.80 fJ and the next one 0.02 fJ (``benches/char_check/mutex2_quiet.sp``,
run by hand on the extracted netlist of 8535b51).

Resolution time constant
~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/mutex2.tcl`` fits tau to the grant delay against the logarithm of the request
separation, from 1e-17 s to 1e-13 s on each side of the balance. ``tools/tau_hand.tcl`` works out
tau from the small-signal values of the latch at its balance point instead. It holds both requests
high and sweeps FB1 with FB2 tied to it by a unity-gain source, and takes the balance voltage where
the two sources together deliver no current. It then holds both nodes there with separate sources,
drives FB1 with a unit AC source at 1 MHz and reads the admittances. The output conductance go and
the node capacitance C11 (with FB2 held) are the real and imaginary parts of the current into FB1. The
transconductance gm and the coupling capacitance C12 come from the current that holds FB2. The two
nodes swing in opposite directions, so the coupling counts once more::

    tau = (C11 + C12) / (gm - go)

``make check-tau`` runs it on ``build/extracted/MUTEX2.spice`` at both corners after sign-off and
fails when the fitted tau of a corner, read from the bench's ``command.log``, is more than 1.2 times
the hand figure or less than the hand figure divided by 1.2. A factor of 2 either way fails.

.. list-table:: Tau, ``signoff run signoff/ihp_async.toml`` and ``make check-tau`` in .ci/run at commit 8535b51
   :header-rows: 1

   * - corner
     - balance voltage
     - gm
     - go
     - C11
     - C12
     - hand tau
     - fitted tau
   * - typ
     - 0.606 V
     - 232.5 uS
     - 8.9 uS
     - 7.51 fF
     - 3.07 fF
     - 47.3 ps
     - 45.8 ps
   * - slow
     - 0.547 V
     - 120.1 uS
     - 4.5 uS
     - 7.30 fF
     - 2.90 fF
     - 88.3 ps
     - 85.7 ps

The hand figure lies 3 % above the fit at both corners. Counting C11 alone, without the coupling,
gives 33.6 ps at typ, 27 % under the fit. The bench balanced at a separation of 94.7 fs (typ) and
110.0 fs (slow), R2 after R1, from the asymmetry of the drawn cell.
