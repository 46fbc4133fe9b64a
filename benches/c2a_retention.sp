C2A retention of QN with A = 1 and P = 0

* Hold for 100 us, so that without its keeper a stored zero on QN leaks most of the way to VDD at
* both corners. Without a keeper, the last edge alone moves QN by less than twice the limit, so a
* short hold would catch a missing keeper by a thin margin that the layout sets.
.param hold=100u slew=50p
.param t_last=6n t_start={t_last+2n} t_stop={t_start+hold}

* Supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* QN low, set by P and then A rising, with P falling at t_last
Va_low a_low 0 PWL(0 0 3n 0 {3n+slew} {vdd})
Vp_low p_low 0 PWL(0 0 2n 0 {2n+slew} {vdd} {t_last} {vdd} {t_last+slew} 0)
Xlow a_low p_low q_low vdd vss C2A

* QN high, after A sets and clears Q with P high, then P falls and A rises at t_last
Va_high a_high 0 PWL(0 0 2n 0 {2n+slew} {vdd} 4n {vdd} {4n+slew} 0 {t_last} 0 {t_last+slew} {vdd})
Vp_high p_high 0 PWL(0 0 3n 0 {3n+slew} {vdd} 5n {vdd} {5n+slew} 0)
Xhigh a_high p_high q_high vdd vss C2A

* Integrate with Gear at a tight tolerance, because the default reltol leaves about 1 mV of noise
* on the kept node, as large as the figure of a cell with its keeper.
.option method=gear reltol=1e-5

* Cap the step, because the default cap is the 10 ps print step
.tran 10p {t_stop} 0 {hold/500}

* Distance of QN from its rail over the hold, in volts
.meas tran low_max MAX v(xlow.qn) FROM={t_start} TO={t_stop}
.meas tran low_min MIN v(xlow.qn) FROM={t_start} TO={t_stop}
.meas tran high_max MAX v(xhigh.qn) FROM={t_start} TO={t_stop}
.meas tran high_min MIN v(xhigh.qn) FROM={t_start} TO={t_stop}

* Share of the supply for each state, then the worst
.meas tran droop_low PARAM='max(low_max, -low_min) / vdd'
.meas tran droop_high PARAM='max(vdd - high_min, high_max - vdd) / vdd'
.meas tran droop_share PARAM='max(droop_low, droop_high)'

.control
set num_threads=1
run

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
