# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Divided clock toggled the state machine twice per edge

A flop in the co-simulated logic, clocked from an analog node through an XSPICE adc_bridge, never toggled. The bridge had two thresholds (in_low below in_high), so it passed X while the edge was between them, and Verilog counts both 0 to X and X to 1 as a posedge. Every analog edge became two clock edges. All our bridges now use one threshold (in_low = in_high = vdd/2).

## Ring spread of 2.27 with single-inverter stages

The first ring had one inverter a stage (hvt pull-up over a stacked NMOS) and spread 2.27 over the corners, with ss at -40 C slower than ss at 125 C. The hvt PMOS and the NMOS thresholds add to about 1.9 V, above the 1.62 V supply, so the gate has a dead band and switched at 60% of the slow RC ramp rising and 22% falling. Each stage is now a low-threshold input gate (pfet_01v8_lvt at l = 0.35 with nfet_01v8_lvt) and two more inverters, so the resistor is driven by a sharp edge. The spread is now 2.06 at code 0 and 2.12 at code 63, still above the 2.0 budget (see below).

## Ring spread still above budget

The passives alone give 1.83. The poly's temperature coefficient (+0.51e-3/K) makes slow_hot the slowest corner, and at the high MIM corner the edge term adds 9% on small cells. The transistors add the last factor of 1.12, mainly in how the input gate delays the slow RC ramp. With 2.06 a binary bank cannot hold top at least 31 MHz, bottom at most 18 MHz and a 3% step all at once, so the first cut keeps the rows' margins (slow top 33 MHz, fast bottom 17.96 MHz) and takes a step near 3.1 to 3.3% at the slow corners, estimated from the ratio and not measured code by code.

## Leaky standard-threshold PMOS at fast_hot

A pfet_01v8 at l = 0.15 leaks about 0.22 uA/um at ff and 125 C, because the model's short-channel bin has a threshold near 0.10 V there (1.2 nA/um at l = 0.2). Every PMOS that is off in power-down is now pfet_01v8_hvt, and the ring parks where the leaky devices see no drain-source voltage.

## Ring parked in phase could restart in its in-phase mode

Parking every stage the same way (all nodes high) risks a symmetric restart, and parking stage 1 alone left low-threshold pull-ups off across the full rail. Each input gate now has its header and footer open in power-down, with a small pull-up on odd stages and a pull-down on even ones. The ring parks at n1 high, n2 low, n3 high, n4 low, n5 high, and only stage 1 disagrees with its input.

## Tuning ratio moved with the MIM corner

The ratio was 3.4 at fast and 3.9 at slow, because a large fixed MIM plate sat beside small bank cells and the edge term scales them differently. The fixed node capacitance is now built from the bank's own 2 x 2 um unit cells, and the ratio stays between 3.71 and 3.89.

## Ring frequency depended on the maximum step

The chirp bench gave 47.8 MHz at a 200 ps maximum step and 46.9 MHz at 20 ps, because ngspice's truncation-error control is loose on these slow RC ramps. The benches use 100 ps (within 0.3% of the 20 ps result). trtol = 1, gear and reltol = 3e-4 were all slower or less accurate.

## Decoupling capacitor wired drain to gate

Rn stayed near 410 ohm whatever the size of the amp_src decoupling. The MOS capacitor had drain and gate swapped (the port order is d g s b), so its gate sat on amp_src. With the gate on vss side fixed, about 80 pF of gate capacitance returns the PMOS signal current, and 30 pF would cost 10% of Rn.

## Reference barely on at slow_cold

With the start-up device returning into nb, the slow_cold operating point settled at 0.3 uA. At -40 C and ss the PMOS threshold is 1.13 V, so tying pb to nb (0.51 V) left the reference barely on. The start-up device now pulls pb to vss.

## Start-up circuit half on in normal operation

The start-up's sense node sat at 1.1 V and injected current into the reference in normal operation, because the sensing NMOS could not sink the 0.5 uA pull-up. It was widened from 2 um to 10 um.

## Frequency runs drifted from uic

