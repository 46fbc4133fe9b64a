C2A sizing bench

* setup.sp is written beside this deck by tools/sizing.tcl. It loads the corner library, sets the
* temperature and the parameter vdd, and includes the C2A netlist.
.include setup.sp

.param slew=60p load=5f

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive the switching sequence
Va a 0 PWL(0 0 2n 0 {2n+slew} {vdd} 5n {vdd} {5n+slew} 0 7n 0 {7n+slew} {vdd} 8n {vdd} {8n+slew} 0)
Vp p 0 PWL(0 0 3n 0 {3n+slew} {vdd} 4n {vdd} {4n+slew} 0 6n 0 {6n+slew} {vdd})
X1 a p q vdd vss C2A
Cq q 0 {load}

* Ramp A slowly with P high to find the trip points, as in the C2 bench
Vramp ramp 0 PWL(0 0 0.5n 0 100.5n {vdd} 200.5n 0)
Xtrip ramp vdd qtrip vdd vss C2A
Ctrip qtrip 0 {load}

* Hold Q at its old value so the keeper stays fully on against the switching stack
Xfall vdd vdd qfall vdd vss C2A
Vqfall qfall 0 0
Xrise vss vss qrise vdd vss C2A
Vqrise qrise 0 {vdd}

.tran 1p 201n 0 5p

* Delay from the last input to Q
.meas tran tp_rise_p TRIG v(p) VAL={vdd/2} TD=2.9n RISE=1 TARG v(q) VAL={vdd/2} TD=2.9n RISE=1
.meas tran tp_fall_p_low TRIG v(a) VAL={vdd/2} TD=4.9n FALL=1 TARG v(q) VAL={vdd/2} TD=4.9n FALL=1
.meas tran tp_rise_a TRIG v(a) VAL={vdd/2} TD=6.9n RISE=1 TARG v(q) VAL={vdd/2} TD=6.9n RISE=1
.meas tran tp_fall_p_high TRIG v(a) VAL={vdd/2} TD=7.9n FALL=1 TARG v(q) VAL={vdd/2} TD=7.9n FALL=1

* Time QN through the keeper fight
.meas tran qn_fall_p TRIG v(x1.qn) VAL={0.9*vdd} TD=2.9n FALL=1 TARG v(x1.qn) VAL={0.1*vdd} TD=2.9n FALL=1
.meas tran qn_rise_p_low TRIG v(x1.qn) VAL={0.1*vdd} TD=4.9n RISE=1 TARG v(x1.qn) VAL={0.9*vdd} TD=4.9n RISE=1
.meas tran qn_fall_a TRIG v(x1.qn) VAL={0.9*vdd} TD=6.9n FALL=1 TARG v(x1.qn) VAL={0.1*vdd} TD=6.9n FALL=1
.meas tran qn_rise_p_high TRIG v(x1.qn) VAL={0.1*vdd} TD=7.9n RISE=1 TARG v(x1.qn) VAL={0.9*vdd} TD=7.9n RISE=1

* Time Q into the load
.meas tran q_rise TRIG v(q) VAL={0.1*vdd} TD=2.9n RISE=1 TARG v(q) VAL={0.9*vdd} TD=2.9n RISE=1
.meas tran q_fall TRIG v(q) VAL={0.9*vdd} TD=4.9n FALL=1 TARG v(q) VAL={0.1*vdd} TD=4.9n FALL=1

* Check that Q holds from the input edge on, so a glitch through the keeper is caught as well
.meas tran q_hold_low_a MAX v(q) FROM=2n TO=2.95n
.meas tran q_hold_high_p MIN v(q) FROM=4n TO=4.95n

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
wrdata c2a_sizing.data v(a) v(p) v(q) v(x1.qn)

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
