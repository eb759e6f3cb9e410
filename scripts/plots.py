#!/usr/bin/env python3
"""Draws the datasheet's PNG plots from the golden and behavioural models (needs matplotlib)."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import adc  # noqa: E402
import energy  # noqa: E402
import model_records  # noqa: E402


def energy_by_phase(path):
    phases, _, _ = energy.two_step_average(10, top_parasitic=0.029, bottom_parasitic=0.01, group=18)
    names = list(phases)
    values = [phases[name] for name in names]
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.bar(names, values, color="tab:blue")
    axes.set_ylabel("CVref^2 per conversion")
    axes.set_title(f"Golden model, 2.9% top and 1% bottom parasitic: {sum(values):.2f} CVref^2")
    axes.tick_params(axis="x", rotation=45)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def spectrum(path, parameters, source):
    model = adc.Converter(parameters, seed=1, noise=True)
    vd = adc.sine_input(parameters.vref)
    vinp, vinn = adc.differential(vd, parameters.vcm)
    codes = numpy.asarray(model.run(vinp, vinn).codes, dtype=float)
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * numpy.log10(power / power.max() + 1e-20)
    frequency = numpy.arange(power.size) / adc.POINTS * adc.SAMPLE_RATE / 1e3
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(frequency[1:], power_db[1:], lw=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dB relative to the tone")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model spectrum, -1 dBFS, SNDR {adc.sndr(codes):.1f} dB, {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def transfer(path, vd, codes, title):
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(vd, codes, lw=0.8, label="model")
    ideal = numpy.clip(numpy.floor((vd + 1.0) / (2.0 / 2 ** adc.BITS)), 0, 2 ** adc.BITS - 1)
    axes.plot(vd, ideal, lw=0.6, ls="--", color="gray", label="ideal, gain 1")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("code")
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def dnl_inl(path, dnl, inl, title):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), dpi=100, sharex=True)
    top.plot(numpy.arange(1, dnl.size + 1), dnl, lw=0.5)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(numpy.arange(1, inl.size + 1), inl, lw=0.5)
    bottom.set_ylabel("INL, best fit (LSB)")
    bottom.set_xlabel("code")
    top.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def sndr_curves(path, x, curves, xlabel, title, reference=None, log=False, limits=None):
    """SNDR of each corner against x, with ENOB on the right."""
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for corner, values in curves.items():
        axes.plot(x, values, marker="o", ms=3, lw=0.8, label=corner)
    if reference is not None:
        axes.plot(x, reference, ls="--", lw=0.6, color="gray", label="ideal 10 bit")
    if log:
        axes.set_xscale("log")
    if limits is not None:
        axes.set_ylim(*limits)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("SNDR (dB)")
    right = axes.secondary_yaxis("right", functions=(adc.enob, lambda bits: 6.02 * bits + 1.76))
    right.set_ylabel("ENOB (bits)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="folder of the model runs at the corners; the spectrum is drawn "
                        "from the nominal design when left out")
    parser.add_argument("--corner", default="typical", choices=model_records.CORNERS)
    args = parser.parse_args(argv)

    if args.parameters:
        try:
            parameters = model_records.corner_samples(args.parameters, args.corner)[0]
        except adc.ModelError as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1
        source = f"{args.corner}, seed 1, offset sample 1\n{args.parameters}"
    else:
        parameters = adc.Parameters()
        source = "nominal design, seed 1"

    energy_by_phase(ROOT / "doc/energy_by_phase.png")
    spectrum(ROOT / "doc/model_spectrum.png", parameters, source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
