dff_n420_p630 holding Q with CK stopped high and stopped low for 400 us at ff
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../build/netlist/dff_n420_p630.spice
.param vdd = 1.8
.option chgtol=1e-16

* The stop is sized against leakage of about 11 pA, and the default gmin
* of 1e-12 S would add 1.8 pA across each reversed junction, so gmin is set far
* below that.
.option gmin=1e-18

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks
* Both rise at 2 and 6 ns and fall at 4 ns. CKH then stays high until
* 400000 ns and CKL stays low from 8 ns. Both rise again at 400002 ns. Edges
* take 50 ps.
Vckh ckh 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd}
+ 400000n {vdd} 400000.05n 0 400002n 0 400002.05n {vdd})
Vckl ckl 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0
+ 400002n 0 400002.05n {vdd})

* data
* Each flip-flop takes the complement of its stored value at 2 ns and the
* stored value (1 in xh1 and xl1, 0 in xh0 and xl0) at 6 ns. D then goes back
* to the complement for the whole stop, at 7 ns while CKH is high and at 9 ns
* while CKL is low, so the first edge after the stop flips Q.
Vdh1 dh1 0 pwl(0 0 3n 0 3.05n {vdd} 7n {vdd} 7.05n 0)
Vdh0 dh0 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd})
Vdl1 dl1 0 pwl(0 0 3n 0 3.05n {vdd} 9n {vdd} 9.05n 0)
Vdl0 dl0 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 9n 0 9.05n {vdd})

Xh1 dh1 ckh qh1 qbh1 vdd vss dff_n420_p630
Xh0 dh0 ckh qh0 qbh0 vdd vss dff_n420_p630
Xl1 dl1 ckl ql1 qbl1 vdd vss dff_n420_p630
Xl0 dl0 ckl ql0 qbl0 vdd vss dff_n420_p630
Ch1 qh1 0 5f
Ch0 qh0 0 5f
Cl1 ql1 0 5f
Cl0 ql0 0 5f

* step grid
* The maximum step of the run is 50 ns for the stop. These two sources have a
* corner every 10 ps from 0 to 10 ns and from 399998 to 400004 ns, and ngspice
* steps on every corner, so no step around the clock edges is over 10 ps.
Vfirst first 0 pulse(0 1 0 10p 10p 10p 40p 250)
Vlast last 0 pulse(0 1 399998n 10p 10p 10p 40p 150)

* leakage of an off 0.42 um nfet, the nfet of an inverter with its input low
* and its output held at VDD
Xoff vss yoff vdd vss inv_n420_p630
Voff yoff 0 {vdd}

.control
set num_threads=1
* Twelve digits keep 10 ps steps apart at 400 us.
set numdgt=12
set wr_singlescale
set wr_vecnames

op
let ioff = -i(voff)
print ioff

tran 10p 400004n 0 50n
wrdata dff_static.txt v(ckh) v(ckl) v(dh1) v(dh0) v(dl1) v(dl0) v(qh1) v(qbh1) v(qh0) v(qbh0) v(ql1) v(qbl1) v(ql0) v(qbl0)
.endc

.end
