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
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M2 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 1 {name=p5 lab=VIN}
C {lab_pin.sym} -20 120 0 0 {name=p6 lab=EN}
C {lab_pin.sym} 20 150 0 1 {name=p7 lab=ENB_I}
C {lab_pin.sym} 20 120 0 1 {name=p8 lab=VIN}
T {twice the nmos for a centred threshold; l 0.35 because at l 0.15 it leaked 150 na at ff 85 c} 60 70 0 0 0.2 0.2 {}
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
T {w*l 90 um2: pair offset 2.7 mv at 3 sigma} 760 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 120 0 0 {name=M11 W=100 L=0.9 nf=10 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 90 0 1 {name=p25 lab=DB}
C {lab_pin.sym} 680 120 0 0 {name=p26 lab=VREF}
C {lab_pin.sym} 720 150 0 1 {name=p27 lab=TAIL}
C {lab_pin.sym} 720 120 0 1 {name=p28 lab=VSS}
T {w*l 90 um2: pair offset 2.7 mv at 3 sigma} 760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 240 0 0 {name=R1 L=1500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 210 0 0 {name=p29 lab=TAIL}
C {lab_pin.sym} 700 270 0 0 {name=p30 lab=TB}
C {lab_pin.sym} 680 240 0 0 {name=p31 lab=VSS}
T {about 1.4 mohm: 0.45 ua tail from vref less the native vgs, five mirror branches hang on it} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 330 0 1 {name=p32 lab=TB}
C {lab_pin.sym} 680 360 0 0 {name=p33 lab=EN_I}
C {lab_pin.sym} 720 390 0 1 {name=p34 lab=VSS}
C {lab_pin.sym} 720 360 0 1 {name=p35 lab=VSS}
T {tail switch, zero current in sleep} 760 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=M13 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 450 0 1 {name=p36 lab=VIN}
C {lab_pin.sym} 680 480 0 0 {name=p37 lab=DA}
C {lab_pin.sym} 720 510 0 1 {name=p38 lab=DA}
C {lab_pin.sym} 720 480 0 1 {name=p39 lab=VIN}
T {l 8 at w 1 runs at gm/id 6.3: 0.75 mv sigma at fb against 2.5 mv at l 2; l 12 gave 0.5 mv but slowed the wake release} 760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M14 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 570 0 1 {name=p40 lab=VIN}
C {lab_pin.sym} 680 600 0 0 {name=p41 lab=DB}
C {lab_pin.sym} 720 630 0 1 {name=p42 lab=DB}
C {lab_pin.sym} 720 600 0 1 {name=p43 lab=VIN}
T {as m13} 760 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 720 0 0 {name=M15 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 690 0 1 {name=p44 lab=VIN}
C {lab_pin.sym} 680 720 0 0 {name=p45 lab=DA}
C {lab_pin.sym} 720 750 0 1 {name=p46 lab=DI}
C {lab_pin.sym} 720 720 0 1 {name=p47 lab=VIN}
T {fb-side current, as m13} 760 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 840 0 0 {name=M16 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 810 0 1 {name=p48 lab=DI}
C {lab_pin.sym} 680 840 0 0 {name=p49 lab=DI}
C {lab_pin.sym} 720 870 0 1 {name=p50 lab=VSS}
C {lab_pin.sym} 720 840 0 1 {name=p51 lab=VSS}
T {fb-side current in nmos for both comparisons; l 8 at gm/id 13: 0.5 mv sigma at fb} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 960 0 0 {name=C3 model=cap_mim_m3_1 W=9.2 L=9.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 930 0 0 {name=p52 lab=VOUT}
C {lab_pin.sym} 700 990 0 0 {name=p53 lab=DI}
T {170 ff lead from vout past the slow da; none on db, which a fast vout rise would lift above vin} 760 910 0 0 0.2 0.2 {}
T {dead band} 1400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M20 W=1 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=p54 lab=VIN}
C {lab_pin.sym} 1380 0 0 0 {name=p55 lab=DB}
C {lab_pin.sym} 1420 30 0 1 {name=p56 lab=XS}
C {lab_pin.sym} 1420 0 0 1 {name=p57 lab=VIN}
T {vref-side current} 1460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M21 W=1.18 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 90 0 1 {name=p58 lab=XS}
C {lab_pin.sym} 1380 120 0 0 {name=p59 lab=DI}
C {lab_pin.sym} 1420 150 0 1 {name=p60 lab=VSS}
C {lab_pin.sym} 1420 120 0 1 {name=p61 lab=VSS}
T {1.18 x the fb-side current: 100 na at -6.3 mv, 5 ua at -13.1 mv} 1460 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 240 0 0 {name=M22 W=1.19 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 210 0 1 {name=p62 lab=VIN}
C {lab_pin.sym} 1380 240 0 0 {name=p63 lab=DB}
C {lab_pin.sym} 1420 270 0 1 {name=p64 lab=XK}
C {lab_pin.sym} 1420 240 0 1 {name=p65 lab=VIN}
T {1.19 x the vref-side current: 100 na at +7.6 mv, 5 ua at +13.1 mv} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 360 0 0 {name=M23 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 330 0 1 {name=p66 lab=XK}
C {lab_pin.sym} 1380 360 0 0 {name=p67 lab=DI}
C {lab_pin.sym} 1420 390 0 1 {name=p68 lab=VSS}
C {lab_pin.sym} 1420 360 0 1 {name=p69 lab=VSS}
T {fb-side current} 1460 310 0 0 0.2 0.2 {}
T {source output} 2100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M30 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=p70 lab=XS}
C {lab_pin.sym} 2080 0 0 0 {name=p71 lab=XS}
C {lab_pin.sym} 2120 30 0 1 {name=p72 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=p73 lab=VSS}
T {takes the excess beyond the band; small so xs moves fast} 2160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=M31 W=8 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 90 0 1 {name=p74 lab=YS}
C {lab_pin.sym} 2080 120 0 0 {name=p75 lab=XS}
C {lab_pin.sym} 2120 150 0 1 {name=p76 lab=SM}
C {lab_pin.sym} 2120 120 0 1 {name=p77 lab=VSS}
T {x8 in 1 um fingers like m30: 5 ua within 7 mv of the first 100 na, so the idle band clears the offsets inside a 15 mv band} 2160 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 240 0 0 {name=M32 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 210 0 1 {name=p78 lab=VIN}
C {lab_pin.sym} 2080 240 0 0 {name=p79 lab=YS}
C {lab_pin.sym} 2120 270 0 1 {name=p80 lab=YS}
C {lab_pin.sym} 2120 240 0 1 {name=p81 lab=VIN}
T {unit of the output mirror} 2160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=M33 W=12 L=0.5 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 330 0 1 {name=p82 lab=VIN}
C {lab_pin.sym} 2080 360 0 0 {name=p83 lab=YS}
C {lab_pin.sym} 2120 390 0 1 {name=p84 lab=VG}
C {lab_pin.sym} 2120 360 0 1 {name=p85 lab=VIN}
T {x12 in 1 um fingers like m32: at x24 the booster cycled source against sink at 1.4 mhz after a step at ff 85 c} 2160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 450 0 1 {name=p86 lab=VIN}
C {lab_pin.sym} 2080 480 0 0 {name=p87 lab=RUN}
C {lab_pin.sym} 2120 510 0 1 {name=p88 lab=YS}
C {lab_pin.sym} 2120 480 0 1 {name=p89 lab=VIN}
T {holds m33 off in sleep and while pre-charging} 2160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 600 0 0 {name=M35 W=1 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 570 0 1 {name=p90 lab=VIN}
C {lab_pin.sym} 2080 600 0 0 {name=p91 lab=DB}
C {lab_pin.sym} 2120 630 0 1 {name=p92 lab=YS}
C {lab_pin.sym} 2120 600 0 1 {name=p93 lab=VIN}
T {bleed of 0.4 of the vref-side current: turns m33 off once the excess ends; w 1 like the mirror, since a 0.42 um device all but stops when cold} 2160 550 0 0 0.2 0.2 {}
T {source clamp} 2800 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=M39 W=0.42 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=p94 lab=VIN}
C {lab_pin.sym} 2780 0 0 0 {name=p95 lab=DB}
C {lab_pin.sym} 2820 30 0 1 {name=p96 lab=CN}
C {lab_pin.sym} 2820 0 0 1 {name=p97 lab=VIN}
T {clamp bias, about a quarter of the vref-side current} 2860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 120 0 0 {name=M37 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 90 0 1 {name=p98 lab=CN}
C {lab_pin.sym} 2780 120 0 0 {name=p99 lab=CN}
C {lab_pin.sym} 2820 150 0 1 {name=p100 lab=CM}
C {lab_pin.sym} 2820 120 0 1 {name=p101 lab=VSS}
T {level shift, matched to m36} 2860 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 240 0 0 {name=M38 W=40 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 210 0 1 {name=p102 lab=CM}
C {lab_pin.sym} 2780 240 0 0 {name=p103 lab=CM}
C {lab_pin.sym} 2820 270 0 1 {name=p104 lab=VSS}
C {lab_pin.sym} 2820 240 0 1 {name=p105 lab=VSS}
T {x40 of m30: m30 sits just below conduction while clamped} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 360 0 0 {name=M36 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 330 0 1 {name=p106 lab=VIN}
C {lab_pin.sym} 2780 360 0 0 {name=p107 lab=CN}
C {lab_pin.sym} 2820 390 0 1 {name=p108 lab=XS}
C {lab_pin.sym} 2820 360 0 1 {name=p109 lab=VSS}
T {as m37, and strong enough to hold xs when fb is far above vref} 2860 310 0 0 0.2 0.2 {}
T {sink output} 3500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=M40 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 -30 0 1 {name=p110 lab=VIN}
C {lab_pin.sym} 3480 0 0 0 {name=p111 lab=XK}
C {lab_pin.sym} 3520 30 0 1 {name=p112 lab=XK}
C {lab_pin.sym} 3520 0 0 1 {name=p113 lab=VIN}
T {takes the deficit beyond the band; standard vt keeps m22 saturated at ff 85 c} 3560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 120 0 0 {name=M41 W=8 L=1 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 90 0 1 {name=p114 lab=SL}
C {lab_pin.sym} 3480 120 0 0 {name=p115 lab=XK}
C {lab_pin.sym} 3520 150 0 1 {name=p116 lab=YK}
C {lab_pin.sym} 3520 120 0 1 {name=p117 lab=VIN}
T {x8 in 1 um fingers like m40} 3560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 240 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 210 0 1 {name=p118 lab=YK}
C {lab_pin.sym} 3480 240 0 0 {name=p119 lab=YK}
C {lab_pin.sym} 3520 270 0 1 {name=p120 lab=VSS}
C {lab_pin.sym} 3520 240 0 1 {name=p121 lab=VSS}
T {unit of the output mirror} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 360 0 0 {name=M43 W=13 L=0.5 nf=13 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 330 0 1 {name=p122 lab=VG}
C {lab_pin.sym} 3480 360 0 0 {name=p123 lab=YK}
C {lab_pin.sym} 3520 390 0 1 {name=p124 lab=VSS}
C {lab_pin.sym} 3520 360 0 1 {name=p125 lab=VSS}
T {x13 in 1 um fingers like m42, half of the first cut for the same reason as m33} 3560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 450 0 1 {name=p126 lab=YK}
C {lab_pin.sym} 3480 480 0 0 {name=p127 lab=RUNB}
C {lab_pin.sym} 3520 510 0 1 {name=p128 lab=VSS}
C {lab_pin.sym} 3520 480 0 1 {name=p129 lab=VSS}
T {holds m43 off in sleep and while pre-charging} 3560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=M45 W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3520 570 0 1 {name=p130 lab=YK}
C {lab_pin.sym} 3480 600 0 0 {name=p131 lab=DI}
C {lab_pin.sym} 3520 630 0 1 {name=p132 lab=VSS}
C {lab_pin.sym} 3520 600 0 1 {name=p133 lab=VSS}
T {bleed of 0.4 of the fb-side current: turns m43 off once the deficit ends; at w 0.42 it fell to 1 na when cold and the sink held on for 2 us} 3560 550 0 0 0.2 0.2 {}
T {sink clamp} 4200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M49 W=0.42 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -30 0 1 {name=p134 lab=PN}
C {lab_pin.sym} 4180 0 0 0 {name=p135 lab=DI}
C {lab_pin.sym} 4220 30 0 1 {name=p136 lab=VSS}
C {lab_pin.sym} 4220 0 0 1 {name=p137 lab=VSS}
T {clamp bias, about a sixth of the fb-side current} 4260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 120 0 0 {name=M47 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 90 0 1 {name=p138 lab=PM}
C {lab_pin.sym} 4180 120 0 0 {name=p139 lab=PN}
C {lab_pin.sym} 4220 150 0 1 {name=p140 lab=PN}
C {lab_pin.sym} 4220 120 0 1 {name=p141 lab=VIN}
T {level shift, matched to m46} 4260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 240 0 0 {name=M48 W=120 L=1 nf=24 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 210 0 1 {name=p142 lab=VIN}
C {lab_pin.sym} 4180 240 0 0 {name=p143 lab=PM}
C {lab_pin.sym} 4220 270 0 1 {name=p144 lab=PM}
C {lab_pin.sym} 4220 240 0 1 {name=p145 lab=VIN}
T {x120 of m40: body effect lifts m46 above m47, and at x40 m40 passed 20 na inside the band at ff 85 c} 4260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 360 0 0 {name=M46 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 330 0 1 {name=p146 lab=XK}
C {lab_pin.sym} 4180 360 0 0 {name=p147 lab=PN}
C {lab_pin.sym} 4220 390 0 1 {name=p148 lab=VSS}
C {lab_pin.sym} 4220 360 0 1 {name=p149 lab=VIN}
T {as m47, and strong enough to hold xk when fb is far below vref} 4260 310 0 0 0.2 0.2 {}
T {load-scaled limits} 4900 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4900 0 0 0 {name=M90 W=5 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 -30 0 1 {name=p150 lab=RP}
C {lab_pin.sym} 4880 0 0 0 {name=p151 lab=VG}
C {lab_pin.sym} 4920 30 0 1 {name=p152 lab=VOUT}
C {lab_pin.sym} 4920 0 0 1 {name=p153 lab=VSS}
T {replica of a pass finger at 1/4 width: 1/800 of the pass current} 4960 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 120 0 0 {name=M96 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 90 0 1 {name=p154 lab=VIN}
C {lab_pin.sym} 4880 120 0 0 {name=p155 lab=ENB_I}
C {lab_pin.sym} 4920 150 0 1 {name=p156 lab=RH}
C {lab_pin.sym} 4920 120 0 1 {name=p157 lab=VIN}
T {replica header: a native conducts at vgs 0, so it is cut in sleep; l 0.5 for leakage at 85 c, wide for a small drop} 4960 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 240 0 0 {name=M91 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 210 0 1 {name=p158 lab=RH}
C {lab_pin.sym} 4880 240 0 0 {name=p159 lab=RP}
C {lab_pin.sym} 4920 270 0 1 {name=p160 lab=RP}
C {lab_pin.sym} 4920 240 0 1 {name=p161 lab=VIN}
T {small, so rp follows a falling replica current within 100 ns} 4960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 360 0 0 {name=M95 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 330 0 1 {name=p162 lab=RH}
C {lab_pin.sym} 4880 360 0 0 {name=p163 lab=RP}
C {lab_pin.sym} 4920 390 0 1 {name=p164 lab=SL}
C {lab_pin.sym} 4920 360 0 1 {name=p165 lab=VIN}
T {x1 limit on m41: about 2.5 ua of sink at 50 ua load, falling with the pass current} 4960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 480 0 0 {name=M92 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 450 0 1 {name=p166 lab=RH}
C {lab_pin.sym} 4880 480 0 0 {name=p167 lab=RP}
C {lab_pin.sym} 4920 510 0 1 {name=p168 lab=RN}
C {lab_pin.sym} 4920 480 0 1 {name=p169 lab=VIN}
T {replica current for the source limit} 4960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 600 0 0 {name=M93 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 570 0 1 {name=p170 lab=RN}
C {lab_pin.sym} 4880 600 0 0 {name=p171 lab=RN}
C {lab_pin.sym} 4920 630 0 1 {name=p172 lab=VSS}
C {lab_pin.sym} 4920 600 0 1 {name=p173 lab=VSS}
T {replica current in nmos} 4960 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 720 0 0 {name=M97 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4920 690 0 1 {name=p174 lab=SM}
C {lab_pin.sym} 4880 720 0 0 {name=p175 lab=RN}
C {lab_pin.sym} 4920 750 0 1 {name=p176 lab=VSS}
C {lab_pin.sym} 4920 720 0 1 {name=p177 lab=VSS}
T {x1 limit on m31: about 2.5 ua of source at 50 ua load, so it cannot ring the light-load loop} 4960 670 0 0 0.2 0.2 {}
T {pre-charge level} 5600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 0 0 0 {name=R2 L=140 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 -30 0 0 {name=p178 lab=VG}
C {lab_pin.sym} 5600 30 0 0 {name=p179 lab=VGD}
C {lab_pin.sym} 5580 0 0 0 {name=p180 lab=VSS}
T {130 kohm top of the vg divider} 5660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 120 0 0 {name=R3 L=108 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 90 0 0 {name=p181 lab=VGD}
C {lab_pin.sym} 5600 150 0 0 {name=p182 lab=DB0}
C {lab_pin.sym} 5580 120 0 0 {name=p183 lab=VSS}
T {100 kohm: vgd = vref at vg near 1.15 v} 5660 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 240 0 0 {name=M50 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 210 0 1 {name=p184 lab=DB0}
C {lab_pin.sym} 5580 240 0 0 {name=p185 lab=PE}
C {lab_pin.sym} 5620 270 0 1 {name=p186 lab=VSS}
C {lab_pin.sym} 5620 240 0 1 {name=p187 lab=VSS}
T {divider cut once vg is up} 5660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5600 360 0 0 {name=M51 W=10 L=0.9 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 330 0 1 {name=p188 lab=PG}
C {lab_pin.sym} 5580 360 0 0 {name=p189 lab=VREF}
C {lab_pin.sym} 5620 390 0 1 {name=p190 lab=CT}
C {lab_pin.sym} 5620 360 0 1 {name=p191 lab=VSS}
T {fast comparator pair, offset not critical} 5660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5600 480 0 0 {name=M52 W=10 L=0.9 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 450 0 1 {name=p192 lab=PD}
C {lab_pin.sym} 5580 480 0 0 {name=p193 lab=VGD}
C {lab_pin.sym} 5620 510 0 1 {name=p194 lab=CT}
C {lab_pin.sym} 5620 480 0 1 {name=p195 lab=VSS}
T {fast comparator pair, offset not critical} 5660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 5600 600 0 0 {name=R4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5600 570 0 0 {name=p196 lab=CT}
C {lab_pin.sym} 5600 630 0 0 {name=p197 lab=CB}
C {lab_pin.sym} 5580 600 0 0 {name=p198 lab=VSS}
T {about 100 kohm: 5 ua tail while pre-charging} 5660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 720 0 0 {name=M53 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 690 0 1 {name=p199 lab=CB}
C {lab_pin.sym} 5580 720 0 0 {name=p200 lab=PE}
C {lab_pin.sym} 5620 750 0 1 {name=p201 lab=VSS}
C {lab_pin.sym} 5620 720 0 1 {name=p202 lab=VSS}
T {tail switch} 5660 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 840 0 0 {name=M59 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 810 0 1 {name=p203 lab=VIN}
C {lab_pin.sym} 5580 840 0 0 {name=p204 lab=PEB}
C {lab_pin.sym} 5620 870 0 1 {name=p205 lab=PH}
C {lab_pin.sym} 5620 840 0 1 {name=p206 lab=VIN}
T {load header: the natives conduct at vgs 0, so the loads are cut when idle; l 0.35 for its off leakage} 5660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 960 0 0 {name=M54 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 930 0 1 {name=p207 lab=PH}
C {lab_pin.sym} 5580 960 0 0 {name=p208 lab=PD}
C {lab_pin.sym} 5620 990 0 1 {name=p209 lab=PD}
C {lab_pin.sym} 5620 960 0 1 {name=p210 lab=VIN}
T {mirror load} 5660 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5600 1080 0 0 {name=M55 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 1050 0 1 {name=p211 lab=PH}
C {lab_pin.sym} 5580 1080 0 0 {name=p212 lab=PD}
C {lab_pin.sym} 5620 1110 0 1 {name=p213 lab=PG}
C {lab_pin.sym} 5620 1080 0 1 {name=p214 lab=VIN}
T {mirror load, output pg} 5660 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1200 0 0 {name=M56 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 1170 0 1 {name=p215 lab=PG}
C {lab_pin.sym} 5580 1200 0 0 {name=p216 lab=PEB}
C {lab_pin.sym} 5620 1230 0 1 {name=p217 lab=VSS}
C {lab_pin.sym} 5620 1200 0 1 {name=p218 lab=VSS}
T {holds pg low when idle} 5660 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 1320 0 0 {name=M57 W=1 L=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5620 1290 0 1 {name=p219 lab=VIN}
C {lab_pin.sym} 5580 1320 0 0 {name=p220 lab=PEB}
C {lab_pin.sym} 5620 1350 0 1 {name=p221 lab=VG}
C {lab_pin.sym} 5620 1320 0 1 {name=p222 lab=VIN}
T {pull-up, about 120 ua at 1.8 v; a fixed current so pg stays a clean decision} 5660 1270 0 0 0.2 0.2 {}
T {pre-charge one-shot} 6300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 0 0 0 {name=M60 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 -30 0 1 {name=p223 lab=DONEB}
C {lab_pin.sym} 6280 0 0 0 {name=p224 lab=PG}
C {lab_pin.sym} 6320 30 0 1 {name=p225 lab=VSS}
C {lab_pin.sym} 6320 0 0 1 {name=p226 lab=VSS}
T {level detect} 6360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 120 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 90 0 1 {name=p227 lab=VIN}
C {lab_pin.sym} 6280 120 0 0 {name=p228 lab=PG}
C {lab_pin.sym} 6320 150 0 1 {name=p229 lab=DONEB}
C {lab_pin.sym} 6320 120 0 1 {name=p230 lab=VIN}
T {level detect} 6360 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 240 0 0 {name=M62 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 210 0 1 {name=p231 lab=DONE}
C {lab_pin.sym} 6280 240 0 0 {name=p232 lab=DONEB}
C {lab_pin.sym} 6320 270 0 1 {name=p233 lab=VSS}
C {lab_pin.sym} 6320 240 0 1 {name=p234 lab=VSS}
T {minimum logic, drives only m65} 6360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 360 0 0 {name=M63 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 330 0 1 {name=p235 lab=VIN}
C {lab_pin.sym} 6280 360 0 0 {name=p236 lab=DONEB}
C {lab_pin.sym} 6320 390 0 1 {name=p237 lab=DONE}
C {lab_pin.sym} 6320 360 0 1 {name=p238 lab=VIN}
T {off in regulation, l 0.35 for leakage} 6360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 480 0 0 {name=M64 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 450 0 1 {name=p239 lab=VIN}
C {lab_pin.sym} 6280 480 0 0 {name=p240 lab=EN_I}
C {lab_pin.sym} 6320 510 0 1 {name=p241 lab=ARM}
C {lab_pin.sym} 6320 480 0 1 {name=p242 lab=VIN}
T {arms in sleep; l 0.5 keeps its off leakage far below the leak} 6360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 600 0 0 {name=M65 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 570 0 1 {name=p243 lab=ARM}
C {lab_pin.sym} 6280 600 0 0 {name=p244 lab=DONE}
C {lab_pin.sym} 6320 630 0 1 {name=p245 lab=VSS}
C {lab_pin.sym} 6320 600 0 1 {name=p246 lab=VSS}
T {disarms once vg reaches its level} 6360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 720 0 0 {name=M66 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 690 0 1 {name=p247 lab=ARM}
C {lab_pin.sym} 6280 720 0 0 {name=p248 lab=EN_I}
C {lab_pin.sym} 6320 750 0 1 {name=p249 lab=LK}
C {lab_pin.sym} 6320 720 0 1 {name=p250 lab=VSS}
T {no leak current in sleep} 6360 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 840 0 0 {name=M67 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 810 0 1 {name=p251 lab=LK}
C {lab_pin.sym} 6280 840 0 0 {name=p252 lab=VREF}
C {lab_pin.sym} 6320 870 0 1 {name=p253 lab=VSS}
C {lab_pin.sym} 6320 840 0 1 {name=p254 lab=VSS}
T {tens of na from vref near threshold, so arm has one dc state in regulation} 6360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 960 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 6300 930 0 0 {name=p255 lab=ARM}
C {lab_pin.sym} 6300 990 0 0 {name=p256 lab=VSS}
T {about 200 ff: arm holds for a microsecond against the leak} 6360 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1080 0 0 {name=M68 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1050 0 1 {name=p257 lab=ARMB}
C {lab_pin.sym} 6280 1080 0 0 {name=p258 lab=ARM}
C {lab_pin.sym} 6320 1110 0 1 {name=p259 lab=VSS}
C {lab_pin.sym} 6320 1080 0 1 {name=p260 lab=VSS}
T {arm inverter: small, so it adds little to c5} 6360 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1200 0 0 {name=M69 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1170 0 1 {name=p261 lab=VIN}
C {lab_pin.sym} 6280 1200 0 0 {name=p262 lab=ARM}
C {lab_pin.sym} 6320 1230 0 1 {name=p263 lab=ARMB}
C {lab_pin.sym} 6320 1200 0 1 {name=p264 lab=VIN}
T {twice the nmos for a centred threshold} 6360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1320 0 0 {name=M72 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1290 0 1 {name=p265 lab=PE}
C {lab_pin.sym} 6280 1320 0 0 {name=p266 lab=ARMB}
C {lab_pin.sym} 6320 1350 0 1 {name=p267 lab=VSS}
C {lab_pin.sym} 6320 1320 0 1 {name=p268 lab=VSS}
T {pe = nor(armb, enb_i)} 6360 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1440 0 0 {name=M73 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1410 0 1 {name=p269 lab=PE}
C {lab_pin.sym} 6280 1440 0 0 {name=p270 lab=ENB_I}
C {lab_pin.sym} 6320 1470 0 1 {name=p271 lab=VSS}
C {lab_pin.sym} 6320 1440 0 1 {name=p272 lab=VSS}
T {nor input, as m72} 6360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1560 0 0 {name=M74 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1530 0 1 {name=p273 lab=VIN}
C {lab_pin.sym} 6280 1560 0 0 {name=p274 lab=ARMB}
C {lab_pin.sym} 6320 1590 0 1 {name=p275 lab=N3}
C {lab_pin.sym} 6320 1560 0 1 {name=p276 lab=VIN}
T {series pmos of the nor, twice the nmos} 6360 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1680 0 0 {name=M75 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1650 0 1 {name=p277 lab=N3}
C {lab_pin.sym} 6280 1680 0 0 {name=p278 lab=ENB_I}
C {lab_pin.sym} 6320 1710 0 1 {name=p279 lab=PE}
C {lab_pin.sym} 6320 1680 0 1 {name=p280 lab=VIN}
T {series pmos of the nor, as m74} 6360 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 1800 0 0 {name=M76 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1770 0 1 {name=p281 lab=PEB}
C {lab_pin.sym} 6280 1800 0 0 {name=p282 lab=PE}
C {lab_pin.sym} 6320 1830 0 1 {name=p283 lab=VSS}
C {lab_pin.sym} 6320 1800 0 1 {name=p284 lab=VSS}
T {pe inverter, minimum logic} 6360 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1920 0 0 {name=M77 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 1890 0 1 {name=p285 lab=VIN}
C {lab_pin.sym} 6280 1920 0 0 {name=p286 lab=PE}
C {lab_pin.sym} 6320 1950 0 1 {name=p287 lab=PEB}
C {lab_pin.sym} 6320 1920 0 1 {name=p288 lab=VIN}
T {twice the nmos; drives the gates of m57 and m59} 6360 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2040 0 0 {name=M78 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2010 0 1 {name=p289 lab=RUN}
C {lab_pin.sym} 6280 2040 0 0 {name=p290 lab=PE}
C {lab_pin.sym} 6320 2070 0 1 {name=p291 lab=VSS}
C {lab_pin.sym} 6320 2040 0 1 {name=p292 lab=VSS}
T {run = nor(pe, enb_i): booster output released after the pre-charge} 6360 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2160 0 0 {name=M79 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2130 0 1 {name=p293 lab=RUN}
C {lab_pin.sym} 6280 2160 0 0 {name=p294 lab=ENB_I}
C {lab_pin.sym} 6320 2190 0 1 {name=p295 lab=VSS}
C {lab_pin.sym} 6320 2160 0 1 {name=p296 lab=VSS}
T {nor input, as m78} 6360 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 2280 0 0 {name=M80 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2250 0 1 {name=p297 lab=VIN}
C {lab_pin.sym} 6280 2280 0 0 {name=p298 lab=PE}
C {lab_pin.sym} 6320 2310 0 1 {name=p299 lab=N4}
C {lab_pin.sym} 6320 2280 0 1 {name=p300 lab=VIN}
T {series pmos of the nor, twice the nmos} 6360 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 2400 0 0 {name=M81 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2370 0 1 {name=p301 lab=N4}
C {lab_pin.sym} 6280 2400 0 0 {name=p302 lab=ENB_I}
C {lab_pin.sym} 6320 2430 0 1 {name=p303 lab=RUN}
C {lab_pin.sym} 6320 2400 0 1 {name=p304 lab=VIN}
T {series pmos of the nor, as m80} 6360 2350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2520 0 0 {name=M82 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2490 0 1 {name=p305 lab=RUNB}
C {lab_pin.sym} 6280 2520 0 0 {name=p306 lab=RUN}
C {lab_pin.sym} 6320 2550 0 1 {name=p307 lab=VSS}
C {lab_pin.sym} 6320 2520 0 1 {name=p308 lab=VSS}
T {run inverter, drives m44 only} 6360 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 2640 0 0 {name=M83 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 2610 0 1 {name=p309 lab=VIN}
C {lab_pin.sym} 6280 2640 0 0 {name=p310 lab=RUN}
C {lab_pin.sym} 6320 2670 0 1 {name=p311 lab=RUNB}
C {lab_pin.sym} 6320 2640 0 1 {name=p312 lab=VIN}
T {off in regulation, l 0.35 for leakage} 6360 2590 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p313 lab=VIN}
C {iopin.sym} -200 -80 0 0 {name=p314 lab=VSS}
C {ipin.sym} -200 -60 0 0 {name=p315 lab=EN}
C {opin.sym} -200 -40 0 0 {name=p316 lab=EN_I}
C {opin.sym} -200 -20 0 0 {name=p317 lab=ENB_I}
C {iopin.sym} -200 0 0 0 {name=p318 lab=VG}
C {ipin.sym} -200 20 0 0 {name=p319 lab=FB}
C {ipin.sym} -200 40 0 0 {name=p320 lab=VREF}
C {ipin.sym} -200 60 0 0 {name=p321 lab=VOUT}
