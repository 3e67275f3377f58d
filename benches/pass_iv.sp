* jaldo pass device, vgs at 5 ma and 0.5 ma with the source 1 v above the body

xpass vin vg vout vss jaldo_pass
vvin vin 0 {vdd}
vvss vss 0 0
vvg vg 0 1.0
vvout vout 0 1.0

.control
set num_threads=1
dc vvg 0.6 1.6 2m
let id = i(vvout)
meas dc vg_5m find v(vg) when id=5e-3
meas dc vg_05m find v(vg) when id=0.5e-3
let vgs_5ma_v = vg_5m - 1.0
let vgs_step_mv = (vg_5m - vg_05m) * 1000
print vgs_5ma_v vgs_step_mv
.endc
.end
