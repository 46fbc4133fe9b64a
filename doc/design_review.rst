Design review
=============

This table lists every finding of the design review of the plan, R1 to R48, with its severity, the
failing case, the fix that the plan took and the test or run that covers it. A finding whose part is not
built yet is marked open, with the release or part that will cover it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 30 28

   * - id
     - severity
     - failing case
     - fix in the plan
     - covered by
   * - R1
     - critical
     - Pins placed by direction make a stack of STG slices pass the acknowledge the wrong way, so LVS of
       any stack fails. RESET_B reached only the bottom stage.
     - Pins are placed by channel, with the input channel (RIN, D, AIN) on the bottom edge and the
       output channel (ROUT, Q, AOUT) on the top edge. RESET_B is a feed-through on both edges.
     - For C2, ``ARRAY_C2`` is DRC and LVS clean in ``signoff run signoff/ihp_async.toml``, with
       RESET_B on both edges. ``ARRAY_STG`` stacks two STG slices, ROUT on RIN and AIN of the upper on
       AOUT of the lower, with RESET_B fed through. It passes drc and lvs (94 devices and 11 ports
       match) in the sign-off run in CI of 5af7706, and ``make klvs`` in the same run.
   * - R2
     - critical
     - Every STG was empty after reset and DATALAT had no reset, so RING8 held no token and the words of
       any token were undefined.
     - STGF (reset full) and a DATALAT clear are added. RING8 is its own cell with STGF in K stated
       positions, and its bench checks the words against the sequence from the reset word. The kit
       ring uses sg13g2_dlhrq_1 with the same K, word and resets.
     - Open. The ring bench at both corners, where a wrong word voids the figure (RING8, release 2).
   * - R3
     - high
     - Metal5 straps run along the rails, so the VDD of FIFO8X4 stayed in eight pieces. The stock
       ``pdn.tcl`` has no macro grid.
     - A power column is reserved in every slice for vertical straps that join the rails, Metal4 in
       the macro. The block's ``pdn.tcl`` adds a macro grid from TopMetal1 to Metal4.
     - ``ARRAY_C2`` has Metal2 straps in the power column, and its LVS finds one VDD and one VSS. The
       Metal4 straps of the macro are open, with FIFO8X4 LVS and the ``fifo_block`` grid and macros
       checks (release 2).
   * - R4
     - critical
     - Rebuilding and characterising every cell on each landing was estimated at 4.3 to 6.9 hours on two
       cores, against the 60 minutes allowed.
     - A budget of 120 CPU-minutes split by stage, 5 x 5 leaf tables, one ngspice run a table and the
       upset study at typ only. A pending row stands while CI is over.
     - CI prints the time of each stage. With C2 and C2A characterised, ``taskset -c 0,1 .ci/run`` on
       a fresh clone of commit cf574fd took 252 s, of which the characterisation of both cells at both
       corners took 71 s and 136 CPU-seconds, and the kit's KLayout LVS of four cells 21 s. The
       budget is measured again at each release.
   * - R5
     - critical
     - FIFO8X4 characterised like a leaf cell needs 1,568 points, or 5 to 7 CPU-hours.
     - Only the channel arcs are characterised, in 2 x 2 tables at the slews and loads that the block
       presents.
     - Open. The ``fifo`` stage time in CI (FIFO8X4, release 2).
   * - R6
     - high
     - Each planted fault rebuilt every view and ran the whole logic check again, which took hours a
       fault.
     - A fault builds through a per-cell make target and names the narrowest item that must fail (for
       example ``logic:C2A``).
     - ``make cell CELL=NAME`` is in place for the faults to use. No fault is built yet, so their time
       in CI is open until C2A, MUTEX2 and STG land (release 1).
   * - R7
     - high
     - One configuration held the leaves, the macro, the ring and the study. It could not meet its
       budget, and every leaf change ran the macro again.
     - The configurations are split into ``ihp_async``, ``fifo``, ``kit_equiv``, ``fifo_block`` and
       ``seu``.
     - The split is in place, and only ``signoff/ihp_async.toml`` exists. The times of the other
       configurations are open (``kit_equiv`` in release 1, ``fifo`` and ``fifo_block`` in release 2,
       ``seu`` in release 3).
   * - R8
     - medium
     - Nine flow runs for the kit equivalents and one serial sweep of K over both rings ran past the
       30-minute run limit of sign-off.
     - Two flow runs (the leaf equivalents, then the FIFO ring), K fixed once by a study outside CI,
       one run a ring and corner, and the ratio as a ``[[goal]]`` formula.
     - Open. The ``kit_equiv`` stage time in CI (leaf run in release 1, ring run in release 2).
   * - R9
     - high
     - ``kit_equiv`` is of kind analog, which needs a fast corner besides typ and slow, so it cannot
       run.
     - ``kit_equiv`` adds ``fast_1p32V_m40C``, where only benches run.
     - Open. ``kit_equiv`` running at three corners (kit equivalents, release 1).
   * - R10
     - medium
     - OpenROAD-flow-scripts buffers ports, repairs the design and inserts antenna diodes by default, so
       the routed kit equivalents fail LVS against their Verilog and carry extra buffers.
     - Port buffering, repair and antenna repair are turned off. Both sides are driven, loaded and reset
       alike.
     - Open. The netlist-equality test and ``kit_equiv`` LVS (kit equivalents, release 1).
   * - R11
     - high
     - The logic check of MUTEX2 raises both requests together. The winner then depends on parasitics
       and corner, and no fixed model matches.
     - Own vectors change one request at a time and mark no step, because none of them is a tie. A
       request raised while the other grant is held must wait and take the grant when the other
       request falls. True ties are judged by the ``mutex2`` bench. The request-to-grant arcs carry a
       ``when`` condition with the other request low. The first form of the vectors marked the two
       waiting steps with ``?`` (R42).
     - ``logic:MUTEX2`` at both corners in ``signoff run signoff/ihp_async.toml``, on the twelve
       vectors of its ``[[cell]]`` entry, all twelve steps judged. The model drives both grants to x
       only when the requests rise in the same time step, which no vector does.
   * - R12
     - high
     - The cut filter node could float on gates and crash ngspice, or escape at fixed separations. A
       bisection without a bracket check gives a plausible but wrong tau.
     - A bisection that checks its ends first finds the balance separation at each corner. Both rows
       are measured on good and faulty cells, and the patch leaves the cut piece on a defined node.
     - The ``faults`` check of ``signoff run signoff/ihp_async.toml``: with
       ``mutex2_filter_feedback_cut.patch`` the row ``mutex2_filter`` fails on 0.111 of the supply at
       typ and 0.120 at slow. ``tests/mutex2_bench.test`` holds a bracket whose ends give one winner
       (fails), a fit on points off the line (refused) and missing or garbled ngspice output (fails).
   * - R13
     - medium
     - CSTORE written through one data path recovers from its own write, and single-node pulses never
       flip it, so an unbracketed search reports its range limit as the critical charge.
     - CSTORE is written through transmission gates into two or more nodes, as in the lead reference.
       Both ends are checked before bisecting, pairs and triples are searched, and any ngspice error
       fails the run.
     - Open. The study's tests of an unbracketed case and of a failed run (CSTORE, release 3).
   * - R14
     - low
     - Tracks at x = 0.24 + 0.48 k sit half a pitch off the Metal2 grid of the technology LEF, so the
       pins of the macro miss the tracks of the block.
     - Tracks at x = 0.48 k, and none on the left or right edge of a slice.
     - ``tests/template.test`` refuses a width just past the grid and a track on an edge.
       ``tests/lef.test`` finds every pin of the committed C2 LEF on its track and edge, and fails a
       copy with a pin moved one track. The routing check of the block is open (release 2).
   * - R15
     - medium
     - The first plan locked all three faults before their parts existed and kept this table in
       ``docs/review.md``.
     - Each fault is added with its part and locked once tried. The table is kept in
       ``doc/design_review.rst``.
     - The table is this document. ``c2a_inputs_swapped`` landed with C2A and was tried on a copy with
       ``signoff run --only faults`` before it was committed. The other two faults are listed in
       ``signoff/pending`` as ``brief:fault/NAME`` until MUTEX2 and STG land.
   * - R16
     - critical
     - AIN had no order against the latch closing, so a sender that changes D on AIN could store the
       new word. The Liberty of the macro had no hold.
     - D may change once AIN is high. EN returns from the far end of the DATALAT row as ENR, and STG
       raises AIN from ENR only. The macro's Liberty has a D hold arc.
     - ``stg_hold`` in the sign-off run in CI of 5af7706: 91.14 ps at typ and 142.67 ps at slow, in
       both the prompt and the slow environment, with ENR 1 ns behind EN. The fault ``stg_ain_from_en`` is
       caught by it. The FIFO8X4 bench with its margin row is open (release 2).
   * - R17
     - critical
     - STG built as ROUT = AIN = C2(RIN, not AOUT) holds a word in every other stage only, so FIFO8X4
       with AOUT low takes four words.
     - STG is a decoupled four-phase latch controller. FIFO8X4 takes eight words and refuses the ninth.
     - ``stg_capacity`` in the sign-off run in CI of 5af7706: two words in both environments at both
       corners, where the simple controller would take one. The FIFO8X4 bench is open (release 2).
   * - R18
     - high
     - Only bit 0 was inverted on the return path of the ring, so a slow or stuck bit 3 latch left the
       cycle time valid.
     - All four bits are inverted on the return path of RING8 and of the kit ring, and all four bits
       of each word are checked.
     - Open. The four-bit word check of the ring bench (RING8, release 2).
   * - R19
     - high
     - ``stg_hold`` could not fail, because ENR through the stand-in load lags EN by less than 1 ps.
     - The STG bench delays ENR from EN by 100 ps, so an STG that takes AIN from EN shows a negative
       margin. The real margin is a row of the FIFO8X4 bench.
     - Replaced by R36: the STG bench delays ENR by 1 ns, not 100 ps. ``stg_hold`` and the fault
       ``stg_ain_from_en`` cover it in the sign-off run in CI of 5af7706. The FIFO8X4 margin row is
       open (release 2).
   * - R20
     - high
     - The STG bench carried no data, so an STG that reopens a latch while its stage still holds a word
       passed.
     - Each bench stage carries a data bit, D changes at the rise of AIN, and the words are compared on
       drain.
     - ``stg_words`` in the sign-off run in CI of 5af7706: no word wrong or out of order in either
       environment at both corners. The sender changes D 1 ps after AIN crosses half the supply, and
       the words alternate 1, 0.
   * - R21
     - high
     - The benches answered at once, so an STG whose AIN falls when its latch reopens passed. In the
       block, whose producer holds RIN for clock cycles, AIN became a pulse or a word was taken twice.
     - Benches run in a prompt and in a slow environment, with the sender and receiver 2 ns late, and
       count and order the words.
     - ``stg_words`` and ``stg_drained`` in the slow environment of the sign-off run in CI of 5af7706,
       with the sender and the receiver 2 ns late. The FIFO8X4 bench is open (release 2).
   * - R22
     - high
     - FIFO8X4 needs own vectors, so sign-off does not simulate its setup and hold arcs. After reset a
       model that holds 0000 fails the logic check, because the open latches pass D to Q.
     - An own test changes D at the hold value and at 0.7 times it, with every bit checked. The model
       drives Q as x while ROUT is low.
     - Open. The own setup and hold test (FIFO8X4, release 2).
   * - R23
     - medium
     - A simple kit controller cannot hold distinct tokens in adjacent stages, so the kit ring ran with
       fewer than K tokens.
     - The kit STG and STGF use the same decoupled controller, with AIN taken from the enable returned
       from the far end of the kit latch row.
     - Open. The kit ring bench and its count of K distinct tokens (release 2).
   * - R24
     - high
     - The KLayout LVS deck appends to its log and the script reads the first verdict, so a broken C2
       run in the folder of a good one reads PASS.
     - The folder of each cell is emptied before the run, and the run fails unless the log holds exactly
       one verdict.
     - The test ``rerun-mismatch`` in ``tests/klvs.test`` runs a good C2 and then C2 with one device
       widened in one folder, and the second run fails. ``make klvs`` runs in CI on every cell and
       array.
   * - R25
     - medium
     - Tokens travel in runs of K equal words, so a window shorter than K periods sees no data change.
       The slower return hop can bias a short mean.
     - The bench settles for one lap, measures over whole laps, checks the words in that window and
       bounds the spread of the periods.
     - Open. The ring benches (RING8 and the kit ring, release 2).
   * - R26
     - medium
     - The budget left no room for the ring comparison at three corners or for the kit's KLayout LVS,
       and placing every pair side by side meant about 55 arrays.
     - Both get their own budget rows. Each cell has one array, between two C2 slices and stacked on
       itself. The extracted kit ring is timed at slow before the cycle counts are fixed.
     - Open. The CI stage times of the ring comparison (release 2) and of the KLayout LVS
       (``brief:klvs``).
   * - R27
     - high
     - The budget rows added up to 138 CPU-minutes against a total of 120.
     - The rows are rebalanced to 120.
     - Open. The CI stage times at each release, once all stages exist (release 3).
   * - R28
     - high
     - C2 lost to three kit gates wired as a C-element (218.6 against 170.2 ps from the last input to Q at
       typ, 80 ps and 5 fF), because every edge fought its keeper, which took 49 % of the cycle energy.
     - Every C-element core has a keeper that the inputs whose edge switches it turn off.
     - C2 is a symmetric C-element and C2A has the keeper that R29 gives. ``views/lib`` (``make char``
       at commit 7ed6dd8) gives C2 142.4 ps at typ and 213.3 ps at slow, C2A 117.8 and 175.6 ps, and
       15.6 and 14.9 fJ for Q from A. The kit-gate comparison itself is open
       (``brief:kit_equiv/C2``).
   * - R29
     - high
     - A C2A keeper cut by A alone leaves QN floating at A = 1, P = 0, Q = 0, and one gated as in C2
       fights the falling A with P high.
     - The keeper's pull-up is PMOS(Q) in series with PMOS(P) and its pull-down NMOS(Q) in series with
       NMOS(A).
     - ``c2a_retention`` in ``signoff run signoff/ihp_async.toml``, and the A-to-Q fall arc of C2A
       characterised from A = 1, P = 1 and from A = 1, P = 0.
   * - R30
     - high
     - A retention row read on Q cannot tell a keeper from none, because QN drifts a third of the supply
       before Q moves, and tt at 25 C is the least leaky condition.
     - The rows read QN, bound it to a twentieth of the supply, run at 125 C at both corners, and hold
       long enough that a copy without the keeper fails; that copy is a fault.
     - ``c2_retention`` and ``c2a_retention``, and the fault ``c2_keeper_removed``, which must fail
       ``spec:c2_retention``. ``stg_retention`` reads the three core nodes of STG and the fault
       ``stg_keeper_removed`` is caught by it, in the sign-off run in CI of 5af7706.
   * - R31
     - high
     - ``stg_words`` counts only wrong or reordered words, so a stage that never raises ROUT again drains
       one right word and passes.
     - ``stg_drained`` counts the words that arrive.
     - ``stg_drained`` in the sign-off run in CI of 5af7706: two words arrive in both environments at
       both corners.
   * - R32
     - high
     - A nearest-track jog from a 0.48 um slice track to a 0.42 um flow track breaks Metal2 spacing to
       an unjogged neighbour.
     - Jogs go through Metal3 in an edge strip onto 0.42 um tracks, and the block places the macro at a
       multiple of 3.36 um.
     - Open. The block's DRC and routing (``brief:fifo_block``).
   * - R33
     - high
     - Nothing catches a wrong input edge, because the arcs check re-simulates with the project's own
       edge.
     - ``reference_plain_pct`` tightened to 5 in the reference configuration, with a test of a straight
       ramp that must fail it.
     - Open. The kit-footing work on driven input edges.
   * - R34
     - medium
     - STG had no retention row, and STGF and FORK2 were missing from the keeper rule.
     - ``stg_retention`` is locked, and STGF and FORK2 follow the rule.
     - ``stg_retention`` in the sign-off run in CI of 5af7706: 0.00058 at typ and 0.00096 at slow (at
       most 0.05), and 0.976 with the keepers removed. STGF and FORK2 are open (release 2).
   * - R35
     - low
     - The C2 delay bounds came from a probe with a straight ramp, but a driven-edge Liberty moves every
       figure by up to 18 %.
     - The bounds are judged on today's characterisation, and the driven-edge change reports the
       shift.
     - The figures of R28 come from today's straight-ramp characterisation. The shift is open until
       the kit-footing work.
   * - R36
     - high
     - The deliberate 100 ps ENR delay is shorter than a C-element core and its inverter, so an STG that
       takes AIN from EN still passes ``stg_hold``.
     - ENR is EN delayed by 1 ns in the STG bench, and a fault wiring AIN's core to EN must fail
       ``stg_hold``.
     - The fault ``stg_ain_from_en`` is caught by ``spec:stg_hold`` in the sign-off run in CI of
       5af7706, at -913.88 ps at typ (four values from -913.88 to -838.38 ps).
   * - R37
     - high
     - ``stg_retention`` held only the idle states, both with RIN low.
     - The retention bench holds every kept state of the signal order.
     - ``benches/stg_retention.sp`` holds idle empty, idle full, full with the next word waiting on
       RIN, AIN high with RIN still high, and emptied towards a waiting word with AOUT still high,
       eight kept nodes in all, in the sign-off run in CI of 5af7706.
   * - R38
     - medium
     - The two-stage bench's cycle time carries the deliberate ENR delay.
     - A third run without the added delay gives the cycle time and the RIN-to-AIN delay.
     - The cycle run of ``benches/stg.tcl`` in the sign-off run in CI of 5af7706: 1354.61 ps a cycle
       and 453.89 ps from RIN to AIN at typ, 2211.81 and 743.10 ps at slow. ``make stg-study`` at
       5af7706 ran the same run on the schematics of both controllers and chose the semi-decoupled one
       (1003.4 against 1162.3 ps at typ).
   * - R39
     - medium
     - The ring probe misses the 8 FO4 target, and the plan did not list the miss.
     - The target is marked a stretch.
     - Open. The ring's ``[[goal]]`` once RING8 exists.
   * - R40
     - low
     - An output pin jogged through Metal3 got an ``ANTENNADIFFAREA`` that does not reach its layer.
     - Diffusion area only where it reaches the pin's layer; partial metal areas by layer.
     - Open. The antenna runs on FIFO8X4 and on the block (release 2).
   * - R41
     - low
     - Whether both values of a figure printed once per environment are judged was doubted.
     - Each value printed under a name is judged (``signoff help spec``), so one row covers both.
     - Open until the STG rows are run.
   * - R42
     - high
     - MUTEX2's vectors marked "R2=1" after "R1=1", and its mirror image, with ``?``, though neither
       step is a tie: each raises one request while the other grant is held. Sign-off then judged no
       step in which a request waits, so two buffers would have passed logic, and its arcs notes listed
       the four hand-over arcs of each corner as not simulated.
     - The marks are dropped and the comment above the vectors says that a raised request must wait.
     - ``logic:MUTEX2`` at 12 of 12 steps and the sixteen hand-over delay and slew items of ``arcs``
       (R1-G1@R2, R2-G1@R1, R1-G2@R2 and R2-G2@R1 at both corners) in ``signoff run
       signoff/ihp_async.toml``.
   * - R43
     - high
     - ``tools/handover_check.tcl`` simulated the hand-over delays a second time, and
       ``tools/char_check.tcl`` C2's A to Q delays and its cycle energy from B, all of which sign-off's
       arcs check simulates again (each delay and slew table at a point within 5 % or 2 ps, and rise
       plus fall energy from one related pin). Sign-off compares no energy edge by edge and a pin's
       capacitance only within a factor of 1.35, so a swap of C2's rise and fall energy (5.83 and
       9.77 fJ) or a halved rise would pass it.
     - ``tools/handover_check.tcl`` with its test and the delay deck of ``tools/char_check.tcl``, its
       delay rows and its cycle energy row are removed. The energy of each edge against a second
       simulation and the hand capacitance of each input edge stay, because no other check compares
       them.
     - The ``arcs`` items of ``signoff run signoff/ihp_async.toml``, and ``make check-char`` for the
       energy and capacitance rows, with ``tests/char_check.test`` (``energy-swapped``,
       ``energy-half``, ``capacitance-half``, ``liberty-no-delay``).
   * - R44
     - high
     - MUTEX2's quiet request energy (a request edge while the other grant is held) is in the Liberty
       as -1.46 fJ rise and +1.96 fJ fall at typ (``views/lib`` as written at 8535b51), from a held
       state that only a withdrawn request reaches. Sign-off does not simulate it, and the whole pulse
       depends on the stack node s1 (0.80 fJ for the first pulse after a hand-over and 0.02 fJ for
       the next, in the probe of row M4).
     - Quiet edges are characterised from the state that legal operation leaves (s1 and s2
       discharged) and compared edge by edge with a second simulation, with a relative bound and an
       absolute part of at most 0.1 fJ. The quiet input energies of C2 and C2A get the same comparison.
     - Open. Row M4 shows the case with ``benches/char_check/mutex2_quiet.sp``, which CI does not run.
   * - R45
     - medium
     - A seeded draw of single-token mutations over the own checks left five that no unit test caught:
       a deck without its supply, slew or load and a netlist device without w, l, as, ad, ps or pd,
       both accepted by ``tools/char_check.tcl`` when its ``error`` turns into a ``return``; a
       one-dimensional table whose values do not fit its index, accepted by ``libparse::value`` the
       same way; a spread in ``tools/sizing.tcl`` that keeps its least value as its greatest when
       ``max`` turns into ``min``; and a LEF without SIZE, accepted by ``liberty::area``.
     - A short test for each. The spread moved into ``sizing::spread`` so that it can be tested with
       unequal values in both orders.
     - ``tests/char_check.test`` (``deck-no-*``, ``netlist-no-*``), ``tests/char.test``
       (``value-one-misfit``, ``value-one-rows``, ``liberty-area-size``) and ``tests/sizing.test``
       (``spread-rising``, ``spread-falling``). Each was run on a copy with its mutation planted and
       failed there.
   * - R46
     - high
     - The hand-over (R1 falling with R2 high) switches both grants, and its whole supply energy is
       written in G1's fall group (19.19 fJ at 20 ps and 1 fF, typ, in ``views/lib`` as written at
       8535b51) and again in G2's rise group (17.75 fJ). A power tool adds both. No check compares either.
     - The event's energy is written once, split between the groups or in one group that names the
       other output with ``equal_or_opposite_output``, and the sum is compared with a second
       simulation of a hand-over.
     - Open. The Liberty still writes the energy twice.
   * - R47
     - medium
     - The bench figures ``droop_share``, ``exclusive_share``, ``filter_share`` and ``balance_fs`` have
       no second reading, so a factor of 2 in ``droop_share`` would still pass, and the keeper fault
       would still be caught. Only tau has a hand check (``make check-tau``).
     - Each bench figure is compared once with a second reading: its own measure in a second
       simulation, or a hand figure such as leakage over node capacitance for droop.
     - Open.
   * - R48
     - high
     - The kit's cell netlists leave PSP's ``pre_layout`` flag at 1, while ``signoff extract`` writes 0.
       In the plan's probe of the kit ring the flag alone moved the cycle by 26 % (1055 against
       1422 ps at typ), so a comparison of an
       extracted cell with kit cells from their netlists measures mostly the flag.
     - Both sides of every comparison are extracted, and no kit cell is simulated from its netlist.
     - Open. The benches that simulate kit cells today have not been listed yet, and the kit_equiv
       benches are not built.

