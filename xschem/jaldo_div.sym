v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 80 -10 60 -10 {}
L 7 80 10 60 10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VOUT dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=FB dir=out}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=EN_I dir=in}
T {VOUT} -55 -15 0 0 0.2 0.2 {}
T {EN_I} -55 5 0 0 0.2 0.2 {}
T {FB} 55 -15 0 1 0.2 0.2 {}
T {VSS} 55 5 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 35 0 0 0.2 0.2 {hcenter=true}
