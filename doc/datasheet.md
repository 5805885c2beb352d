# naichirp datasheet

naichirp is a 24 MHz Pierce crystal oscillator for SKY130 that starts the crystal with a chirp before its amplifier takes over. An untrimmed ring oscillator sweeps down through the crystal's resonance and a three-state driver puts the sweep on xout, and a Pierce stage at a boosted bias then grows the oscillation from the injected current. An amplitude regulator holds the motional current near 0.38 to 0.42 mA, below the pair's compression. It runs from 1.62 to 1.98 V over -40 to 125 C on the 1.8 V devices, with the 6 pF load on chip and no per-part trim.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | Amplifier and reference, 1.62 to 1.98 V |
| vddc | supply | Ring, bank, divider and driver (the chirp core) |
| vddd | supply | State machine |
| vss | ground | Common ground |
| xin, xout | analog | Crystal terminals. xout is also the injection node |
| rst_n | input | Power-on reset from the chip, active low |
| en | input | Start-up begins on its rising edge. Low powers everything down |
| boost | input | High raises the amplifier bias to its start-up level and puts the pair's PMOS well on vdda. Asserted with en and released 160 us later |
| cycles[2:0] | input | Divided-ring cycles per bank code, N = 2 (cycles + 1), so 2 to 16 |
| done | output | High once the chirp has ended and the ring is off |

The three supplies are tied together on the chip. They are separate pins so that the testbenches can measure each block's current. en and boost must come from registered, glitch-free outputs of the power manager. cycles is sampled once as the chirp starts, so it must be settled before en rises.

## Operation

| State | en | rst_n | boost | done | Chirp core | Amplifier |
|---|---|---|---|---|---|---|
| Power-down | low | any | low | low | Off, leakage only, driver in high impedance | Off, regulator off, damping path across xin and xout |
| Chirp | high | high | high | low | Ring runs, bank code steps from 0 to 63 with N cycles at each, driver holds xout rail to rail | Boost bias, pair cut off, feedback resistor open, replica holds xin at the pair's trip point, regulator's filter held at no action |
| Growth | high | high | high | high | Ring stopped, driver in high impedance | Boost bias, feedback resistor closed, motional current grows from the injected amplitude until the regulator takes the amplifier's current down near its level |
| Steady | high | high | low | high | Off | Steady bias, the regulator holds the amplitude at its level |

rst_n low with en high holds the power-down state as well. If en falls at any time, every block returns to power-down asynchronously.

A wake at typical runs as follows. en and boost rise together while rst_n is already high. The reference biases the amplifier within half a microsecond, and the ring starts at once. The state machine leaves reset two divided-clock cycles later, holds code 0 (the highest frequency) for N cycles and then steps the code up to 63, so the chirp sweeps down through the crystal's resonance. After code 63 it raises done, which releases the driver, closes the feedback resistor and stops the ring. At typical with the recommended setting this happens about 13 us after en. The amplifier then grows the motional current, which stays above 90% of its steady amplitude from 90.3 us on. Near 0.39 mA the regulator takes the amplifier's current down, and the amplitude peaks about 2% over its steady level and settles. The host lowers boost at 160 us and the amplitude settles at the regulated 0.381 mA. Note that done only marks the end of the chirp. It does not say that the crystal has reached its amplitude.

### Start-up time

Start-up time is the time from the rising edge of en until the crystal's motional current stays above 90% of its steady amplitude, the steady amplitude being the one reached with boost low.

### Boost time

boost must be released 160 us after en rises, at every corner. The IP gives the host no amplitude flag, and the host cannot tell which corner a part sits at, so one fixed time serves all of them. With boost held the slowest of the five sign-off corners reaches 90% at 107.2 us (slow_cold), and the slowest crossing of the supply and temperature ranges at 107.9 us (ff, 1.62 V, 125 C), both in the model (make startup_crossings on commit c5b3317). So 160 us leaves 48% for the host's timer. The amplitude loop bench (amp_loop) releases boost later, at 190 us, because its own start from 22 uA without a chirp reaches the level at fast_hot only near 145 us. The start-up time with boost released at 160 us is the same as with boost held. Holding boost longer holds the amplitude about 1.8% above its steady level (0.388 against 0.381 mA at typical, amp_loop). The regulator takes the boost current down, so holding boost costs little current once the level is reached.

