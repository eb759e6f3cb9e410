# Results

Written by scripts/results_table.py from the values of the full signoff run of commit cb0c75e in a clean clone, as CI runs it (.ci/run, 2026-12-25). Do not edit.
Each value is the one signoff judged at that corner. A row of 30 samples shows its
statistic. No figure comes from an extracted layout yet.
Other work shared the machine during that run (layout runs and single-corner benches), so its times are upper bounds.

| Row | Limit | Corner | Value | Unit | Source |
|---|---|---|---|---|---|
| function_typical | at least 8 | typical | 8.0 |  | schematic |
| function | at least 8 | typical | 8.0 |  | schematic |
| function | at least 8 | slow | 8.0 |  | schematic |
| function | at least 8 | fast | 8.0 |  | schematic |
| static_codes_typical | at most 1.5 | typical | 0.134 | LSB | schematic |
| static_codes | at most 3 | typical | 0.134 | LSB | schematic |
| static_codes | at most 3 | slow | 0.385 | LSB | schematic |
| static_codes | at most 3 | fast | 1.35 | LSB | schematic |
| power_typical | at most 15 | typical | 2.5099 | uW | schematic |
| reference_energy | at most 15, stretch | typical | 48.76 | CVref2 | schematic |
| reference_energy | at most 15, stretch | slow | 47.45 | CVref2 | schematic |
| reference_energy | at most 15, stretch | fast | 71.39 | CVref2 | schematic |
| powerdown_current | at most 1 | fast | 0.5091 | uA | schematic |
| wake | at least 1 and at most 2 | typical | 1.0 |  | schematic |
| wake | at least 1 and at most 2 | slow | 1.0 |  | schematic |
| wake | at least 1 and at most 2 | fast | 1.0 |  | schematic |
| comparator_noise | at most 0.5 | typical | 0.1886 | mV | schematic |
| comparator_noise | at most 0.5 | slow | 0.1738 | mV | schematic |
| comparator_noise | at most 0.5 | fast | 0.2815 | mV | schematic |
| comparator_offset | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.208532117973776 | mV | schematic |
| comparator_offset | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 3.860876411307109 | mV | schematic |
| sndr | at least 56 | typical | 59.8 | dB | model, parameters from schematic block runs |
| sndr | at least 56 | slow | 59.43 | dB | model, parameters from schematic block runs |
| sndr | at least 56 | fast | 59.28 | dB | model, parameters from schematic block runs |
| model_agreement | at most 1 | typical | 0.0 | LSB | model against schematic |
| model_agreement | at most 1 | slow | 1.0 | LSB | model against schematic |
| model_agreement | at most 1 | fast | 1.0 | LSB | model against schematic |
| dnl | at most 0.5, stretch | typical | 0.175 | LSB | model, parameters from schematic block runs |
| dnl | at most 0.5, stretch | slow | 0.291 | LSB | model, parameters from schematic block runs |
| dnl | at most 0.5, stretch | fast | 0.179 | LSB | model, parameters from schematic block runs |
| logic_bench | at most 0 | typical | 0.0 |  | Icarus |
| logic_reset | at most 0 | typical | 0.0 |  | Icarus |
| flow_violations | at most 0 | typical | 0.0 |  | OpenROAD flow |
| setup_slack_slow | at least 0 | typical | 122.9594 | ns | OpenROAD flow |
| hold_slack_slow | at least 0 | typical | 0.3698 | ns | OpenROAD flow |
| setup_slack_fast | at least 0 | typical | 124.0504 | ns | OpenROAD flow |
| hold_slack_fast | at least 0 | typical | 0.1253 | ns | OpenROAD flow |
| logic_power | reported, stretch | typical | 17.9668 | uW | OpenROAD flow |
| logic_power | reported, stretch | slow | 17.9668 | uW | OpenROAD flow |
| logic_power | reported, stretch | fast | 17.9668 | uW | OpenROAD flow |
| comparator_offset_cm047 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.056010251014688 | mV | schematic |
| comparator_offset_cm047 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 3.6627827376813547 | mV | schematic |
| comparator_offset_cm050 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.066397909923997 | mV | schematic |
| comparator_offset_cm050 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 3.680983729923997 | mV | schematic |
| comparator_offset_cm100 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.411953823813344 | mV | schematic |
| comparator_offset_cm100 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 4.10726739048001 | mV | schematic |
| top_balance | at least -0.1 and at most 0.1 | typical | -0.000122949 | % | schematic |
| top_balance | at least -0.1 and at most 0.1 | slow | -4.09376e-05 | % | schematic |
| top_balance | at least -0.1 and at most 0.1 | fast | 2.22045e-14 | % | schematic |
| transition_placement | at most 2 | typical | 0.656 | LSB | schematic |
| transition_placement | at most 2 | slow | 0.663 | LSB | schematic |
| transition_placement | at most 2 | fast | 1.146 | LSB | schematic |
| comparator_decision | at most 40 | typical | 21.2927 | ns | schematic |
| comparator_decision | at most 40 | slow | 25.3421 | ns | schematic |
| comparator_decision | at most 40 | fast | 16.2141 | ns | schematic |
| bootswitch_droop | at most 0.25 | typical | 0.0141477 | LSB | schematic |
| bootswitch_droop | at most 0.25 | slow | 0.0638966 | LSB | schematic |
| bootswitch_droop | at most 0.25 | fast | 0.023599 | LSB | schematic |
| sampling_hd3 | at most -72 | typical | -86.31 | dBc | schematic |
| sampling_hd3 | at most -72 | slow | -95.0 | dBc | schematic |
| sampling_hd3 | at most -72 | fast | -78.09 | dBc | schematic |
| driver_settling | at most 100 | typical | 36.354 | ns | schematic |
| driver_settling | at most 100 | slow | 61.902 | ns | schematic |
| driver_settling | at most 100 | fast | 30.664 | ns | schematic |
| driver_leakage | at most 20 | typical | 0.165971 | nA | schematic |
| driver_leakage | at most 20 | slow | 0.000671983 | nA | schematic |
| driver_leakage | at most 20 | fast | 9.85236 | nA | schematic |
| model_range | at least 0 | typical | 21.16 | LSB | model, parameters from schematic block runs |
| model_range | at least 0 | slow | 21.1 | LSB | model, parameters from schematic block runs |
| model_range | at least 0 | fast | 19.78 | LSB | model, parameters from schematic block runs |

## Run times

Wall minutes of each bench run in the same run, from its command file to the last
write of its log, with up to eight runs side by side on 8 cores. Samples of a mismatch
row are added up.

| Bench | fast | slow | typical |
|---|---|---|---|
| agree | 15.9 | 16.9 | 16.9 |
| balance | 0.0 | 0.0 | 0.0 |
| bootswitch | 7.6 | 8.5 | 8.0 |
| comparator_noise | 0.1 | 0.1 | 0.2 |
| comparator_offset |  |  | 6.3 |
| comparator_speed | 0.4 | 0.4 | 0.4 |
| drv | 0.5 | 0.6 | 0.5 |
| flow | 1.5 | 1.5 | 1.6 |
| logic |  |  | 0.0 |
| model | 9.6 | 8.9 | 9.1 |
| tran | 14.3 | 14.9 | 15.1 |
| wake | 7.5 | 7.9 | 7.4 |
