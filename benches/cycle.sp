* jaldo whole-circuit cycle: sleep, wake, load steps and ramps, sleep, wake at light load

.include ../netlist/jaldo.spice
.include pins.sp

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 pwl(0 0 5u 0 5.001u {vdd} 95u {vdd} 95.001u 0 105u 0 105.001u {vdd})
ren en_source en 1k

* load current in ma: 100 ns steps, 10 us ramps, a 5 ma to 50 ua step, a wake at 50 ua
vload load 0 pwl(0 0.5 12u 0.5 12.1u 5 20u 5 20.1u 0.5 27u 0.5 37u 0.05 42u 0.05 52u 5 57u 5 67u 0.05
+ 72u 0.05 82u 5 87u 5 87.1u 0.05 116u 0.05)
bload vout vss i = v(load) * 1m * (1 - exp(-max(v(vout), 0) / 50m))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(load)
tran 2n 116u 0 2n
wrdata cycle.txt v(vout) v(en) v(load)
.endc
.end
