* jaldo line regulation at 5 ma

.include ../netlist/jaldo.spice
.include pins.sp

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ben en_source 0 v = v(vin)
ren en_source en 1k
bload vout vss i = 5m * (1 - exp(-max(v(vout), 0) / 50m))

.nodeset v(xdut.vg)={vout_nominal + 0.15} v(vout)={vout_nominal} v(xdut.fb)=0.5

.control
set num_threads=1
save v(vout)
dc vvin 1.62 1.8 0.18
let vout_1v62 = v(vout)[0]
let vout_1v80 = v(vout)[1]
let drop_mv = abs(vout_1v80 - vout_1v62) * 1000
print vout_1v62 vout_1v80 drop_mv
.endc
.end