### Start-up energy

From en to the start-up time the IP draws about 111 nJ at typical: the chirp core's current over the chirp (0.81 mA for 12.6 us on vddc) and vdda at boost over the whole start-up (0.55 mA for 93 us: reference, amplifier and regulator). Over the corners it is 82 nJ (slow_cold, 1.62 V) to 205 nJ (fast_hot, 1.98 V). These are estimates from the figures of the CI run of commit a0d18b2, with the first regulator, and were not redone for the rebuilt one (the whole-circuit run for the chirp, amp_rn for the boost currents, the model for the times). They take vdda at its boost value until the start-up time, a little over what it draws once the regulator acts, and leave out the state machine's vddd.

### Minimum off time

en must stay low for at least 0.4 ms between wakes. While en is low a damping path (a poly resistor behind a switch) across xin and xout empties the crystal, and a crystal at 0.525 mA (the most that the regulated level may be at any corner) falls to 2 uA in 268 to 291 us over the five corners (ring-down bench, CI run of commit a0d18b2, schematic amplifier). A wake that comes earlier meets a crystal still ringing at an unknown phase.

### Cycles setting

The recommended setting is cycles = 1, which gives N = 4 divided-ring cycles per code. In the model's sweep at typical with the first regulator it gave the shortest start-up, 93.5 us, against 96.1 us at N = 2 and 94.4 us at N = 6. The sweep was not rerun with the rebuilt regulator. Longer dwells inject more current but lengthen the chirp by more than they save in growth. The whole sweep, every setting at typical, is in [cycles.md](cycles.md), which `make cycles` writes.

![Start-up with and without injection at the five corners](startup_corners.png)

The plot above shows the model's motional-current amplitude at the five corners, from the rising edge of en. The solid curves use the recommended setting and release boost at 160 us. The dashed curves start from the amplifier's own noise with no chirp and hold boost until their own 90%. The dots mark the start-up time of each curve. The chirp raises the current to 18 to 36 uA within the first 9 to 18 us. Growing from noise to the same current at the small-signal Rn at boost takes the amplifier about 270 to 310 us. `make model_plots` draws this plot and the two below from the startup bench's block runs at each corner (bench/plot_model.py). The ones shown were drawn from the block runs of make startup_crossings on commit c5b3317.

## Crystal

The IP is characterised with the crystal below, a bench model of a 24 MHz part. Every figure in this datasheet holds for it. A crystal with a larger Rm or C0 starts more slowly and has not been characterised.

| Parameter | Requirement |
|---|---|
| Motional inductance Lm | 11 mH |
| Motional capacitance Cm | 4 fF |
| Motional resistance Rm | 60 ohm |
| Shunt capacitance C0 | 2 pF |
| Series resonance | 23.9935 MHz |
| Load capacitance | 6 pF, on chip (two 12 pF MIM capacitors, one from each of xin and xout to vss). No external load capacitors |
| Resonance with the 6 pF load | 23.9995 MHz |
| Drive level at steady amplitude | 4.4 uW at typical (0.381 mA), 5.3 uW at most (fast_hot, 0.422 mA) |
| Drive level at the start-up's peak | 5.8 uW at most (fast_hot, 0.441 mA, 4.7% over its level) |
| Drive level with boost held | 5.8 uW at most (fast_hot, 0.440 mA) |

The crystal must be rated for 10 uW or more. The drive levels are Rm I^2 / 2 with the amplitudes of the amplitude loop bench (amp_loop, signoff sim on the circuit of commit 49f3225).

Every figure assumes no capacitance on xin and xout beyond the on-chip load and the crystal's C0. Pad, package and board capacitance adds to the load, lowers the negative resistance and has not been characterised.

## Characteristics

