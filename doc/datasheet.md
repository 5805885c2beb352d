# naichirp datasheet

naichirp is a 24 MHz Pierce crystal oscillator for SKY130 that starts the crystal with a chirp before its amplifier takes over. An untrimmed ring oscillator sweeps down through the crystal's resonance and a three-state driver puts the sweep on xout, and a Pierce stage at a boosted bias then grows the oscillation from the injected current. It runs from 1.62 to 1.98 V over -40 to 125 C on the 1.8 V devices, with the 6 pF load on chip and no per-part trim.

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
| boost | input | High raises the amplifier bias to its start-up level. Asserted with en and released 335 us later |
| cycles[2:0] | input | Divided-ring cycles per bank code, N = 2 (cycles + 1), so 2 to 16 |
| done | output | High once the chirp has ended and the ring is off |

The three supplies are tied together on the chip. They are separate pins so that the testbenches can measure each block's current. en and boost must come from registered, glitch-free outputs of the power manager. cycles is sampled once as the chirp starts, so it must be settled before en rises.

## Operation

| State | en | rst_n | boost | done | Chirp core | Amplifier |
|---|---|---|---|---|---|---|
| Power-down | low | any | low | low | Off, leakage only, driver in high impedance | Off, damping path across xin and xout |
| Chirp | high | high | high | low | Ring runs, bank code steps from 0 to 63 with N cycles at each, driver holds xout rail to rail | Boost bias, pair cut off, feedback resistor open, replica holds xin at the pair's trip point |
| Growth | high | high | high | high | Ring stopped, driver in high impedance | Boost bias, feedback resistor closed, motional current grows from the injected amplitude |
| Steady | high | high | low | high | Off | Steady bias, amplitude settles where the large-signal Rn equals Rm |

rst_n low with en high holds the power-down state as well. If en falls at any time, every block returns to power-down asynchronously.

A wake at typical runs as follows. en and boost rise together while rst_n is already high. The reference biases the amplifier within half a microsecond, and the ring starts at once. The state machine leaves reset two divided-clock cycles later, holds code 0 (the highest frequency) for N cycles and then steps the code up to 63, so the chirp sweeps down through the crystal's resonance. After code 63 it raises done, which releases the driver, closes the feedback resistor and stops the ring. At typical with the recommended setting this happens about 13 us after en. The amplifier then grows the motional current, which stays above 90% of its steady amplitude from 236 us on. The host lowers boost at 335 us and the amplitude settles at the steady bias. Note that done only marks the end of the chirp. It does not say that the crystal has reached its amplitude.

### Start-up time

Start-up time is the time from the rising edge of en until the crystal's motional current stays above 90% of its steady amplitude, the steady amplitude being the one reached with boost low.

### Boost time

boost must be released 335 us after en rises, at every corner. The IP has no amplitude detector and the host cannot tell which corner a part sits at, so one fixed time serves all of them. It is the slowest corner's start-up with boost held (fast_hot, 302.6 us in the model) plus 10% for the host's timer, rounded up. At every corner the start-up time with boost released at 335 us is the same as with boost held, so the release never costs start-up. Holding boost longer only raises the drive level, because the amplitude keeps moving towards the boost bias's own steady amplitude (about 1.9 mA at slow_cold).

### Minimum off time

en must stay low for at least 0.4 ms between wakes. While en is low a damping path (a poly resistor behind a switch) across xin and xout empties the crystal, and a steady crystal falls to 2 uA in 318 to 350 us over the five corners (ring-down bench, CI run of commit 811851c, schematic amplifier). A wake that comes earlier meets a crystal still ringing at an unknown phase.

### Cycles setting

The recommended setting is cycles = 1, which gives N = 4 divided-ring cycles per code. In the model's sweep at typical it gives the shortest start-up, 236.5 us, against 239.4 us at N = 2 and 237.1 us at N = 6. Longer dwells inject more current but lengthen the chirp by more than they save in growth. The whole sweep, every setting at typical, is in [cycles.md](cycles.md), which `make cycles` writes.

![Start-up with and without injection at the five corners](startup_corners.png)

The plot above shows the model's motional-current amplitude at the five corners, from the rising edge of en. The solid curves use the recommended setting and release boost at 335 us. The dashed curves start from the amplifier's own noise with no chirp and hold boost until their own 90%. The dots mark the start-up time of each curve. The chirp raises the current to 18 to 36 uA within the first 9 to 18 us. Growing from noise to the same current takes the amplifier 275 to 313 us. `make model_plots` draws this plot and the two below from the model bench's block runs at each corner (bench/plot_model.py).

