.. Written by tools/datasheet.tcl from views/lib/ihp_async_typ_1p20V_25C.lib and views/lib/ihp_async_slow_1p08V_125C.lib; do not edit.

C2
==

C2 is a Muller C-element with an active-low reset. Q rises when A and B are both high, falls when
both are low, and holds its value while they differ. RESET_B low clears Q whatever A and B are. It
is a symmetric static C-element, whose keeper is two bridges that Q turns on only while the paths
they join hold the stored value, so no input edge fights it. The cell is a slice 4.32 um wide and
7.56 um high, with an area of 32.66 um2.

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
     - 2.99
   * - B
     - input
     - 3.14
     - 3.05
   * - RESET_B
     - input
     - 3.51
     - 3.41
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
     - make char at commit 8535b51
   * - slow
     - slow_1p08V_125C
     - 1.08 V, 125 C
     - ``views/lib/ihp_async_slow_1p08V_125C.lib``
     - make char at commit 8535b51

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
     - 139.2
     - 263.5
     - 211.7
     - 406.0
   * - A to Q falling
     - 142.2
     - 232.6
     - 213.0
     - 361.9
   * - B to Q rising
     - 139.5
     - 264.3
     - 212.1
     - 407.4
   * - B to Q falling
     - 142.4
     - 232.9
     - 213.3
     - 362.4
   * - RESET_B to Q falling (clear)
     - 198.0
     - 296.1
     - 300.6
     - 461.7
   * - RESET_B to Q rising, when ``A&B``
     - 146.7
     - 271.6
     - 228.4
     - 423.7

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
     - 51.5
     - 219.3
     - 80.6
     - 340.0
   * - A to Q falling
     - 42.5
     - 146.8
     - 68.1
     - 242.0
   * - B to Q rising
     - 51.4
     - 219.3
     - 80.5
     - 339.9
   * - B to Q falling
     - 42.4
     - 146.8
     - 68.0
     - 242.0
   * - RESET_B to Q falling (clear)
     - 55.9
     - 155.8
     - 90.5
     - 256.0
   * - RESET_B to Q rising, when ``A&B``
     - 51.4
     - 219.2
     - 80.4
     - 339.9

Recovery, removal and pulse width
---------------------------------

A pin must change at least the recovery time before the edge of its related pin, or at least the
removal time after it. A negative removal time means that the change may come that much before the
edge. Figures are given for equal slews on both pins.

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
     - 91.8
     - 601.6
     - 140.1
     - 704.1
   * - RESET_B rising
     - removal
     - A falling
     - -63.5
     - -262.7
     - -98.6
     - -391.6
   * - RESET_B rising
     - recovery
     - B falling
     - 90.3
     - 600.1
     - 138.7
     - 702.6
   * - RESET_B rising
     - removal
     - B falling
     - -63.5
     - -264.2
     - -97.2
     - -394.5
   * - RESET_B low
     - least pulse width
     -
     - 132.7
     - 516.1
     - 205.9
     - 682.0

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
     - 5.74
     - 6.15
     - 4.70
     - 4.91
   * - A to Q falling
     - 9.87
     - 10.11
     - 7.91
     - 8.09
   * - B to Q rising
     - 5.83
     - 6.38
     - 4.78
     - 5.11
   * - B to Q falling
     - 9.77
     - 10.06
     - 7.83
     - 8.04
   * - RESET_B to Q falling
     - 12.55
     - 12.90
     - 9.97
     - 10.30
   * - RESET_B to Q rising, when ``A&B``
     - 6.25
     - 6.70
     - 5.10
     - 5.40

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
     - -0.74
     - -0.58
   * - B falling
     - 1.25
     - 0.98
   * - RESET_B rising
     - -1.03
     - -0.82
   * - RESET_B falling
     - 1.03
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
     - 113.9
     - 88.3
     - 138.2
   * - slow
     - 476.6
     - 392.7
     - 605.0
