* jaldo output voltage against the trim code, reference level and range

xreg vin vout vref en vss range trim4 trim3 trim2 trim1 trim0 jaldo
vvin vin 0 1.8
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ben en_source 0 v = v(vin)
ren en_source en 1k

* range as a 0 or 1 control voltage and the code as -16..15, which alter and dc step without a reset
* a code is read a quarter step up, away from floor's edges
vrange_bit range_bit 0 0
vcode code 0 0
bword word 0 v = floor(v(code) + 32.25) - 32 * floor((v(code) + 32.25) / 32) + 0.25
bbit4 bit4 0 v = floor(v(word) / 16) - 2 * floor(v(word) / 32)
bbit3 bit3 0 v = floor(v(word) / 8) - 2 * floor(v(word) / 16)
bbit2 bit2 0 v = floor(v(word) / 4) - 2 * floor(v(word) / 8)
bbit1 bit1 0 v = floor(v(word) / 2) - 2 * floor(v(word) / 4)
bbit0 bit0 0 v = floor(v(word)) - 2 * floor(v(word) / 2)
brange range_source 0 v = v(range_bit) * v(vin)
btrim4 trim4_source 0 v = v(bit4) * v(vin)
btrim3 trim3_source 0 v = v(bit3) * v(vin)
btrim2 trim2_source 0 v = v(bit2) * v(vin)
btrim1 trim1_source 0 v = v(bit1) * v(vin)
btrim0 trim0_source 0 v = v(bit0) * v(vin)
rrange range_source range 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* load current in ma, as a control voltage
vload load 0 1
bload vout vss i = v(load) * 1m * (1 - exp(-max(v(vout), 0) / 50m))

.nodeset v(xreg.vg)=1.15 v(vout)=1.0 v(xreg.fb)=0.5

.control
.endc
.end
