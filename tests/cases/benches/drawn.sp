* a bench on a drawn cell
xea vin vss vref fb vg ib jaldo_ea
xbias vin vss en_i enb_i ib jaldo_bias
.end
