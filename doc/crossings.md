Written by bench/crossings.py from signoff/crossings.toml and the run of `make crossings JOBS=4 CROSSING_BENCHES="chirp step amp_rn bias_start bias_loop leakage driver_rout divider_toggle amp_loop alc_threshold alc_filter"` on fc4502e plus working-tree changes, with xo_alc as committed. Edit those, not this file.

# Crossing runs

The five sign-off corners pair slow devices with a low supply and high passives, and fast devices with a high supply and low passives. The specification's ranges also allow the crossings below, so we run each block's shortest bench once at each of them, outside CI, with signoff/crossings.toml and no mismatch samples. The typical corner is run alongside for reference, and slow_cold is the sign-off corner of the same name.

Benches: chirp, step, amp_rn, bias_start, bias_loop, leakage, driver_rout, divider_toggle, amp_loop, alc_threshold, alc_filter. The drawn cells (cap_bank, divider, inj_driver, ring_osc) ran as extracted netlists (Magic's, with parallel fingers merged by layout/merge_fingers.py), and the other blocks as schematics.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 | 27 | typical |
| typical_cold_low_vdd | tt | 1.62 | -40 | typical |
| typical_hot_high_vdd | tt | 1.98 | 125 | typical |
| slow_cold | ss | 1.62 | -40 | high |
| fast_hot_low_vdd | ff | 1.62 | 125 | low |
| slow_cold_low_rc | ss | 1.62 | -40 | low |
| slow_hot_low_rc | ss | 1.62 | 125 | low |
| fast_cold_high_rc | ff | 1.98 | -40 | high |
| fast_hot_high_rc | ff | 1.98 | 125 | high |

## Regulated level

The level is amp_loop's steady_ma, the motional current amplitude that xo_alc holds once boost is released, and the threshold is alc_threshold's thr_ma. At one process corner the level must hold within 10% over supply and temperature, counted as the highest level over the lowest, less one. Resistors and capacitors move the level as 1/R of the poly, which is the process tracking that we want, so only crossings with the same passives are compared.

| Corner | Process | Supply (V) | Temperature (C) | Passives | Level (mA) | Over typical | Threshold (mA) |
|---|---|---|---|---|---|---|---|
| typical | tt | 1.8 | 27 | typical | 0.4108 | 1.000 | 0.3611 |
| typical_cold_low_vdd | tt | 1.62 | -40 | typical | 0.4225 | 1.029 | 0.3766 |
| typical_hot_high_vdd | tt | 1.98 | 125 | typical | 0.4118 | 1.002 | 0.3577 |
| slow_cold | ss | 1.62 | -40 | high | 0.3633 | 0.8843 | 0.3198 |
| fast_hot_low_vdd | ff | 1.62 | 125 | low | 0.5036 | 1.226 | 0.4469 |
| slow_cold_low_rc | ss | 1.62 | -40 | low | 0.5249 | 1.278 | 0.4609 |
| slow_hot_low_rc | ss | 1.62 | 125 | low | 0.5036 | 1.226 | 0.4226 |
| fast_cold_high_rc | ff | 1.98 | -40 | high | 0.3633 | 0.8844 | 0.3274 |
| fast_hot_high_rc | ff | 1.98 | 125 | high | 0.3562 | 0.8670 | 0.3162 |

- tt: 2.9% over 1.62 to 1.98 V and -40 to 125 C with typical passives (typical, typical_cold_low_vdd, typical_hot_high_vdd), met.
- ss: 4.2% over 1.62 V and -40 to 125 C with low passives (slow_cold_low_rc, slow_hot_low_rc), met. slow_cold has no other crossing with the same passives.
- ff: 2.0% over 1.98 V and -40 to 125 C with high passives (fast_cold_high_rc, fast_hot_high_rc), met. fast_hot_low_vdd has no other crossing with the same passives.

## Figures

Each figure is held to the sign-off row that judges it, where one exists, and ✗ marks a miss. A row held at named sign-off corners only (powerdown_leakage at fast_hot, for example) is applied at the crossings with the same process and temperature, as its limit says. Mismatch rows are applied to the nominal run. A figure that the bench did not print reads n/a, which counts as a miss where there is a limit.

| Figure | Unit | Row | Limit | typical | typical_cold_low_vdd | typical_hot_high_vdd | slow_cold | fast_hot_low_vdd | slow_cold_low_rc | slow_hot_low_rc | fast_cold_high_rc | fast_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| chirp.top_mhz | MHz | chirp_top | min 28 | 40.64 | 38.03 | 40.37 | 29.57 | 46.08 | 40.54 | 40.18 | 38.19 | 34.91 |
| chirp.bottom_mhz | MHz | chirp_bottom, third_harmonic_clear | max 20, min 9.17 at ss -40 C and ss 125 C | 13.60 | 13.20 | 13.23 | 9.771 | 17.06 | 16.26 | 15.80 | 11.12 | 10.22 |
| chirp.vddc_chirp_ua | uA |  |  | 979.0 | 754.9 | 1258 | 641.8 | 1018 | 808.6 | 841.4 | 1077 | 1104 |
| step.cross_code |  |  |  | 20 | 18 | 20 | 6 | 33 | 27 | 26 | 14 | 11 |
| step.cross_mhz | MHz |  |  | 24.52 | 24.37 | 24.09 | 24.55 | 24.17 | 24.33 | 24.20 | 24.49 | 24.22 |
| step.max_step_pct | % | chirp_step | max 3 | 2.083 | 2.074 | 2.160 | 3.136 ✗ | 1.475 | 1.430 | 1.548 | 2.822 | 2.706 |
| step.min_step_pct | % | chirp_step_positive | min 0.1 | 1.821 | 1.856 | 1.843 | 2.764 | 1.284 | 1.305 | 1.367 | 2.450 | 2.565 |
| amp_rn.rn_ohm | ohm | negative_resistance | min 400 | 561.4 | 541.6 | 546.6 | 426.9 | 584.1 | 676.5 | 674.8 | 452.0 | 399.9 ✗ |
| amp_rn.rn_boost_ohm | ohm |  |  | 871.4 | 871.0 | 831.8 | 843.9 | 739.8 | 846.3 | 831.0 | 848.0 | 745.5 |
| amp_rn.rn_boost_lo_ohm | ohm |  |  | 864.1 | 860.9 | 824.5 | 802.7 | 751.8 | 868.2 | 851.0 | 813.6 | 712.0 |
| amp_rn.gm_ms | mS |  |  | 4.405 | 4.155 | 4.480 | 3.654 | 4.833 | 4.775 | 4.985 | 3.943 | 3.909 |
| amp_rn.amp_ua | uA |  |  | 124.7 | 97.28 | 161.6 | 84.07 | 181.9 | 114.2 | 181.1 | 91.74 | 142.2 |
| bias_start.start_us | us | bias_startup | max 5 | 0.07777 | 0.1092 | 0.06510 | 0.1268 | 0.08115 | 0.1205 | 0.1080 | 0.05520 | 0.05809 |
| bias_start.amp_start_us | us |  |  | 1.302 | 1.869 | 0.8831 | 2.593 | 1.013 | 1.822 | 1.328 | 1.437 | 0.9581 |
| bias_start.ref_final_ua | uA |  |  | 10.11 | 8.201 | 12.69 | 7.187 | 14.12 | 9.661 | 14.01 | 8.101 | 11.48 |
| bias_loop.loop_gain |  | bias_stability | max 0.8 | 0.3473 | 0.3611 | 0.3368 | 0.3603 | 0.3435 | 0.3645 | 0.3455 | 0.3503 | 0.3337 |
| leakage.off_ua | uA | powerdown_leakage | max 1 at ff 125 C | 0.001271 | 0.001086 | 0.01346 | 0.001045 | 0.03994 | 0.0009227 | 0.004218 | 0.001721 | 0.05500 |
| driver_rout.rout_ohm | ohm | driver_rout | max 45 | 22.66 | 23.29 | 26.64 | 26.84 | 41.48 | 26.84 | 34.56 | 37.21 | 31.32 |
| divider_toggle.ratio |  | divider_toggle | 0.99 to 1.01 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| amp_loop.steady_ma | mA | steady_amplitude_low, steady_amplitude_high | min 0.315, max 0.525 | 0.4108 | 0.4225 | 0.4118 | 0.3633 | 0.5036 | 0.5249 | 0.5036 | 0.3633 | 0.3562 |
| amp_loop.boost_ma | mA |  |  | 0.4197 | 0.4331 | 0.4215 | 0.3736 | 0.5186 | 0.5409 | 0.5218 | 0.3705 | 0.3648 |
| amp_loop.overshoot_pct | % | amplitude_stability | max 20 | 2.237 | 2.575 | 2.425 | 2.915 | 3.070 | 3.124 | 3.729 | 2.048 | 2.473 |
| amp_loop.loop_overshoot_pct | % | loop_overshoot | max 5 | 0.2007 | 0.2090 | 0.2077 | 0.2097 | 0.1999 | 0.2057 | 0.2110 | 0.2102 | 0.2097 |
| amp_loop.settle_release_us | us |  |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| amp_loop.pair_over_floor |  | regulator_floor_ratio | min 1.5 | 1.785 | 2.179 | 1.913 | 2.446 | 2.850 | 1.993 | 1.565 | 2.361 | 2.775 |
| amp_loop.knee_fall_pct | % | regulator_quiet_below_knee | max 2 | -1.305 | -2.296 | -0.7084 | -2.684 | -0.3862 | -3.004 | -0.7405 | -1.323 | -0.5692 |
| amp_loop.droop_pct | % | regulator_droop | max 5 | 27.64 ✗ | 26.81 ✗ | 26.16 ✗ | 29.19 ✗ | 18.15 ✗ | 24.48 ✗ | 26.08 ✗ | 28.22 ✗ | 25.62 ✗ |
| alc_threshold.thr_ma | mA | regulator_threshold_level | 0.27 to 0.5 | 0.3611 | 0.3766 | 0.3577 | 0.3198 | 0.4469 | 0.4609 | 0.4226 | 0.3274 | 0.3162 |
| alc_filter.tau_us | us | alc_filter_tau | max 1.5 | 0.4199 | 0.4064 | 0.4473 | 0.5026 | 0.3516 | 0.3070 | 0.3372 | 0.5151 | 0.5741 |

## Misses

| Block | Row | Corner | Figure | Limit |
|---|---|---|---|---|
| cap_bank | chirp_step | slow_cold | 3.136 % | max 3 |
| xo_amp | negative_resistance | fast_hot_high_rc | 399.9 ohm | min 400 |
| xo_alc | regulator_droop | typical | 27.64 % | max 5 |
| xo_alc | regulator_droop | typical_cold_low_vdd | 26.81 % | max 5 |
| xo_alc | regulator_droop | typical_hot_high_vdd | 26.16 % | max 5 |
| xo_alc | regulator_droop | slow_cold | 29.19 % | max 5 |
| xo_alc | regulator_droop | fast_hot_low_vdd | 18.15 % | max 5 |
| xo_alc | regulator_droop | slow_cold_low_rc | 24.48 % | max 5 |
| xo_alc | regulator_droop | slow_hot_low_rc | 26.08 % | max 5 |
| xo_alc | regulator_droop | fast_cold_high_rc | 28.22 % | max 5 |
| xo_alc | regulator_droop | fast_hot_high_rc | 25.62 % | max 5 |
