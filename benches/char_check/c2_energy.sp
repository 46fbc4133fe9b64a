C2 B to Q switching energy check at 20 ps and 1 fF

* The corner is typ_1p20V_25C. C2.spice is the extracted netlist, copied beside this deck by
* tools/char_check.tcl.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include C2.spice

.param vdd=1.2 slew=20p load=1f
.param ramp={slew/0.6}

* Supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Release reset, then move A ahead of each B edge and let the floating stack nodes settle for 2.3 ns
Vreset reset_b 0 PWL(0 0 50p 0 {50p+ramp} {vdd})
Va a 0 PWL(0 0 200p 0 {200p+ramp} {vdd} 3.7n {vdd} {3.7n+ramp} 0)
Vb b 0 PWL(0 0 2.5n 0 {2.5n+ramp} {vdd} 6n {vdd} {6n+ramp} 0)
X1 a b reset_b q vdd vss C2
Cload q 0 {load}

* Keep the currents of the bridges and the output inverter. The device names are those of the extracted
* netlist (X3 pK, X12 nK, X11 nQ, X13 pQ), and tools/char_check.tcl checks them before each run.
.save all @n.x1.x3.nsg13_lv_pmos[ids] @n.x1.x12.nsg13_lv_nmos[ids] @n.x1.x11.nsg13_lv_nmos[ids]
+ @n.x1.x13.nsg13_lv_pmos[ids]

.tran 1p 7n 0 1p

* Check the side states before each B edge
.meas tran q_low MAX v(q) FROM=2n TO=2.49n
.meas tran q_high MIN v(q) FROM=5.5n TO=5.99n

* Supply charge over each edge, and the supply current just before it
.meas tran charge_rise INTEG i(Vvdd) FROM=2.5n TO=3.5n
.meas tran leakage_rise AVG i(Vvdd) FROM=2.3n TO=2.48n
.meas tran charge_fall INTEG i(Vvdd) FROM=6n TO=7n
.meas tran leakage_fall AVG i(Vvdd) FROM=5.8n TO=5.98n

.control
set num_threads=1
run

* Sign each channel current from the VDD side to the VSS side. PSP gives ids without the direction, so
* charge that QN couples into Q and the inverter hands back, or that the bridges move between the
* two paths, would otherwise count as short circuit.
let keeper_rise_current = abs(@n.x1.x3.nsg13_lv_pmos[ids]) * ((v(x1.n2) gt v(x1.n1)) - (v(x1.n2) lt v(x1.n1)))
let crowbar_rise_current = abs(@n.x1.x11.nsg13_lv_nmos[ids]) * ((v(q) gt v(vss)) - (v(q) lt v(vss)))
let keeper_fall_current = abs(@n.x1.x12.nsg13_lv_nmos[ids]) * ((v(x1.m1) gt v(x1.m2)) - (v(x1.m1) lt v(x1.m2)))
let crowbar_fall_current = abs(@n.x1.x13.nsg13_lv_pmos[ids]) * ((v(vdd) gt v(q)) - (v(vdd) lt v(q)))

* Charge through the bridge and the output inverter device that turns off
meas tran keeper_rise integ keeper_rise_current from=2.5n to=3.5n
meas tran crowbar_rise integ crowbar_rise_current from=2.5n to=3.5n
meas tran keeper_fall integ keeper_fall_current from=6n to=7n
meas tran crowbar_fall integ crowbar_fall_current from=6n to=7n
echo "char_check run complete"

* Quit here, because ngspice -b runs the analysis a second time after the control block otherwise
quit
.endc

.end
