* jaldo short en pulses: low pulses in regulation at 1 ma and 5 ma, a high pulse from sleep

.include ../netlist/jaldo.spice
.include pins.sp

xlight vin vout_light vref en_run vss range trim4 trim3 trim2 trim1 trim0 jaldo
xheavy vin vout_heavy vref en_run vss range trim4 trim3 trim2 trim1 trim0 jaldo
xsleep vin_sleep vout_sleep vref en_sleep vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvin_sleep vin_sleep 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k

* wake at 1 us, then en low for 30, 60 and 100 ns
ven_run en_run_source 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0 6.03u 0 6.031u {vdd}
+ 10u {vdd} 10.001u 0 10.06u 0 10.061u {vdd} 14u {vdd} 14.001u 0 14.1u 0 14.101u {vdd})
ren_run en_run_source en_run 1k

* en high for 30 ns from sleep
ven_sleep en_sleep_source 0 pwl(0 0 6u 0 6.001u {vdd} 6.03u {vdd} 6.031u 0)
ren_sleep en_sleep_source en_sleep 1k

* 1 ma resistive, 5 ma falling to 0 a at 0 v, no load in sleep
rlight vout_light vss 1k
bheavy vout_heavy vss i = 5m * (1 - exp(-max(v(vout_heavy), 0) / 50m))

.control
set num_threads=1
save v(vout_light) v(vout_heavy) v(xsleep.vg) vvin_sleep#branch
tran 2n 18u 0 2n
meas tran light_max max v(vout_light) from=5u to=18u
meas tran light_min min v(vout_light) from=5u to=18u
meas tran heavy_max max v(vout_heavy) from=5u to=18u
meas tran heavy_min min v(vout_heavy) from=5u to=18u
meas tran sleep_vg max v(xsleep.vg) from=16u to=18u
meas tran sleep_ivin avg vvin_sleep#branch from=16u to=18u
let errors = vector(4)
let errors[0] = light_max - 1
let errors[1] = 1 - light_min
let errors[2] = heavy_max - 1
let errors[3] = 1 - heavy_min
let low_err_mv = vecmax(errors) * 1000
let sleep_vg_mv = sleep_vg * 1000
let sleep_ivin_ua = -sleep_ivin * 1e6
print low_err_mv sleep_vg_mv sleep_ivin_ua light_min heavy_min
.endc
.end
