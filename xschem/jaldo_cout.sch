v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
T {55 units of 30 x 30 um: 100 pf nominal} 30 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=VSS}