## Crystal

The IP is characterised with the crystal below, a bench model of a 24 MHz part. Every figure in this datasheet holds for it. A crystal with a larger Rm or C0 starts more slowly and has not been characterised.

| Parameter | Requirement |
|---|---|
| Motional inductance Lm | 11 mH |
| Motional capacitance Cm | 4 fF |
| Motional resistance Rm | 60 ohm |
| Shunt capacitance C0 | 2 pF |
| Series resonance | 23.9935 MHz |
| Load capacitance | 6 pF, on chip (two 12 pF MIM capacitors, one from each of xin and xout to vss). No external capacitors |
| Resonance with the 6 pF load | 23.9995 MHz |
| Drive level at steady amplitude | 50 uW at typical, 55 uW at most (slow_cold, 1.35 mA) |
| Drive level at boost release | 76 uW at most (slow_cold, 1.60 mA at 335 us) |

The crystal must be rated for 100 uW. The drive levels follow from the model's amplitudes.

## Characteristics

Start-up figures come from the start-up model's bench at each corner in the CI run of commit 7163667 (`.ci/run` on a clean clone, 2026-12-23). The model takes its inputs from block simulations at the same corner, with the ring, bank, divider and driver as Magic's extracted netlists (parallel fingers merged) and the amplifier and reference as schematics. Every other figure comes from the CI run of commit 811851c (`.ci/run` on a clean clone, 2026-12-23), taken from signoff's results table of that run. The whole-circuit rows run every analog block on transistors, with the same extracted core and the state machine co-simulated in Icarus. Schematic rows carry junction areas and estimated wire loads.

Typical is tt, 1.8 V, 27 C. Minimum and maximum are over the five corners (ss at 1.62 V and ff at 1.98 V, each at -40 and 125 C, with the resistors and capacitors at their matching corner), and name the corner where they occur.

### Start-up (model)

| Parameter | Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Start-up time | cycles = 1, boost released at 335 us | 226.0 (slow_cold) | 236.5 | 302.6 (fast_hot) | us |
| Start-up time without injection | growth from noise, boost held | 499.0 (typical) | 499.0 | 605.4 (fast_hot) | us |
| Speedup (start-up time without injection over start-up time) | | 2.0005 (fast_hot) | 2.11 | 2.25 (slow_cold) | |
| Start-up time over typical | | 0.96 (slow_cold) | 1.00 | 1.28 (fast_hot) | |
| Chirp length | cycles = 1 | 8.96 (fast_cold) | 12.67 | 18.17 (slow_hot) | us |
| Injected current at the end of the chirp | cycles = 1 | 18.0 (slow_cold) | 24.2 | 35.8 (fast_cold) | uA |
| Steady motional current amplitude | boost low | 1.051 (fast_hot) | 1.294 | 1.355 (slow_cold) | mA |

The growth without injection starts from a noise floor of 0.9 to 1.5 nA. ngspice's devices are silent in transient, so the floor is an estimate from the amplifier's .noise density at 24 MHz and the thermal noise of Rm.

The fast corners start slowest, although they inject the most current and have the shortest chirps. Their Rn falls earliest with amplitude (plot below), so the last part of the growth takes longest. The model puts this compression at 185 us at fast_hot against 116 us at typical and 80 us at slow_cold.

![Rn against amplitude at both bias levels](rn_amplitude.png)

The plot shows the amplifier's large-signal negative resistance against the motional-current amplitude at 24 MHz, at boost (solid) and at steady bias (dashed), from the model's block simulations with the 2 pF shunt across the arm. The steady amplitude is where each curve meets Rm = 60 ohm.

### Other characteristics (CI run of commit 811851c)