The start-up figures come from `make startup_crossings` on commit c5b3317 and the amplitude regulation figures from `signoff sim` runs of the same benches that CI runs, on the circuit of commit 49f3225 (2026-12-24), read from signoff's tables and the benches' logs. In the last table the rows redone on that circuit name 49f3225 (signoff sim) or c5b3317 (make startup_crossings), and the others are still those of the CI run of commit a0d18b2, or of 7673c3b where they say so. Start-up figures come from the startup bench's model at each corner. The model takes its inputs from block simulations at the same corner, with the ring, bank, divider and driver as Magic's extracted netlists (parallel fingers merged) and the amplifier, reference and regulator as schematics. The whole-circuit rows run every analog block on transistors, with the same extracted core and the state machine co-simulated in Icarus. Schematic rows carry junction areas and estimated wire loads.

Typical is tt, 1.8 V, 27 C. Minimum and maximum are over the five corners (ss at 1.62 V and ff at 1.98 V, each at -40 and 125 C, with the resistors and capacitors at their matching corner), and name the corner where they occur.

### Start-up (model)

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Start-up time | cycles = 1, boost released at 160 us | 83.8 (fast_cold) | 90.3 | 107.2 (slow_cold) | us |
| Start-up time without injection | growth from noise, boost held | 349.9 (typical) | 349.9 | 383.2 (fast_hot) | us |
| Speedup (start-up time without injection over start-up time) | | 3.40 (slow_hot) | 3.87 | 4.55 (fast_cold) | |
| Start-up time over typical | | 0.928 (fast_cold) | 1.00 | 1.187 (slow_cold) | |
| Start-up time over typical, crossings of supply and temperature | tt, ss and ff at 1.62 and 1.98 V and -40 and 125 C, and ff at 1.8 V and 125 C | 0.928 (ff, 1.98 V, -40 C) | 1.00 | 1.194 (ff, 1.62 V, 125 C) | |
| Chirp length | cycles = 1 | 8.96 (fast_cold) | 12.67 | 18.17 (slow_hot) | us |
| Injected current at the end of the chirp | cycles = 1 | 18.3 (slow_cold) | 24.5 | 36.1 (fast_cold) | uA |
| Growth under the regulator's knee (compression_us) | time to 90% over the small-signal growth | 2.9 (typical) | 2.9 | 10.3 (fast_hot) | us |
| Steady motional current amplitude | boost low, model | 0.386 (slow_cold) | 0.388 | 0.421 (fast_hot) | mA |

Every crossing's start-up is in [startup_crossings.md](startup_crossings.md). The growth without injection starts from a noise floor of 1.2 to 2.0 nA. ngspice's devices are silent in transient, so the floor is an estimate from the amplifier's .noise density at 24 MHz and the thermal noise of Rm.

The slow corners start slowest, because the chirp is longest there, the injected current smallest and Rn at boost below typical's (amp_rn). At ff and 125 C the pair's Rn falls earliest with amplitude (plot below), so the last stretch to 90% takes 10.3 us at fast_hot and 13.9 us at 1.62 V, against 2.9 us at typical. That crossing is the slowest, at 1.194 of typical. At boost the pair's PMOS well sits on vdda, whose reverse bias keeps the PMOS saturated further into the swing, most at ff and 125 C where its threshold is lowest.

![Rn against amplitude at both bias levels](rn_amplitude.png)

The plot shows the amplifier's large-signal negative resistance against the motional-current amplitude at 24 MHz, at boost (solid) and at steady bias (dashed), from the model's block simulations with the 2 pF shunt across the arm and the regulator acting. The regulator's knee lies near 0.38 to 0.42 mA. The steady amplitude is where each curve meets Rm = 60 ohm, and the regulator's knee is where the curves drop.

### Amplitude regulation

The regulator senses the crystal's arm current through small MIM couplings from xin and xout, amplifies it, and compares it with a threshold made of ratios. Above its level it steers a copy of the reference current away from the amplifier's bias diode, down to a floor that no control state removes. Its filter is held at no action while the driver runs and while en is low.

