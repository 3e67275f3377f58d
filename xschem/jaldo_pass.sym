v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 60 -30 80 -30 {}
L 7 60 30 80 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VIN dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VG dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=VOUT dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {VIN} -55 -35 0 0 0.2 0.2 {}
T {VG} -55 -15 0 0 0.2 0.2 {}
T {VOUT} 55 -35 0 1 0.2 0.2 {}
T {VSS} 55 25 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