Cases from the second review
----------------------------

A second review of the plan raised the three cases below. Each one applied to the plan as written and
became the finding named in the table. STG is built and its rows ``stg_hold`` and ``stg_capacity`` are
run by ``signoff run signoff/ihp_async.toml``. FIFO8X4 and RING8 are not built yet, so their benches,
and with them all three cases, are open.

.. list-table::
   :header-rows: 1
   :widths: 50 10 40

   * - case
     - finding
     - will be covered by
   * - The sender may change D once AIN is high, so STG must raise AIN from ENR.
     - R16
     - ``stg_hold`` and the FIFO8X4 bench
   * - STG must hold a word in every stage, so FIFO8X4 takes eight words with AOUT low.
     - R17
     - ``stg_capacity`` and the FIFO8X4 bench
   * - All four bits must be inverted on the return path of the ring.
     - R18
     - the four-bit word check of the ring bench

Findings of the C2 characterisation
-----------------------------------

These findings came up while the characteriser in ``char/`` was built and run against sign-off's
``liberty`` and ``arcs`` checks.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - A trial Liberty gave RESET_B recovery and removal against the rising edge of A and B. The
       ``arcs`` check refused them, because by the function the falling edge of an input is the one
       that decides whether a release of RESET_B sets Q.
     - ``recovery_falling`` and ``removal_falling`` against A and B, each with the other input high,
       searched in ``jobs::race_step``.
     - The ``arcs`` items ``recovery/A-RESET_B`` to ``removal/B-RESET_B`` at both corners of
       ``signoff run signoff/ihp_async.toml``.
   * - C2
     - high
     - With its largest time step a tenth of the input ramp, capped at 20 ps, a table run gave output
       slews up to 11% high at 1 fF, against a run with a fixed 0.5 ps step.
     - The largest step is a tenth of the lesser of the input ramp and a guessed output slew
       (``jobs::steps``, ``jobs::slew_guess``).
     - The ``arcs`` delay and slew items at both corners, and the second simulation of
       ``tools/char_check.tcl``.
   * - C3
     - medium
     - The first gathered figures gave every edge of a pin the same capacitance, because the charges
       were appended under the pin alone and read back by pin and edge.
     - The charges are kept under the pin and edge together (``char::gather``).
     - The ``arcs`` capacitance items and the hand calculation of ``tools/char_check.tcl``.
   * - C4
     - low
     - The quiet-edge energy of each input (0.25 fJ for A at typ, rise plus fall) is about half of
       the figure that the ``arcs`` check simulates (0.46 fJ). The item passes only through the check's
       allowance for small energies. The Liberty figure is the mean over the two quiet states listed
       for each pin in ``cells/C2/char.tcl``.
     - None. The figure is under 2% of the 30 fJ that a full cycle of Q takes.
     - Listed here. The ``arcs`` items ``energy/A``, ``energy/B`` and ``energy/RESET_B``.
   * - C5
     - medium
     - The first characteriser took 151 CPU-seconds for C2 at one corner, with a 3 x 3 constraint grid,
       a bracket of 4 ns and 12 halvings.
     - A 2 x 2 constraint grid (20 ps and 600 ps), a bracket from -0.5 to 1.0 ns with two widenings
       and 10 halvings, and shorter runs.
     - The ``char`` stage time that CI prints.
   * - C6
     - low
     - An input's charge depends on whether Q switches. A takes 3.07 fF to 3.14 fF on edges that switch
       Q and 2.00 fF to 2.11 fF on edges that leave it alone, and the library gives the mean of both
       kinds (2.81 fF at typ).
     - None. The ranges are written as ``rise_capacitance_range`` and ``fall_capacitance_range``, and
       ``doc/characterisation.rst`` gives both kinds.
     - The hand calculation of ``tools/char_check.tcl`` and the ``arcs`` capacitance items.
   * - C7
     - low
     - Where an arc has several side states (the clear arc from RESET_B), each table takes its worst
       state separately, so one table point can mix the delay of one state with the slew of another.
     - None. Each table is bounded by its worst state, which is the pessimistic reading for timing.
     - The ``arcs`` items ``delay/RESET_B-Q`` and ``slew/RESET_B-Q`` at both corners, which compare
       against the slowest state.
   * - C8
     - high
     - RESET_B least pulse and recovery, searched at 1 fF, failed with 100 fF on Q.
     - Bridges gated by QK. Constraints searched at 1 and 100 fF.
     - ``spec:c2_reset_pulse``, ``c2_recovery_level``, ``c2_recovery_push``, fault ``c2_bridges_on_q``.

