* jaldo dropout: lowest vin that keeps vout within 1% of its value at 1.8 v, at 1 ma and 5 ma

.include ../netlist/jaldo.spice
.include pins.sp

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ben en_source 0 v = v(vin)
ren en_source en 1k

vload load 0 1
bload vout vss i = v(load) * 1m * (1 - exp(-max(v(vout), 0) / 50m))

.nodeset v(xdut.vg)={vout_nominal + 0.15} v(vout)={vout_nominal} v(xdut.fb)=0.5

.control
set num_threads=1
save v(vout)

* sweep upwards from deep dropout, so each point starts from its neighbour's operating point; a second dc
* opens a new plot, so each load prints its own figures
alter vload dc=1
dc vvin 1.0 1.9 10m
meas dc vout_ref find v(vout) at=1.8
let limit = 0.99 * vout_ref
meas dc vin_1ma_v when v(vout)=limit cross=last
meas dc vout_at_1ma find v(vout) at=vin_1ma_v
let dropout_1ma_mv = (vin_1ma_v - vout_at_1ma) * 1000
print vin_1ma_v dropout_1ma_mv

alter vload dc=5
dc vvin 1.0 1.9 10m
meas dc vout_ref5 find v(vout) at=1.8
let limit5 = 0.99 * vout_ref5
meas dc vin_5ma_v when v(vout)=limit5 cross=last
meas dc vout_at_5ma find v(vout) at=vin_5ma_v
let dropout_5ma_mv = (vin_5ma_v - vout_at_5ma) * 1000

print vin_5ma_v dropout_5ma_mv
.endc
.end
