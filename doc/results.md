# Results

Written by scripts/results_table.py from the values of the full signoff runs of commit 3f504a7 in a clean clone, as CI runs them (.ci/run, 2026-12-25). Do not edit.
Each value is the one signoff judged at that corner. A row of 30 samples shows its
statistic. Transistor rows run the extracted layout of dac_array with the other cells from their schematics.
The model's long records (make linearity) ran beside the last 50 minutes of this run, so the bench times are upper bounds.

| Row | Limit | Corner | Value | Unit | Source |
|---|---|---|---|---|---|
| top_ratio_mismatch | at least -0.1 and at most 0.1 | typical | 0.0333478 | % | extracted layout |
| top_ratio_mismatch | at least -0.1 and at most 0.1 | slow | 0.0306915 | % | extracted layout |
| top_ratio_mismatch | at least -0.1 and at most 0.1 | fast | 0.0366103 | % | extracted layout |
| function_typical | at least 8 | typical | 8.0 |  | schematic, extracted dac_array |
| function | at least 8 | typical | 8.0 |  | schematic, extracted dac_array |
| function | at least 8 | slow | 8.0 |  | schematic, extracted dac_array |
| function | at least 8 | fast | 8.0 |  | schematic, extracted dac_array |
| static_codes_typical | at most 1.5 | typical | 0.389 | LSB | schematic, extracted dac_array |
| static_codes | at most 3 | typical | 0.389 | LSB | schematic, extracted dac_array |
| static_codes | at most 3 | slow | 0.841 | LSB | schematic, extracted dac_array |
| static_codes | at most 3 | fast | 0.138 | LSB | schematic, extracted dac_array |
| power_typical | at most 15 | typical | 1.8733 | uW | schematic, extracted dac_array |
| reference_energy | at most 15, stretch | typical | 62.59 | CVref2 | schematic, extracted dac_array |
| reference_energy | at most 15, stretch | slow | 60.35 | CVref2 | schematic, extracted dac_array |
| reference_energy | at most 15, stretch | fast | 84.93 | CVref2 | schematic, extracted dac_array |
| powerdown_current | at most 1 | fast | 0.5244 | uA | schematic, extracted dac_array |
| wake | at least 1 and at most 2 | typical | 1.0 |  | schematic, extracted dac_array |
| wake | at least 1 and at most 2 | slow | 1.0 |  | schematic, extracted dac_array |
| wake | at least 1 and at most 2 | fast | 1.0 |  | schematic, extracted dac_array |
| comparator_noise | at most 0.5 | typical | 0.1886 | mV | schematic, extracted dac_array |
| comparator_noise | at most 0.5 | slow | 0.1738 | mV | schematic, extracted dac_array |
| comparator_noise | at most 0.5 | fast | 0.2815 | mV | schematic, extracted dac_array |
| comparator_offset | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.208532117973776 | mV | schematic, extracted dac_array |
| comparator_offset | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 3.860876411307109 | mV | schematic, extracted dac_array |
| sndr | at least 56 | typical | 59.93 | dB | model, parameters from schematic, extracted dac_array block runs |
| sndr | at least 56 | slow | 59.65 | dB | model, parameters from schematic, extracted dac_array block runs |
| sndr | at least 56 | fast | 59.36 | dB | model, parameters from schematic, extracted dac_array block runs |
| model_agreement | at most 1 | typical | 1.0 | LSB | model against schematic, extracted dac_array |
| model_agreement | at most 1 | slow | 1.0 | LSB | model against schematic, extracted dac_array |
| model_agreement | at most 1 | fast | 0.0 | LSB | model against schematic, extracted dac_array |
| dnl | at most 0.5, stretch | typical | 0.218 | LSB | model, parameters from schematic, extracted dac_array block runs |
| dnl | at most 0.5, stretch | slow | 0.295 | LSB | model, parameters from schematic, extracted dac_array block runs |
| dnl | at most 0.5, stretch | fast | 0.255 | LSB | model, parameters from schematic, extracted dac_array block runs |
| logic_bench | at most 0 | typical | 0.0 |  | Icarus |
| logic_reset | at most 0 | typical | 0.0 |  | Icarus |
| flow_violations | at most 0 | typical | 0.0 |  | OpenROAD flow |
| setup_slack_slow | at least 0 | typical | 122.0885 | ns | OpenROAD flow |
| hold_slack_slow | at least 0 | typical | 0.2343 | ns | OpenROAD flow |
| setup_slack_fast | at least 0 | typical | 123.6724 | ns | OpenROAD flow |
| hold_slack_fast | at least 0 | typical | 0.0731 | ns | OpenROAD flow |
| logic_power | reported, stretch | typical | 9.9574 | uW | OpenROAD flow |
| logic_power | reported, stretch | slow | 9.9574 | uW | OpenROAD flow |
| logic_power | reported, stretch | fast | 9.9574 | uW | OpenROAD flow |
| comparator_offset_cm047 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.056010251014688 | mV | schematic, extracted dac_array |
| comparator_offset_cm047 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 3.6627827376813547 | mV | schematic, extracted dac_array |
| comparator_offset_cm050 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.066397909923997 | mV | schematic, extracted dac_array |
| comparator_offset_cm050 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 3.680983729923997 | mV | schematic, extracted dac_array |
| comparator_offset_cm100 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.411953823813344 | mV | schematic, extracted dac_array |
| comparator_offset_cm100 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 4.10726739048001 | mV | schematic, extracted dac_array |
| top_balance | at least -0.1 and at most 0.1 | typical | 0.0327248 | % | schematic, extracted dac_array |
| top_balance | at least -0.1 and at most 0.1 | slow | 0.0299264 | % | schematic, extracted dac_array |
| top_balance | at least -0.1 and at most 0.1 | fast | 0.035891 | % | schematic, extracted dac_array |
| transition_placement | at most 2 | typical | 0.661 | LSB | schematic, extracted dac_array |
| transition_placement | at most 2 | slow | 0.684 | LSB | schematic, extracted dac_array |
| transition_placement | at most 2 | fast | 0.653 | LSB | schematic, extracted dac_array |
| comparator_decision | at most 40 | typical | 21.2927 | ns | schematic, extracted dac_array |
| comparator_decision | at most 40 | slow | 25.3421 | ns | schematic, extracted dac_array |
| comparator_decision | at most 40 | fast | 16.2141 | ns | schematic, extracted dac_array |
| bootswitch_droop | at most 0.25 | typical | 0.0141477 | LSB | schematic, extracted dac_array |
| bootswitch_droop | at most 0.25 | slow | 0.0638966 | LSB | schematic, extracted dac_array |
| bootswitch_droop | at most 0.25 | fast | 0.023599 | LSB | schematic, extracted dac_array |
| sampling_hd3 | at most -72 | typical | -86.31 | dBc | schematic, extracted dac_array |
| sampling_hd3 | at most -72 | slow | -95.0 | dBc | schematic, extracted dac_array |
| sampling_hd3 | at most -72 | fast | -78.09 | dBc | schematic, extracted dac_array |
| driver_settling | at most 100 | typical | 36.354 | ns | schematic, extracted dac_array |
| driver_settling | at most 100 | slow | 61.902 | ns | schematic, extracted dac_array |
| driver_settling | at most 100 | fast | 30.664 | ns | schematic, extracted dac_array |
| driver_leakage | at most 20 | typical | 0.165971 | nA | schematic, extracted dac_array |
| driver_leakage | at most 20 | slow | 0.000671983 | nA | schematic, extracted dac_array |
| driver_leakage | at most 20 | fast | 9.85236 | nA | schematic, extracted dac_array |
| model_range | at least 0 | typical | 15.96 | LSB | model, parameters from schematic, extracted dac_array block runs |
| model_range | at least 0 | slow | 16.77 | LSB | model, parameters from schematic, extracted dac_array block runs |
| model_range | at least 0 | fast | 13.51 | LSB | model, parameters from schematic, extracted dac_array block runs |

## Run times

Wall minutes of each bench run in the same run, from its command file to the last
write of its log, with up to eight runs side by side on 8 cores. Samples of a mismatch
row are added up.

| Bench | fast | slow | typical |
|---|---|---|---|
| agree | 30.5 | 31.5 | 32.7 |
| balance | 0.0 | 0.0 | 0.0 |
| bootswitch | 9.8 | 11.1 | 10.4 |
| comparator_noise | 0.1 | 0.1 | 0.2 |
| comparator_offset |  |  | 5.9 |
| comparator_speed | 0.4 | 0.4 | 0.4 |
| drv | 0.5 | 0.7 | 0.7 |
| flow | 2.4 | 2.3 | 2.2 |
| logic |  |  | 0.0 |
| model | 14.6 | 13.3 | 13.3 |
| tran | 27.8 | 28.6 | 29.8 |
| wake | 13.5 | 13.3 | 14.0 |
