* jaldo loop gain, broken at fb

.param iload=5m

* the top level drawn out so that fb can be opened for ac alone
xwake vin vss en en_i enb_i vg fb_div vref vout jaldo_wake
xbias vin vss en_i enb_i ib_ea jaldo_bias
xea vin vss vref fb_ea vg ib_ea jaldo_ea
xpass vin vg vout vss jaldo_pass
xdiv vin vout fb_div vss en_i range trim4 trim3 trim2 trim1 trim0 jaldo_div
.include pins.sp
xcout vout vss jaldo_cout
cvg vg vss 30f
cfb fb_ea vss 30f
cref vref vss 10f
cib ib_ea vss 20f
cvout vout vss 60f

* closed at dc, open at ac; the test signal enters on the amplifier's side
lbreak fb_div fb_ea 1meg
cinject fb_ea inject 1
vinject inject 0 dc 0 ac 1

vvin vin 0 {vdd}
vvss vss 0 0
vref vref_source 0 0.5
rref vref_source vref 10k
ven en_source 0 {vdd}
ren en_source en 1k
bload vout vss i = {iload} * (1 - exp(-max(v(vout), 0) / 50m))

.nodeset v(vg)={vout_nominal + 0.15} v(vout)={vout_nominal} v(fb_div)=0.5 v(fb_ea)=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb_div) v(fb_ea) v(vout)
ac dec 40 1k 1g
let loopgain = -v(fb_div) / v(fb_ea)
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
wrdata loop.txt gain_db phase_deg
meas ac fu find frequency when gain_db=0 fall=1
meas ac phase_at_fu find phase_deg when gain_db=0 fall=1
meas ac a0_db find gain_db at=1k
let pm_deg = 180 + phase_at_fu
let fu_mhz = fu / 1e6
print pm_deg fu_mhz a0_db

* dc loop gain, at 10 hz, far below the dominant pole and far above the break's corner
ac lin 1 10 10
let dc_gain_db = db(-v(fb_div) / v(fb_ea))
print dc_gain_db
.endc
.end
