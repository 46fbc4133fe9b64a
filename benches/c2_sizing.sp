C2 sizing bench

* setup.sp is written beside this deck by tools/sizing.tcl. It loads the corner library, sets the
* temperature and the parameter vdd, and includes the C2 netlist.
.include setup.sp
.include sg13g2_stdcell.spice

* The 20 to 80 % input slew is 80 ps, so a full swing takes slew / 0.6
.param slew=80p load=5f
.param ramp={slew/0.6}

* Supplies, one for the cell and one for the reference, so each energy is its own
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vss vss 0 0

* Drive the switching sequence, one edge every 2 ns
Va a 0 PWL(0 0 2n 0 {2n+ramp} {vdd} 6n {vdd} {6n+ramp} 0 12n 0 {12n+ramp} {vdd} 16n {vdd}
+ {16n+ramp} 0 18n 0 {18n+ramp} {vdd})
Vb b 0 PWL(0 0 4n 0 {4n+ramp} {vdd} 8n {vdd} {8n+ramp} 0 10n 0 {10n+ramp} {vdd} 14n {vdd}
+ {14n+ramp} 0 20n 0 {20n+ramp} {vdd} 24n {vdd} {24n+ramp} 0 28n 0 {28n+ramp} {vdd} 30n {vdd}
+ {30n+ramp} 0)
Vrb rb 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 22n {vdd} {22n+ramp} 0 26n 0 {26n+ramp} {vdd} 32n {vdd}
+ {32n+ramp} 0)

* Cell under test
X1 a b rb q vdd vss C2
Cq q 0 {load}

* Reference C-element from kit gates, Q = RESET_B & (A & B | Q & (A | B))
Xrand rand a b qr vddr vss sg13g2_a21oi_1
Xror ror a b rb vddr vss sg13g2_o21ai_1
Xrq qr rand ror vddr vss sg13g2_nor2_1
Cqr qr 0 {load}

.tran 1p 34n 0 5p

* Delay from the last input to Q
.meas tran tp_rise_b TRIG v(b) VAL={vdd/2} TD=3.9n RISE=1 TARG v(q) VAL={vdd/2} TD=3.9n RISE=1
.meas tran tp_fall_b TRIG v(b) VAL={vdd/2} TD=7.9n FALL=1 TARG v(q) VAL={vdd/2} TD=7.9n FALL=1
.meas tran tp_rise_a TRIG v(a) VAL={vdd/2} TD=11.9n RISE=1 TARG v(q) VAL={vdd/2} TD=11.9n RISE=1
.meas tran tp_fall_a TRIG v(a) VAL={vdd/2} TD=15.9n FALL=1 TARG v(q) VAL={vdd/2} TD=15.9n FALL=1

* Charge from the supply over two full cycles of Q, B last and then A last
.meas tran charge_cycle_b INTEG i(vdd) FROM=1.9n TO=9.9n
.meas tran charge_cycle_a INTEG i(vdd) FROM=9.9n TO=17.9n

* Excursion of QN during the input edges that leave Q alone
.meas tran qn_min_a MIN v(x1.qn) FROM=2n TO=3n
.meas tran qn_max_a MAX v(x1.qn) FROM=6n TO=7n
.meas tran qn_min_b MIN v(x1.qn) FROM=10n TO=11n
.meas tran qn_max_b MAX v(x1.qn) FROM=14n TO=15n

* Level of QN at the end of each kept state
.meas tran qn_kept_high_a FIND v(x1.qn) AT=3.9n
.meas tran qn_kept_low_b FIND v(x1.qn) AT=7.9n
.meas tran qn_kept_high_b FIND v(x1.qn) AT=11.9n
.meas tran qn_kept_low_a FIND v(x1.qn) AT=15.9n

