precharge standby supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/precharge.spice
.param vdd = 1.8

* The pull-ups are on in standby and leak next to nothing themselves, so gmin
* is set far below the currents measured in the other blocks.
.option gmin=1e-18

* standby, PCHB low and the bitlines left to the pull-ups
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpchb pchb 0 0

xpre pchb bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rbl vdd vss precharge

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdd)
let idd = -i(vdd)
let iss = i(vss)

print supply > precharge_standby.txt
print idd >> precharge_standby.txt
print iss >> precharge_standby.txt
print all > precharge_nodes.txt
.endc

.end
