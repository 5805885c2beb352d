naichirp chirp core: frequency step between bank codes near the 24 MHz crossing
.include "../design/ring_osc.spice"
.include "../design/cap_bank.spice"
.include "../design/divider.spice"

* supplies
vcore vddc 0 {vdd}
vlogic vddd 0 {vdd}

* enable and bank bits, from the state machine's buffers
ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
ren en_src en_in 1k
xben en_in 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2
vb0 b0_src 0 dc 0
vb1 b1_src 0 dc 0
vb2 b2_src 0 dc 0
vb3 b3_src 0 dc 0
vb4 b4_src 0 dc 0
vb5 b5_src 0 dc 0
rb0 b0_src b0_in 1k
rb1 b1_src b1_in 1k
rb2 b2_src b2_in 1k
rb3 b3_src b3_in 1k
rb4 b4_src b4_in 1k
rb5 b5_src b5_in 1k
xbb0 b0_in 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
xbb1 b1_in 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbb2 b2_in 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbb3 b3_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbb4 b4_in 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xbb5 b5_in 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2

* chirp core, the driver's input as the divider's load
xring vddc 0 enable n1 n2 n3 n4 n5 ring_out ring_osc
xbank 0 b0 b1 b2 b3 b4 b5 n1 n2 n3 n4 n5 cap_bank
xdiv vddc 0 enable ring_out clk clk_b divider
cw_clk clk 0 5f
xload clk 0 0 vddc vddc clk_load sky130_fd_sc_hd__inv_2

.control
save v(ring_out)
let level = @vcore[dc]
let half = level / 2

* one run a code, ring period over three cycles after two
* Code 63 and code 0 run first and bound the run length of the others.
let codes = vector(12)
let codes[0] = 63
let codes[1] = 0
let codes[2] = 1
let codes[3] = 2
let codes[4] = 4
let codes[5] = 8
let codes[6] = 16
let codes[7] = 32
let periods = vector(12)
let index = 0
let expected = 60n
while index < 12
  if index = 8
    * 1/f is linear in the bank's units, so the bit codes predict the first code at or
    * under 24 MHz divided (a ring period of 20.83 ns or more)
    let cross_code = 63
    let code = 63
    while code >= 0
      let predicted = periods[1]
      let bit = 0
      while bit < 6
        let weight = 2 ^ bit
        let on = floor(code / weight) - 2 * floor(code / weight / 2)
        let predicted = predicted + on * (periods[bit + 2] - periods[1])
        let bit = bit + 1
      end
      if predicted >= 20.833n
        let cross_code = code
      end
      let code = code - 1
    end
    let first = cross_code - 2
    if first < 0
      let first = 0
    end
    if first > 60
      let first = 60
    end
    let codes[8] = first
    let codes[9] = first + 1
    let codes[10] = first + 2
    let codes[11] = first + 3
  end
  let code = codes[index]
  let on0 = floor(code / 1) - 2 * floor(code / 2)
  let on1 = floor(code / 2) - 2 * floor(code / 4)
  let on2 = floor(code / 4) - 2 * floor(code / 8)
  let on3 = floor(code / 8) - 2 * floor(code / 16)
  let on4 = floor(code / 16) - 2 * floor(code / 32)
  let on5 = floor(code / 32) - 2 * floor(code / 64)
  let value = on0 * level
  alter vb0 dc = $&value
  let value = on1 * level
  alter vb1 dc = $&value
  let value = on2 * level
  alter vb2 dc = $&value
  let value = on3 * level
  alter vb3 dc = $&value
  let value = on4 * level
  alter vb4 dc = $&value
  let value = on5 * level
  alter vb5 dc = $&value
  * The maximum step is 1/300 of the expected period, because a fixed 100 ps step moved the
  * fast corners' bit weights by up to a third.
  if index = 1
    let expected = periods[0] / 2.5
  end
  if index > 1
    let expected = periods[1] + (periods[0] - periods[1]) * code / 63
  end
  let stop_time = 7 * expected + 25n
  let max_step = expected / 300
  tran 10p $&stop_time 0 $&max_step
  let tstart = 0
  let tstop = 0
  meas tran tstart when v(ring_out)=$&half rise=3 td=10n
  meas tran tstop when v(ring_out)=$&half rise=6 td=10n
  let periods[index] = (tstop - tstart) / 3
  destroy $curplot
  let index = index + 1
end

* steps as frequency ratios, in percent
* Each bit alone is taken against code 0, and code 63 against code 32 with the lower bits.
let bit0_pct = (periods[2] / periods[1] - 1) * 100
let bit1_pct = (periods[3] / periods[1] - 1) * 100
let bit2_pct = (periods[4] / periods[1] - 1) * 100
let bit3_pct = (periods[5] / periods[1] - 1) * 100
let bit4_pct = (periods[6] / periods[1] - 1) * 100
let bit5_pct = (periods[7] / periods[1] - 1) * 100
let cross_step = vector(3)
let cross_step[0] = (periods[9] / periods[8] - 1) * 100
let cross_step[1] = (periods[10] / periods[9] - 1) * 100
let cross_step[2] = (periods[11] / periods[10] - 1) * 100
let max_step_pct = vecmax(cross_step)
let min_step_pct = vecmin(cross_step)
if bit0_pct < min_step_pct
  let min_step_pct = bit0_pct
end
let cross_code = codes[9]
let cross_mhz = 1 / (2 * periods[9]) / 1e6
echo "cross_code = $&cross_code"
echo "cross_mhz = $&cross_mhz"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "bit0_pct = $&bit0_pct"
echo "bit1_pct = $&bit1_pct"
echo "bit2_pct = $&bit2_pct"
echo "bit3_pct = $&bit3_pct"
echo "bit4_pct = $&bit4_pct"
echo "bit5_pct = $&bit5_pct"
.endc
.end
