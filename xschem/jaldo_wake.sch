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
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=ENB_I}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
T {drives 0.3 pf of power-down gates in about 1 ns} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 1 {name=p5 lab=VIN}
C {lab_pin.sym} -20 120 0 0 {name=p6 lab=EN}
C {lab_pin.sym} 20 150 0 1 {name=p7 lab=ENB_I}
C {lab_pin.sym} 20 120 0 1 {name=p8 lab=VIN}
T {twice the nmos for a centred threshold} 60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 210 0 1 {name=p9 lab=EN_I}
C {lab_pin.sym} -20 240 0 0 {name=p10 lab=ENB_I}
C {lab_pin.sym} 20 270 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=p12 lab=VSS}
T {same drive on en_i} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 330 0 1 {name=p13 lab=VIN}
C {lab_pin.sym} -20 360 0 0 {name=p14 lab=ENB_I}
C {lab_pin.sym} 20 390 0 1 {name=p15 lab=EN_I}
C {lab_pin.sym} 20 360 0 1 {name=p16 lab=VIN}
T {same drive on en_i} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 450 0 1 {name=p17 lab=VG}
C {lab_pin.sym} -20 480 0 0 {name=p18 lab=ENB_I}
C {lab_pin.sym} 20 510 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=p20 lab=VSS}
T {empties 12 pf at vg in a few ns; l 0.5 for leakage at 1.98 v} 60 430 0 0 0.2 0.2 {}
T {booster input} 700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 0 0 0 {name=M10 W=100 L=0.9 nf=10 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -30 0 1 {name=p21 lab=DA}
C {lab_pin.sym} 680 0 0 0 {name=p22 lab=FB}
C {lab_pin.sym} 720 30 0 1 {name=p23 lab=TAIL}
C {lab_pin.sym} 720 0 0 1 {name=p24 lab=VSS}
T {w*l 90 um2: 0.9 mv offset for the pair} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 120 0 0 {name=M11 W=100 L=0.9 nf=10 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 90 0 1 {name=p25 lab=DB}
C {lab_pin.sym} 680 120 0 0 {name=p26 lab=VREF}
C {lab_pin.sym} 720 150 0 1 {name=p27 lab=TAIL}
C {lab_pin.sym} 720 120 0 1 {name=p28 lab=VSS}
T {w*l 90 um2: 0.9 mv offset for the pair} 760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 240 0 0 {name=R1 L=1300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 210 0 0 {name=p29 lab=TAIL}
C {lab_pin.sym} 700 270 0 0 {name=p30 lab=TB}
C {lab_pin.sym} 680 240 0 0 {name=p31 lab=VSS}
T {about 1.2 mohm: 0.5 ua tail set by vref less the native vgs} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 330 0 1 {name=p32 lab=TB}
C {lab_pin.sym} 680 360 0 0 {name=p33 lab=EN_I}
C {lab_pin.sym} 720 390 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=p35 lab=VSS}
T {tail switch, zero current in sleep} 760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 480 0 0 {name=R5 L=325 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 450 0 0 {name=p36 lab=TAIL}
C {lab_pin.sym} 700 510 0 0 {name=p37 lab=TC}
C {lab_pin.sym} 680 480 0 0 {name=p38 lab=VSS}
T {4 x the tail while pre-charging, so the mirrors start fast; the band is a ratio and stays} 760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M17 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 570 0 1 {name=p39 lab=TC}
C {lab_pin.sym} 680 600 0 0 {name=p40 lab=PE}
C {lab_pin.sym} 720 630 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=p42 lab=VSS}
T {start-up tail switch} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 720 0 0 {name=M13 W=4 L=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 690 0 1 {name=p43 lab=VIN}
C {lab_pin.sym} 680 720 0 0 {name=p44 lab=DA}
C {lab_pin.sym} 720 750 0 1 {name=p45 lab=DA}
C {lab_pin.sym} 720 720 0 1 {name=p46 lab=VIN}
T {long l for matching; lvt keeps the pair in headroom at 1.62 v} 760 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 840 0 0 {name=M14 W=4 L=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 810 0 1 {name=p47 lab=VIN}
C {lab_pin.sym} 680 840 0 0 {name=p48 lab=DB}
C {lab_pin.sym} 720 870 0 1 {name=p49 lab=DB}
C {lab_pin.sym} 720 840 0 1 {name=p50 lab=VIN}
T {long l for matching; lvt keeps the pair in headroom at 1.62 v} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 960 0 0 {name=M15 W=2 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 930 0 1 {name=p51 lab=VIN}
C {lab_pin.sym} 680 960 0 0 {name=p52 lab=DA}
C {lab_pin.sym} 720 990 0 1 {name=p53 lab=DI}
C {lab_pin.sym} 720 960 0 1 {name=p54 lab=VIN}
T {half of the fb-side current} 760 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1080 0 0 {name=M16 W=2 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1050 0 1 {name=p55 lab=DI}
C {lab_pin.sym} 680 1080 0 0 {name=p56 lab=DI}
C {lab_pin.sym} 720 1110 0 1 {name=p57 lab=VSS}
C {lab_pin.sym} 720 1080 0 1 {name=p58 lab=VSS}
T {fb-side current in nmos for the ratio tests} 760 1030 0 0 0.2 0.2 {}
C {capa.sym} 700 1200 0 0 {name=C1 value=10f m=1}
C {lab_pin.sym} 700 1170 0 0 {name=p59 lab=FB}
C {lab_pin.sym} 700 1230 0 0 {name=p60 lab=VSS}
T {wire load, fb route} 740 1180 0 0 0.2 0.2 {}
T {dead band} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M20 W=2 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=p61 lab=VIN}
C {lab_pin.sym} 1380 0 0 0 {name=p62 lab=DB}
C {lab_pin.sym} 1420 30 0 1 {name=p63 lab=XS}
C {lab_pin.sym} 1420 0 0 1 {name=p64 lab=VIN}
T {half of the vref-side current} 1460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M21 W=2.64 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 90 0 1 {name=p65 lab=XS}
C {lab_pin.sym} 1380 120 0 0 {name=p66 lab=DI}
C {lab_pin.sym} 1420 150 0 1 {name=p67 lab=VSS}
C {lab_pin.sym} 1420 120 0 1 {name=p68 lab=VSS}
T {1.32 x half the fb-side current: source edge near -15 mv} 1460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 240 0 0 {name=M22 W=3.1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 210 0 1 {name=p69 lab=VIN}
C {lab_pin.sym} 1380 240 0 0 {name=p70 lab=DB}
C {lab_pin.sym} 1420 270 0 1 {name=p71 lab=XK}
C {lab_pin.sym} 1420 240 0 1 {name=p72 lab=VIN}
T {1.55 x half the vref-side current: sink edge near +15 mv} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=M23 W=2 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 330 0 1 {name=p73 lab=XK}
C {lab_pin.sym} 1380 360 0 0 {name=p74 lab=DI}
C {lab_pin.sym} 1420 390 0 1 {name=p75 lab=VSS}
C {lab_pin.sym} 1420 360 0 1 {name=p76 lab=VSS}
T {half of the fb-side current} 1460 310 0 0 0.2 0.2 {}
T {source output} 2100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M30 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=p77 lab=XS}
C {lab_pin.sym} 2080 0 0 0 {name=p78 lab=XS}
C {lab_pin.sym} 2120 30 0 1 {name=p79 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p80 lab=VSS}
T {takes the excess beyond the band; small so xs moves fast} 2160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=M31 W=6 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 90 0 1 {name=p81 lab=YS}
C {lab_pin.sym} 2080 120 0 0 {name=p82 lab=XS}
C {lab_pin.sym} 2120 150 0 1 {name=p83 lab=VSS}
C {lab_pin.sym} 2120 120 0 1 {name=p84 lab=VSS}
T {x6} 2160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=M32 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 210 0 1 {name=p85 lab=VIN}
C {lab_pin.sym} 2080 240 0 0 {name=p86 lab=YS}
C {lab_pin.sym} 2120 270 0 1 {name=p87 lab=YS}
C {lab_pin.sym} 2120 240 0 1 {name=p88 lab=VIN}
T {unit of the output mirror} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=M33 W=36 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 330 0 1 {name=p89 lab=VIN}
C {lab_pin.sym} 2080 360 0 0 {name=p90 lab=YS}
C {lab_pin.sym} 2120 390 0 1 {name=p91 lab=VG}
C {lab_pin.sym} 2120 360 0 1 {name=p92 lab=VIN}
T {x72: 70 ua at -100 mv error, saturated down to 0.3 v} 2160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 450 0 1 {name=p93 lab=VIN}
C {lab_pin.sym} 2080 480 0 0 {name=p94 lab=RUN}
C {lab_pin.sym} 2120 510 0 1 {name=p95 lab=YS}
C {lab_pin.sym} 2120 480 0 1 {name=p96 lab=VIN}
T {holds m33 off in sleep and while pre-charging} 2160 430 0 0 0.2 0.2 {}
T {sink output} 2800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M40 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=p97 lab=VIN}
C {lab_pin.sym} 2780 0 0 0 {name=p98 lab=XK}
C {lab_pin.sym} 2820 30 0 1 {name=p99 lab=XK}
C {lab_pin.sym} 2820 0 0 1 {name=p100 lab=VIN}
T {takes the deficit beyond the band; small so xk moves fast} 2860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 120 0 0 {name=M41 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 90 0 1 {name=p101 lab=VIN}
C {lab_pin.sym} 2780 120 0 0 {name=p102 lab=XK}
C {lab_pin.sym} 2820 150 0 1 {name=p103 lab=YK}
C {lab_pin.sym} 2820 120 0 1 {name=p104 lab=VIN}
T {x8} 2860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 240 0 0 {name=M42 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 210 0 1 {name=p105 lab=YK}
C {lab_pin.sym} 2780 240 0 0 {name=p106 lab=YK}
C {lab_pin.sym} 2820 270 0 1 {name=p107 lab=VSS}
C {lab_pin.sym} 2820 240 0 1 {name=p108 lab=VSS}
T {unit of the output mirror} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=M43 W=48 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 330 0 1 {name=p109 lab=VG}
C {lab_pin.sym} 2780 360 0 0 {name=p110 lab=YK}
C {lab_pin.sym} 2820 390 0 1 {name=p111 lab=VSS}
C {lab_pin.sym} 2820 360 0 1 {name=p112 lab=VSS}
T {x96: 70 ua at +100 mv error} 2860 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 450 0 1 {name=p113 lab=YK}
C {lab_pin.sym} 2780 480 0 0 {name=p114 lab=RUNB}
C {lab_pin.sym} 2820 510 0 1 {name=p115 lab=VSS}
C {lab_pin.sym} 2820 480 0 1 {name=p116 lab=VSS}
T {holds m43 off in sleep and while pre-charging} 2860 430 0 0 0.2 0.2 {}
T {pre-charge level} 3500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 0 0 0 {name=R2 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -30 0 0 {name=p117 lab=VG}
C {lab_pin.sym} 3500 30 0 0 {name=p118 lab=VGD}
C {lab_pin.sym} 3480 0 0 0 {name=p119 lab=VSS}
T {130 kohm top of the vg divider} 3560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 120 0 0 {name=R3 L=108 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 90 0 0 {name=p120 lab=VGD}
C {lab_pin.sym} 3500 150 0 0 {name=p121 lab=DB0}
C {lab_pin.sym} 3480 120 0 0 {name=p122 lab=VSS}
T {100 kohm: vgd = vref at vg near 1.15 v} 3560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 240 0 0 {name=M50 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 210 0 1 {name=p123 lab=DB0}
C {lab_pin.sym} 3480 240 0 0 {name=p124 lab=PE}
C {lab_pin.sym} 3520 270 0 1 {name=p125 lab=VSS}
C {lab_pin.sym} 3520 240 0 1 {name=p126 lab=VSS}
T {divider cut once vg is up} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3500 360 0 0 {name=M51 W=10 L=0.9 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 330 0 1 {name=p127 lab=PG}
C {lab_pin.sym} 3480 360 0 0 {name=p128 lab=VREF}
C {lab_pin.sym} 3520 390 0 1 {name=p129 lab=CT}
C {lab_pin.sym} 3520 360 0 1 {name=p130 lab=VSS}
T {fast comparator pair, offset not critical} 3560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3500 480 0 0 {name=M52 W=10 L=0.9 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 450 0 1 {name=p131 lab=PD}
C {lab_pin.sym} 3480 480 0 0 {name=p132 lab=VGD}
C {lab_pin.sym} 3520 510 0 1 {name=p133 lab=CT}
C {lab_pin.sym} 3520 480 0 1 {name=p134 lab=VSS}
T {fast comparator pair, offset not critical} 3560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3500 600 0 0 {name=R4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 570 0 0 {name=p135 lab=CT}
C {lab_pin.sym} 3500 630 0 0 {name=p136 lab=CB}
C {lab_pin.sym} 3480 600 0 0 {name=p137 lab=VSS}
T {about 100 kohm: 5 ua tail while pre-charging} 3560 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 720 0 0 {name=M53 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 690 0 1 {name=p138 lab=CB}
C {lab_pin.sym} 3480 720 0 0 {name=p139 lab=PE}
C {lab_pin.sym} 3520 750 0 1 {name=p140 lab=VSS}
C {lab_pin.sym} 3520 720 0 1 {name=p141 lab=VSS}
T {tail switch} 3560 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 840 0 0 {name=M59 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 810 0 1 {name=p142 lab=VIN}
C {lab_pin.sym} 3480 840 0 0 {name=p143 lab=PEB}
C {lab_pin.sym} 3520 870 0 1 {name=p144 lab=PH}
C {lab_pin.sym} 3520 840 0 1 {name=p145 lab=VIN}
T {load header: the natives conduct at vgs 0, so the loads are cut when idle} 3560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 960 0 0 {name=M54 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 930 0 1 {name=p146 lab=PH}
C {lab_pin.sym} 3480 960 0 0 {name=p147 lab=PD}
C {lab_pin.sym} 3520 990 0 1 {name=p148 lab=PD}
C {lab_pin.sym} 3520 960 0 1 {name=p149 lab=VIN}
T {mirror load} 3560 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1080 0 0 {name=M55 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1050 0 1 {name=p150 lab=PH}
C {lab_pin.sym} 3480 1080 0 0 {name=p151 lab=PD}
C {lab_pin.sym} 3520 1110 0 1 {name=p152 lab=PG}
C {lab_pin.sym} 3520 1080 0 1 {name=p153 lab=VIN}
T {mirror load, output pg} 3560 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=M56 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1170 0 1 {name=p154 lab=PG}
C {lab_pin.sym} 3480 1200 0 0 {name=p155 lab=PEB}
C {lab_pin.sym} 3520 1230 0 1 {name=p156 lab=VSS}
C {lab_pin.sym} 3520 1200 0 1 {name=p157 lab=VSS}
T {holds pg low when idle} 3560 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1320 0 0 {name=M57 W=1 L=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 1290 0 1 {name=p158 lab=VIN}
C {lab_pin.sym} 3480 1320 0 0 {name=p159 lab=PEB}
C {lab_pin.sym} 3520 1350 0 1 {name=p160 lab=VG}
C {lab_pin.sym} 3520 1320 0 1 {name=p161 lab=VIN}
T {pull-up, about 120 ua at 1.8 v; a fixed current so pg stays a clean decision} 3560 1270 0 0 0.2 0.2 {}
C {capa.sym} 3500 1440 0 0 {name=C2 value=30f m=1}
C {lab_pin.sym} 3500 1410 0 0 {name=p162 lab=VG}
C {lab_pin.sym} 3500 1470 0 0 {name=p163 lab=VSS}
T {wire load, vg route in this cell} 3540 1420 0 0 0.2 0.2 {}
T {pre-charge one-shot} 4200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M60 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -30 0 1 {name=p164 lab=DONEB}
C {lab_pin.sym} 4180 0 0 0 {name=p165 lab=PG}
C {lab_pin.sym} 4220 30 0 1 {name=p166 lab=VSS}
C {lab_pin.sym} 4220 0 0 1 {name=p167 lab=VSS}
T {level detect} 4260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 120 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 90 0 1 {name=p168 lab=VIN}
C {lab_pin.sym} 4180 120 0 0 {name=p169 lab=PG}
C {lab_pin.sym} 4220 150 0 1 {name=p170 lab=DONEB}
C {lab_pin.sym} 4220 120 0 1 {name=p171 lab=VIN}
T {level detect} 4260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 240 0 0 {name=M62 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 210 0 1 {name=p172 lab=DONE}
C {lab_pin.sym} 4180 240 0 0 {name=p173 lab=DONEB}
C {lab_pin.sym} 4220 270 0 1 {name=p174 lab=VSS}
C {lab_pin.sym} 4220 240 0 1 {name=p175 lab=VSS}
T {} 4260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 360 0 0 {name=M63 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 330 0 1 {name=p176 lab=VIN}
C {lab_pin.sym} 4180 360 0 0 {name=p177 lab=DONEB}
C {lab_pin.sym} 4220 390 0 1 {name=p178 lab=DONE}
C {lab_pin.sym} 4220 360 0 1 {name=p179 lab=VIN}
T {} 4260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 480 0 0 {name=M64 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 450 0 1 {name=p180 lab=VIN}
C {lab_pin.sym} 4180 480 0 0 {name=p181 lab=EN_I}
C {lab_pin.sym} 4220 510 0 1 {name=p182 lab=ARM}
C {lab_pin.sym} 4220 480 0 1 {name=p183 lab=VIN}
T {arms in sleep; l 0.5 keeps its off leakage far below m66} 4260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=M65 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 570 0 1 {name=p184 lab=ARM}
C {lab_pin.sym} 4180 600 0 0 {name=p185 lab=DONE}
C {lab_pin.sym} 4220 630 0 1 {name=p186 lab=VSS}
C {lab_pin.sym} 4220 600 0 1 {name=p187 lab=VSS}
T {disarms once vg reaches its level} 4260 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 720 0 0 {name=M66 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 690 0 1 {name=p188 lab=ARM}
C {lab_pin.sym} 4180 720 0 0 {name=p189 lab=EN_I}
C {lab_pin.sym} 4220 750 0 1 {name=p190 lab=LK}
C {lab_pin.sym} 4220 720 0 1 {name=p191 lab=VSS}
T {no leak current in sleep} 4260 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 840 0 0 {name=M67 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 810 0 1 {name=p192 lab=LK}
C {lab_pin.sym} 4180 840 0 0 {name=p193 lab=VREF}
C {lab_pin.sym} 4220 870 0 1 {name=p194 lab=VSS}
C {lab_pin.sym} 4220 840 0 1 {name=p195 lab=VSS}
T {tens of na from vref near threshold, so arm has one dc state in regulation} 4260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 960 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 930 0 0 {name=p196 lab=ARM}
C {lab_pin.sym} 4200 990 0 0 {name=p197 lab=VSS}
T {about 200 ff: arm holds for a microsecond against m66} 4260 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1080 0 0 {name=M68 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1050 0 1 {name=p198 lab=ARMB}
C {lab_pin.sym} 4180 1080 0 0 {name=p199 lab=ARM}
C {lab_pin.sym} 4220 1110 0 1 {name=p200 lab=VSS}
C {lab_pin.sym} 4220 1080 0 1 {name=p201 lab=VSS}
T {} 4260 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1200 0 0 {name=M69 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1170 0 1 {name=p202 lab=VIN}
C {lab_pin.sym} 4180 1200 0 0 {name=p203 lab=ARM}
C {lab_pin.sym} 4220 1230 0 1 {name=p204 lab=ARMB}
C {lab_pin.sym} 4220 1200 0 1 {name=p205 lab=VIN}
T {} 4260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1320 0 0 {name=M72 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1290 0 1 {name=p206 lab=PE}
C {lab_pin.sym} 4180 1320 0 0 {name=p207 lab=ARMB}
C {lab_pin.sym} 4220 1350 0 1 {name=p208 lab=VSS}
C {lab_pin.sym} 4220 1320 0 1 {name=p209 lab=VSS}
T {pe = nor(armb, enb_i)} 4260 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1440 0 0 {name=M73 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1410 0 1 {name=p210 lab=PE}
C {lab_pin.sym} 4180 1440 0 0 {name=p211 lab=ENB_I}
C {lab_pin.sym} 4220 1470 0 1 {name=p212 lab=VSS}
C {lab_pin.sym} 4220 1440 0 1 {name=p213 lab=VSS}
T {} 4260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1560 0 0 {name=M74 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1530 0 1 {name=p214 lab=VIN}
C {lab_pin.sym} 4180 1560 0 0 {name=p215 lab=ARMB}
C {lab_pin.sym} 4220 1590 0 1 {name=p216 lab=N3}
C {lab_pin.sym} 4220 1560 0 1 {name=p217 lab=VIN}
T {} 4260 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1680 0 0 {name=M75 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1650 0 1 {name=p218 lab=N3}
C {lab_pin.sym} 4180 1680 0 0 {name=p219 lab=ENB_I}
C {lab_pin.sym} 4220 1710 0 1 {name=p220 lab=PE}
C {lab_pin.sym} 4220 1680 0 1 {name=p221 lab=VIN}
T {} 4260 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1800 0 0 {name=M76 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1770 0 1 {name=p222 lab=PEB}
C {lab_pin.sym} 4180 1800 0 0 {name=p223 lab=PE}
C {lab_pin.sym} 4220 1830 0 1 {name=p224 lab=VSS}
C {lab_pin.sym} 4220 1800 0 1 {name=p225 lab=VSS}
T {} 4260 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 1920 0 0 {name=M77 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 1890 0 1 {name=p226 lab=VIN}
C {lab_pin.sym} 4180 1920 0 0 {name=p227 lab=PE}
C {lab_pin.sym} 4220 1950 0 1 {name=p228 lab=PEB}
C {lab_pin.sym} 4220 1920 0 1 {name=p229 lab=VIN}
T {} 4260 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2040 0 0 {name=M78 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2010 0 1 {name=p230 lab=RUN}
C {lab_pin.sym} 4180 2040 0 0 {name=p231 lab=PE}
C {lab_pin.sym} 4220 2070 0 1 {name=p232 lab=VSS}
C {lab_pin.sym} 4220 2040 0 1 {name=p233 lab=VSS}
T {run = nor(pe, enb_i): booster output released after the pre-charge} 4260 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2160 0 0 {name=M79 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2130 0 1 {name=p234 lab=RUN}
C {lab_pin.sym} 4180 2160 0 0 {name=p235 lab=ENB_I}
C {lab_pin.sym} 4220 2190 0 1 {name=p236 lab=VSS}
C {lab_pin.sym} 4220 2160 0 1 {name=p237 lab=VSS}
T {} 4260 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2280 0 0 {name=M80 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2250 0 1 {name=p238 lab=VIN}
C {lab_pin.sym} 4180 2280 0 0 {name=p239 lab=PE}
C {lab_pin.sym} 4220 2310 0 1 {name=p240 lab=N4}
C {lab_pin.sym} 4220 2280 0 1 {name=p241 lab=VIN}
T {} 4260 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2400 0 0 {name=M81 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2370 0 1 {name=p242 lab=N4}
C {lab_pin.sym} 4180 2400 0 0 {name=p243 lab=ENB_I}
C {lab_pin.sym} 4220 2430 0 1 {name=p244 lab=RUN}
C {lab_pin.sym} 4220 2400 0 1 {name=p245 lab=VIN}
T {} 4260 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 2520 0 0 {name=M82 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2490 0 1 {name=p246 lab=RUNB}
C {lab_pin.sym} 4180 2520 0 0 {name=p247 lab=RUN}
C {lab_pin.sym} 4220 2550 0 1 {name=p248 lab=VSS}
C {lab_pin.sym} 4220 2520 0 1 {name=p249 lab=VSS}
T {} 4260 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2640 0 0 {name=M83 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 2610 0 1 {name=p250 lab=VIN}
C {lab_pin.sym} 4180 2640 0 0 {name=p251 lab=RUN}
C {lab_pin.sym} 4220 2670 0 1 {name=p252 lab=RUNB}
C {lab_pin.sym} 4220 2640 0 1 {name=p253 lab=VIN}
T {} 4260 2590 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p254 lab=VIN}
C {iopin.sym} -200 -80 0 0 {name=p255 lab=VSS}
C {ipin.sym} -200 -60 0 0 {name=p256 lab=EN}
C {opin.sym} -200 -40 0 0 {name=p257 lab=EN_I}
C {opin.sym} -200 -20 0 0 {name=p258 lab=ENB_I}
C {iopin.sym} -200 0 0 0 {name=p259 lab=VG}
C {ipin.sym} -200 20 0 0 {name=p260 lab=FB}
C {ipin.sym} -200 40 0 0 {name=p261 lab=VREF}
