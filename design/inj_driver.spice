* three-state injection driver onto xout
.subckt inj_driver vddc vss drive_en in xout

* enable
XPe en_b drive_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNe en_b drive_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-up path, pg = NAND(in, drive_en)
XPu1 pg in vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPu2 pg drive_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNu1 pg in pu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNu2 pu drive_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPu3 pm pg vddc vddc sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; taper of about 4
XNu3 pm pg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPu4 pgate pm vddc vddc sky130_fd_pr__pfet_01v8_hvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; strong turn-off
XNu4 pgate pm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak turn-on, limits crowbar

* pull-down path, ng = NOR(in, en_b)
XPd1 nd in vddc vddc sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd2 ng en_b nd vddc sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNd1 ng in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNd2 ng en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPd3 nm ng vddc vddc sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNd3 nm ng vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPd4 ngate nm vddc vddc sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; weak turn-on
XNd4 ngate nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; strong turn-off

* output stage
* hvt pull-up because a plain pfet_01v8 leaks about 0.2 uA/um at ff and 125 C
XPout xout pgate vddc vddc sky130_fd_pr__pfet_01v8_hvt w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
XNout xout ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* wire estimate
cw_pgate pgate vss 10f
cw_ngate ngate vss 8f
cw_xout xout vss 20f
.ends inj_driver
