* chirp_ctrl: chirp_fsm in Icarus through d_cosim, with kit buffers at its pins

.subckt chirp_ctrl vddd vss clk rst_n en cycles2 cycles1 cycles0 b0 b1 b2 b3 b4 b5 drive_en ring_en done

* input buffers
xin_clk clk vss vss vddd vddd clk_buf sky130_fd_sc_hd__buf_1
xin_rst_n rst_n vss vss vddd vddd rst_n_buf sky130_fd_sc_hd__buf_1
xin_en en vss vss vddd vddd en_buf sky130_fd_sc_hd__buf_1
xin_cycles2 cycles2 vss vss vddd vddd cycles2_buf sky130_fd_sc_hd__buf_1
xin_cycles1 cycles1 vss vss vddd vddd cycles1_buf sky130_fd_sc_hd__buf_1
xin_cycles0 cycles0 vss vss vddd vddd cycles0_buf sky130_fd_sc_hd__buf_1

* input wire estimate
cw_clk clk vss 5f
cw_rst_n rst_n vss 3f
cw_en en vss 3f
cw_cycles2 cycles2 vss 2f
cw_cycles1 cycles1 vss 2f
cw_cycles0 cycles0 vss 2f

* to digital
* One threshold at vdd/2. With in_low below in_high the bridge passes X
* between them, and Icarus then sees two rising edges for every clock edge.
ain [clk_buf rst_n_buf en_buf cycles2_buf cycles1_buf cycles0_buf] [clk_d rst_n_d en_d cycles2_d cycles1_d cycles0_d] chirp_adc
.model chirp_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* state machine
* Vectors follow the Verilog port order, and a bus goes most significant bit first.
acosim [clk_d rst_n_d en_d cycles2_d cycles1_d cycles0_d] [code5_d code4_d code3_d code2_d code1_d code0_d drive_en_d ring_en_d done_d] chirp_sim
.model chirp_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/chirp_fsm.vvp"] delay=1p

* to analog
* X leaves the bridge at mid supply, so an unknown output shows on the pins.
aout [code0_d code1_d code2_d code3_d code4_d code5_d drive_en_d ring_en_d done_d] [code0_a code1_a code2_a code3_a code4_a code5_a drive_en_a ring_en_a done_a] chirp_dac
.model chirp_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p

* output buffers
xout_b0 code0_a vss vss vddd vddd b0 sky130_fd_sc_hd__buf_2
xout_b1 code1_a vss vss vddd vddd b1 sky130_fd_sc_hd__buf_2
xout_b2 code2_a vss vss vddd vddd b2 sky130_fd_sc_hd__buf_2
xout_b3 code3_a vss vss vddd vddd b3 sky130_fd_sc_hd__buf_2
xout_b4 code4_a vss vss vddd vddd b4 sky130_fd_sc_hd__buf_2
xout_b5 code5_a vss vss vddd vddd b5 sky130_fd_sc_hd__buf_2
xout_drive_en drive_en_a vss vss vddd vddd drive_en sky130_fd_sc_hd__buf_2
xout_ring_en ring_en_a vss vss vddd vddd ring_en sky130_fd_sc_hd__buf_2
xout_done done_a vss vss vddd vddd done sky130_fd_sc_hd__buf_2

* output wire estimate
cw_b0 b0 vss 8f
cw_b1 b1 vss 8f
cw_b2 b2 vss 8f
cw_b3 b3 vss 8f
cw_b4 b4 vss 8f
cw_b5 b5 vss 8f
cw_drive_en drive_en vss 8f
cw_ring_en ring_en vss 8f
cw_done done vss 8f

.ends chirp_ctrl
