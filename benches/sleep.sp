* jaldo supply current in sleep, no load

.include ../netlist/jaldo.spice
.include pins.sp

* two copies, output starting at 0 v and at 1 v
xcold vin_cold vout_cold vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo
xwarm vin_warm vout_warm vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vcold vin_cold 0 {vdd}
vwarm vin_warm 0 {vdd}
vpins vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 0
ren en_source en 1k

.ic v(vout_cold)=0 v(vout_warm)=1.0

.control
set num_threads=1
save vcold#branch vwarm#branch v(vout_cold) v(vout_warm)
tran 1u 1m 0 2u uic
meas tran icold avg vcold#branch from=0.9m to=1m
meas tran iwarm avg vwarm#branch from=0.9m to=1m
meas tran vout_cold_v avg v(vout_cold) from=0.9m to=1m
meas tran vout_warm_v avg v(vout_warm) from=0.9m to=1m
let cold_ua = -icold * 1e6
let warm_ua = -iwarm * 1e6
let ivin_ua = max(cold_ua, warm_ua)
print cold_ua warm_ua ivin_ua vout_cold_v vout_warm_v
.endc
.end
