naichirp replica: xin held by the replica against the pair's own trip point
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"

* supply
vdda vdda 0 {vdd}

* control pins through a source resistance, boost high as during the chirp
ven en_drv 0 {vdd}
ren en_drv en 1k
rboost en_drv boost 1k
vhold hold_drv 0 {vdd}
rhold hold_drv hold 1k

* amplifier with the crystal's shunt
xbias vdda 0 en boost amp_src alc_bias amp_ctl xo_bias
xamp vdda 0 amp_src xin xout en hold boost xo_amp
xalc vdda 0 en hold xin xout alc_bias amp_ctl xo_alc
c0 xin xout 2p

* DC holds on xin and amp_src, open at 24 MHz, and out of the circuit until the 1 Tohm
* resistors are altered
vset_xin set_xin 0 0
rset_xin set_xin set_xin_l 1e12
lset_xin set_xin_l xin 1
vset_src set_src 0 0
rset_src set_src set_src_l 1e12
lset_src set_src_l amp_src 1

* AC current probes, one terminal at a time
iin 0 xin dc 0 ac 1
iout 0 xout dc 0 ac 0

.control
save v(xin) v(xout) v(amp_src)

* end of the hold
op
set hold_xin = $&v(xin)
set hold_src = $&v(amp_src)

* pair at its own trip point
alter vhold dc = 0
op
let trip_xin = v(xin)
let trip_src = v(amp_src)
let hold_xin = $hold_xin
let hold_src = $hold_src
let offset_mv = 1e3 * (hold_xin - trip_xin)
print hold_xin trip_xin hold_src trip_src offset_mv

* gm at the trip point, from the non-reciprocal part of Y
ac lin 1 24e6 24e6
let z11r = real(v(xin))
let z11i = imag(v(xin))
let z21r = real(v(xout))
let z21i = imag(v(xout))
set z11r = $&z11r
set z11i = $&z11i
set z21r = $&z21r
set z21i = $&z21i
alter iin acmag=0
alter iout acmag=1
ac lin 1 24e6 24e6
let z11 = $z11r + j($z11i)
let z21 = $z21r + j($z21i)
let z12 = v(xin)
let z22 = v(xout)
let gm_trip_ms = 1e3 * real((z12 - z21) / (z11 * z22 - z12 * z21))
set gm_trip_ms = $&gm_trip_ms

* The driver releases with xin and amp_src where the hold left them, on C1 and the
* decoupling. The pair's gm there, before the feedback resistor moves xin.
alter vset_xin dc = $hold_xin
alter vset_src dc = $hold_src
alter rset_xin = 1
alter rset_src = 1
alter iin acmag=1
alter iout acmag=0
ac lin 1 24e6 24e6
let z11r = real(v(xin))
let z11i = imag(v(xin))
let z21r = real(v(xout))
let z21i = imag(v(xout))
set z11r = $&z11r
set z11i = $&z11i
set z21r = $&z21r
set z21i = $&z21i
alter iin acmag=0
alter iout acmag=1
ac lin 1 24e6 24e6
let z11 = $z11r + j($z11i)
let z21 = $z21r + j($z21i)
let z12 = v(xin)
let z22 = v(xout)
let gm_trip_ms = $gm_trip_ms
let gm_handover_ms = 1e3 * real((z12 - z21) / (z11 * z22 - z12 * z21))
let handover_gm_pct = 100 * gm_handover_ms / gm_trip_ms
print gm_trip_ms gm_handover_ms handover_gm_pct
.endc
.end
