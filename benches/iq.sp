* jaldo ground current at 50 ua

.include ../netlist/jaldo.spice
.include pins.sp

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k

* 50 ua at the range's level, falling to 0 a at 0 v
.param load_ohm={vout_nominal / 50u}
.csparam load_ohm={load_ohm}
rload vout vss {load_ohm}

.control
set num_threads=1
save vvin#branch v(vout)
tran 10n 40u 0 10n
meas tran ivin avg vvin#branch from=30u to=40u
meas tran vout_avg avg v(vout) from=30u to=40u
let ground_ua = (-ivin - vout_avg / load_ohm) * 1e6
let load_ua = vout_avg / load_ohm * 1e6
print ground_ua load_ua vout_avg
.endc
.end
