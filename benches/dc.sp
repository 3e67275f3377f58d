* jaldo output voltage over line and load

* the top level written out, with an ammeter in the wake block's vg pin, because extraction renumbers the
* booster's own devices
xwake vin vss en en_i enb_i vg_wake fb vref vout jaldo_wake
vboost vg_wake vg 0
xbias vin vss en_i enb_i ib_ea jaldo_bias
xea vin vss vref fb vg ib_ea jaldo_ea
xpass vin vg vout vss jaldo_pass
xdiv vin vout fb vss en_i range trim4 trim3 trim2 trim1 trim0 jaldo_div
.include pins.sp
xcout vout vss jaldo_cout
cvg vg vss 30f
cfb fb vss 30f
cref vref vss 10f
cib ib_ea vss 20f
cvout vout vss 60f

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ben en_source 0 v = v(vin)
ren en_source en 1k

* load current in ma, as a control voltage
vload load 0 1
bload vout vss i = v(load) * 1m * (1 - exp(-max(v(vout), 0) / 50m))

.nodeset v(vg)={vout_nominal + 0.15} v(vout)={vout_nominal} v(fb)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) i(vboost)
dc vload 0.05 5.05 0.5 vvin 1.62 1.98 0.06
wrdata dc.txt v(vout) v(vin)
let vout_min_v = minimum(v(vout))
let vout_max_v = maximum(v(vout))
print vout_min_v vout_max_v

* wake block's current into or out of vg: the booster's, since the clamp and pull-up are off in regulation
let boost_na = maximum(abs(i(vboost))) * 1e9
print boost_na
.endc
.end
