* xo_alc: amplitude regulator
*
* The arm current is sensed through Cc from xin, less C0's share through 0.16 Cc from xout, into
* matched poly resistors (w Cc Rs = 0.3) with Cs across them. A degenerated pair amplifies it, and a second pair
* compares the amplified swing with the flat threshold d2 - cmb. Above the level its current,
* mirrored 16 times less a fixed offset, lifts the filter node and steers the reference's copy
* away from xo_bias's amplifier diode (amp_ctl). The floor stays in xo_bias.
*
* Level, amp_loop at the sign-off corners: 0.381 mA at typical, 0.380 to 0.421 mA over the five.
* Rs alone would make it follow 1/R of the poly (0.85 to 1.25 of typical), so Cs (w Cs Rs = 0.8)
* takes part of the sense from a MIM ratio. The threshold's PTAT and VGS parts hold it flat over
* temperature at one process corner. The threshold, the gain and the steering are each
* differential in one flavour, so a flavour's global threshold moves the level only through the
* bias mirrors (alc_threshold_global).

.subckt xo_alc vdda vss en hold xin xout alc_bias amp_ctl

* enable inverter
xinv_en_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias mirrors, unit 4.7 uA (xo_bias xmalc), PMOS side fed by half of it
xmn0 alc_bias alc_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnp pbias alc_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Gain pair's gate bias, two diodes in weak inversion. 3.2 pF holds d2 still against the
* sense current (10 uA peak at the level), and what is left is common to both inputs.
xmpd d2 pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmd2 d2 d2 d1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcvb d2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* Sense, 0.40 pF into 4.9 kohm (w Cc Rs = 0.30) and 64 fF from xout, each with 1.1 pF across
* (w Cs Rs = 0.8). 0.4 pF beside C1 is 3% of the load.
xcc xin sense sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrs sense d2 vss sky130_fd_pr__res_high_po_1p41 l=20
xcco xout senser sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrsr senser d2 vss sky130_fd_pr__res_high_po_1p41 l=20
xcs sense d2 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xcsr senser d2 sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* Gain pair, 4.5 uA a side in weak inversion, so its 1/gm is a ratio of the reference's
* resistor. 150 kohm loads over 1.3 kohm and 1/gm give 158 to 197 mV of swing at the comparison
* pair at the threshold over the corners (alc_threshold).
xm1 out1 sense s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 out2 senser s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1 s1 gtail vss sky130_fd_pr__res_high_po_1p41 l=5
xrs2 s2 gtail vss sky130_fd_pr__res_high_po_1p41 l=5
xmgt gtail alc_bias vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=2 ad=4.41 as=4.41 pd=30.98 ps=30.98
xrl1 vdda out1 vss sky130_fd_pr__res_high_po_0p35 l=150
xrl2 vdda out2 vss sky130_fd_pr__res_high_po_0p35 l=150

* Threshold, 206 mV at typical. A PTAT copy (1.2 uA) and the VGS of xmd1 over Rc (1.5 uA)
* drop it across Rth. The PTAT share is set so that the level stays flat over temperature.
xrth d2 cmb vss sky130_fd_pr__res_high_po_0p35 l=77
xmth cmb alc_bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf cmb d2 sc vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrc sc vss vss sky130_fd_pr__res_high_po_0p35 l=340

* Comparison pair, its gates coupled from out1 and out2 and biased from d2 and cmb. 0.3 pF on
* 200 kohm keeps the coupling's corner at 3 MHz. 2 x 2 um x 1 um a side.
xck1 out1 g1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xck2 out2 g2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrb1 d2 g1 vss sky130_fd_pr__res_high_po_0p35 l=200
xrb2 cmb g2 vss sky130_fd_pr__res_high_po_0p35 l=200
xmc1 vdda g1 ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 cd g2 ctail vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmct ctail alc_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparison current onto the filter, 1 : 16
xmcd cd cd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmco filt cd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Offset of 2.35 uA. It takes 0.82 V across Rf before the steering can move, so the steering's
* own 5 nUT span needs only a small change of the comparison current, which sets the droop.
* The level sits where the comparison passes about 6% of its tail on average.
xmoff filt alc_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Filter, 1.0 pF on 350 kohm (0.36 us; alc_filter reads 0.32 to 0.56 us over the corners).
* Rf and Rx return to vbase, so the steering compares (Ioff - I) Rf with Ix Rx and vbase drops out.
xcf filt vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xrf filt vbase vss sky130_fd_pr__res_high_po_0p35 l=350
xmpx vref pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrx vref vbase vss sky130_fd_pr__res_high_po_0p35 l=80
xmvb vbase vbase vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steering pair, the reference's copy into amp_ctl at rest
xma amp_ctl vref stail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb vdda filt stail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmst stail alc_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filter held at no action during the chirp and in power-down
xhf_h filt hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhf_e filt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
cw_sense sense vss 5f
cw_senser senser vss 5f
cw_out1 out1 vss 5f
cw_out2 out2 vss 5f
cw_g1 g1 vss 3f
cw_g2 g2 vss 3f
cw_filt filt vss 10f
cw_ctl amp_ctl vss 10f
.ends xo_alc
