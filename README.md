# naichirp

naichirp is a 24 MHz crystal oscillator IP on SKY130 for the BLE radio of an industrial sensor chip, built on the 1.8 V devices for 1.62 to 1.98 V and -40 to 125 C. Its main figure is start-up time. A plain Pierce stage cannot raise its negative resistance past the ceiling set by the crystal's 2 pF shunt, so growth from noise takes hundreds of microseconds. We kick the crystal first: an untrimmed ring oscillator with a binary MIM bank sweeps a chirp down through the crystal's resonance, a three-state driver injects it on XOUT, and a SystemVerilog state machine steps the bank and then powers the ring down. A constant-gm biased Pierce stage, boosted during start-up, grows the oscillation from there, and an amplitude regulator holds it near 0.4 mA of motional current, below the pair's compression, by steering the amplifier's bias down above that level. Nothing is trimmed per part.

```
              vdda                                    vddc                                   vddd
               |                                       |                                      |
 en, boost --> xo_bias --amp_src--> xo_amp             ring_osc <== n1..n5 ==> cap_bank <== code[5:0]
 rst_n ---'      (constant gm,     (Pierce pair,         |  (poly R into          (6-bit MIM)     |
                  boost fingers,    2 x 12 pF MIM,       |   each bank node)                      |
                  floor)            feedback switch)     v                                        |
               alc_bias  ^amp_ctl    |        |        divider (/2, 50%) --clk--> chirp_fsm (d_cosim, Icarus)
                   v     |          xin      xout           |                        |  |  |
                  xo_alc-'  <--------|--------|             |                        |  |  '--> done
                  (arm-current       |        |<------- inj_driver <---drive_en------'  |
                   sense, steers     '-[XTAL]-'                                ring_en--'
                   the amplifier's
                   diode; held while
                   drive_en is high)
```

The crystal is off chip. In the benches it is a model with Lm 11 mH, Cm 4 fF, Rm 60 ohm and C0 2 pF (series resonance 23.9935 MHz), with no pad or board capacitance on xin and xout.

## Results

Every figure below comes from the CI run of commit 3bab5c1 (`.ci/run` on a clean clone, 2026-12-25), which runs `signoff run` on naichirp.toml and on the four drawn cells' configurations, but for the start-up at the crossings, which comes from `make startup_crossings` on commit c5b3317. The ring, bank, divider and driver are simulated as Magic's extracted netlists with parallel fingers merged (layout/merge_fingers.py). The amplifier, reference and regulator are schematics with junction areas and wire estimates. Start-up figures come from the start-up model (model/startup.py), which takes every input from block simulations at the same corner. Worst is over the five corners.

