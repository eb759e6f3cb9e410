# Results

Written by scripts/results_table.py from the values of the full signoff run of commit 204495b in a clean clone, as CI runs it (2026-12-24, 44.5 minutes on 8 cores). Do not edit.
Each value is the one signoff judged at that corner. A row of 30 samples shows its
statistic. No figure comes from an extracted layout yet.

| Row | Limit | Corner | Value | Unit | Source |
|---|---|---|---|---|---|
| function_typical | at least 8 | typical | 8.0 |  | schematic |
| function | at least 8 | typical | 8.0 |  | schematic |
| function | at least 8 | slow | 8.0 |  | schematic |
| function | at least 8 | fast | 8.0 |  | schematic |
| static_codes_typical | at most 1.5 | typical | 0.226 | LSB | schematic |
| static_codes | at most 3 | typical | 0.226 | LSB | schematic |
| static_codes | at most 3 | slow | 0.746 | LSB | schematic |
| static_codes | at most 3 | fast | 1.169 | LSB | schematic |
| power_typical | at most 15 | typical | 2.3049 | uW | schematic |
| reference_energy | at most 15, stretch | typical | 47.7 | CVref2 | schematic |
| reference_energy | at most 15, stretch | slow | 44.38 | CVref2 | schematic |
| reference_energy | at most 15, stretch | fast | 74.08 | CVref2 | schematic |
| powerdown_current | at most 1 | fast | 0.424 | uA | schematic |
| wake | at least 1 and at most 2 | typical | 1.0 |  | schematic |
| wake | at least 1 and at most 2 | slow | 1.0 |  | schematic |
| wake | at least 1 and at most 2 | fast | 1.0 |  | schematic |
| comparator_noise | at most 0.5 | typical | 0.1446 | mV | schematic |
| comparator_noise | at most 0.5 | slow | 0.12 | mV | schematic |
| comparator_noise | at most 0.5 | fast | 0.2188 | mV | schematic |
| comparator_offset | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.268743512857223 | mV | schematic |
| comparator_offset | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 3.7973888528572233 | mV | schematic |
| sndr | at least 56 | typical | 60.77 | dB | model, parameters from schematic block runs |
| sndr | at least 56 | slow | 60.94 | dB | model, parameters from schematic block runs |
| sndr | at least 56 | fast | 60.6 | dB | model, parameters from schematic block runs |
| model_agreement | at most 1 | typical | 0.0 | LSB | model against schematic |
| model_agreement | at most 1 | slow | 1.0 | LSB | model against schematic |
| model_agreement | at most 1 | fast | 1.0 | LSB | model against schematic |
| dnl | at most 0.5, stretch | typical | 0.042 | LSB | model, parameters from schematic block runs |
| dnl | at most 0.5, stretch | slow | 0.042 | LSB | model, parameters from schematic block runs |
| dnl | at most 0.5, stretch | fast | 0.042 | LSB | model, parameters from schematic block runs |
| logic_bench | at most 0 | typical | 0.0 |  | Icarus |
| logic_reset | at most 0 | typical | 0.0 |  | Icarus |
| flow_violations | at most 0 | typical | 0.0 |  | OpenROAD flow |
| setup_slack_slow | at least 0 | typical | 122.8371 | ns | OpenROAD flow |
| hold_slack_slow | at least 0 | typical | 0.3665 | ns | OpenROAD flow |
| setup_slack_fast | at least 0 | typical | 123.9891 | ns | OpenROAD flow |
| hold_slack_fast | at least 0 | typical | 0.1181 | ns | OpenROAD flow |
| logic_power | reported, stretch | typical | 17.8509 | uW | OpenROAD flow |
| logic_power | reported, stretch | slow | 17.8509 | uW | OpenROAD flow |
| logic_power | reported, stretch | fast | 17.8509 | uW | OpenROAD flow |
| comparator_offset_cm050 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -4.077519524071908 | mV | schematic |
| comparator_offset_cm050 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 3.578497824071908 | mV | schematic |
| comparator_offset_cm100 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | -5.147802736758751 | mV | schematic |
| comparator_offset_cm100 | at least -8 and at most 8 (3sigma of 30) | typical, 3sigma of 30 samples | 4.757824970092085 | mV | schematic |
| comparator_decision | at most 40 | typical | 24.3224 | ns | schematic |
| comparator_decision | at most 40 | slow | 28.4015 | ns | schematic |
| comparator_decision | at most 40 | fast | 21.6874 | ns | schematic |
| bootswitch_droop | at most 0.25 | typical | 0.0247005 | LSB | schematic |
| bootswitch_droop | at most 0.25 | slow | 0.150108 | LSB | schematic |
| bootswitch_droop | at most 0.25 | fast | 0.0393241 | LSB | schematic |
| driver_settling | at most 100 | typical | 36.354 | ns | schematic |
| driver_settling | at most 100 | slow | 61.902 | ns | schematic |
| driver_settling | at most 100 | fast | 30.641 | ns | schematic |
| driver_leakage | at most 20 | typical | 0.165971 | nA | schematic |
| driver_leakage | at most 20 | slow | 0.000671983 | nA | schematic |
| driver_leakage | at most 20 | fast | 9.85236 | nA | schematic |
