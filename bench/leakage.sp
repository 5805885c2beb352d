naichirp chirp core: supply current after power-down
.include "../design/ring_osc.spice"
.include "../design/cap_bank.spice"
.include "../design/divider.spice"
.include "../design/inj_driver.spice"

* supplies
vcore vddc 0 {vdd}
vlogic vddd 0 {vdd}

* enables fall at 20 ns, code 0
ven en_src 0 pwl(0 {vdd} 20n {vdd} 20.5n 0)
vcode code_src 0 0
ren en_src en_in 1k
rcode code_src code_in 1k
xbring en_in 0 0 vddd vddd ring_en sky130_fd_sc_hd__buf_2
xbdrive en_in 0 0 vddd vddd drive_en sky130_fd_sc_hd__buf_2
xbb0 code_in 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
xbb1 code_in 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
xbb2 code_in 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
xbb3 code_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
xbb4 code_in 0 0 vddd vddd b4 sky130_fd_sc_hd__buf_2
xbb5 code_in 0 0 vddd vddd b5 sky130_fd_sc_hd__buf_2

* chirp core
xring vddc 0 ring_en n1 n2 n3 n4 n5 ring_out ring_osc
xbank 0 b0 b1 b2 b3 b4 b5 n1 n2 n3 n4 n5 cap_bank
xdiv vddc 0 ring_en ring_out clk clk_b divider
xdrv vddc 0 drive_en clk xout inj_driver

* xout held low through 10 kohm
* Low is the worst level for the supply: the whole rail then sits across the off pull-up,
* while the pull-down's leakage flows from xout and not from vddc.
vhold hold 0 0
rhold hold xout 10k
xcout xout 0 sky130_fd_pr__cap_mim_m3_1 w=77.3 l=77.3

.control
save vcore#branch
tran 1n 3u 0 20n
meas tran core_avg avg vcore#branch from=2u to=3u
let off_ua = -core_avg * 1e6
echo "off_ua = $&off_ua"
.endc
.end
