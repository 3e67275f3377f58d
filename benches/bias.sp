* jaldo_bias output current, supply current and sleep leakage

xbias vin vss en enb ib jaldo_bias
vvin vin 0 {vdd}
vvss vss 0 0

* enable at 5 us, sleep at 25 us, enable again at 45 us
ven ens 0 pwl(0 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0 45u 0 45.001u {vdd})
ren ens en 1k
venb enbs 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd} 45u {vdd} 45.001u 0)
renb enbs enb 1k

* ea input diode
vib ib ibl 0
xload ibl ibl vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save i(vib) i(vvin) v(ibl)
tran 5n 65u 0 20n

meas tran ib avg i(vib) from=20u to=25u
meas tran ivin avg i(vvin) from=20u to=25u
meas tran ileak avg i(vvin) from=40u to=45u
meas tran ib_again avg i(vib) from=60u to=65u
meas tran ib_node_v find v(ibl) at=25u
let ib_ua = ib * 1e6
let ivin_ua = -ivin * 1e6
let sleep_na = -ileak * 1e9
let ib_again_ua = ib_again * 1e6
print ib_ua ivin_ua sleep_na ib_again_ua ib_node_v
.endc
.end
