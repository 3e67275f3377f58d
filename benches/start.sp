* jaldo reference current settling from en rising and from vin ramps with en high

.param tedge=1u
.param tfast=100n
.param tslow=10u

* en rising with vin steady
vin1 vin1 0 {vdd}
ven1 ens1 0 pwl(0 0 {tedge} 0 {tedge+1n} {vdd})
ren1 ens1 en1 1k
venb1 enbs1 0 pwl(0 {vdd} {tedge} {vdd} {tedge+1n} 0)
renb1 enbs1 enb1 1k
xbias1 vin1 0 en1 enb1 ib1 jaldo_bias
vib1 ib1 ibl1 0
xload1 ibl1 ibl1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* vin ramp in 100 ns, en following vin
vin2 vin2 0 pwl(0 0 {tedge} 0 {tedge+tfast} {vdd})
ren2 vin2 en2 1k
renb2 0 enb2 1k
xbias2 vin2 0 en2 enb2 ib2 jaldo_bias
vib2 ib2 ibl2 0
xload2 ibl2 ibl2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* vin ramp in 10 us, en following vin
vin3 vin3 0 pwl(0 0 {tedge} 0 {tedge+tslow} {vdd})
ren3 vin3 en3 1k
renb3 0 enb3 1k
xbias3 vin3 0 en3 enb3 ib3 jaldo_bias
vib3 ib3 ibl3 0
xload3 ibl3 ibl3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vib1) i(vib2) i(vib3) v(vin1) v(vin2) v(vin3) v(en1)
tran 1n 21u 0 5n
wrdata start.txt i(vib1) i(vib2) i(vib3) v(vin1) v(vin2) v(vin3) v(en1)
.endc
.end
