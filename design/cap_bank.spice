* 6-bit binary MIM bank on the ring nodes, bottom plates switched to ground
.subckt cap_bank vss b0 b1 b2 b3 b4 b5 n1 n2 n3 n4 n5

* The unit is a 2 um x 2 um cap_mim_m3_1 (9.2 fF). The switch sits on the bottom plate, so an
* open bit leaves its plate, riser and drain in series with the MIM, and a closed one has the
* full gate drive of the 1.8 V bit line. That series part is nearly the same for every bit, so
* bits 0 and 1 get slightly larger units to keep the carries at codes 7, 15 and 31 near one step. Switch widths
* scale with the bit so every bit has the same switch time constant (about 30 ps).

* node n1
XC1_0 n1 p1_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1 m=1 ; larger, to make up its plate and switch wiring
XM1_0 p1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width for the LSB
XC1_1 n1 p1_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04 mult=2 m=2
XM1_1 p1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1_2 n1 p1_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4
XM1_2 p1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1_3 n1 p1_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
XM1_3 p1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC1_4 n1 p1_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
XM1_4 p1_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC1_5 n1 p1_5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=32 m=32 ; unit cells, one draw per bit
XM1_5 p1_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* node n2
XC2_0 n2 p2_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1 m=1
XM2_0 p2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_1 n2 p2_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04 mult=2 m=2
XM2_1 p2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_2 n2 p2_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4
XM2_2 p2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC2_3 n2 p2_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
XM2_3 p2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC2_4 n2 p2_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
XM2_4 p2_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC2_5 n2 p2_5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=32 m=32
XM2_5 p2_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* node n3
XC3_0 n3 p3_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1 m=1
XM3_0 p3_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_1 n3 p3_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04 mult=2 m=2
XM3_1 p3_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_2 n3 p3_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4
XM3_2 p3_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC3_3 n3 p3_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
XM3_3 p3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC3_4 n3 p3_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
XM3_4 p3_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC3_5 n3 p3_5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=32 m=32
XM3_5 p3_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* node n4
XC4_0 n4 p4_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1 m=1
XM4_0 p4_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC4_1 n4 p4_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04 mult=2 m=2
XM4_1 p4_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_2 n4 p4_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4
XM4_2 p4_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC4_3 n4 p4_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
XM4_3 p4_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC4_4 n4 p4_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
XM4_4 p4_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC4_5 n4 p4_5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=32 m=32
XM4_5 p4_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* node n5
XC5_0 n5 p5_0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 mult=1 m=1
XM5_0 p5_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC5_1 n5 p5_1 sky130_fd_pr__cap_mim_m3_1 w=2.04 l=2.04 mult=2 m=2
XM5_1 p5_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_2 n5 p5_2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=4 m=4
XM5_2 p5_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC5_3 n5 p5_3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=8 m=8
XM5_3 p5_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XC5_4 n5 p5_4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=16 m=16
XM5_4 p5_4 b4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XC5_5 n5 p5_5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=32 m=32
XM5_5 p5_5 b5 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
.ends cap_bank
