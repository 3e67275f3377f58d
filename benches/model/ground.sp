* jaldo ground current for the model at 50 ua and 5 ma, from a transient

xlight vin_light vout_light vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo
xheavy vin_heavy vout_heavy vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vlight vin_light 0 {vdd}
vheavy vin_heavy 0 {vdd}
vvss vss 0 0
vpins vin 0 {vdd}
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k

* 50 ua and 5 ma at 1 v, falling to 0 a at 0 v
rlight vout_light vss 20k
rheavy vout_heavy vss 200

.control
set num_threads=1
save vlight#branch vheavy#branch v(vout_light) v(vout_heavy)
tran 10n 20u 0 50n
meas tran ilight avg vlight#branch from=12u to=20u
meas tran iheavy avg vheavy#branch from=12u to=20u
meas tran vlight avg v(vout_light) from=12u to=20u
meas tran vheavy avg v(vout_heavy) from=12u to=20u
let ground_50ua_a = -ilight - vlight / 20k
let ground_5ma_a = -iheavy - vheavy / 200
print ground_50ua_a ground_5ma_a
.endc
.end
