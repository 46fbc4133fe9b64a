.. Written by tools/datasheet.tcl from views/lib/ihp_async_typ_1p20V_25C.lib and views/lib/ihp_async_slow_1p08V_125C.lib; do not edit.

C2
==

C2 is a Muller C-element with an active-low reset. Q rises when A and B are both high, falls when
both are low, and holds its value while they differ. RESET_B low clears Q whatever A and B are. It
is a symmetric static C-element, whose keeper is two bridges that turn on only while the paths they
join hold the stored value, so no input edge fights it. The bridges take their gate from a small
inverter on QN rather than from Q, so a load on Q does not lengthen the least RESET_B pulse. The
cell is a slice 4.32 um wide and 7.56 um high, with an area of 32.66 um2.

.. image:: C2.png
   :alt: Layout of C2

The picture is drawn from ``build/gds/C2.gds`` by ``tools/layout_picture.py`` in the kit's layer
colours.

Function
--------

Q is driven from the internal node IQ. The next value of Q is given by the state table below, in
which x stands for any value and "holds" means that Q keeps its value.

.. list-table::
   :header-rows: 1

   * - A
     - B
     - RESET_B
     - Q
   * - x
     - x
     - 0
     - 0
   * - 1
     - 1
     - 1
     - 1
   * - 0
     - 0
     - 1
     - 0
   * - 1
     - 0
     - 1
     - holds
   * - 0
     - 1
     - 1
     - holds

Pins
----

The capacitance of an input is the mean of its rising and falling capacitance.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - typ capacitance (fF)
     - slow capacitance (fF)
   * - A
     - input
     - 3.08
     - 3.00
   * - B
     - input
     - 3.14
     - 3.06
   * - RESET_B
     - input
     - 3.51
     - 3.42
   * - Q
     - output
     -
     -
   * - VDD
     - power
     -
     -
   * - VSS
     - ground
     -
     -

Characterisation
----------------

Every figure on this page is read from the Liberty file of its corner. ``make char`` writes these
files by running ``char/char.tcl`` and then ``char/liberty.tcl`` on the netlist extracted by
``signoff extract``.

.. list-table::
   :header-rows: 1

   * - corner
     - name
     - conditions
     - Liberty file
     - run
   * - typ
     - typ_1p20V_25C
     - 1.20 V, 25 C
     - ``views/lib/ihp_async_typ_1p20V_25C.lib``
     - make char at commit 6b2a07c
   * - slow
     - slow_1p08V_125C
     - 1.08 V, 125 C
     - ``views/lib/ihp_async_slow_1p08V_125C.lib``
     - make char at commit 6b2a07c

Delay is measured from 50 % of the input swing to 50 % of the output swing, and slew from 20 % to 80
%. Figures are taken at an input slew of 80 ps with loads of 5 fF and 40 fF. These are points of the
Liberty tables, so no figure is interpolated.

Delay
-----

.. list-table::
   :header-rows: 1

   * - arc
     - typ, 5 fF (ps)
     - typ, 40 fF (ps)
     - slow, 5 fF (ps)
     - slow, 40 fF (ps)
   * - A to Q rising
     - 147.0
     - 277.0
     - 225.2
     - 429.6
   * - A to Q falling
     - 154.9
     - 253.9
     - 232.5
     - 394.8
   * - B to Q rising
     - 147.0
     - 277.6
     - 225.2
     - 430.5
   * - B to Q falling
     - 154.4
     - 253.4
     - 231.8
     - 394.1
   * - RESET_B to Q falling (clear)
     - 214.8
     - 323.1
     - 326.5
     - 503.9
   * - RESET_B to Q rising, when ``A&B``
     - 154.4
     - 284.8
     - 241.7
     - 446.6

Output slew
-----------

.. list-table::
   :header-rows: 1

   * - arc
     - typ, 5 fF (ps)
     - typ, 40 fF (ps)
     - slow, 5 fF (ps)
     - slow, 40 fF (ps)
   * - A to Q rising
     - 52.2
     - 215.6
     - 82.5
     - 334.3
   * - A to Q falling
     - 47.1
     - 146.2
     - 75.6
     - 239.9
   * - B to Q rising
     - 52.1
     - 215.5
     - 82.4
     - 334.2
   * - B to Q falling
     - 47.1
     - 146.2
     - 75.6
     - 239.9
   * - RESET_B to Q falling (clear)
     - 60.8
     - 154.9
     - 99.5
     - 254.1
   * - RESET_B to Q rising, when ``A&B``
     - 52.2
     - 215.4
     - 82.4
     - 334.1

Recovery, removal and pulse width
---------------------------------

A pin must change at least the recovery time before the edge of its related pin, or at least the
removal time after it. A negative removal time means that the change may come that much before the
edge. Figures are given for equal slews on both pins. Each figure is the larger of two searches, one
with the smallest and one with the largest load of the delay tables on the output.

.. list-table::
   :header-rows: 1

   * - pin
     - check
     - related pin
     - typ, 20 ps (ps)
     - typ, 600 ps (ps)
     - slow, 20 ps (ps)
     - slow, 600 ps (ps)
   * - RESET_B rising
     - recovery
     - A falling
     - 150.4
     - 617.7
     - 245.6
     - 724.6
   * - RESET_B rising
     - removal
     - A falling
     - -69.3
     - -284.7
     - -108.9
     - -418.0
   * - RESET_B rising
     - recovery
     - B falling
     - 156.2
     - 617.7
     - 254.4
     - 726.1
   * - RESET_B rising
     - removal
     - B falling
     - -69.3
     - -286.1
     - -108.9
     - -420.9
   * - RESET_B low
     - least pulse width
     -
     - 145.4
     - 541.5
     - 228.3
     - 718.1

Energy
------

Energy is drawn from VDD by one output edge, less leakage and less the charge of the load on a
rising output.

.. list-table::
   :header-rows: 1

   * - arc
     - typ, 5 fF (fJ)
     - typ, 40 fF (fJ)
     - slow, 5 fF (fJ)
     - slow, 40 fF (fJ)
   * - A to Q rising
     - 7.31
     - 7.60
     - 5.96
     - 6.12
   * - A to Q falling
     - 11.46
     - 11.69
     - 9.17
     - 9.33
   * - B to Q rising
     - 7.39
     - 7.82
     - 6.03
     - 6.30
   * - B to Q falling
     - 11.38
     - 11.61
     - 9.10
     - 9.26
   * - RESET_B to Q falling
     - 14.21
     - 14.44
     - 11.27
     - 11.52
   * - RESET_B to Q rising, when ``A&B``
     - 7.80
     - 8.08
     - 6.35
     - 6.55

Input edges that leave the outputs unchanged draw the energy below at an input slew of 80 ps. A
negative energy means that the edge returned charge to VDD.

.. list-table::
   :header-rows: 1

   * - edge
     - typ (fJ)
     - slow (fJ)
   * - A rising
     - -0.76
     - -0.60
   * - A falling
     - 1.33
     - 1.05
   * - B rising
     - -0.72
     - -0.57
   * - B falling
     - 1.25
     - 0.99
   * - RESET_B rising
     - -1.03
     - -0.82
   * - RESET_B falling
     - 1.04
     - 0.82

Leakage
-------

Leakage is taken over the 10 states that the cell can hold.

.. list-table::
   :header-rows: 1

   * - corner
     - mean (pW)
     - least (pW)
     - greatest (pW)
   * - typ
     - 132.2
     - 110.3
     - 151.8
   * - slow
     - 563.2
     - 430.9
     - 643.3
