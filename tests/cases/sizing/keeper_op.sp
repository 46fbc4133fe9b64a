C2 keeper fight levels from an operating point

* setup.sp is written beside this deck by sizing::prepare, as for the bench
.include setup.sp

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Hold Q at its old value against each switching stack
Xfall vdd vdd vdd qfall vdd vss C2
Vqfall qfall 0 0
Xrise vss vss vdd qrise vdd vss C2
Vqrise qrise 0 {vdd}

.control
set num_threads=1
op
print v(xfall.qn) v(xrise.qn)
quit
.endc

.end
