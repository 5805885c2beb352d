naichirp regulator filter: time constant at the regulated point, steady and boost bias
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"

vdda vdda 0 {vdd}
ven en_drv 0 {vdd}
ren en_drv en 1k
vlow low_drv 0 0
rhold low_drv hold 1k
rboost_s low_drv boost_s 1k
rboost_b en_drv boost_b 1k
vamp_s vamp_s 0 0
vamp_b vamp_b 0 0

xbias_s vdda 0 en boost_s src_s alc_bias_s amp_ctl_s xo_bias
xamp_s vdda vamp_s src_s xin_s xout_s en hold boost_s xo_amp
xalc_s vdda 0 en hold xin_s xout_s alc_bias_s amp_ctl_s xo_alc
xbias_b vdda 0 en boost_b src_b alc_bias_b amp_ctl_b xo_bias
xamp_b vdda vamp_b src_b xin_b xout_b en hold boost_b xo_amp
xalc_b vdda 0 en hold xin_b xout_b alc_bias_b amp_ctl_b xo_alc

* The filter node is held near the regulated point, 1.4 nUT over vref (about a fifth of the copy
* left to the amplifier), through 1 MH: a short at DC and open from the lowest analysis
* frequency up, so the .ac sees the filter node as the comparison's current does.
.param slope=1.3
bhold_s hold_s 0 v = v(xalc_s.vref) + 1.4 * slope * 8.617e-5 * (temper + 273.15)
bhold_b hold_b 0 v = v(xalc_b.vref) + 1.4 * slope * 8.617e-5 * (temper + 273.15)
lhold_s hold_s xalc_s.filt 1meg
lhold_b hold_b xalc_b.filt 1meg
iac_s 0 xalc_s.filt dc 0 ac 1
iac_b 0 xalc_b.filt dc 0 ac 1

.control
save v(xalc_s.filt) v(xalc_b.filt) i(vamp_s) i(vamp_b)
op
let amp_steady_ua = 1e6 * abs(i(vamp_s))
let amp_boost_ua = 1e6 * abs(i(vamp_b))
print amp_steady_ua amp_boost_ua
ac dec 40 1e4 1e9
let z_s = mag(v(xalc_s.filt))
let z_b = mag(v(xalc_b.filt))
* the plateau is read at 10 kHz, where the 1 MH hold is already 63 Gohm
let half_s = z_s[0] / sqrt(2)
let half_b = z_b[0] / sqrt(2)
meas ac f_s when z_s=half_s fall=1
meas ac f_b when z_b=half_b fall=1
let tau_steady_us = 1e6 / (2 * pi * f_s)
let tau_boost_us = 1e6 / (2 * pi * f_b)
let tau_us = max(tau_steady_us, tau_boost_us)
print tau_steady_us tau_boost_us tau_us
.endc
.end