| Row | Limit | Typical | Worst (where) | Netlist |
|---|---|---|---|---|
| chirp_top, divided ring at code 0 | at least 28 MHz | 40.64 | 29.14 (slow_hot), 28.97 under mismatch | extracted core |
| chirp_bottom, divided ring at code 63 | at most 20 MHz | 13.60 | 19.52 (fast_cold), 19.62 under mismatch | extracted core |
| negative_resistance, steady bias | at least 400 ohm | 563 | 428 (slow_cold) | schematic |
| frequency_shift over V and T | at most 20 ppm | 1.30 | 5.46 (fast_hot) | schematic |
| steady_power, regulated amplitude | at most 400 uW (200 project's own) | 99.9 | typical only | schematic |
| powerdown_leakage | at most 1 uA | | 0.055 (fast_hot only) | extracted core |
| amplitude_stability, overshoot over the regulated level | at most 20% | 1.92 | 4.72 (fast_hot) | schematic |
| steady_amplitude_low and _high (project's own), regulated level | 0.315 to 0.525 mA | 0.381 | 0.380 (slow_cold), 0.422 (fast_hot) | schematic |
| loop_overshoot (project's own), over the level being approached | at most 5% | 0.21 | 0.27 (fast_hot) | schematic |
| alc_filter_tau (project's own), regulator filter | at most 1.5 us | 0.42 | 0.56 (slow_hot) | schematic |
| alc_threshold_global (project's own), each flavour at 3 sigma | at most 5% | 1.39 | typical only | schematic |
| regulator_floor_ratio (project's own), pair current at the level over the floor | at least 1.5 | 1.65 | 1.57 (fast_cold) | schematic |
| regulator_floor_rn (project's own), Rn with the control at its limit | at least 60 ohm | 70.7 | **50.7 (slow_hot), missed** | schematic |
| regulator_droop (project's own), level over the control's first 2% move | at most 5% | 33.4 | **38.8 (slow_hot), missed** | schematic |
| speedup, start-up without injection over with it | at least 2 | 3.87 | 3.40 (slow_hot) | model |
| speedup_stretch | at least 3 (stretch) | 3.87 | 3.40 (slow_hot), met | model |
| Start-up time, cycles = 1, boost released at 160 us | spread within 25% of typical | 90.3 us | 107.2 us (slow_cold), 1.187 of typical; low side 0.928 (fast_cold); at the crossings 0.928 to 1.194 (ff, 1.62 V, 125 C) | model |
| startup_budget (project's own), start-up at typical | at most 110 us | 90.3 us | typical only | model |
| model_agreement, crystal current at the chirp's end | at most 20% | 7.1 | 7.1 (typical) | model against whole circuit |
| function, crystal current at the chirp's end, N = 4 | at least 10 uA | 22.84 | 18.91 (slow_cold) | whole circuit, extracted core |
| handover_growth (project's own) | at least 12% | 19.2 | 16.9 (fast_hot) | whole circuit, extracted core |
| restart_off_time, from 0.525 mA to 2 uA | at most 400 us | 275 | 293 (slow_hot) | schematic |
| chirp_step (project's own) | at most 3% | 2.08 | **3.16 (slow_hot), missed** | extracted core |
| flow_setup, flow_hold, flow_routing | 0 ns, 0 ns, 0 | | 1.58 ns, 0.092 ns, 0 | stock OpenROAD flow, slow and fast Liberty, 5% derate |

The start-up stays within 0.928 to 1.194 of typical at every crossing of tt, ss and ff with the ends of the supply and temperature ranges, and at ff, 1.8 V and 125 C (doc/startup_crossings.md, `make startup_crossings` on commit c5b3317, outside CI). The whole start-up on transistors (bench full_startup on the circuit of commit 49f3225, outside CI) reaches 90% at 92.7 us at typical and at 109.6 us at ff, 1.62 V and 125 C, against 90.3 and 107.9 us in the model (2.6% and 1.5% apart). The rest of the figures, the operating states, the boost time and the recommended cycles setting are in the datasheet (doc/datasheet.md). signoff's own table of every row, with its verdict, is doc/spec_table.md (`make spec_table`). Three rows are missed and stand in signoff/pending with three recorded attempts each (doc/design_notes.md): chirp_step misses at the slow corners by 0.16%, the regulator's droop is 26 to 39% against 5%, and the small-signal Rn with the regulator stuck at its limit is about 51 ohm at the slow corners, under Rm. signoff/pending also lists the amplified sense, short of the plan's 7 nUT at 125 C, and the clock output and ready flag, which are not built yet. The drawn cells pass their own configurations (DRC, LVS, extraction and one row each). Seven of the eight planted faults of naichirp.toml are caught (CI run of commit 3bab5c1). They are the regulator's steering pair swapped (negative_resistance, 50.6 ohm at slow_hot), its filter capacitor too large (alc_filter_tau, 2.04 to 3.43 us), its sense coupled from xin twice (regulator_threshold_level, 0.547 to 0.625 mA), the boost fingers' switch fed from vdda (startup_budget, 140.9 us in the model), the driver's pull-up of the wrong flavour (powerdown_leakage), the ring's resistor length (chirp_bottom) and a short dwell in the state machine (logic_bench). The eighth, a threshold device of the wrong flavour, moves the threshold by 17% but stays inside its row's band, so it stands in signoff/pending as a listed miss.

![Start-up with and without injection](doc/startup_corners.png)

![Drawn chirp core](doc/chirp_core.png)

## Commands

The main job runs the startup bench at the typical corner. It simulates the blocks that feed the start-up model and runs the model, then simulates the whole circuit on transistors to the chirp's end (N = 4 cycles per code, the state machine co-simulated in Icarus inside ngspice). It prints the start-up time, the crystal current at the chirp's end and their agreement, and leaves `build/run/system_typical.png`, the crystal's motional current, the bank code and done against time:

    make run

The tests build the state machine, the drawn core (build/gds) and its extracted netlists with merged fingers (build/merged, `make merged`), run the project's own tests (pytest), then the whole sign-off of naichirp.toml and of the four drawn cells' own configurations (ring_osc, cap_bank, divider, inj_driver: DRC, LVS, extraction and one row each), and print signoff/pending:

    make test

Both install their Python packages (requirements.txt) with pip. The machine image provides the tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (with its ivlng library for ngspice), Yosys, KLayout's Python module under $PYTHON_EXE (/opt/eda/bin/python3 by default), Magic and netgen (used by signoff), the sky130A PDK in $PDK_ROOT, and `signoff`. `.ci/run` installs what is left, calls `make test` and prints its wall time. In the CI run of commit 2d20fa4 it took 1734 s (28.9 minutes) of wall time on 8 cores with nothing else running, and 173.5 CPU minutes (user 10283 s and system 125 s of all its processes, read with /usr/bin/time -v). That is over the budget of 170 CPU minutes that keeps a 2-core machine well inside CI's 120 minutes, and signoff/pending lists it as ci_cpu_budget. The CI run of commit 3bab5c1, on the same benches, took 1657 s and 164.2 CPU minutes, so the same run varies by about 6% on this machine. The largest share is the startup bench, one run a corner and one more under the planted boost fault, about 11 to 15 CPU minutes each. Then come the frequency bench (three corners), amp_loop (five runs of about 2 minutes to 290 us), the chirp bench (53 runs and five under the ring fault) and the step bench. Every simulation runs ngspice on one thread (naichirp.toml's [spice] init), and the drawn cells' parallel fingers are merged (design notes).

`signoff` is the project's sign-off tool and a tool that the project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. In the CI run of commit 3bab5c1 naichirp.toml ended with SIGNOFF OPEN, because every row that failed is listed in signoff/pending, and the four drawn cells' configurations ended with SIGNOFF PASS.

Some targets are run by hand, outside CI. `make layout` writes the drawn core to build/gds (layout/chirp_core.py, KLayout's Python module), `make layout_png` redraws doc/chirp_core.png from it (layout/plot_core.py), and `make crossings` runs each block's shortest bench, amp_loop among them, at the crossings of the specification's ranges and writes doc/crossings.md (bench/crossings.py, about 20 minutes on 6 cores). `make startup_crossings` runs the startup bench at typical, at the twelve crossings of tt, ss and ff with the ends of the supply and temperature ranges, and at ff, 1.8 V and 125 C, holds each start-up within 0.75 to 1.25 of typical and writes doc/startup_crossings.md (about 36 minutes on 8 cores). `make cycles` sweeps the cycles setting through the model at typical (doc/cycles.md), `make restart` runs the restart case, `make model_plots` draws the datasheet's model plots, and `make transistor_startup` runs the whole start-up on transistors at typical against the model (about 28 minutes on one core). The same run at ff, 1.62 V and 125 C is `signoff sim signoff/transistor_startup.toml full_startup --corner fast_hot_low_vdd --samples 0 -j 1 --out build/full_startup`. One bench alone at one corner runs as, for example, `signoff sim signoff/naichirp.toml startup --corner slow_hot --samples 0 --out build/startup_slow_hot`.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | One SPICE subcircuit a block (xo_bias, xo_amp, xo_alc, ring_osc, cap_bank, divider, inj_driver), the state machine's co-simulation wrapper chirp_ctrl, and the top level naichirp.spice |
| rtl/ | chirp_fsm.sv and its Icarus testbenches |
| bench/ | ngspice decks, the crystal model, the command benches (startup, frequency), the amplitude loop's post step (amp_loop.py), the crossing table's generator and the plot scripts |
| layout/ | chirp_core.py, which draws ring_osc, cap_bank, divider and inj_driver with klayout.db, merge_fingers.py, which merges the extracted netlists' parallel fingers, and plot_core.py for the picture |
| model/ | The start-up model (startup.py), its block simulations (blocks.py) and the shared ngspice and measurement code (spice.py) |
| flow/ | The stock OpenROAD flow of chirp_fsm (config.mk, SDC) and its timing script |
| signoff/ | naichirp.toml, the locked limits copied unchanged, the drawn cells' own configurations, crossings.toml and the pending list |
| tests/ | pytest files, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | datasheet, design review table, design notes, the crossing table and plots |