* Levels of Q, from each edge that leaves Q alone and after each edge that switches it
.meas tran q_low_reset MAX v(q) FROM=0 TO=1.95n
.meas tran q_low_hold_a MAX v(q) FROM=2n TO=3.95n
.meas tran q_high_b MIN v(q) FROM=5n TO=5.95n
.meas tran q_high_hold_a MIN v(q) FROM=6n TO=7.95n
.meas tran q_low_b MAX v(q) FROM=9n TO=9.95n
.meas tran q_low_hold_b MAX v(q) FROM=10n TO=11.95n
.meas tran q_high_a MIN v(q) FROM=13n TO=13.95n
.meas tran q_high_hold_b MIN v(q) FROM=14n TO=15.95n
.meas tran q_low_a MAX v(q) FROM=17n TO=17.95n

* Reset with both inputs high, then from a kept high state
.meas tran q_high_inputs MIN v(q) FROM=21n TO=21.95n
.meas tran t_reset_inputs TRIG v(rb) VAL={vdd/2} TD=21.9n FALL=1 TARG v(q) VAL={vdd/2} TD=21.9n FALL=1
.meas tran q_low_reset_inputs MAX v(q) FROM=23n TO=25.95n
.meas tran q_low_after_reset MAX v(q) FROM=26n TO=27.95n
.meas tran q_high_kept MIN v(q) FROM=29n TO=31.95n
.meas tran t_reset_hold TRIG v(rb) VAL={vdd/2} TD=31.9n FALL=1 TARG v(q) VAL={vdd/2} TD=31.9n FALL=1
.meas tran q_low_reset_hold MAX v(q) FROM=33n TO=34n

* The same delays, charges and levels on the reference
.meas tran ref_tp_rise_b TRIG v(b) VAL={vdd/2} TD=3.9n RISE=1 TARG v(qr) VAL={vdd/2} TD=3.9n RISE=1
.meas tran ref_tp_fall_b TRIG v(b) VAL={vdd/2} TD=7.9n FALL=1 TARG v(qr) VAL={vdd/2} TD=7.9n FALL=1
.meas tran ref_tp_rise_a TRIG v(a) VAL={vdd/2} TD=11.9n RISE=1 TARG v(qr) VAL={vdd/2} TD=11.9n RISE=1
.meas tran ref_tp_fall_a TRIG v(a) VAL={vdd/2} TD=15.9n FALL=1 TARG v(qr) VAL={vdd/2} TD=15.9n FALL=1
.meas tran ref_charge_cycle_b INTEG i(vddr) FROM=1.9n TO=9.9n
.meas tran ref_charge_cycle_a INTEG i(vddr) FROM=9.9n TO=17.9n
.meas tran ref_q_low_reset MAX v(qr) FROM=0 TO=1.95n
.meas tran ref_q_low_hold_a MAX v(qr) FROM=2n TO=3.95n
.meas tran ref_q_high_b MIN v(qr) FROM=5n TO=5.95n
.meas tran ref_q_high_hold_a MIN v(qr) FROM=6n TO=7.95n
.meas tran ref_q_low_b MAX v(qr) FROM=9n TO=9.95n
.meas tran ref_q_low_hold_b MAX v(qr) FROM=10n TO=11.95n
.meas tran ref_q_high_a MIN v(qr) FROM=13n TO=13.95n
.meas tran ref_q_high_hold_b MIN v(qr) FROM=14n TO=15.95n
.meas tran ref_q_low_a MAX v(qr) FROM=17n TO=17.95n
.meas tran ref_q_high_inputs MIN v(qr) FROM=21n TO=21.95n
.meas tran ref_q_low_reset_inputs MAX v(qr) FROM=23n TO=25.95n
.meas tran ref_q_low_after_reset MAX v(qr) FROM=26n TO=27.95n
.meas tran ref_q_high_kept MIN v(qr) FROM=29n TO=31.95n
.meas tran ref_q_low_reset_hold MAX v(qr) FROM=33n TO=34n

.control
set num_threads=1
run

* Write the switching waveforms with one time column
set wr_singlescale
set wr_vecnames
wrdata c2_sizing.data v(a) v(b) v(rb) v(q) v(x1.qn) i(vdd) v(qr) i(vddr)

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
