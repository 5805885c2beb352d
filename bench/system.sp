naichirp whole circuit, power-up with en high, N = 4 chirp
.include "../design/naichirp.spice"
.include "crystal.spice"

* supplies ramp with en already high
vsa vdda_src 0 pwl(0 0 0.5u {vdd})
vsc vddc_src 0 pwl(0 0 0.5u {vdd})
vsd vddd_src 0 pwl(0 0 0.5u {vdd})
rsa vdda_src vdda 0.5
rsc vddc_src vddc 0.5
rsd vddd_src vddd 0.5
cda vdda 0 100p
cdc vddc 0 100p
cdd vddd 0 100p

* power manager outputs
ven en_drv 0 pwl(0 0 0.5u {vdd})
vrst rst_drv 0 pwl(0 0 1u 0 1.002u {vdd})
vboost boost_drv 0 pwl(0 0 0.5u {vdd})
ren en_drv en_in 1k
rrst rst_drv rst_in 1k
rboost boost_drv boost_in 1k
xben en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
xbboost boost_in 0 0 vdda vdda boost sky130_fd_sc_hd__buf_2

* cycles = 1 (N = 4) by tie resistors
rcy0 cycles0 vddd 10k
rcy1 cycles1 0 10k
rcy2 cycles2 0 10k

xdut vdda vddc vddd 0 xin xout rst_n en boost cycles2 cycles1 cycles0 done naichirp
xq xin xout crystal
cdone done 0 20f

.control
save v(done) v(xin) v(xout) l.xq.lm#branch vsc#branch
+ v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.drive_en) v(xdut.ring_en)
* ngspice forces trtol to 1 once XSPICE devices are present, which sets the time points.
set xtrtol=3
* The run stops 5.2 us after done, whatever the corner's chirp length.
stop when v(done) > 0.9
tran 1n 40u 0 100p
let run_end = time[length(time) - 1] + 5.2u
delete all
stop when time > $&run_end
resume

* chirp end
meas tran drive_on when v(xdut.drive_en)=0.9 rise=1
meas tran drive_off when v(xdut.drive_en)=0.9 fall=1
meas tran done_at when v(done)=0.9 rise=1
let circuit_chirp_us = (drive_off - drive_on) * 1e6
echo "circuit_chirp_us = $&circuit_chirp_us"

* Motional current amplitude over three crystal cycles, taken just after drive_en falls.
* Under drive the arm also carries the forced current at the last code's frequency and its
* third harmonic (about 0.9 uA at slow_hot), which a window before the release would count.
* Once the driver releases only the crystal's own oscillation is left, which is the current
* that the chirp has injected. The second window is the same 5 us later.
let window_start = drive_off
let window_end = drive_off + 125n
meas tran end_max max l.xq.lm#branch from=$&window_start to=$&window_end
meas tran end_min min l.xq.lm#branch from=$&window_start to=$&window_end
let crystal_ua = (end_max - end_min) / 2 * 1e6
echo "crystal_ua = $&crystal_ua"
let window_start = drive_off + 5u
let window_end = window_start + 125n
meas tran late_max max l.xq.lm#branch from=$&window_start to=$&window_end
meas tran late_min min l.xq.lm#branch from=$&window_start to=$&window_end
let crystal_5us_ua = (late_max - late_min) / 2 * 1e6
echo "crystal_5us_ua = $&crystal_5us_ua"
let growth_5us_pct = (crystal_5us_ua / crystal_ua - 1) * 100
echo "growth_5us_pct = $&growth_5us_pct"

* chirp core supply during the chirp
meas tran chirp_avg avg vsc#branch from=$&drive_on to=$&drive_off
let vddc_chirp_ua = -chirp_avg * 1e6
echo "vddc_chirp_ua = $&vddc_chirp_ua"

* chirp core after power-down, 96 crystal cycles so the displacement current averages out
let window_start = done_at + 1u
let window_end = window_start + 4u
meas tran core_avg avg vsc#branch from=$&window_start to=$&window_end
let core_off_ua = -core_avg * 1e6
echo "core_off_ua = $&core_off_ua"

* waveforms for the datasheet plot, at the simulator's own time points
* linearize would pad them out to the nominal stop time after the early stop
let code = (v(xdut.b0) gt 0.9) + 2 * (v(xdut.b1) gt 0.9) + 4 * (v(xdut.b2) gt 0.9) + 8 * (v(xdut.b3) gt 0.9) + 16 * (v(xdut.b4) gt 0.9) + 32 * (v(xdut.b5) gt 0.9)
let crystal_current = l.xq.lm#branch
wrdata system_waves.txt crystal_current code v(done)
.endc
.end
