naichirp ring_osc alone: ring frequency with its own node capacitors only
.include "../design/ring_osc.spice"

* supplies
vcore vddc 0 {vdd}
vlogic vddd 0 {vdd}

* ring_en from a kit buffer, as the state machine drives it
ven en_src 0 pwl(0 0 2n 0 2.5n {vdd})
ren en_src en_in 1k
xben en_in 0 0 vddd vddd enable sky130_fd_sc_hd__buf_2

* ring, and the divider's clock inverter as the load on out
xring vddc 0 enable n1 n2 n3 n4 n5 ring_out ring_osc
xload ring_out 0 0 vddc vddc clk_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(ring_out)
let half = @vcore[dc] / 2
tran 20p 400n 0 50p
* period over ten cycles, after the start-up has settled
meas tran t_first when v(ring_out)=$&half rise=4 td=20n
meas tran t_last when v(ring_out)=$&half rise=14 td=20n
let freq_mhz = 10 / (t_last - t_first) / 1e6
echo "freq_mhz = $&freq_mhz"
.endc
.end
