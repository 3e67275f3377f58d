* jaldo pass array for the model: vgs against current and gate-source capacitance, source held at 1 v, and its
* conduction with the gate clamped

xpass vin vg vout vss jaldo_pass
vvin vin 0 {vdd}
vvss vss 0 0
vvg vg 0 1.0
vvout vout 0 dc 1.0 ac 0

.control
set num_threads=1
dc vvg 0.5 1.6 1m
let id = i(vvout)
meas dc vg_50u find v(vg) when id=50e-6
meas dc vg_100u find v(vg) when id=100e-6
meas dc vg_200u find v(vg) when id=200e-6
meas dc vg_500u find v(vg) when id=500e-6
meas dc vg_1m find v(vg) when id=1e-3
meas dc vg_2m find v(vg) when id=2e-3
meas dc vg_5m find v(vg) when id=5e-3
meas dc vg_10m find v(vg) when id=10e-3
let pass_vgs_50ua = vg_50u - 1.0
let pass_vgs_100ua = vg_100u - 1.0
let pass_vgs_200ua = vg_200u - 1.0
let pass_vgs_500ua = vg_500u - 1.0
let pass_vgs_1ma = vg_1m - 1.0
let pass_vgs_2ma = vg_2m - 1.0
let pass_vgs_5ma = vg_5m - 1.0
let pass_vgs_10ma = vg_10m - 1.0
print pass_vgs_50ua pass_vgs_100ua pass_vgs_200ua pass_vgs_500ua
print pass_vgs_1ma pass_vgs_2ma pass_vgs_5ma pass_vgs_10ma

* gate current from a wiggle on the source at 1 ma: cgs
alter vvg dc=$&vg_1m
alter vvout acmag=1
ac lin 1 1meg 1meg
let pass_cgs_f = abs(imag(i(vvg))) / (2 * pi * 1e6)
print pass_cgs_f

* in sleep, gate clamped to 0 v: the source level at which the native array still conducts each current
alter vvout acmag=0
alter vvg dc=0
dc vvout 0 0.8 1m
let id = i(vvout)
meas dc off_1u find v(vout) when id=1e-6
meas dc off_10u find v(vout) when id=10e-6
meas dc off_100u find v(vout) when id=100e-6
meas dc off_1m find v(vout) when id=1e-3
let pass_off_1ua_v = off_1u
let pass_off_10ua_v = off_10u
let pass_off_100ua_v = off_100u
let pass_off_1ma_v = off_1m
print pass_off_1ua_v pass_off_10ua_v pass_off_100ua_v pass_off_1ma_v
.endc
.end
