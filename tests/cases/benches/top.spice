.subckt jaldo VIN VOUT VREF EN VSS
xpass VIN vg VOUT VSS jaldo_pass
xbias VIN VSS en_i enb_i ib jaldo_bias
.ends
