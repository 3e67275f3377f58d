* jaldo loop for the model: amplifier on its bias, pass array, divider and output capacitor, loop broken at fb for ac

xea vin vss vref fb vg ib jaldo_ea
xbias vin vss en_i enb_i ib jaldo_bias
xpass vinpass vg vout vss jaldo_pass
xdiv vin vout fbdiv vss en_i range trim4 trim3 trim2 trim1 trim0 jaldo_div
xcout vout vss jaldo_cout

vvin vin 0 {vdd} ac 0
vpassmeter vin vinpass 0
vvss vss 0 0
vvref vref_src 0 0.5
rvref vref_src vref 10k
iload vout vss 1m

* enables as the wake block's buffer drives them
ven en_src 0 {vdd}
ren en_src en_i 1k
venb enb_src 0 0
renb enb_src enb_i 1k

* loop closed at dc through the inductor, opened for ac at fb; a test current into vg reads its capacitance
lbreak fbdiv fb 1g
cinject fb inject 1
vinject inject 0 0 ac 1
itest vss vg 0 ac 0

.nodeset v(vout)=1 v(vg)=1.15

.control
set num_threads=1

* 1 ma
op
let ratio = v(fbdiv) / v(vout)
let div_ratio = ratio
let ea_offset_v = v(fb) - v(vref)
let vout_1ma_v = v(vout)
let vg_1ma_v = v(vg)
let div_current_a = i(vpassmeter) - 1m
print div_ratio ea_offset_v vout_1ma_v vg_1ma_v div_current_a

ac dec 40 1 100meg
let loop = -v(fbdiv) / v(fb)
let loop_db = db(loop)
let ea_db = db(v(vg) / v(fb))
let follower_db = db(v(vout) / v(vg))
meas ac t0_db find loop_db at=10
meas ac a0_db find ea_db at=10
meas ac af_db find follower_db at=10
let t0_3db = t0_db - 3.0103
meas ac fp_hz when loop_db=t0_3db
meas ac fu_hz when loop_db=0
let ea_a0 = 10^(a0_db / 20)
let follower_gain = 10^(af_db / 20)
let loop_fu_hz = fu_hz
let loop_fp_hz = fp_hz
print ea_a0 follower_gain loop_fu_hz loop_fp_hz t0_db

* the forward path's second pole, from its phase lag beyond 90 degrees at the unity-gain frequency; the divider is
* left out, because the model has its feed-forward capacitors of their own
let forward = -v(vout) / v(fb)
let forward_deg = cph(forward) * 180 / pi
meas ac forward_10_deg find forward_deg at=10
meas ac forward_fu_deg find forward_deg at=$&fu_hz
let lag_deg = -forward_fu_deg - 90
let loop_p2_hz = 1e9
if lag_deg gt 0.06
  let loop_p2_hz = fu_hz / tan(lag_deg * pi / 180)
end
print forward_10_deg lag_deg loop_p2_hz

* supply to vout with the loop open, and the capacitance at vg
alter vinject acmag=0
alter vvin acmag=1
ac lin 1 10 10
let supply_gain = abs(v(vout))
print supply_gain
alter vvin acmag=0
alter itest acmag=1
ac lin 1 1meg 1meg
let vg_cap_f = 1 / (2 * pi * 1e6 * abs(imag(v(vg))))
print vg_cap_f

* 5 ma, for the ripple rejection
alter itest acmag=0
alter vinject acmag=1
alter iload dc=5m
op
let vout_5ma_v = v(vout)
print vout_5ma_v
ac dec 40 1 100meg
let loop = -v(fbdiv) / v(fb)
let loop_db = db(loop)
meas ac t0_5ma_db find loop_db at=10
let t0_3db = t0_5ma_db - 3.0103
meas ac fp_5ma_hz when loop_db=t0_3db
let loop_gain_5ma = 10^(t0_5ma_db / 20)
let loop_fp_5ma_hz = fp_5ma_hz
print loop_gain_5ma loop_fp_5ma_hz
alter vinject acmag=0
alter vvin acmag=1
ac lin 1 10 10
let supply_gain_5ma = abs(v(vout))
print supply_gain_5ma

* the supply gain's floor, 30 to 40 times above the loop's pole
ac lin 1 100k 100k
let supply_gain_hf_5ma = abs(v(vout))
print supply_gain_hf_5ma
.endc
.end
