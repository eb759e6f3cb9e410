#!/usr/bin/env python3
"""Code-density DNL and INL of the model over fixed capacitor seeds at every corner."""

import argparse
import sys
import time

import numpy

import model_records
from model_records import CORNERS, ROOT, ModelError, adc

SEEDS = 150
MEDIAN = 50

# The ramp must run past both ends of the code range, which reach about 1.04 V at a gain near 0.96.
RAMP_POINTS = 2 ** 18
RAMP_PEAK_V = 1.08

OUTPUT = ROOT / "doc/linearity.md"
TRANSFER_PNG = ROOT / "doc/model_transfer.png"
LINEARITY_PNG = ROOT / "doc/model_dnl_inl.png"


def ramp(points=RAMP_POINTS, peak=RAMP_PEAK_V):
    return numpy.linspace(-peak, peak, points)


def histogram(codes, bits=adc.BITS):
    codes = numpy.asarray(codes)
    if codes.size == 0 or codes.min() < 0 or codes.max() >= 2 ** bits:
        raise ModelError(f"codes must lie in 0 .. {2 ** bits - 1}")
    return numpy.bincount(codes, minlength=2 ** bits)


def dnl(hits):
    """DNL in LSB of codes 1 .. 2^N - 2: the hits of each over their mean, less one.

    The end codes collect the overdrive, so each must hold more than a mean code,
    else the ramp did not run past that end.
    """
    hits = numpy.asarray(hits, dtype=float)
    inner = hits[1:-1]
    width = inner.mean()
    if not width > 0:
        raise ModelError("no hits in the inner codes")
    if hits[0] <= width or hits[-1] <= width:
        raise ModelError("the ramp does not run past both ends of the code range")
    return inner / width - 1


def endpoint_inl(dnl):
    """INL in LSB of transitions T[1] .. T[2^N - 1] against the line through the first and the last."""
    return numpy.concatenate([[0.0], numpy.cumsum(dnl)])


def best_fit_inl(dnl):
    """INL in LSB of the same transitions against their least-squares line."""
    k = numpy.arange(len(dnl) + 1)
    levels = k + endpoint_inl(dnl)
    slope, intercept = numpy.polyfit(k, levels, 1)
    return (levels - (intercept + slope * k)) / slope


def missing_codes(hits):
    """Inner codes that were never hit."""
    return [int(code) + 1 for code in numpy.flatnonzero(numpy.asarray(hits)[1:-1] == 0)]


def convert_ramp(parameters, seed):
    vd = ramp()
    model = adc.Converter(parameters, seed=seed, noise=True)
    return vd, model.convert(*adc.differential(vd, parameters.vcm))


def seed_figures(parameters, seed):
    _, codes = convert_ramp(parameters, seed)
    hits = histogram(codes)
    errors = dnl(hits)
    return {
        "dnl": float(numpy.max(numpy.abs(errors))),
        "inl": float(numpy.max(numpy.abs(best_fit_inl(errors)))),
        "inl_endpoint": float(numpy.max(numpy.abs(endpoint_inl(errors)))),
        "missing": len(missing_codes(hits)),
        "hits": float(hits[1:-1].mean()),
        "overdrive": float(min(hits[0], hits[-1]) / hits[1:-1].mean()),
    }


def corner_figures(samples, seeds):
    rows = []
    for seed in range(1, seeds + 1):
        parameters, sample = model_records.paired(samples, seed)
        rows.append({"seed": seed, "sample": sample, **seed_figures(parameters, seed)})

    summary = {"seeds": seeds, "rows": rows, "missing": sum(r["missing"] for r in rows),
               "seeds_missing": sum(r["missing"] > 0 for r in rows),
               "hits": float(numpy.mean([r["hits"] for r in rows])),
               "overdrive": min(r["overdrive"] for r in rows)}
    for name in ("dnl", "inl", "inl_endpoint"):
        summary[name] = adc.spread([r[name] for r in rows], MEDIAN)
    summary["worst"] = max(rows, key=lambda r: r["dnl"])
    return summary