Findings of the C2A work
------------------------

These findings came up while C2A, its array, its fault and the kit's KLayout LVS run were built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 29 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - A1
     - high
     - Every slice starts Magic's random generator from the same seed, so C2 and C2A named their device
       cells alike. The widths happen to agree today, but a later slice with another width under the
       same name would replace the device cells of C2 in ``build/mag``, and every array read after it
       would be wrong.
     - Each device cell takes the name of its slice as a prefix (``slice::device``).
     - The test ``device-names`` in ``tests/generator.test``, which fails on the previous generator.
   * - A2
     - high
     - An array saved every cell it had read with ``writeall force``. After C2 and C2A, ARRAY_C2
       wrote the shared device cells again without their ``magscale`` line, and ARRAY_C2A then read
       every device at half size (L = 0.12 um in LVS, and Gat.a and CntB errors in DRC). The views of
       the working tree had been built in another order, so only a clean build in CI's order showed it.
     - An array saves only its own top cell (``slice::finish``).
     - The test ``array-keeps-slices`` in ``tests/generator.test``, which fails on the previous
       generator, and the DRC and LVS of ARRAY_C2A after the clean build in CI.
   * - A3
     - medium
     - The kit's ``run_lvs.py`` in its default flat mode failed every cell on port names alone
       (``Port mismatch 'D,S,VDD' vs. 'VDD'``), because the device cells that Magic writes carry D and
       S labels, which a flat run merges into the nets of the top cell.
     - ``tools/klvs.tcl`` runs the kit's deep mode (``--run_mode=deep``), which keeps its strict port
       comparison. Dropping the labels from the device cells would allow a flat run again.
     - ``make klvs`` in CI on every cell and array, and the tests ``real-pass`` and
       ``rerun-mismatch`` in ``tests/klvs.test``.
   * - A4
     - low
     - ``char/verilog.tcl`` refused an output with only a rising delay from one input, but P of C2A
       only ever raises Q.
     - A path with one edge is written with one delay, ``(P => Q) = d``.
     - The test ``verilog-edge`` in ``tests/char.test`` and the liberty item ``C2A/specify`` of
       ``signoff run signoff/ihp_async.toml``.
   * - A5
     - medium
     - With A and P swapped, C2A still passes DRC and LVS, so only the function can show the fault.
     - ``c2a_inputs_swapped`` names ``logic:C2A``. Sign-off's own vectors take Q high and then drop
       A with P high, and the faulty cell keeps Q at 1.2 V where the model says 0, so no own
       ``vectors`` were needed.
     - The ``faults`` check of ``signoff run signoff/ihp_async.toml``.

