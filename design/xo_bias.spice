* xo_bias: constant-gm reference and amplifier bias mirror
*
* The amplifier and boost fingers mirror a diode of their own (amp_ctl). xo_alc feeds it a copy
* of the reference current and steers part of the copy away above the level, so pb, and with
* it the regulator's threshold, never moves (amp_rn: 0% between the control at rest and at its
* limit). A floor on pb feeds amp_src whatever the control does.

.subckt xo_bias vdda vss en boost amp_src alc_bias amp_ctl

* enable and boost logic
xinv_en_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_bo_p boostb boost vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_bo_n boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier, 8:1, weak inversion at 4.8 uA a branch
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2 pb ng2 nr vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2.1 kohm gate stopper. The stability bench injects its loop test currents at both ends.
xrg nb ng2 vss sky130_fd_pr__res_high_po_1p41 l=8
* 15.2 kohm, I R = n UT ln 8 at 27 C
xrs nr vss vss sky130_fd_pr__res_high_po_1p41 l=65
xmp1 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 nb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up, off once nb carries the reference
* xms1 gives about 0.5 uA, xms2 sinks five times that when the reference runs
xms1 st enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 st nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xms3 pb st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Power-down clamps. Every PMOS switch on pb or pbb is hvt, because a pfet_01v8 at l = 0.15
* leaks enough at fast_hot to trim the mirror.
xoff_pb pb en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_nb nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier diode, the same finger as pb, 4.7 uA at rest
xmpa amp_ctl amp_ctl vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_pa amp_ctl en vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier mirror, 25 fingers: with the floor, 125 uA steady before regulation (amp_rn)
xma amp_src amp_ctl vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Floor, 2.5 fingers on pb, 11.4 uA at typical and 7.9 to 17.7 uA over the corners. The pair
* carries 1.57 to 2.47 times that at the level (amp_loop), and small-signal Rn at the floor is
* about 50 to 98 ohm, under Rm at the slow corners.
xfloor amp_src pb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* boost fingers, 82 more for 493 uA in all; gates switched between amp_ctl and vdda so that
* no switch sits in the current path at 1.62 V
xtg_n pbb boost amp_ctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg_p pbb boostb amp_ctl vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_pbb pbb boost vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb amp_src pbb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 m=82 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regulator bias, one finger of the amplifier mirror
xmalc alc_bias pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_pb pb vss 20f
cw_pbb pbb vss 20f
cw_pa amp_ctl vss 20f
cw_nb nb vss 10f
cw_src amp_src vss 30f
.ends xo_bias
