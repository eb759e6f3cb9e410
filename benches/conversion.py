#!/usr/bin/env python3
"""Figures of the whole-converter benches from the raw file their decks write."""

import os
import sys
from pathlib import Path

BITS = 10
VREF = 1.0
VCM = 0.5


class RawError(ValueError):
    pass


def read_raw(path):
    """Parse the deck's raw file into conversions and named values."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file at {path}")
    conversions, values = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "conversion":
                if len(words) != 3 + BITS + 2:
                    raise RawError(f"{path.name}:{number}: expected {3 + BITS + 2} fields")
                conversions.append({
                    "index": int(words[1]),
                    "vd": float(words[2]),
                    "bits": [float(w) for w in words[3:3 + BITS]],   # dout9 first
                    "eoc": float(words[3 + BITS]),
                    "vdd": float(words[4 + BITS]),
                })
            elif words[0] == "value" and len(words) == 3:
                values[words[1]] = float(words[2])
            else:
                raise RawError(f"{path.name}:{number}: cannot read '{line.strip()}'")
        except ValueError as error:
            if isinstance(error, RawError):
                raise
            raise RawError(f"{path.name}:{number}: {error}") from None
    if not conversions:
        raise RawError(f"{path.name}: no conversion")
    return conversions, values


def decode(conversion, margin=0.1):
    """The code of one conversion, or None where a bit or the strobe is not at a rail."""
    vdd = conversion["vdd"]
    levels = conversion["bits"] + [conversion["eoc"]]
    for level in levels:
        if margin * vdd < level < (1 - margin) * vdd:
            return None
    if conversion["eoc"] < vdd / 2:
        return None
    code = 0
    for level in conversion["bits"]:
        code = 2 * code + int(level > vdd / 2)
    return code


def ideal(vd):
    """Continuous code whose bin centre is at vd, so code = round(ideal)."""
    return (vd + VREF) / (2 * VREF) * 2 ** BITS - 0.5


def fit_error(points):
    """Largest code error after removing offset and gain by least squares.

    points are (ideal, code) pairs.
    """
    if len(points) < 3:
        raise RawError(f"need three codes to remove offset and gain, got {len(points)}")
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    if sxx == 0:
        raise RawError("every input is the same, so gain is undefined")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / sxx
    offset = mean_y - gain * mean_x
    return max(abs(y - (gain * x + offset)) for x, y in points), gain, offset


def valid_codes(conversions, window=64):
    """Codes that are defined and lie near their own input, in input order."""
    count, codes = 0, []
    for conversion in conversions:
        code = decode(conversion)
        codes.append(code)
        if code is not None and abs(code - ideal(conversion["vd"])) <= window:
            count += 1
    return count, codes


def reference_energy(values, conversions_run):
    """Mean energy from vref and vcm per conversion, in drawn unit capacitors times Vref^2."""
    unit = values.get("unit_farad")
    if unit is None or unit <= 0:
        raise RawError("no unit capacitance measured")
    for key in ("charge_vref", "charge_vcm"):
        if key not in values:
            raise RawError(f"no {key} in the raw file")
    joules = VREF * values["charge_vref"] + VCM * values["charge_vcm"]
    return joules / conversions_run / (unit * VREF ** 2)


def power_uw(values):
    """Analog supply plus reference power: vdd, vref and vcm, not the control's vddd."""
    for key in ("charge_vref", "charge_vcm", "charge_vdd", "vdd", "duration"):
        if key not in values:
            raise RawError(f"no {key} in the raw file")
    if values["duration"] <= 0:
        raise RawError("duration must be positive")
    joules = VREF * values["charge_vref"] + VCM * values["charge_vcm"] + values["vdd"] * values["charge_vdd"]
    return joules / values["duration"] * 1e6


def vddd_current_ua(values):
    """Mean current of the interface cells on vddd over the same window."""
    for key in ("charge_vddd", "duration"):
        if key not in values:
            raise RawError(f"no {key} in the raw file")
    if values["duration"] <= 0:
        raise RawError("duration must be positive")
    return values["charge_vddd"] / values["duration"] * 1e6


