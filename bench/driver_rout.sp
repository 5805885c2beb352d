naichirp injection driver: output resistance at 24 MHz into 12 pF
.include "../design/inj_driver.spice"

* supply
vcore vddc 0 {vdd}

* 24 MHz square through a kit inverter, enable held high through a kit buffer
.param period = {1 / 24e6}
vin in_src 0 pulse(0 {vdd} 2n 100p 100p {period / 2 - 100p} {period})
xin in_src 0 0 vddc vddc in sky130_fd_sc_hd__inv_4
xen vddc 0 0 vddc vddc drive_en sky130_fd_sc_hd__buf_2

* driver into the load capacitor alone
xdrv vddc 0 drive_en in xout inj_driver
cload xout 0 12p

.control
set num_threads=1
save v(xout) v(vddc)
tran 10p 130n 0 10p
let full = v(vddc)[0]
let v05 = 0.05 * full
let v20 = 0.2 * full
let v80 = 0.8 * full
let v95 = 0.95 * full

* The last part of each edge, with the output device in triode, is an RC decay on 12 pF.
* Its time constant from 80% to 95% of the swing gives Rout, the worse of rise and fall.
meas tran rise_a when v(xout)=$&v80 rise=2
meas tran rise_b when v(xout)=$&v95 rise=2
meas tran fall_a when v(xout)=$&v20 fall=2
meas tran fall_b when v(xout)=$&v05 fall=2
let rise_ohm = (rise_b - rise_a) / (12p * ln(4))
let fall_ohm = (fall_b - fall_a) / (12p * ln(4))
let rout_ohm = rise_ohm
if fall_ohm > rise_ohm
  let rout_ohm = fall_ohm
end
echo "rise_ohm = $&rise_ohm"
echo "fall_ohm = $&fall_ohm"
echo "rout_ohm = $&rout_ohm"
.endc
.end
