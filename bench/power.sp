naichirp steady power, ring off, boost low
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/ring_osc.spice"
.include "../design/cap_bank.spice"
.include "../design/divider.spice"
.include "../design/inj_driver.spice"
.include "crystal.spice"

* supplies
vsa vdda_src 0 {vdd}
vsc vddc_src 0 {vdd}
rsa vdda_src vdda 0.5
rsc vddc_src vddc 0.5

* control levels through kit buffers
ven en_drv 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_drv en_in 1k
xben en_in 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
rlow low_in 0 1k
xblow low_in 0 0 vdda vdda low sky130_fd_sc_hd__buf_2

* amplifier at steady bias, crystal started near its steady current
xbias vdda 0 en low amp_src xo_bias
xamp vdda 0 amp_src xin xout en low xo_amp
xq xin xout crystal i0=1.3m

* chirp core powered down
xring vddc 0 low n1 n2 n3 n4 n5 ring_out ring_osc
xbank 0 low low low low low low n1 n2 n3 n4 n5 cap_bank
xdiv vddc 0 low ring_out clk clk_b divider
xdrv vddc 0 low clk xout inj_driver

.tran 1n 12u 0 100p uic
* 96 crystal cycles, so the signal current averages out
.meas tran amp_i avg i(vsa) from=8u to=12u
.meas tran core_i avg i(vsc) from=8u to=12u
.meas tran steady_uw param='-(amp_i + core_i) * vdd * 1e6'
.meas tran vdda_ua param='-amp_i * 1e6'
.meas tran xout_pp pp v(xout) from=11u to=12u
.end
