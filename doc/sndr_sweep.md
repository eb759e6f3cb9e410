# SNDR of the model against frequency and amplitude

Written by scripts/sndr_sweep.py, do not edit. Every figure here comes from the behavioural model (model/adc.py) with the parameters below, not from a transistor run.

| Run | |
|---|---|
| Command | `make sndr-sweep PARAMETERS=/work/params-0be7b1b` |
| Parameters | /work/params-0be7b1b/{typical,slow,fast}/parameters.json |
| Date | 2026-12-25 |
| Commit | 7c8e159 |

## Method

Every record holds 2048 coherent samples at 200 kS/s with a prime number of cycles, and the SNDR counts every bin but DC and the tone as noise and distortion. Both sweeps use capacitor seed 1 with comparator offset sample 1 of the parameter file, with noise on. Note that the model holds its sampling error as a fixed polynomial of the input, fitted to the bootswitch bench, so it has no bandwidth or slewing effects and the frequency sweep shows only how the codes fall at each frequency.

## Frequency

The input is at -1 dBFS.

| Cycles | Input (kHz) | typical SNDR | typical ENOB | slow SNDR | slow ENOB | fast SNDR | fast ENOB |
|---|---|---|---|---|---|---|---|
| 3 | 0.29 | 60.10 | 9.69 | 60.11 | 9.69 | 59.52 | 9.60 |
| 31 | 3.03 | 60.13 | 9.70 | 60.16 | 9.70 | 59.67 | 9.62 |
| 101 | 9.86 | 60.22 | 9.71 | 60.19 | 9.71 | 59.63 | 9.61 |
| 211 | 20.61 | 60.25 | 9.72 | 60.13 | 9.70 | 59.53 | 9.60 |
| 307 | 29.98 | 60.24 | 9.71 | 60.15 | 9.70 | 59.52 | 9.59 |
| 401 | 39.16 | 60.15 | 9.70 | 60.13 | 9.70 | 59.57 | 9.60 |
| 503 | 49.12 | 60.16 | 9.70 | 60.12 | 9.69 | 59.58 | 9.60 |
| 601 | 58.69 | 60.22 | 9.71 | 60.09 | 9.69 | 59.54 | 9.60 |
| 701 | 68.46 | 60.20 | 9.71 | 60.09 | 9.69 | 59.52 | 9.59 |
| 809 | 79.00 | 60.18 | 9.70 | 60.11 | 9.69 | 59.58 | 9.61 |
| 907 | 88.57 | 60.18 | 9.70 | 60.12 | 9.69 | 59.60 | 9.61 |
| 1021 | 99.71 | 60.24 | 9.71 | 60.19 | 9.71 | 59.57 | 9.60 |

## Amplitude

The input has 1021 cycles in the record (99.71 kHz). The level is taken against 1.0 V peak differential, the specification's input range, although the codes reach about 1.04 V at a gain near 0.96. An ideal 10-bit quantiser gives 61.96 dB plus the level in dBFS.

| Level (dBFS) | Ideal (dB) | typical SNDR | typical ENOB | slow SNDR | slow ENOB | fast SNDR | fast ENOB |
|---|---|---|---|---|---|---|---|
| -60 | 1.96 | -1.25 | -0.50 | 2.84 | 0.18 | 1.00 | -0.13 |
| -50 | 11.96 | 9.74 | 1.32 | 11.72 | 1.65 | 10.87 | 1.51 |
| -40 | 21.96 | 21.82 | 3.33 | 21.15 | 3.22 | 20.73 | 3.15 |
| -30 | 31.96 | 30.82 | 4.83 | 31.36 | 4.92 | 30.72 | 4.81 |
| -20 | 41.96 | 40.86 | 6.50 | 41.05 | 6.53 | 40.60 | 6.45 |
| -10 | 51.96 | 50.94 | 8.17 | 51.22 | 8.22 | 50.73 | 8.14 |
| -6 | 55.96 | 55.18 | 8.87 | 55.14 | 8.87 | 54.60 | 8.78 |
| -3 | 58.96 | 58.14 | 9.37 | 58.13 | 9.36 | 57.65 | 9.28 |
| -2 | 59.96 | 59.10 | 9.53 | 59.14 | 9.53 | 58.63 | 9.45 |
| -1 | 60.96 | 60.24 | 9.71 | 60.19 | 9.71 | 59.57 | 9.60 |
| -0.5 | 61.46 | 60.72 | 9.79 | 60.68 | 9.79 | 59.98 | 9.67 |

## Over the seeds

At -1 dBFS and 99.71 kHz, capacitor seeds 1 to 30 each with their own offset sample give the figures below. These are the same records as the model bench's SNDR over its offset samples.

| Corner | Median (dB) | Worst (dB) | Worst seed |
|---|---|---|---|
| typical | 60.08 | 59.94 | 29 |
| slow | 60.04 | 59.65 | 29 |
| fast | 59.60 | 59.36 | 5 |

The run took 7 s of CPU time.

## Plots

![Model SNDR against frequency](model_sndr_frequency.png)

![Model SNDR against amplitude](model_sndr_amplitude.png)
