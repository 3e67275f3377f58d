* jaldo, capless native-follower low-dropout regulator

.subckt jaldo VIN VOUT VREF EN VSS

* power-down and fast wake
xwake VIN VSS EN en_i enb_i vg fb VREF VOUT jaldo_wake

* reference current and error amplifier
xbias VIN VSS en_i enb_i ib_ea jaldo_bias
xea VIN VSS VREF fb vg ib_ea jaldo_ea

* pass array, divider and output capacitor
xpass VIN vg VOUT VSS jaldo_pass
xdiv VOUT fb VSS en_i jaldo_div
xcout VOUT VSS jaldo_cout

* wire loads between the blocks, estimated until the core is placed
cvg vg VSS 310f
cfb fb VSS 30f
cib ib_ea VSS 20f
cvout VOUT VSS 150f

.ends jaldo
