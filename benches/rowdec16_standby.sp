rowdec16 standby supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/rowdec16.spice
.param vdd = 1.8
.param addr = 0

* The default gmin of 1e-12 S would add 1.8 pA at each reversed junction,
* which over the block's hundreds of devices is more than its whole standby
* current at tt, so gmin is set far below the currents measured.
.option gmin=1e-18

* address bits
.param a0 = {addr - 2 * floor(addr / 2)}
.param a1 = {floor(addr / 2) - 2 * floor(addr / 4)}
.param a2 = {floor(addr / 4) - 2 * floor(addr / 8)}
.param a3 = {floor(addr / 8) - 2 * floor(addr / 16)}

* standby, clock, ACLK and WEN low
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 0
Vaclk aclk 0 0
Vwen wen 0 0
Vaddr0 addr0 0 {vdd * a0}
Vaddr1 addr1 0 {vdd * a1}
Vaddr2 addr2 0 {vdd * a2}
Vaddr3 addr3 0 {vdd * a3}

xdec addr0 addr1 addr2 addr3 ck aclk wen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 wb8 wb9 wb10 wb11 wb12 wb13 wb14 wb15
+ vdd vss rowdec16

* held register state
* With the clock low the slave latch of each register is closed and keeps
* the address it last took, which is the address still on its input. A DC
* solution exists for either value, so the nodeset picks it.
.nodeset v(xdec.xreg0.s)={vdd * (1 - a0)} v(xdec.a0)={vdd * a0} v(xdec.xreg0.x2)={vdd * (1 - a0)}
.nodeset v(xdec.xreg1.s)={vdd * (1 - a1)} v(xdec.a1)={vdd * a1} v(xdec.xreg1.x2)={vdd * (1 - a1)}
.nodeset v(xdec.xreg2.s)={vdd * (1 - a2)} v(xdec.a2)={vdd * a2} v(xdec.xreg2.x2)={vdd * (1 - a2)}
.nodeset v(xdec.xreg3.s)={vdd * (1 - a3)} v(xdec.a3)={vdd * a3} v(xdec.xreg3.x2)={vdd * (1 - a3)}

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdd)
let address = v(addr0) / v(vdd) + 2 * v(addr1) / v(vdd) + 4 * v(addr2) / v(vdd) + 8 * v(addr3) / v(vdd)
let idd = -i(vdd)
let iss = i(vss)

print supply > rowdec16_standby.txt
print address >> rowdec16_standby.txt
print idd >> rowdec16_standby.txt
print iss >> rowdec16_standby.txt
print all > rowdec16_nodes.txt
.endc

.end
