* jaldo output voltage over line and load

.include ../netlist/jaldo.spice

xdut vin vout vref en vss jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ben en_source 0 v = v(vin)
ren en_source en 1k

* load current in ma, as a control voltage
vload load 0 1
bload vout vss i = v(load) * 1m * (1 - exp(-max(v(vout), 0) / 50m))

.nodeset v(xdut.vg)=1.15 v(vout)=1.0 v(xdut.fb)=0.5

.control
set num_threads=1
save v(vout) @m.xdut.xwake.xm33.msky130_fd_pr__pfet_01v8[id] @m.xdut.xwake.xm43.msky130_fd_pr__nfet_01v8[id]
dc vload 0.05 5.05 0.5 vvin 1.62 1.98 0.06
let vout_min_v = minimum(v(vout))
let vout_max_v = maximum(v(vout))
print vout_min_v vout_max_v

* booster output current into or out of vg, which must stay off in regulation
let source_na = maximum(abs(@m.xdut.xwake.xm33.msky130_fd_pr__pfet_01v8[id])) * 1e9
let sink_na = maximum(abs(@m.xdut.xwake.xm43.msky130_fd_pr__nfet_01v8[id])) * 1e9
let both = vector(2)
let both[0] = source_na
let both[1] = sink_na
let boost_na = vecmax(both)
print source_na sink_na boost_na
.endc
.end
