* jaldo_ea in its loop: reference block, pass array, 100 pf, divider, 1 ma load, loop broken at fb for ac

xea vinea vss vref fb vg ib jaldo_ea
xbias vin vss en_i enb_i ib jaldo_bias
xpass vin vg vout vss jaldo_pass
xdiv vin vout fbdiv vss en_i range trim4 trim3 trim2 trim1 trim0 jaldo_div
.include pins.sp
xcout vout vss jaldo_cout

vvin vin 0 {vdd} ac 0
vvss vss 0 0
vmeter vin vinea 0
vvref vref_src 0 0.5
rvref vref_src vref 10k
iload vout vss 1m

* enables as the wake block's buffer drives them
ven en_src 0 {vdd}
ren en_src en_i 1k
venb enb_src 0 0
renb enb_src enb_i 1k

* loop closed at dc through the inductor, opened for ac at fb
lbreak fbdiv fb 1g
cinject fb inject 1
vinject inject 0 0 ac 1

* saturation probes: kit devices of the amplifier's sizes held at its nets' voltages through buffers, since
* extraction renumbers the amplifier's own devices
ecopy_vin c_vin 0 vinea 0 1
ecopy_ref c_vref 0 vref 0 1
ecopy_fb c_fb 0 fb 0 1
ecopy_vg c_vg 0 vg 0 1
ecopy_ib c_ib 0 ib 0 1
ecopy_d1 c_d1 0 xea.d1 0 1
ecopy_d2 c_d2 0 xea.d2 0 1
ecopy_vx c_vx 0 xea.vx 0 1
ecopy_tail c_tail 0 xea.tail 0 1
ecopy_vcas c_vcas 0 xea.vcas 0 1
ecopy_vpb c_vpb 0 xea.vpb 0 1
xprobe1 c_d1 c_vref c_tail 0 sky130_fd_pr__nfet_03v3_nvt L=0.9 W=100 nf=10
xprobe2 c_d2 c_fb c_tail 0 sky130_fd_pr__nfet_03v3_nvt L=0.9 W=100 nf=10
xprobe3 c_vx c_vcas c_d1 0 sky130_fd_pr__nfet_01v8 L=2 W=40 nf=4
xprobe4 c_vg c_vcas c_d2 0 sky130_fd_pr__nfet_01v8 L=2 W=40 nf=4
xprobe5 c_vx c_vx c_vin c_vin sky130_fd_pr__pfet_01v8_lvt L=10 W=50 nf=5
xprobe6 c_vg c_vx c_vin c_vin sky130_fd_pr__pfet_01v8_lvt L=10 W=50 nf=5
xprobe7 c_tail c_ib 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6 nf=3
xprobe8 c_ib c_ib 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2
xprobe9 c_vpb c_ib 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1
xprobe10 c_vpb c_vpb c_vin c_vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
xprobe11 c_vcas c_vpb c_vin c_vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1
xprobe12 c_vcas c_vcas c_tail 0 sky130_fd_pr__nfet_01v8 L=4 W=1.2 nf=1

.nodeset v(vout)={vout_nominal} v(vg)={vout_nominal + 0.15}

.control
set num_threads=1

