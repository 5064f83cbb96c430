v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -520 0 -470 0 {lab=BL}
N -440 -80 -440 -40 {lab=RWL}
N -520 -80 -440 -80 {lab=RWL}
N -440 0 -440 40 {lab=VSS}
N -410 0 -340 0 {lab=VSS}
N -340 0 -300 0 {lab=VSS}
N -300 0 -220 0 {lab=VSS}
N -220 -60 -220 0 {lab=VSS}
N -220 0 -220 60 {lab=VSS}
N -340 0 -340 370 {lab=VSS}
N -340 370 -160 370 {lab=VSS}
N -180 -30 -180 0 {lab=QB}
N -180 0 -180 30 {lab=QB}
N -180 0 -100 0 {lab=QB}
N -100 0 -20 0 {lab=QB}
N -20 -60 -20 0 {lab=QB}
N -20 0 -20 60 {lab=QB}
N 20 -30 20 0 {lab=QF}
N 20 0 20 30 {lab=QF}
N 20 0 80 0 {lab=QF}
N 80 0 140 0 {lab=QF}
N 140 0 140 370 {lab=QF}
N -40 370 140 370 {lab=QF}
N -260 -120 -180 -120 {lab=VDD}
N -180 -120 20 -120 {lab=VDD}
N -180 -120 -180 -90 {lab=VDD}
N 20 -120 20 -90 {lab=VDD}
N -180 -60 -130 -60 {lab=VDD}
N 20 -60 70 -60 {lab=VDD}
N -260 120 -180 120 {lab=VSS}
N -180 120 20 120 {lab=VSS}
N -180 90 -180 120 {lab=VSS}
N 20 90 20 120 {lab=VSS}
N -180 60 -130 60 {lab=VSS}
N 20 60 70 60 {lab=VSS}
N -160 260 -130 260 {lab=VSS}
N -160 260 -160 370 {lab=VSS}
N -160 370 -160 480 {lab=VSS}
N -160 480 -130 480 {lab=VSS}
N -70 260 -40 260 {lab=QF}
N -40 260 -40 370 {lab=QF}
N -40 370 -40 480 {lab=QF}
N -70 480 -40 480 {lab=QF}
N -100 260 -100 300 {lab=VDD}
N -100 440 -100 480 {lab=VSS}
N -200 200 -100 200 {lab=W}
N -100 200 -100 220 {lab=W}
N -100 520 -100 540 {lab=WB}
N -200 540 -100 540 {lab=WB}
C {devices/iopin.sym} -520 0 0 1 {name=p1 lab=BL}
C {devices/ipin.sym} -520 -80 0 0 {name=p2 lab=RWL}
C {devices/ipin.sym} -200 200 0 0 {name=p3 lab=W}
C {devices/ipin.sym} -200 540 0 0 {name=p4 lab=WB}
C {devices/iopin.sym} -260 -120 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -260 120 0 1 {name=p6 lab=VSS}
C {devices/lab_wire.sym} -300 0 0 0 {name=p7 lab=VSS}
C {devices/lab_wire.sym} -100 0 0 0 {name=p8 lab=QB}
C {devices/lab_wire.sym} 80 0 0 0 {name=p9 lab=QF}
C {devices/lab_pin.sym} -440 40 1 1 {name=p10 lab=VSS}
C {devices/lab_pin.sym} -130 -60 0 1 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 70 -60 0 1 {name=p12 lab=VDD}
C {devices/lab_pin.sym} -130 60 0 1 {name=p13 lab=VSS}
C {devices/lab_pin.sym} 70 60 0 1 {name=p14 lab=VSS}
C {devices/lab_pin.sym} -100 300 1 1 {name=p15 lab=VDD}
C {devices/lab_pin.sym} -100 440 3 1 {name=p16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -440 -20 3 1 {name=M1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -60 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=M3
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M5
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -100 500 1 1 {name=M6
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 3 1 {name=M7
W=0.42
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
