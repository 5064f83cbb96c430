trimdelay standby supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/trimdelay.spice
.param vdd = 1.8
.param trim = 0

* The default gmin of 1e-12 S would add 1.8 pA at each reversed junction,
* more than an off nfet leaks at tt, so gmin is set far below the currents
* measured.
.option gmin=1e-18

* trim bits
.param t0 = {trim - 2 * floor(trim / 2)}
.param t1 = {floor(trim / 2) - 2 * floor(trim / 4)}
.param t2 = {floor(trim / 4) - 2 * floor(trim / 8)}

* standby, RE low and TRIM at its static code
Vdd vdd 0 {vdd}
Vss vss 0 0
Vre re 0 0
Vtrim0 trim0 0 {vdd * t0}
Vtrim1 trim1 0 {vdd * t1}
Vtrim2 trim2 0 {vdd * t2}

xtrim re trim0 trim1 trim2 sae vdd vss trimdelay

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdd)
let trim = (v(trim0) + 2 * v(trim1) + 4 * v(trim2)) / v(vdd)
let idd = -i(vdd)
let iss = i(vss)

print supply > trimdelay_standby.txt
print trim >> trimdelay_standby.txt
print idd >> trimdelay_standby.txt
print iss >> trimdelay_standby.txt
print all > trimdelay_nodes.txt
.endc

.end
