# Linearity of the model by code density

Written by scripts/linearity.py, do not edit. Every figure here comes from the behavioural model (model/adc.py) with the parameters below, not from a transistor run.

| Run | |
|---|---|
| Command | `make linearity PARAMETERS=/work/params-final` |
| Parameters | parameters.json of `signoff sim signoff/daptwostep.toml model --corner C` at each corner, run on the tree of commit 3f504a7 (extracted array), copied to /work/params-final/{typical,slow,fast} |
| Date | 2026-12-25 |
| Commit | 3f504a7 |

## Method

The model converts a slow ramp from -1.08 V to +1.08 V differential in 262,144 conversions, with noise on. It runs at least 19.5 code widths past both ends of the code range in every seed, and the table gives the mean hits of an inner code. Capacitor seeds 1 to 150 are fixed, and seed s takes comparator offset sample (s - 1) mod 30 + 1 of the parameter file, as the model bench pairs them.

The DNL of codes 1 to 1022 is each code's hits over the mean of those codes, less one, with codes 0 and 1023 dropped. The INL is the running sum of the DNL at each transition. We give it against the least-squares line (best fit), as the model bench does, and against the line through the first and last transitions (end point). A missing code is an inner code with no hits. Comparator and sampling noise scatter the hits of each code by a few, so the largest DNL here sits a little above the noise-free bisection of the model bench.

## Results

| Corner | Seeds | Hits per code | DNL median | DNL worst | INL best fit median | INL best fit worst | INL end point worst | Missing codes | Seeds with a missing code |
|---|---|---|---|---|---|---|---|---|---|
| typical | 150 | 245.2 | 0.135 | 0.241 (seed 80) | 0.128 | 0.215 | 0.226 | 0 | 0 |
| slow | 150 | 246.0 | 0.150 | 0.321 (seed 131) | 0.154 | 0.293 | 0.314 | 0 | 0 |
| fast | 150 | 244.3 | 0.161 | 0.284 (seed 118) | 0.183 | 0.251 | 0.380 | 0 | 0 |

DNL and INL are the largest magnitude over the codes of one seed, in LSB, and the median and worst are taken over the seeds.
The run took 11.7 minutes of CPU time per corner.

## Plots

Both plots show seed 131 at slow, the largest DNL of the three corners, redrawn from the same ramp.

![Model transfer curve](model_transfer.png)

![Model DNL and INL](model_dnl_inl.png)
