.. Written by tools/datasheet.tcl from views/lib/ihp_async_typ_1p20V_25C.lib and views/lib/ihp_async_slow_1p08V_125C.lib; do not edit.

C2A
===

C2A is an asymmetric C-element with A as its common input and P as its plus-only input. Q rises when
A and P are both high and falls when A falls, whatever P is, so P acts on the rising edge only. The
cell has no reset, because A low clears it. The cell is a slice 3.36 um wide and 7.56 um high, with
an area of 25.40 um2.

.. image:: C2A.png
   :alt: Layout of C2A

The picture is drawn from ``build/gds/C2A.gds`` by ``tools/layout_picture.py`` in the kit's layer
colours.

Function
--------

Q is driven from the internal node IQ. The next value of Q is given by the state table below, in
which x stands for any value and "holds" means that Q keeps its value.

.. list-table::
   :header-rows: 1

   * - A
     - P
     - Q
   * - 0
     - x
     - 0
   * - 1
     - 1
     - 1
   * - 1
     - 0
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
     - 2.95
     - 2.85
   * - P
     - input
     - 1.52
     - 1.47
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
     - make char at commit cce23b4
   * - slow
     - slow_1p08V_125C
     - 1.08 V, 125 C
     - ``views/lib/ihp_async_slow_1p08V_125C.lib``
     - make char at commit cce23b4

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
     - 135.0
     - 277.7
     - 199.1
     - 421.0
   * - A to Q falling
     - 143.2
     - 291.3
     - 197.5
     - 430.9
   * - P to Q rising
     - 134.3
     - 277.2
     - 202.5
     - 424.4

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
     - 49.9
     - 225.9
     - 76.9
     - 348.2
   * - A to Q falling
     - 45.3
     - 196.6
     - 71.5
     - 321.0
   * - P to Q rising
     - 49.8
     - 225.9
     - 76.9
     - 348.2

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
     - 10.54
     - 16.24
     - 8.35
     - 12.42
   * - A to Q falling
     - 19.51
     - 30.10
     - 14.19
     - 21.52
   * - P to Q rising
     - 11.47
     - 17.16
     - 9.20
     - 13.26

Input edges that leave the outputs unchanged draw the energy below at an input slew of 80 ps. A
negative energy means that the edge returned charge to VDD.

.. list-table::
   :header-rows: 1

   * - edge
     - typ (fJ)
     - slow (fJ)
   * - A rising
     - -1.51
     - -1.16
   * - A falling
     - 2.00
     - 1.56
   * - P rising
     - -0.02
     - -0.01
   * - P falling
     - 0.03
     - 0.03

Leakage
-------

Leakage is taken over the 5 states that the cell can hold.

.. list-table::
   :header-rows: 1

   * - corner
     - mean (pW)
     - least (pW)
     - greatest (pW)
   * - typ
     - 114.4
     - 87.3
     - 143.6
   * - slow
     - 554.3
     - 454.2
     - 624.4
