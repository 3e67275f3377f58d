* jaldo_wake pre-charge for the model: vg loaded by the amplifier on its bias and by the pass array at 1 ma

xwake vin vss en en_i enb_i vg fb vref vout jaldo_wake
xea vin vss vref fb vg ib jaldo_ea
xbias vin vss en_i enb_i ib jaldo_bias
xpass vin vg vout vss jaldo_pass
xdiv vin vout fbdiv vss en_i range trim4 trim3 trim2 trim1 trim0 jaldo_div
xcout vout vss jaldo_cout

vvin vin 0 {vdd}
vvss vss 0 0
vvref vref_src 0 0.5
rvref vref_src vref 10k
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k
rload vout vss 1k

* loop open at fb, held 100 mV below vref as the divider holds it through the pre-charge
vfb fb 0 0.4

.control
set num_threads=1
save v(en) v(vin) v(enb_i) v(vg) v(vout) v(xwake.pe)
tran 1n 2u 0 1n
let en_rel = v(en) / v(vin)
let enb_rel = v(enb_i) / v(vin)
let pe_rel = v(xwake.pe) / v(vin)
meas tran t_en when en_rel=0.5 rise=1
meas tran t_clamp when enb_rel=0.1 fall=1
meas tran t_pe when pe_rel=0.5 fall=1
meas tran vg_end find v(vg) when pe_rel=0.5 fall=1
meas tran vout_end find v(vout) when pe_rel=0.5 fall=1
let clamp_release_s = t_clamp - t_en
let precharge_time_s = t_pe - t_en
let precharge_vg_v = vg_end
let precharge_vout_v = vout_end
print clamp_release_s precharge_time_s precharge_vg_v precharge_vout_v
.endc
.end
