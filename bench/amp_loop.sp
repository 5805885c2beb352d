naichirp amplitude loop: start-up from 5% of the regulated level, boost released once settled
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"
.include "crystal.spice"

* 0 for the start-up run, 1 for the floor run
.param floor_run=0

vdda vdda 0 {vdd}
vss vss 0 0
* the amplifier returns through its own ground, so that its supply current can be read
vss_amp vss_amp 0 0

* boost through a kit buffer, falling at 190 us; en and hold are tied through 1 kohm
vboost boost_drv 0 pwl(0 {vdd * (1 - floor_run)} 190u {vdd * (1 - floor_run)} 190.2u 0)
rboost boost_drv boost_in 1k
xbboost boost_in 0 0 vdda vdda boost sky130_fd_sc_hd__buf_2
ren vdda en 1k
rhold hold 0 1k

xbias vdda vss en boost amp_src alc_bias amp_ctl xo_bias
xamp vdda vss_amp amp_src xin xout en hold boost xo_amp
xalc vdda vss en hold xin xout alc_bias amp_ctl xo_alc
xq xin xout crystal

* Lm is a short in the operating point, so this source sets its current there: 22 uA, about 5%
* of the level. It is gone 1 ps into the run.
iinit xq.m1 xin pwl(0 {22u * (1 - floor_run)} 1p 0)

* Floor run: the filter is held at vdda through 1 ohm, boost is low and the crystal gets no
* start, so the amplifier carries the floor alone with no signal. In the start-up run the
* resistor is 1 Tohm and adds about 2 pA to the filter.
rlimit vdda xalc.filt {floor_run ? 1 : 1e12}

.option klu

.control
save i(l.xq.lm) i(vss_amp)
tran 1n 290u 0 1n
wrdata amp_loop_current.txt i(l.xq.lm) i(vss_amp)
echo "boost_release_us = 190"
rusage all

* The floor is a separate short run of the same circuit. A second copy of the blocks would be
* evaluated at every point of the start-up run, and .if cannot leave it out there because it
* breaks the kit's forward-referenced parameters.
alterparam floor_run=1
reset
tran 10n 20u 0 100n
wrdata amp_loop_floor.txt i(vss_amp)
rusage all
.endc
.end
