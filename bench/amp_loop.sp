naichirp amplitude loop: start-up from 5% of the regulated level, boost released once settled
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"
.include "crystal.spice"

vdda vdda 0 {vdd}
vss vss 0 0
* the amplifier and the regulator return through their own grounds, so that the regulator's
* take below its knee can be read
vss_amp vss_amp 0 0
vss_alc vss_alc 0 0

* boost through a kit buffer, falling at 160 us; en and hold are tied through 1 kohm
vboost boost_drv 0 pwl(0 {vdd} 160u {vdd} 160.2u 0)
rboost boost_drv boost_in 1k
xbboost boost_in 0 0 vdda vdda boost sky130_fd_sc_hd__buf_2
ren vdda en 1k
rhold hold 0 1k

xbias vdda vss en boost amp_src alc_bias amp_ctl xo_bias
xamp vdda vss_amp amp_src xin xout en hold xo_amp
xalc vdda vss_alc en hold xin xout alc_bias amp_ctl xo_alc
xq xin xout crystal

* Lm is a short in the operating point, so this source sets its current there: 22 uA, 5% of
* the 0.43 mA level at typical. It is gone 1 ps into the run.
iinit xq.m1 xin pwl(0 22u 1p 0)

.option klu

.control
save i(l.xq.lm) i(vss_amp) i(vss_alc)
tran 1n 260u 0 1n
wrdata amp_loop_current.txt i(l.xq.lm) i(vss_amp) i(vss_alc)
echo "boost_release_us = 160"
rusage all
.endc
.end
