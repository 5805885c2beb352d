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

## Ring spread held up by the MIM's edge, not by the transistors

With the bank's bottom-plate estimate in the schematic, the ring spread 2.12 at code 63 (fast_cold over slow_hot), and both the third-harmonic row (last code at least 9.17 MHz at the slow corners) and the 3% step row needed about 2.0. Widening the stage drivers (XP*x and XN*x at 10, 20 and 30 um) moved code 63's spread only from 2.12 to 2.11 and 2.10, so the transistors were not the cause. The kit's MIM corner moves both the capacitance per area (2.0 fF/um2, plus or minus 11%) and the plate's edge (dw from 0.055 to 0.245 um), and on a 2 x 2 um unit the edge term makes the capacitance corner 1.50 rather than 1.25. With the resistor's 1.34 that alone is 2.0, and the poly's temperature coefficient adds the rest between fast_cold and slow_hot.

The ring's fixed node capacitance is now one 8.45 x 8.45 um plate a node instead of 13 to 18 units, which cut code 63's spread to 2.04 on the schematic and code 0's from 2.00 to 1.84. The bank keeps its 2 x 2 um units, which the binary weights need. The resistor went to l = 10.6 (5.3 kohm) to put slow_hot's last code at 9.40 MHz and fast_cold's at 19.51 MHz, both extracted.

## Chirp step at the slow corners

The step row holds the largest step between the four codes around the 24 MHz crossing at 3% or less. At the slow corners the ring crosses 24 MHz at code 5 to 7, where each code adds the most relative capacitance. Each attempt was run with `signoff sim signoff/naichirp.toml step` (and chirp) at slow_hot and fast_cold.

| Attempt | Change | slow_hot step | fast_cold bottom | slow_hot top |
|---|---|---|---|---|
| 1 | Stage drivers 10, 20, 30 um wide (13 fixed units, bank estimate in the schematic) | about 3.6% at every width | 17.9 to 18.0 MHz | 28.9 to 29.7 MHz |
| 2 | More fixed units and a shorter resistor (15 and 17 units) | 3.16% and 3.09% | 19.95 and 20.58 MHz | 33.9 and 32.5 MHz |
| 3 | One plate a node, bank bits 0 and 1 enlarged, resistor 10.6 um (extracted core) | 3.16% (3.14% at slow_cold) | 19.51 MHz | 29.13 MHz |

The step at a slow corner is about (ratio - 1)/(63 ratio) times 24 MHz over the last code's frequency, so with the last code held at or under 20 MHz at fast_cold by chirp_bottom, and the spread at 2.07, it cannot come below about 3.1% at slow_hot without pushing chirp_top under 28 MHz there. The row stays listed in signoff/pending with its best figure, 3.16% at slow_hot.

## Bank bits short by their own plate wiring

The first drawn bank switched only 0.86 units on bit 0 and 1.88 on bit 1, so code 7 to 8 stepped 1.3 to 1.5 LSB. Each open bit keeps its plate, riser and switch drain (about 1.2 fF at bit 0, more than twice the 0.44 fF plate estimate) in series with the MIM, and that part hardly grows with the bit. The fix was a narrower met2 riser and a short via2 tab, which cut the overhead by a quarter, and then slightly larger units for bit 0 (2.1 um) and bit 1 (2.04 um). Bit 0 now switches 48.8 to 49.4% of bit 1 and code 7 to 8 steps 1.09 to 1.17 LSB. The row bank_lsb_share in signoff/cap_bank.toml holds bit 0 at 48% of bit 1 or more.

## Step bench too coarse at the fast corners

The first step bench used a fixed 100 ps maximum step and read the period over two cycles. At fast_cold, where the ring runs near 110 MHz at code 0, bit 1 alone came out 4.56% against 6.12% at 20 ps. The bench now sets the maximum step to 1/300 of the expected period for each code and reads three periods after two. At slow_hot and fast_cold it agrees with a 20 ps run within 0.05% on every bit.

## Drawn ring 17% slower than its schematic

The first drawing of the ring ran the node wires along one row of five stages, with 16 fF on n1 to n4 and 28 fF on n5 (the return wire), against 3 fF estimated. The extracted ring ran 17% slower than the schematic. The stages are now placed in the order 3, 2, 4, 1, 5, with stages 1 and 2 mirrored, so every node runs about one stage pitch, and each node's fixed capacitor is one plate with a single met4 pad. The node wiring is now 6.9 to 7.5 fF on all five nodes.

## Pair loaded the driver during the chirp

With the pair's PMOS cut off from amp_src while the driver runs, the NMOS still sank 1.87 mA on average from xout, and xout's high level was 1.68 V. Its gate was held at the trip point while xin coupled up with xout. A foot switch on the NMOS (open while hold is high) brought xout back to 1.80 V and vddc's current during the chirp at typical from 2.59 mA to 0.83 mA (chirp bench).

## Replica offset six times too large under mismatch

The first replica had an offset sigma of 5.3 mV against the pair, and gm at hand-over went down to 91% over 12 samples. The kit's mismatch scales with 1/sqrt(w l mult), and mult defaults to 1, so every m= array got the mismatch of one finger. The pair, the replica and their switches now carry mult equal to m, which gives a sigma of 0.8 to 0.9 mV. A 0.7 mV fixed offset came from the replica's foot switch, which had no counterpart in the pair, and the pair's NMOS foot switch now matches it. The xo_bias mirrors still carry m without mult, which overstates their mismatch.

## Driver pull-up weakest at fast_cold

The drawn driver missed its 50 ohm output resistance at fast_cold with a 120 um pull-up (73 ohm on the rising tail). The kit's hvt PMOS is weaker at ff and -40 C than at ss (66 ohm DC against 44 ohm at slow_cold). The pull-up is now 200 um, 44 ohm at fast_cold and 49 ohm at ff, 1.62 V and 125 C (crossing run).

