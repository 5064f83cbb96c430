sense standby supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/sense.spice
.param vdd = 1.8
.param dout = 0

* The default gmin of 1e-12 S would add 1.8 pA at each reversed junction,
* more than an off nfet leaks at tt, so gmin is set far below the currents
* measured.
.option gmin=1e-18

* held output bits
.param o0 = {dout - 2 * floor(dout / 2)}
.param o1 = {floor(dout / 2) - 2 * floor(dout / 4)}
.param o2 = {floor(dout / 4) - 2 * floor(dout / 8)}
.param o3 = {floor(dout / 8) - 2 * floor(dout / 16)}
.param o4 = {floor(dout / 16) - 2 * floor(dout / 32)}
.param o5 = {floor(dout / 32) - 2 * floor(dout / 64)}
.param o6 = {floor(dout / 64) - 2 * floor(dout / 128)}
.param o7 = {floor(dout / 128) - 2 * floor(dout / 256)}

* standby, SAE low
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsae sae 0 0

* The precharge holds every bitline at VDD. Its own source carries what the
* sense inverters draw from the bitlines, which in the macro comes from VDD
* through the pull-ups, so idd counts it.
Vbl bl 0 {vdd}

xsense sae bl bl bl bl bl bl bl bl dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss sense

* held register state
* With SAE low the slave latch of each output register is closed and keeps the
* bit of the last read, while the master follows the sense inverter. Q is the
* inverse of DOUT, because the output driver inverts. A DC solution exists for
* either value, so the nodeset picks it.
.nodeset v(xsense.xc0reg.s)={vdd * o0} v(xsense.dq0)={vdd * (1 - o0)} v(xsense.xc0reg.x2)={vdd * o0}
.nodeset v(xsense.xc1reg.s)={vdd * o1} v(xsense.dq1)={vdd * (1 - o1)} v(xsense.xc1reg.x2)={vdd * o1}
.nodeset v(xsense.xc2reg.s)={vdd * o2} v(xsense.dq2)={vdd * (1 - o2)} v(xsense.xc2reg.x2)={vdd * o2}
.nodeset v(xsense.xc3reg.s)={vdd * o3} v(xsense.dq3)={vdd * (1 - o3)} v(xsense.xc3reg.x2)={vdd * o3}
.nodeset v(xsense.xc4reg.s)={vdd * o4} v(xsense.dq4)={vdd * (1 - o4)} v(xsense.xc4reg.x2)={vdd * o4}
.nodeset v(xsense.xc5reg.s)={vdd * o5} v(xsense.dq5)={vdd * (1 - o5)} v(xsense.xc5reg.x2)={vdd * o5}
.nodeset v(xsense.xc6reg.s)={vdd * o6} v(xsense.dq6)={vdd * (1 - o6)} v(xsense.xc6reg.x2)={vdd * o6}
.nodeset v(xsense.xc7reg.s)={vdd * o7} v(xsense.dq7)={vdd * (1 - o7)} v(xsense.xc7reg.x2)={vdd * o7}

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdd)
let ibl = -i(vbl)
let idd = -i(vdd) + ibl
let iss = i(vss)

print supply > sense_standby.txt
print ibl >> sense_standby.txt
print idd >> sense_standby.txt
print iss >> sense_standby.txt
print all > sense_nodes.txt
.endc

.end
