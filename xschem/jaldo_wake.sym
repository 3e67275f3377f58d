v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VIN dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=EN dir=in}
B 5 77.5 -72.5 82.5 -67.5 {name=EN_I dir=out}
B 5 77.5 -52.5 82.5 -47.5 {name=ENB_I dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=VG dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=FB dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=VREF dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=VOUT dir=in}
T {VIN} -55 -75 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
T {VSS} -55 -55 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
T {EN} -55 -35 0 0 0.2 0.2 {}
L 7 -80 -10 -60 -10 {}
T {FB} -55 -15 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
T {VREF} -55 5 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
T {VOUT} -55 25 0 0 0.2 0.2 {}
L 7 60 -70 80 -70 {}
T {EN_I} 55 -75 0 1 0.2 0.2 {}
L 7 60 -50 80 -50 {}
T {ENB_I} 55 -55 0 1 0.2 0.2 {}
L 7 60 -30 80 -30 {}
T {VG} 55 -35 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
