.. Written by tools/datasheet.tcl from views/lib/ihp_async_typ_1p20V_25C.lib and views/lib/ihp_async_slow_1p08V_125C.lib; do not edit.

C2A
===

C2A is an asymmetric C-element with A as its common input and P as its plus-only input. Q rises when
A and P are both high and falls when A falls, whatever P is, so P acts on the rising edge only. The
cell has no reset, because A low clears it. Its keeper's pull-up is cut by P and its pull-down by A,
so no input edge fights it. The cell is a slice 3.36 um wide and 7.56 um high, with an area of 25.40
um2.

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
     - 4.26
     - 4.16
   * - P
     - input
     - 3.63
     - 3.57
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
     - make char at commit 7ed6dd8
   * - slow
     - slow_1p08V_125C
     - 1.08 V, 125 C
     - ``views/lib/ihp_async_slow_1p08V_125C.lib``
     - make char at commit 7ed6dd8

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
     - 111.4
     - 232.8
     - 162.7
     - 352.8
   * - A to Q falling
     - 111.4
     - 219.2
     - 160.2
     - 340.6
   * - P to Q rising
     - 117.8
     - 239.7
     - 175.6
     - 365.6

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
     - 43.4
     - 213.5
     - 67.0
     - 330.3
   * - A to Q falling
     - 37.7
     - 178.3
     - 61.2
     - 297.2
   * - P to Q rising
     - 43.3
     - 213.6
     - 66.9
     - 330.4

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
     - 5.07
     - 5.41
     - 4.21
     - 4.42
   * - A to Q falling
     - 9.84
     - 9.92
     - 8.03
     - 8.12
   * - P to Q rising
     - 5.76
     - 6.17
     - 4.73
     - 4.91

Input edges that leave the outputs unchanged draw the energy below at an input slew of 80 ps. A
negative energy means that the edge returned charge to VDD.

.. list-table::
   :header-rows: 1

   * - edge
     - typ (fJ)
     - slow (fJ)
   * - A rising
     - -1.53
     - -1.19
   * - A falling
     - 2.03
     - 1.60
   * - P rising
     - -1.00
     - -0.80
   * - P falling
     - 1.04
     - 0.83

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
     - 99.1
     - 81.5
     - 116.4
   * - slow
     - 473.1
     - 423.8
     - 515.3
