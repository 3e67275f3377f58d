* jaldo output voltage for the model's comparison: 50 ua, 1 ma and 5 ma at the corner's vin, 1 ma at 1.62 and 1.98 v

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ben en_source 0 v = v(vin)
ren en_source en 1k
iload vout vss 1m

.nodeset v(vout)=1.0

.control
set num_threads=1
alter iload dc=50u
op
let vout_50ua_v = v(vout)
print vout_50ua_v
alter iload dc=1m
op
let vout_1ma_v = v(vout)
print vout_1ma_v
alter iload dc=5m
op
let vout_5ma_v = v(vout)
print vout_5ma_v
alter iload dc=1m
alter vvin dc=1.62
op
let vout_1v62_v = v(vout)
print vout_1v62_v
alter vvin dc=1.98
op
let vout_1v98_v = v(vout)
print vout_1v98_v
.endc
.end
