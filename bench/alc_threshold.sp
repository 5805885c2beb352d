naichirp regulator threshold: arm current ramped slowly through the knee
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"

vdda vdda 0 {vdd}
vss_amp vss_amp 0 0
ven en 0 pwl(0 0 0.2u 0 0.3u {vdd})
vlow low 0 0
rhold low hold 1k
rboost low boost 1k

xbias vdda 0 en boost amp_src alc_bias amp_ctl xo_bias
xamp vdda vss_amp amp_src xin xout en hold boost xo_amp
xalc vdda 0 en hold xin xout alc_bias amp_ctl xo_alc
c0 xin xout 2p

* Arm amplitude in mA, 0.2 up to 5 us, where the rest current has been read, then up to 0.7.
* The ramp rises 2.5 uA a microsecond, so the filter's lag of about 0.4 us reads the
* threshold 1 uA high, about 0.3% of it.
vramp ramp 0 pwl(0 0.2 5u 0.2 205u 0.7)
barm xout xin i = 1e-3 * v(ramp) * sin(2 * pi * 24e6 * time)

.option klu

.control
save i(vss_amp) v(ramp) xalc.d2 xalc.cmb xalc.g1 xalc.g2 xalc.filt xalc.vref

* The run ends once the steering pair has passed its balance, far beyond the 2% point
stop when time > 5u when v(xalc.filt) > v(xalc.vref)
tran 1n 205u 0 2.0833n

let dth = v(xalc.d2) - v(xalc.cmb)
meas tran dth_rest avg dth from=4u to=5u
let dth_mv = 1e3 * dth_rest
print dth_mv
wrdata alc_threshold.txt i(vss_amp) v(ramp) v(xalc.g2, xalc.g1)
rusage time
.endc
.end
