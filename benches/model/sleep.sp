* jaldo supply current in sleep for the model, no load, output starting at 0 v and at 1 v

xcold vin_cold vout_cold vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo
xwarm vin_warm vout_warm vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vcold vin_cold 0 {vdd}
vwarm vin_warm 0 {vdd}
vvss vss 0 0
vpins vin 0 {vdd}
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 0
ren en_source en 1k

.ic v(vout_cold)=0 v(vout_warm)=1.0

.control
set num_threads=1
save vcold#branch vwarm#branch
tran 1u 1m 0 2u uic
meas tran icold avg vcold#branch from=0.9m to=1m
meas tran iwarm avg vwarm#branch from=0.9m to=1m
let sleep_current_a = max(-icold, -iwarm)
print sleep_current_a
.endc
.end
