* xo_amp: current-reuse Pierce pair with load capacitors and switches

.subckt xo_amp vdda vss amp_src xin xout en hold boost

* control inverters
xinv_en_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_ho_p holdb hold vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_ho_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_bo_p boostb boost vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_bo_n boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate drive of the cut-off switches
xinv_hd_p hold_drv holdb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_hd_n hold_drv holdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_rd_p run_drv hold_drv vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv_rd_n run_drv hold_drv vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Low-threshold pair, so that it stacks under the mirror at 1.62 V and -40 C (amp_src 1.21 V
* there). Near gm/Id = 21 (NMOS) and 15 (PMOS) at 128 uA. Wider adds gate capacitance on xin
* faster than gm. L = 0.5 on the PMOS cuts its output conductance (Rn +5% over 0.35).
* mult= gives each array the mismatch of all its fingers, not of one.
xmn xout xin pair_foot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp xout xin pair_src pair_well sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=80 mult=80 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Pair's well on vdda at boost and on pair_src at steady bias. With its well on its source the
* PMOS leaves saturation once the swing nears half its threshold, early at ff and 125 C. The
* reverse bias lifts the threshold by 0.13 V at typical and more where the pair's stack is
* lowest (ff, hot). At steady bias the tied well keeps the regulated pair current off the floor.
* The switches are wide because the well's 0.5 pF must follow its tie at 24 MHz.
xwell_hi pair_well boostb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwell_lp pair_well boost pair_src vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwell_ln pair_well boostb pair_src vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Pair cut off while hold is high. Otherwise the driver on xout pumps amp_src's decoupling
* through the PMOS and its well, and the NMOS sinks about 2 mA from the driver's high half-cycles.
* The PMOS switch's well sits on vdda, so that neither side can forward-bias it.
* About 12 ohm at typical and 19 ohm at fast_hot, 0.3% of Rn
xsw pair_src hold_drv amp_src vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=160 mult=160 ad=1.45 as=1.45 pd=10.58 ps=10.58
* about 2 ohm at slow_hot, up to 0.5% of Rn
xft pair_foot run_drv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=120 mult=120 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Replica of the pair, same size and current, on only while hold is high. It takes the whole
* mirror current while the pair is cut off, so amp_src keeps its level through the hand-over.
* Its foot switch matches the pair's, and its well sits on vdda like the pair's at boost.
xrn rep rep rep_foot vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrp rep rep amp_src vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=80 mult=80 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrft rep_foot hold_drv vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=120 mult=120 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Replica to xin through 25 kohm. A low-impedance tie would add about 200 ohm in series with
* the crystal's arm while the driver holds xout; through 25 kohm it adds about 10 ohm.
xrtg_n rep hold rep_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrtg_p rep holdb rep_out vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrrep rep_out xin vss sky130_fd_pr__res_high_po_0p35 l=25

* feedback resistor, 300 kohm, open while hold is high
xrf xout fb vss sky130_fd_pr__res_high_po_0p35 l=300
xtg_n fb holdb xin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtg_p fb hold xin vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* load capacitors, 12 pF each
xc1 xin vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xc2 xout vss sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

* Decoupling, about 80 pF of gate capacitance. It returns the PMOS signal current, and
* less of it costs Rn (30 pF loses 10%).
xcdec vss amp_src vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=960 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Damping path, on while en is low. A poly resistor in series with a wide switch keeps the
* damping flat over corners and over the 1 V swing of a ringing crystal, where a lone NMOS
* varied from 490 to 1240 ohm and let the ring-down time reach 590 us at slow_hot.
xdamp xin enb damp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrdamp damp xout vss sky130_fd_pr__res_high_po_1p41 l=1

* wire estimates
cw_xin xin vss 50f
cw_xout xout vss 50f
cw_src amp_src vss 30f
cw_pair pair_src vss 20f
cw_foot pair_foot vss 20f
cw_rep rep vss 10f
cw_hold hold_drv vss 20f
cw_run run_drv vss 20f
cw_fb fb vss 5f
cw_damp damp vss 3f

* pair's n-well to the substrate, about 1500 um2
cw_well pair_well vss 150f
.ends xo_amp
