# Results table

Copied by make spec_table from the spec/table.md that signoff wrote in its last run of signoff/naichirp.toml.
The Status column is signoff's own wording.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest chirp frequency, first bank code (extracted) | at least 28 | 29.141 | MHz | slow_hot | 29.141 | 55.014 | met on the schematic |
| Lowest chirp frequency, last bank code (extracted) | at most 20 | 19.513 | MHz | fast_cold | 9.4025 | 19.513 | met on the schematic |
| Highest chirp frequency under mismatch at the slow corners (extracted) | at least 28 | 28.961 | MHz | slow_hot sample 9 | 28.961 | 29.801 | met on the schematic |
| Lowest chirp frequency under mismatch at the fast corners (extracted) | at most 20 | 19.615 | MHz | fast_cold sample 5 | 17.764 | 19.615 | met on the schematic |
| Small-signal negative resistance at 24 MHz with the 2 pF shunt (schematic) | at least 400 | 449.09 | ohm | slow_hot | 449.09 | 714.08 | met on the schematic |
| Steady frequency span caused by the amplifier over 1.62 to 1.98 V and -40 to 125 C, at each process corner (schematic) | at most 20 | 7.6534 | ppm | fast_hot | 3.0487 | 7.6534 | met on the schematic |
| Steady-state supply power with the ring off (schematic) | at most 400 | 304.75 | uW | typical | 304.75 | 304.75 | met on the schematic |
| Current of ring, divider and driver after power-down (extracted) | at most 1 | 0.054689 | uA | fast_hot | 0.054689 | 0.054689 | met on the schematic |
| Constant-gm reference reaches 90% of its current after enable, from zero (schematic) | at most 5 | 0.29678 | us | slow_cold | 0.2139 | 0.29678 | met on the schematic |
| Peak magnitude of the constant-gm reference's loop gain over frequency (schematic) | at most 0.8 | 0.36028 |  | slow_cold | 0.33889 | 0.36028 | met on the schematic |
| Overshoot of the motional-current amplitude over its regulated level, from a start at 5% of it with boost high and the regulator at rest, boost released once settled (schematic) | at most 20 | 15.9 | % | slow_hot | 9.4846 | 15.9 | met on the schematic |
| Crystal motional current when the short chirp ends, whole circuit at the typical corner | at least 10 | 22.488 | uA | typical | 22.488 | 22.488 | met on the schematic |
| Crystal motional current when the short chirp ends, whole circuit | at least 10 | 18.83 | uA | slow_cold | 18.83 | 34.721 | met on the schematic |
| Ring, divider and driver current after the chirp, whole circuit | at most 1 | 0.04961 | uA | fast_hot | -0.0019766 | 0.04961 | met on the schematic |
| Start-up time to 90% amplitude without injection over that with injection (model) | at least 2 | 3.3891 |  | slow_cold | 3.3891 | 4.1916 | met on the schematic |
| Start-up three times faster than without injection (model) | at least 3 | 3.3891 |  | slow_cold | 3.3891 | 4.1916 | met on the schematic (stretch) |
| Model against transistors on the crystal amplitude at the end of the short chirp; the startup bench runs the whole circuit once at its corner and the model from block simulations at the same corner | at most 20 | 6.8991 | % | typical | 1.3401 | 6.8991 | met on the schematic |
| Start-up time at the typical corner, the reference of the spread (model) | no limit | 93.611 | us | typical | 93.611 | 93.611 | measured on the schematic (stretch) |
| Start-up time at slow_cold (model) | no limit | 105.28 | us | slow_cold | 105.28 | 105.28 | measured on the schematic (stretch) |
| Start-up time at slow_hot (model) | no limit | 103.92 | us | slow_hot | 103.92 | 103.92 | measured on the schematic (stretch) |
| Start-up time at fast_cold (model) | no limit | 93.044 | us | fast_cold | 93.044 | 93.044 | measured on the schematic (stretch) |
| Start-up time at fast_hot (model) | no limit | 112.57 | us | fast_hot | 112.57 | 112.57 | measured on the schematic (stretch) |
| Failures of the self-checking state machine bench | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate, after routing | at least 0 | 1.5765 | ns | typical | 1.5765 | 1.5765 | met |
| Worst hold slack at the slow and fast corners with a 5% derate, after routing | at least 0 | 0.0917 | ns | typical | 0.0917 | 0.0917 | met |
| Routing and design-rule violations left by the flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Time with en low for a steady crystal current to fall to 2 uA through the damping switch (schematic) | at most 400 | 291.18 | us | slow_hot | 268.05 | 291.18 | met on the schematic |
| Divided ring frequency at code 0 at typical, for the ring's spread | no limit | 40.701 | MHz | typical | 40.701 | 40.701 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at slow_cold, for the ring's spread | no limit | 29.561 | MHz | slow_cold | 29.561 | 29.561 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at slow_hot, for the ring's spread | no limit | 29.141 | MHz | slow_hot | 29.141 | 29.141 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at fast_cold, for the ring's spread | no limit | 55.014 | MHz | fast_cold | 55.014 | 55.014 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at fast_hot, for the ring's spread | no limit | 50.498 | MHz | fast_hot | 50.498 | 50.498 | measured on the schematic (stretch) |
| Motional current amplitude that the regulator holds after boost falls, at least 0.75 of 0.42 mA (schematic) | at least 0.315 | 0.37938 | mA | slow_hot | 0.37938 | 0.45258 | met on the schematic |
| Motional current amplitude that the regulator holds after boost falls, at most 1.25 of 0.42 mA (schematic) | at most 0.525 | 0.45258 | mA | fast_cold | 0.37938 | 0.45258 | met on the schematic |
| Regulator's ground current over its rest value, in percent of the amplifier's current, where the start-up first reaches 0.7 of the level (schematic) | at most 2 | 0.33864 | % | slow_cold | 0.18248 | 0.33864 | met on the schematic |
| Start-up time to 90% of the steady amplitude at typical, cycles = 1, boost released at 160 us (model) | at most 110 | 93.611 | us | typical | 93.611 | 93.611 | met on the schematic |
| Growth of the motional current amplitude in the 5 us after the driver releases, whole circuit | at least 12 | 14.242 | % | fast_hot | 14.242 | 19.937 | met on the schematic |
| Samples of tb_reset with ring_en high while rst_n is low and en high | at most 0 | 0 |  | typical | 0 | 0 | met |
| Largest frequency step between the four codes around the 24 MHz crossing (extracted) | at most 3 | 3.1614 | % | slow_hot | 1.2136 | 3.1614 | missed on the schematic |
| Smallest step around the crossing, and bit 0 alone against code 0 (extracted) | at least 0.1 | 1.1794 | % | fast_cold | 1.1794 | 2.8076 | met on the schematic |
| Last code's frequency, so that its third harmonic stays above 27.5 MHz, under mismatch (extracted) | at least 9.17 | 9.3378 | MHz | slow_hot sample 9 | 9.3378 | 9.8469 | met on the schematic |
| Pair's gm at 24 MHz with xin and amp_src where the replica's hold leaves them, over its gm at its own trip point, under mismatch (schematic) | at least 90 | 97.339 | % | slow_hot sample 2 | 97.339 | 100.62 | met on the schematic |
