.. Written by tools/datasheet.tcl from views/lib/ihp_async_typ_1p20V_25C.lib and views/lib/ihp_async_slow_1p08V_125C.lib; do not edit.

C2
==

C2 is a Muller C-element with an active-low reset. Q rises when A and B are both high, falls when
both are low, and holds its value while they differ. RESET_B low clears Q whatever A and B are. The
cell is a slice 3.84 um wide and 7.56 um high, with an area of 29.03 um2.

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
     - 2.81
     - 2.72
   * - B
     - input
     - 2.78
     - 2.67
   * - RESET_B
     - input
     - 4.49
     - 4.36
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
     - make char at commit 08c519a
   * - slow
     - slow_1p08V_125C
     - 1.08 V, 125 C
     - ``views/lib/ihp_async_slow_1p08V_125C.lib``
     - make char at commit 08c519a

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
     - 198.9
     - 368.3
     - 316.6
     - 584.6
   * - A to Q falling
     - 218.1
     - 392.8
     - 316.1
     - 586.4
   * - B to Q rising
     - 200.9
     - 370.4
     - 322.7
     - 590.4
   * - B to Q falling
     - 216.5
     - 391.5
     - 318.2
     - 588.4
   * - RESET_B to Q falling (clear)
     - 117.3
     - 225.3
     - 169.6
     - 349.9
   * - RESET_B to Q rising, when ``A&B``
     - 206.1
     - 374.4
     - 333.5
     - 598.5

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
     - 63.0
     - 238.9
     - 98.3
     - 368.2
   * - A to Q falling
     - 62.5
     - 216.2
     - 97.2
     - 348.2
   * - B to Q rising
     - 63.0
     - 238.9
     - 98.3
     - 368.3
   * - B to Q falling
     - 62.6
     - 216.3
     - 97.2
     - 348.2
   * - RESET_B to Q falling (clear)
     - 41.4
     - 180.5
     - 66.7
     - 300.9
   * - RESET_B to Q rising, when ``A&B``
     - 63.0
     - 238.8
     - 98.2
     - 368.2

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
     - 141.6
     - 792.0
     - 232.4
     - 901.9
   * - RESET_B rising
     - removal
     - A falling
     - -106.0
     - -664.1
     - -174.8
     - -766.6
   * - RESET_B rising
     - recovery
     - B falling
     - 144.5
     - 770.0
     - 239.8
     - 882.8
   * - RESET_B rising
     - removal
     - B falling
     - -106.0
     - -626.0
     - -176.3
     - -734.4
   * - RESET_B low
     - least pulse width
     -
     - 52.7
     - 207.8
     - 75.1
     - 321.0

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
     - 14.26
     - 21.45
     - 11.88
     - 17.41
   * - A to Q falling
     - 19.05
     - 27.05
     - 14.32
     - 19.92
   * - B to Q rising
     - 13.68
     - 20.84
     - 11.50
     - 16.98
   * - B to Q falling
     - 19.57
     - 27.57
     - 14.79
     - 20.38
   * - RESET_B to Q rising
     - 13.12
     - 20.08
     - 11.10
     - 16.37
   * - RESET_B to Q falling
     - 13.47
     - 13.45
     - 10.86
     - 10.89

Input edges that leave the outputs unchanged draw the energy below at an input slew of 80 ps. A
negative energy means that the edge returned charge to VDD.

.. list-table::
   :header-rows: 1

   * - edge
     - typ (fJ)
     - slow (fJ)
   * - A rising
     - -0.91
     - -0.70
   * - A falling
     - 1.16
     - 0.91
   * - B rising
     - -1.35
     - -1.04
   * - B falling
     - 1.36
     - 1.05
   * - RESET_B rising
     - -2.15
     - -1.68
   * - RESET_B falling
     - 2.15
     - 1.69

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
     - 144.3
     - 98.8
     - 215.9
   * - slow
     - 641.9
     - 424.7
     - 1181.4
