naichirp cap_bank: capacitance at n1 at code 0, each bit alone and code 63, in MIM units
.include "../design/cap_bank.spice"

* n1 carries the AC probe, the other nodes sit at AC ground
vn1 n1 0 dc {vdd/2} ac 1
vn2 n2 0 dc {vdd/2}
vn3 n3 0 dc {vdd/2}
vn4 n4 0 dc {vdd/2}
vn5 n5 0 dc {vdd/2}
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
vb4 b4 0 dc 0
vb5 b5 0 dc 0
xbank 0 b0 b1 b2 b3 b4 b5 n1 n2 n3 n4 n5 cap_bank

* one kit unit on its own probe, for the unit at this corner
vunit unit 0 dc {vdd/2} ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
let level = 2 * @vn1[dc]
let omega = 2 * pi * 10e6
let found = vector(9)

* One point at 10 MHz sits well under an on switch's RC corner and well over the leak
* of an open bottom plate.
ac lin 1 10meg 10meg
let found[0] = -imag(i(vn1)) / omega
let found[8] = -imag(i(vunit)) / omega
destroy $curplot

* each bit alone
foreach bit 0 1 2 3 4 5
  alter vb$bit dc = $&level
  ac lin 1 10meg 10meg
  let found[$bit + 1] = -imag(i(vn1)) / omega
  destroy $curplot
  alter vb$bit dc = 0
end

* code 63
foreach bit 0 1 2 3 4 5
  alter vb$bit dc = $&level
end
ac lin 1 10meg 10meg
let found[7] = -imag(i(vn1)) / omega
destroy $curplot

let code0_ff = found[0] * 1e15
let code63_ff = found[7] * 1e15
let unit_cap = found[8]
let unit_ff = unit_cap * 1e15
let swing_units = (found[7] - found[0]) / unit_cap
let bit0_units = (found[1] - found[0]) / unit_cap
let bit1_units = (found[2] - found[0]) / unit_cap
let bit2_units = (found[3] - found[0]) / unit_cap
let bit3_units = (found[4] - found[0]) / unit_cap
let bit4_units = (found[5] - found[0]) / unit_cap
let bit5_units = (found[6] - found[0]) / unit_cap
* bit 0 against bit 1, 50% in a binary bank
let bit0_share_pct = 100 * bit0_units / bit1_units
echo "code0_ff = $&code0_ff"
echo "code63_ff = $&code63_ff"
echo "unit_ff = $&unit_ff"
echo "swing_units = $&swing_units"
echo "bit0_units = $&bit0_units"
echo "bit1_units = $&bit1_units"
echo "bit2_units = $&bit2_units"
echo "bit3_units = $&bit3_units"
echo "bit4_units = $&bit4_units"
echo "bit5_units = $&bit5_units"
echo "bit0_share_pct = $&bit0_share_pct"
.endc
.end
