Off-state leakage of the gate library's transistors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8

* An off 0.42 um nfet leaks tens of femtoamperes at tt, and the default gmin
* of 1e-12 S would add 1.8 pA for each reversed junction, so gmin is set far
* below the current measured.
.option gmin=1e-18

* off nfets, drain at VDD and gate, source and bulk at VSS
Vn420 dn420 0 {vdd}
Vn650 dn650 0 {vdd}
Vn420l dn420l 0 {vdd}
XN420 dn420 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN650 dn650 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XN420L dn420l 0 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1

* off pfets, gate, source and bulk at VDD and drain at VSS
Vph420 sph420 0 {vdd}
Vph630 sph630 0 {vdd}
Vp420 sp420 0 {vdd}
Vp630 sp630 0 {vdd}
Vp420l sp420l 0 {vdd}
XPH420 0 sph420 sph420 sph420 sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XPH630 0 sph630 sph630 sph630 sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XP420 0 sp420 sp420 sp420 sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XP630 0 sp630 sp630 sp630 sky130_fd_pr__pfet_01v8 L=0.15 W=0.63 nf=1 m=1
XP420L 0 sp420l sp420l sp420l sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 m=1

* reversed devices, both diffusions at the far rail and the gate at the bulk's
* This is the bias of a device in an open transmission gate when both sides
* sit at the rail opposite its bulk. The channel has no bias, but both
* diffusions leak into the bulk.
Vn420r rn420 0 {vdd}
Vn650r rn650 0 {vdd}
Vn420lr rn420l 0 {vdd}
XN420R rn420 0 rn420 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN650R rn650 0 rn650 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XN420LR rn420l 0 rn420l 0 sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
Vph420r rph420 0 {vdd}
Vph630r rph630 0 {vdd}
Vp420r rp420 0 {vdd}
Vp630r rp630 0 {vdd}
Vp420lr rp420l 0 {vdd}
XPH420R 0 rph420 0 rph420 sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XPH630R 0 rph630 0 rph630 sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.63 nf=1 m=1
XP420R 0 rp420 0 rp420 sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XP630R 0 rp630 0 rp630 sky130_fd_pr__pfet_01v8 L=0.15 W=0.63 nf=1 m=1
XP420LR 0 rp420l 0 rp420l sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 m=1

.control
set num_threads=1
set numdgt=10
op
let supply = v(dn420)
let nfet_w420 = -i(vn420)
let nfet_w650 = -i(vn650)
let nfet_w420_l250 = -i(vn420l)
let pfet_hvt_w420 = -i(vph420)
let pfet_hvt_w630 = -i(vph630)
let pfet_w420 = -i(vp420)
let pfet_w630 = -i(vp630)
let pfet_w420_l250 = -i(vp420l)
let nfet_w420_reversed = -i(vn420r)
let nfet_w650_reversed = -i(vn650r)
let nfet_w420_l250_reversed = -i(vn420lr)
let pfet_hvt_w420_reversed = -i(vph420r)
let pfet_hvt_w630_reversed = -i(vph630r)
let pfet_w420_reversed = -i(vp420r)
let pfet_w630_reversed = -i(vp630r)
let pfet_w420_l250_reversed = -i(vp420lr)

print supply > device_leakage.txt
print nfet_w420 >> device_leakage.txt
print nfet_w650 >> device_leakage.txt
print nfet_w420_l250 >> device_leakage.txt
print pfet_hvt_w420 >> device_leakage.txt
print pfet_hvt_w630 >> device_leakage.txt
print pfet_w420 >> device_leakage.txt
print pfet_w630 >> device_leakage.txt
print pfet_w420_l250 >> device_leakage.txt
print nfet_w420_reversed >> device_leakage.txt
print nfet_w650_reversed >> device_leakage.txt
print nfet_w420_l250_reversed >> device_leakage.txt
print pfet_hvt_w420_reversed >> device_leakage.txt
print pfet_hvt_w630_reversed >> device_leakage.txt
print pfet_w420_reversed >> device_leakage.txt
print pfet_w630_reversed >> device_leakage.txt
print pfet_w420_l250_reversed >> device_leakage.txt
.endc

.end
