naichirp chirp core: divided ring frequency at codes 0 and 63
.include "../design/ring_osc.spice"
.include "../design/cap_bank.spice"
.include "../design/divider.spice"
.include "../design/inj_driver.spice"
.include "../design/xo_bias.spice"
.include "../design/xo_amp.spice"
.include "../design/xo_alc.spice"
.include "crystal.spice"

* supplies
vcore vddc 0 {vdd}
vlogic vddd 0 {vdd}
vamp vdda 0 {vdd}
vmid mid 0 {vdd/2}

* enables and bank code, from the state machine's buffers
* The code is 0 until 125 ns and 63 after it.
ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
vcode code_src 0 pwl(0 0 125n 0 125.5n {vdd})
ren en_src en_in 1k
rcode code_src code_in 1k
xben en_in 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2
xbb0 code_in 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
xbb1 code_in 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbb2 code_in 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbb3 code_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbb4 code_in 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xbb5 code_in 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2

* chirp core
xring vddc 0 enable n1 n2 n3 n4 n5 ring_out ring_osc
xbank 0 b0 b1 b2 b3 b4 b5 n1 n2 n3 n4 n5 cap_bank
xdiv vddc 0 enable ring_out clk clk_b divider
xdrv vddc 0 enable clk xout inj_driver

* Amplifier and regulator on the crystal as in the whole circuit, biased at boost from the start and
* held while the driver runs
ramp_on vdda amp_on 1k
xbias vdda 0 amp_on amp_on amp_src alc_bias amp_ctl xo_bias
xamp vdda 0 amp_src xin xout amp_on enable amp_on xo_amp
xalc vdda 0 amp_on enable xin xout alc_bias amp_ctl xo_alc
xq xin xout crystal
cw_clk clk 0 5f

.option klu

.control
save v(clk) v(mid) vcore#branch

* Stop one divided period after the first rise past 185 ns. Every resume checks the time
* first, because a resume after 530 ns starts the whole analysis again.
stop when time > 185n
tran 50p 530n 0 100p
let half = v(mid)[0]
let rises = 0
repeat 4
  let run_end = time[length(time) - 1]
  if rises < 2 and run_end < 529.9n
    delete all
    if v(clk)[length(time) - 1] < half
      stop when v(clk) > $&half
      let rises = rises + 1
    else
      stop when v(clk) < $&half
    end
    resume
  end
end

* 1 ns past the last edge
let run_end = time[length(time) - 1]
if run_end < 529n
  let run_end = run_end + 1n
  delete all
  stop when time > $&run_end
  resume
end
let run_end = time[length(time) - 1]

* two divided periods at code 0, one at code 63
let t0a = 0
let t0b = 0
let t63a = 0
let t63b = 0
meas tran t0a when v(clk)=$&half rise=1 td=30n
meas tran t0b when v(clk)=$&half rise=3 td=30n
meas tran t63a when v(clk)=$&half rise=1 td=185n
meas tran t63b when v(clk)=$&half rise=2 td=185n

* chirp core supply while the driver runs, drawn current positive, from enable to the
* run's end: both codes, time-weighted
meas tran core_avg avg vcore#branch from=2.5n to=$&run_end
let vddc_chirp_ua = -core_avg * 1e6
echo "vddc_chirp_ua = $&vddc_chirp_ua"

* a window that did not close prints nothing
if t0b < 125n and t0b > t0a
  let top_mhz = 2 / (t0b - t0a) / 1e6
  echo "top_mhz = $&top_mhz"
end
if t63b > t63a
  let bottom_mhz = 1 / (t63b - t63a) / 1e6
  echo "bottom_mhz = $&bottom_mhz"
end
if t0b < 125n and t0b > t0a and t63b > t63a
  let ratio = 2 * (t63b - t63a) / (t0b - t0a)
  echo "ratio = $&ratio"
end
.endc
.end