| Parameter | Condition | Min | Typ | Max | Unit | Netlist |
|---|---|---|---|---|---|---|
| Highest chirp frequency, divided ring | code 0 | 29.13 (slow_hot) | 40.50 | 55.03 (fast_cold) | MHz | extracted core |
| Lowest chirp frequency, divided ring | code 63 | 9.40 (slow_hot) | 13.60 | 19.49 (fast_cold) | MHz | extracted core |
| Largest step between codes | four codes around 24 MHz | 1.21 (fast_cold) | 2.08 | 3.16 (slow_hot) | % | extracted core |
| Crystal current at the end of the chirp | cycles = 1 | 18.59 (slow_cold) | 22.53 | 34.17 (fast_cold) | uA | whole circuit |
| Growth of the crystal current in the 5 us after the driver releases | boost high | 14.15 (fast_hot) | 19.25 | 19.82 (fast_cold) | % | whole circuit |
| Small-signal negative resistance at 24 MHz, 2 pF shunt | steady bias | 456.5 (slow_hot) | 586.3 | 727.2 (fast_cold) | ohm | schematic |
| Frequency span caused by the amplifier | 1.62 to 1.98 V and -40 to 125 C, at each process corner | 2.28 (ss) | 3.68 (tt) | 7.84 (ff) | ppm | schematic |
| Steady power | ring off, boost low, typical only | | 249 | | uW | schematic |
| Reference start-up after en | to 90% of its current | 0.15 (fast_cold) | 0.19 | 0.44 (slow_cold) | us | schematic |
| Reference loop gain peak | | 0.339 (fast_hot) | 0.347 | 0.360 (slow_cold) | | schematic |
| Chirp core current in power-down | en low, fast_hot only | | | 0.054 | uA | extracted core |
| Chirp core current after the chirp | done high | 0.000 (slow_cold) | 0.003 | 0.048 (fast_hot) | uA | whole circuit |
| Ring-down to 2 uA | en low, from steady amplitude | 317.8 (typical) | 317.8 | 350.1 (slow_hot) | us | schematic |

The two chirp frequency rows also hold under 12 fixed-seed mismatch samples, code 0 at the slow corners and code 63 at the fast corners (worst 28.96 MHz at slow_hot and 19.61 MHz at fast_cold). The state machine is clocked by the divided ring, at most 55 MHz (code 0 at fast_cold), and is constrained at 10 ns with a 5% derate. After the stock OpenROAD flow it has 1.58 ns of setup slack at the slow corner, 0.092 ns of hold slack at the fast corner, and no routing or design-rule violation (`bash flow/run.sh`, 2026-12-23).

![Divided ring frequency against bank code](ring_codes.png)

The plot shows the divided ring against the bank code at the five corners, from the model's ring sweep of the extracted core. Every corner crosses the crystal's 24 MHz within the sweep, between codes 6 and 7 at the slow corners, 21 and 22 at typical, and 44 and 45 at fast_cold. The last code stays above 8 MHz at every corner, so the ring's third harmonic never comes down through the crystal after the fundamental has passed.

## Rows not met

The results table of record is signoff's own, written in every CI run and kept as [spec_table.md](spec_table.md), with a verdict for each row. The rows below are not met.

| Row | Limit | Worst or best figure | Status |
|---|---|---|---|
| Start-up spread | every corner within 25% of typical | 1.28 of typical at fast_hot (model) | missed |
| Speedup, stretch | at least 3 | best 2.25 at slow_cold, 2.11 at typical (model) | not met, gates nothing |
| Step between codes around 24 MHz (project's own) | at most 3% | 3.16% at slow_hot (extracted core, CI) | missed |

The low side of the spread is met (0.96 of typical at slow_cold, against 0.75). The speedup row, at least 2 at every corner, is met by a hair at fast_hot (2.0005 in the model), so any slower start-up there breaks it. The model agrees with the whole circuit on the crystal current at the end of the N = 4 chirp within 1.2 to 7.5% over the corners (model_agreement, at most 20%, CI run of commit 7163667). signoff/pending lists every open row with its attempts.

## Whole circuit and layout

![Whole circuit at typical](system_typical.png)

The plot shows the whole circuit on transistors at typical with cycles = 1 (extracted core, schematic amplifier and reference, state machine in Icarus), from the typical system run of the CI run of commit 811851c. The chirp crosses the crystal near code 22 and leaves 22.5 uA when done rises. The short dips in the code come at carries (31 to 32, for example), where the lower bits fall just before the next bit rises. `make run` runs the same simulation and draws build/run/system_typical.png.

The whole start-up on transistors at typical, from power-up to past 90% with boost held, reaches 90% 247.6 us after rst_n rises, against 236.5 us in the model (`make transistor_startup`, about an hour of CPU outside CI, on the circuit of commit 7163667). The plot below compares the two curves (bench/plot_startup.py).

![Whole start-up, transistors against the model](startup_transistors.png)

![Drawn chirp core](chirp_core.png)

The picture shows the drawn ring, divider, driver and bank. `make layout_png` draws it from the GDS that `make layout` writes. The amplifier, the reference and the state machine are not drawn.
