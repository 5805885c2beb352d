* divide-by-two, static master-slave flop toggling on the rising ring edge
.subckt divider vddc vss ring_en ck q qb

* clock phases
XPk1 ckb ck vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96 ; one clock load for the ring buffer
XNk1 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96
XPk2 ckp ckb vddc vddc sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.96 as=0.96 pd=4.96 ps=4.96 ; drives four gates
XNk2 ckp ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96

* master, open while ck is low
XNm1 q ckb ma vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96 ; minimum pass gates
XPm1 q ckp ma vddc sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96
XPm2 mb ma vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XPm3 mb ring_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XNm2 mb ma mx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96 ; stacked, 2x
XNm3 mx ring_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XPm4 mf mb vddc vddc sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96 ; weak keeper
XNm4 mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
XNm5 mf ckp ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
XPm5 mf ckb ma vddc sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.8 ps=1.8

* slave, open while ck is high
XNs1 mb ckp sa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96
XPs1 mb ckb sa vddc sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96
XPs2 sb sa vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XPs3 sb ring_en vddc vddc sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XNs2 sb sa sx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XNs3 sx ring_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
XPs4 sf sb vddc vddc sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.24 as=0.24 pd=1.96 ps=1.96
XNs4 sf sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
XNs5 sf ckb sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.8 ps=1.8
XPs5 sf ckp sa vddc sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.2016 as=0.2016 pd=1.8 ps=1.8

* outputs
* The NANDs hold mb and sb high while ring_en is low, so q is low and the toggle input (q) is known.
XPq q sb vddc vddc sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.92 as=1.92 pd=8.96 ps=8.96 ; drives the injection predriver and wire
XNq q sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.96 as=0.96 pd=4.96 ps=4.96
XPqb qb q vddc vddc sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.96 as=0.96 pd=4.96 ps=4.96
XNqb qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.48 as=0.48 pd=2.96 ps=2.96
.ends divider
