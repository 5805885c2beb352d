* two-finger output stage, a lone switch and a plate, in the form Magic writes
.subckt stage vdd vss in out en
X0 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.7 pd=5.28 as=0.9 ps=6.4 w=5 l=0.15
X1 vdd in out vdd sky130_fd_pr__pfet_01v8_hvt ad=1.1 pd=7.2 as=0.7 ps=5.28 w=5 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.2 as=0.5 ps=3.2 w=2 l=0.15
X3 out en vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.2 as=0.5 ps=3.2 w=2 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.2 as=0.5 ps=3.2 w=1 l=0.15
X5 out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C0 out vss 1.5f
.ends stage
