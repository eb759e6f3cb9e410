#!/usr/bin/env python3
"""Input-referred comparator noise from the spectra of benches/comparator_noise.sp.

The first stage integrates its input-referred noise over T_int, which weights
the spectrum with sinc^2(f T_int) (an equivalent bandwidth of 1/(2 T_int)).
The latch noise, referred to its own input, is weighted by a single pole at the
regeneration time constant (bandwidth 1/(4 tau)) and divided by the first-stage
gain. The result is an estimate, not a periodic noise analysis. Each common
mode is run at the corner's supply and at 1.08 V, and the worse one counts.
"""

import math
import os
import sys

import numpy as np

CASES = {"047": "vn_cm047_mv", "050": "vn_cm050_mv", "075": "vn_cm075_mv", "100": "vn_cm100_mv"}
SUPPLIES = {"corner": "vn_corner_mv", "low": "vn_low_mv"}
STAGE_KEYS = ("vdd", "tint", "gain", "tau", "dvint")
LOW_SUPPLY = 1.08


class NoiseInputError(Exception):
    pass


def read_spectrum(path):
    """Frequency and density in V^2/Hz from a wrdata file of ngspice's V/sqrt(Hz)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseInputError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise NoiseInputError(f"{path}: fewer than two points of frequency and density")
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise NoiseInputError(f"{path}: a value is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseInputError(f"{path}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseInputError(f"{path}: negative noise density")
    return freq, density ** 2


def read_stage(path):
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseInputError(f"{path}: {error}") from error
    for line in lines:
        name, _, number = line.partition("=")
        name = name.strip()
        if name not in STAGE_KEYS:
            continue
        try:
            value = float(number)
        except ValueError as error:
            raise NoiseInputError(f"{path}: cannot read {line!r}") from error
        if not math.isfinite(value) or value <= 0:
            raise NoiseInputError(f"{path}: {name} must be positive, got {value}")
        values[name] = value
    missing = [key for key in STAGE_KEYS if key not in values]
    if missing:
        raise NoiseInputError(f"{path}: missing {', '.join(missing)}")
    return values


def boxcar_weight(freq, tint):
    return np.sinc(freq * tint) ** 2


def one_pole_weight(freq, tau):
    return 1.0 / (1.0 + (2 * math.pi * freq * tau) ** 2)


def integrate(freq, density, weight=None, points=200000):
    """Integral of density * weight(f) over the simulated band, in V^2.

    The density is interpolated log-log onto a dense grid, so that the
    sinc^2 lobes are resolved where they still carry noise.
    """
    grid = np.geomspace(freq[0], freq[-1], points)
    floor = np.finfo(float).tiny
    log_density = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, floor)))
    values = np.exp(log_density)
    if weight is not None:
        values = values * weight(grid)
    return float(np.trapezoid(values, grid))


def comparator_noise(first, latch, stage):
    first_variance = integrate(*first, lambda f: boxcar_weight(f, stage["tint"]))
    latch_variance = integrate(*latch, lambda f: one_pole_weight(f, stage["tau"]))
    return math.sqrt(first_variance + latch_variance / stage["gain"] ** 2)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("comparator_noise: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results = {}
        for supply in SUPPLIES:
            for case in CASES:
                run = f"{case}_{supply}"
                stage = read_stage(os.path.join(folder, f"stage_{run}"))
                if supply == "low" and abs(stage["vdd"] - LOW_SUPPLY) > 1e-3:
                    raise NoiseInputError(f"stage_{run}: supply {stage['vdd']} V, not {LOW_SUPPLY} V")
                first = read_spectrum(os.path.join(folder, f"first_{run}"))
                latch = read_spectrum(os.path.join(folder, f"latch_{run}"))
                results[case, supply] = 1e3 * comparator_noise(first, latch, stage)
    except NoiseInputError as error:
        print(f"comparator_noise: {error}", file=sys.stderr)
        return 1
    for case, name in CASES.items():
        print(f"{name} = {max(results[case, supply] for supply in SUPPLIES):.4f}")
    for supply, name in SUPPLIES.items():
        print(f"{name} = {max(results[case, supply] for case in CASES):.4f}")
    print(f"vn_mv = {max(results.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
