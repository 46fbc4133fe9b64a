STG retention of every core storage node in each state where it is kept

* Hold for 100 us, as for C2 and C2A, whose cores STG reuses: without the keepers a stored value
* leaks most of the way to the other rail at both corners.
.param hold=100u slew=50p
.param t_last=7n t_start={t_last+2n} t_stop={t_start+hold}

* Supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Release reset, then walk each instance through the signal order to its kept state, ENR following
* EN by 1 ns; every last edge falls at t_last
Vreset reset_b 0 PWL(0 0 1n 0 {1n+slew} {vdd})
Vlow low 0 0

* Idle empty after a whole cycle: in.QN and latch.QN high
Vrin_e rin_e 0 PWL(0 0 2n 0 {2n+slew} {vdd} 4n {vdd} {4n+slew} 0)
Venr_e enr_e 0 PWL(0 0 3n 0 {3n+slew} {vdd} 6n {vdd} {6n+slew} 0)
Vaout_e aout_e 0 PWL(0 0 5n 0 {5n+slew} {vdd} {t_last} {vdd} {t_last+slew} 0)
Xempty rin_e aout_e enr_e reset_b ain_e rout_e en_e vdd vss STG

* Idle full: latch.QN low once RIN has fallen
Vrin_f rin_f 0 PWL(0 0 2n 0 {2n+slew} {vdd} {t_last} {vdd} {t_last+slew} 0)
Venr_f enr_f 0 PWL(0 0 3n 0 {3n+slew} {vdd})
Xfull rin_f low enr_f reset_b ain_f rout_f en_f vdd vss STG

* Full with the next word waiting on RIN: in.QN high, latch.QN low
Vrin_w rin_w 0 PWL(0 0 2n 0 {2n+slew} {vdd} 4n {vdd} {4n+slew} 0 {t_last} 0 {t_last+slew} {vdd})
Xwait rin_w low enr_f reset_b ain_w rout_w en_w vdd vss STG

* AIN high with RIN still high: in.QN low
Vrin_a rin_a 0 PWL(0 0 2n 0 {2n+slew} {vdd})
Venr_a enr_a 0 PWL(0 0 {t_last} 0 {t_last+slew} {vdd})
Xacked rin_a low enr_a reset_b ain_a rout_a en_a vdd vss STG

* Emptied towards a waiting word with AOUT still high: latch.QN and ack.QN high
Vrin_d rin_d 0 PWL(0 0 2n 0 {2n+slew} {vdd} 4n {vdd} {4n+slew} 0 5n 0 {5n+slew} {vdd})
Vaout_d aout_d 0 PWL(0 0 6n 0 {6n+slew} {vdd})
Venr_d enr_d 0 PWL(0 0 3n 0 {3n+slew} {vdd} {t_last} {vdd} {t_last+slew} 0)
Xdrained rin_d aout_d enr_d reset_b ain_d rout_d en_d vdd vss STG

* Integrate with Gear at a tight tolerance, as for C2, because the default reltol leaves noise on
* the kept nodes as large as the figure of a cell with its keepers
.option method=gear reltol=1e-5

* Cap the step, because the default cap is the 10 ps print step
.tran 10p {t_stop} 0 {hold/500}

* Each kept node, highest and lowest over the hold
.meas tran empty_in_min MIN v(xempty.xin.qn) FROM={t_start} TO={t_stop}
.meas tran empty_in_max MAX v(xempty.xin.qn) FROM={t_start} TO={t_stop}
.meas tran empty_latch_min MIN v(xempty.xlatch.qn) FROM={t_start} TO={t_stop}
.meas tran empty_latch_max MAX v(xempty.xlatch.qn) FROM={t_start} TO={t_stop}
.meas tran full_latch_min MIN v(xfull.xlatch.qn) FROM={t_start} TO={t_stop}
.meas tran full_latch_max MAX v(xfull.xlatch.qn) FROM={t_start} TO={t_stop}
.meas tran wait_in_min MIN v(xwait.xin.qn) FROM={t_start} TO={t_stop}
.meas tran wait_in_max MAX v(xwait.xin.qn) FROM={t_start} TO={t_stop}
.meas tran wait_latch_min MIN v(xwait.xlatch.qn) FROM={t_start} TO={t_stop}
.meas tran wait_latch_max MAX v(xwait.xlatch.qn) FROM={t_start} TO={t_stop}
.meas tran acked_in_min MIN v(xacked.xin.qn) FROM={t_start} TO={t_stop}
.meas tran acked_in_max MAX v(xacked.xin.qn) FROM={t_start} TO={t_stop}
.meas tran drained_latch_min MIN v(xdrained.xlatch.qn) FROM={t_start} TO={t_stop}
.meas tran drained_latch_max MAX v(xdrained.xlatch.qn) FROM={t_start} TO={t_stop}
.meas tran drained_ack_min MIN v(xdrained.xack.qn) FROM={t_start} TO={t_stop}
.meas tran drained_ack_max MAX v(xdrained.xack.qn) FROM={t_start} TO={t_stop}

* Share of the supply away from the kept rail, node by node, then the worst
.meas tran droop_empty_in PARAM='max(vdd - empty_in_min, empty_in_max - vdd) / vdd'
.meas tran droop_empty_latch PARAM='max(vdd - empty_latch_min, empty_latch_max - vdd) / vdd'
.meas tran droop_full_latch PARAM='max(full_latch_max, -full_latch_min) / vdd'
.meas tran droop_wait_in PARAM='max(vdd - wait_in_min, wait_in_max - vdd) / vdd'
.meas tran droop_wait_latch PARAM='max(wait_latch_max, -wait_latch_min) / vdd'
.meas tran droop_acked_in PARAM='max(acked_in_max, -acked_in_min) / vdd'
.meas tran droop_drained_latch PARAM='max(vdd - drained_latch_min, drained_latch_max - vdd) / vdd'
.meas tran droop_drained_ack PARAM='max(vdd - drained_ack_min, drained_ack_max - vdd) / vdd'
.meas tran droop_share PARAM='max(max(max(droop_empty_in, droop_empty_latch), max(droop_full_latch, droop_wait_in)), max(max(droop_wait_latch, droop_acked_in), max(droop_drained_latch, droop_drained_ack)))'

.control
set num_threads=1
run

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
