#!/usr/bin/env python3
"""SNDR and ENOB of the model against input frequency and amplitude at every corner."""

import argparse
import math
import sys
import time

import numpy

import model_records
from model_records import CORNERS, ROOT, ModelError, adc

POINTS = adc.POINTS
SEED = 1
WORST_SEEDS = 30

# prime cycle counts in the record, from near DC to the Nyquist point of the model bench
CYCLES = (3, 31, 101, 211, 307, 401, 503, 601, 701, 809, 907, 1021)
FREQUENCY_LEVEL_DBFS = -1.0
LEVELS_DBFS = (-60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -6.0, -3.0, -2.0, -1.0, -0.5)
LEVEL_CYCLES = adc.CYCLES

OUTPUT = ROOT / "doc/sndr_sweep.md"
FREQUENCY_PNG = ROOT / "doc/model_sndr_frequency.png"
AMPLITUDE_PNG = ROOT / "doc/model_sndr_amplitude.png"


def frequency_khz(cycles, points=POINTS):
    return cycles / points * adc.SAMPLE_RATE / 1e3


def ideal_sndr(level_dbfs, bits=adc.BITS):
    return 6.02 * bits + 1.76 + level_dbfs


def record_sndr(convert, vref, cycles, level_dbfs, points=POINTS):
    """SNDR in dB of one coherent record; convert maps differential inputs in V to codes."""
    if not 0 < cycles < points / 2 or math.gcd(cycles, points) != 1:
        raise ModelError(f"{cycles} cycles in {points} points is not a coherent record")
    vd = adc.sine_input(vref, points=points, cycles=cycles, level_dbfs=level_dbfs)
    return adc.sndr(convert(vd), cycles=cycles)


def model(parameters, seed):
    """The model as a function of the differential input, a fresh converter for every record."""
    def convert(vd):
        converter = adc.Converter(parameters, seed=seed, noise=True)
        return converter.convert(*adc.differential(vd, parameters.vcm))
    return convert


def corner_sweeps(samples):
    parameters, _ = model_records.paired(samples, SEED)
    convert = model(parameters, SEED)
    frequency = [record_sndr(convert, parameters.vref, c, FREQUENCY_LEVEL_DBFS) for c in CYCLES]
    amplitude = [record_sndr(convert, parameters.vref, LEVEL_CYCLES, level) for level in LEVELS_DBFS]

    seeds = []
    for seed in range(1, WORST_SEEDS + 1):
        parameters, _ = model_records.paired(samples, seed)
        seeds.append(record_sndr(model(parameters, seed), parameters.vref, LEVEL_CYCLES, FREQUENCY_LEVEL_DBFS))
    worst = int(numpy.argmin(seeds))
    return {"frequency": frequency, "amplitude": amplitude, "worst": (seeds[worst], worst + 1),
            "median": float(numpy.median(seeds))}


