* jaldo output noise, 10 hz to 100 khz, at 1 ma and 5 ma

.include ../netlist/jaldo.spice
.include pins.sp

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
* the reference's own noise is the system's, so its 10 kohm source resistance is made silent
vref vref_source 0 0.5 ac 1
rref vref_source vref 10k noisy=0
ben en_source 0 v = v(vin)
ren en_source en 1k

vload load 0 1
bload vout vss i = v(load) * 1m * (1 - exp(-max(v(vout), 0) / 50m))

.nodeset v(xdut.vg)={vout_nominal + 0.15} v(vout)={vout_nominal} v(xdut.fb)=0.5

.control
set num_threads=1
set sqrnoise

alter vload dc=1
noise v(vout) vref dec 20 10 100k 1
setplot noise2
let noise_1ma_uv = sqrt(onoise_total) * 1e6
print noise_1ma_uv

alter vload dc=5
noise v(vout) vref dec 20 10 100k 1
setplot noise4
let noise_5ma_uv = sqrt(onoise_total) * 1e6
print noise_5ma_uv
.endc
.end
