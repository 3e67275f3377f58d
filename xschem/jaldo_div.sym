v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 7 -80 -50 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 80 -50 60 -50 {}
L 7 80 -30 60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
L 7 -80 50 -60 50 {}
L 7 80 -10 60 -10 {}
L 7 80 10 60 10 {}
L 7 80 30 60 30 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VIN dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VOUT dir=inout}
B 5 77.5 -52.5 82.5 -47.5 {name=FB dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=VSS dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=EN_I dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=RANGE dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=TRIM4 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=TRIM3 dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=TRIM2 dir=in}
B 5 77.5 7.5 82.5 12.5 {name=TRIM1 dir=in}
B 5 77.5 27.5 82.5 32.5 {name=TRIM0 dir=in}
T {VIN} -55 -55 0 0 0.2 0.2 {}
T {VOUT} -55 -35 0 0 0.2 0.2 {}
T {FB} 55 -55 0 1 0.2 0.2 {}
T {VSS} 55 -35 0 1 0.2 0.2 {}
T {EN_I} -55 -15 0 0 0.2 0.2 {}
T {RANGE} -55 5 0 0 0.2 0.2 {}
T {TRIM4} -55 25 0 0 0.2 0.2 {}
T {TRIM3} -55 45 0 0 0.2 0.2 {}
T {TRIM2} 55 -15 0 1 0.2 0.2 {}
T {TRIM1} 55 5 0 1 0.2 0.2 {}
T {TRIM0} 55 25 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
