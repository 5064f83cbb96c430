bitcell7t hold leakage with 0 and with 1 stored
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/bitcell7t.spice
.param vdd = 1.8
.temp 27

* The default gmin of 1e-12 S puts about 1.8 pA across every reversed
* junction at 1.8 V, several times the cell's own leakage at tt, so gmin is
* set far below the current measured.
.option gmin=1e-16

* two cells in hold
* One cell holds 0 and the other 1, and each has its own VSS source, so a
* single operating point gives both leakage currents. Every leakage path of
* the cell, from VDD and from the bitline, ends in VSS.
Vdd vdd 0 {vdd}
Vss0 vss0 0 0
Vss1 vss1 0 0
Vbl bl 0 {vdd}
Vwl wl 0 0
Vw w 0 0
Vwb wb 0 {vdd}
X0 bl wl w wb vdd vss0 bitcell7t
X1 bl wl w wb vdd vss1 bitcell7t

* stored values
.nodeset v(x0.q)=0 v(x0.qb)={vdd} v(x0.qf)=0
.nodeset v(x1.q)={vdd} v(x1.qb)=0 v(x1.qf)={vdd}

.control
set num_threads=1
set numdgt=10
op
let supply = @vdd[dc]
let leak_0 = i(vss0)
let leak_1 = i(vss1)
let q_0 = v(x0.q)
let q_1 = v(x1.q)

print supply > cell_leakage.txt
print leak_0 >> cell_leakage.txt
print leak_1 >> cell_leakage.txt
print q_0 >> cell_leakage.txt
print q_1 >> cell_leakage.txt
.endc

.end
