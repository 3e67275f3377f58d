* jaldo ripple rejection at 5 ma, loop closed

.include ../netlist/jaldo.spice
.include pins.sp

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 dc {vdd} ac 1
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 {vdd}
ren en_source en 1k
bload vout vss i = 5m * (1 - exp(-max(v(vout), 0) / 50m))

.nodeset v(xdut.vg)={vout_nominal + 0.15} v(vout)={vout_nominal} v(xdut.fb)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout)
ac dec 20 100 100meg
let rejection = -db(v(vout))
wrdata psrr.txt rejection
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_1m_db find rejection at=1meg
meas ac psrr_100_db find rejection at=100
.endc
.end
