naichirp divider: toggle ratio at 177 MHz
.include "../design/divider.spice"

* supply
vcore vddc 0 {vdd}

* 177 MHz clock, 1.3 times the fastest ring, through a kit inverter
* ring_en rises at 3 ns, so the flop leaves reset with q low.
.param period = {1 / 177e6}
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {period / 2 - 50p} {period})
ven en_src 0 pwl(0 0 3n 0 3.1n {vdd})
xck clk_src 0 0 vddc vddc ck sky130_fd_sc_hd__inv_2
xen en_src 0 0 vddc vddc ring_en sky130_fd_sc_hd__buf_2

* divider, with the predriver's gates and wire on q
xdiv vddc 0 ring_en ck q qb divider
cq q 0 10f
cqb qb 0 2f

.control
set num_threads=1
save v(ck) v(q) v(vddc)
tran 10p 180n 0 10p
let half = v(vddc)[0] / 2

* ten q periods against twenty clock periods, after 20 ns
meas tran ta when v(ck)=$&half rise=1 td=20n
meas tran tb when v(ck)=$&half rise=21 td=20n
meas tran qa when v(q)=$&half rise=1 td=20n
meas tran qb when v(q)=$&half rise=11 td=20n
let ratio = (tb - ta) / (qb - qa)
echo "ratio = $&ratio"
.endc
.end
