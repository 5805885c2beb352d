* three-state injection driver onto xout
.subckt inj_driver vddc vss drive_en in xout

* enable
XPe en_b drive_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XNe en_b drive_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96

* pull-up path, pg = NAND(in, drive_en)
XPu1 pg in vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XPu2 pg drive_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XNu1 pg in pu vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XNu2 pu drive_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XPu3 pm pg vddc vddc sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.92 as=1.92 pd=8.96 ps=8.96 ; taper of about 4
XNu3 pm pg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.96 as=0.96 pd=4.96 ps=4.96
XPu4 pgate pm vddc vddc sky130_fd_pr__pfet_01v8_hvt w=24 l=0.15 ad=11.52 as=11.52 pd=53.76 ps=53.76 ; strong turn-off, drawn as six of 4 um
XNu4 pgate pm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.92 as=1.92 pd=8.96 ps=8.96 ; weak turn-on, limits crowbar

* pull-down path, ng = NOR(in, en_b)
XPd1 nd in vddc vddc sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.96 as=0.96 pd=4.96 ps=4.96
XPd2 ng en_b nd vddc sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.96 as=0.96 pd=4.96 ps=4.96
XNd1 ng in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96
XNd2 ng en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96
XPd3 nm ng vddc vddc sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=1.44 as=1.44 pd=6.96 ps=6.96
XNd3 nm ng vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.72 as=0.72 pd=3.96 ps=3.96
XPd4 ngate nm vddc vddc sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=2.88 as=2.88 pd=13.92 ps=13.92 ; weak turn-on, drawn as two of 3 um
XNd4 ngate nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=3.84 as=3.84 pd=17.92 ps=17.92 ; strong turn-off, drawn as two of 4 um

* output stage
* hvt pull-up because a plain pfet_01v8 leaks about 0.2 uA/um at ff and 125 C. The kit's
* ff hvt PMOS is weaker than its tt one, so the rising edge sets Rout at the fast corners.
* Its weakest case is ff at 1.62 V and 125 C, 41.5 ohm extracted (driver_rout at
* fast_hot_low_vdd).
XPout xout pgate vddc vddc sky130_fd_pr__pfet_01v8_hvt w=240 l=0.15 ad=33.6 as=35.1 pd=253.44 ps=264.04 ; 48 fingers of 5 um
XNout xout ngate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=5.6 as=7.1 pd=42.24 ps=52.84 ; 8 fingers of 5 um
.ends inj_driver
