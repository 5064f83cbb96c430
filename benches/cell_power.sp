bitcell7t mean power over write 1, read, hold, write 0, read, hold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bitcell7t.spice
.param vdd = 1.8
.temp 27

* cell and supplies
* The cell has its own VDD source, so i(vdd) is the cell's current alone.
* The bitline source's current is left out of the power.
Vdd vdd 0 {vdd}
Vss vss 0 0
X1 bl wl w wb vdd vss bitcell7t

* sequence
* Six 20 ns steps: write 1, read, hold, write 0, read, hold. WL is high from
* 2 to 12 ns in every write and read, and W and WB open the loop over the same
* window in the writes. BL is held at VDD except for the write 0, where it is
* low from 61 to 73 ns, 1 ns either side of WL.
Vwl wl 0 pwl(0 0
+ 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+ 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0
+ 62n 0 62.1n {vdd} 72n {vdd} 72.1n 0
+ 82n 0 82.1n {vdd} 92n {vdd} 92.1n 0)
Vw w 0 pwl(0 0
+ 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+ 62n 0 62.1n {vdd} 72n {vdd} 72.1n 0)
Vwb wb 0 pwl(0 {vdd}
+ 2n {vdd} 2.1n 0 12n 0 12.1n {vdd}
+ 62n {vdd} 62.1n 0 72n 0 72.1n {vdd})
Vbl bl 0 pwl(0 {vdd}
+ 61n {vdd} 61.1n 0 73n 0 73.1n {vdd})

* stored 0 before the write 1
.ic v(x1.q)=0 v(x1.qb)={vdd} v(x1.qf)=0

.control
set num_threads=1
set numdgt=10
tran 10p 120n
let supply = @vdd[dc]
meas tran current_avg avg i(vdd) from=0 to=120n
let power = -supply * current_avg

* Q at the end of each write and hold step
meas tran q_write_1 find v(x1.q) at=19.9n
meas tran q_hold_1 find v(x1.q) at=59.9n
meas tran q_write_0 find v(x1.q) at=79.9n
meas tran q_hold_0 find v(x1.q) at=119.9n

print supply > cell_power.txt
print power >> cell_power.txt
print q_write_1 >> cell_power.txt
print q_hold_1 >> cell_power.txt
print q_write_0 >> cell_power.txt
print q_hold_0 >> cell_power.txt
.endc

.end
