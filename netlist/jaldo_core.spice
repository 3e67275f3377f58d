* jaldo regulation core: amplifier, wake block and pass array as they are placed together

.subckt jaldo_core VIN VSS VREF FB IB_EA EN EN_I ENB_I VOUT
xwake VIN VSS EN EN_I ENB_I vg FB VREF VOUT jaldo_wake
xea VIN VSS VREF FB vg IB_EA jaldo_ea
xpass VIN vg VOUT VSS jaldo_pass
.ends jaldo_core
