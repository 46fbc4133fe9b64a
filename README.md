# ihp-async

ihp-async is a library of transistor-level asynchronous handshake cells for IHP SG13G2 (ihp-sg13g2
0.3.0, sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um, 1.2 V), and later a tiled bundled-data FIFO macro
built from them. Every cell is a pitch-matched slice, two kit rows (7.56 um) high, generated from Tcl:
the schematic by `lib/netlist.tcl` and the layout in Magic around the kit's own device generators.

## Cells

| cell | function | size | views |
|---|---|---|---|
| C2 | 2-input C-element with active-low reset: Q follows A and B when they agree and holds otherwise; RESET_B low forces Q low | 4.32 x 7.56 um | schematic, layout, LEF, Liberty, Verilog with delays |
| C2A | asymmetric C-element: Q rises when A and P are both high and falls when A falls, whatever P is | 3.36 x 7.56 um | schematic, layout, LEF, Liberty, Verilog with delays |
| MUTEX2 | mutual exclusion: G1 follows R1 and G2 follows R2, but while both requests are high only the first grant is high, and a grant stays low while the latch is metastable | 3.84 x 7.56 um | schematic, layout, LEF, Liberty, Verilog with delays |
| STG | four-phase latch controller for one bundled-data stage: takes a word on RIN and AIN, closes the stage's latches with EN, offers the word on ROUT and AOUT, and reopens the latches once the next stage has taken it; RESET_B low leaves it empty | 15.84 x 7.56 um | schematic, layout, LEF, Verilog model |
| ARRAY_C2 | four C2 slices, two side by side and two stacked, for abutment checks | 8.64 x 15.12 um | schematic, layout, Verilog |
| ARRAY_C2A | C2A between two C2 slices, stacked on a C2 and under another, in a frame of C2 slices | 12.00 x 22.68 um | schematic, layout, Verilog |
| ARRAY_MUTEX2 | MUTEX2 between two C2 slices in two rows, so it abuts C2 on both sides and is stacked on itself | 12.48 x 15.12 um | schematic, layout, Verilog |
| ARRAY_STG | two STG slices stacked, so ROUT of the lower meets RIN of the upper and AIN of the upper drives AOUT of the lower | 15.84 x 15.12 um | schematic, layout, Verilog |

Both cells hold their state on a storage node QN behind an output inverter, with a keeper that the
inputs switch off, so no input edge has to overpower it. C2 is a symmetric C-element: each side has
two A-B paths in opposite order, and a bridge joins their inner nodes while the cell holds the
stored value. The bridges take their gate from QK, a small inverter on QN beside the output inverter,
so a load on Q does not delay the keeper's change after a reset or a release. In C2A the keeper's pull-up is cut by P and its
pull-down by A. Every device that an input drives sits in the lower row, so A, B and P stay short,
and the keeper's gate devices and the output inverter sit in the upper row.

Each cell has its input pins on the bottom edge and its output on the top edge, all on Metal2 tracks
at x = 0.48 k um. RESET_B of C2 is a feed-through with a pin on both edges, so a column of stacked
slices shares one reset. C2A has no reset, because A low clears it.

| pin | C2 track | C2A track | edge | direction |
|---|---|---|---|---|
| A | 2 (x = 0.96 um) | 2 (x = 0.96 um) | bottom | input |
| B | 3 (x = 1.44 um) | | bottom | input |
| P | | 3 (x = 1.44 um) | bottom | input |
| RESET_B | 4 (x = 1.92 um) | | bottom and top | input |
| Q | 7 (x = 3.36 um) | 6 (x = 2.88 um) | top | output |
| VDD | Metal1 rail on y = 3.78 um | as C2 | | power |
| VSS | Metal1 rails on both horizontal edges | as C2 | | ground |

