# naichirp

naichirp is a 24 MHz crystal oscillator IP on SKY130 for the BLE radio of an industrial sensor chip, built on the 1.8 V devices for 1.62 to 1.98 V and -40 to 125 C. Its main figure is start-up time. A plain Pierce stage cannot raise its negative resistance past the ceiling set by the crystal's 2 pF shunt, so growth from noise takes hundreds of microseconds. We kick the crystal first: an untrimmed ring oscillator with a binary MIM bank sweeps a chirp down through the crystal's resonance, a three-state driver injects it on XOUT, and a SystemVerilog state machine steps the bank and then powers the ring down. A constant-gm biased Pierce stage, boosted during start-up, grows the oscillation from there. Nothing is trimmed per part.

```
              vdda                                    vddc                                   vddd
               |                                       |                                      |
 en, boost --> xo_bias --amp_src--> xo_amp             ring_osc <== n1..n5 ==> cap_bank <== code[5:0]
 rst_n ---'      (constant gm,     (Pierce pair,         |  (poly R into          (6-bit MIM)     |
                  boost fingers)    2 x 12 pF MIM,       |   each bank node)                      |
                                    feedback switch)     v                                        |
                                     |        |        divider (/2, 50%) --clk--> chirp_fsm (d_cosim, Icarus)
                                    xin      xout           |                        |  |  |
                                     |        |<------- inj_driver <---drive_en------'  |  '--> done
                                     '-[XTAL]-'                                ring_en--'
```

The crystal is off chip. In the benches it is a model with Lm 11 mH, Cm 4 fF, Rm 60 ohm and C0 2 pF (series resonance 23.9935 MHz).

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 811851c (2026-12-23), which runs `signoff run` on naichirp.toml and on the four drawn cells' configurations. The ring, bank, divider and driver are drawn (layout/chirp_core.py) and simulated as Magic's extracted netlists with capacitance, in which layout/merge_fingers.py turns each device's parallel fingers into one instance (m and mult equal to the finger count). The reference, the amplifier and the state machine's buffers are schematics with junction areas and estimated wire loads. Worst is over the five corners (typical, slow_cold, slow_hot, fast_cold, fast_hot) and, for the mismatch rows, over 12 fixed-seed samples at each named corner. Rows marked as the project's own are not in the specification.

