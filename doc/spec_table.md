# Results table

Copied by make spec_table from the spec/table.md that signoff wrote in its last run of signoff/naichirp.toml.
The Status column is signoff's own wording.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest chirp frequency, first bank code (extracted) | at least 28 | 29.143 | MHz | slow_hot | 29.143 | 54.881 | met on the schematic |
| Lowest chirp frequency, last bank code (extracted) | at most 20 | 19.51 | MHz | fast_cold | 9.4018 | 19.51 | met on the schematic |
| Highest chirp frequency under mismatch at the slow corners (extracted) | at least 28 | 28.965 | MHz | slow_hot sample 9 | 28.965 | 29.794 | met on the schematic |
| Lowest chirp frequency under mismatch at the fast corners (extracted) | at most 20 | 19.614 | MHz | fast_cold sample 5 | 17.76 | 19.614 | met on the schematic |
| Small-signal negative resistance at 24 MHz with the 2 pF shunt (schematic) | at least 400 | 430.58 | ohm | slow_cold | 430.58 | 701.14 | met on the schematic |
| Steady frequency span caused by the amplifier over 1.62 to 1.98 V and -40 to 125 C, at each process corner (schematic) | at most 20 | 5.6605 | ppm | fast_hot | 1.0963 | 5.6605 | met on the schematic |
| Steady-state supply power with the ring off (schematic) | at most 400 | 99.924 | uW | typical | 99.924 | 99.924 | met on the schematic |
| Current of ring, divider and driver after power-down (extracted) | at most 1 | 0.054689 | uA | fast_hot | 0.054689 | 0.054689 | met on the schematic |
| Constant-gm reference reaches 90% of its current after enable, from zero (schematic) | at most 5 | 0.12664 | us | slow_cold | 0.052624 | 0.12664 | met on the schematic |
| Peak magnitude of the constant-gm reference's loop gain over frequency (schematic) | at most 0.8 | 0.36028 |  | slow_cold | 0.33887 | 0.36028 | met on the schematic |
| Overshoot of the motional-current amplitude over its regulated level, from a start at 5% of it with boost high and the regulator at rest, boost released once settled (schematic) | at most 20 | 3.5126 | % | slow_hot | 1.9965 | 3.5126 | met on the schematic |
| Crystal motional current when the short chirp ends, whole circuit at the typical corner | at least 10 | 22.567 | uA | typical | 22.567 | 22.567 | met on the schematic |
| Crystal motional current when the short chirp ends, whole circuit | at least 10 | 18.603 | uA | slow_cold | 18.603 | 34.542 | met on the schematic |
| Ring, divider and driver current after the chirp, whole circuit | at most 1 | 0.049633 | uA | fast_hot | -0.00098325 | 0.049633 | met on the schematic |
| Start-up time to 90% amplitude without injection over that with injection (model) | at least 2 | 3.3655 |  | slow_hot | 3.3655 | 4.4641 | met on the schematic |
| Start-up three times faster than without injection (model) | at least 3 | 3.3655 |  | slow_hot | 3.3655 | 4.4641 | met on the schematic (stretch) |
| Model against transistors on the crystal amplitude at the end of the short chirp; the startup bench runs the whole circuit once at its corner and the model from block simulations at the same corner | at most 20 | 6.7744 | % | typical | 0.29119 | 6.7744 | met on the schematic |
| Start-up time at the typical corner, the reference of the spread (model) | no limit | 88.513 | us | typical | 88.513 | 88.513 | measured on the schematic (stretch) |
| Start-up time at slow_cold (model) | no limit | 103.88 | us | slow_cold | 103.88 | 103.88 | measured on the schematic (stretch) |
| Start-up time at slow_hot (model) | no limit | 105.51 | us | slow_hot | 105.51 | 105.51 | measured on the schematic (stretch) |
| Start-up time at fast_cold (model) | no limit | 82.585 | us | fast_cold | 82.585 | 82.585 | measured on the schematic (stretch) |
| Start-up time at fast_hot (model) | no limit | 109.79 | us | fast_hot | 109.79 | 109.79 | measured on the schematic (stretch) |
| Failures of the self-checking state machine bench | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate, after routing | at least 0 | 1.5765 | ns | typical | 1.5765 | 1.5765 | met |
| Worst hold slack at the slow and fast corners with a 5% derate, after routing | at least 0 | 0.0917 | ns | typical | 0.0917 | 0.0917 | met |
| Routing and design-rule violations left by the flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Time with en low for a steady crystal current to fall to 2 uA through the damping switch (schematic) | at most 400 | 293.07 | us | slow_hot | 268.88 | 293.07 | met on the schematic |
| Divided ring frequency at code 0 at typical, for the ring's spread | no limit | 40.638 | MHz | typical | 40.638 | 40.638 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at slow_cold, for the ring's spread | no limit | 29.564 | MHz | slow_cold | 29.564 | 29.564 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at slow_hot, for the ring's spread | no limit | 29.143 | MHz | slow_hot | 29.143 | 29.143 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at fast_cold, for the ring's spread | no limit | 54.881 | MHz | fast_cold | 54.881 | 54.881 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at fast_hot, for the ring's spread | no limit | 50.497 | MHz | fast_hot | 50.497 | 50.497 | measured on the schematic (stretch) |
| Motional current amplitude that the regulator holds after boost falls, at least 0.75 of 0.42 mA (schematic) | at least 0.315 | 0.38029 | mA | slow_cold | 0.38029 | 0.42135 | met on the schematic |
| Motional current amplitude that the regulator holds after boost falls, at most 1.25 of 0.42 mA (schematic) | at most 0.525 | 0.42135 | mA | fast_hot | 0.38029 | 0.42135 | met on the schematic |
| Fall of the amplifier's supply current from early in the growth to where the start-up first reaches 0.7 of the level, in percent of the early current (schematic) | at most 2 | -0.20546 | % | slow_hot | -2.3902 | -0.20546 | met on the schematic |
| Peak of the motional-current amplitude over the level being approached, the boost level before the release and the steady level after it (schematic) | at most 5 | 0.2097 | % | fast_hot | 0.1897 | 0.2097 | met on the schematic |
| Amplifier current at the regulated level over its current with the control held at its limit (schematic) | at least 1.5 | 1.5697 |  | fast_cold | 1.5697 | 2.4674 | met on the schematic |
| Steady level over the amplitude at which the amplifier current first falls 2% during the boosted growth, less one (schematic) | at most 5 | 38.406 | % | slow_hot | 21.464 | 38.406 | missed on the schematic |
| Largest change of the regulator's threshold, in arm current, with the global threshold of one flavour of xo_bias or xo_alc moved by 3 sigma (schematic) | at most 5 | 1.397 | % | typical | 1.397 | 1.397 | met on the schematic |
| Small-signal Rn at steady bias with the regulator at its limit, at least Rm (schematic) | at least 60 | 50.706 | ohm | slow_hot | 50.706 | 98.306 | missed on the schematic |
| Change of the regulator's threshold voltage between the control at rest and at its limit (schematic) | at most 1 | 5.8051e-09 | % | slow_hot | 9.6145e-11 | 5.8051e-09 | met on the schematic |
| Time constant of the regulator's filter at the regulated point, the larger of steady and boost bias (schematic) | at most 1.5 | 0.55649 | us | slow_hot | 0.31619 | 0.55649 | met on the schematic |
| Arm current at which the amplifier's current has fallen 2% at steady bias, within the band that puts the steady level inside its rows (schematic) | at least 0.27, at most 0.5 | 0.32202 | mA | slow_hot | 0.32202 | 0.37151 | met on the schematic |
| Steady power with the ring off, boost low and the amplitude regulated, against the plan's budget (schematic) | at most 200 | 99.924 | uW | typical | 99.924 | 99.924 | met on the schematic |
| Start-up time to 90% of the steady amplitude at typical, cycles = 1, boost released at 160 us (model) | at most 110 | 88.513 | us | typical | 88.513 | 88.513 | met on the schematic |
| Growth of the motional current amplitude in the 5 us after the driver releases, whole circuit | at least 12 | 14.342 | % | fast_hot | 14.342 | 19.849 | met on the schematic |
| Samples of tb_reset with ring_en high while rst_n is low and en high | at most 0 | 0 |  | typical | 0 | 0 | met |
| Largest frequency step between the four codes around the 24 MHz crossing (extracted) | at most 3 | 3.1614 | % | slow_hot | 1.2136 | 3.1614 | missed on the schematic |
| Smallest step around the crossing, and bit 0 alone against code 0 (extracted) | at least 0.1 | 1.1794 | % | fast_cold | 1.1794 | 2.8076 | met on the schematic |
| Last code's frequency, so that its third harmonic stays above 27.5 MHz, under mismatch (extracted) | at least 9.17 | 9.3374 | MHz | slow_hot sample 9 | 9.3374 | 9.8417 | met on the schematic |
| Pair's gm at 24 MHz with xin and amp_src where the replica's hold leaves them, over its gm at its own trip point, under mismatch (schematic) | at least 90 | 97.055 | % | fast_cold sample 3 | 97.055 | 99.722 | met on the schematic |
