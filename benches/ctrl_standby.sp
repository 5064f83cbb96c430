ctrl standby supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/ctrl.spice
.param vdd = 1.8
.param din = 0
.param we = 0
.param ta = 0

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

* standby, CLK and CE low, the far end of DWL at DWL's level
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 0
Vce ce 0 0
Vwe we 0 {vdd * we}
Vdwlf dwlf 0 0
Vdin0 din0 0 {vdd * d0}
Vdin1 din1 0 {vdd * d1}
Vdin2 din2 0 {vdd * d2}
Vdin3 din3 0 {vdd * d3}
Vdin4 din4 0 {vdd * d4}
Vdin5 din5 0 {vdd * d5}
Vdin6 din6 0 {vdd * d6}
Vdin7 din7 0 {vdd * d7}

xctrl clk ce we din0 din1 din2 din3 din4 din5 din6 din7 dwlf ck aclk wen dwl rwl pchb wde
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd vss ctrl

* held register state
* With CK low the slave latches of the data, WE and toggle registers are closed
* and keep the value last taken, which for the data and WE is the value still on
* their inputs, and with CE low the toggle register takes TA back. The follow latch
* is open while CK is low, so TB is TA and needs no nodeset.
* A DC solution exists for either value of each closed latch, so the nodeset picks it.
.nodeset v(xctrl.xregd0.s)={vdd * (1 - d0)} v(d0)={vdd * d0} v(xctrl.xregd0.x2)={vdd * (1 - d0)}
.nodeset v(xctrl.xregd1.s)={vdd * (1 - d1)} v(d1)={vdd * d1} v(xctrl.xregd1.x2)={vdd * (1 - d1)}
.nodeset v(xctrl.xregd2.s)={vdd * (1 - d2)} v(d2)={vdd * d2} v(xctrl.xregd2.x2)={vdd * (1 - d2)}
.nodeset v(xctrl.xregd3.s)={vdd * (1 - d3)} v(d3)={vdd * d3} v(xctrl.xregd3.x2)={vdd * (1 - d3)}
.nodeset v(xctrl.xregd4.s)={vdd * (1 - d4)} v(d4)={vdd * d4} v(xctrl.xregd4.x2)={vdd * (1 - d4)}
.nodeset v(xctrl.xregd5.s)={vdd * (1 - d5)} v(d5)={vdd * d5} v(xctrl.xregd5.x2)={vdd * (1 - d5)}
.nodeset v(xctrl.xregd6.s)={vdd * (1 - d6)} v(d6)={vdd * d6} v(xctrl.xregd6.x2)={vdd * (1 - d6)}
.nodeset v(xctrl.xregd7.s)={vdd * (1 - d7)} v(d7)={vdd * d7} v(xctrl.xregd7.x2)={vdd * (1 - d7)}
.nodeset v(xctrl.xregwe.s)={vdd * (1 - we)} v(xctrl.weq)={vdd * we} v(xctrl.xregwe.x2)={vdd * (1 - we)}
.nodeset v(xctrl.xtoggle.s)={vdd * (1 - ta)} v(xctrl.ta)={vdd * ta} v(xctrl.xtoggle.x2)={vdd * (1 - ta)}

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdd)
let din = (v(din0) + 2 * v(din1) + 4 * v(din2) + 8 * v(din3)
+ + 16 * v(din4) + 32 * v(din5) + 64 * v(din6) + 128 * v(din7)) / v(vdd)
let we = v(we) / v(vdd)
let idd = -i(vdd)
let iss = i(vss)

print supply > ctrl_standby.txt
print din >> ctrl_standby.txt
print we >> ctrl_standby.txt
print idd >> ctrl_standby.txt
print iss >> ctrl_standby.txt
print all > ctrl_nodes.txt
.endc

.end
