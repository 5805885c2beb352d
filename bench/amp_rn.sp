* amp_rn: negative resistance seen by the crystal's motional arm at 24 MHz
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"

* supplies, one set for each bias level
vdda_s vdda_s 0 {vdd}
vdda_b vdda_b 0 {vdd}
vss_bias_s vss_bias_s 0 0
vss_amp_s vss_amp_s 0 0
vss_bias_b vss_bias_b 0 0
vss_amp_b vss_amp_b 0 0

* control pins through a source resistance
ven en_drv 0 {vdd}
ren en_drv en 1k
vlow low_drv 0 0
rboost_s low_drv boost_s 1k
rhold low_drv hold 1k
rboost_b en_drv boost_b 1k

* steady bias
xbias_s vdda_s vss_bias_s en boost_s src_s xo_bias
xamp_s vdda_s vss_amp_s src_s xin_s xout_s en hold xo_amp
c0_s xin_s xout_s 2p

* boost bias
xbias_b vdda_b vss_bias_b en boost_b src_b xo_bias
xamp_b vdda_b vss_amp_b src_b xin_b xout_b en hold xo_amp
c0_b xin_b xout_b 2p

* AC current probes, one terminal at a time
iin_s 0 xin_s dc 0 ac 1
iout_s 0 xout_s dc 0 ac 0
iin_b 0 xin_b dc 0 ac 1
iout_b 0 xout_b dc 0 ac 0

.control
save v(xin_s) v(xout_s) v(xin_b) v(xout_b) v(src_s) v(src_b) i(vss_bias_s) i(vss_amp_s) i(vss_bias_b) i(vss_amp_b)
op
let xin_v = v(xin_s)
let xout_v = v(xout_s)
let src_v = v(src_s)
let src_boost_v = v(src_b)
let ref_ua = 1e6 * i(vss_bias_s)
let amp_ua = 1e6 * i(vss_amp_s)
let amp_boost_ua = 1e6 * i(vss_amp_b)
print xin_v xout_v src_v src_boost_v ref_ua amp_ua amp_boost_ua

* Z matrix of each xin/xout pair from two excitations
ac lin 1 24e6 24e6
alter iin_s acmag=0
alter iin_b acmag=0
alter iout_s acmag=1
alter iout_b acmag=1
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
.endc