## Layout rule misses met while drawing

Magic and KLayout found: a p-device poly contact 0.20 um from diffusion (needs 0.235 for the p implant), mcon enclosed by 0.045 um at the met1 strip ends, met1 stubs of neighbouring tracks 0.10 um apart at a 0.42 um pitch (now 0.46), via2 closer than 0.1 um to capm as Magic measures it, and implant spacing across the gap between two facing stages (the implants are now joined). Magic also counts met4 over capm as extra capacitance on top of the MIM model's own, 0.73 fF a unit with a full cover, so the plates are now taken up through small pads.

## Maximum step of the whole-circuit run

ngspice forces trtol to 1 in a deck with XSPICE devices, and `set xtrtol` overrides that. Each run below is `signoff sim signoff/naichirp.toml system --corner typical` alone at one setting, on the committed circuit with the extracted core (2026-12-23), with its user CPU time.

| xtrtol | Maximum step | crystal_ua | growth_5us_pct | CPU minutes |
|---|---|---|---|---|
| 7 | 200 ps | 25.87 | 17.26 | 12.0 |
| 7 | 100 ps | 22.98 | 15.72 | 19.8 |
| 7 | 50 ps | 22.91 | 18.23 | 47.5 |
| 5 | 200 ps | 23.71 | 16.05 | 15.4 |
| 4 | 300 ps | 24.79 | 17.17 | 14.6 |
| 3 | 200 ps | 22.97 | 15.59 | 19.8 |
| 3 | 100 ps | 23.07 | 16.18 | 26.9 |
| forced to 1 | 200 ps | 22.72 | 15.45 | 27.8 |

The two xtrtol = 7 runs at 200 and 100 ps ran before bank bits 0 and 1 got their larger units, and the others after. The CI run of commit b42e457 at 100 ps gave 22.66 uA and 15.54%, against 22.91 uA and 18.23% at 50 ps.

The crystal current depends on where the codes fall against the crystal's resonance, so a ring period off by a few tenths of a percent moves it by several percent. At xtrtol = 7 the 200 ps run is 12.6% above the 100 ps run, so 200 ps fails the half-step test. The growth figures of this table were read before release and are not comparable with the later ones (see the crystal current read while the driver still ran).

Once the run used one thread and the merged core (next note), the step was chosen again. Each run below is `signoff sim signoff/naichirp.toml system --corner typical` with the present windows, on the same circuit, up to four at a time on the machine (2026-12-23), with its user CPU time.

| xtrtol | Maximum step | crystal_ua | growth_5us_pct | CPU minutes |
|---|---|---|---|---|
| 7 | 100 ps | 22.01 | 19.23 | 7.4 |
| 7 | 50 ps | 22.78 | 19.42 | 15.1 |
| 7 | 70 ps | 22.74 | 19.43 | 10.4 |
| 7 | 35 ps | 22.81 | 19.42 | 18.6 |
| 3 | 100 ps | 22.53 | 19.26 | 8.3 |
| 3 | 50 ps | 22.62 | 19.42 | 13.6 |

At xtrtol = 7 the 100 ps run is 3.4% under the 50 ps run in crystal current, just outside the half-step test. At xtrtol = 3 and 100 ps the crystal current is within 0.4% of the 50 ps run and growth_5us_pct within 0.8%, at 8.3 CPU minutes. The system bench runs there.

## A spinning second thread and finger-level netlists

