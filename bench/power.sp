naichirp steady power, ring off, boost low
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"
.include "../design/ring_osc.spice"
.include "../design/cap_bank.spice"
.include "../design/divider.spice"
.include "../design/inj_driver.spice"
.include "crystal.spice"

* arm current at the start, near the regulated level at typical; the regulator starts at rest
.param arm_start=0.41m

* supplies
vsa vdda_src 0 {vdd}
vsc vddc_src 0 {vdd}
rsa vdda_src vdda 0.5
rsc vddc_src vddc 0.5

* control levels through kit buffers
ven en_drv 0 {vdd}
ren en_drv en_in 1k
xben en_in 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
rlow low_in 0 1k
xblow low_in 0 0 vdda vdda low sky130_fd_sc_hd__buf_2

* amplifier and regulator at steady bias, each block on its own supply branch
vbias vdda vdda_bias 0
vamp vdda vdda_amp 0
valc vdda vdda_alc 0
xbias vdda_bias 0 en low amp_src alc_bias amp_ctl xo_bias
vss_amp vss_amp 0 0
xamp vdda_amp vss_amp amp_src xin xout en low low xo_amp
xalc vdda_alc 0 en low xin xout alc_bias amp_ctl xo_alc
xq xin xout crystal

* Lm is a short in the operating point, so this source sets the arm current there, at a peak.
* It is gone 1 ps into the run.
iinit xq.m1 xin pwl(0 {arm_start} 1p 0)

* chirp core powered down
xring vddc 0 low n1 n2 n3 n4 n5 ring_out ring_osc
xbank 0 low low low low low low n1 n2 n3 n4 n5 cap_bank
xdiv vddc 0 low ring_out clk clk_b divider
xdrv vddc 0 low clk xout inj_driver

.option klu
.tran 1n 40u 0 1n
* the last 96 crystal cycles, so the signal current averages out
.meas tran amp_i avg i(vsa) from=36u to=40u
.meas tran core_i avg i(vsc) from=36u to=40u
.meas tran steady_uw param='-(amp_i + core_i) * vdd * 1e6'
.meas tran vdda_ua param='-amp_i * 1e6'
* each block's share; the amplifier's mirror and the regulator's copy of the reference draw
* through xo_bias, so its branch carries the pair's current too
.meas tran bias_i avg i(vbias) from=36u to=40u
.meas tran amp_i2 avg i(vamp) from=36u to=40u
.meas tran alc_i avg i(valc) from=36u to=40u
.meas tran pair_i avg i(vss_amp) from=36u to=40u
.meas tran pair_ua param='pair_i * 1e6'
.meas tran reference_ua param='(bias_i - pair_i) * 1e6'
.meas tran bias_ua param='bias_i * 1e6'
.meas tran amp_ua param='amp_i2 * 1e6'
.meas tran alc_ua param='alc_i * 1e6'
.meas tran core_ua param='-core_i * 1e6'
.meas tran arm_max max i(l.xq.lm) from=39u to=40u
.meas tran arm_min min i(l.xq.lm) from=39u to=40u
.meas tran arm_ma param='(arm_max - arm_min) / 2 * 1e3'
.meas tran xout_pp pp v(xout) from=39u to=40u
.end