MUTEX2 has R1 on track 3 (x = 1.44 um) and R2 on track 6 (x = 2.88 um) at the bottom edge, and G2 on
track 4 (x = 1.92 um) and G1 on track 5 (x = 2.40 um) at the top edge. Its latch nodes are labelled
FB1 and FB2 on metal, so the extracted netlist keeps their names. A grant's filter PMOS is sourced
from the other latch node, so a grant stays low while FB1 and FB2 hang together and rises only once
the latch has resolved. The logic check runs own vectors that change one request at a time, and it
judges every step, including each request raised while the other grant is held, which must wait. Which
request wins a tie is judged by the bench `benches/mutex2.tcl`.

STG controls one bundled-data stage. It is the semi-decoupled four-phase latch controller of Furber
and Day, built from three cores drawn as the C2 and C2A slices: the input core A = C(RIN, not ENR),
the latch core EN = C(A, not AOUT), turned upside down so that its inputs meet A and AOUT near the top
edge, and the acknowledge core, a C2A with A as its common input and ENR as its plus-only input. EN
high closes the stage's latches. EN leaves on Metal3 at the right edge, crosses the DATALAT row that
abuts there and comes back as ENR, so AIN rises only after the enable has reached the last latch, and
the sender may change D once AIN is high. ROUT is ENR buffered. A full stage frees its input channel
at once (AIN falls with RIN), so every stage holds a word. A strip at the left edge carries the channel
pins on the template's request, acknowledge and reset tracks, inverts ENR and AOUT and drives ROUT.
A standalone STG needs ENR tied to EN through the load of its latch row.

| step | event | then |
|---|---|---|
| 1 | RIN rises | A rises, because ENR is low |
| 2 | A rises | EN rises while AOUT is low, and the latches close |
| 3 | ENR rises | AIN and ROUT rise |
| 4 | RIN falls | A and AIN fall; the stage stays full |
| 5 | AOUT rises | EN falls once A is low, and the latches open |
| 6 | ENR falls | ROUT falls, and a waiting RIN raises A again |
| 7 | AOUT falls | EN rises again for a waiting word |

| pin | track | edge | direction |
|---|---|---|---|
| RIN | 2 (x = 0.96 um) | bottom | input |
| AIN | 3 (x = 1.44 um) | bottom | output |
| ROUT | 2 (x = 0.96 um) | top | output |
| AOUT | 3 (x = 1.44 um) | top | input |
| RESET_B | 4 (x = 1.92 um) | bottom and top | input |
| EN | Metal3, y = 2.52 um | right | output |
| ENR | Metal3, y = 3.00 um | right | input |

RESET_B low clears the input and latch cores, so the stage is empty. The logic check runs own vectors
in which ENR follows EN (fill, a second word that waits, hand-over, drain and reset of a full stage),
and ARRAY_STG runs its own as two words go in, a third waits and both drain. The semi-decoupled
controller was chosen over the fully decoupled one by `make stg-study`, which runs both schematics in
the two-stage bench (`benches/stg_study.tcl`); the figures and the reason are in
`cells/STG/netlist.tcl`. STG has no Liberty yet, so its Verilog view is its functional model, copied
by `make views`.

The two VSS rails of a slice are joined by the level above. In ARRAY_C2 a Metal2 strap in the power
column of the left slices joins the VDD rails, and one in the right slices joins the VSS rails. In
ARRAY_C2A the slices of column 0 and column 1 run through all three rows, so the VSS strap lies in the
power column of column 0 and the VDD strap in that of column 1. ARRAY_STG has its VDD strap in the
power column of STG and its VSS strap in that of the latch core (x = 8.40 um). The slice template and
the reason for each of its values are in `doc/template.rst`.

`signoff/pending` lists every part of the library that is not built or not met.

## Tools

