C2 retention of QN with A and B disagreeing

* Hold for 100 us, so that without its keeper a stored zero on QN leaks most of the way to VDD at
* both corners. Without a keeper, the last edge alone moves QN by less than twice the limit, and
* below it on the schematic of C2, so a short hold would let the cell pass.
.param hold=100u slew=50p
.param t_last=6n t_start={t_last+2n} t_stop={t_start+hold}

* Supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Release reset, then bring every instance to its kept state by its last edge at t_last
Vreset reset_b 0 PWL(0 0 1n 0 {1n+slew} {vdd})
Vboth both 0 PWL(0 0 2n 0 {2n+slew} {vdd})
Vcycle cycle 0 PWL(0 0 2n 0 {2n+slew} {vdd} 4n {vdd} {4n+slew} 0)
Vfall fall 0 PWL(0 0 2n 0 {2n+slew} {vdd} {t_last} {vdd} {t_last+slew} 0)
Vrise rise 0 PWL(0 0 2n 0 {2n+slew} {vdd} 4n {vdd} {4n+slew} 0 {t_last} 0 {t_last+slew} {vdd})

* QN low with A B = 10 and 01, from A = B = 1 with one input falling
Xlow10 both fall reset_b q_low10 vdd vss C2
Xlow01 fall both reset_b q_low01 vdd vss C2

* QN high with A B = 10 and 01, from a full cycle back to A = B = 0 with one input rising
Xhigh10 rise cycle reset_b q_high10 vdd vss C2
Xhigh01 cycle rise reset_b q_high01 vdd vss C2

* Integrate with Gear at a tight tolerance, because the default reltol leaves about 1 mV of noise
* on the kept node, as large as the figure of a cell with its keeper.
.option method=gear reltol=1e-5

* Cap the step, because the default cap is the 10 ps print step
.tran 10p {t_stop} 0 {hold/500}

* Distance of QN from its rail over the hold, in volts
.meas tran low10_max MAX v(xlow10.qn) FROM={t_start} TO={t_stop}
.meas tran low10_min MIN v(xlow10.qn) FROM={t_start} TO={t_stop}
.meas tran low01_max MAX v(xlow01.qn) FROM={t_start} TO={t_stop}
.meas tran low01_min MIN v(xlow01.qn) FROM={t_start} TO={t_stop}
.meas tran high10_max MAX v(xhigh10.qn) FROM={t_start} TO={t_stop}
.meas tran high10_min MIN v(xhigh10.qn) FROM={t_start} TO={t_stop}
.meas tran high01_max MAX v(xhigh01.qn) FROM={t_start} TO={t_stop}
.meas tran high01_min MIN v(xhigh01.qn) FROM={t_start} TO={t_stop}

* Share of the supply for each state, then the worst
.meas tran droop_low10 PARAM='max(low10_max, -low10_min) / vdd'
.meas tran droop_low01 PARAM='max(low01_max, -low01_min) / vdd'
.meas tran droop_high10 PARAM='max(vdd - high10_min, high10_max - vdd) / vdd'
.meas tran droop_high01 PARAM='max(vdd - high01_min, high01_max - vdd) / vdd'
.meas tran droop_share PARAM='max(max(droop_low10, droop_low01), max(droop_high10, droop_high01))'

.control
set num_threads=1
run

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