The amplitude loop bench (amp_loop) runs the amplifier, reference and regulator with the crystal from 22 uA (about 5% of the level), boost high and the regulator at rest, and releases boost at 190 us. It has no chirp, so its times describe the loop and not the start-up, which the model gives above. The threshold and filter rows come from the short benches alc_threshold and alc_filter.

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Regulated motional current amplitude | boost low | 0.380 (slow_cold) | 0.381 | 0.422 (fast_hot) | mA |
| Amplitude with boost held | before the release | 0.388 (typical) | 0.388 | 0.440 (fast_hot) | mA |
| Peak over the regulated level during start-up | | 1.35 (fast_cold) | 1.92 | 4.72 (fast_hot) | % |
| Peak over the level being approached | boost level before the release, steady level after | 0.21 (fast_cold) | 0.21 | 0.27 (fast_hot) | % |
| Settling within 5% of the level after the boost release | counted from the release | 0 | 0 | 0 | us |
| Amplifier current at the level | boost low | 17.8 (fast_cold) | 18.8 | 38.4 (fast_hot) | uA |
| Floor current | control at its limit | 7.9 (slow_cold) | 11.4 | 18.3 (fast_hot) | uA |
| Fall of the amplifier current below the knee | at 0.7 of the level, negative for a rise | -2.49 (slow_cold) | -1.29 | -0.11 (slow_hot) | % |
| Threshold in arm current | amplifier current 2% down, boost low | 0.322 (slow_hot) | 0.329 | 0.372 (fast_cold) | mA |
| Level over the threshold | | 1.13 (fast_cold) | 1.16 | 1.20 (slow_hot) | |
| Filter time constant | regulated point, both bias levels | 0.32 (fast_cold) | 0.42 | 0.56 (slow_hot) | us |

Under process statistics the level moves little. Each device flavour's global threshold at plus and minus 3 sigma moves the threshold by 1.39% at most (alc_threshold_global at typical, limit 5%). Over the corners the level follows the poly resistors and the MIM capacitors only in part, because each sense resistor has a MIM capacitor across it. It is 1.00 of typical at the slow corners and 1.10 at the fast ones. Mismatch was not run on the regulator. The droop is larger than the plan's 5%. The steady level is 26 to 39% above the amplitude at which the amplifier current first falls 2% during the boosted growth, and 13 to 20% above the threshold at steady bias. The small-signal Rn with the control stuck at its limit is about 51 ohm at the slow corners, under Rm, so a regulator stuck there would not start the crystal (Rows not met).

### Other characteristics

| Parameter | Condition | Min | Typ | Max | Unit | Netlist |
|---|---|---|---|---|---|---|
| Highest chirp frequency, divided ring | code 0, 49f3225 | 29.14 (slow_hot) | 40.64 | 54.89 (fast_cold) | MHz | extracted core |
| Lowest chirp frequency, divided ring | code 63, 49f3225 | 9.40 (slow_hot) | 13.60 | 19.52 (fast_cold) | MHz | extracted core |
| Largest step between codes | four codes around 24 MHz, 49f3225 | 1.21 (fast_cold) | 2.08 | 3.16 (slow_hot) | % | extracted core |
| Crystal current at the end of the chirp | cycles = 1, c5b3317 | 18.91 (slow_cold) | 22.84 | 35.14 (fast_cold) | uA | whole circuit |
| Growth of the crystal current in the 5 us after the driver releases | boost high, c5b3317 | 16.86 (fast_hot) | 19.24 | 19.24 (typical) | % | whole circuit |
| Chirp core current during the chirp | vddc, c5b3317 | 559 (slow_cold) | 821 | 1240 (fast_hot) | uA | whole circuit |
| Small-signal negative resistance at 24 MHz, 2 pF shunt | steady bias, 49f3225 | 427.6 (slow_cold) | 562.6 | 700.5 (fast_cold) | ohm | schematic |
| Small-signal negative resistance at 24 MHz, 2 pF shunt | boost, 49f3225 | 779.9 (fast_hot) | 843.8 | 843.8 (typical) | ohm | schematic |
| Amplifier current | boost, 49f3225 | 329 (slow_cold) | 492 | 755 (fast_hot) | uA | schematic |
| Frequency span caused by the amplifier | 1.62 to 1.98 V and -40 to 125 C, at each process corner, 49f3225 | 1.22 (ss) | 1.30 | 5.46 (ff) | ppm | schematic |
| Steady power | ring off, boost low, regulated amplitude, typical only, 49f3225 | | 99.9 | | uW | schematic |
| Reference start-up after en | to 90% of its current | 0.21 (slow_hot) | 0.25 | 0.30 (slow_cold) | us | schematic |
| Reference loop gain peak | 49f3225 | 0.339 (fast_hot) | 0.347 | 0.360 (slow_cold) | | schematic |
| Chirp core current in power-down | en low, fast_hot only, 49f3225 | | | 0.055 | uA | extracted core |
| Chirp core current after the chirp | done high, c5b3317 | -0.000 (slow_cold) | 0.004 | 0.049 (fast_hot) | uA | whole circuit |
| Ring-down to 2 uA | en low, from 0.525 mA, 49f3225 | 267.1 (fast_hot) | 275.3 | 293.1 (slow_hot) | us | schematic |

