* bias_loop: loop gain of the constant-gm reference, Middlebrook double injection
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"

* the loop is cut at the gate stopper xrg between nb and ng2, by injecting
* currents at both of its ends; a series voltage vt is a current vt/Rg across it
vdda vdda 0 {vdd}
vss vss 0 0
ven en_drv 0 {vdd}
ren en_drv en 1k
vlow low_drv 0 0
rhold low_drv hold 1k
rboost_s low_drv boost_s 1k
rboost_b en_drv boost_b 1k

xbias_s vdda vss en boost_s src_s alc_bias_s amp_ctl_s xo_bias
xamp_s vdda vss src_s xin_s xout_s en hold boost_s xo_amp
xalc_s vdda vss en hold xin_s xout_s alc_bias_s amp_ctl_s xo_alc
xbias_b vdda vss en boost_b src_b alc_bias_b amp_ctl_b xo_bias
xamp_b vdda vss src_b xin_b xout_b en hold boost_b xo_amp
xalc_b vdda vss en hold xin_b xout_b alc_bias_b amp_ctl_b xo_alc

inb_s 0 xbias_s.nb dc 0 ac 1
ing_s 0 xbias_s.ng2 dc 0 ac 0
inb_b 0 xbias_b.nb dc 0 ac 1
ing_b 0 xbias_b.ng2 dc 0 ac 0

.control
save xbias_s.nb xbias_s.ng2 xbias_b.nb xbias_b.ng2
ac dec 10 1 10g
alter inb_s acmag=0
alter inb_b acmag=0
alter ing_s acmag=1
alter ing_b acmag=1
ac dec 10 1 10g

foreach side s b
  * Z matrix of the two cut nodes; a is nb, b is ng2
  let zaa = ac1.v(xbias_{$side}.nb)
  let zba = ac1.v(xbias_{$side}.ng2)
  let zab = ac2.v(xbias_{$side}.nb)
  let zbb = ac2.v(xbias_{$side}.ng2)

  * Rg from the transfer admittance at the lowest frequency, where only Rg joins the nodes
  let yba = -zba / (zaa * zbb - zab * zba)
  let rg = -1 / real(yba[0])

  * series voltage 1 V into ng2: Norton current 1/Rg into ng2, out of nb
  let vb = (zbb - zba) / rg
  let tv = (1 - vb) / vb

  * shunt current 1 A into ng2: split between Rg (a side) and the gate (b side)
  let ia = (zbb - zab) / rg
  let ti = ia / (1 - ia)

  let t_{$side} = (tv * ti - 1) / (tv + ti + 2)
  let peak_{$side} = vecmax(mag(t_{$side}))
  print rg peak_{$side}
end
let loop_gain = max(peak_s, peak_b)
print loop_gain
.endc
