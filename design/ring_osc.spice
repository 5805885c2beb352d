* chirp ring oscillator: five stages, each a poly resistor into an MIM node
.subckt ring_osc vddc vss ring_en n1 n2 n3 n4 n5 out

* enable
XPe en_b ring_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; local inverter, light load
XNe en_b ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Each stage is a three-state input gate, two inverters and the resistor. The input gate
* sees the slow RC ramp, so it uses lvt devices: with nfet_01v8 and an hvt pull-up the two
* thresholds add to more than 1.62 V at ss and -40 C, and the dead band slowed that corner by 30%.
* With ring_en low the header and footer open, and a small pull-up (odd stages) or pull-down
* (even stages) parks the ring at n1 high, n2 low, n3 high, n4 low, n5 high. Only stage 1 then
* disagrees with its input, so the ring restarts in its fundamental mode.

* stage 1
XP1h h1 en_b vddc vddc sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; header, 4x the input device so it adds little
XP1a a1 n5 h1 vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt at its minimum length, 2x for a mid-rail threshold
XN1a a1 n5 f1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, keeps the gate load on the MIM node near 5 fF
XN1f f1 ring_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; footer
XP1s a1 ring_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; park high, minimum
XP1c c1 a1 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fanout near 3 from the input gate
XN1c c1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt to narrow the dead band at ss cold
XP1x x1 c1 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 10% of the resistor at the slow corners
XN1x x1 c1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR1 x1 n1 vss sky130_fd_pr__res_high_po_0p69 l=10.6 ; 5.3 kohm, sets the stage delay with the node MIM
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45 ; one plate, whose edge counts for less over the MIM corners than 2 x 2 units

* stage 2
XP2h h2 en_b vddc vddc sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2a a2 n1 h2 vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2a a2 n1 f2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2f f2 ring_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2s a2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; park low, minimum
XP2c c2 a2 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN2c c2 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2x x2 c2 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2x x2 c2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR2 x2 n2 vss sky130_fd_pr__res_high_po_0p69 l=10.6
XC2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45

* stage 3
XP3h h3 en_b vddc vddc sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3a a3 n2 h3 vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3a a3 n2 f3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3f f3 ring_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3s a3 ring_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3c c3 a3 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN3c c3 a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3x x3 c3 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN3x x3 c3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR3 x3 n3 vss sky130_fd_pr__res_high_po_0p69 l=10.6
XC3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45

* stage 4
XP4h h4 en_b vddc vddc sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP4a a4 n3 h4 vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4a a4 n3 f4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4f f4 ring_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN4s a4 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4c c4 a4 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN4c c4 a4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP4x x4 c4 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN4x x4 c4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR4 x4 n4 vss sky130_fd_pr__res_high_po_0p69 l=10.6
XC4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45

* stage 5
XP5h h5 en_b vddc vddc sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP5a a5 n4 h5 vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5a a5 n4 f5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5f f5 ring_en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP5s a5 ring_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5c c5 a5 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN5c c5 a5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP5x x5 c5 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN5x x5 c5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XR5 x5 n5 vss sky130_fd_pr__res_high_po_0p69 l=10.6
XC5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=8.45 l=8.45

* output buffer, from the sharp edge inside stage 5
XPo1 y1 c5 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on c5
XNo1 y1 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPo2 out y1 vddc vddc sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the divider clock inverter and wire
XNo2 out y1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ring_osc
