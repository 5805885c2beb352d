* xo_alc: amplitude regulator. It senses the oscillation on xin (with 0.16 of xout) through
* MIM couplings, compares it with a built-in threshold of its input pair and, above the set
* level, takes current from amp_src, the node that feeds the amplifier's pair, through a filter.
*
* Set level: 0.43 mA of motional current at typical (amp_loop). The arm current is about
* j w ((C1 + C0) v(xin) - C0 v(xout)), so the pair compares v(xin) - 0.16 v(xout), C0's share,
* which keeps the level off the pair's own gm. The threshold is the threshold-voltage step
* between the standard and the low-threshold nfet of the pair (about 0.11 V, flat with
* temperature to first order), less the pair's split at the set current (a few UT), so it
* shrinks as the cell warms. The level follows the MIM load (C1 + C0) and the threshold step,
* and falls with temperature (7% from -40 to 125 C at tt); over the sign-off corners it reads
* 0.88 to 1.05 of typical (doc/design_notes.md, Amplitude regulator, has runs and crossings).
* The sense network has w Cc Rs = 3.5 at 24 MHz, so the sense voltage is mostly v(xin) and
* only 1/(1 + 3.5^2) = 8% of it follows the poly resistor's corner. At tt, 1.62 against 1.98 V
* moves the level by under 2% (frequency bench's steady amplitudes at -40 and 125 C).
* Below 0.7 of the level the pair's current stays under the set current and the filter rests
* at 0 V, so the shunt draws leakage only. While hold is high (the chirp) or en is low, the
* filter and the shunt gate are clamped to vss; the filter is released with drive_en.
* In power-down alc_bias carries no current (the reference is off) and the cell leaks only.

.subckt xo_alc vdda vss en hold xin xout alc_bias amp_src

* enable inverter, minimum size: it drives two clamp gates
xinv_en_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinv_en_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bias stack. The reference's 4.7 uA (xo_bias xmalc) drops 0.1 V on rv (20.9 kohm), so the
* sense nodes sit 0.1 V above the diode's gate, which leaves the tail its drain voltage.
xrv alc_bias nbias vss sky130_fd_pr__res_high_po_0p35 l=20
* diode of the tail and set-current mirrors; l = 2 for their matching and output resistance
xmv nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 6 pF, an AC ground for the sense resistors at 24 MHz (|Z| = 1.1 kohm against 46 kohm)
xcvb alc_bias vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* Sense of xin: 0.5 pF into 46.3 kohm, w Cc Rs = 3.5, so 0.96 of v(xin) reaches the gate with
* 16 degrees of lead. 0.5 pF beside C1's 12 pF moves the load by 4%.
xcc xin sense sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xrs sense alc_bias vss sky130_fd_pr__res_high_po_1p41 l=200

* xout through a 0.08 : 0.42 pF divider, 0.16 of v(xout): C0's share of the arm current with
* the pair's gate-drain capacitance beside C0. Both sides are MIM, so the ratio has no corner.
xcco xout sense_out sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xcpo sense_out alc_bias sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* same resistor as xrs, so both gates sit at alc_bias in DC
xrso sense_out alc_bias vss sky130_fd_pr__res_high_po_1p41 l=200

* Threshold pair. xmf2 is the low-threshold device: at rest it takes the tail, and xmf1 conducts
* only when the sense swing exceeds the threshold step. 20 um x 1 um each, so that their
* mismatch stays small against the 0.11 V step.
xmf1 pair_d sense tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmf2 vdda sense_out tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tail 18.8 uA, four times the diode's width
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* xmf1's current, averaged over the cycle, onto the filter node against the set current
* (3.8 uA, 0.2 of the tail). Low-threshold PMOS so that the mirror leaves headroom at 1.62 V.
xmp1 pair_d pair_d vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 filt pair_d vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc0 filt nbias vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78
* Filter: 2.9 pF with 200 kohm to the shunt gate, 0.58 us, and about 0.3 us more at ctl:
* under the 1.5 us that a third of the amplitude loop's 1/wc allows
xcf filt vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xrf filt ctl vss sky130_fd_pr__res_high_po_0p35 l=200

* Shunt mirror, 1 : 1900 (w/l 0.105 against 200), so a few uA through rf take up to the
* amplifier's whole boost current from amp_src. l = 4 on the diode for its small ratio.
xmx ctl ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsh amp_src ctl vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* filter and shunt gate held at no action during the chirp and in power-down, minimum size
xhf_h filt hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhf_e filt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhc_h ctl hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhc_e ctl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates of the schematic
cw_sense sense vss 5f
cw_sense_out sense_out vss 5f
cw_tail tail vss 5f
cw_pair pair_d vss 5f
cw_ctl ctl vss 20f
.ends xo_alc
