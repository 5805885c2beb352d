* amp_rn: negative resistance seen by the crystal's motional arm at 24 MHz
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"

* supplies, one set for each bias level
vdda_s vdda_s 0 {vdd}
vdda_b vdda_b 0 {vdd}
vss_bias_s vss_bias_s 0 0
vss_amp_s vss_amp_s 0 0
vss_bias_b vss_bias_b 0 0
vss_amp_b vss_amp_b 0 0
vss_alc_s vss_alc_s 0 0
vss_alc_b vss_alc_b 0 0
vdda_lo vdda_lo 0 {vdd}
vdda_hi vdda_hi 0 {vdd}
vss_amp_lo vss_amp_lo 0 0
vss_amp_hi vss_amp_hi 0 0
vdda_lim vdda_lim 0 {vdd}
vss_amp_lim vss_amp_lim 0 0

* control pins through a source resistance
ven en_drv 0 {vdd}
ren en_drv en 1k
vlow low_drv 0 0
rboost_s low_drv boost_s 1k
rhold low_drv hold 1k
rboost_b en_drv boost_b 1k
rboost_lim low_drv boost_lim 1k

* steady bias
xbias_s vdda_s vss_bias_s en boost_s src_s alc_bias_s amp_ctl_s xo_bias
xamp_s vdda_s vss_amp_s src_s xin_s xout_s en hold boost_s xo_amp
xalc_s vdda_s vss_alc_s en hold xin_s xout_s alc_bias_s amp_ctl_s xo_alc
c0_s xin_s xout_s 2p

* boost bias
xbias_b vdda_b vss_bias_b en boost_b src_b alc_bias_b amp_ctl_b xo_bias
xamp_b vdda_b vss_amp_b src_b xin_b xout_b en hold boost_b xo_amp
xalc_b vdda_b vss_alc_b en hold xin_b xout_b alc_bias_b amp_ctl_b xo_alc
c0_b xin_b xout_b 2p

* Boost bias with the amplifier current 20% lower and 20% higher. The ideal sources are
* set from the boost current once the operating point is known.
xbias_lo vdda_lo 0 en boost_b src_lo alc_bias_lo amp_ctl_lo xo_bias
xamp_lo vdda_lo vss_amp_lo src_lo xin_lo xout_lo en hold boost_b xo_amp
xalc_lo vdda_lo 0 en hold xin_lo xout_lo alc_bias_lo amp_ctl_lo xo_alc
c0_lo xin_lo xout_lo 2p
itrim_lo src_lo 0 dc 0
xbias_hi vdda_hi 0 en boost_b src_hi alc_bias_hi amp_ctl_hi xo_bias
xamp_hi vdda_hi vss_amp_hi src_hi xin_hi xout_hi en hold boost_b xo_amp
xalc_hi vdda_hi 0 en hold xin_hi xout_hi alc_bias_hi amp_ctl_hi xo_alc
c0_hi xin_hi xout_hi 2p
itrim_hi vdda_hi src_hi dc 0

* Steady bias with the regulator at its limit. The filter node is tied to the supply, far above
* vref, so the steering pair takes the whole copy and the amplifier keeps only its floor.
xbias_lim vdda_lim 0 en boost_lim src_lim alc_bias_lim amp_ctl_lim xo_bias
xamp_lim vdda_lim vss_amp_lim src_lim xin_lim xout_lim en hold boost_lim xo_amp
xalc_lim vdda_lim 0 en hold xin_lim xout_lim alc_bias_lim amp_ctl_lim xo_alc
c0_lim xin_lim xout_lim 2p
vfilt_lim xalc_lim.filt 0 {vdd}

* AC current probes, one terminal at a time
iin_s 0 xin_s dc 0 ac 1
iout_s 0 xout_s dc 0 ac 0
iin_b 0 xin_b dc 0 ac 1
iout_b 0 xout_b dc 0 ac 0
iin_lo 0 xin_lo dc 0 ac 1
iout_lo 0 xout_lo dc 0 ac 0
iin_hi 0 xin_hi dc 0 ac 1
iout_hi 0 xout_hi dc 0 ac 0
iin_lim 0 xin_lim dc 0 ac 1
iout_lim 0 xout_lim dc 0 ac 0

