* jaldo regulation core as drawn, alone: wake-up at 1 ma with kit devices around it in place of the other blocks

xcore vin vss vref fb ib_ea en en_i enb_i vout jaldo_core

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k

* amplifier tail from a resistor into its own diode, about 5.5 ua at 1.8 v
xrbias vin ib_ea vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1

* 1:1 divider of two matched res_high_po strings, 100 pf of mim and the 40 ua minimum load
xrtop vout fb vss sky130_fd_pr__res_high_po_0p69 L=448 mult=1 m=1
xrbottom fb vss vss sky130_fd_pr__res_high_po_0p69 L=448 mult=1 m=1
xcout vout vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
xrmin vout vss vss sky130_fd_pr__res_high_po_0p35 L=25 mult=1 m=1

* the reference and divider's enable gates
cen_i en_i vss 0.3p
cenb_i enb_i vss 0.3p

* 1 mA at 1 v, falling to 0 a at 0 v
rload vout vss 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en)
tran 2n 8u 0 2n
wrdata wake.txt v(vout) v(en)
.endc
.end
