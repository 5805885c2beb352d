* naichirp top level, 24 MHz chirp-injected crystal oscillator
.include "xo_bias.spice"
.include "xo_amp.spice"
.include "xo_alc.spice"
.include "ring_osc.spice"
.include "cap_bank.spice"
.include "divider.spice"
.include "inj_driver.spice"
.include "chirp_ctrl.spice"

.subckt naichirp vdda vddc vddd vss xin xout rst_n en boost cycles2 cycles1 cycles0 done

* power manager inputs
* The reference and amplifier stay off while the chip holds rst_n low, as the chirp core does.
xen en rst_n vss vss vdda vdda amp_en sky130_fd_sc_hd__and2_1

* sustaining amplifier
xbias vdda vss amp_en boost amp_src alc_bias amp_ctl xo_bias
xamp vdda vss amp_src xin xout amp_en drive_en boost xo_amp
xalc vdda vss amp_en drive_en xin xout alc_bias amp_ctl xo_alc

* chirp core
xring vddc vss ring_en n1 n2 n3 n4 n5 ring_out ring_osc
xbank vss b0 b1 b2 b3 b4 b5 n1 n2 n3 n4 n5 cap_bank
xdiv vddc vss ring_en ring_out clk clk_b divider
xdrv vddc vss drive_en clk xout inj_driver

* state machine
xctrl vddd vss clk rst_n en cycles2 cycles1 cycles0 b0 b1 b2 b3 b4 b5 drive_en ring_en done chirp_ctrl

* wire estimate
cw_clk clk vss 5f
cw_drive drive_en vss 10f
cw_ring ring_en vss 10f
.ends naichirp
