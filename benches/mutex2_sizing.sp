MUTEX2 sizing bench

* setup.sp is written beside this deck by tools/sizing.tcl. It loads the corner library, sets the
* temperature and the parameter vdd, and includes the MUTEX2 netlist.
.include setup.sp

* The 20 to 80 % input slew is 80 ps, so a full swing takes slew / 0.6
.param slew=80p load=5f
.param ramp={slew/0.6}
.func up(t0) {min(1, max(0, (time - t0) / ramp))}

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Lone requests from 1 ns, then requests 1 fs apart from 9 ns and 1 ps apart from 17 ns. Behavioural
* sources carry the small separations, because PWL ramps that close together stop ngspice.
Br1 r1 0 v={vdd} * (up(1n) - up(3n) + up(9n) - up(13n) + up(17n) - up(20n))
Br2 r2 0 v={vdd} * (up(5n) - up(7n) + up(9.000001n) - up(15n) + up(17.001n) - up(21n))
X1 r1 r2 g1 g2 vdd vss MUTEX2
Cg1 g1 0 {load}
Cg2 g2 0 {load}
Blow low 0 v=min(v(g1), v(g2))

.tran 1p 23n 0 5p

* Delay of a lone request to its grant
.meas tran tp_g1_rise TRIG v(r1) VAL={vdd/2} TD=0.9n RISE=1 TARG v(g1) VAL={vdd/2} TD=0.9n RISE=1
.meas tran tp_g1_fall TRIG v(r1) VAL={vdd/2} TD=2.9n FALL=1 TARG v(g1) VAL={vdd/2} TD=2.9n FALL=1
.meas tran tp_g2_rise TRIG v(r2) VAL={vdd/2} TD=4.9n RISE=1 TARG v(g2) VAL={vdd/2} TD=4.9n RISE=1
.meas tran tp_g2_fall TRIG v(r2) VAL={vdd/2} TD=6.9n FALL=1 TARG v(g2) VAL={vdd/2} TD=6.9n FALL=1

* Resolution at 1 fs and 1 ps, and the hand-over to the waiting request
.meas tran tp_meta_fs TRIG v(r2) VAL={vdd/2} TD=8.9n RISE=1 TARG v(g1) VAL={vdd/2} TD=8.9n RISE=1
.meas tran tp_meta_ps TRIG v(r2) VAL={vdd/2} TD=16.9n RISE=1 TARG v(g1) VAL={vdd/2} TD=16.9n RISE=1
.meas tran tp_handover TRIG v(r1) VAL={vdd/2} TD=12.9n FALL=1 TARG v(g2) VAL={vdd/2} TD=12.9n RISE=1

* Charge from the supply over one lone request cycle
.meas tran charge_cycle INTEG i(vdd) FROM=0.9n TO=4.9n

* Grant levels: the loser and the lower of the two while both requests are high
.meas tran g2_low_fs MAX v(g2) FROM=8.9n TO=12.9n
.meas tran g2_low_ps MAX v(g2) FROM=16.9n TO=19.9n
.meas tran both_fs MAX v(low) FROM=8.9n TO=15.9n
.meas tran both_ps MAX v(low) FROM=16.9n TO=22.9n
.meas tran g1_low_start MAX v(g1) FROM=0 TO=0.95n
.meas tran g2_low_lone MAX v(g2) FROM=0.9n TO=4.9n
.meas tran g1_low_lone MAX v(g1) FROM=4.9n TO=8.9n
.meas tran g1_high_fs MIN v(g1) FROM=12n TO=12.9n
.meas tran g2_high_handover MIN v(g2) FROM=14n TO=14.9n

.control
set num_threads=1
run
quit
.endc

.end
