# Start-up at the crossings

Copied by make startup_crossings from the spec/table.md that signoff wrote in its last run of signoff/startup_crossings.toml,
on commit c5b3317. The Status column is signoff's own wording.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up without injection over start-up with it (model) | at least 2 | 3.399 |  | slow_hot | 3.399 | 4.5489 | met on the schematic |
| Start-up time at tt, 1.8 V, 27 C (model) | no limit | 90.331 | us | typical | 90.331 | 90.331 | measured on the schematic (stretch) |
| Start-up time at tt, 1.62 V, -40 C (model) | no limit | 93.405 | us | typical_cold_low_vdd | 93.405 | 93.405 | measured on the schematic (stretch) |
| Start-up time at tt, 1.98 V, -40 C (model) | no limit | 86.94 | us | typical_cold_high_vdd | 86.94 | 86.94 | measured on the schematic (stretch) |
| Start-up time at tt, 1.62 V, 125 C (model) | no limit | 101.77 | us | typical_hot_low_vdd | 101.77 | 101.77 | measured on the schematic (stretch) |
| Start-up time at tt, 1.98 V, 125 C (model) | no limit | 92.584 | us | typical_hot_high_vdd | 92.584 | 92.584 | measured on the schematic (stretch) |
| Start-up time at ss, 1.62 V, -40 C (model) | no limit | 107.22 | us | slow_cold | 107.22 | 107.22 | measured on the schematic (stretch) |
| Start-up time at ss, 1.98 V, -40 C (model) | no limit | 93.796 | us | slow_cold_high_vdd | 93.796 | 93.796 | measured on the schematic (stretch) |
| Start-up time at ss, 1.62 V, 125 C (model) | no limit | 106.44 | us | slow_hot | 106.44 | 106.44 | measured on the schematic (stretch) |
| Start-up time at ss, 1.98 V, 125 C (model) | no limit | 97.444 | us | slow_hot_high_vdd | 97.444 | 97.444 | measured on the schematic (stretch) |
| Start-up time at ff, 1.62 V, -40 C (model) | no limit | 93.206 | us | fast_cold_low_vdd | 93.206 | 93.206 | measured on the schematic (stretch) |
| Start-up time at ff, 1.98 V, -40 C (model) | no limit | 83.831 | us | fast_cold | 83.831 | 83.831 | measured on the schematic (stretch) |
| Start-up time at ff, 1.62 V, 125 C (model) | no limit | 107.88 | us | fast_hot_low_vdd | 107.88 | 107.88 | measured on the schematic (stretch) |
| Start-up time at ff, 1.8 V, 125 C (model) | no limit | 101.95 | us | fast_hot_nominal_vdd | 101.95 | 101.95 | measured on the schematic (stretch) |
| Start-up time at ff, 1.98 V, 125 C (model) | no limit | 96.244 | us | fast_hot | 96.244 | 96.244 | measured on the schematic (stretch) |

Each crossing over typical, from the goals of the same run:

| Goal | Figure | Status |
|---|---|---|
| spread_typical_cold_low_vdd/min | 1.034 (at least 0.75) | pass |
| spread_typical_cold_low_vdd/max | 1.034 (at most 1.25) | pass |
| spread_typical_cold_high_vdd/min | 0.96246 (at least 0.75) | pass |
| spread_typical_cold_high_vdd/max | 0.96246 (at most 1.25) | pass |
| spread_typical_hot_low_vdd/min | 1.1266 (at least 0.75) | pass |
| spread_typical_hot_low_vdd/max | 1.1266 (at most 1.25) | pass |
| spread_typical_hot_high_vdd/min | 1.0249 (at least 0.75) | pass |
| spread_typical_hot_high_vdd/max | 1.0249 (at most 1.25) | pass |
| spread_slow_cold/min | 1.187 (at least 0.75) | pass |
| spread_slow_cold/max | 1.187 (at most 1.25) | pass |
| spread_slow_cold_high_vdd/min | 1.0384 (at least 0.75) | pass |
| spread_slow_cold_high_vdd/max | 1.0384 (at most 1.25) | pass |
| spread_slow_hot/min | 1.1783 (at least 0.75) | pass |
| spread_slow_hot/max | 1.1783 (at most 1.25) | pass |
| spread_slow_hot_high_vdd/min | 1.0787 (at least 0.75) | pass |
| spread_slow_hot_high_vdd/max | 1.0787 (at most 1.25) | pass |
| spread_fast_cold_low_vdd/min | 1.0318 (at least 0.75) | pass |
| spread_fast_cold_low_vdd/max | 1.0318 (at most 1.25) | pass |
| spread_fast_cold/min | 0.92804 (at least 0.75) | pass |
| spread_fast_cold/max | 0.92804 (at most 1.25) | pass |
| spread_fast_hot_low_vdd/min | 1.1943 (at least 0.75) | pass |
| spread_fast_hot_low_vdd/max | 1.1943 (at most 1.25) | pass |
| spread_fast_hot_nominal_vdd/min | 1.1286 (at least 0.75) | pass |
| spread_fast_hot_nominal_vdd/max | 1.1286 (at most 1.25) | pass |
| spread_fast_hot/min | 1.0655 (at least 0.75) | pass |
| spread_fast_hot/max | 1.0655 (at most 1.25) | pass |
