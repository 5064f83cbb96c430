writedrv standby supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/writedrv.spice
.param vdd = 1.8
.param din = 0

* The default gmin of 1e-12 S would add 1.8 pA at each reversed junction,
* more than an off nfet leaks at tt, so gmin is set far below the currents
* measured.
.option gmin=1e-18

* data bits
.param d0 = {din - 2 * floor(din / 2)}
.param d1 = {floor(din / 2) - 2 * floor(din / 4)}
.param d2 = {floor(din / 4) - 2 * floor(din / 8)}
.param d3 = {floor(din / 8) - 2 * floor(din / 16)}
.param d4 = {floor(din / 16) - 2 * floor(din / 32)}
.param d5 = {floor(din / 32) - 2 * floor(din / 64)}
.param d6 = {floor(din / 64) - 2 * floor(din / 128)}
.param d7 = {floor(din / 128) - 2 * floor(din / 256)}

* standby, WDE low and D holding the registered data
Vdd vdd 0 {vdd}
Vss vss 0 0
Vwde wde 0 0
Vd0 d0 0 {vdd * d0}
Vd1 d1 0 {vdd * d1}
Vd2 d2 0 {vdd * d2}
Vd3 d3 0 {vdd * d3}
Vd4 d4 0 {vdd * d4}
Vd5 d5 0 {vdd * d5}
Vd6 d6 0 {vdd * d6}
Vd7 d7 0 {vdd * d7}

* The precharge holds every bitline at VDD. Its own source carries what the
* released drivers leak from the bitlines, which in the macro comes from VDD
* through the pull-ups, so idd counts it.
Vbl bl 0 {vdd}

xwd wde d0 d1 d2 d3 d4 d5 d6 d7 bl bl bl bl bl bl bl bl vdd vss writedrv

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdd)
let din = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3)
+ + 16 * v(d4) + 32 * v(d5) + 64 * v(d6) + 128 * v(d7)) / v(vdd)
let ibl = -i(vbl)
let idd = -i(vdd) + ibl
let iss = i(vss)

print supply > writedrv_standby.txt
print din >> writedrv_standby.txt
print ibl >> writedrv_standby.txt
print idd >> writedrv_standby.txt
print iss >> writedrv_standby.txt
print all > writedrv_nodes.txt
.endc

.end
