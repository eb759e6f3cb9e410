#!/usr/bin/env python3
"""Draws the datasheet's PNG plots from the golden and behavioural models (needs matplotlib)."""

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


def spectrum(path):
    parameters = adc.Parameters()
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
    axes.set_title(f"Model, nominal design, -1 dBFS: SNDR {adc.sndr(codes):.1f} dB")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    energy_by_phase(ROOT / "doc/energy_by_phase.png")
    spectrum(ROOT / "doc/model_spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
