* jaldo load step 0.5 to 5 ma with 100 ns edges

.include ../netlist/jaldo.spice
.include pins.sp

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren en_source en 1k

* load current in ma, as a control voltage
vload load 0 pwl(0 0.5 10u 0.5 10.1u 5 16u 5)
bload vout vss i = v(load) * 1m * (1 - exp(-max(v(vout), 0) / 50m))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(load)
tran 1n 16u 0 1n
wrdata step.txt v(vout) v(load)
.endc
.end
