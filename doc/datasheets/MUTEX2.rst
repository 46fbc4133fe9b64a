.. Written by tools/datasheet.tcl from views/lib/ihp_async_typ_1p20V_25C.lib, views/lib/ihp_async_slow_1p08V_125C.lib, and build/signoff/ihp_async/spec/mutex2; do not edit.

MUTEX2
======

MUTEX2 is a mutual-exclusion element for two requests. G1 follows R1 and G2 follows R2, except that
while both requests are high only one grant is high, and that grant stays high until its own request
falls. It is a cross-coupled NAND2 latch on the nodes FB1 and FB2 with a metastability filter on
each side. The PMOS of each grant is sourced from the other latch node, so a grant rises only once
the latch has resolved by more than a PMOS threshold. The cell is a slice 3.84 um wide and 7.56 um
high, with an area of 29.03 um2.

.. image:: MUTEX2.png
   :alt: Layout of MUTEX2

The picture is drawn from ``build/gds/MUTEX2.gds`` by ``tools/layout_picture.py`` in the kit's layer
colours.

Function
--------

G1 and G2 are driven from the internal nodes IG1 and IG2 respectively. The next values of G1 and G2
are given by the state table below, in which x stands for any value and "holds" means that an output
keeps its value. X marks a tie between G1 and G2. The winner is not a logic function of the inputs
and is decided by the transistors, as described under Metastability below.

.. list-table::
   :header-rows: 1

   * - R1
     - R2
     - G1 before
     - G2 before
     - G1
     - G2
   * - 0
     - 0
     - x
     - x
     - 0
     - 0
   * - 1
     - 0
     - x
     - x
     - 1
     - 0
   * - 0
     - 1
     - x
     - x
     - 0
     - 1
   * - 1
     - 1
     - 0
     - 0
     - X
     - X
   * - 1
     - 1
     - 1
     - 0
     - holds
     - holds
   * - 1
     - 1
     - 0
     - 1
     - holds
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
   * - R1
     - input
     - 2.77
     - 2.67
   * - R2
     - input
     - 2.78
     - 2.68
   * - G1
     - output
     -
     -
   * - G2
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
   * - R1 to G1 rising, when ``!R2``
     - 164.1
     - 490.1
     - 248.3
     - 766.3
   * - R1 to G1 falling, when ``!R2``
     - 108.8
     - 240.3
     - 156.3
     - 377.9
   * - R1 to G1 falling, when ``R2``
     - 111.0
     - 260.1
     - 159.7
     - 409.8
   * - R2 to G1 rising, when ``R1``
     - 223.9
     - 555.2
     - 342.7
     - 869.0
   * - R2 to G2 rising, when ``!R1``
     - 163.6
     - 489.5
     - 247.4
     - 765.3
   * - R2 to G2 falling, when ``!R1``
     - 108.5
     - 239.9
     - 155.9
     - 377.4
   * - R1 to G2 rising, when ``R2``
     - 223.9
     - 554.8
     - 342.7
     - 868.3
   * - R2 to G2 falling, when ``R1``
     - 110.6
     - 259.5
     - 159.0
     - 408.9

The hand-over arcs are characterised with 1 fF on the other grant. A larger load on the grant that
rises slows the grant that falls, so these arcs are optimistic when both grants are loaded.

Output slew
-----------

