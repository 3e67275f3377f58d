* a bench on schematic cells only
xbias vin vss en_i enb_i ib jaldo_bias
.end
