# SNDR of the model against frequency and amplitude

Written by scripts/sndr_sweep.py, do not edit. Every figure here comes from the behavioural model (model/adc.py) with the parameters below, not from a transistor run.

| Run | |
|---|---|
| Command | `make sndr-sweep PARAMETERS=/work/params-final` |
| Parameters | parameters.json of `signoff sim signoff/daptwostep.toml model --corner C` at each corner, run on the tree of commit 3f504a7 (extracted array), copied to /work/params-final/{typical,slow,fast} |
| Date | 2026-12-25 |
| Commit | 3f504a7 |

## Method

Every record holds 2048 coherent samples at 200 kS/s with a prime number of cycles, and the SNDR counts every bin but DC and the tone as noise and distortion. Both sweeps use capacitor seed 1 with comparator offset sample 1 of the parameter file, with noise on. Note that the model holds its sampling error as a fixed polynomial of the input, fitted to the bootswitch bench, so it has no bandwidth or slewing effects and the frequency sweep shows only how the codes fall at each frequency.

## Frequency

The input is at -1 dBFS.

| Cycles | Input (kHz) | typical SNDR | typical ENOB | slow SNDR | slow ENOB | fast SNDR | fast ENOB |
|---|---|---|---|---|---|---|---|
| 3 | 0.29 | 60.10 | 9.69 | 60.11 | 9.69 | 59.55 | 9.60 |
| 31 | 3.03 | 60.13 | 9.70 | 60.16 | 9.70 | 59.61 | 9.61 |
| 101 | 9.86 | 60.20 | 9.71 | 60.19 | 9.71 | 59.56 | 9.60 |
| 211 | 20.61 | 60.23 | 9.71 | 60.14 | 9.70 | 59.47 | 9.59 |
| 307 | 29.98 | 60.24 | 9.71 | 60.16 | 9.70 | 59.51 | 9.59 |
| 401 | 39.16 | 60.16 | 9.70 | 60.13 | 9.70 | 59.49 | 9.59 |
| 503 | 49.12 | 60.16 | 9.70 | 60.10 | 9.69 | 59.52 | 9.59 |
| 601 | 58.69 | 60.19 | 9.71 | 60.08 | 9.69 | 59.55 | 9.60 |
| 701 | 68.46 | 60.19 | 9.71 | 60.11 | 9.69 | 59.47 | 9.59 |
| 809 | 79.00 | 60.19 | 9.71 | 60.11 | 9.69 | 59.48 | 9.59 |
| 907 | 88.57 | 60.18 | 9.70 | 60.11 | 9.69 | 59.54 | 9.60 |
| 1021 | 99.71 | 60.22 | 9.71 | 60.20 | 9.71 | 59.40 | 9.57 |

## Amplitude

The input has 1021 cycles in the record (99.71 kHz). The level is taken against 1.0 V peak differential, the specification's input range, although the codes reach about 1.04 V at a gain near 0.96. An ideal 10-bit quantiser gives 61.96 dB plus the level in dBFS.

| Level (dBFS) | Ideal (dB) | typical SNDR | typical ENOB | slow SNDR | slow ENOB | fast SNDR | fast ENOB |
|---|---|---|---|---|---|---|---|
| -60 | 1.96 | -0.99 | -0.46 | 2.92 | 0.19 | 2.34 | 0.10 |
| -50 | 11.96 | 9.89 | 1.35 | 11.75 | 1.66 | 11.27 | 1.58 |
| -40 | 21.96 | 21.85 | 3.34 | 21.18 | 3.23 | 20.74 | 3.15 |
| -30 | 31.96 | 30.81 | 4.82 | 31.36 | 4.92 | 30.72 | 4.81 |
| -20 | 41.96 | 40.88 | 6.50 | 41.04 | 6.52 | 40.54 | 6.44 |
| -10 | 51.96 | 50.94 | 8.17 | 51.23 | 8.22 | 50.66 | 8.12 |
| -6 | 55.96 | 55.17 | 8.87 | 55.14 | 8.87 | 54.58 | 8.77 |
| -3 | 58.96 | 58.13 | 9.36 | 58.13 | 9.36 | 57.66 | 9.29 |
| -2 | 59.96 | 59.12 | 9.53 | 59.14 | 9.53 | 58.58 | 9.44 |
| -1 | 60.96 | 60.22 | 9.71 | 60.20 | 9.71 | 59.40 | 9.57 |
| -0.5 | 61.46 | 60.71 | 9.79 | 60.68 | 9.79 | 59.97 | 9.67 |

## Over the seeds

At -1 dBFS and 99.71 kHz, capacitor seeds 1 to 30 each with their own offset sample give the figures below. These are the same records as the model bench's SNDR over its offset samples.

| Corner | Median (dB) | Worst (dB) | Worst seed |
|---|---|---|---|
| typical | 60.07 | 59.93 | 29 |
| slow | 60.04 | 59.65 | 29 |
| fast | 59.55 | 59.36 | 5 |

The run took 8 s of CPU time.

## Plots

![Model SNDR against frequency](model_sndr_frequency.png)

![Model SNDR against amplitude](model_sndr_amplitude.png)
