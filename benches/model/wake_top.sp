* jaldo wake-up from enable at 1 ma, transistors, for the model comparison

xdut vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_source en 1k

* 1 mA at either range's level, falling to 0 a at 0 v
rload vout vss {range > 0.5 ? 1.2k : 1k}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en)
tran 2n 8u 0 2n
wrdata wake.txt v(vout) v(en)
.endc
.end