def report(folder, command, results, seconds):
    corners = " | ".join(f"{c} SNDR | {c} ENOB" for c in CORNERS)
    lines = model_records.heading("SNDR of the model against frequency and amplitude", "scripts/sndr_sweep.py",
                                  command, folder)
    lines += [
        "## Method",
        "",
        f"Every record holds {POINTS} coherent samples at {adc.SAMPLE_RATE / 1e3:.0f} kS/s with a prime number "
        "of cycles, and the SNDR counts every bin but DC and the tone as noise and distortion. "
        f"Both sweeps use capacitor seed {SEED} with comparator offset sample {SEED} of the parameter file, "
        "with noise on. Note that the model holds its sampling error as a fixed polynomial of the input, "
        "fitted to the bootswitch bench, so it has no bandwidth or slewing effects and the frequency "
        "sweep shows only how the codes fall at each frequency.",
        "",
        "## Frequency",
        "",
        f"The input is at {FREQUENCY_LEVEL_DBFS:g} dBFS.",
        "",
        f"| Cycles | Input (kHz) | {corners} |",
        "|---|---|" + "---|---|" * len(CORNERS),
    ]
    for index, cycles in enumerate(CYCLES):
        values = " | ".join(f"{results[c]['frequency'][index]:.2f} | {adc.enob(results[c]['frequency'][index]):.2f}"
                            for c in CORNERS)
        lines.append(f"| {cycles} | {frequency_khz(cycles):.2f} | {values} |")

    lines += [
        "",
        "## Amplitude",
        "",
        f"The input has {LEVEL_CYCLES} cycles in the record ({frequency_khz(LEVEL_CYCLES):.2f} kHz). "
        "The level is taken against 1.0 V peak differential, the specification's input range, "
        "although the codes reach about 1.04 V at a gain near 0.96. "
        "An ideal 10-bit quantiser gives 61.96 dB plus the level in dBFS.",
        "",
        f"| Level (dBFS) | Ideal (dB) | {corners} |",
        "|---|---|" + "---|---|" * len(CORNERS),
    ]
    for index, level in enumerate(LEVELS_DBFS):
        values = " | ".join(f"{results[c]['amplitude'][index]:.2f} | {adc.enob(results[c]['amplitude'][index]):.2f}"
                            for c in CORNERS)
        lines.append(f"| {level:g} | {ideal_sndr(level):.2f} | {values} |")

    lines += [
        "",
        "## Over the seeds",
        "",
        f"At {FREQUENCY_LEVEL_DBFS:g} dBFS and {frequency_khz(LEVEL_CYCLES):.2f} kHz, capacitor seeds 1 to "
        f"{WORST_SEEDS} each with their own offset sample give the figures below. These are the same "
        "records as the model bench's SNDR over its offset samples.",
        "",
        "| Corner | Median (dB) | Worst (dB) | Worst seed |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        value, seed = results[corner]["worst"]
        lines.append(f"| {corner} | {results[corner]['median']:.2f} | {value:.2f} | {seed} |")
    lines += [
        "",
        f"The run took {seconds:.0f} s of CPU time.",
        "",
        "## Plots",
        "",
        f"![Model SNDR against frequency]({FREQUENCY_PNG.name})",
        "",
        f"![Model SNDR against amplitude]({AMPLITUDE_PNG.name})",
        "",
    ]
    OUTPUT.write_text("\n".join(lines))


def draw(plots, folder, results):
    source = f"seed {SEED}, offset sample {SEED}\n{folder}"
    plots.sndr_curves(FREQUENCY_PNG, [frequency_khz(c) for c in CYCLES],
                      {c: results[c]["frequency"] for c in CORNERS}, "input frequency (kHz)",
                      f"Model SNDR at {FREQUENCY_LEVEL_DBFS:g} dBFS, {source}",
                      reference=[ideal_sndr(FREQUENCY_LEVEL_DBFS)] * len(CYCLES), log=True, limits=(50, 65))
    plots.sndr_curves(AMPLITUDE_PNG, LEVELS_DBFS, {c: results[c]["amplitude"] for c in CORNERS},
                      "input level (dBFS)",
                      f"Model SNDR at {frequency_khz(LEVEL_CYCLES):.2f} kHz, {source}",
                      reference=[ideal_sndr(level) for level in LEVELS_DBFS])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=model_records.DEFAULT_PARAMETERS,
                        help="folder holding typical/, slow/ and fast/parameters.json")
    parser.add_argument("--command", help="command line to record; this script's own when left out")
    args = parser.parse_args(argv)
    command = args.command or "python3 scripts/sndr_sweep.py --parameters " + args.parameters

    try:
        corners = model_records.load(args.parameters)
        plots = model_records.plotting()
        start = time.process_time()
        results = {corner: corner_sweeps(corners[corner]) for corner in CORNERS}
        seconds = time.process_time() - start
        draw(plots, args.parameters, results)
        report(args.parameters, command, results, seconds)
    except ModelError as error:
        print(f"sndr_sweep: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        value, seed = results[corner]["worst"]
        print(f"{corner}: SNDR {min(results[corner]['frequency']):.2f} to {max(results[corner]['frequency']):.2f} dB "
              f"over frequency, worst of {WORST_SEEDS} seeds {value:.2f} dB (seed {seed})")
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {FREQUENCY_PNG.relative_to(ROOT)}, {AMPLITUDE_PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
