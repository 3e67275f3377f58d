v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 80 -20 60 -20 {}
L 7 80 0 60 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VIN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN_I dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ENB_I dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=IB_EA dir=out}
T {VIN} -55 -25 0 0 0.2 0.2 {}
T {EN_I} -55 -5 0 0 0.2 0.2 {}
T {ENB_I} -55 15 0 0 0.2 0.2 {}
T {IB_EA} 55 -25 0 1 0.2 0.2 {}
T {VSS} 55 -5 0 1 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
