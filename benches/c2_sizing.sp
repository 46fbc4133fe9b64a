C2 sizing bench

* setup.sp is written beside this deck by tools/sizing.tcl. It loads the corner library, sets the
* temperature and the parameter vdd, and includes the C2 netlist.
.include setup.sp

.param slew=60p load=5f

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive the switching sequence
Va a 0 PWL(0 0 2n 0 {2n+slew} {vdd} 5n {vdd} {5n+slew} 0 7n 0 {7n+slew} {vdd} 8n {vdd} {8n+slew} 0
+ 10n 0 {10n+slew} {vdd} 17n {vdd} {17n+slew} 0)
Vb b 0 PWL(0 0 3n 0 {3n+slew} {vdd} 4n {vdd} {4n+slew} 0 6n 0 {6n+slew} {vdd} 9n {vdd} {9n+slew} 0
+ 11n 0 {11n+slew} {vdd} 14n {vdd} {14n+slew} 0)
Vrb rb 0 PWL(0 0 1n 0 {1n+slew} {vdd} 12n {vdd} {12n+slew} 0 13n 0 {13n+slew} {vdd} 15n {vdd}
+ {15n+slew} 0 16n 0 {16n+slew} {vdd} 18n {vdd} {18n+slew} 0)
X1 a b rb q vdd vss C2
Cq q 0 {load}

* Ramp both inputs slowly to find the trip points; at 12 mV/ns QN snaps within a few mV of the
* DC trip point, where a 10 ns ramp overshot it by about 40 mV
Vramp ramp 0 PWL(0 0 0.5n 0 100.5n {vdd} 200.5n 0)
Xtrip ramp ramp vdd qtrip vdd vss C2
Ctrip qtrip 0 {load}

* Hold Q at its old value so the keeper stays fully on against the switching stack
Xfall vdd vdd vdd qfall vdd vss C2
Vqfall qfall 0 0
Xrise vss vss vdd qrise vdd vss C2
Vqrise qrise 0 {vdd}

.tran 1p 201n 0 5p

* Delay from the last input to Q
.meas tran tp_rise_b TRIG v(b) VAL={vdd/2} TD=2.9n RISE=1 TARG v(q) VAL={vdd/2} TD=2.9n RISE=1
.meas tran tp_fall_a TRIG v(a) VAL={vdd/2} TD=4.9n FALL=1 TARG v(q) VAL={vdd/2} TD=4.9n FALL=1
.meas tran tp_rise_a TRIG v(a) VAL={vdd/2} TD=6.9n RISE=1 TARG v(q) VAL={vdd/2} TD=6.9n RISE=1
.meas tran tp_fall_b TRIG v(b) VAL={vdd/2} TD=8.9n FALL=1 TARG v(q) VAL={vdd/2} TD=8.9n FALL=1

* Time QN through the keeper fight
.meas tran qn_fall_b TRIG v(x1.qn) VAL={0.9*vdd} TD=2.9n FALL=1 TARG v(x1.qn) VAL={0.1*vdd} TD=2.9n FALL=1
.meas tran qn_rise_a TRIG v(x1.qn) VAL={0.1*vdd} TD=4.9n RISE=1 TARG v(x1.qn) VAL={0.9*vdd} TD=4.9n RISE=1
.meas tran qn_fall_a TRIG v(x1.qn) VAL={0.9*vdd} TD=6.9n FALL=1 TARG v(x1.qn) VAL={0.1*vdd} TD=6.9n FALL=1
.meas tran qn_rise_b TRIG v(x1.qn) VAL={0.1*vdd} TD=8.9n RISE=1 TARG v(x1.qn) VAL={0.9*vdd} TD=8.9n RISE=1

* Time Q into the load
.meas tran q_rise TRIG v(q) VAL={0.1*vdd} TD=2.9n RISE=1 TARG v(q) VAL={0.9*vdd} TD=2.9n RISE=1
.meas tran q_fall TRIG v(q) VAL={0.9*vdd} TD=4.9n FALL=1 TARG v(q) VAL={0.1*vdd} TD=4.9n FALL=1

* Check that Q holds with one input changed
.meas tran q_hold_low_a MAX v(q) FROM=2.5n TO=2.95n
.meas tran q_hold_high_b MIN v(q) FROM=4.5n TO=4.95n
.meas tran q_hold_low_b MAX v(q) FROM=6.5n TO=6.95n
.meas tran q_hold_high_a MIN v(q) FROM=8.5n TO=8.95n

* Reset from Q high, then from Q low
.meas tran q_reset_start MAX v(q) FROM=0 TO=1.95n
.meas tran t_reset_inputs TRIG v(rb) VAL={vdd/2} TD=11.9n FALL=1 TARG v(q) VAL={vdd/2} TD=11.9n FALL=1
.meas tran t_reset_hold TRIG v(rb) VAL={vdd/2} TD=14.9n FALL=1 TARG v(q) VAL={vdd/2} TD=14.9n FALL=1
.meas tran q_after_reset MAX v(q) FROM=16.5n TO=16.95n
.meas tran q_reset_low MAX v(q) FROM=17.5n TO=21n

* Trip points and fight levels
.meas tran vtrip_rise FIND v(ramp) WHEN v(xtrip.qn)={vdd/2} FALL=1
.meas tran vtrip_fall FIND v(ramp) WHEN v(xtrip.qn)={vdd/2} RISE=1
.meas tran qn_fight_low FIND v(xfall.qn) AT=20n
.meas tran qn_fight_high FIND v(xrise.qn) AT=20n

.control
set num_threads=1
run

* Write the switching waveforms with one time column
set wr_singlescale
set wr_vecnames
wrdata c2_sizing.data v(a) v(b) v(q) v(x1.qn)

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
