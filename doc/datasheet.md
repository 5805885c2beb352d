# naichirp datasheet

naichirp is a 24 MHz Pierce crystal oscillator for SKY130 with chirp-injected start-up. It runs from 1.62 to 1.98 V over -40 to 125 C on the 1.8 V devices, with a 6 pF load (two 12 pF MIM capacitors on chip) and no per-part trim.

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
| boost | input | High raises the amplifier bias to its start-up level |
| cycles[2:0] | input | Divided-ring cycles per bank code, N = 2 (cycles + 1), 2 to 16 |
| done | output | High once the chirp has ended and the ring is off |

The three supplies are tied together on the chip. They are separate pins so that the benches can measure each block's current. en and boost must come from registered, glitch-free outputs of the power manager.

## Operation

With en or rst_n low, the reference, amplifier, ring, divider and driver draw leakage only, the driver is in high impedance, and a damping path (about 800 ohm, a poly resistor behind a switch) across xin and xout empties a crystal left ringing by the last wake.

When en and rst_n are high, the reference biases the amplifier within a microsecond, at the boost level while boost is high. The ring starts at once. The state machine leaves reset two divided-clock cycles later, holds bank code 0 (highest frequency) for N cycles, and steps the code up to 63, so the chirp sweeps down through the crystal's resonance. During the sweep the driver holds xout rail to rail and the amplifier's feedback resistor is open, so xin keeps its DC point. After code 63 the state machine raises done, which releases the driver, closes the feedback resistor and stops the ring. The amplifier then grows the motional current. The host lowers boost once start-up is over, and the bias drops to its steady level.

A wake needs the crystal nearly at rest. With the damping path, a steady crystal falls to 2 uA after 318 to 351 us with en low over the five corners (ringdown bench), so en should stay low for at least 0.4 ms between wakes.

## Characteristics

Figures from `signoff run` in CI on commit b688a68 (2026-12-22), schematic netlists with junction areas and estimated wire loads. Typical is tt, 1.8 V, 27 C. The worst case is over the five corners (ss at 1.62 V and ff at 1.98 V, each at -40 and 125 C, with the passives at their matching corner).

| Parameter | Condition | Typical | Worst | Unit |
|---|---|---|---|---|
| Highest chirp frequency (divided ring, code 0) | | 47.3 | 33.0 (slow_hot) | MHz |
| Lowest chirp frequency (code 63) | | 12.3 | 18.0 (fast_cold) | MHz |
| Fastest divided clock | code 0, fast_cold | | 67.9 | MHz |
| Small-signal negative resistance at 24 MHz, 2 pF shunt | steady bias | 589 | 461 (slow_hot) | ohm |
| Small-signal negative resistance | boost | 851 | 750 (fast_hot) | ohm |
| Amplifier gm | steady / boost | 4.56 / 9.58 | | mS |
| Amplifier current | steady / boost | 128 / 321 | | uA |
| Reference and start-up current | | 10.1 | 14.7 (fast_hot) | uA |
| Steady power, ring off, boost low | oscillating | 249 | | uW |
| Steady motional current | steady bias | 1.13 to 1.34 | 0.99 (fast_hot, 125 C) | mA |
| Frequency span from the amplifier | 1.62 to 1.98 V, -40 to 125 C | 1.1 | 6.1 (ff) | ppm |
| Reference start-up after en | | 0.18 | 0.42 (slow_cold) | us |
| Reference loop gain peak | | 0.35 | 0.36 (slow_cold) | |
| Crystal current at the end of the chirp | N = 4 | 21.6 | 12.2 (slow_hot) | uA |
| Chirp length | N = 4 | 13.1 | 19.1 (slow_hot) | us |
| Chirp core current after power-down | | 0.017 | 0.075 (fast_hot) | uA |
| Ring-down to 2 uA with en low | from 1.3 mA | 318 | 351 (slow_hot) | us |

The amplifier figures at boost and the currents come from the amp_rn bench, the steady motional current and frequency span from the frequency bench (run at the typical, slow_hot and fast_hot process corners), and the chirp figures from the system bench.

Start-up time and the best cycles setting need the start-up model, which is not built yet. So does the boost release time: until the model gives it, boost should be held until the datasheet's start-up time plus the host timer's tolerance at the slowest corner.

![Whole circuit at typical](system_typical.png)
