* jaldo, capless native-follower low-dropout regulator

.subckt jaldo VIN VOUT VREF EN VSS RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* power-down and fast wake
xwake VIN VSS EN en_i enb_i vg fb VREF VOUT jaldo_wake

* reference current and error amplifier
xbias VIN VSS en_i enb_i ib_ea jaldo_bias
xea VIN VSS VREF fb vg ib_ea jaldo_ea

* pass array, divider and output capacitor
xpass VIN vg VOUT VSS jaldo_pass
xdiv VIN VOUT fb VSS en_i RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 jaldo_div
xcout VOUT VSS jaldo_cout

* wire loads of the straps between the blocks, from the placed core at about 0.1 ff/um
* vg: 220 um of met2 and 30 um of met3 from the amplifier, 15 um of met2 from the wake block; fb: 270 um of met3 and the
* divider's route; vref: 90 um of met3; ib_ea and the output's route to the capacitor and divider are not drawn
cvg vg VSS 30f
cfb fb VSS 30f
cref VREF VSS 10f
cib ib_ea VSS 20f
cvout VOUT VSS 60f

.ends jaldo
