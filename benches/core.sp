* jaldo regulation core as drawn, with the reference, divider and output capacitor: wake-up at 1 ma

xcore vin vss vref fb ib_ea en en_i enb_i vout jaldo_core
xbias vin vss en_i enb_i ib_ea jaldo_bias
xdiv vout fb vss en_i jaldo_div
xcout vout vss jaldo_cout
cfb fb vss 30f
cib ib_ea vss 20f

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k

* 1 mA at 1 v, falling to 0 a at 0 v
rload vout vss 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en)
tran 2n 8u 0 2n
wrdata wake.txt v(vout) v(en)
.endc
.end
