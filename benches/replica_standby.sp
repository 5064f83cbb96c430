replica standby supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/replica.spice
.param vdd = 1.8

* The default gmin of 1e-12 S would add 1.8 pA at each reversed junction,
* over 1% of what an off pfet of the inverter leaks at tt, so gmin is set far
* below the currents measured.
.option gmin=1e-18

* standby, RBL held at VDD by the precharge
Vdd vdd 0 {vdd}
Vss vss 0 0

* Its own source carries what the inverter draws from RBL, which in the macro
* comes from VDD through the pull-up, so idd counts it.
Vrbl rbl 0 {vdd}

xrep rbl re vdd vss replica

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdd)
let irbl = -i(vrbl)
let idd = -i(vdd) + irbl
let iss = i(vss)

print supply > replica_standby.txt
print irbl >> replica_standby.txt
print idd >> replica_standby.txt
print iss >> replica_standby.txt
print all > replica_nodes.txt
.endc

.end