def placement_lsb(conversions, gain, offset, targets=(256, 512, 768)):
    """Distance in LSB from each input that is not at an end to its nearest aimed
    transition, on the line fitted to the codes; the largest of them.

    The fit gives code = gain * ideal + offset, and code k begins where that line
    reaches k - 0.5.
    """
    if gain <= 0:
        raise RawError("the fitted gain must be positive")
    worst = 0.0
    for conversion in conversions:
        if abs(conversion["vd"]) >= 0.99 * VREF:
            continue
        position = gain * ideal(conversion["vd"]) + offset + 0.5
        worst = max(worst, min(abs(position - k) for k in targets) / gain)
    return worst


def tran_figures(path):
    conversions, values = read_raw(path)
    count, codes = valid_codes(conversions)
    lines = []
    for conversion, code in zip(conversions, codes):
        shown = "none" if code is None else str(code)
        lines.append(f"conversion {conversion['index']}: input {conversion['vd'] * 1e3:.1f} mV, "
                     f"code {shown}, ideal {ideal(conversion['vd']):.1f}")
    lines.append(f"codes_valid = {count}")
    points = [(ideal(c["vd"]), code) for c, code in zip(conversions, codes) if code is not None]
    error, gain, offset = fit_error(points)
    lines.append(f"code_error_lsb = {error:.3f}")
    lines.append(f"fit gain {gain:.4f}, offset {offset:.2f} LSB")
    if "step_gain" in values:
        lines.append(f"gain from the step test {values['step_gain']:.4f}")
    lines.append(f"placement_lsb = {placement_lsb(conversions, gain, offset):.3f}")
    lines.append(f"power_uw = {power_uw(values):.4f}")
    lines.append(f"vddd_current_ua = {vddd_current_ua(values):.4f}")
    lines.append(f"energy_cvref2 = {reference_energy(values, len(conversions)):.2f}")
    lines.append(f"unit_ff = {values['unit_farad'] * 1e15:.3f}")
    return lines


def wake_figures(path, tolerance=2, window=32):
    """conversions_to_valid: the first conversion after release from which every code is valid.

    The deck converts inputs A, B, A, B, A after release; the last two give the
    reference codes, which must themselves lie near their inputs.
    """
    conversions, values = read_raw(path)
    if len(conversions) != 5:
        raise RawError(f"wake needs five conversions, got {len(conversions)}")
    codes = [decode(c) for c in conversions]
    reference = {}
    for conversion, code in zip(conversions[3:], codes[3:]):
        if code is None or abs(code - ideal(conversion["vd"])) > window:
            raise RawError(f"reference conversion {conversion['index']} gave {code}, "
                           f"far from its input {conversion['vd']:.3f} V")
        reference[round(conversion["vd"], 6)] = code
    good = []
    for conversion, code in zip(conversions[:3], codes[:3]):
        expected = reference.get(round(conversion["vd"], 6))
        if expected is None:
            raise RawError(f"no reference code for input {conversion['vd']:.3f} V")
        good.append(code is not None and abs(code - expected) <= tolerance)
    lines = [f"conversion {c['index']}: input {c['vd'] * 1e3:.1f} mV, code {code}"
             for c, code in zip(conversions, codes)]
    first = None
    for index in range(3):
        if all(good[index:]):
            first = index + 1
            break
    # a converter that never settles prints 4, past the last conversion judged
    lines.append(f"conversions_to_valid = {first if first is not None else 4}")
    for key in ("pd_current", "pd_current_vddd"):
        if key not in values:
            raise RawError(f"no {key} in the raw file")
    lines.append(f"pd_current_ua = {values['pd_current'] * 1e6:.4f}")
    lines.append(f"pd_vddd_current_ua = {values['pd_current_vddd'] * 1e6:.4f}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("tran", "wake"):
        print("usage: conversion.py tran|wake", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[0] == "tran":
            lines = tran_figures(folder / "tran_raw.txt")
        else:
            lines = wake_figures(folder / "wake_raw.txt")
    except RawError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
