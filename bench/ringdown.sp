naichirp crystal ring-down while en is low
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"
.include "crystal.spice"

* Arm current at the last wake's end: 0.525 mA, the most that the steady_amplitude_high row
* allows at any corner.
.param arm_start=0.525m

vsa vdda_src 0 {vdd}
rsa vdda_src vdda 0.5
rlow low_in 0 1k
xblow low_in 0 0 vdda vdda low sky130_fd_sc_hd__buf_2

* powered down, crystal left at its steady current by the last wake
xbias vdda 0 low low amp_src alc_bias amp_ctl xo_bias
xamp vdda 0 amp_src xin xout low low low xo_amp
xalc vdda 0 low low xin xout alc_bias amp_ctl xo_alc
xq xin xout crystal

* The run starts from the operating point, where Lm is a short, so this source sets the arm
* current there, at a peak, with every node at its DC value. It is gone 1 ps into the run.
iinit xq.m1 xin pwl(0 {arm_start} 1p 0)

.tran 0.5n 22u 0 0.5n
* amplitude over three crystal cycles at each end
.meas tran early_max max i(l.xq.lm) from=2u to=2.125u
.meas tran early_min min i(l.xq.lm) from=2u to=2.125u
.meas tran late_max max i(l.xq.lm) from=21.875u to=22u
.meas tran late_min min i(l.xq.lm) from=21.875u to=22u
.meas tran damping_tau_us param='19.875 / ln((early_max - early_min) / (late_max - late_min))'
* off time for the steady crystal current to fall to 2 uA, a tenth of what a short chirp injects
.meas tran min_off_us param='damping_tau_us * ln(arm_start / 2e-6)'
.end