def draw(plots, folder, corner, samples, worst, seeds):
    parameters, sample = model_records.paired(samples, worst["seed"])
    vd, codes = convert_ramp(parameters, worst["seed"])
    hits = histogram(codes)
    errors = dnl(hits)
    source = f"{corner}, seed {worst['seed']} (worst DNL of {seeds} seeds, {len(CORNERS)} corners), " \
        f"offset sample {sample}\n{folder}"
    plots.transfer(TRANSFER_PNG, vd, codes, f"Model transfer, {source}")
    plots.dnl_inl(LINEARITY_PNG, errors, best_fit_inl(errors), f"Model code density, {source}")


def report(folder, command, results, worst_corner, seconds):
    lines = model_records.heading("Linearity of the model by code density", "scripts/linearity.py",
                                  command, folder)
    lines += [
        "## Method",
        "",
        f"The model converts a slow ramp from {-RAMP_PEAK_V:.2f} V to +{RAMP_PEAK_V:.2f} V differential in "
        f"{RAMP_POINTS:,} conversions, with noise on. "
        f"It runs at least {min(r['overdrive'] for r in results.values()):.1f} code widths past both ends "
        "of the code range in every seed, and the table gives the mean hits of an inner code. "
        f"Capacitor seeds 1 to {SEEDS} are fixed, and seed s takes comparator offset sample "
        "(s - 1) mod 30 + 1 of the parameter file, as the model bench pairs them.",
        "",
        "The DNL of codes 1 to 1022 is each code's hits over the mean of those codes, less one, "
        "with codes 0 and 1023 dropped. The INL is the running sum of the DNL at each transition. "
        "We give it against the least-squares line (best fit), as the model bench does, and against "
        "the line through the first and last transitions (end point). A missing code is an inner code "
        "with no hits. Comparator and sampling noise scatter the hits of each code by a few, so the "
        "largest DNL here sits a little above the noise-free bisection of the model bench.",
        "",
        "## Results",
        "",
        "| Corner | Seeds | Hits per code | DNL median | DNL worst | INL best fit median | INL best fit worst "
        "| INL end point worst | Missing codes | Seeds with a missing code |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, summary in results.items():
        worst = summary["worst"]
        lines.append(
            f"| {corner} | {summary['seeds']} | {summary['hits']:.1f} | {summary['dnl'][0]:.3f} "
            f"| {summary['dnl'][1]:.3f} (seed {worst['seed']}) | {summary['inl'][0]:.3f} | {summary['inl'][1]:.3f} "
            f"| {summary['inl_endpoint'][1]:.3f} | {summary['missing']} | {summary['seeds_missing']} |")
    worst = results[worst_corner]["worst"]
    lines += [
        "",
        "DNL and INL are the largest magnitude over the codes of one seed, in LSB, and the median "
        "and worst are taken over the seeds.",
        f"The run took {seconds / len(results) / 60:.1f} minutes of CPU time per corner.",
        "",
        "## Plots",
        "",
        f"Both plots show seed {worst['seed']} at {worst_corner}, the largest DNL of the three corners, "
        "redrawn from the same ramp.",
        "",
        f"![Model transfer curve]({TRANSFER_PNG.name})",
        "",
        f"![Model DNL and INL]({LINEARITY_PNG.name})",
        "",
    ]
    OUTPUT.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=model_records.DEFAULT_PARAMETERS,
                        help="folder holding typical/, slow/ and fast/parameters.json")
    parser.add_argument("--command", help="command line to record; this script's own when left out")
    args = parser.parse_args(argv)
    command = args.command or "python3 scripts/linearity.py --parameters " + args.parameters

    try:
        corners = model_records.load(args.parameters)
        plots = model_records.plotting()
        start = time.process_time()
        results = {}
        for corner in CORNERS:
            results[corner] = corner_figures(corners[corner], SEEDS)
            summary = results[corner]
            print(f"{corner}: DNL median {summary['dnl'][0]:.3f}, worst {summary['dnl'][1]:.3f}; "
                  f"INL median {summary['inl'][0]:.3f}, worst {summary['inl'][1]:.3f}; "
                  f"missing codes {summary['missing']} ({time.process_time() - start:.0f} s)", flush=True)
        seconds = time.process_time() - start

        worst_corner = max(CORNERS, key=lambda c: results[c]["worst"]["dnl"])
        draw(plots, args.parameters, worst_corner, corners[worst_corner], results[worst_corner]["worst"], SEEDS)
        report(args.parameters, command, results, worst_corner, seconds)
    except ModelError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.relative_to(ROOT)}, {TRANSFER_PNG.relative_to(ROOT)}, {LINEARITY_PNG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
