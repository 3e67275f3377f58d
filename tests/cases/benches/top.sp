* a bench on the top level
.include top.spice
xdut vin vout vref en vss jaldo
.end