| Row | Limit | Typical | Worst (where) | Netlist |
|---|---|---|---|---|
| chirp_top, divided ring at code 0 | at least 28 MHz | 40.50 | 29.13 (slow_hot) | extracted core |
| chirp_bottom, divided ring at code 63 | at most 20 MHz | 13.60 | 19.51 (fast_cold) | extracted core |
| chirp_top_mismatch | at least 28 MHz | | 28.96 (slow_hot, sample 9) | extracted core |
| chirp_bottom_mismatch | at most 20 MHz | | 19.61 (fast_cold, sample 5) | extracted core |
| negative_resistance, steady bias | at least 400 ohm | 586 | 456 (slow_hot) | schematic |
| frequency_shift over V and T | at most 20 ppm | 3.68 | 7.84 (fast_hot) | schematic |
| steady_power, ring off, boost low | at most 400 uW | 249 | typical only | schematic |
| powerdown_leakage of the chirp core | at most 1 uA | | 0.054 (fast_hot only) | extracted core |
| bias_startup | at most 5 us | 0.19 | 0.44 (slow_cold) | schematic |
| bias_stability, loop gain peak | at most 0.8 | 0.35 | 0.36 (slow_cold) | schematic |
| function_typical, crystal current at chirp end, N = 4 | at least 10 uA | 22.53 | typical only | whole circuit, extracted core |
| function, the same at every corner | at least 10 uA | 22.53 | 18.59 (slow_cold) | whole circuit, extracted core |
| function_powerdown, core current after the chirp | at most 1 uA | 0.0034 | 0.048 (fast_hot) | whole circuit, extracted core |
| logic_bench, logic_reset | 0 | 0 | | RTL, Icarus |
| restart_off_time (project's own) | at most 400 us | 318 | 350 (slow_hot) | schematic |
| handover_growth, growth in the 5 us after release (project's own) | at least 12% | 19.25 | 14.15 (fast_hot) | whole circuit, extracted core |
| handover_gm, pair's gm at hand-over (project's own) | at least 90% | | 97.1 (fast_cold, sample 10) | schematic |
| reset_ring_off (project's own) | 0 | 0 | | RTL, Icarus |
| chirp_step, largest step around 24 MHz (project's own) | at most 3% | 2.08 | **3.16 (slow_hot), missed**; 3.14 at slow_cold | extracted core |
| chirp_step_positive (project's own) | at least 0.1% | 1.82 | 1.18 (fast_cold) | extracted core |
| third_harmonic_clear, last code at the slow corners (project's own) | at least 9.17 MHz | | 9.34 (slow_hot, sample 9) | extracted core |
| speedup, model_agreement, start-up spread | see signoff/pending | | | model not built |
| flow_setup, flow_hold, flow_routing | see signoff/pending | | | flow not built |

The drawn cells, each in its own configuration at typical, slow_hot and fast_cold, have no DRC violation in KLayout's deck or Magic's rules and match their schematics in LVS. Each carries one row of its own.

| Cell | Area | Wiring | Row | Limit | Worst |
|---|---|---|---|---|---|
| ring_osc | 2448 um2 | 247 fF | ring alone, with a clock inverter on out | 83 to 112, 58.6 to 79.3, 115 to 156 MHz | 97.6, 69.0, 135.5 MHz |
| cap_bank | 7058 um2 | 546 fF | bank_swing, code 63 less code 0 at n1 | at least 60 units | 62.05 units |
| | | | bank_lsb_share, bit 0 over bit 1 | at least 48% | 48.8% (fast_cold) |
| divider | 326 um2 | 79 fF | divider_toggle at 177 MHz | 0.99 to 1.01 | 1.000 |
| inj_driver | 653 um2 | 150 fF | driver_rout at 24 MHz into 12 pF | at most 50 ohm | 44.4 ohm (fast_cold) |

![Drawn chirp core](doc/chirp_core.png)

The picture is made by `make layout_png` (layout/plot_core.py) from the GDS that `make layout` writes. The ring's five stages sit in one row in the order 3, 2, 4, 1, 5, so every node runs about one stage pitch, and each node has one 8.45 um MIM plate. The bank has one array a node with a ring of dummy units, each bit a group with one merged bottom plate and its switch below it.

The ring's spread over the corners is 1.89 at code 0 (ring_spread, 55.03 MHz at fast_cold over 29.13 MHz at slow_hot) and 2.08 at code 63. Each block's shortest bench was also run at the crossings of the specification's ranges (doc/crossings.md, made by `make crossings` on commit 811851c's circuit, outside CI). There only chirp_step misses, at slow_cold, as at the sign-off corner of that name.

One of the project's own rows is missed and listed in signoff/pending with its attempts. chirp_step is 3.16% at slow_hot, because the ring crosses 24 MHz at code 6 there, and with the spread at code 63 the step cannot come under 3% without taking chirp_top or chirp_bottom past its limit. The system bench reads the crystal current over the three cycles after the driver releases, since before it the arm also carries the driver's forced current at the last code's frequency (design notes).

The architecture's budgets stand as below, with figures from the same CI run unless named otherwise. The system bench's CPU minutes per corner come from `signoff sim signoff/naichirp.toml system --corner CORNER` runs of 2026-12-23 on the circuit of commit 811851c, four at a time on the machine.

| Budget | Plan | Now |
|---|---|---|
| Crystal current at the end of the N = 4 chirp | at least 15 uA, and 0.8 of typical at the slow corners | 18.59 uA (slow_cold), 0.83 and 0.87 of typical: met |
| Rn minus Rm at boost, worst over typical | at least 0.85 | 0.876 (slow_hot): met |
| First-order start-up over typical (design notes) | 0.85 to 1.15 | 0.86 (fast_cold) to 1.21 (slow_hot) |
| Step between codes at 24 MHz | at most 3% | 3.16% (slow_hot) |
| Ring spread at code 63 | about 2.0 | 2.08 |
| Whole-circuit run | 12 CPU minutes at typical, 18 at the slow corners, within 3% of a run at half the step | 8.3 at typical, 9.3 and 9.6 at slow_hot and slow_cold, 7.2 and 10.7 at fast_hot and fast_cold; 0.4% and 0.8% from the 50 ps run: met |
| CI | about 190 CPU minutes, near 30 minutes on 8 cores | 87 CPU minutes, 14 minutes (840 s) of wall time on 8 cores: met |

The whole-circuit plot below is drawn by bench/plot_system.py from the typical system run of the CI run named above (extracted core). The short dips in the code come at carries (31 to 32, for example), where the lower bits fall just before the next bit rises. `make run` redraws it.

![Whole circuit at typical](doc/system_typical.png)

## Commands

The main job simulates the whole circuit on transistors at the typical corner (N = 4 cycles per code, the state machine co-simulated in Icarus inside ngspice) and leaves `build/run/system_typical.png`, the crystal's motional current, the bank code and done against time:

    make run

The tests build the state machine, the drawn core (build/gds) and its extracted netlists with merged fingers (build/merged, `make merged`), run the project's own tests (pytest), then the whole sign-off of naichirp.toml and of the four drawn cells' own configurations (ring_osc, cap_bank, divider, inj_driver: DRC, LVS, extraction and one row each), and print signoff/pending:

    make test

Both install their Python packages (requirements.txt) with pip. The machine image provides the tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (with its ivlng library for ngspice), Yosys, KLayout's Python module under $PYTHON_EXE (/opt/eda/bin/python3 by default), Magic and netgen (used by signoff), the sky130A PDK in $PDK_ROOT, and `signoff`. `.ci/run` installs what is left, calls `make test` and prints its wall time. In the CI run named above it took 840 s (14 minutes) of wall time on 8 cores and 87 CPU minutes (user and system time of all its processes, read with /usr/bin/time). The five whole-circuit runs take about 45 of those minutes and set the wall time. Every simulation runs ngspice on one thread (naichirp.toml's [spice] init), which halved the CPU time of a run against ngspice's default of two, and the merged fingers more than halved it again (design notes).

`signoff` is the project's sign-off tool and a tool that the project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today naichirp.toml ends with SIGNOFF OPEN, because the rows and parts listed in signoff/pending are not met or not built yet, and the four drawn cells' configurations end with SIGNOFF PASS.

Three more targets are run by hand. `make layout` writes the drawn core to build/gds (layout/chirp_core.py, KLayout's Python module), `make layout_png` redraws doc/chirp_core.png from it (layout/plot_core.py), and `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md (bench/crossings.py, about 15 minutes on 3 cores).

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | One SPICE subcircuit a block (xo_bias, xo_amp, ring_osc, cap_bank, divider, inj_driver), the state machine's co-simulation wrapper chirp_ctrl, and the top level naichirp.spice |
| rtl/ | chirp_fsm.sv and its Icarus testbenches |
| bench/ | ngspice decks, the crystal model, the frequency command bench, the crossing table's generator and the plot script |
| layout/ | chirp_core.py, which draws ring_osc, cap_bank, divider and inj_driver with klayout.db, merge_fingers.py, which merges the extracted netlists' parallel fingers, and plot_core.py for the picture |
| signoff/ | naichirp.toml, the locked limits copied unchanged, the drawn cells' own configurations, crossings.toml and the pending list |
| tests/ | pytest files, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | datasheet, design review table, design notes, the crossing table and plots |

The start-up model (model/) and the state machine's OpenROAD flow (flow/) are not built yet, and signoff/pending lists them.
