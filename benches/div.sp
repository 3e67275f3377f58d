* jaldo_div ratio, current, fb pole, sleep leakage and trim steps

xdiv vin vout fb vss en range trim4 trim3 trim2 trim1 trim0 jaldo_div
.include pins.sp
vvin vin 0 {vdd}
vvout vout 0 dc {1 + 0.2 * range} ac 1
vvss vss 0 0
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
ren ens en 1k

* amplifier and booster inputs with wire: 0.31-0.33 pf from 0.5 to 1.5 mhz at tt, in a small-signal run of the two
* blocks with fb driven
cfb fb vss 0.33p

* temperature check, off the divider: 1k with tc1 1e-3 draws 1 ma at 27 c and 1/1.058 ma at 85 c
vcheck check 0 1
rcheck check 0 1k tc1=1e-3

.control
set num_threads=1
save v(fb) v(vout) i(vvout) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vcheck)
+ @r.xdiv.xrl1.x0.rbody[i] @r.xdiv.xrl2.x0.rbody[i]

op
let ratio = v(fb) / v(vout)
let idiv_ua = -i(vvout) * 1e6
let minload_ua = -(@r.xdiv.xrl1.x0.rbody[i] + @r.xdiv.xrl2.x0.rbody[i]) * 1e6
let string_ua = idiv_ua - minload_ua
print ratio idiv_ua minload_ua string_ua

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

* enable falls at 1 us. The string's tail charges for 10-20 us at ss, so leakage is read from 60 us.
tran 10n 80u 0 100n
meas tran ileak avg i(vvout) from=60u to=80u
let sleep_na = -ileak * 1e9
print sleep_na

* every code at -20, 27 and 85 c
* reset drops a temperature set by option, so the temperature is set again after each reset.
setplot const
let vcode = vector(96)
let icheck = vector(3)
let codes_ok = 1
let t = 0
foreach temperature -20 27 85
  let c = -16
  while c le 15
    alterparam trim=$&c
    reset
    option temp=$temperature
    op
    let high = v(vin) / 2
    let read = 16 * (v(trim4) gt high) + 8 * (v(trim3) gt high) + 4 * (v(trim2) gt high)
    let read = read + 2 * (v(trim1) gt high) + (v(trim0) gt high)
    let expected = const.c + 32 * (const.c lt 0)
    if read ne expected
      let const.codes_ok = 0
    end
    let const.vcode[32 * const.t + const.c + 16] = 0.5 * v(vout) / v(fb)
    let const.icheck[const.t] = -i(vcheck)
    setplot const
    let c = c + 1
  end
  let t = t + 1
end
setplot const

* output with an ideal amplifier, 0.5 v / ratio, index code + 16
let cold = vcode[0,31]
let typical = vcode[32,63]
let hot = vcode[64,95]
let lsb = (typical[31] - typical[0]) / 31
let lsb_pct = lsb / typical[16] * 100
let span_low_pct = (typical[0] / typical[16] - 1) * 100
let span_high_pct = (typical[31] / typical[16] - 1) * 100

* the step farthest from one lsb, signed
let steps_lsb = 1
let k = 0
while k lt 31
  let step = (typical[k + 1] - typical[k]) / lsb
  if abs(step - 1) gt abs(steps_lsb - 1)
    let steps_lsb = step
  end
  let k = k + 1
end

let drift_cold = maximum(abs(cold - typical))
let drift_hot = maximum(abs(hot - typical))
let drift_mv = drift_cold * 1000
if drift_hot gt drift_cold
  let drift_mv = drift_hot * 1000
end

* figures only when every code read back from the pins and the temperature moved the check resistor
let temps_ok = abs(icheck[1] - 1m) lt 1n
let temps_ok = temps_ok & (abs(icheck[2] - 1m / 1.058) lt 1n) & (abs(icheck[0] - 1m / 0.953) lt 1n)
if codes_ok & temps_ok
  print lsb_pct steps_lsb span_low_pct span_high_pct drift_mv
else
  echo "error: div: codes read back $&codes_ok, temperatures moved $&temps_ok"
end
.endc
.end
