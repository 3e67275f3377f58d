* jaldo wake, booster dead band, peak currents, quiescent and sleep current, clamp release

xwake vin vss en en_i enb_i vg fb vref vout jaldo_wake
vvin vin 0 {vdd}
vvss vss 0 0
cen_i en_i 0 0.3p
cenb_i enb_i 0 0.3p

* en rises at 0.2 us and falls at 245 us
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdd} 245u {vdd} 245.001u 0)
ren en_src en 1k

* vg held above the pre-charge level at the wake, so the pre-charge ends, then at 1.1 v
vvg vg_src 0 pwl(0 0 0.2u 0 0.25u 1.25 2u 1.25 2.1u 1.1 245u 1.1 245.1u 0)
vimeas vg_src vg 0

vvref vref_src 0 0.5
rvref vref_src vref 10k

* the pass array on its own supply sets vout, so the replica sees the vgs of the corner: 50 ua while iq is read,
* then 5 ma, so the load-scaled limits are open for the sweep
xpass vpass vg vout vss jaldo_pass
vvpass vpass 0 {vdd}
iload vout vss pwl(0 0 0.25u 50u 21u 50u 22u 5m 245u 5m 245.1u 0)

* fb from the divider's thevenin resistance; error held at zero, then swept -150 to +150 mV
vfb fb_src 0 pwl(0 0.5 21u 0.5 22u 0.35 242u 0.65 245u 0.5)
rfb fb_src fb 50k

.control
set num_threads=1
save vin en enb_i vg fb vref i(vvin) i(vimeas)
tran 20n 270u 0 50n
let err = v(fb) - v(vref)
let en_rel = v(en) / v(vin)
let enb_rel = v(enb_i) / v(vin)
let ibst = -i(vimeas)
let ivin = -i(vvin)
meas tran iq avg ivin from=10u to=20u
meas tran isrc_100 find ibst when err=-0.1 from=23u
meas tran isnk_100 find ibst when err=0.1 from=23u
meas tran idle_lo find err when ibst=0.1u fall=1 from=22u
meas tran idle_hi find err when ibst=-0.1u fall=1 from=22u
meas tran sleep avg ivin from=260u to=270u
meas tran t_en when en_rel=0.5 rise=1
meas tran t_clamp when enb_rel=0.1 fall=1
let idle_low_mv = idle_lo * 1000
let idle_high_mv = idle_hi * 1000
let isrc_peak_ua = isrc_100 * 1e6
let isnk_peak_ua = -isnk_100 * 1e6
let iq_ua = iq * 1e6
let sleep_na = sleep * 1e9
let clamp_off_ns = (t_clamp - t_en) * 1e9
print idle_low_mv idle_high_mv isrc_peak_ua isnk_peak_ua iq_ua sleep_na clamp_off_ns
.endc
.end