* 5 ma: vg at its highest
alter iload dc=5m
op
let vg_5ma_v = v(vg)
let margin = vector(12)
let margin[0] = (abs(@m.xprobe1.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xprobe1.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
let margin[1] = (abs(@m.xprobe2.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xprobe2.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
let margin[2] = (abs(@m.xprobe3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[3] = (abs(@m.xprobe4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[4] = (abs(@m.xprobe5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe5.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin[5] = (abs(@m.xprobe6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe6.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin[6] = (abs(@m.xprobe7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe7.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[7] = (abs(@m.xprobe8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe8.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[8] = (abs(@m.xprobe9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe9.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[9] = (abs(@m.xprobe10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe10.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin[10] = (abs(@m.xprobe11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe11.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin[11] = (abs(@m.xprobe12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe12.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let sat_margin_5ma_mv = vecmin(margin)
print vg_5ma_v sat_margin_5ma_mv

* 50 ua: lowest output pole
alter iload dc=50u
op
let vg_50ua_v = v(vg)
let margin = vector(12)
let margin[0] = (abs(@m.xprobe1.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xprobe1.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
let margin[1] = (abs(@m.xprobe2.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xprobe2.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
let margin[2] = (abs(@m.xprobe3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[3] = (abs(@m.xprobe4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[4] = (abs(@m.xprobe5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe5.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin[5] = (abs(@m.xprobe6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe6.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin[6] = (abs(@m.xprobe7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe7.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[7] = (abs(@m.xprobe8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe8.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[8] = (abs(@m.xprobe9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe9.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[9] = (abs(@m.xprobe10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe10.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin[10] = (abs(@m.xprobe11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe11.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin[11] = (abs(@m.xprobe12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe12.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let sat_margin_50ua_mv = vecmin(margin)
print vg_50ua_v sat_margin_50ua_mv
ac dec 40 1 100meg
let loop = -v(fbdiv)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ea_db = db(v(vg)/v(fb))
meas ac a0_50ua_db find ea_db at=10
meas ac fu50_hz when loop_db=0
meas ac phase50_deg find loop_deg when loop_db=0
let pm_50ua_deg = 180 + phase50_deg
print pm_50ua_deg

* 1 ma: operating point
alter iload dc=1m
op
let vg_v = v(vg)
let vout_v = v(vout)
let vx_v = v(xea.vx)
let vcas_v = v(xea.vcas)
let tail_vds_mv = v(xea.tail) * 1000
let ivin_ea_ua = i(vmeter) * 1e6
let itail_ua = @m.xprobe7.msky130_fd_pr__nfet_01v8[id] * 1e6
let ib_ea_v = v(ib)
let margin = vector(12)
let margin[0] = (abs(@m.xprobe1.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xprobe1.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
let margin[1] = (abs(@m.xprobe2.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xprobe2.msky130_fd_pr__nfet_03v3_nvt[vdsat])) * 1000
let margin[2] = (abs(@m.xprobe3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe3.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[3] = (abs(@m.xprobe4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe4.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[4] = (abs(@m.xprobe5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe5.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin[5] = (abs(@m.xprobe6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xprobe6.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin[6] = (abs(@m.xprobe7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe7.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[7] = (abs(@m.xprobe8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe8.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[8] = (abs(@m.xprobe9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe9.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin[9] = (abs(@m.xprobe10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe10.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin[10] = (abs(@m.xprobe11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xprobe11.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin[11] = (abs(@m.xprobe12.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xprobe12.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let sat_m1_mv = margin[0]
let sat_m2_mv = margin[1]
let sat_m3_mv = margin[2]
let sat_m4_mv = margin[3]
let sat_m5_mv = margin[4]
let sat_m6_mv = margin[5]
let sat_m7_mv = margin[6]
let sat_m8_mv = margin[7]
let sat_m9_mv = margin[8]
let sat_m10_mv = margin[9]
let sat_m11_mv = margin[10]
let sat_m12_mv = margin[11]
let sat_margin_mv = vecmin(margin)
print vg_v vout_v vx_v vcas_v ib_ea_v tail_vds_mv itail_ua ivin_ea_ua
print sat_m1_mv sat_m2_mv sat_m3_mv sat_m4_mv sat_m5_mv sat_m6_mv
print sat_m7_mv sat_m8_mv sat_m9_mv sat_m10_mv sat_m11_mv sat_m12_mv
print sat_margin_mv

* loop gain and ea gain
ac dec 40 1 100meg
let loop = -v(fbdiv)/v(fb)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let ea_db = db(v(vg)/v(fb))
meas ac a0_db find ea_db at=10
meas ac fu_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let fu_mhz = fu_hz / 1e6
let pm_deg = 180 + phase_deg
print fu_mhz pm_deg

* supply to vg, loop open
alter vinject acmag=0
alter vvin acmag=1
ac dec 10 1 1k
let supply_db = db(v(vg)/v(vin))
meas ac vg_vin_db find supply_db at=10
.endc
.end
