v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/scripts/jaldo_wake.py; edit that script, not this file} -200 -200 0 0 0.3 0.3 {}
T {en buffer and clamp} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=ENX}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
T {drives the filter's charge device in about 1 ns} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 1 {name=p5 lab=VIN}
C {lab_pin.sym} -20 120 0 0 {name=p6 lab=EN}
C {lab_pin.sym} 20 150 0 1 {name=p7 lab=ENX}
C {lab_pin.sym} 20 120 0 1 {name=p8 lab=VIN}
T {twice the nmos for a centred threshold; l 0.35 because at l 0.15 it leaked 150 na at ff 85 c} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M6 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 210 0 1 {name=p9 lab=VIN}
C {lab_pin.sym} -20 240 0 0 {name=p10 lab=ENX}
C {lab_pin.sym} 20 270 0 1 {name=p11 lab=EF}
C {lab_pin.sym} 20 240 0 1 {name=p12 lab=VIN}
T {charges the filter in a few ns, so a rising en is never delayed; l 0.35 for its off leakage in sleep} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M7 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 330 0 1 {name=p13 lab=EF}
C {lab_pin.sym} -20 360 0 0 {name=p14 lab=ENX}
C {lab_pin.sym} 20 390 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=p16 lab=VSS}
T {l 20: a few ua, so ef takes more than 100 ns to reach mid-rail at the fastest crossing} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=p17 lab=EF}
C {lab_pin.sym} 0 510 0 0 {name=p18 lab=VSS}
T {about 800 ff of filter, low leakage} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=p19 lab=ENB_I}
C {lab_pin.sym} -20 600 0 0 {name=p20 lab=EF}
C {lab_pin.sym} 20 630 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=p22 lab=VSS}
T {drives 0.3 pf of power-down gates in about 1 ns} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M9 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 1 {name=p23 lab=VIN}
C {lab_pin.sym} -20 720 0 0 {name=p24 lab=EF}
C {lab_pin.sym} 20 750 0 1 {name=p25 lab=ENB_I}
C {lab_pin.sym} 20 720 0 1 {name=p26 lab=VIN}
T {twice the nmos; l 0.35 for its off leakage in regulation, as m2} 60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 810 0 1 {name=p27 lab=EN_I}
C {lab_pin.sym} -20 840 0 0 {name=p28 lab=ENB_I}
C {lab_pin.sym} 20 870 0 1 {name=p29 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=p30 lab=VSS}
T {same drive on en_i} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M4 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 930 0 1 {name=p31 lab=VIN}
C {lab_pin.sym} -20 960 0 0 {name=p32 lab=ENB_I}
C {lab_pin.sym} 20 990 0 1 {name=p33 lab=EN_I}
C {lab_pin.sym} 20 960 0 1 {name=p34 lab=VIN}
T {same drive on en_i; l 0.35 for its off leakage in sleep} 60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1080 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1050 0 1 {name=p35 lab=VG}
C {lab_pin.sym} -20 1080 0 0 {name=p36 lab=ENB_I}
C {lab_pin.sym} 20 1110 0 1 {name=p37 lab=VSS}
C {lab_pin.sym} 20 1080 0 1 {name=p38 lab=VSS}
T {empties 12 pf at vg in a few ns; l 0.5 for leakage at 1.98 v} 60 1030 0 0 0.2 0.2 {}
T {booster input} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 0 0 0 {name=M10 W=100 L=0.9 nf=10 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=p39 lab=DA}
C {lab_pin.sym} 680 0 0 0 {name=p40 lab=FB}
C {lab_pin.sym} 720 30 0 1 {name=p41 lab=TAIL}
C {lab_pin.sym} 720 0 0 1 {name=p42 lab=VSS}
T {w*l 90 um2: pair offset 2.7 mv at 3 sigma} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 120 0 0 {name=M11 W=100 L=0.9 nf=10 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 90 0 1 {name=p43 lab=DB}
C {lab_pin.sym} 680 120 0 0 {name=p44 lab=VREF}
C {lab_pin.sym} 720 150 0 1 {name=p45 lab=TAIL}
C {lab_pin.sym} 720 120 0 1 {name=p46 lab=VSS}
T {w*l 90 um2: pair offset 2.7 mv at 3 sigma} 760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 240 0 0 {name=R1 L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 210 0 0 {name=p47 lab=TAIL}
C {lab_pin.sym} 700 270 0 0 {name=p48 lab=TB}
C {lab_pin.sym} 680 240 0 0 {name=p49 lab=VSS}
T {about 1.4 mohm: 0.45 ua tail from vref less the native vgs, five mirror branches hang on it} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 330 0 1 {name=p50 lab=TB}
C {lab_pin.sym} 680 360 0 0 {name=p51 lab=EN_I}
C {lab_pin.sym} 720 390 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=p53 lab=VSS}
T {tail switch, zero current in sleep} 760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=M13 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 450 0 1 {name=p54 lab=VIN}
C {lab_pin.sym} 680 480 0 0 {name=p55 lab=DA}
C {lab_pin.sym} 720 510 0 1 {name=p56 lab=DA}
C {lab_pin.sym} 720 480 0 1 {name=p57 lab=VIN}
T {l 8 at w 1 runs at gm/id 6.3: 0.75 mv sigma at fb against 2.5 mv at l 2; l 12 gave 0.5 mv but slowed the wake release} 760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M14 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 570 0 1 {name=p58 lab=VIN}
C {lab_pin.sym} 680 600 0 0 {name=p59 lab=DB}
C {lab_pin.sym} 720 630 0 1 {name=p60 lab=DB}
C {lab_pin.sym} 720 600 0 1 {name=p61 lab=VIN}
T {as m13} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 720 0 0 {name=M15 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 690 0 1 {name=p62 lab=VIN}
C {lab_pin.sym} 680 720 0 0 {name=p63 lab=DA}
C {lab_pin.sym} 720 750 0 1 {name=p64 lab=DI}
C {lab_pin.sym} 720 720 0 1 {name=p65 lab=VIN}
T {fb-side current, as m13} 760 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 840 0 0 {name=M16 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 810 0 1 {name=p66 lab=DI}
C {lab_pin.sym} 680 840 0 0 {name=p67 lab=DI}
C {lab_pin.sym} 720 870 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 720 840 0 1 {name=p69 lab=VSS}
T {fb-side current in nmos for both comparisons; l 8 at gm/id 13: 0.5 mv sigma at fb} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 960 0 0 {name=C3 model=cap_mim_m3_1 W=9.2 L=9.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 930 0 0 {name=p70 lab=VOUT}
C {lab_pin.sym} 700 990 0 0 {name=p71 lab=DI}
T {170 ff lead from vout past the slow da; none on db, which a fast vout rise would lift above vin} 760 910 0 0 0.2 0.2 {}
T {dead band} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M20 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=p72 lab=VIN}
C {lab_pin.sym} 1380 0 0 0 {name=p73 lab=DB}
C {lab_pin.sym} 1420 30 0 1 {name=p74 lab=XS}
C {lab_pin.sym} 1420 0 0 1 {name=p75 lab=VIN}
T {vref-side current} 1460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M21 W=1.3 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 90 0 1 {name=p76 lab=XS}
C {lab_pin.sym} 1380 120 0 0 {name=p77 lab=DI}
C {lab_pin.sym} 1420 150 0 1 {name=p78 lab=VSS}
C {lab_pin.sym} 1420 120 0 1 {name=p79 lab=VSS}
T {1.3 x the fb-side current: the source first passes 100 na near -12 mv, outside the 3-sigma offsets} 1460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 240 0 0 {name=M22 W=1.38 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 210 0 1 {name=p80 lab=VIN}
C {lab_pin.sym} 1380 240 0 0 {name=p81 lab=DB}
C {lab_pin.sym} 1420 270 0 1 {name=p82 lab=XK}
C {lab_pin.sym} 1420 240 0 1 {name=p83 lab=VIN}
T {1.38 x the vref-side current: the sink first passes 100 na near +12 mv; body effect on the lvt side needs the larger ratio} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=M23 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 330 0 1 {name=p84 lab=XK}
C {lab_pin.sym} 1380 360 0 0 {name=p85 lab=DI}
C {lab_pin.sym} 1420 390 0 1 {name=p86 lab=VSS}
C {lab_pin.sym} 1420 360 0 1 {name=p87 lab=VSS}
T {fb-side current} 1460 310 0 0 0.2 0.2 {}
T {source output} 2100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M30 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=p88 lab=XS}
C {lab_pin.sym} 2080 0 0 0 {name=p89 lab=XS}
C {lab_pin.sym} 2120 30 0 1 {name=p90 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p91 lab=VSS}
T {takes the excess beyond the band; small so xs moves fast} 2160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=M31 W=8 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 90 0 1 {name=p92 lab=YS}
C {lab_pin.sym} 2080 120 0 0 {name=p93 lab=XS}
C {lab_pin.sym} 2120 150 0 1 {name=p94 lab=SM}
C {lab_pin.sym} 2120 120 0 1 {name=p95 lab=VSS}
T {x8 in 1 um fingers like m30: 5 ua within 7 mv of the first 100 na, so the idle band clears the offsets inside a 15 mv band} 2160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 210 0 1 {name=p96 lab=VIN}
C {lab_pin.sym} 2080 240 0 0 {name=p97 lab=YS}
C {lab_pin.sym} 2120 270 0 1 {name=p98 lab=YS}
C {lab_pin.sym} 2120 240 0 1 {name=p99 lab=VIN}
T {unit of the output mirror} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=M33 W=12 L=0.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 330 0 1 {name=p100 lab=VIN}
C {lab_pin.sym} 2080 360 0 0 {name=p101 lab=YS}
C {lab_pin.sym} 2120 390 0 1 {name=p102 lab=VG}
C {lab_pin.sym} 2120 360 0 1 {name=p103 lab=VIN}
T {x12 in 1 um fingers like m32: at x24 the booster cycled source against sink at 1.4 mhz after a step at ff 85 c} 2160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 450 0 1 {name=p104 lab=VIN}
C {lab_pin.sym} 2080 480 0 0 {name=p105 lab=RUN}
C {lab_pin.sym} 2120 510 0 1 {name=p106 lab=YS}
C {lab_pin.sym} 2120 480 0 1 {name=p107 lab=VIN}
T {holds m33 off in sleep and while pre-charging} 2160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M35 W=1 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 570 0 1 {name=p108 lab=VIN}
C {lab_pin.sym} 2080 600 0 0 {name=p109 lab=DB}
C {lab_pin.sym} 2120 630 0 1 {name=p110 lab=YS}
C {lab_pin.sym} 2120 600 0 1 {name=p111 lab=VIN}
T {bleed of 0.4 of the vref-side current: turns m33 off once the excess ends; w 1 like the mirror, since a 0.42 um device all but stops when cold} 2160 550 0 0 0.2 0.2 {}
T {source clamp} 2800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M39 W=0.42 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=p112 lab=VIN}
C {lab_pin.sym} 2780 0 0 0 {name=p113 lab=DB}
C {lab_pin.sym} 2820 30 0 1 {name=p114 lab=CN}
C {lab_pin.sym} 2820 0 0 1 {name=p115 lab=VIN}
T {clamp bias, about a quarter of the vref-side current} 2860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 120 0 0 {name=M37 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 90 0 1 {name=p116 lab=CN}
C {lab_pin.sym} 2780 120 0 0 {name=p117 lab=CN}
C {lab_pin.sym} 2820 150 0 1 {name=p118 lab=CM}
C {lab_pin.sym} 2820 120 0 1 {name=p119 lab=VSS}
T {level shift, matched to m36} 2860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 240 0 0 {name=M38 W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 210 0 1 {name=p120 lab=CM}
C {lab_pin.sym} 2780 240 0 0 {name=p121 lab=CM}
C {lab_pin.sym} 2820 270 0 1 {name=p122 lab=VSS}
C {lab_pin.sym} 2820 240 0 1 {name=p123 lab=VSS}
T {x40 of m30: m30 sits just below conduction while clamped} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=M36 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 330 0 1 {name=p124 lab=VIN}
C {lab_pin.sym} 2780 360 0 0 {name=p125 lab=CN}
C {lab_pin.sym} 2820 390 0 1 {name=p126 lab=XS}
C {lab_pin.sym} 2820 360 0 1 {name=p127 lab=VSS}
T {as m37, and strong enough to hold xs when fb is far above vref} 2860 310 0 0 0.2 0.2 {}
T {sink output} 3500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M40 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 1 {name=p128 lab=VIN}
C {lab_pin.sym} 3480 0 0 0 {name=p129 lab=XK}
C {lab_pin.sym} 3520 30 0 1 {name=p130 lab=XK}
C {lab_pin.sym} 3520 0 0 1 {name=p131 lab=VIN}
T {takes the deficit beyond the band; standard vt keeps m22 saturated at ff 85 c} 3560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 120 0 0 {name=M41 W=8 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 90 0 1 {name=p132 lab=SL}
C {lab_pin.sym} 3480 120 0 0 {name=p133 lab=XK}
C {lab_pin.sym} 3520 150 0 1 {name=p134 lab=YK}
C {lab_pin.sym} 3520 120 0 1 {name=p135 lab=VIN}
T {x8 in 1 um fingers like m40} 3560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 240 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 210 0 1 {name=p136 lab=YK}
C {lab_pin.sym} 3480 240 0 0 {name=p137 lab=YK}
C {lab_pin.sym} 3520 270 0 1 {name=p138 lab=VSS}
C {lab_pin.sym} 3520 240 0 1 {name=p139 lab=VSS}
T {unit of the output mirror} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 360 0 0 {name=M43 W=13 L=0.5 nf=13 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 330 0 1 {name=p140 lab=VG}
C {lab_pin.sym} 3480 360 0 0 {name=p141 lab=YK}
C {lab_pin.sym} 3520 390 0 1 {name=p142 lab=VSS}
C {lab_pin.sym} 3520 360 0 1 {name=p143 lab=VSS}
T {x13 in 1 um fingers like m42, half of the first cut for the same reason as m33} 3560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 450 0 1 {name=p144 lab=YK}
C {lab_pin.sym} 3480 480 0 0 {name=p145 lab=RUNB}
C {lab_pin.sym} 3520 510 0 1 {name=p146 lab=VSS}
C {lab_pin.sym} 3520 480 0 1 {name=p147 lab=VSS}
T {holds m43 off in sleep and while pre-charging} 3560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=M45 W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 570 0 1 {name=p148 lab=YK}
C {lab_pin.sym} 3480 600 0 0 {name=p149 lab=DI}
C {lab_pin.sym} 3520 630 0 1 {name=p150 lab=VSS}
C {lab_pin.sym} 3520 600 0 1 {name=p151 lab=VSS}
T {bleed of 0.4 of the fb-side current: turns m43 off once the deficit ends; at w 0.42 it fell to 1 na when cold and the sink held on for 2 us} 3560 550 0 0 0.2 0.2 {}
T {sink clamp} 4200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M49 W=0.42 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -30 0 1 {name=p152 lab=PN}
C {lab_pin.sym} 4180 0 0 0 {name=p153 lab=DI}
C {lab_pin.sym} 4220 30 0 1 {name=p154 lab=VSS}
C {lab_pin.sym} 4220 0 0 1 {name=p155 lab=VSS}
T {clamp bias, about a sixth of the fb-side current} 4260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 120 0 0 {name=M47 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 90 0 1 {name=p156 lab=PM}
C {lab_pin.sym} 4180 120 0 0 {name=p157 lab=PN}
C {lab_pin.sym} 4220 150 0 1 {name=p158 lab=PN}
C {lab_pin.sym} 4220 120 0 1 {name=p159 lab=VIN}
T {level shift, matched to m46} 4260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 240 0 0 {name=M48 W=120 L=1 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 210 0 1 {name=p160 lab=VIN}
C {lab_pin.sym} 4180 240 0 0 {name=p161 lab=PM}
C {lab_pin.sym} 4220 270 0 1 {name=p162 lab=PM}
C {lab_pin.sym} 4220 240 0 1 {name=p163 lab=VIN}
T {x120 of m40: body effect lifts m46 above m47, and at x40 m40 passed 20 na inside the band at ff 85 c} 4260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 360 0 0 {name=M46 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 330 0 1 {name=p164 lab=XK}
C {lab_pin.sym} 4180 360 0 0 {name=p165 lab=PN}
C {lab_pin.sym} 4220 390 0 1 {name=p166 lab=VSS}
C {lab_pin.sym} 4220 360 0 1 {name=p167 lab=VIN}
T {as m47, and strong enough to hold xk when fb is far below vref} 4260 310 0 0 0.2 0.2 {}
T {load-scaled limits} 4900 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4900 0 0 0 {name=M90 W=5 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 -30 0 1 {name=p168 lab=RP}
C {lab_pin.sym} 4880 0 0 0 {name=p169 lab=VG}
C {lab_pin.sym} 4920 30 0 1 {name=p170 lab=VOUT}
C {lab_pin.sym} 4920 0 0 1 {name=p171 lab=VSS}
T {replica of a pass finger at 1/4 width: 1/800 of the pass current} 4960 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 120 0 0 {name=M96 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 90 0 1 {name=p172 lab=VIN}
C {lab_pin.sym} 4880 120 0 0 {name=p173 lab=ENB_I}
C {lab_pin.sym} 4920 150 0 1 {name=p174 lab=RH}
C {lab_pin.sym} 4920 120 0 1 {name=p175 lab=VIN}
T {replica header: a native conducts at vgs 0, so it is cut in sleep; l 0.5 for leakage at 85 c, wide for a small drop} 4960 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 240 0 0 {name=M91 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 210 0 1 {name=p176 lab=RH}
C {lab_pin.sym} 4880 240 0 0 {name=p177 lab=RP}
C {lab_pin.sym} 4920 270 0 1 {name=p178 lab=RP}
C {lab_pin.sym} 4920 240 0 1 {name=p179 lab=VIN}
T {small, so rp follows a falling replica current within 100 ns} 4960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 360 0 0 {name=M95 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 330 0 1 {name=p180 lab=RH}
C {lab_pin.sym} 4880 360 0 0 {name=p181 lab=RP}
C {lab_pin.sym} 4920 390 0 1 {name=p182 lab=SL}
C {lab_pin.sym} 4920 360 0 1 {name=p183 lab=VIN}
T {x1 limit on m41: about 2.5 ua of sink at 50 ua load, falling with the pass current} 4960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 480 0 0 {name=M92 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 450 0 1 {name=p184 lab=RH}
C {lab_pin.sym} 4880 480 0 0 {name=p185 lab=RP}
C {lab_pin.sym} 4920 510 0 1 {name=p186 lab=RN}
C {lab_pin.sym} 4920 480 0 1 {name=p187 lab=VIN}
T {replica current for the source limit} 4960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 600 0 0 {name=M93 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 570 0 1 {name=p188 lab=RN}
C {lab_pin.sym} 4880 600 0 0 {name=p189 lab=RN}
C {lab_pin.sym} 4920 630 0 1 {name=p190 lab=VSS}
C {lab_pin.sym} 4920 600 0 1 {name=p191 lab=VSS}
T {replica current in nmos} 4960 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 720 0 0 {name=M97 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 690 0 1 {name=p192 lab=SM}
C {lab_pin.sym} 4880 720 0 0 {name=p193 lab=RN}
C {lab_pin.sym} 4920 750 0 1 {name=p194 lab=VSS}
C {lab_pin.sym} 4920 720 0 1 {name=p195 lab=VSS}
T {x1 limit on m31: about 2.5 ua of source at 50 ua load, so it cannot ring the light-load loop} 4960 670 0 0 0.2 0.2 {}
T {pre-charge level} 5600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=M84 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 -30 0 1 {name=p196 lab=VIN}
C {lab_pin.sym} 5580 0 0 0 {name=p197 lab=PEB}
C {lab_pin.sym} 5620 30 0 1 {name=p198 lab=RD}
C {lab_pin.sym} 5620 0 0 1 {name=p199 lab=VIN}
T {replica header: on only while pre-charging, since a native conducts at vgs 0} 5660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5600 120 0 0 {name=M85 W=400 L=0.6 nf=20 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 90 0 1 {name=p200 lab=RD}
C {lab_pin.sym} 5580 120 0 0 {name=p201 lab=VG}
C {lab_pin.sym} 5620 150 0 1 {name=p202 lab=RS}
C {lab_pin.sym} 5620 120 0 1 {name=p203 lab=VSS}
T {replica of 20 pass fingers: its vgs at the sense current sits below the pass vgs at 50 ua} 5660 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 240 0 0 {name=R2 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 210 0 0 {name=p204 lab=RS}
C {lab_pin.sym} 5600 270 0 0 {name=p205 lab=VGD}
C {lab_pin.sym} 5580 240 0 0 {name=p206 lab=VSS}
T {top of the 1:1 sense divider, about 125 kohm} 5660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 360 0 0 {name=R3 L=135 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 330 0 0 {name=p207 lab=VGD}
C {lab_pin.sym} 5600 390 0 0 {name=p208 lab=DB0}
C {lab_pin.sym} 5580 360 0 0 {name=p209 lab=VSS}
T {bottom of the sense divider: vgd = vref when rs = 2 vref} 5660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 480 0 0 {name=M86 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 450 0 1 {name=p210 lab=DB0}
C {lab_pin.sym} 5580 480 0 0 {name=p211 lab=RUNB}
C {lab_pin.sym} 5620 510 0 1 {name=p212 lab=VSS}
C {lab_pin.sym} 5620 480 0 1 {name=p213 lab=VSS}
T {holds rs at 0 in sleep and opens the divider in regulation} 5660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5600 600 0 0 {name=M51 W=20 L=0.9 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 570 0 1 {name=p214 lab=PG}
C {lab_pin.sym} 5580 600 0 0 {name=p215 lab=VREF}
C {lab_pin.sym} 5620 630 0 1 {name=p216 lab=CT}
C {lab_pin.sym} 5620 600 0 1 {name=p217 lab=VSS}
T {comparator pair, w*l 18 um2: 12 mv of level at 3 sigma} 5660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5600 720 0 0 {name=M52 W=20 L=0.9 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 690 0 1 {name=p218 lab=PD}
C {lab_pin.sym} 5580 720 0 0 {name=p219 lab=VGD}
C {lab_pin.sym} 5620 750 0 1 {name=p220 lab=CT}
C {lab_pin.sym} 5620 720 0 1 {name=p221 lab=VSS}
T {as m51} 5660 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 840 0 0 {name=R4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 810 0 0 {name=p222 lab=CT}
C {lab_pin.sym} 5600 870 0 0 {name=p223 lab=CB}
C {lab_pin.sym} 5580 840 0 0 {name=p224 lab=VSS}
T {about 100 kohm: 5 ua tail while pre-charging} 5660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 960 0 0 {name=M53 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 930 0 1 {name=p225 lab=CB}
C {lab_pin.sym} 5580 960 0 0 {name=p226 lab=PE}
C {lab_pin.sym} 5620 990 0 1 {name=p227 lab=VSS}
C {lab_pin.sym} 5620 960 0 1 {name=p228 lab=VSS}
T {tail switch} 5660 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 1080 0 0 {name=M59 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 1050 0 1 {name=p229 lab=VIN}
C {lab_pin.sym} 5580 1080 0 0 {name=p230 lab=PEB}
C {lab_pin.sym} 5620 1110 0 1 {name=p231 lab=PH}
C {lab_pin.sym} 5620 1080 0 1 {name=p232 lab=VIN}
T {load header: the natives conduct at vgs 0, so the loads are cut when idle; l 0.35 for its off leakage} 5660 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 1200 0 0 {name=M54 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 1170 0 1 {name=p233 lab=PH}
C {lab_pin.sym} 5580 1200 0 0 {name=p234 lab=PD}
C {lab_pin.sym} 5620 1230 0 1 {name=p235 lab=PD}
C {lab_pin.sym} 5620 1200 0 1 {name=p236 lab=VIN}
T {mirror load; l 1 for a smaller offset, while at w 4 its gate charge made pg flick high as the comparator woke at ff 85 c} 5660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 1320 0 0 {name=M55 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 1290 0 1 {name=p237 lab=PH}
C {lab_pin.sym} 5580 1320 0 0 {name=p238 lab=PD}
C {lab_pin.sym} 5620 1350 0 1 {name=p239 lab=PG}
C {lab_pin.sym} 5620 1320 0 1 {name=p240 lab=VIN}
T {mirror load, output pg, as m54} 5660 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1440 0 0 {name=M56 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 1410 0 1 {name=p241 lab=PG}
C {lab_pin.sym} 5580 1440 0 0 {name=p242 lab=PEB}
C {lab_pin.sym} 5620 1470 0 1 {name=p243 lab=VSS}
C {lab_pin.sym} 5620 1440 0 1 {name=p244 lab=VSS}
T {holds pg low when idle} 5660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 1560 0 0 {name=M57 W=1 L=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 1530 0 1 {name=p245 lab=VIN}
C {lab_pin.sym} 5580 1560 0 0 {name=p246 lab=PEB}
C {lab_pin.sym} 5620 1590 0 1 {name=p247 lab=VG}
C {lab_pin.sym} 5620 1560 0 1 {name=p248 lab=VIN}
T {pull-up, about 120 ua at 1.8 v; a fixed current so pg stays a clean decision} 5660 1510 0 0 0.2 0.2 {}
T {pre-charge one-shot} 6300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 0 0 0 {name=M60 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 -30 0 1 {name=p249 lab=DONEB}
C {lab_pin.sym} 6280 0 0 0 {name=p250 lab=PG}
C {lab_pin.sym} 6320 30 0 1 {name=p251 lab=VSS}
C {lab_pin.sym} 6320 0 0 1 {name=p252 lab=VSS}
T {level detect} 6360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 120 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 90 0 1 {name=p253 lab=VIN}
C {lab_pin.sym} 6280 120 0 0 {name=p254 lab=PG}
C {lab_pin.sym} 6320 150 0 1 {name=p255 lab=DONEB}
C {lab_pin.sym} 6320 120 0 1 {name=p256 lab=VIN}
T {level detect} 6360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 240 0 0 {name=M62 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 210 0 1 {name=p257 lab=DONE}
C {lab_pin.sym} 6280 240 0 0 {name=p258 lab=DONEB}
C {lab_pin.sym} 6320 270 0 1 {name=p259 lab=VSS}
C {lab_pin.sym} 6320 240 0 1 {name=p260 lab=VSS}
T {minimum logic, drives only m65} 6360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 360 0 0 {name=M63 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 330 0 1 {name=p261 lab=VIN}
C {lab_pin.sym} 6280 360 0 0 {name=p262 lab=DONEB}
C {lab_pin.sym} 6320 390 0 1 {name=p263 lab=DONE}
C {lab_pin.sym} 6320 360 0 1 {name=p264 lab=VIN}
T {off in regulation, l 0.35 for leakage} 6360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 480 0 0 {name=M64 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 450 0 1 {name=p265 lab=VIN}
C {lab_pin.sym} 6280 480 0 0 {name=p266 lab=EN_I}
C {lab_pin.sym} 6320 510 0 1 {name=p267 lab=ARM}
C {lab_pin.sym} 6320 480 0 1 {name=p268 lab=VIN}
T {arms in sleep; l 0.5 keeps its off leakage far below the leak} 6360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 600 0 0 {name=M65 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 570 0 1 {name=p269 lab=ARM}
C {lab_pin.sym} 6280 600 0 0 {name=p270 lab=DONE}
C {lab_pin.sym} 6320 630 0 1 {name=p271 lab=VSS}
C {lab_pin.sym} 6320 600 0 1 {name=p272 lab=VSS}
T {disarms once vg reaches its level} 6360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 720 0 0 {name=M66 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 690 0 1 {name=p273 lab=ARM}
C {lab_pin.sym} 6280 720 0 0 {name=p274 lab=EN_I}
C {lab_pin.sym} 6320 750 0 1 {name=p275 lab=LK}
C {lab_pin.sym} 6320 720 0 1 {name=p276 lab=VSS}
T {no leak current in sleep} 6360 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 840 0 0 {name=M67 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 810 0 1 {name=p277 lab=LK}
C {lab_pin.sym} 6280 840 0 0 {name=p278 lab=VREF}
C {lab_pin.sym} 6320 870 0 1 {name=p279 lab=VSS}
C {lab_pin.sym} 6320 840 0 1 {name=p280 lab=VSS}
T {tens of na from vref near threshold, so arm has one dc state in regulation} 6360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 960 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 930 0 0 {name=p281 lab=ARM}
C {lab_pin.sym} 6300 990 0 0 {name=p282 lab=VSS}
T {about 200 ff: arm holds for a microsecond against the leak} 6360 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1080 0 0 {name=M68 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1050 0 1 {name=p283 lab=ARMB}
C {lab_pin.sym} 6280 1080 0 0 {name=p284 lab=ARM}
C {lab_pin.sym} 6320 1110 0 1 {name=p285 lab=VSS}
C {lab_pin.sym} 6320 1080 0 1 {name=p286 lab=VSS}
T {arm inverter: small, so it adds little to c5} 6360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1200 0 0 {name=M69 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1170 0 1 {name=p287 lab=VIN}
C {lab_pin.sym} 6280 1200 0 0 {name=p288 lab=ARM}
C {lab_pin.sym} 6320 1230 0 1 {name=p289 lab=ARMB}
C {lab_pin.sym} 6320 1200 0 1 {name=p290 lab=VIN}
T {twice the nmos for a centred threshold} 6360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1320 0 0 {name=M72 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1290 0 1 {name=p291 lab=PE}
C {lab_pin.sym} 6280 1320 0 0 {name=p292 lab=ARMB}
C {lab_pin.sym} 6320 1350 0 1 {name=p293 lab=VSS}
C {lab_pin.sym} 6320 1320 0 1 {name=p294 lab=VSS}
T {pe = nor(armb, enb_i)} 6360 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1440 0 0 {name=M73 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1410 0 1 {name=p295 lab=PE}
C {lab_pin.sym} 6280 1440 0 0 {name=p296 lab=ENB_I}
C {lab_pin.sym} 6320 1470 0 1 {name=p297 lab=VSS}
C {lab_pin.sym} 6320 1440 0 1 {name=p298 lab=VSS}
T {nor input, as m72} 6360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1560 0 0 {name=M74 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1530 0 1 {name=p299 lab=VIN}
C {lab_pin.sym} 6280 1560 0 0 {name=p300 lab=ARMB}
C {lab_pin.sym} 6320 1590 0 1 {name=p301 lab=N3}
C {lab_pin.sym} 6320 1560 0 1 {name=p302 lab=VIN}
T {series pmos of the nor, twice the nmos} 6360 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1680 0 0 {name=M75 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1650 0 1 {name=p303 lab=N3}
C {lab_pin.sym} 6280 1680 0 0 {name=p304 lab=ENB_I}
C {lab_pin.sym} 6320 1710 0 1 {name=p305 lab=PE}
C {lab_pin.sym} 6320 1680 0 1 {name=p306 lab=VIN}
T {series pmos of the nor, as m74} 6360 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1800 0 0 {name=M76 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1770 0 1 {name=p307 lab=PEB}
C {lab_pin.sym} 6280 1800 0 0 {name=p308 lab=PE}
C {lab_pin.sym} 6320 1830 0 1 {name=p309 lab=VSS}
C {lab_pin.sym} 6320 1800 0 1 {name=p310 lab=VSS}
T {pe inverter, minimum logic} 6360 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1920 0 0 {name=M77 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1890 0 1 {name=p311 lab=VIN}
C {lab_pin.sym} 6280 1920 0 0 {name=p312 lab=PE}
C {lab_pin.sym} 6320 1950 0 1 {name=p313 lab=PEB}
C {lab_pin.sym} 6320 1920 0 1 {name=p314 lab=VIN}
T {twice the nmos; drives the gates of m57 and m59} 6360 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2040 0 0 {name=M78 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2010 0 1 {name=p315 lab=RUN}
C {lab_pin.sym} 6280 2040 0 0 {name=p316 lab=PE}
C {lab_pin.sym} 6320 2070 0 1 {name=p317 lab=VSS}
C {lab_pin.sym} 6320 2040 0 1 {name=p318 lab=VSS}
T {run = nor(pe, enb_i): booster output released after the pre-charge} 6360 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2160 0 0 {name=M79 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2130 0 1 {name=p319 lab=RUN}
C {lab_pin.sym} 6280 2160 0 0 {name=p320 lab=ENB_I}
C {lab_pin.sym} 6320 2190 0 1 {name=p321 lab=VSS}
C {lab_pin.sym} 6320 2160 0 1 {name=p322 lab=VSS}
T {nor input, as m78} 6360 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 2280 0 0 {name=M80 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2250 0 1 {name=p323 lab=VIN}
C {lab_pin.sym} 6280 2280 0 0 {name=p324 lab=PE}
C {lab_pin.sym} 6320 2310 0 1 {name=p325 lab=N4}
C {lab_pin.sym} 6320 2280 0 1 {name=p326 lab=VIN}
T {series pmos of the nor, twice the nmos} 6360 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 2400 0 0 {name=M81 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2370 0 1 {name=p327 lab=N4}
C {lab_pin.sym} 6280 2400 0 0 {name=p328 lab=ENB_I}
C {lab_pin.sym} 6320 2430 0 1 {name=p329 lab=RUN}
C {lab_pin.sym} 6320 2400 0 1 {name=p330 lab=VIN}
T {series pmos of the nor, as m80} 6360 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2520 0 0 {name=M82 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2490 0 1 {name=p331 lab=RUNB}
C {lab_pin.sym} 6280 2520 0 0 {name=p332 lab=RUN}
C {lab_pin.sym} 6320 2550 0 1 {name=p333 lab=VSS}
C {lab_pin.sym} 6320 2520 0 1 {name=p334 lab=VSS}
T {run inverter, drives m44 only} 6360 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 2640 0 0 {name=M83 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2610 0 1 {name=p335 lab=VIN}
C {lab_pin.sym} 6280 2640 0 0 {name=p336 lab=RUN}
C {lab_pin.sym} 6320 2670 0 1 {name=p337 lab=RUNB}
C {lab_pin.sym} 6320 2640 0 1 {name=p338 lab=VIN}
T {off in regulation, l 0.35 for leakage} 6360 2590 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p339 lab=VIN}
C {iopin.sym} -200 -80 0 0 {name=p340 lab=VSS}
C {ipin.sym} -200 -60 0 0 {name=p341 lab=EN}
C {opin.sym} -200 -40 0 0 {name=p342 lab=EN_I}
C {opin.sym} -200 -20 0 0 {name=p343 lab=ENB_I}
C {iopin.sym} -200 0 0 0 {name=p344 lab=VG}
C {ipin.sym} -200 20 0 0 {name=p345 lab=FB}
C {ipin.sym} -200 40 0 0 {name=p346 lab=VREF}
C {ipin.sym} -200 60 0 0 {name=p347 lab=VOUT}