Findings of the keeper redesign
-------------------------------

These findings came up while C2 and C2A were redrawn with keepers that the inputs switch off. Each
figure comes from the extraction and characterisation of the drawn cell named in the row, made with
``make views``, ``signoff extract`` and ``char/char.tcl`` on the working tree of this work.

.. list-table::
   :header-rows: 1
   :widths: 5 8 33 27 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - K1
     - high
     - The conventional static C-element gives each input two more gates for its keeper. Drawn with
       every input device in the lower row, it characterised at 3.78 fF on A and 3.29 fF on B,
       against bounds of 3.23 and 3.20 fF, and shrinking its stacks to fit would have cost the delay
       bound.
     - C2 is the symmetric C-element, whose input gates all drive the edge: A 3.08 fF and B 3.14 fF.
     - The pin capacitances of ``views/lib``, and the sweep's largest gate width of 1.40 um on each
       input in ``cells/C2/sizing.tcl``.
   * - K2
     - high
     - A first layout fed the keeper's A and B gates in the upper row from Metal2 risers beside each
       other, and ran the QN riser beside Q. A and B coupled by 1.13 fF and Q and QN by 0.96 fF, and
       the extracted cell took 165 ps against 132 ps on its schematic.
     - Every device that an input drives sits in the lower row, and the Q path in the upper row next
       to the Q pin.
     - The delays of ``views/lib`` (142.4 ps at typ for C2).
   * - K3
     - medium
     - The kit's generator draws a device under 0.30 um with 0.30 um contact ends 0.285 um from its
       gate. Two such devices at the stack pitch of 0.51 um put a wide end 0.01 um from the next gate
       (Gat.d, CntB.a1, CntB.f).
     - 0.57 um between two narrow gates and 0.54 um between a narrow and a wide one, so every shared
       contact falls on one x (``slice::contact_distance`` in ``lib/slice.tcl``, used by both cells;
       ``slice::shared_distance`` refuses a PMOS and NMOS pair of which only one is on a dogbone).
     - The DRC of C2 and C2A in ``signoff run signoff/ihp_async.toml``.
   * - K4
     - medium
     - Devices of unequal width that share a contact put their contact rows at different heights,
       which gave ContBar and Cnt.b errors.
     - The path devices of each C2 strip are equally wide and under 0.64 um, so each has one
       contact row; the layout stops with an error otherwise, and so does C2A for its stack.
     - The width checks at the top of ``cells/C2/layout.tcl`` and ``cells/C2A/layout.tcl``.
   * - K5
     - medium
     - A Metal2 landing of C2 at x = 0.545 um was clean in the slice but 0.205 um from the power strap
       of ARRAY_C2 and ARRAY_C2A.
     - The landing moved right, and ``doc/template.rst`` keeps a slice's Metal2 right of x = 0.55 um.
     - The DRC of both arrays.
   * - K6
     - medium
     - The first return of QN from the reset PMOS ran on Metal3 at y = 2.85 um, inside the ENR link
       track's space, and at y = 2.00 um it lay over the B lane and made B 0.03 fF larger and C2 3 ps
       slower.
     - QN returns on Metal4 over the VDD rail, and ``doc/template.rst`` keeps a slice's Metal3 0.21 um
       from the link tracks.
     - The delays and pin capacitances of ``views/lib``.
   * - K7
     - low
     - nR carries both pull-down paths, and at the band's 0.70 um it slowed the rise of Q by 6 ps; a
       deeper device broke pSD.j against the substrate tap.
     - nR reaches from the top of the band into the pad row, to 0.90 um, and the layout stops if its
       gate would come within 0.30 um of the tap's pSD.
     - The DRC of C2 and the check in ``cells/C2/layout.tcl``.
   * - K8
     - medium
     - The locked fault ``c2a_inputs_swapped`` no longer applied to the redrawn C2A, so sign-off's
       faults check would stop on an error rather than on the fault.
     - The patch swaps A and P on every gate of the new schematic and on the pin tracks.
     - The ``faults`` check of ``signoff run signoff/ihp_async.toml``.
   * - K9
     - low
     - Without the pull-up bridge pK alone, a stored one on QN settles only 0.02 to 0.12 of the supply
       below VDD, so the retention row catches it by the step of the last edge: 0.035 on the
       schematic at slow and 0.146 extracted.
     - None. The row judges the extracted netlist, where the step is caught, and the fault of the
       specification removes both bridges.
     - ``c2_retention`` with the fault ``c2_keeper_removed``.
   * - K10
     - low
     - The C2A layout defined its own ``slice::contact_offset`` (gate-to-contact distance), a name
       that ``lib/slice.tcl`` already used for a contact-row offset, and C2 wrote the same distances
       as bare 0.255 and 0.285 um. The shared helper then gave a width of ``0.3u`` the distance of a
       device of 0.30 um or more, since Tcl compares a non-number as a string.
     - One ``slice::contact_distance`` in ``lib/slice.tcl`` that refuses a width that is not a plain
       number, and ``slice::shared_distance`` that refuses a PMOS and NMOS pair of which only one is
       on a dogbone; both cells use them. The GDS of C2, C2A and both arrays came out the same on
       every layer (KLayout XOR against the GDS drawn at 24b25af).
     - ``tests/slice.test``, and the drc and lvs checks of ``signoff run signoff/ihp_async.toml`` in
       ``.ci/run``.

