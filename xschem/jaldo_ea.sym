v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 60 -40 80 -40 {}
L 7 60 0 80 0 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VIN dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VREF dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=FB dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=VG dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=IB_EA dir=inout}
T {VIN} -55 -45 0 0 0.2 0.2 {}
T {VSS} -55 -25 0 0 0.2 0.2 {}
T {VREF} -55 -5 0 0 0.2 0.2 {}
T {FB} -55 15 0 0 0.2 0.2 {}
T {VG} 55 -45 0 1 0.2 0.2 {}
T {IB_EA} 55 -5 0 1 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
