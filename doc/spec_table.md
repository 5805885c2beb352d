# Results table

Copied by make spec_table from the spec/table.md that signoff wrote in the CI run of commit 7163667 (`.ci/run` on a clean clone, 2026-12-23).
The Status column is signoff's own wording.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest chirp frequency, first bank code (extracted) | at least 28 | 29.133 | MHz | slow_hot | 29.133 | 55.032 | met on the schematic |
| Lowest chirp frequency, last bank code (extracted) | at most 20 | 19.485 | MHz | fast_cold | 9.4004 | 19.485 | met on the schematic |
| Highest chirp frequency under mismatch at the slow corners (extracted) | at least 28 | 28.96 | MHz | slow_hot sample 9 | 28.96 | 29.777 | met on the schematic |
| Lowest chirp frequency under mismatch at the fast corners (extracted) | at most 20 | 19.607 | MHz | fast_cold sample 5 | 17.771 | 19.607 | met on the schematic |
| Small-signal negative resistance at 24 MHz with the 2 pF shunt (schematic) | at least 400 | 456.5 | ohm | slow_hot | 456.5 | 727.18 | met on the schematic |
| Steady frequency span caused by the amplifier over 1.62 to 1.98 V and -40 to 125 C, at each process corner (schematic) | at most 20 | 8.0078 | ppm | fast_hot | 2.3362 | 8.0078 | met on the schematic |
| Steady-state supply power with the ring off (schematic) | at most 400 | 249.11 | uW | typical | 249.11 | 249.11 | met on the schematic |
| Current of ring, divider and driver after power-down (extracted) | at most 1 | 0.053794 | uA | fast_hot | 0.053794 | 0.053794 | met on the schematic |
| Constant-gm reference reaches 90% of its current after enable, from zero (schematic) | at most 5 | 0.4389 | us | slow_cold | 0.15018 | 0.4389 | met on the schematic |
| Peak magnitude of the constant-gm reference's loop gain over frequency (schematic) | at most 0.8 | 0.36028 |  | slow_cold | 0.33889 | 0.36028 | met on the schematic |
| Crystal motional current when the short chirp ends, whole circuit at the typical corner | at least 10 | 22.532 | uA | typical | 22.532 | 22.532 | met on the schematic |
| Crystal motional current when the short chirp ends, whole circuit | at least 10 | 18.867 | uA | slow_cold | 18.867 | 34.581 | met on the schematic |
| Ring, divider and driver current after the chirp, whole circuit | at most 1 | 0.047789 | uA | fast_hot | -0.00037437 | 0.047789 | met on the schematic |
| Start-up time to 90% amplitude without injection over that with injection (model) | at least 2 | 2.0005 |  | fast_hot | 2.0005 | 2.2521 | met on the schematic |
| Start-up three times faster than without injection (model) | at least 3 | 2.0005 |  | fast_hot | 2.0005 | 2.2521 | missed on the schematic (stretch) |
| Model against transistors on the crystal amplitude at the end of the short chirp; the system bench runs the whole circuit once at its corner and the model from block simulations at the same corner | at most 20 | 7.535 | % | typical | 1.239 | 7.535 | met on the schematic |
| Start-up time at the typical corner, the reference of the spread (model) | no limit | 236.47 | us | typical | 236.47 | 236.47 | measured on the schematic (stretch) |
| Start-up time at slow_cold (model) | no limit | 226 | us | slow_cold | 226 | 226 | measured on the schematic (stretch) |
| Start-up time at slow_hot (model) | no limit | 242.21 | us | slow_hot | 242.21 | 242.21 | measured on the schematic (stretch) |
| Start-up time at fast_cold (model) | no limit | 273.56 | us | fast_cold | 273.56 | 273.56 | measured on the schematic (stretch) |
| Start-up time at fast_hot (model) | no limit | 302.64 | us | fast_hot | 302.64 | 302.64 | measured on the schematic (stretch) |
| Failures of the self-checking state machine bench | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate, after routing | at least 0 | 1.5765 | ns | typical | 1.5765 | 1.5765 | met |
| Worst hold slack at the slow and fast corners with a 5% derate, after routing | at least 0 | 0.0917 | ns | typical | 0.0917 | 0.0917 | met |
| Routing and design-rule violations left by the flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Time with en low for a steady crystal current to fall to 2 uA through the damping switch (schematic) | at most 400 | 350.09 | us | slow_hot | 317.78 | 350.09 | met on the schematic |
| Divided ring frequency at code 0 at typical, for the ring's spread | no limit | 40.501 | MHz | typical | 40.501 | 40.501 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at slow_cold, for the ring's spread | no limit | 29.547 | MHz | slow_cold | 29.547 | 29.547 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at slow_hot, for the ring's spread | no limit | 29.133 | MHz | slow_hot | 29.133 | 29.133 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at fast_cold, for the ring's spread | no limit | 55.032 | MHz | fast_cold | 55.032 | 55.032 | measured on the schematic (stretch) |
| Divided ring frequency at code 0 at fast_hot, for the ring's spread | no limit | 50.545 | MHz | fast_hot | 50.545 | 50.545 | measured on the schematic (stretch) |
| Growth of the motional current amplitude in the 5 us after the driver releases, whole circuit | at least 12 | 14.126 | % | fast_hot | 14.126 | 19.796 | met on the schematic |
| Samples of tb_reset with ring_en high while rst_n is low and en high | at most 0 | 0 |  | typical | 0 | 0 | met |
| Largest frequency step between the four codes around the 24 MHz crossing (extracted) | at most 3 | 3.1614 | % | slow_hot | 1.2136 | 3.1614 | missed on the schematic |
| Smallest step around the crossing, and bit 0 alone against code 0 (extracted) | at least 0.1 | 1.1794 | % | fast_cold | 1.1794 | 2.8076 | met on the schematic |
| Last code's frequency, so that its third harmonic stays above 27.5 MHz, under mismatch (extracted) | at least 9.17 | 9.3387 | MHz | slow_hot sample 9 | 9.3387 | 9.8433 | met on the schematic |
| Pair's gm at 24 MHz with xin and amp_src where the replica's hold leaves them, over its gm at its own trip point, under mismatch (schematic) | at least 90 | 97.145 | % | fast_cold sample 10 | 97.145 | 101.35 | met on the schematic |