You need Tcl 8.6 with tcllib, Magic 8.3, Netgen, ngspice 45, KLayout, Icarus Verilog, GNU make,
ihp-sg13g2 under `PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off: it runs the
kit's DRC, LVS, extraction and the logic, LEF and view checks. Only a run whose last line is
SIGNOFF PASS is signed off. Every package is served as it is, so nothing stands in for a missing one.

## Commands

| command | what it does |
|---|---|
| `make` | builds the views of every cell, characterises them and runs `signoff run signoff/ihp_async.toml` |
| `make views` | writes `build/spice`, `build/cdl`, `build/gds`, `build/mag` and `build/lef` for every cell |
| `make cell CELL=C2` | one cell's schematic, layout and LEF |
| `make klvs` | runs the kit's KLayout LVS on every cell built (`tools/klvs.tcl`), one folder a cell in `build/klvs`, and fails unless each cell reads PASS |
| `make char` | `signoff extract`, then the characterisation, the Liberty files and the Verilog delays |
| `make check-char` | compares the energy of each Q edge and the input capacitances of C2 in the typical library with a second simulation and hand figures (`tools/char_check.tcl`) |
| `make check-tau` | after sign-off, compares the fitted tau of the MUTEX2 bench with a small-signal figure (`tools/tau_hand.tcl`) |
| `make datasheets` | draws the layout pictures and writes `doc/datasheets/<CELL>.rst` from the committed Liberty files |
| `make check-datasheets` | writes each datasheet again and fails when it differs from the committed page |
| `make signoff` | the sign-off run alone, on views already built |
| `make publish` | copies the LEF, Liberty and Verilog views just built over the committed ones |
| `make test` | `signoff lock`, the project's own tests, the views, the kit's KLayout LVS, the characterisation, its cross-checks, the sign-off run, the tau check and the datasheet check |

A layout run stops with an error when Magic prints anything on its error output, because Magic carries
on after most command errors. Its log is in `build/log/<CELL>.magic.out` and `.err`.

Sign-off's lvs check runs Magic and Netgen. `make klvs` also runs the kit's KLayout LVS
(`run_lvs.py`) on the GDS of every cell and array against its CDL netlist (`build/cdl/<CELL>.cdl`, with
`M` devices). It runs in the kit's deep mode, because the device cells that Magic writes carry D and S
labels, which a flat run merges into the names of the top cell's ports. The kit's script exits 0 on a
mismatch and reads the first result in a log that its deck appends to, so `tools/klvs.tcl` empties each
cell's folder before the run and passes a cell only when its summary reads PASS and its deck log holds
exactly one result, which agrees.

Each fault is a patch in `tests/faults/` that sign-off plants in a copy of the project before it
rebuilds the cell and runs the named check. The faults of C2, C2A and MUTEX2 are listed in the locked
`signoff/ihp_async.limits.toml`, and those that the lock does not list yet in
`signoff/ihp_async.toml`. `c2a_inputs_swapped.patch`
swaps A and P of C2A in its schematic and on its pin tracks, and `logic:C2A` must fail on it.
`c2_keeper_removed.patch` removes the keeper bridges nK and pK of C2 from its schematic and layout, and
the retention row `spec:c2_retention` must fail on it. `c2_bridges_on_q.patch` gates the bridges of
C2 from Q again, and `spec:c2_reset_pulse` must fail, because a RESET_B pulse of the Liberty's least
width is then lost under 100 fF. `mutex2_filter_feedback_cut.patch` sources the
G1 filter PMOS of MUTEX2 from VDD in place of FB2, in schematic and layout, and the row
`spec:mutex2_filter` must fail. `stg_keeper_removed.patch` removes the keepers of the C2 and C2A slices
that STG is built from, and `spec:stg_retention` must fail. `stg_ain_from_en.patch` puts the
acknowledge core's P input on EN in place of ENR, in schematic and layout, and `spec:stg_hold` must
fail. `lef_ack_pin_off_shape.patch` moves the AIN pin of the committed `views/lef/STG.lef` off its
metal, and `lef` must fail.

The benches `benches/c2_retention.sp` and `benches/c2a_retention.sp` hold each state in which the
keeper alone keeps QN (the inputs disagreeing, both stored values) for 100 us at 125 C, and print the
largest distance of QN from its rail as a share of the supply (`droop_share`).

`benches/c2_reset.tcl` is a command bench that reads the committed Liberty of the corner and applies
C2's least RESET_B pulse width at each constrained slew, and its recovery time at every point of the
recovery tables, with 1 fF and with 100 fF on Q. It prints one less Q's share of the supply after each
pulse (`pulse_cleared_share`), Q's share after each release (`recovery_high_share`), and Q's rise after each
release over its rise after a release alone (`recovery_rise_ratio`). It runs the characteriser's own
race and pulse decks (`jobs::race_step`, `jobs::pulse_step`) at the Liberty's figures.

`benches/stg_retention.sp` walks five STG instances through the signal order to each state in which a
core's storage node is kept rather than driven (idle empty, idle full, full with the next word waiting
on RIN, AIN high with RIN still high, and emptied towards a waiting word with AOUT still high), holds
them for 100 us at 125 C and prints the worst distance of a kept node from its rail (`droop_share`).

`benches/stg.tcl` is a command bench on two extracted STG stages in series. Each stage carries one
bit in a latch stand-in on its EN, EN drives a stand-in for the DATALAT row (four latch gates and
the Metal3 wire there and back, 6.5 fF in two halves), and ENR is the far end of that row delayed by
1 ns, several times any path inside STG. The sender changes D the moment AIN crosses half the
supply. In a prompt environment (50 ps answers) and a slow one (2 ns), a fill run with AOUT held low
counts the words taken before RIN gets no AIN (`capacity_words`), and a drain run sends two words and
then lets the receiver answer, counting the words that arrive (`drained_words`) and those wrong or out
of order (`wrong_words`). `hold_ps` is the least time from ENR to AIN at half the supply over every
AIN rise. A third run with ENR straight from the row and both sides prompt gives the steady cycle of
stage 1 (`cycle_ps`) and the RIN to AIN delay of its first word (`rin_to_ain_ps`).

`benches/mutex2.tcl` is a command bench. At each corner it finds the request separation at which the
winner of MUTEX2 changes, by a bisection of 32 steps between -50 ps and +50 ps whose ends must give
opposite winners, and then runs at the balance and at 1e-18 to 1e-11 s on each side of it. It prints
the highest level of the lower grant (`exclusive_share`) and of the grant that ends low
(`filter_share`) as shares of the supply, the balance separation (`balance_fs`) and tau, fitted on
1e-17 to 1e-13 s, where the grant delay follows the logarithm of the separation. A run is about
50 ngspice runs of 0.4 s.

The committed views are the LEF files in `views/lef/`, the Liberty files in `views/lib/` and the Verilog models
in `views/verilog/`. After a change to a cell, run `make views char publish` and commit the views.
Sign-off's `rebuilt` check holds each committed view equal to the one just built.

## Characterisation

`char/char.tcl` simulates the netlist that `signoff extract` writes (`build/extracted/<CELL>.spice`) at
both corners of `signoff/ihp_async.limits.toml`. The arcs, side states, races and leakage states of a
cell are listed in `cells/<CELL>/char.tcl`. Each table is one ngspice run, and the runs share the cores
through a pool of workers (`CHAR_WORKERS` sets their count, which is otherwise the number of cores).
`char/liberty.tcl` writes `build/lib/ihp_async_<corner>.lib`, and `char/verilog.tcl` writes the specify
block of `build/verilog/<CELL>.v` from the typical library, at 80 ps input slew and 5 fF load. The
definitions behind each figure and the cross-checks are in `doc/characterisation.rst`, and the
datasheet of each cell is `doc/datasheets/<CELL>.rst`. After `make publish` and `make signoff`, run
`make datasheets` and commit the page and its picture, because CI holds the page equal to the committed
Liberty files. The MUTEX2 page also shows the figures of its bench from the last sign-off run, so CI
checks the pages after sign-off.

`.ci/run` checks the tools, installs Tcl and tcllib where they are missing, runs `make test` with an
empty HOME, prints the time of each stage and `signoff/pending`, and ends with the count of the
project's own tests. On two cores (`taskset -c 0,1 .ci/run`) a fresh clone of commit 5af7706
took 705 s: 40 s for the own tests, 3 s for the views, 55 s for the kit's KLayout LVS, 226 s for the
characterisation (435 CPU-seconds for C2, C2A and MUTEX2 at both corners, most of it in C2's
constraint searches with 100 fF on Q), 2 s for its cross-checks, 375 s for sign-off with its seven
faults and the STG and C2 reset benches, and 1 s for the tau check.

## Sizing study

`tclsh tools/sizing.tcl CELL` runs the cell's bench (`benches/c2_sizing.sp` for C2,
`benches/c2a_sizing.sp` for C2A) on its schematic at both corners of `signoff/ihp_async.limits.toml`
and prints the figures below. Every input is a straight ramp of 80 ps from 20 to 80 %, Q carries
5 fF, and each input is taken as the last one on both edges of Q (for C2A, A falls once with P high
and once with P low).

| figure | definition |
|---|---|
| `tp_rise_a`, `tp_fall_b` and so on | delay from the last input to Q at half the supply, named by the edge of Q and the last input |
| `tp_worst` | the largest of these delays |
| `e_cycle` | energy drawn from VDD over one full rise and fall of Q, the larger of the two cycles in the bench |
| `t_reset` | C2 only, delay from RESET_B falling to Q falling, with both inputs high and from a kept high state |
| `qn_excursion` | the furthest QN moves toward the other rail during an input edge that leaves Q alone, as a share of the supply |
| `qn_kept` | the furthest QN sits from its rail at the end of a kept state, 1.9 ns after the edge that entered it, as a share of the supply |

The kept states are A and B disagreeing for C2 and A high with P low for C2A, each with both stored
values. The tool fails when Q is more than 10 % of the supply away from the rail that the truth table
gives, and when a measure fails, is missing, cannot be read or has a window outside the run. Each cell
lists its measures, figures, level checks and sweep in `cells/CELL/sizing.tcl`.

The C2 bench also contains a C-element built from kit gates as the reference to beat:
sg13g2_a21oi_1 (A1 = A, A2 = B, B1 = Q), sg13g2_o21ai_1 (A1 = A, A2 = B, B1 = RESET_B) and
sg13g2_nor2_1 on their outputs, so Q = RESET_B & (A & B | Q & (A | B)). Its subcircuits come from the
kit's SPICE netlist, pre-layout like the cell. It is driven by the same sources, loaded with 5 fF and fed
from its own supply, and its levels are checked in the same run. Its delays and cycle energy are taken
on its own Q and supply and printed beside the cell's as `kit gates`.

`tclsh tools/sizing.tcl CELL -sweep -workers N` runs the bench over every combination of the width
groups in `cells/CELL/sizing.tcl` at both corners. A point's netlist is the one that `lib/netlist.tcl`
writes, with `w=` of the devices in each group replaced. Widths must stay within the lower-row bands
(0.15 to 0.70 um for NMOS and 0.15 to 1.00 um for PMOS), and a device name missing from the netlist
stops the sweep before any run. The drawn C2 slice is tighter than these bands, because a path device
must stay under 0.64 um (one contact row), so the C2 path groups stop at 0.45 um. The tool does not
check that limit. The 0.90 um reset foot nR of C2 reaches into the pad row, past the NMOS band, and is
left out of the sweep. Every point at every corner is one ngspice run in
`build/sizing/CELL/sweep/POINT/CORNER`, and the runs share N workers of the pool in `char/pool.tcl`
(without `-workers`, `CHAR_WORKERS` or else the number of cores). The table gives for each point the
worst edge at both corners, the cycle energy at the typical corner, both keeper margins at the slow
corner and the total gate width on each input, with a line for the kit-gate reference.

The best point has the least worst edge at the slow corner, and a tie at the printed 0.1 ps goes to the
lower energy at the printed 0.01 fJ. Only points that passed every check and meet the gate width bounds
are ranked. A bound is the largest total gate width on an input. A point with a failed run or a failed
level check is listed as failed. The sweep fails when no point is left to choose or when any run
failed.

The requirement on C2 is the pin capacitance in the Liberty file (A within 15 % of 2.81 fF and B within
15 % of 2.78 fF), which a pre-layout sweep cannot see, so C2 carries a bound of 1.40 um on A and on B
as a proxy. C2A has no bound. The proxy comes from two typical runs of `char/char.tcl` on the extracted
C2 of 8be128d. With the drawn 1.36 um on each input they gave A 3.08 fF and B 3.14 fF, as in the
library. With the four PMOS path widths raised to 0.40 um in the same extracted netlist (1.40 um on
each input) they gave A 3.12 fF and B 3.18 fF, which leaves B 0.02 fF under its limit of 3.20 fF. The
Liberty file, not the sweep, decides whether a redrawn slice meets the requirement.

The C2 sweep covers the NMOS paths (nA1, nB1, nB2, nA2) from 0.25 to 0.45 um, the PMOS paths (pA1, pB1,
pB2, pA2) from 0.30 to 0.55 um and the keeper bridges (nK, pK) from 0.15 to 0.30 um, 90 points in all.
The drawn sizes rank third and are the best point with at most 1.36 um on each input. The two points
ahead of them use the whole bound with the PMOS paths at 0.40 um, where the rising and falling edges of
Q come out alike at the slow corner.

| C2 sweep at 6b238dd | paths (NMOS, PMOS) | keeper | gate on A and B | `tp_worst` typical | `tp_worst` slow | `e_cycle` typical |
|---|---|---|---|---|---|---|
| drawn sizes (p25) | 0.30, 0.38 um | 0.15 um | 1.36 um | 124.1 ps | 183.2 ps | 19.57 fJ |
| best point (p28) | 0.30, 0.40 um | 0.15 um | 1.40 um | 121.7 ps | 180.1 ps | 19.65 fJ |
| kit gates | | | | 176.4 ps | 267.3 ps | 45.42 fJ |

| run (8be128d with uncommitted changes, 8 cores shared with other jobs, 6 workers) | wall time | CPU time |
|---|---|---|
| C2, single point, both corners | 5 s | 5 s |
| C2A, single point, both corners | 1 s | 1 s |
| C2 sweep, 90 points at both corners | 84 s | 484 s |
| C2A sweep, 54 points at both corners | 8 s | 45 s |

The MUTEX2 bench (`benches/mutex2_sizing.sp`) raises each request alone, then both requests 1 fs
apart and 1 ps apart, with R1 first, from behavioural sources. It prints the delay of a lone request
to its grant (`tp_rise`, `tp_fall`), the hand-over from R1 falling to G2 rising (`tp_handover`), the
delay from R2 to G1 at both separations (`tp_meta_fs`, `tp_meta_ps`), tau as their difference over
ln 1000, the energy of a lone request cycle, the highest level of the losing grant (`loser`) and of
the lower grant (`both`), the last two as shares of the supply. Its sweep ranks by `tp_meta_fs` at
the slow corner. The sweep of `cells/MUTEX2/sizing.tcl` covers the latch NMOS (0.55 and 0.70 um),
the latch PMOS (0.60 to 1.00 um), the filter PMOS (0.30 to 0.50 um) and the filter NMOS (0.15 to
0.45 um), 54 points, and `cells/MUTEX2/netlist.tcl` gives the choice. A first sweep of narrower
latches (NMOS from 0.40 um, PMOS up to 0.60 um) resolved more slowly than the chosen sizes at
every point.

`tests/sizing.test` runs both benches at the typical corner and compares every delay and cycle energy
with the written waveforms, including the reference's delays on its own Q and its energy on its own
supply. It also compares the growth of the cycle energy with 5 fF more load against C V^2, and runs a
one-point C2A sweep at the widths of the netlist against the single run. The test takes about 10 s.