Two causes kept the whole-circuit run at 20 to 32 CPU minutes. The system deck, like every deck that naichirp.toml runs (only the drawn cells' own decks set it), never set num_threads, so ngspice ran two OpenMP threads, and the second spun between device loads whether it had work or not. The typical run took 1516 s of CPU for 816 s of wall time. The extracted netlists also carried every finger as its own device, 458 transistors in the core where 129 different ones exist. Below are the same run folder of CI's typical run (commit b42e457, old windows) run with plain ngspice, one at a time, with its user CPU and wall time.

| Threads | Core netlist | CPU (s) | Wall (s) |
|---|---|---|---|
| 2 | Magic's | 1516 | 816 |
| 2, KLU | Magic's | 1341 | 730 |
| 1 | Magic's | 812 | 821 |
| 2 | fingers merged | 619 | 314 |
| 1 | fingers merged | 332 | 339 |

naichirp.toml now sets `num_threads=1` for every simulation through its [spice] init, and `make merged` runs Magic's extraction of each drawn cell (`signoff extract`) and then layout/merge_fingers.py, which turns the fingers that share drain, gate, source, bulk, model and size into one instance with m and mult equal to their count. mult keeps the kit's mismatch scaling, so a merged group draws the mismatch of its whole area, as the amplifier's arrays do. naichirp.toml names the merged netlists in each drawn cell's extracted key, and signoff checks them against the schematic. The drawn cells' own configurations keep Magic's netlists. The ring alone at code 0 gives 97.64 MHz merged against 97.73 MHz unmerged, and the chirp bench at typical gives the same 40.50 and 13.60 MHz in 14 s instead of 48 s.

The planted driver fault used to patch the layout alone, which LVS now refuses before the merged netlist is written. It now makes the same device choice in the schematic and the layout, as a designer picking the wrong flavour would, and powerdown_leakage still catches it (18.9 uA at fast_hot).

## First-order start-up per corner

The estimate is T = t_chirp + 2 Lm/(Rn - Rm) ln(1.17 mA / I_inj), with Lm = 11 mH and Rm = 60 ohm. t_chirp, I_inj (crystal_ua) and growth_5us_pct come from the system bench and Rn at boost from the amp_rn bench, all in the CI run of commit 811851c (`.ci/run` on a clean clone, 2026-12-23). It leaves out the boost release, and it gives way to the start-up model once that exists.

| Corner | Chirp (us) | Crystal current at the chirp's end (uA) | growth_5us_pct | Rn at boost (ohm) | T (us) | Over typical |
|---|---|---|---|---|---|---|
| typical | 12.64 | 22.53 | 19.3 | 855 | 122.0 | 1.00 |
| slow_cold | 17.60 | 18.59 | 17.7 | 781 | 144.0 | 1.18 |
| slow_hot | 18.12 | 19.60 | 16.4 | 756 | 147.4 | 1.21 |
| fast_cold | 8.94 | 34.17 | 19.8 | 869 | 105.1 | 0.86 |
| fast_hot | 9.79 | 31.13 | 14.2 | 761 | 123.5 | 1.01 |

The injected current meets its budget at every corner (at least 15 uA, and 0.83 and 0.87 of typical at slow_cold and slow_hot, against 0.8), up from 14.3 and 12.2 uA in the first cut. The slow corners still come out at 1.18 and 1.21 of typical against the 1.15 target, and most of it is the growth term, 129 us at slow_hot against 109 us at typical, because Rn at boost is 756 ohm there against 855 ohm (R14). The chirp's length adds the rest (18.1 against 12.6 us). With the boost current 20% higher, amp_rn's rn_boost_hi_ohm (800 ohm at slow_hot, 825 at slow_cold, 875 at typical) would give about 1.16 and 1.14, and the fast corners would pass their Rn peak (855 against 869 ohm at fast_cold), which the boost's placement rules out. The estimate stays listed in signoff/pending until the model's start-up rows replace it.

## Crystal current read while the driver still ran

handover_growth came out at 11.38% at slow_hot, and at typical growth_5us_pct was 15.54% at a 100 ps maximum step against 18.23% at 50 ps, while the crystal current agreed within 1.1%. The amplitude seemed to dip for about 0.5 us after release. The cause was the bench, not the hand-over. crystal_ua was read over the last three crystal cycles before drive_en fell, and there the arm also carries the current that the driver forces at the last code's frequency (9.4 MHz at slow_hot) and at its third harmonic (28.2 MHz), about 0.9 uA at slow_hot. Half the peak-to-peak of the sum depends on the phases at that moment, so the reading moved with the step and sat above the crystal's own amplitude by up to 4%. We read the waveforms that CI saved for commit b42e457 (system_waves.txt, every corner) cycle by cycle. Once the driver releases, the amplitude grows from the first cycle at the rate that Rn at boost gives, with no dip, and a fit at the crystal's frequency over the 12 cycles before and after the release differs by 0.5 to 1.8%, in both directions.

Both windows now start at the fall of drive_en (three crystal cycles from there, and the same three cycles 5 us later), where only the crystal's own oscillation is left. The same waveforms then give growth_5us_pct of 19.2% at typical, 17.7% at slow_cold, 16.7% at slow_hot, 19.8% at fast_cold and 13.7% at fast_hot, and crystal_ua between 4.1% lower (slow_hot) and 0.4% higher (fast_hot) than before. At typical the 100 and 50 ps runs of the step table below, which gave 15.72% and 18.23% the old way, give 19.40% and 19.42%.

## Start-up far longer than the first-order estimate

The first model runs gave 236 us at typical, not the 122 us of the first-order estimate above or the 165 us of the plan, and a speedup of only 2.0 to 2.25. The estimate takes the growth at small-signal Rn all the way to 90%. The amplifier's large-signal Rn falls well before that. At typical and boost it is 854 ohm up to 50 uA, 710 ohm at 0.32 mA, 434 ohm at 0.5 mA and 97 ohm at 1.26 mA, because near 1.3 mA the swing at xin and xout approaches the supply and the pair compresses whatever its current. The steady bias reaches 1.29 mA and 90% of it is 1.16 mA, where Rn at boost is only about 40 ohm above Rm. The last stretch of growth, which the model prints as compression_us, therefore takes 116 us at typical and 169 and 185 us at fast_cold and fast_hot, where the boost's own steady amplitude (1.57 and 1.24 mA) sits closest to the steady one (1.31 and 1.05 mA). The run without injection pays the same compression, so the speedup is (382 + 116) / (13 + 107 + 116) at typical and not the 3.5 that the small-signal terms alone would give. The model's figures below are from `signoff sim signoff/naichirp.toml model` at each corner on the circuit of commit 6477181 (2026-12-23). No figure of the model is fitted.

| Corner | Chirp (us) | Injected (uA) | Growth (us) | Compression (us) | Start-up (us) | Without injection (us) | Speedup | Over typical |
|---|---|---|---|---|---|---|---|---|
| typical | 12.7 | 24.2 | 107.2 | 116.5 | 236.5 | 499.0 | 2.11 | 1.00 |
| slow_cold | 17.6 | 18.0 | 128.6 | 79.7 | 226.0 | 509.0 | 2.25 | 0.96 |
| slow_hot | 18.2 | 19.3 | 128.3 | 95.7 | 242.2 | 525.6 | 2.17 | 1.02 |
| fast_cold | 9.0 | 35.8 | 95.3 | 169.3 | 273.6 | 549.3 | 2.01 | 1.16 |
| fast_hot | 9.8 | 30.7 | 107.7 | 185.1 | 302.6 | 605.4 | 2.0005 | 1.28 |

## Start-up spread at the fast corners

The start-up at fast_hot is 1.28 of typical against the 1.25 that the spread row allows, and fast_cold's speedup (2.008) and fast_hot's (2.0005) only just meet 2. Both come from the compression term above. Three attempts were made, each read through the model bench's block simulations at typical, fast_cold and fast_hot.

1. The cycles setting. A longer chirp slows typical more than the fast corners, so the spread falls with N (1.287 at N = 2, 1.279 at N = 4, 1.267 at N = 8, 1.23 at N = 10, 1.195 at N = 16), but the speedup falls with it and fast_cold goes under 2 from N = 8 on (1.99, then 1.95 at N = 10). No setting meets both rows.
2. The boost current 34% higher (xmb in xo_bias from 41 to 55 fingers, 430 uA at typical). The boost's own steady amplitude rises (fast_hot 1.24 to 1.29 mA) and the spread comes to 1.238 at N = 4. fast_cold passes its Rn peak, small-signal Rn at boost falls from 867 to 853 ohm, and its speedup drops to 1.974.
3. The boost current 17% higher (48 fingers). Spread 1.259 at N = 4 and 1.245 at N = 8, fast_cold's speedup 1.985 and 1.970.

With a boost bias set by a constant-gm reference, the fast corners trade the spread against the speedup, and no boost level or cycles setting meets both. The way out is more injected current or less compression. Driving xin in antiphase during the chirp would double the injected current and take about 3 time constants (80 us) off every corner, and a pair that keeps its Rn further up in amplitude at boost would cut the compression at the fast corners. Both are changes of the architecture. The design keeps 41 boost fingers and N = 4, where speedup is met at every corner, and startup_spread_high stays listed in signoff/pending at 1.28. The amplitude regulator (below) later took the compression away, and with 82 boost fingers the spread is 1.202 (Amplitude regulator, Level, boost and start-up over the corners).

## Seeded noise in ngspice lost its growth at every breakpoint

The test of the model's noise start runs an ideal negative-resistance RLC from a seeded trrandom source. At first the ensemble's mean square came out at 0.08 of the formula after 30 us. Two things were wrong. All the trrandom sources of one run were strongly correlated (-0.84 between two circuits' currents), so 32 circuits in one deck were one sample. And the source's value steps every 1 ns set a breakpoint there, after which ngspice takes a first-order step, whose damping at 24 MHz and a 1 ns step cut the growth rate from 1.0e5 to 3.8e4 per second in a run started from an initial current. The test now draws each sample in its own run (setseed in a loop of the control block) and uses a 2 MHz stand-in for the crystal with a 0.5 ns maximum step and a 10 ns hold. It then agrees with the formula within 20% over 32 runs (1.196 of it).

## Rn grid and driver impedance under large drive

Two measurement traps in the block simulations. A forced arm current switched on at full amplitude leaves a net charge that drains through the 300 kohm feedback resistor for microseconds and shifts xin's DC point, so Rn at 0.3 to 0.8 mA read about 1% off after 2.5 us. The grid now runs one amplifier a bias level and steps the amplitude up, each step ramped over whole cycles from the settled point of the one before. The driver's Thevenin impedance read about 4 ohm off with one test-current phase, because a switching driver mixes a term in the conjugate of the test current into the result. Two test currents in quadrature, averaged, remove it. Also, at slow_cold ngspice stopped on a BSIM4 parameter check of xo_bias's l = 20 start-up device, so the block decks set ng_nomodcheck, as signoff's own decks do.

## Boost time, restart and cycles setting before the regulator

The boost time is one datasheet constant. With boost held, the slowest corner reaches 90% at 302.6 us (fast_hot, table above), and 10% for the host's timer gives 333 us, rounded up to 335 us (BOOST_TIME in model/startup.py). Every corner is above 90% before that, so the injected start-up with boost released at 335 us equals the one with boost held. The run without injection keeps boost until its own 90%.

The restart case (`make restart`, outside CI) starts the chirp with the crystal still ringing at 2 uA, the current that the minimum off time leaves (ringdown bench), at 16 phases. The worst phase adds 2 to 3 us:

| Corner | From rest (us) | Restart, best phase (us) | Restart, worst phase (us) | Injected at the worst phase (uA) |
|---|---|---|---|---|
| typical | 236.5 | 234.4 | 238.7 | 22.3 |
| slow_cold | 226.0 | 223.0 | 229.3 | 16.2 |
| slow_hot | 242.2 | 239.3 | 245.4 | 17.4 |
| fast_cold | 273.6 | 272.1 | 275.1 | 33.9 |
| fast_hot | 302.6 | 300.7 | 304.7 | 28.8 |

The worst restart at fast_hot (304.7 us) stays inside the boost time. The cycles sweep at typical (`make cycles`, doc/cycles.md) gives the shortest start-up at cycles = 1 (N = 4, 236.5 us), with N = 6 (237.1 us) and N = 2 (239.4 us) close behind. Above N = 8 the chirp lengthens faster than the injected current grows.

## Whole start-up on transistors against the model

`make transistor_startup` ran the whole circuit at typical from power-up to 160 us with boost held (N = 4, 200 ps maximum step), on commit a0d18b2 with the regulator, 2026-12-24, in 27.7 minutes on one core. The motional current, read as its peak in each 24 MHz period, stays above 90% of the model's steady amplitude (0.437 mA) from 95.5 us after rst_n rises. The model, from the block runs of the same command, gives 93.5 us from en, 2.1% sooner, within the 10% that the review asks (R36). The run before the regulator (commit 7163667) gave 247.6 us on transistors against 236.5 us in the model. The plot is doc/startup_transistors.png (bench/plot_startup.py). Its model curve comes from the same run's block figures, with boost released at 160 us.

![Whole start-up, transistors and model](startup_transistors.png)

## Driver pull-up short of margin at ff, 1.62 V and 125 C

The drawn driver's configuration judged its output resistance at typical, slow_hot and fast_cold only, but the crossing runs put its weakest case at ff, 1.62 V and 125 C, with 49.4 ohm against the 50 ohm budget. The rising edge sets it there. The kit's hvt PMOS is weaker at ff than at tt, and the low supply and the heat take off the rest. A 200 um pull-up in triode at 0.1 V reads 45 ohm DC at that corner and 40 ohm at fast_cold, against 21 ohm at typical. The configuration now also runs slow_cold, fast_hot and that crossing (fast_hot_low_vdd), and holds every corner to 45 ohm, 10% under the budget. We widened the pull-up from 40 to 48 fingers of 5 um (240 um), and its turn-off device from five to six fingers of 4 um to keep the taper.

The figures below come from `signoff sim signoff/inj_driver.toml driver_rout` at the six corners, on the extracted driver before and after the change.

| Corner | Before (ohm) | After (ohm) | Edge that sets it after |
|---|---|---|---|
| typical | 22.94 | 22.67 | falling |
| slow_cold | 31.91 | 26.84 | rising |
| slow_hot | 34.50 | 34.56 | falling |
| fast_cold | 44.38 | 37.21 | rising |
| fast_hot | 37.28 | 31.31 | rising |
| fast_hot_low_vdd | 49.36 | 41.49 | rising |

The driver's input is unchanged, so the divider sees the same load. Before and after, powerdown_leakage at fast_hot went from 0.0538 to 0.0547 uA (leakage bench), and the chirp bench's figures moved by 0.4% or less:

| Chirp figure | Before | After |
|---|---|---|
| top_mhz, typical | 40.50 | 40.64 |
| top_mhz, slow_hot | 29.13 | 29.15 |
| bottom_mhz, typical | 13.60 | 13.60 |
| bottom_mhz, fast_cold | 19.51 | 19.53 |
| vddc_chirp_ua, typical | 825.7 | 829.3 |

The step bench has no driver, and chirp_step at slow_hot stays at 3.16%.

## Bias start-up bench passed a dead reference

bias_start took the settling time as the last time the reference current was outside 10% of its final value. With the start-up device removed, the reference stays at its zero-current point, the final value is leakage, nothing is ever outside 10% of it, and start_us read near zero, so bias_startup passed a reference that never started. The bench now gives no start_us, and fails, when the final current is under 5 uA (half the design's 10 uA). tests/test_bias_start.py runs the bench at typical on xo_bias as designed and with its start-up device xms3 removed, and the second must fail.

## Amplitude regulator

The amplifier's own steady amplitude sits at the swing limit (1.05 to 1.35 mA of motional current), where the pair's large-signal Rn has collapsed, so the last stretch of growth to 90% took 80 to 185 us of a 226 to 303 us start-up (Start-up far longer than the first-order estimate). xo_alc holds the amplitude near 0.4 mA instead, below that compression, and the boost then goes up for the slow corners (82 fingers in xo_bias, 493 uA at typical).

### First regulator

The first xo_alc compared v(xin) - 0.16 v(xout) with the threshold step between a standard and a low-threshold nfet, and above it shunted amp_src to ground through a diode-loaded filter. It met every row (start-up 93.5 to 112.4 us, spread 1.202, CI run of commit a0d18b2), but the fourth review round showed three faults in it. The level rested on the step between two flavours, whose global thresholds move independently (R37): the low-threshold nfet alone at plus and minus 3 sigma moved the level to 0.339 and 0.513 mA at typical. The filter's diode put 300 to 840 kohm in series with its 200 kohm, so the pole sat at 1.5 to 3.4 us (R38). The shunt burned 138 of the amplifier's 160 uA, so steady power was 305 uW (R39). It was rebuilt to the plan's rules.

### How the level is set

The arm current is sensed through Cc (0.40 pF) from xin and 0.16 Cc from xout into two matched 4.9 kohm poly resistors (w Cc Rs = 0.30), the inputs of a degenerated pair. The xout branch takes C0's share of the arm current out of the sense, as in the first regulator, so the sense follows the arm current whatever the pair's gain. Each resistor has 1.1 pF across it (w Cs Rs = 0.8, below). The pair runs at 4.5 uA a side in weak inversion, so its 1/gm is a ratio of the reference's resistor, into 150 kohm loads, and reaches 158 to 197 mV of swing at the comparison pair at the threshold (alc_threshold). The comparison pair (one flavour, 4 um2 a device) sees the swing through 0.3 pF couplings, its gates biased from d2 and from cmb, 235 mV lower at typical. That threshold is a PTAT copy and the VGS of a weak-inversion diode over a poly resistor, both dropped across one poly resistor, so it is made of ratios. Above the threshold the comparison current, mirrored 16 times, beats a fixed 2.35 uA offset taken from the filter node. The node's 1.0 pF and 350 kohm set the filter (0.32 to 0.56 us, alc_filter). The filter node drives one side of an nfet pair whose tail is the reference's copy and whose other side feeds xo_bias's amplifier diode, so above the level the copy is steered away and the amplifier's own current falls. Nothing is shunted. The floor is 2.5 fingers on the reference's diode pb, which the control never touches, so the threshold does not move with the control (amp_rn, dth_move_pct under 1e-8%).

Under each flavour's global threshold at plus and minus 3 sigma, the threshold in arm current moves by 1.40% at most (alc_threshold_global at typical, limit 5%, CI run of commit 7673c3b).

### Sense made partly capacitive

With Rs alone the level followed 1/R of the poly and the MIM share of the load against the crystal's fixed C0: 0.85 to 0.88 of typical at the slow corners and 1.23 to 1.25 at the fast ones (amp_loop, signoff sim on commit fc4502e). The start-up then reached 125.7 us at fast_hot against 91.3 us at typical (startup bench, same commit), a spread of 1.38, with compression_us at 28 us, because the pair compresses more on the way to a higher level. A capacitor across each sense resistor with w Cs Rs = 0.8 takes part of the sense from a ratio of MIM capacitors instead, and the level moved to 0.96 to 1.12 of typical in a first run. The sense falls by 0.78 at typical, so the gain was raised (loads 110 to 150 kohm, degeneration 2.6 to 1.3 kohm), since with the lower swing the comparison's knee softened and the amplifier current fell 4.1% at 0.7 of the level at slow_hot. With both changes the start-up is 88.5, 105.5 and 109.8 us at typical, slow_hot and fast_hot (spread 1.240), and the level 0.380 to 0.421 mA over the five corners (signoff sim on commit 1849e19).

### Loop, droop and a limit cycle

The loop is proportional. The settled level sits well above the amplitude at which the control first moves, because the comparison's average current rises only gently with amplitude near the level and the steering needs about 7 nUT of filter voltage to take the boost current down by 96%. The plan asks for 5%. Three settings were run:

| Setting | Droop | Loop |
|---|---|---|
| Reference 20 nUT over the filter's base, no offset | the amplifier current fell from 126 to 17 uA between 0.45 and 0.50 mA in a static sweep at typical, about 11% | stable |
| Offset current, 1.6 V across Rf | alc_threshold's 2% point 7.8% under the steady level at typical | limit cycle at slow_hot, the amplifier current swinging 17 to 28 uA at 118 kHz with the amplitude within 0.2% |
| Offset current, 3.3 V across Rf | not measured | the same limit cycle at slow_hot |
| Offset current, 0.82 V across Rf (built) | 21 to 38% in amp_loop (its growth with boost), 13 to 20% against alc_threshold at steady bias | stable at every corner, loop_overshoot_pct 0.2% |

The limit cycle comes from a pole the plan's loop analysis leaves out: when the pair's current changes, xin's mean follows through Rf on 12 pF (about 3.6 us), and the pair's gain with it. A steeper regulator puts its crossover where that pole and the filter together give 180 degrees. Integral action with its zero below that pole would remove the droop, but it is not built, and signoff/pending lists regulator_droop with these figures. The ready flag, when built, compares against the same amplified sense, so the droop bears on where it is placed.

Below 0.7 of the level the regulator leaves the amplifier alone. amp_loop reads the fall of the amplifier's current where the start-up first reaches 0.7 of the level against its value early in the growth (knee_fall_pct). At every corner it is zero or negative: the current rises by up to 2.4% (slow_cold) because amp_src falls with amplitude and the mirror's output resistance gives more current, which the regulator does not cause.

### Regulator floor

The floor must sit under 0.6 of the smallest regulated pair current, so that the regulated point never lands on it, and its small-signal Rn must stay above Rm, so that a detector fault only slows the oscillator. Three floors were run:

| Floor on pb | Rn at the floor, slow_hot | Pair over floor, typical |
|---|---|---|
| 2 fingers | 40.2 ohm | 2.03 |
| 2.5 fingers (built) | 49.0 ohm | 1.74 |
| 3 fingers | 61.3 ohm | 1.38 |

(amp_rn and amp_loop with signoff sim, 2 fingers on commit 3b2eb55, 2.5 on fc4502e, 3 in a scratch copy of fc4502e.) At the level the pair's large-signal Gm is only 0.6 to 0.7 of its small-signal gm at the slow corners, less compressed than the plan assumed, so no floor meets both rows there. The built floor meets the ratio everywhere and misses Rm at slow_hot and slow_cold, where a regulator stuck at its limit still leaves about 50 ohm, so the oscillator would not start. signoff/pending lists regulator_floor_rn.

### Rn grid hold

The model's grid holds each amplitude for five of alc_filter's measured time constants, run at the same corner, and at least 3 us. With the time constant alone (about 2 us of hold at typical) the grid point at 0.398 mA read 51.6 ohm at boost against 34.2 ohm with 5 us, because the loop settles more slowly than its filter, through xin's mean, about 1 to 1.5 us at typical (startup bench at typical, commit 3b2eb55). The grid also takes forty points a decade from 0.25 to 0.63 mA, because the knee is only a few percent wide. The frequency bench settles each later step for the same hold.

### Boost release in amp_loop

amp_loop releases boost at 190 us and ends at 290 us. With the release at 160 us, fast_hot reached its level only near 145 us and the window before the release still moved by 1.3%, so the locked amplitude_stability row got no figure there.

### Whole start-up on transistors

make transistor_startup on commit 7673c3b reaches 90% at 89.7 us at typical, against 88.5 us in the model, 1.3% apart (the plan asks for 10%). On commit fc4502e, before the sense was made partly capacitive, it gave 94.0 against 91.3 us.

### Level over supply and temperature

The frequency bench finds the steady level at 1.62 and 1.98 V and -40 and 125 C at tt, ss and ff. It moves by 4.1% at tt (0.387 to 0.403 mA), 3.0% at ss and 5.6% at ff, within the plan's 10% at each process (CI run of commit 7673c3b). make crossings was last run on commit fc4502e, before the sense was made partly capacitive, so doc/crossings.md describes that circuit.

### Planted faults of the regulator

The regulator's faults are aimed at the short benches. In the faults check of the CI run of commit 7673c3b, the steering pair's gates swapped leaves the amplifier on its floor at rest, and negative_resistance catches it (50.6 to 98.3 ohm). The filter capacitor drawn 60 um square moves the pole out about sixfold, and alc_filter_tau catches it (2.04 to 3.43 us). The sense's second coupling taken from xin instead of xout raises the threshold to 0.547 to 0.625 mA, and regulator_threshold_level catches it. The threshold's VGS follower entered as a low-threshold nfet raises the threshold by 17% but stays inside that row's band, so it is a listed miss. The band, 0.27 to 0.5 mA of arm current, follows from the steady rows and the loop's droop. The first regulator's two faults ran amp_loop at five corners each, about 20 CPU minutes of CI.

### Frequency bench search under the regulator

With the regulator in the frequency bench, the search for the amplitude where Rn meets Rm failed at 1.62 V and -40 C: Rn falls from about 400 ohm to -5 ohm within a few percent of amplitude, where the regulator has cut the pair, and the secant steps on that flat negative stretch jumped to zero amplitude. The search now keeps a bracket, replaces a step that would leave its middle 80% by the bracket's geometric middle, halves the far end's distance from Rm when the same end moves twice (Illinois), and ends once Rn is within 10 ohm of Rm or the bracket is narrower than 1% of amplitude. 10 ohm of Rn - Rm moves the amplitude by 0.3% over the 6 us frequency run, and the free-running regulator there acts on what is left in any case. The grid now reaches down to 0.1 mA.

## One startup bench

The system and model benches each ran the ring sweep and the driver's block run at every corner, about 3.3 CPU minutes of repeated work a corner. The startup bench (bench/startup.py) now runs the block simulations once, in two threads, with the whole circuit in a third beside them. It then prints the model's figures at the recommended setting, the whole circuit's to the chirp's end and the model's short chirp against it (agreement_pct). At typical it took 13.4 CPU minutes (user 793 s, `signoff sim signoff/naichirp.toml startup --corner typical`, 8.9 minutes of wall time with other runs on the machine), and every figure came out as the two benches gave it (startup_us 93.482, crystal_ua 22.477, agreement_pct 7.47, growth_5us_pct 19.75). The long transistor run of `make transistor_startup` is the bench full_startup (bench/startup.py --full), so that two benches are not both called startup. The whole circuit's chirp length is printed as circuit_chirp_us, beside the model's chirp_us.

Two cheaper ring sweeps were tried at typical and not taken, because each moves the model's input by more than the few CPU minutes are worth. One divided period a code instead of two (with 10% margin on the dwell) took 150 s against 178 s and moved the ring frequency by up to 0.25% (code 23). Leaving the amplifier, regulator and crystal off the driver took 137 s and moved it by up to 0.30% (code 5).

## Model fault that crashed the model

The first candidate for a circuit fault that moves the model exchanged boost and boostb on the boost fingers' transmission gate and clamp. The fingers then run at steady bias and not at boost, so the amplifier with boost held (27 fingers) levels off at 0.4376 mA, under 90% of the steady curve's 0.4932 mA. The model found no 90% within 5 ms with boost held and the bench gave no figure at all, which is no catch. The planted fault (boost_switch_from_vdda) takes the transmission gate's far side from vdda instead of pb, as in the clamp line beside it, so pbb sits at vdda at either level and the fingers never conduct, with the steady bias and the reference unchanged. The model's start-up at typical then rises from 93.5 to 147.0 us, with Rn at boost 574 ohm against 870 (model bench at typical on commit 9dbd4e8, the same model code as the startup bench), and to 147.7 us in the faults check of the CI run of commit 0602568. The row it fails, startup_budget, holds the start-up at typical to the plan's 110 us, so the faults check reruns one startup run. Note that the bench still gives no figure when a fault keeps the run with boost held from reaching 90%.

## Chirp bench shortened

The chirp bench ran 530 ns to fit two divided periods at code 63 in the worst phase at the slow corners. It now stops 1 ns after the first whole code-63 period that begins after its 185 ns settle, through ngspice's stop and resume, and reads bottom_mhz from that one period. top_mhz is unchanged. Against the old deck, bottom_mhz moved by 0.003 to 0.035% at four corners and by -0.30% at fast_cold, whose code-63 period jitters by about 0.2% from one period to the next at the 100 ps step, and by at most 0.054% over three fixed-seed samples at each of slow_hot and fast_cold (`signoff sim signoff/naichirp.toml chirp` at each corner, old and new deck). The period now closes for any code-63 frequency above 5.8 MHz, where the old deck needed about 8.7 MHz in the worst phase. A run takes 38% less ngspice CPU, about 11 s against 18 s. Every resume checks the time first, because a resume after the analysis has ended starts it again from zero. vddc_chirp_ua, a figure of the crossing table only, is now averaged from enable to the run's end (981 uA at typical, against 832 uA over the old 530 ns window), so it weighs code 0 more than before.

## CI over its CPU budget after the merge

The first CI run with the startup bench (commit 8f59587, `.ci/run` on a clean clone) was green but took 179.4 CPU minutes against 170, 33.1 minutes of wall time on 8 cores. The merge had saved about 3 CPU minutes a corner, and the planted boost fault adds one startup run (about 13 minutes). Three changes followed.

KLU. Each deck of that CI run was run again alone with plain ngspice, with and without `.option klu`, two to eight at a time on the machine, and timed with /usr/bin/time:

| Deck | CPU, default solver (s) | CPU, KLU (s) | Change |
|---|---|---|---|
| Ring sweep, typical | 244 | 211 | -14% |
| Whole circuit, typical | 603 | 548 | -9% |
| amp_loop, typical | 133 | 124 | -7% |
| chirp, typical | 8.9 | 8.0 | -10% |
| chirp, fast_cold sample 1 | 15.9 | 14.4 | -10% |
| power, typical | 68.7 | 60.3 | -12% |
| step, typical | 42.6 | 40.9 | -4% |

The whole circuit gave crystal_ua 22.488 against 22.477 uA and growth_5us_pct 19.769 against 19.754%. The ring sweep, the whole circuit, amp_loop and the chirp bench now select KLU. The driver's block deck stopped with it at typical (timestep too small at 83 ns, at the enable inverter of one driver copy), so it keeps the default solver, as does the noise deck, which KLU breaks. With KLU the startup bench ran at all five corners and the chirp bench over its 48 mismatch samples. The model's figures moved by 0.5% at most: injected_ua 24.04 against 24.16 uA and startup_us 93.61 against 93.48 us at typical, and 112.57 against 112.37 us at fast_hot (`signoff sim signoff/naichirp.toml startup` at the five corners).

amp_loop stops at 260 us instead of 290 us. CI's five runs cut at 250 us gave every figure within 0.15% of the whole run, and at 230 us slow_hot no longer counted as settled, so 260 us leaves 30 us of margin over the last corner to settle. en and hold are tied through 1 kohm instead of through kit buffers, as in the model's decks, because they never switch. At typical it took 110 s of CPU with the same figures to the printed digits (steady_ma 0.43019 mA, overshoot_pct 10.811, `signoff sim signoff/naichirp.toml amp_loop`).

The startup bench ran three ngspice processes at a time, so that the five corners put about fifteen runs on 8 cores at the start of CI. The block runs now go one after another beside the whole circuit, which takes longer than all of them together.

## Start-up spread at ff, 1.62 V and 125 C

The startup bench ran only at the five sign-off corners, where ff sits at 1.98 V. At the crossings of tt, ss and ff with the ends of supply and temperature (`make startup_crossings`, on the circuit of commit b1b42d1), ff at 1.62 V and 125 C took 121.0 us, 1.367 of typical's 88.5 us, and ff at 1.8 V and 125 C 115.3 us (1.303). Every other crossing stayed within 0.93 to 1.24, fast_hot's 1.240 the closest to the limit.

The cause was the pair's PMOS. With the regulator held at rest, Rn at boost at ff and 125 C is the same at 1.62 and 1.98 V: 735 ohm small-signal, 428 ohm at 0.32 mA and 334 ohm at 0.40 mA, against 873, 704 and 554 ohm at typical (a scratch copy of the Rn grid with the regulator's hold high). So the fall is the pair's own, and the supply only moves the level (0.443 mA at 1.62 V) and the injected current. A self-biased inverter's device stays saturated only while the swing is under about half its threshold, and the low-threshold PMOS has its lowest threshold at ff and 125 C, where the pair's stack (amp_src) is 0.90 V against 1.13 V at typical. The same grid with a standard-threshold PMOS kept 862 ohm small-signal and 620 ohm at 0.32 mA at fast_hot, but put amp_src at 1.48 V, which leaves the mirror no room at 1.62 V.

A quarter less boost current (60 fingers instead of 82) left Rn at 0.32 mA at fast_hot where it was (430 ohm). The other attempts were read through the model, with the Rn grid and the noise run again on the changed amplifier and with the ring and driver figures of the run above:

| Change | Typical (us) | ff, 1.62 V, 125 C (us) | Over typical | Why not taken |
|---|---|---|---|---|
| Pair's PMOS well on vdda | 90.4 | 109.3 | 1.209 | At steady bias the pair then needs only 20.2 uA at the level at fast_hot, 1.15 times the floor (amp_loop), under regulator_floor_ratio's 1.5 |
| The same with 50% more decoupling on amp_src | 87.3 | 109.0 | 1.248 | It speeds up typical as much as the crossing |
| The same with a standard-threshold NMOS | 89.3 | 104.7 | 1.172 | It raises the stack at slow_cold, where the grid's small-signal Rn at steady bias falls to 419 ohm |
| Well on vdda at boost only, each bias level's well tied ideally | 90.8 | 108.7 | 1.197 | Built, with switches |

The built circuit switches the PMOS well between vdda at boost and pair_src at steady bias. The reverse bias lifts its threshold by 0.13 V at typical and most where the stack is lowest, so the ff corners gain most. At steady bias nothing changes, so the regulated pair current, the floor ratio and the steady rows keep their values. Rn at boost falls by 3 to 4% at tt and ss (875 to 844 ohm at typical, amp_rn), because amp_src's decoupling is 83 ohm at 24 MHz and with the well on vdda the PMOS's body term degenerates it as well (an .ac run with the well at pair_src plus 0.575 V gave 863 ohm). That slows typical by 1.8 us, which the ratio needs anyway. The replica's well sits on vdda too, since it runs during the chirp at boost. On the built circuit `make startup_crossings` (commit c5b3317) gives 90.3 us at typical and 107.9 us at ff, 1.62 V and 125 C (1.194), and 0.928 to 1.194 of typical over every crossing (doc/startup_crossings.md). The whole start-up on transistors takes 92.7 and 109.6 us at those two corners (1.182, full_startup on the circuit of commit 49f3225).

With the well switched, the Rn grid's operating point at ss and -40 C converged only through ngspice's transient fallback, which the block runs refuse. The grid's steady copy alone fails the same way on the circuit before the change, so the fault was in the deck's convergence, not in the switch. The Rn and noise decks now set rshunt to 1e14 ohm (10 fA a volt), and both converge by gmin stepping.

## CI over its CPU budget again

The CI run of commit 2d20fa4 took 173.5 CPU minutes against 170, where the run of 3bab5c1 had taken 164.2. The benches and the figures were the same in both runs, so the two runs differ by about 6% on this machine alone. signoff/pending lists ci_cpu_budget with the figures.

Two scratch runs read where the CPU goes. Both were run with nothing else on the machine. The startup bench at typical took 775 CPU seconds (signoff sim on 2d20fa4). About 470 s of that is its whole-circuit run, 172 s the ring sweep and 103 s the Rn grid. Sixteen copies of a 2 us ring deck on 8 cores took 61 s of CPU each, against 56 s for one copy alone. So the extra processes of the startup bench cost some CPU, but far less than the doubled wall times in CI's logs suggest. ngspice's "Total analysis time" is wall time, not CPU time.

Nothing has been trimmed yet. Leaving the amplifier, regulator and crystal off the ring sweep's deck took 14% off that deck, but it moved single codes by up to 0.19%, like the cheaper sweeps of the section One startup bench.
