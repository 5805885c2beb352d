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

Every figure below comes from one run: `signoff run` inside `.ci/run` on a clean clone of commit b688a68 (2026-12-22), with the schematic netlists (junction areas and estimated wire loads). No block is drawn yet, so the rows that the specification holds after extraction are met on the schematic only. The start-up model and the state machine's flow are not built yet. Worst is over the five corners (typical, slow_cold, slow_hot, fast_cold, fast_hot) and, for the mismatch rows, over 12 fixed-seed samples at each named corner.

| Row | Limit | Typical | Worst (where) | Netlist |
|---|---|---|---|---|
| chirp_top, divided ring at code 0 | at least 28 MHz | 47.27 | 32.98 (slow_hot) | schematic |
| chirp_bottom, divided ring at code 63 | at most 20 MHz | 12.35 | 17.96 (fast_cold) | schematic |
| chirp_top_mismatch | at least 28 MHz | | 32.74 (slow_hot, sample 2) | schematic |
| chirp_bottom_mismatch | at most 20 MHz | | 18.09 (fast_cold, sample 12) | schematic |
| negative_resistance, steady bias | at least 400 ohm | 589 | 461 (slow_hot) | schematic |
| frequency_shift over V and T | at most 20 ppm | 1.07 | 6.13 (fast_hot) | schematic |
| steady_power, ring off, boost low | at most 400 uW | 249 | typical only | schematic |
| powerdown_leakage of the chirp core | at most 1 uA | | 0.071 (fast_hot only) | schematic |
| bias_startup | at most 5 us | 0.18 | 0.42 (slow_cold) | schematic |
| bias_stability, loop gain peak | at most 0.8 | 0.35 | 0.36 (slow_cold) | schematic |
| function_typical, crystal current at chirp end, N = 4 | at least 10 uA | 21.6 | typical only | schematic |
| function, the same at every corner | at least 10 uA | 21.6 | 12.2 (slow_hot) | schematic |
| function_powerdown, core current after the chirp | at most 1 uA | 0.017 | 0.075 (fast_hot) | schematic |
| logic_bench, failures | 0 | 0 | | RTL, Icarus |
| logic_reset, unknown outputs | 0 | 0 | | RTL, Icarus |
| restart_off_time (project's own row) | at most 400 us | 318 | 351 (slow_hot) | schematic |
| speedup, model_agreement, start-up spread | see signoff/pending | | | model not built |
| flow_setup, flow_hold, flow_routing | see signoff/pending | | | flow not built |

The ring's spread over the corners at code 0 is 2.06 (67.9 MHz at fast_cold over 33.0 MHz at slow_hot), printed as the goal ring_spread. The architecture's budget is 2.0, and the design notes say why it is missed. CI took 2107 s of wall time on 8 cores in that run, most of it the five whole-circuit runs side by side. The CI run of commit 5745af2 (2026-12-23) gave the same figures in 1867 s.

Several of the architecture's budgets, which carry margin for the model and the layout, are not met yet by this first cut, although every row above that is built passes. The figures below come from the same CI run, except two: the 2.28% step was measured at typical with an earlier version of the chirp bench (signoff sim, four periods at codes 21 and 22, schematic), and the 23 CPU minutes are the time of one `signoff sim` run of the system bench at typical, alone on the machine.

| Budget | Plan | This cut |
|---|---|---|
| Amplifier gm, steady / boost, typical | at least 5.5 / 11 to 13 mS | 4.56 / 9.58 mS |
| Rn at steady bias, typical / worst | at least 600 / 480 ohm | 589 / 461 ohm |
| Rn minus Rm at boost, worst over typical | at least 0.9 | 0.87 (fast_hot) |
| Ring spread over the corners | at most 2.0 | 2.06 |
| Step between codes at 24 MHz | at most 3% | 2.28% typical (measured), about 3.1 to 3.3% at the slow corners (estimated from the ratio) |
| Crystal current at the end of the N = 4 chirp | at least 15 uA every corner | 12.2 uA at slow_hot, 14.3 uA at slow_cold |
| Whole-circuit run | 4 CPU minutes | 23 CPU minutes at typical |

![Whole circuit at typical](doc/system_typical.png)

The plot is made by `make run` (bench/plot_system.py, from the system bench's waveform file) and was committed from a run of 2026-12-22 on the schematic, whose netlist still had the first damping switch (off for the whole run). Its crystal current at the chirp's end, 21.59 uA, agrees with the CI run. The motional current peaks near 27 uA as the chirp crosses the crystal's resonance (about 4 us), decays under the driver's load for the rest of the sweep, and grows again once done rises and the amplifier takes over. The short spikes in the code trace are carries, where the bank bits' buffers do not switch at exactly the same instant and the plot samples the code in between.

## Commands

The main job simulates the whole circuit on transistors at the typical corner (N = 4 cycles per code, the state machine co-simulated in Icarus inside ngspice) and leaves `build/run/system_typical.png`, the crystal's motional current, the bank code and done against time:

    make run

The tests build the state machine, run the project's own tests (pytest), then the whole sign-off on every configuration in signoff/, and print signoff/pending:

    make test

Both install their Python packages (requirements.txt) with pip. The machine image provides the tools: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (with its ivlng library for ngspice), Yosys, the sky130A PDK in $PDK_ROOT, and `signoff`. `.ci/run` installs what is left, calls `make test` and prints its wall time.

`signoff` is the project's sign-off tool and a tool that the project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today it ends with SIGNOFF OPEN, because the rows and parts listed in signoff/pending are not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | One SPICE subcircuit a block (xo_bias, xo_amp, ring_osc, cap_bank, divider, inj_driver), the state machine's co-simulation wrapper chirp_ctrl, and the top level naichirp.spice |
| rtl/ | chirp_fsm.sv and its Icarus testbenches |
| bench/ | ngspice decks, the crystal model, the frequency command bench and the plot script |
| signoff/ | naichirp.toml, the locked limits copied unchanged, and the pending list |
| tests/ | pytest files, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | datasheet, design review table, design notes and plots |

The start-up model (model/), the layout script (layout/) and the state machine's OpenROAD flow (flow/) are not built yet; signoff/pending lists them.
