bitcell7t read SNM and write margin
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bitcell7t.spice
.param vdd = 1.8

* cell and supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
X1 bl wl w wb vdd vss bitcell7t

* access and write gate
* The DC values hold the read bias (WL high, loop closed) for both sweeps.
* The transient uses the PWL instead, which stays idle until 100 ps and then
* writes.
Vbl bl 0 {vdd}
Vwl wl 0 dc {vdd} pwl(0 0 100p 0 150p {vdd})
Vw w 0 dc 0 pwl(0 0 100p 0 150p {vdd})
Vwb wb 0 dc {vdd} pwl(0 {vdd} 100p {vdd} 150p 0)

* node forcing
* Each source reaches its node through a resistor that is switched between
* 1 mOhm (forcing) and 1 TOhm (released), so that one instance, and so one
* mismatch draw, serves every analysis. Released, a source moves Q by less
* than 10 uV.
Vq qforce 0 0
Rq qforce x1.q 1e12
Vqb qbforce 0 0
Rqb qbforce x1.qb 1e12

* stored 0 before the write
.ic v(x1.q)=0 v(x1.qb)={vdd} v(x1.qf)=0

.control
set num_threads=1
let supply = @vdd[dc]

* curve A, Q forced
alter rq = 1e-3
dc vq 0 $&supply 2m
wrdata snm_curve_a.txt v(x1.qb)
alter rq = 1e12

* curve B, QB forced
alter rqb = 1e-3
dc vqb 0 $&supply 2m
wrdata snm_curve_b.txt v(x1.q)
alter rqb = 1e12

* write 1, Q at the end of a 5 ns pulse
tran 10p 5.1n 0 10p
wrdata snm_write.txt v(x1.q)
.endc

.end
