v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/scripts/jaldo_div.py; edit that script, not this file} -200 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R1 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=p1 lab=VOUT}
C {lab_pin.sym} 0 30 0 0 {name=p2 lab=T1}
C {lab_pin.sym} -20 0 0 0 {name=p3 lab=VSS}
T {8 units of 0.69 x 56 um a string: 310 um2 for 0.27 % ratio at 3 sigma, 2.3 ua at 1 v} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=R2 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=p4 lab=T1}
C {lab_pin.sym} 400 30 0 0 {name=p5 lab=T2}
C {lab_pin.sym} 380 0 0 0 {name=p6 lab=VSS}
T {same unit as r1, interleaved with the lower string} 460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=R3 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=p7 lab=T2}
C {lab_pin.sym} 800 30 0 0 {name=p8 lab=T3}
C {lab_pin.sym} 780 0 0 0 {name=p9 lab=VSS}
T {same unit as r1, interleaved with the lower string} 860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 0 0 0 {name=R4 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p10 lab=T3}
C {lab_pin.sym} 1200 30 0 0 {name=p11 lab=T4}
C {lab_pin.sym} 1180 0 0 0 {name=p12 lab=VSS}
T {same unit as r1, interleaved with the lower string} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 0 0 {name=R5 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=p13 lab=T4}
C {lab_pin.sym} 1600 30 0 0 {name=p14 lab=T5}
C {lab_pin.sym} 1580 0 0 0 {name=p15 lab=VSS}
T {same unit as r1, interleaved with the lower string} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=R6 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=p16 lab=T5}
C {lab_pin.sym} 2000 30 0 0 {name=p17 lab=T6}
C {lab_pin.sym} 1980 0 0 0 {name=p18 lab=VSS}
T {same unit as r1, interleaved with the lower string} 2060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 0 0 0 {name=R7 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=p19 lab=T6}
C {lab_pin.sym} 2400 30 0 0 {name=p20 lab=T7}
C {lab_pin.sym} 2380 0 0 0 {name=p21 lab=VSS}
T {same unit as r1, interleaved with the lower string} 2460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 0 0 0 {name=R8 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=p22 lab=T7}
C {lab_pin.sym} 2800 30 0 0 {name=p23 lab=FB}
C {lab_pin.sym} 2780 0 0 0 {name=p24 lab=VSS}
T {same unit as r1, interleaved with the lower string} 2860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 300 0 0 {name=R9 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=p25 lab=FB}
C {lab_pin.sym} 0 330 0 0 {name=p26 lab=B1}
C {lab_pin.sym} -20 300 0 0 {name=p27 lab=VSS}
T {lower string, same unit as r1} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 300 0 0 {name=R10 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=p28 lab=B1}
C {lab_pin.sym} 400 330 0 0 {name=p29 lab=B2}
C {lab_pin.sym} 380 300 0 0 {name=p30 lab=VSS}
T {same unit as r1} 460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 0 0 {name=R11 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=p31 lab=B2}
C {lab_pin.sym} 800 330 0 0 {name=p32 lab=B3}
C {lab_pin.sym} 780 300 0 0 {name=p33 lab=VSS}
T {same unit as r1} 860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 300 0 0 {name=R12 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=p34 lab=B3}
C {lab_pin.sym} 1200 330 0 0 {name=p35 lab=B4}
C {lab_pin.sym} 1180 300 0 0 {name=p36 lab=VSS}
T {same unit as r1} 1260 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 300 0 0 {name=R13 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=p37 lab=B4}
C {lab_pin.sym} 1600 330 0 0 {name=p38 lab=B5}
C {lab_pin.sym} 1580 300 0 0 {name=p39 lab=VSS}
T {same unit as r1} 1660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 300 0 0 {name=R14 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=p40 lab=B5}
C {lab_pin.sym} 2000 330 0 0 {name=p41 lab=B6}
C {lab_pin.sym} 1980 300 0 0 {name=p42 lab=VSS}
T {same unit as r1} 2060 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 300 0 0 {name=R15 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 270 0 0 {name=p43 lab=B6}
C {lab_pin.sym} 2400 330 0 0 {name=p44 lab=B7}
C {lab_pin.sym} 2380 300 0 0 {name=p45 lab=VSS}
T {same unit as r1} 2460 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 300 0 0 {name=R16 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 270 0 0 {name=p46 lab=B7}
C {lab_pin.sym} 2800 330 0 0 {name=p47 lab=BOT}
C {lab_pin.sym} 2780 300 0 0 {name=p48 lab=VSS}
T {same unit as r1} 2860 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 600 0 0 {name=R17 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=p49 lab=VSS}
C {lab_pin.sym} 0 630 0 0 {name=p50 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=p51 lab=VSS}
T {dummy at the left end of the row} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 600 0 0 {name=R18 L=56 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=p52 lab=VSS}
C {lab_pin.sym} 400 630 0 0 {name=p53 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=p54 lab=VSS}
T {dummy at the right end of the row} 460 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M1 W=12 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=p55 lab=BOT}
C {lab_pin.sym} 980 600 0 0 {name=p56 lab=EN_I}
C {lab_pin.sym} 1020 630 0 1 {name=p57 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=p58 lab=VSS}
T {cut-off: ron about 80 ohm, below r/2000 of the lower string at every corner} 1060 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=R19 L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=p59 lab=VOUT}
C {lab_pin.sym} 0 930 0 0 {name=p60 lab=BL}
C {lab_pin.sym} -20 900 0 0 {name=p61 lab=VSS}
T {minimum load: about 25 kohm, 40 ua at 1 v, keeps the follower out of deep subthreshold at 50 ua} 60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 870 0 1 {name=p62 lab=BL}
C {lab_pin.sym} 980 900 0 0 {name=p63 lab=EN_I}
C {lab_pin.sym} 1020 930 0 1 {name=p64 lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=p65 lab=VSS}
T {bleeder cut-off, its own switch so the string sees no shared drop} 1060 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=p66 lab=FB}
C {lab_pin.sym} 1800 630 0 0 {name=p67 lab=VOUT}
T {feed-forward: ct x rt = (cfb + c_load) x rb, bottom plate on vout} 1860 550 0 0 0.2 0.2 {}
C {capa.sym} 2400 600 0 0 {name=C2 value=20f m=1}
C {lab_pin.sym} 2400 570 0 0 {name=p68 lab=FB}
C {lab_pin.sym} 2400 630 0 0 {name=p69 lab=VSS}
T {wire load, fb strap inside the divider} 2440 580 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p70 lab=VOUT}
C {opin.sym} -200 -80 0 0 {name=p71 lab=FB}
C {iopin.sym} -200 -60 0 0 {name=p72 lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p73 lab=EN_I}