Starting the frequency bench with uic left the devices' internal body nodes at 0 V, and the mean of xin drifted by up to 0.1 V. The run now starts from the operating point with every node held by .ic, plus a current source across Lm that vanishes 1 ps after the start. A 200 ps step also moved the mean of xin against 50 ps runs, because the default trtol under-resolves the junction clamping at the negative peaks of xin, so every frequency deck sets trtol = 1 and reltol = 1e-4.

## Amplitude search stuck at slow_hot

The steady-amplitude search stopped at Rn = 63 ohm at slow_hot, because the secant mixed a grid point (2 us of settling) with a state run (14 us). The first step now borrows only the grid's slope, and the interpolation is log-log.

## Reference start time came out negative

The first crossing of 90% in bias_start is the enable spike. The bench now measures settling, the last time the current is outside 10% of its final value.

## State machine outputs unknown from power-up

A copy with the reset gate written as a continuous assignment (rst_n and en) gave 33 unknown outputs in tb_reset. rst_n and en already held their values before any process started, so the flops never saw a reset edge. An always_comb runs once at time zero, after the flops wait, so they see the X to 0 edge. d_cosim sets its inputs that early too.

## Synthesis recoded the state one-hot

Yosys's fsm pass recoded the state register one-hot (a set flop appeared), which would let drive_en and done come from separate flops. The state carries fsm_encoding = "none".

## Whole-circuit deck ran twice

A .tran line together with a run command in .control gave a second transient in batch mode, in which d_cosim reported mismatched input counts. Every deck that uses chirp_ctrl has one transient, started from .control, and no reset or rerun.

## Icarus and unpacked arrays on ports

Icarus 13 did not connect unpacked-array elements used on output ports, which gave 906 false unknowns in tb_reset. The testbench uses separate signals.

## Damping switch too weak at the slow corners

The first damping switch across xin and xout was a lone NMOS (w = 1) of about 800 ohm at typical. The ring-down bench gave a minimum off time of 389 us at typical but 506 us at slow_cold and 592 us at slow_hot, against 400 us. Its on-resistance spread from 490 to 1240 ohm over the corners and rose further over the 1 V swing of a ringing crystal. Wider NMOS alone only moved the miss to fast_cold, where the path became too stiff to damp. A res_high_po_1p41 (l = 1) in series with a w = 6 switch now gives 318 to 351 us over the five corners, and Rn at slow_hot is unchanged (461 ohm).

## Whole-circuit run far over its CPU budget

The plan gave the system bench 4 CPU minutes a corner. The first run used a 50 ps maximum step and a fixed 24 us stop, and its first 3 us took 6.3 minutes, so the whole run would have taken about 50 minutes. About 270 BSIM4 devices (the core, the amplifier and the kit buffers around the state machine) cost about 2.3 ms an iteration, and the step never grows past the maximum while the ring runs. The fix was a 100 ps maximum step (the chirp bench had shown the ring frequency within 0.3% of a 20 ps run at that step), a shorter supply ramp, and a stop 5.2 us after done through ngspice's stop and resume, so no corner simulates past its own chirp. One run at typical then took 23.4 CPU minutes. That is still far above the plan, and it sets CI's wall time, because the five corners run side by side.

Note that linearize pads a stopped run out to the nominal stop time, so the waveform file is written at the simulator's own time points.

## Slow growth after hand-over at the slow corners

In the CI run the motional current 5 us after the driver released had grown by 11.5% at typical, 13% at fast_cold and 9% at fast_hot, but by only 5% at slow_cold and 1.2% at slow_hot. Rn at boost (757 ohm at slow_hot) predicts about 17% in 5 us. The growth is there at every corner, so there is no dead time in the sense of the hand-over fault, but part of the first microseconds seems lost. We have not looked into it yet. The suspects are xin's DC point moving while the feedback resistor is open (a scratch run showed +48 mV over 10 us), and boost's bias settling on a slow corner.

## Bank code for the plot broke the whole-circuit deck

The first complete system run measured every figure and then failed on the line that builds the bank code for the plot, with "ambiguous output redirect". In an ngspice control script a bare `>` is output redirection, not a comparison. The deck compares with `gt`.
