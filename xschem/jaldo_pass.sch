v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 0 0 0 {name=M1 W=4000 L=0.6 nf=200 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {w: vgs(5 ma) - vgs(0.5 ma) near 110 mv at ff 85 c, vsb 1 v} 250 -60 0 0 0.2 0.2 {}
T {l 0.6: first length of the low-k1 bin, 20 um fingers} 250 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=p1 lab=VIN}
C {lab_pin.sym} 180 0 0 0 {name=p2 lab=VG}
C {lab_pin.sym} 220 30 0 1 {name=p3 lab=VOUT}
C {lab_pin.sym} 220 0 0 1 {name=p4 lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p9 lab=VIN}
C {ipin.sym} -200 -80 0 0 {name=p10 lab=VG}
C {iopin.sym} -200 -60 0 0 {name=p11 lab=VOUT}
C {iopin.sym} -200 -40 0 0 {name=p12 lab=VSS}
