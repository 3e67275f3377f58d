* jaldo_div ratio, current, fb pole and sleep leakage

xdiv vin vout fb vss en range trim4 trim3 trim2 trim1 trim0 jaldo_div
.include pins.sp
vvin vin 0 {vdd}
vvout vout 0 dc 1.0 ac 1
vvss vss 0 0
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ren ens en 1k

* amplifier and booster inputs with wire: 0.31-0.33 pf from 0.5 to 1.5 mhz at tt, in a small-signal run of the two
* blocks with fb driven
cfb fb vss 0.33p

.control
set num_threads=1
save v(fb) v(vout) i(vvout)

op
let ratio = v(fb) / v(vout)
let idiv_ua = -i(vvout) * 1e6
print ratio idiv_ua

* fb against vout. The phase lag at the loop's 1.1 mhz unity gain is read as a single pole.
* A lead, where the feed-forward cap is above exact compensation, is printed as 1000 mhz.
ac dec 100 1k 1g
let h = v(fb) / v(vout)
let hdb = db(h)
let lag = -cph(h) * 180 / pi
meas ac h_dc_db find hdb at=1e3
meas ac h_10m_db find hdb at=10e6
meas ac fb_lag_deg find lag at=1.1e6
let fb_step_db = h_10m_db - h_dc_db
let fb_pole_mhz = 1000
if fb_lag_deg gt 0.063
  let fb_pole_mhz = 1.1 / tan(fb_lag_deg * pi / 180)
end
print fb_lag_deg fb_step_db fb_pole_mhz

* enable falls at 1 us, then leakage through the off switch
tran 10n 20u 0 50n
meas tran ileak avg i(vvout) from=10u to=20u
let sleep_na = -ileak * 1e9
print sleep_na
.endc
.end
