* xo_alc: amplitude regulator (first cut, sizes under design)

.subckt xo_alc vdda vss en hold xin xout alc_bias amp_ctl

* enable inverter, minimum size: it drives two clamp gates
xinv_en_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias: the reference's 4.7 uA into an NMOS diode, and a PMOS diode fed by half of it
xmn0 alc_bias alc_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnp pbias alc_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate bias of the gain pair: two diodes in series at half the unit current
xmpd d2 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2 d2 d2 d1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcvb d2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* sense: Cc from xin into Rs, and 0.16 Cc from xout into the matched Rs of the other input
xcc xin sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrs sense d2 vss sky130_fd_pr__res_high_po_1p41 l=20
xcco xout senser sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrsr senser d2 vss sky130_fd_pr__res_high_po_1p41 l=20

* gain pair, degenerated
xm1 out1 sense s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 out2 senser s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1 s1 gtail vss sky130_fd_pr__res_high_po_1p41 l=10
xrs2 s2 gtail vss sky130_fd_pr__res_high_po_1p41 l=10
xmgt gtail alc_bias vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=2 ad=4.41 as=4.41 pd=30.98 ps=30.98
xrl1 vdda out1 vss sky130_fd_pr__res_high_po_0p35 l=110
xrl2 vdda out2 vss sky130_fd_pr__res_high_po_0p35 l=110

* Threshold: Ith (a PTAT copy plus the VGS of xmd1 over Rc) drops Vth = Ith Rth from d2 to cmb
xrth d2 cmb vss sky130_fd_pr__res_high_po_0p35 l=105
xmth cmb alc_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf cmb d2 sc vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrc sc vss vss sky130_fd_pr__res_high_po_0p35 l=340

* comparison pair, its gates coupled from out1 and out2 and biased from d2 and cmb
xck1 out1 g1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xck2 out2 g2 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xrb1 d2 g1 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
xrb2 cmb g2 vss sky130_fd_pr__res_xhigh_po_0p35 l=90
xmc1 vdda g1 ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 cd g2 ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct ctail alc_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparison output onto the filter, 1 : 16
xmcd cd cd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco filt cd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
* offset current taken from the filter node
xmoff filt alc_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* filter and reference of the steering pair, both returned to vbase
xcf filt vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrf filt vbase vss sky130_fd_pr__res_high_po_0p35 l=700
xmpx vref pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrx vref vbase vss sky130_fd_pr__res_high_po_0p35 l=80
xmvb vbase vbase vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair: a copy of the reference current feeds amp_ctl at rest
xma amp_ctl vref stail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb vdda filt stail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmst stail alc_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filter held at no action during the chirp and in power-down
xhf_h filt hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhf_e filt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends xo_alc