.control
save v(xin_s) v(xout_s) v(xin_b) v(xout_b) v(src_s) v(src_b) i(vss_bias_s) i(vss_amp_s) i(vss_bias_b) i(vss_amp_b)
+ v(xin_lo) v(xout_lo) v(xin_hi) v(xout_hi) i(vss_amp_lo) i(vss_amp_hi) i(vss_alc_s) i(vss_alc_b)
+ v(xin_lim) v(xout_lim) i(vss_amp_lim) xalc_s.d2 xalc_s.cmb xalc_lim.d2 xalc_lim.cmb
op
let xin_v = v(xin_s)
let xout_v = v(xout_s)
let src_v = v(src_s)
let src_boost_v = v(src_b)
let ref_ua = 1e6 * i(vss_bias_s)
let amp_ua = 1e6 * i(vss_amp_s)
let amp_boost_ua = 1e6 * i(vss_amp_b)
let alc_ua = 1e6 * i(vss_alc_s)
let alc_boost_ua = 1e6 * i(vss_alc_b)
print xin_v xout_v src_v src_boost_v ref_ua amp_ua amp_boost_ua alc_ua alc_boost_ua

* floor and threshold, control at rest and at its limit
let floor_ua = 1e6 * i(vss_amp_lim)
let dth_rest_mv = 1e3 * (v(xalc_s.d2) - v(xalc_s.cmb))
let dth_limit_mv = 1e3 * (v(xalc_lim.d2) - v(xalc_lim.cmb))
let dth_move_pct = 100 * abs(dth_limit_mv / dth_rest_mv - 1)
print floor_ua dth_rest_mv dth_limit_mv dth_move_pct
let trim = 0.2 * i(vss_amp_b)
set trim = $&trim
alter itrim_lo dc = $trim
alter itrim_hi dc = $trim

* Z matrix of each xin/xout pair from two excitations
ac lin 1 24e6 24e6
alter iin_s acmag=0
alter iin_b acmag=0
alter iin_lo acmag=0
alter iin_hi acmag=0
alter iin_lim acmag=0
alter iout_s acmag=1
alter iout_b acmag=1
alter iout_lo acmag=1
alter iout_hi acmag=1
alter iout_lim acmag=1
ac lin 1 24e6 24e6

* Rn across the pair; gm from the non-reciprocal part of Y
let z11 = ac1.v(xin_s)
let z21 = ac1.v(xout_s)
let z12 = ac2.v(xin_s)
let z22 = ac2.v(xout_s)
let rn_ohm = -real(z11 - z12 - z21 + z22)
let gm_ms = 1e3 * real((z12 - z21) / (z11 * z22 - z12 * z21))
let z11 = ac1.v(xin_b)
let z21 = ac1.v(xout_b)
let z12 = ac2.v(xin_b)
let z22 = ac2.v(xout_b)
let rn_boost_ohm = -real(z11 - z12 - z21 + z22)
let gm_boost_ms = 1e3 * real((z12 - z21) / (z11 * z22 - z12 * z21))
print rn_ohm rn_boost_ohm gm_ms gm_boost_ms
let z11 = ac1.v(xin_lo)
let z21 = ac1.v(xout_lo)
let z12 = ac2.v(xin_lo)
let z22 = ac2.v(xout_lo)
let rn_boost_lo_ohm = -real(z11 - z12 - z21 + z22)
let gm_boost_lo_ms = 1e3 * real((z12 - z21) / (z11 * z22 - z12 * z21))
let z11 = ac1.v(xin_hi)
let z21 = ac1.v(xout_hi)
let z12 = ac2.v(xin_hi)
let z22 = ac2.v(xout_hi)
let rn_boost_hi_ohm = -real(z11 - z12 - z21 + z22)
let gm_boost_hi_ms = 1e3 * real((z12 - z21) / (z11 * z22 - z12 * z21))
print rn_boost_lo_ohm rn_boost_hi_ohm gm_boost_lo_ms gm_boost_hi_ms
let z11 = ac1.v(xin_lim)
let z21 = ac1.v(xout_lim)
let z12 = ac2.v(xin_lim)
let z22 = ac2.v(xout_lim)
let rn_floor_ohm = -real(z11 - z12 - z21 + z22)
print rn_floor_ohm

* trimmed boost currents
op
let amp_boost_lo_ua = 1e6 * i(vss_amp_lo)
let amp_boost_hi_ua = 1e6 * i(vss_amp_hi)
print amp_boost_lo_ua amp_boost_hi_ua
.endc
