# Start-up at the crossings

Copied by make startup_crossings from the spec/table.md that signoff wrote in its last run of signoff/startup_crossings.toml,
on commit e27d8cc-dirty. The Status column is signoff's own wording.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up without injection over start-up with it (model) | at least 2 | 3.3655 |  | slow_hot | 3.3655 | 4.4641 | met on the schematic |
| Start-up time at tt, 1.8 V, 27 C (model) | no limit | 88.513 | us | typical | 88.513 | 88.513 | measured on the schematic (stretch) |
| Start-up time at tt, 1.62 V, -40 C (model) | no limit | 90.42 | us | typical_cold_low_vdd | 90.42 | 90.42 | measured on the schematic (stretch) |
| Start-up time at tt, 1.98 V, -40 C (model) | no limit | 84.113 | us | typical_cold_high_vdd | 84.113 | 84.113 | measured on the schematic (stretch) |
| Start-up time at tt, 1.62 V, 125 C (model) | no limit | 105.69 | us | typical_hot_low_vdd | 105.69 | 105.69 | measured on the schematic (stretch) |
| Start-up time at tt, 1.98 V, 125 C (model) | no limit | 97.007 | us | typical_hot_high_vdd | 97.007 | 97.007 | measured on the schematic (stretch) |
| Start-up time at ss, 1.62 V, -40 C (model) | no limit | 103.88 | us | slow_cold | 103.88 | 103.88 | measured on the schematic (stretch) |
| Start-up time at ss, 1.98 V, -40 C (model) | no limit | 91.098 | us | slow_cold_high_vdd | 91.098 | 91.098 | measured on the schematic (stretch) |
| Start-up time at ss, 1.62 V, 125 C (model) | no limit | 105.51 | us | slow_hot | 105.51 | 105.51 | measured on the schematic (stretch) |
| Start-up time at ss, 1.98 V, 125 C (model) | no limit | 96.951 | us | slow_hot_high_vdd | 96.951 | 96.951 | measured on the schematic (stretch) |
| Start-up time at ff, 1.62 V, -40 C (model) | no limit | 91.912 | us | fast_cold_low_vdd | 91.912 | 91.912 | measured on the schematic (stretch) |
| Start-up time at ff, 1.98 V, -40 C (model) | no limit | 82.585 | us | fast_cold | 82.585 | 82.585 | measured on the schematic (stretch) |
| Start-up time at ff, 1.62 V, 125 C (model) | no limit | 121.02 | us | fast_hot_low_vdd | 121.02 | 121.02 | measured on the schematic (stretch) |
| Start-up time at ff, 1.8 V, 125 C (model) | no limit | 115.29 | us | fast_hot_nominal_vdd | 115.29 | 115.29 | measured on the schematic (stretch) |
| Start-up time at ff, 1.98 V, 125 C (model) | no limit | 109.79 | us | fast_hot | 109.79 | 109.79 | measured on the schematic (stretch) |

Each crossing over typical, from the goals of the same run:

| Goal | Figure | Status |
|---|---|---|
| spread_typical_cold_low_vdd/min | 1.0215 (at least 0.75) | pass |
| spread_typical_cold_low_vdd/max | 1.0215 (at most 1.25) | pass |
| spread_typical_cold_high_vdd/min | 0.95029 (at least 0.75) | pass |
| spread_typical_cold_high_vdd/max | 0.95029 (at most 1.25) | pass |
| spread_typical_hot_low_vdd/min | 1.1941 (at least 0.75) | pass |
| spread_typical_hot_low_vdd/max | 1.1941 (at most 1.25) | pass |
| spread_typical_hot_high_vdd/min | 1.096 (at least 0.75) | pass |
| spread_typical_hot_high_vdd/max | 1.096 (at most 1.25) | pass |
| spread_slow_cold/min | 1.1736 (at least 0.75) | pass |
| spread_slow_cold/max | 1.1736 (at most 1.25) | pass |
| spread_slow_cold_high_vdd/min | 1.0292 (at least 0.75) | pass |
| spread_slow_cold_high_vdd/max | 1.0292 (at most 1.25) | pass |
| spread_slow_hot/min | 1.192 (at least 0.75) | pass |
| spread_slow_hot/max | 1.192 (at most 1.25) | pass |
| spread_slow_hot_high_vdd/min | 1.0953 (at least 0.75) | pass |
| spread_slow_hot_high_vdd/max | 1.0953 (at most 1.25) | pass |
| spread_fast_cold_low_vdd/min | 1.0384 (at least 0.75) | pass |
| spread_fast_cold_low_vdd/max | 1.0384 (at most 1.25) | pass |
| spread_fast_cold/min | 0.93303 (at least 0.75) | pass |
| spread_fast_cold/max | 0.93303 (at most 1.25) | pass |
| spread_fast_hot_low_vdd/min | 1.3673 (at least 0.75) | pass |
| spread_fast_hot_low_vdd/max | 1.3673 (at most 1.25) | fail |
| spread_fast_hot_nominal_vdd/min | 1.3025 (at least 0.75) | pass |
| spread_fast_hot_nominal_vdd/max | 1.3025 (at most 1.25) | fail |
| spread_fast_hot/min | 1.2404 (at least 0.75) | pass |
| spread_fast_hot/max | 1.2404 (at most 1.25) | pass |
