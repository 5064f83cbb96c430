dff_n420_p630 function, clock-to-Q at two loads and output inverter currents
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/dff_n420_p630.spice
.param vdd = 1.8
.temp 27
.option chgtol=1e-16

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock
* 4 ns period with 50 ps edges. CK rises at 2 + 4k ns and falls at 4 + 4k ns.
Vck ck 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)

* data of the function flip-flop
* Every D edge takes 50 ps, like the clock, and starts at least 400 ps away
* from the start of every CK edge. The value at each rising edge, from 2 ns
* on, is 0 1 0 1 0 1 0 1.
*   3.0 ns       rises while CK is high
*   7.6 ns       falls 400 ps before CK falls
*   10.4 ns      rises 400 ps after CK rises
*   16.4 ns      falls 400 ps after CK falls
*   18.7 ns      pulse to 1 for 600 ps while CK is high
*   21.0 ns      rises while CK is low
*   22.7 ns      pulse to 0 for 600 ps while CK is high
*   25.6 ns      falls 400 ps before CK rises
*   29.6 ns      rises 400 ps before CK rises
*   30.4 ns      falls 400 ps after CK rises
Vd d 0 pwl(0 0
+ 3.0n 0 3.05n {vdd}
+ 7.6n {vdd} 7.65n 0
+ 10.4n 0 10.45n {vdd}
+ 16.4n {vdd} 16.45n 0
+ 18.7n 0 18.75n {vdd} 19.3n {vdd} 19.35n 0
+ 21.0n 0 21.05n {vdd}
+ 22.7n {vdd} 22.75n 0 23.3n 0 23.35n {vdd}
+ 25.6n {vdd} 25.65n 0
+ 29.6n 0 29.65n {vdd}
+ 30.4n {vdd} 30.45n 0)
X1 d ck q qb vdd vss dff_n420_p630
C1 q 0 5f

* clock-to-Q flip-flops
* D changes 1 ns ahead of the rising edges at 6 and 14 ns, so Q rises at
* 6 ns and falls at 14 ns, with 8 ns in between for the heavy load to settle.
Vdt dt 0 pwl(0 0 5n 0 5.05n {vdd} 13n {vdd} 13.05n 0)
Xlight dt ck qlight qblight vdd vss dff_n420_p630
Clight qlight 0 5f
Xheavy dt ck qheavy qbheavy vdd vss dff_n420_p630
Cheavy qheavy 0 50f

* output inverter currents
* The inverter that drives Q is an inv_n420_p630. Each copy here has its input
* at a rail and its output held at VDD or VDD/2, so the source on the output
* carries the current of the one device that is on.
Xnfull vdd ynfull vdd vss inv_n420_p630
Vnfull ynfull 0 {vdd}
Xnhalf vdd ynhalf vdd vss inv_n420_p630
Vnhalf ynhalf 0 {vdd/2}
Xpfull vss ypfull vdd vss inv_n420_p630
Vpfull ypfull 0 0
Xphalf vss yphalf vdd vss inv_n420_p630
Vphalf yphalf 0 {vdd/2}

.control
set num_threads=1
set numdgt=7
set wr_singlescale
set wr_vecnames

op
let supply = v(vdd)
let ion_n_full = -i(vnfull)
let ion_n_half = -i(vnhalf)
let ion_p_full = i(vpfull)
let ion_p_half = i(vphalf)
print supply ion_n_full ion_n_half ion_p_full ion_p_half

* A 10 ps maximum step puts at least five points on every 50 ps edge, and a
* 1 ps step moves the clock-to-Q by under 1 ps.
tran 10p 34n 0 10p
wrdata dff_function.txt v(ck) v(d) v(q) v(qb)

* CK at 50 % rising to Q at 50 %
meas tran tcq_rise_light trig v(ck) val=0.9 td=5n rise=1 targ v(qlight) val=0.9 td=5n rise=1
meas tran tcq_fall_light trig v(ck) val=0.9 td=13n rise=1 targ v(qlight) val=0.9 td=13n fall=1
meas tran tcq_rise_heavy trig v(ck) val=0.9 td=5n rise=1 targ v(qheavy) val=0.9 td=5n rise=1
meas tran tcq_fall_heavy trig v(ck) val=0.9 td=13n rise=1 targ v(qheavy) val=0.9 td=13n fall=1
.endc

.end
