Slice template
==============

A slice is two kit rows high (7.56 um) with the upper row mirrored about y = 3.78 um, so VSS runs along
both horizontal edges and VDD along the centre line. Slices therefore stack without flipping, and a
Metal2 wire on a track crosses every slice edge at the same x. The values below are held in
``tech/template.tcl`` and read by every generator. They were fixed by drawing C2 and ARRAY_C2 clean in
the kit's DRC and LVS (``signoff run signoff/ihp_async.toml``). The lower row is given, and the upper
row is its mirror image.

Outline
-------

============== ===================== ====================================================================
value          setting               reason
============== ===================== ====================================================================
width          multiple of 0.48 um   the kit's CoreSite width and the Metal2 pitch of the technology LEF
height         7.56 um               two CoreSite rows
bit column     2.88 um               first guess for one DATALAT bit, not drawn yet
power column   x = 0 to 0.48 um      kept free of Metal2 and Metal3 for a strap and its via stack
============== ===================== ====================================================================

Rails, ties and wells
---------------------

============== ===================== ====================================================================
value          setting               reason
============== ===================== ====================================================================
VSS rail       Metal1, y = 0 to 0.36 covers the ptap contacts, and two abutted slices make one 0.72 um
                                     rail
ptap1          Activ y = 0.11 to     under the VSS rail in every slice, 0.19 um inside each side edge so
               0.41, x inset 0.19    that the pSD of two abutted taps keeps the 0.31 um pSD space
VDD rail       Metal1, 0.48 um on    covers the ntap contacts
               y = 3.78
ntap1          Activ y = 3.63 to     0.24 um inside each side edge for the NWell enclosure of the tie
               3.93, x inset 0.24    (NW.e), because the NWell ends at the slice edge
NWell          y = 1.97 to 5.59,     one band over both PMOS rows, 0.31 um beyond the PMOS diffusion
               full width
============== ===================== ====================================================================

Device bands
------------

============== ===================== ====================================================================
value          setting               reason
============== ===================== ====================================================================
NMOS band      y = 0.96 to 1.66      0.31 um below the NWell and clear of the gate pad row under it
PMOS band      y = 2.28 to 3.28      0.31 um inside the NWell, with 0.35 um of Activ space to the ntap
gate pad row   Metal1 y = 0.54 to    poly contacts under the NMOS band, 0.18 um from the VSS rail and
               0.85                  from the NMOS source and drain strips
============== ===================== ====================================================================

Devices are placed by the kit's generators (``magic::gencell sg13g2::sg13_lv_nmos`` and
``sg13_lv_pmos``) with no gate contact and no vias, so the slice procedures draw every contact, pad and
via. A narrower device in a band is aligned to the band edge that faces its gate pads or rail.

Tracks
------

Vertical Metal2 tracks lie on x = 0.48 k and never on a slice's own left or right edge, so a track meets
the same track of the neighbour above and below. Pins are placed by channel: the bottom edge carries a
slice's inputs and the top edge its outputs, and RESET_B is a feed-through with a pin on both edges.
The request track is k = 2, the acknowledge track k = 3 and the reset track k = 4.

Two horizontal Metal3 link tracks (EN on y = 2.52 um and ENR on y = 3.00 um) are kept for signals
between side-by-side slices, so a slice keeps its own Metal3 at least 0.21 um from them. C2 uses Metal3
below them (y = 0.20, 1.41 and 2.00 um) and in its upper pad row (y = 6.87 um).

A strap in the power column is 0.20 um wide and centred on x = 0.24 um, so a slice keeps its own Metal2
right of x = 0.55 um. ARRAY_C2 and ARRAY_C2A check this, because they carry such straps.

Composed slices
---------------

STG places the C2 and C2A slices as its cores and draws only a strip of its own beside them. It frames
that strip alone, because tap contacts painted again over a placed slice make Magic cut them out of
step with the slice's own (ContBar errors in the kit's deck). The latch core is placed upside down,
which the template allows, because both VSS rails, the NWell band and the taps are symmetric about
y = 3.78 um. Wiring between the cores runs on Metal3 between the cores' own Metal3, on Metal4 where
it must cross a core's Metal3 and clear of the C2 Metal4 strap over the VDD rail, and on Metal5 for
AIN, which crosses the whole cell. A composed slice saves only its own cell and its own device cells,
so the placed slices keep the files that their own runs wrote.
