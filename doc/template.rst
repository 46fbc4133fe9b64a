Slice template
==============

A slice is two kit rows high (7.56 um) with the upper row mirrored, so VSS runs along both horizontal
edges and VDD along the centre line at y = 3.78 um. The values below are held in ``tech/template.tcl``
and read by every generator. They are a first proposal and will be fixed when C2 is drawn.

============== ========== ==================================================================
value          setting    reason
============== ========== ==================================================================
width grid     0.48 um    the kit's CoreSite width and the Metal2 pitch of the technology LEF
height         7.56 um    two CoreSite rows
VSS rail       0.38 um    inside each edge, so a ptap1 contact with its Activ enclosure fits
VDD rail       0.48 um    centred on y = 3.78 um, with an ntap1 strip under it
NWell          1.95 to    one band, so a PMOS Activ edge sits 0.31 um inside it in both rows
               5.61 um
power column   0.48 um    kept free of Metal2 and Metal3 for a strap and its via stack
tracks         x = 0.48 k never on a slice edge, and the first usable track is k = 2
============== ========== ==================================================================
