* bias_start: reference start-up after en, from zero
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"
.include "$ROOT/bench/crystal.spice"

* supplies ramp first, en and boost follow together
vdda vdda 0 pwl 0 0 1u {vdd}
vss_bias vss_bias 0 0
vss_amp vss_amp 0 0
vss_alc vss_alc 0 0
ven en_drv 0 pwl 0 0 2u 0 2.002u {vdd}
ren en_drv en 1k
cen en 0 10f
rboost en_drv boost 1k
cboost boost 0 10f
vhold hold_drv 0 0
rhold hold_drv hold 1k

* the regulator loads alc_bias and amp_src as in the whole circuit, on its own ground
xbias vdda vss_bias en boost src alc_bias amp_ctl xo_bias
xamp vdda vss_amp src xin xout en hold boost xo_amp
xalc vdda vss_alc en hold xin xout alc_bias amp_ctl xo_alc
xxtal xin xout crystal

.option method=gear

.control
save v(en) i(vss_bias) i(vss_amp)
tran 2n 12u uic

* the reference current returns through the bias block's own ground
let ref_ua = 1e6 * i(vss_bias)
let amp_ua = 1e6 * i(vss_amp)
meas tran ref_final_ua avg ref_ua from=11u to=12u
meas tran amp_final_ua avg amp_ua from=11u to=12u
meas tran en_time when v(en)=0.9 rise=1

* settled from the last sample outside 10% of the final value
let ref_out = abs(ref_ua - ref_final_ua) gt 0.1 * abs(ref_final_ua)
let amp_out = abs(amp_ua - amp_final_ua) gt 0.1 * abs(amp_final_ua)
let start_us = 1e6 * (vecmax(time * ref_out) - en_time)
let amp_start_us = 1e6 * (vecmax(time * amp_out) - en_time)

* A reference that never starts settles at its leakage, so the test above would read
* near zero. Below half the design current of 10 uA the settling times are withheld, so
* bias_startup fails. This bench reads 10.1 uA at typical and 7.2 uA at slow_cold, the lowest.
if ref_final_ua lt 5
  echo "reference off: no settling time"
  print ref_final_ua amp_final_ua
else
  print ref_final_ua amp_final_ua start_us amp_start_us
end
.endc
