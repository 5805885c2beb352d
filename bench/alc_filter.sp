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
xamp_s vdda vamp_s src_s xin_s xout_s en hold xo_amp
xalc_s vdda 0 en hold xin_s xout_s alc_bias_s amp_ctl_s xo_alc
xbias_b vdda 0 en boost_b src_b alc_bias_b amp_ctl_b xo_bias
xamp_b vdda vamp_b src_b xin_b xout_b en hold xo_amp
xalc_b vdda 0 en hold xin_b xout_b alc_bias_b amp_ctl_b xo_alc

* The comparison's averaged current, which the filter node sees, stands in as a DC current
* set so that the amplifier carries a fifth of its rest current, near the regulated point.
iset_s vdda xalc_s.filt dc 0 ac 1
iset_b vdda xalc_b.filt dc 0 ac 1

.control
save v(xalc_s.filt) v(xalc_b.filt) i(vamp_s) i(vamp_b)
op
let fifth = 0.2 * i(vamp_s)
set fifth_s = $&fifth
let fifth = 0.2 * i(vamp_b)
set fifth_b = $&fifth
dc iset_s 0 8u 20n iset_b 0 8u 2u
meas dc iset_s_a when i(vamp_s)=$fifth_s
set iset_s_v = $&iset_s_a
dc iset_b 0 8u 20n iset_s 0 8u 2u
meas dc iset_b_a when i(vamp_b)=$fifth_b
set iset_b_v = $&iset_b_a
alter iset_s dc = $iset_s_v
alter iset_b dc = $iset_b_v
ac dec 40 1e4 1e9
let z_s = mag(v(xalc_s.filt))
let z_b = mag(v(xalc_b.filt))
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