.. list-table::
   :header-rows: 1

   * - arc
     - typ, 5 fF (ps)
     - typ, 40 fF (ps)
     - slow, 5 fF (ps)
     - slow, 40 fF (ps)
   * - R1 to G1 rising, when ``!R2``
     - 91.9
     - 549.0
     - 144.7
     - 862.9
   * - R1 to G1 falling, when ``!R2``
     - 39.9
     - 213.3
     - 65.0
     - 357.6
   * - R1 to G1 falling, when ``R2``
     - 42.9
     - 226.6
     - 69.9
     - 379.0
   * - R2 to G1 rising, when ``R1``
     - 91.6
     - 549.0
     - 144.3
     - 862.9
   * - R2 to G2 rising, when ``!R1``
     - 91.8
     - 549.0
     - 144.6
     - 862.8
   * - R2 to G2 falling, when ``!R1``
     - 39.9
     - 213.3
     - 64.9
     - 357.6
   * - R1 to G2 rising, when ``R2``
     - 91.6
     - 549.0
     - 144.2
     - 862.8
   * - R2 to G2 falling, when ``R1``
     - 42.5
     - 226.8
     - 69.4
     - 379.4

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
   * - R1 to G1 rising, when ``!R2``
     - 6.32
     - 6.39
     - 5.22
     - 4.41
   * - R1 to G1 falling, when ``!R2``
     - 8.01
     - 7.92
     - 6.43
     - 6.41
   * - R1 to G1 falling, when ``R2``
     - 19.25
     - 19.62
     - 15.57
     - 15.85
   * - R2 to G1 rising, when ``R1``
     - 17.49
     - 17.90
     - 14.16
     - 13.31
   * - R2 to G2 rising, when ``!R1``
     - 6.32
     - 6.39
     - 5.22
     - 4.41
   * - R2 to G2 falling, when ``!R1``
     - 7.93
     - 7.84
     - 6.36
     - 6.34
   * - R1 to G2 rising, when ``R2``
     - 17.64
     - 18.02
     - 14.28
     - 13.41
   * - R2 to G2 falling, when ``R1``
     - 19.09
     - 19.46
     - 15.44
     - 15.72

Input edges that leave the outputs unchanged draw the energy below at an input slew of 80 ps. A
negative energy means that the edge returned charge to VDD.

.. list-table::
   :header-rows: 1

   * - edge
     - typ (fJ)
     - slow (fJ)
   * - R1 rising
     - -1.46
     - -1.12
   * - R1 falling
     - 1.96
     - 1.52
   * - R2 rising
     - -1.47
     - -1.12
   * - R2 falling
     - 1.96
     - 1.53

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
     - 201.4
     - 181.4
     - 208.7
   * - slow
     - 973.6
     - 568.7
     - 1110.7

Metastability
-------------

Simultaneous requests are judged by the bench ``benches/mutex2.tcl`` and not by the logic check,
which raises the requests one at a time. Sign-off runs the bench at every corner. It searches for
the separation of the two requests at which the latch balances and then times the winning grant at
separations on both sides of the balance.

While the latch is metastable, FB1 and FB2 stay close together and both grants stay low, because the
PMOS of each grant is sourced from the other latch node. A grant rises only once the latch has
resolved, so a slow decision delays the winning grant. The losing grant can still lift a little
while the latch nodes part.

Tau is the time constant of the resolution, fitted to the grant delay against the logarithm of the
separation on each side of the balance. The larger of the two sides is given. The balance is the
time by which R2 follows R1 at the tie. The exclusive share is the highest level that the lower of
the two grants reaches in any run, so it shows how close the grants come to being high together
while both requests rise. In a hand-over the grant that falls overlaps the grant that rises for a
time set by its own load. The filter share is the highest level that a losing grant reaches. Both
shares are given in % of the supply of their corner.

.. list-table::
   :header-rows: 1

   * - corner
     - tau (ps)
     - balance (fs)
     - exclusive share (% of VDD)
     - filter share (% of VDD)
     - run
   * - typ
     - 45.8
     - 94.75
     - 0.79
     - 0.79
     - make signoff at commit 8535b51
   * - slow
     - 85.7
     - 110
     - 0.79
     - 0.79
     - make signoff at commit 8535b51

The figures are the lines ``tau_ps``, ``balance_fs``, ``exclusive_share``, and ``filter_share`` of
the ``command.log`` of each corner in ``build/signoff/ihp_async/spec/mutex2``.
