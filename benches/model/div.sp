* jaldo_div for the model: fb over vout at every range and trim code, and fb's excess over the ratio through a
* pre-charge: its share of the ramp and its relaxation through the string

xdiv vin vout fb vss en_i range trim4 trim3 trim2 trim1 trim0 jaldo_div
vvin vin 0 {vdd}
vvss vss 0 0

* fb loaded as in the core: the amplifier's input on its bias and the wake block
xea vin vss vref fb vg ib jaldo_ea
xbias vin vss en_i enb_i ib jaldo_bias
xwake vin vss en en_i enb_i vg fb vref vout jaldo_wake
vvref vref_src 0 0.5
rvref vref_src vref 10k
* enabled throughout for the ratios, from sleep at 1 us for the relaxation
.param asleep=0
ven ens 0 pwl(0 {asleep > 0.5 ? 0 : vdd} 1u {asleep > 0.5 ? 0 : vdd} 1.001u {vdd})
ren ens en 1k

* vout and vg at the range's level for the ratios. For the excess, as in a wake at 1 ma: vout at the array's sleep
* level while the cut-off is open, then both ramped in the pre-charge's 0.25 us, because the amplifier couples part
* of vg's ramp into fb.
.param level={range > 0.5 ? 1.2 : 1.0}
.param asleep_v=0.15
vvout vout 0 pwl(0 {asleep > 0.5 ? asleep_v : level} 1u {asleep > 0.5 ? asleep_v : level} 1.25u {level})
vvg vg 0 pwl(0 {asleep > 0.5 ? 0 : level + 0.05} 1u {asleep > 0.5 ? 0 : level + 0.05} 1.25u {level + 0.05})

.control
set num_threads=1

* ratio of every code, the 1.000 v range first
let r = 0
while r < 2
  let c = -16
  while c < 16
    alterparam range = $&r
    alterparam trim = $&c
    reset
    op
    let ratio = v(fb) / v(vout)
    echo "div_ratio $&r $&c $&ratio"
    let c = c + 1
  end
  let r = r + 1
end

* fb sits at vout while the cut-off is open. The model's equation, an excess that relaxes at one time constant and
* takes a share of vout's ramp, is fitted to the run: the time constant is half the time from the ramp's end to
* 1/e^2 of the excess there, and the share is what the excess at the ramp's end then needs.
let r = 0
while r < 2
  alterparam range = $&r
  alterparam trim = 0
  alterparam asleep = 1
  reset
  tran 1n 5u 0 1n
  meas tran fb_awake find v(fb) at=4.99u
  meas tran vout_awake find v(vout) at=4.99u
  let ratio = fb_awake / vout_awake
  let excess = v(fb) - ratio * v(vout)
  meas tran excess_end find excess at=1.25u
  let target = excess_end * exp(-2)
  meas tran t_tail when excess=target fall=1 from=1.25u
  let relax = (t_tail - 1.25u) / 2
  let decay = exp(-0.25u / relax)
  let excess_start = (1 - ratio) * 0.15
  let ramp = (vout_awake - 0.15) / 0.25u
  let share = ratio + (excess_end - excess_start * decay) / (ramp * relax * (1 - decay))
  echo "div_time $&r $&relax"
  echo "div_share $&r $&share"
  let r = r + 1
end
.endc
.end
