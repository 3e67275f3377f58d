v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/scripts/jaldo_bias.py; edit that script, not this file} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=NG}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=NG}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
T {unit side of the pair, l 1 keeps ng fast for the 0.3 us start} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=p5 lab=PG}
C {lab_pin.sym} 580 0 0 0 {name=p6 lab=NG}
C {lab_pin.sym} 620 30 0 1 {name=p7 lab=NS}
C {lab_pin.sym} 620 0 0 1 {name=p8 lab=VSS}
T {k = 8 fingers of m1: about 74 mv across rs} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R1 L=155 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p9 lab=NS}
C {lab_pin.sym} 1200 30 0 0 {name=p10 lab=S1}
C {lab_pin.sym} 1180 0 0 0 {name=p11 lab=VSS}
T {rs 296 k in four units: 0.25 ua a branch, so the core stays small beside the ea tail} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 0 0 {name=R2 L=155 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=p12 lab=S1}
C {lab_pin.sym} 1600 30 0 0 {name=p13 lab=S2}
C {lab_pin.sym} 1580 0 0 0 {name=p14 lab=VSS}
T {same unit as r1} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=R3 L=155 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=p15 lab=S2}
C {lab_pin.sym} 2000 30 0 0 {name=p16 lab=S3}
C {lab_pin.sym} 1980 0 0 0 {name=p17 lab=VSS}
T {same unit as r1} 2060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 0 0 0 {name=R4 L=155 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=p18 lab=S3}
C {lab_pin.sym} 2400 30 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=p20 lab=VSS}
T {same unit as r1} 2460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 W=0.5 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=p21 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=p22 lab=PG}
C {lab_pin.sym} 20 -270 0 1 {name=p23 lab=NG}
C {lab_pin.sym} 20 -300 0 1 {name=p24 lab=VIN}
T {mirror unit at 0.25 ua, l 3 trades matching (6 % sigma) against start time} 60 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M4 W=0.5 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 1 {name=p25 lab=VIN}
C {lab_pin.sym} 580 -300 0 0 {name=p26 lab=PG}
C {lab_pin.sym} 620 -270 0 1 {name=p27 lab=PG}
C {lab_pin.sym} 620 -300 0 1 {name=p28 lab=VIN}
T {same unit as m3} 660 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M5 W=11.5 L=3 nf=23 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -330 0 1 {name=p29 lab=VIN}
C {lab_pin.sym} 1180 -300 0 0 {name=p30 lab=PG}
C {lab_pin.sym} 1220 -270 0 1 {name=p31 lab=IB_EA}
C {lab_pin.sym} 1220 -300 0 1 {name=p32 lab=VIN}
T {23 units of m3: 5.75 ua to the ea, 7.3 ua at ff 85 c} 1260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -630 0 1 {name=p33 lab=VIN}
C {lab_pin.sym} -20 -600 0 0 {name=p34 lab=EN_I}
C {lab_pin.sym} 20 -570 0 1 {name=p35 lab=PG}
C {lab_pin.sym} 20 -600 0 1 {name=p36 lab=VIN}
T {sleep: holds pg at vin, minimum size} 60 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -630 0 1 {name=p37 lab=NG}
C {lab_pin.sym} 580 -600 0 0 {name=p38 lab=ENB_I}
C {lab_pin.sym} 620 -570 0 1 {name=p39 lab=VSS}
C {lab_pin.sym} 620 -600 0 1 {name=p40 lab=VSS}
T {sleep: holds ng at vss, minimum size} 660 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -630 0 1 {name=p41 lab=VIN}
C {lab_pin.sym} 1180 -600 0 0 {name=p42 lab=EN_I}
C {lab_pin.sym} 1220 -570 0 1 {name=p43 lab=ARM}
C {lab_pin.sym} 1220 -600 0 1 {name=p44 lab=VIN}
T {sleep: arms the start-up, minimum size} 1260 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -600 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -630 0 0 {name=p45 lab=ARM}
C {lab_pin.sym} 1800 -570 0 0 {name=p46 lab=VIN}
T {lifts arm with a vin ramp: 32 ff against about 6 ff, twice what the fast ramp needs at ss} 1860 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=M9 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -930 0 1 {name=p47 lab=PG}
C {lab_pin.sym} -20 -900 0 0 {name=p48 lab=ARM}
C {lab_pin.sym} 20 -870 0 1 {name=p49 lab=KICK}
C {lab_pin.sym} 20 -900 0 1 {name=p50 lab=VSS}
T {start-up pull on pg, l 2 keeps the peak near 7x the final current} 60 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -930 0 1 {name=p51 lab=KICK}
C {lab_pin.sym} 580 -900 0 0 {name=p52 lab=EN_I}
C {lab_pin.sym} 620 -870 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 620 -900 0 1 {name=p54 lab=VSS}
T {opens the start-up path in sleep, minimum size} 660 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -900 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -930 0 1 {name=p55 lab=ARM}
C {lab_pin.sym} 1180 -900 0 0 {name=p56 lab=NG}
C {lab_pin.sym} 1220 -870 0 1 {name=p57 lab=VSS}
C {lab_pin.sym} 1220 -900 0 1 {name=p58 lab=VSS}
T {twice m1: ends the kick 30-60 ns after en} 1260 -950 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=C2 value=20f m=1}
C {lab_pin.sym} 0 270 0 0 {name=p59 lab=PG}
C {lab_pin.sym} 0 330 0 0 {name=p60 lab=VSS}
T {wire load, pg across the mirror} 40 280 0 0 0.2 0.2 {}
C {capa.sym} 400 300 0 0 {name=C3 value=10f m=1}
C {lab_pin.sym} 400 270 0 0 {name=p61 lab=NG}
C {lab_pin.sym} 400 330 0 0 {name=p62 lab=VSS}
T {wire load, ng} 440 280 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=C4 value=30f m=1}
C {lab_pin.sym} 800 270 0 0 {name=p63 lab=IB_EA}
C {lab_pin.sym} 800 330 0 0 {name=p64 lab=VSS}
T {wire load, route to the ea} 840 280 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p65 lab=VIN}
C {iopin.sym} -200 -80 0 0 {name=p66 lab=VSS}
C {ipin.sym} -200 -60 0 0 {name=p67 lab=EN_I}
C {ipin.sym} -200 -40 0 0 {name=p68 lab=ENB_I}
C {opin.sym} -200 -20 0 0 {name=p69 lab=IB_EA}
