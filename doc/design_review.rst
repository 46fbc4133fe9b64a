Design review
=============

Each finding of the first review of the plan is listed with its severity and the test or run that will
cover it. No part is built yet, so every finding is open.

===== ======== ================================================ ========================================
id    severity failing case                                     covered by
===== ======== ================================================ ========================================
R1    critical pins placed by direction break stacking          open: ARRAY_C2 DRC and LVS, release 1
R2    critical the ring holds no token after reset              open: ring bench, release 2
R3    high     the macro's supply stays in pieces               open: FIFO8X4 LVS, release 2
R4    critical CI time far over 60 minutes                      open: timed CI run, release 1
R5    critical FIFO8X4 characterised like a leaf cell           open: fifo stage time, release 2
R6    high     each fault rebuilds every view                   open: faults check time, release 1
R7    high     one configuration holds every part               open: per-configuration times, release 1
R8    medium   too many flow runs for the kit equivalents       open: kit_equiv stage time, release 2
R9    high     kit_equiv lacks a fast corner                    open: kit_equiv at three corners
R10   medium   the flow buffers and repairs the kit equivalents open: netlist-equality test, release 2
R11   high     MUTEX2's logic check raises both requests        open: logic:MUTEX2, release 1
R12   high     the cut filter node floats                       open: spec on the patched copy, release 1
R13   medium   CSTORE written through one data path             open: upset study tests, release 3
R14   low      tracks off the technology LEF's Metal2 grid      tests/template.test, with the block's
                                                                routing check in release 2
R15   medium   faults locked before their parts existed         open: the lock after each part lands
===== ======== ================================================ ========================================
