C2 A to Q delay check at 80 ps and 5 fF

* The corner is typ_1p20V_25C. C2.spice is the extracted netlist, copied beside this deck by
* tools/char_check.tcl.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include C2.spice

.param vdd=1.2 slew=80p load=5f
.param ramp={slew/0.6}

* Supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Start with B high and release reset, then lower B ahead of the second A edge so that Q waits for A.
* B is high from the operating point on because m1, floating behind nB1 while A is low, climbs towards
* its DC level for microseconds after B rises, and the characteriser starts the A edge from that level.
Vreset reset_b 0 PWL(0 0 50p 0 {50p+ramp} {vdd})
Vb b 0 PWL(0 {vdd} 1.2n {vdd} {1.2n+ramp} 0)
Va a 0 PWL(0 0 0.6n 0 {0.6n+ramp} {vdd} 1.8n {vdd} {1.8n+ramp} 0)
X1 a b reset_b q vdd vss C2
Cload q 0 {load}

.tran 0.5p 2.6n 0 0.5p

* Check the side states before each A edge
.meas tran q_low MAX v(q) FROM=0.4n TO=0.59n
.meas tran q_high MIN v(q) FROM=1.5n TO=1.79n

* Delay from 50% of A to 50% of Q
.meas tran delay_rise TRIG v(a) VAL={vdd/2} RISE=1 TARG v(q) VAL={vdd/2} RISE=1
.meas tran delay_fall TRIG v(a) VAL={vdd/2} FALL=1 TARG v(q) VAL={vdd/2} FALL=1

.control
set num_threads=1
run
echo "char_check run complete"

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
