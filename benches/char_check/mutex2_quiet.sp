MUTEX2 quiet R1 energy after a hand-over, typ

* Run by hand, with build/extracted/MUTEX2.spice and the kit's .spiceinit copied beside this deck
* and PDK=ihp-sg13g2. R1 takes the grant, R2 waits, R1 hands over, and then R1 pulses twice while
* G2 holds the grant. A second copy of the cell gets the same sequence without the pulses, so the
* difference of the two supply charges is the energy of each pulse.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option method=gear reltol=1e-3
.include MUTEX2.spice

.param vdd=1.2
Vvdd vdd 0 {vdd}
Vref vref 0 {vdd}
Vvss vss 0 0

* Requests: 80 ps from 20 to 80 %, so a full swing takes 133.3 ps
Vr2 r2 0 PWL(0 0 1.5n 0 1.6333n 1.2)
Vr1 r1 0 PWL(0 0 0.5n 0 0.6333n 1.2 3n 1.2 3.1333n 0 5n 0 5.1333n 1.2 6.5n 1.2 6.6333n 0
+ 9n 0 9.1333n 1.2 10.5n 1.2 10.6333n 0)
Vq1 q1 0 PWL(0 0 0.5n 0 0.6333n 1.2 3n 1.2 3.1333n 0)
Xpulsed r1 r2 g1 g2 vdd vss MUTEX2
Xheld q1 r2 h1 h2 vref vss MUTEX2
Cg1 g1 0 5f
Cg2 g2 0 5f
Ch1 h1 0 5f
Ch2 h2 0 5f

.control
set num_threads=1
tran 1p 12n 0 5p
meas tran pulsed_first integ i(vvdd) from=4.9n to=8.9n
meas tran held_first integ i(vref) from=4.9n to=8.9n
meas tran pulsed_second integ i(vvdd) from=8.9n to=12n
meas tran held_second integ i(vref) from=8.9n to=12n
meas tran g2_low min v(g2) from=4.9n to=12n
let first_fj = -1.2e15 * (pulsed_first - held_first)
let second_fj = -1.2e15 * (pulsed_second - held_second)
print first_fj second_fj
quit
.endc
.end