Findings of the MUTEX2 work
---------------------------

These findings came up while MUTEX2, its bench, its array and its fault were built. The figures come
from ``make views char`` and ``signoff run signoff/ihp_async.toml`` in ``.ci/run`` at commit 8535b51.

.. list-table::
   :header-rows: 1
   :widths: 5 8 33 27 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - M1
     - high
     - The characteriser sets a state by pulling the outputs, but the grants of MUTEX2 do not feed
       back into its latch. In a run on the schematic, from the state with both requests high and G1
       granted, G1 fell to 0 V once the pulls let go, and the hand-over arcs measured the wrong edge.
     - A description may name inner nodes that are pulled with the outputs (``inner {FB1 !G1 FB2
       !G2}``), through the hierarchical node ``xdut.fb1`` of the extracted netlist.
     - ``tests/char.test`` (``describe-inner-*``, ``jobs-inner-*``), and the leakage states of
       MUTEX2, which must hold their grants.
   * - M2
     - medium
     - Sign-off's arcs check did not simulate the hand-over arcs (R1 to G2 when R2, R1 to G1 falling
       when R2, and their mirror images), because the vectors marked the two steps with both
       requests high with ``?``. Those steps were no ties, and the marks were the fault (R42).
     - The marks are dropped, so sign-off simulates the hand-over arcs. A second simulation of the
       hand-over delays (``tools/handover_check.tcl``) was kept until then and is removed (R43).
     - The hand-over items of ``arcs`` in ``signoff run signoff/ihp_async.toml`` at both corners.
   * - M3
     - medium
     - The Liberty writer kept one ``internal_power`` group for each related pin, so the hand-over
       fall of G2 (which also raises G1) overwrote the fall energy of a lone request, and sign-off's
       arcs check on a Liberty of the schematic found 17.99 fJ against 10.12 fJ at slow. The Verilog writer likewise gave one path for each pin pair.
       C2's RESET_B rise and clear shared a group and a path in the same way.
     - ``internal_power`` groups and specify paths are kept apart by their ``when`` condition
       (``if (A && B) (RESET_B => Q)``). C2's figures are unchanged, and its energy and Verilog
       now carry the condition.
     - The arcs and liberty checks, and ``tests/char.test`` (``verilog-when*``).
   * - M4
     - low
     - The quiet energy of R1 with G2 granted depends on what the floating stack node s1 last held.
       The Liberty gives 0.50 fJ for a rise and fall at 80 ps (-1.46 fJ and 1.96 fJ, from the
       characteriser's held state), while the first R1 pulse after a hand-over draws 0.80 fJ and the
       next one 0.02 fJ (``benches/char_check/mutex2_quiet.sp`` by hand on the extracted netlist of
       8535b51). Sign-off does not simulate the figure either.
     - None yet. The quiet edges are to be characterised from the state that legal operation leaves,
       with s1 and s2 discharged, and compared edge by edge with a second simulation.
     - Open. ``benches/char_check/mutex2_quiet.sp`` shows the case; it is not run in CI.
   * - M5
     - low
     - With the filter feedback cut, G1 comes from an inverter of FB1 in which the 0.45 um filter NMOS
       outweighs the 0.40 um PMOS, so the glitch peaks at 0.111 of the supply at typ and 0.120 at
       slow, close to the 0.1 bound.
     - None. The cell is not changed to suit the fault. The filter NMOS is sized for a clean
       hand-over (``cells/MUTEX2/netlist.tcl``).
     - The ``faults`` check of ``signoff run signoff/ihp_async.toml``.
   * - M6
     - medium
     - Hand-over arcs carry 1 fF on the other grant; a larger load there slows the falling grant, so
       the arcs are optimistic.
     - Stated on the characterisation page and the datasheet; a Liberty arc cannot index another
       output's load.
     - ``tests/datasheet.test`` (``mutex-notes``).

Findings of the mutation draw
-----------------------------

A seeded draw of 24 single-token mutations over ``tools/``, ``char/`` and ``lib/netlist.tcl``, each
planted in its own copy of the project, left the seven below alive under ``tclsh tests/all.tcl``. In
each case the code was right and a test was missing. Each new test was run on a copy with its mutation
planted and failed there. None of the mutations is committed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 33 27 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - medium
     - In ``tools/lef_pins.tcl``, the test that a pin rectangle lies on a listed track with
       ``$pin eq $name ||`` in place of ``&&`` lets a pin's metal sit anywhere at an edge once the
       name matches.
     - Cases with a second A rectangle at the bottom edge on track 6, and one at the top edge, where
       A has no pin.
     - ``tests/lef.test`` (``stray``, ``stray-top``)
   * - T2
     - medium
     - The capacitance tolerance of ``tools/char_check.tcl`` raised from 0.20 to 0.40 passes, because
       the cases just past each tolerance read the value from the tool itself.
     - The cases take their limits from the tolerance table of ``doc/characterisation.rst`` and judge
       with the tool's own value. A further case holds the tool to the same set of kinds, which are
       energy, capacitance and CV^2 since the delay rows were removed (R43).
     - ``tests/char_check.test`` (``tolerances-kinds``, ``*-above-past``, ``*-below-past``)
   * - T3
     - medium
     - ``netlist::check_name`` returning instead of raising an error writes a net, cell or instance
       with an invalid name.
     - Cases with a hyphen in a net, a space in a cell name and a slash in an instance name.
     - ``tests/netlist.test`` (``name-net``, ``name-cell``, ``name-instance``)
   * - T4
     - low
     - ``netlist::inst`` returning instead of raising an error on a cell that contains itself builds
       the cell without the instance and without a message, whether or not the cell was defined
       before.
     - Cases for a new cell and for a cell defined again, both matched on the message.
     - ``tests/netlist.test`` (``self-new``, ``self-redefined``)
   * - T5
     - medium
     - ``ngspice::corners`` with ``&&`` in place of ``||`` takes a corner in which only one of supply
       and temperature is garbled.
     - A case with a word for the supply and one with a word for the temperature.
     - ``tests/char.test`` (``corners-vdd-word``, ``corners-temp-word``)
   * - T6
     - medium
     - ``char_check::check_probes`` with ``&&`` in place of the first ``||`` passes a probe whose model
       name differs from the device's in the deck or in the netlist.
     - An energy deck that probes pK as ``nsg13_lv_nmos``, and a netlist in which X3 is an NMOS on
       the pK nodes.
     - ``tests/char_check.test`` (``deck-probes-model``, ``deck-probes-netlist-model``)
   * - T7
     - low
     - ``libparse::parse`` returning instead of raising an error reads a Liberty file with a group after
       its library group.
     - A case with a cell group after the library group.
     - ``tests/char.test`` (``libparse-trailing``)
