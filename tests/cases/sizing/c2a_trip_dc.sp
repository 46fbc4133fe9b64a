C2A input trip point from a DC sweep

* setup.sp is written beside this deck by sizing::prepare, as for the bench
.include setup.sp

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Sweep A up with P high from Q low
Vramp ramp 0 0
Xtrip ramp vdd qtrip vdd vss C2A

.dc Vramp 0 {vdd} 1m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata trip_dc.data v(xtrip.qn)
quit
.endc

.end
