#!/usr/bin/env python3
"""Held-sample distortion, sampling error fit and largest device voltage of the bootswitch bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

# node order of every case in the deck's pairs file
NODES = ("vin", "top", "grp", "smp", "hold", "vcm", "vdd", "vss",
         "gate", "mid", "boost", "base", "turn", "clamp", "smpb")
PORTS = NODES[:8]
SAMPLE_COLUMNS = ("index", "vin_p", "held_p", "vin_n", "held_n")
MIN_SAMPLES = 16
GATE_CHANNEL = {"D", "G", "S"}


class BenchInputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchInputError(f"{where}: cannot read {text!r}") from error
    if not math.isfinite(value):
        raise BenchInputError(f"{where}: {text} is not finite")
    return value


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchInputError(f"{path}: {error}") from error


def read_samples(path):
    """vcm and the held record, one row per sample in index order."""
    lines = [line.split() for line in read_lines(path) if line.strip()]
    if len(lines) < 2 or len(lines[0]) != 2 or lines[0][0] != "vcm":
        raise BenchInputError(f"{path}: first line must be 'vcm VALUE'")
    vcm = number(lines[0][1], path)
    if tuple(lines[1]) != SAMPLE_COLUMNS:
        raise BenchInputError(f"{path}: header must be {' '.join(SAMPLE_COLUMNS)}")
    rows = []
    for count, words in enumerate(lines[2:], start=1):
        if len(words) != len(SAMPLE_COLUMNS):
            raise BenchInputError(f"{path}: row {count} has {len(words)} values")
        values = [number(word, f"{path} row {count}") for word in words]
        if values[0] != count:
            raise BenchInputError(f"{path}: row {count} has index {words[0]}")
        rows.append(values[1:])
    if len(rows) < MIN_SAMPLES or len(rows) % 2:
        raise BenchInputError(f"{path}: {len(rows)} samples, an even number of at least {MIN_SAMPLES} needed")
    record = np.array(rows)
    return vcm, {"vin_p": record[:, 0], "held_p": record[:, 1],
                 "vin_n": record[:, 2], "held_n": record[:, 3]}


def folded_bin(index, count):
    index %= count
    return min(index, count - index)


def hd3_dbc(held):
    """Third harmonic against the fundamental of a coherent record, in dBc."""
    spectrum = np.abs(np.fft.rfft(held - np.mean(held)))
    fundamental = 1 + int(np.argmax(spectrum[1:]))
    third = folded_bin(3 * fundamental, len(held))
    if third in (0, fundamental):
        raise BenchInputError(f"third harmonic folds onto bin {third}; the record is not coherent")
    if spectrum[third] == 0:
        return -math.inf
    return 20 * math.log10(spectrum[third] / spectrum[fundamental])


def read_share(path):
    """The group's share of the top, from the deck's group move."""
    lines = [line.split() for line in read_lines(path) if line.strip()]
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "share":
        raise BenchInputError(f"{path}: expected one line 'share VALUE'")
    share = number(lines[0][1], path)
    if not 0 < share < 0.5:
        raise BenchInputError(f"{path}: group share {share} out of range")
    return share


def sampling_fit(vcm, record, share=0.0):
    """Fit of the switch's own error against u = vin - vcm, both sides pooled:
    k0 + k1 u + k2 u^2 + k3 u^3.

    The held top also carries the group's move from vin to ground, which the model
    takes from the capacitors, so the fit is of held - (1 - share) vin.
    """
    vin = np.concatenate([record["vin_p"], record["vin_n"]])
    error = np.concatenate([record["held_p"], record["held_n"]]) - (1 - share) * vin
    u = vin - vcm
    basis = np.column_stack([np.ones_like(u), u, u ** 2, u ** 3])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, error, rcond=None)
    if rank < 4:
        raise BenchInputError("the inputs do not span enough levels for a cubic fit")
    residual = error - basis @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def subckt_lines(text, name):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body = [words]
        elif keyword == ".ends":
            return body
        elif not keyword.startswith("*"):
            body.append(words)
    return None


def read_devices(paths):
    """Terminals of every device of the bootswitch subcircuit, from the first netlist that holds it."""
    for path in paths:
        if not path or not Path(path).is_file():
            continue
        body = subckt_lines(Path(path).read_text(), "bootswitch")
        if body is None:
            continue
        ports = tuple(word for word in body[0][2:] if "=" not in word)
        if ports != PORTS:
            raise BenchInputError(f"{path}: bootswitch ports {' '.join(ports)}, expected {' '.join(PORTS)}")
        devices = []
        for words in body[1:]:
            if words[0].startswith("."):
                continue
            name = words[0]
            nets = [word for word in words[1:] if "=" not in word]
            kind = name[0].upper()
            if kind == "X":
                nets = nets[:-1]
            elif kind == "M":
                nets = nets[:4]
            elif kind in "CRL":
                nets = nets[:2]
            else:
                raise BenchInputError(f"{path}: unknown device {name}")
            unknown = [net for net in nets if net not in NODES]
            if unknown:
                raise BenchInputError(f"{path}: {name} reaches {', '.join(unknown)}, which the bench does not record")
            terminals = "DGSB" if len(nets) == 4 else [str(k) for k in range(len(nets))]
            devices.append((name, list(zip(terminals, nets))))
        if not devices:
            raise BenchInputError(f"{path}: the bootswitch has no devices")
        return devices
    raise BenchInputError("no netlist with the bootswitch subcircuit (cells.spice in the folder or SIGNOFF_NETLIST)")


def read_pairs(path):
    """Largest voltage between node positions, per case."""
    lines = [line.split() for line in read_lines(path) if line.strip()]
    if not lines or lines[0] != ["case", "first", "second", "volts"]:
        raise BenchInputError(f"{path}: header must be 'case first second volts'")
    cases = {}
    for count, words in enumerate(lines[1:], start=1):
        if len(words) != 4:
            raise BenchInputError(f"{path}: row {count} has {len(words)} values")
        first, second = (int(number(word, f"{path} row {count}")) for word in words[1:3])
        volts = number(words[3], f"{path} row {count}")
        if not (0 <= first < second < len(NODES)) or volts < 0:
            raise BenchInputError(f"{path}: row {count} is out of range")
        cases.setdefault(words[0], {})[(first, second)] = volts
    expected = len(NODES) * (len(NODES) - 1) // 2
    if not cases:
        raise BenchInputError(f"{path}: no cases")
    for case, pairs in cases.items():
        if len(pairs) != expected:
            raise BenchInputError(f"{path}: case {case} has {len(pairs)} of {expected} node pairs")
    return cases


def largest_voltage(devices, cases, terminals=None):
    """(volts, device, first terminal, second terminal, case) of the largest voltage on any device."""
    worst = None
    for name, pins in devices:
        for a in range(len(pins)):
            for b in range(a + 1, len(pins)):
                (pin_a, net_a), (pin_b, net_b) = pins[a], pins[b]
                if net_a == net_b:
                    continue
                if terminals and not {pin_a, pin_b} <= terminals:
                    continue
                key = tuple(sorted((NODES.index(net_a), NODES.index(net_b))))
                for case, pairs in cases.items():
                    volts = pairs[key]
                    if worst is None or volts > worst[0]:
                        worst = (volts, name, pin_a, pin_b, case)
    if worst is None:
        raise BenchInputError("no device pair to judge")
    return worst


def main(argv):
    """bootswitch.py [--record] [FOLDER]: --record reads the sine record alone (sampling.sp)."""
    args = argv[1:]
    record_only = "--record" in args
    args = [arg for arg in args if arg != "--record"]
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bootswitch: no run folder (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        vcm, record = read_samples(folder / "samples")
        distortion = {
            "hd3_p_dbc": hd3_dbc(record["held_p"]),
            "hd3_n_dbc": hd3_dbc(record["held_n"]),
            "hd3_diff_dbc": hd3_dbc(record["held_p"] - record["held_n"]),
        }
        coefficients, residual = sampling_fit(vcm, record, read_share(folder / "share"))
        if not record_only:
            devices = read_devices([folder / "cells.spice", os.environ.get("SIGNOFF_NETLIST")])
            cases = read_pairs(folder / "pairs")
            worst = largest_voltage(devices, cases)
            worst_channel = largest_voltage(devices, cases, GATE_CHANNEL)
    except BenchInputError as error:
        print(f"bootswitch: {error}", file=sys.stderr)
        return 1

    for name, value in distortion.items():
        print(f"{name} = {value:.2f}")
    print(f"hd3_dbc = {max(distortion.values()):.2f}")
    for order, value in enumerate(coefficients):
        print(f"sample_k{order} = {value:.6e}")
    print(f"sample_fit_rms_uv = {residual * 1e6:.2f}")
    if record_only:
        return 0
    volts, name, first, second, case = worst
    print(f"largest device voltage: {name} {first}-{second} in case {case}")
    print(f"vmax_v = {volts:.4f}")
    volts, name, first, second, case = worst_channel
    print(f"largest gate or channel voltage: {name} {first}-{second} in case {case}")
    print(f"vmax_channel_v = {volts:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
