v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 80 -30 100 -30 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 97.5 -32.5 102.5 -27.5 {name=DWL dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=W dir=in}
B 5 97.5 27.5 102.5 32.5 {name=WB dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 20 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} 85 -75 0 0 0.2 0.2 {}
T {DWL} 75 -30 0 1 0.2 0.2 {vcenter=true}
T {W} 75 0 0 1 0.2 0.2 {vcenter=true}
T {WB} 75 30 0 1 0.2 0.2 {vcenter=true}
T {VDD} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 40 0 0 0.2 0.2 {hcenter=true}
