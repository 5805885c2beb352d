naichirp chirp core: divided ring frequency at codes 0 and 63
.include "../design/ring_osc.spice"
.include "../design/cap_bank.spice"
.include "../design/divider.spice"
.include "../design/inj_driver.spice"
.include "crystal.spice"

* supplies
vcore vddc 0 {vdd}
vlogic vddd 0 {vdd}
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

* crystal and its load capacitors
* The 10 Mohm stands in for the amplifier's DC bias on xin, whose feedback switch is open during the chirp.
xq xin xout crystal
xcin xin 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
xcout xout 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3
rbias xin mid 10meg
cw_clk clk 0 5f

.control
save v(clk) v(mid)
tran 50p 530n 0 100p
let half = v(mid)[0]

* two divided periods at each code
let t0a = 0
let t0b = 0
let t63a = 0
let t63b = 0
meas tran t0a when v(clk)=$&half rise=1 td=30n
meas tran t0b when v(clk)=$&half rise=3 td=30n
meas tran t63a when v(clk)=$&half rise=1 td=185n
meas tran t63b when v(clk)=$&half rise=3 td=185n

* a window that did not close prints nothing
if t0b < 125n and t0b > t0a
  let top_mhz = 2 / (t0b - t0a) / 1e6
  echo "top_mhz = $&top_mhz"
end
if t63b > t63a
  let bottom_mhz = 2 / (t63b - t63a) / 1e6
  echo "bottom_mhz = $&bottom_mhz"
end
if t0b < 125n and t0b > t0a and t63b > t63a
  let ratio = (t63b - t63a) / (t0b - t0a)
  echo "ratio = $&ratio"
end
.endc
.end
