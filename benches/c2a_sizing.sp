C2A sizing bench

* setup.sp is written beside this deck by tools/sizing.tcl. It loads the corner library, sets the
* temperature and the parameter vdd, and includes the C2A netlist.
.include setup.sp

* The 20 to 80 % input slew is 80 ps, so a full swing takes slew / 0.6
.param slew=80p load=5f
.param ramp={slew/0.6}

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive the switching sequence, one edge every 2 ns
Va a 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 7n {vdd} {7n+ramp} 0 11n 0 {11n+ramp} {vdd} 13n {vdd}
+ {13n+ramp} 0)
Vp p 0 PWL(0 0 3n 0 {3n+ramp} {vdd} 5n {vdd} {5n+ramp} 0 9n 0 {9n+ramp} {vdd} 15n {vdd}
+ {15n+ramp} 0)
X1 a p q vdd vss C2A
Cq q 0 {load}

.tran 1p 17n 0 5p

* Delay from the last input to Q
.meas tran tp_rise_p TRIG v(p) VAL={vdd/2} TD=2.9n RISE=1 TARG v(q) VAL={vdd/2} TD=2.9n RISE=1
.meas tran tp_fall_p_low TRIG v(a) VAL={vdd/2} TD=6.9n FALL=1 TARG v(q) VAL={vdd/2} TD=6.9n FALL=1
.meas tran tp_rise_a TRIG v(a) VAL={vdd/2} TD=10.9n RISE=1 TARG v(q) VAL={vdd/2} TD=10.9n RISE=1
.meas tran tp_fall_p_high TRIG v(a) VAL={vdd/2} TD=12.9n FALL=1 TARG v(q) VAL={vdd/2} TD=12.9n FALL=1

* Charge from the supply over two full cycles of Q, P last and then A last on the rise
.meas tran charge_cycle_p INTEG i(vdd) FROM=0.9n TO=8.9n
.meas tran charge_cycle_a INTEG i(vdd) FROM=8.9n TO=16.9n

* Excursion of QN during the input edges that leave Q alone
.meas tran qn_min_a MIN v(x1.qn) FROM=1n TO=2n
.meas tran qn_max_p MAX v(x1.qn) FROM=5n TO=6n
.meas tran qn_min_p_rise MIN v(x1.qn) FROM=9n TO=10n
.meas tran qn_min_p_fall MIN v(x1.qn) FROM=15n TO=16n

* Level of QN at the end of each kept state, A high and P low
.meas tran qn_kept_high FIND v(x1.qn) AT=2.9n
.meas tran qn_kept_low FIND v(x1.qn) AT=6.9n

* Levels of Q, from each edge that leaves Q alone and after each edge that switches it
.meas tran q_low_start MAX v(q) FROM=0 TO=0.95n
.meas tran q_low_hold_a MAX v(q) FROM=1n TO=2.95n
.meas tran q_high_p MIN v(q) FROM=4n TO=4.95n
.meas tran q_high_hold_p MIN v(q) FROM=5n TO=6.95n
.meas tran q_low_p_low MAX v(q) FROM=8n TO=8.95n
.meas tran q_low_hold_p MAX v(q) FROM=9n TO=10.95n
.meas tran q_high_a MIN v(q) FROM=12n TO=12.95n
.meas tran q_low_p_high MAX v(q) FROM=14n TO=14.95n
.meas tran q_low_hold_p_fall MAX v(q) FROM=15n TO=17n

.control
set num_threads=1
run

* Write the switching waveforms with one time column
set wr_singlescale
set wr_vecnames
wrdata c2a_sizing.data v(a) v(p) v(q) v(x1.qn) i(vdd)

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