The two chirp frequency rows also hold under 12 fixed-seed mismatch samples, code 0 at the slow corners and code 63 at the fast corners (worst 28.97 MHz at slow_hot and 19.62 MHz at fast_cold, signoff sim on the circuit of commit 49f3225). The state machine is clocked by the divided ring, at most 55 MHz (code 0 at fast_cold), and is constrained at 10 ns with a 5% derate. After the stock OpenROAD flow it has 1.58 ns of setup slack at the slow corner, 0.092 ns of hold slack at the fast corner, and no routing or design-rule violation (`bash flow/run.sh` in the same CI run).

![Divided ring frequency against bank code](ring_codes.png)

The plot shows the divided ring against the bank code at the five corners, from the model's ring sweep of the extracted core. Every corner crosses the crystal's 24 MHz within the sweep, between codes 6 and 7 at the slow corners, 21 and 22 at typical, and 44 and 45 at fast_cold. The last code stays above 8 MHz at every corner, so the ring's third harmonic never comes down through the crystal after the fundamental has passed.

## Rows not met

The results table of record is signoff's own, written in every CI run and kept as [spec_table.md](spec_table.md), with a verdict for each row. The rows below are not met.

| Row | Limit | Worst or best figure | Status |
|---|---|---|---|
| Step between codes around 24 MHz (project's own) | at most 3% | 3.16% at slow_hot (extracted core, CI) | missed |
| Regulator droop (project's own) | at most 5% | 26.0% at fast_hot, 38.8% at slow_hot | missed |
| Rn with the regulator at its limit (project's own) | at least 60 ohm | 50.7 ohm at slow_hot, 50.9 at slow_cold | missed |

The start-up spread (0.928 to 1.187 of typical at the five corners, goals 0.75 and 1.25), the speedup (3.40 at worst, at least 2) and its stretch (at least 3) are met in the model. The spread also holds at every crossing of tt, ss and ff with the ends of the supply and temperature ranges (0.928 to 1.194). The model agrees with the whole circuit on the crystal current at the end of the N = 4 chirp within 1.9 to 7.1% over the five corners (model_agreement, at most 20%). These figures are from make startup_crossings on commit c5b3317. signoff/pending lists each open row with its attempts, and also the amplified sense, which is short of the plan's 7 nUT at 125 C.

## Whole circuit and layout

![Whole circuit at typical](system_typical.png)

The plot shows the whole circuit on transistors at typical with cycles = 1 (extracted core, schematic amplifier, reference and regulator, state machine in Icarus), from the typical system run of the CI run of commit a0d18b2. The chirp crosses the crystal near code 22 and leaves 22.5 uA when done rises. The short dips in the code come at carries (31 to 32, for example), where the lower bits fall just before the next bit rises. `make run` runs the same simulation and draws build/run/system_typical.png.

The whole start-up on transistors at typical, from power-up to 160 us with boost held, reaches 90% 92.7 us after rst_n rises, against 90.3 us in the model (bench full_startup as `make transistor_startup` runs it, outside CI, on the circuit of commit 49f3225). At ff, 1.62 V and 125 C the same run reaches 90% at 109.6 us, against 107.9 us in the model. The plot below compares the two curves at typical (bench/plot_startup.py).

![Whole start-up, transistors against the model](startup_transistors.png)

![Drawn chirp core](chirp_core.png)

The picture shows the drawn ring, divider, driver and bank. `make layout_png` draws it from the GDS that `make layout` writes. The amplifier, the reference, the regulator and the state machine are not drawn.
