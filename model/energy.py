#!/usr/bin/env python3
"""Average reference energy and unit-capacitor count of the switching schemes."""

import argparse
import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sequence import (GROUP, Array, Conventional, DRIVERS, ModelError, Supplies, TwoStep,  # noqa: E402
                      code_input, energy)


def conventional_average(bits):
    model = Conventional(bits)
    total = 0.0
    for code in range(2 ** bits):
        vin = (code + 0.5) / 2 ** bits * model.supplies.vref
        if model.convert(vin) != code:
            raise ModelError(f"conventional model missed code {code}")
        total += energy(model.switching, model.supplies)
    # two sides driven in opposition, same average
    return 2.0 * total / 2 ** bits


def two_step_average(bits, top_parasitic=0.0, bottom_parasitic=0.0, group=0):
    """Steady-state average over inputs at every code centre, each converted twice in a row.

    Returns per-phase energies, per-source energies and the code errors. With an
    attenuation group the codes follow the gain (256 + Cp - g)/(256 + Cp), so the
    errors are taken against that gain.
    """
    model = TwoStep(bits, top_parasitic=top_parasitic, bottom_parasitic=bottom_parasitic, group=group)
    side = 2 ** (bits - 2)
    scale = (side * (1.0 + top_parasitic) - group) / side
    phases, sources = {}, {"vref": 0.0, "vcm": 0.0}
    errors = []
    count = 2 ** bits
    for code in range(count):
        vinp, vinn = code_input(code, bits)
        model.convert(vinp, vinn)
        got = model.convert(vinp, vinn)
        expected = (code + 0.5 - count / 2) * scale + count / 2 - 0.5
        errors.append(got - expected)
        for entry in model.history:
            e = energy(entry["charge"], model.supplies)
            phases[entry["phase"]] = phases.get(entry["phase"], 0.0) + e / count
            sources["vref"] += entry["charge"]["vref"] * model.supplies.vref / count
            sources["vcm"] += entry["charge"]["vcm"] * model.supplies.vcm / count
    return phases, sources, errors


def unit_count(bits):
    return {"conventional": 2 * 2 ** bits, "two-step": 2 ** (bits - 1)}


def literal_second_step(bits=10, first=5):
    """The reference paper's second step read literally.

    After the first `first` decisions the working P top plate is joined to a second
    array of 2^(bits-2) units whose plates and top sit at Vcm. The later moves are
    taken as exact binary steps, so every code error comes from the join alone.
    Returns the worst code error in LSB.
    """
    worst = 0
    supplies = Supplies()
    lsb = 2 * supplies.vref / 2 ** bits
    for code in range(2 ** bits):
        vinp, vinn = code_input(code, bits)
        coarse = TwoStep(first)
        coarse.p.drive(vinp)
        coarse.n.drive(vinn)
        decisions = []
        vd = vinp - vinn
        step = 0.5
        for index in range(first):
            decisions.append(vd > 0)
            if index < first - 1:
                vd += -step if decisions[-1] else step
                step /= 2
        working = 2 ** (first - 2)
        second = 2 ** (bits - 2)
        vtop_p = vinn + vd
        joined = (working * vtop_p + second * supplies.vcm) / (working + second)
        vd = joined - vinn
        vd += -step if decisions[-1] else step
        step /= 2
        for _ in range(bits - first):
            decisions.append(vd > 0)
            vd += -step if decisions[-1] else step
            step /= 2
        got = 0
        for d in decisions[:bits]:
            got = 2 * got + int(d)
        worst = max(worst, abs(got - code))
    return worst, lsb


def cheapest_reset(inputs=(0.1, 0.5, 0.9)):
    """Least vcm and vref energy of any N-array reset of a given shape.

    From each end state (both halves at G, C or R) the search tries one or two
    moves with the top floating, then tracking, then an optional move with the top
    held, and finally the sampling state. Returns the least energy in CVref^2 for
    the two 128-unit halves, and the energy of the all-to-vcm reset.
    """
    supplies = Supplies()
    states = list(itertools.product("GCR", repeat=2))
    least = None

    def run(end, vin, floating, held):
        array = Array({"nm": 128, "nl": 128}, {"nm": "C", "nl": "G"}, supplies)
        array.drive(vin)
        array.move({"nm": end, "nl": end})
        array.charge = {key: 0.0 for key in array.charge}
        for levels in floating:
            array.move(dict(zip(("nm", "nl"), levels)))
        array.drive(vin)
        if held:
            array.move(dict(zip(("nm", "nl"), held)), vtop=vin)
        array.move({"nm": "C", "nl": "G"}, vtop=vin)
        return energy(array.charge, supplies)

    for end in "GCR":
        for vin in inputs:
            for first in states:
                for second in states + [None]:
                    for held in states + [None]:
                        floating = [first] + ([second] if second else [])
                        value = run(end, vin, floating, held)
                        least = value if least is None else min(least, value)
    all_to_vcm = max(run(end, vin, [("C", "C")], None) for end in "GCR" for vin in inputs)
    return least, all_to_vcm


def transitions(top_parasitic, group=GROUP, bits=10, top_parasitic_n=None, offset=0.0, steps=24):
    """Differential inputs at which the code steps up, found by bisection.

    offset is the comparator's input offset in volts. Returns the code at -Vref,
    the code at +Vref and a list of (code, input) for every step between them.
    """
    model = TwoStep(bits, top_parasitic=top_parasitic, top_parasitic_n=top_parasitic_n, group=group,
                    comparator=lambda vp, vn, cycle: vp - vn > offset)
    vref, vcm = model.supplies.vref, model.supplies.vcm

    def code(vd):
        return model.convert(vcm + vd / 2, vcm - vd / 2)

    low, high = code(-vref), code(vref)
    found, start = [], -vref
    for target in range(low + 1, high + 1):
        left, right = start, vref
        if code(left) >= target:
            raise ModelError(f"the codes are not monotonic near code {target}")
        for _ in range(steps):
            middle = (left + right) / 2
            if code(middle) >= target:
                right = middle
            else:
                left = middle
        found.append((target, right))
        start = left
    return low, high, found


def range_error(top_parasitic, group=GROUP, bits=10, top_parasitic_n=None, offset=0.0):
    """Codes at both ends of the input range and the largest transition error after
    removing offset and gain, in LSB."""
    low, high, steps = transitions(top_parasitic, group, bits, top_parasitic_n, offset)
    if len(steps) < 3:
        raise ModelError("too few code steps to fit a gain")
    n = len(steps)
    mean_code = sum(c for c, _ in steps) / n
    mean_vd = sum(v for _, v in steps) / n
    slope = sum((c - mean_code) * (v - mean_vd) for c, v in steps) / sum((c - mean_code) ** 2 for c, _ in steps)
    worst = max(abs(v - (mean_vd + slope * (c - mean_code))) for c, v in steps) / slope
    gain = 2.0 / 2 ** bits / slope
    return {"code_low": low, "code_high": high, "error_lsb": worst, "gain": gain}


def write_vectors(path, bits=10):
    if bits != 10:
        raise ModelError("the control has 19 drivers, so vectors exist for 10 bits only")
    lines = ["# written by model/energy.py --vectors; do not edit",
             "# CODE CYCLE LEVELS, drivers " + " ".join(DRIVERS) + " (Z: every level off)"]
    for code in range(2 ** bits):
        wanted = [bool(code >> (bits - 1 - i) & 1) for i in range(bits)]
        model = TwoStep(bits, group=GROUP, comparator=lambda vp, vn, cycle: wanted[cycle - 3])
        vinp, vinn = code_input(code, bits)
        model.convert(vinp, vinn)
        got = model.convert(vinp, vinn)
        if got != code:
            raise ModelError(f"sequence missed code {code}")
        for cycle, levels in model.levels_by_cycle():
            lines.append(f"{code} {cycle} {levels}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines) - 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=10)
    parser.add_argument("--top-parasitic", type=float, default=0.0,
                        help="top-plate capacitance as a fraction of the array")
    parser.add_argument("--bottom-parasitic", type=float, default=0.0,
                        help="bottom-plate capacitance as a fraction of each capacitor")
    parser.add_argument("--group", type=int, default=GROUP,
                        help="attenuation group of each side in units")
    parser.add_argument("--vectors", help="write the control's golden vectors here")
    args = parser.parse_args(argv)

    try:
        if args.bits < 3:
            raise ModelError(f"--bits must be 3 or more, got {args.bits}")
        if args.top_parasitic < 0 or args.bottom_parasitic < 0:
            raise ModelError("parasitic fractions must not be negative")
        if args.vectors:
            count = write_vectors(args.vectors, args.bits)
            print(f"vectors = {count}")
            return 0

        conventional = conventional_average(args.bits)
        phases, sources, errors = two_step_average(args.bits, args.top_parasitic, args.bottom_parasitic,
                                                   args.group)
        units = unit_count(args.bits)
        switching = sum(v for k, v in phases.items() if k not in ("reset", "track", "decide"))
        total = sum(phases.values())

        print(f"bits = {args.bits}")
        print(f"top_parasitic = {args.top_parasitic}")
        print(f"bottom_parasitic = {args.bottom_parasitic}")
        print(f"conventional_cvref2 = {conventional:.2f}")
        print(f"conventional_units = {units['conventional']}")
        print(f"two_step_units = {units['two-step']}")
        for phase, value in phases.items():
            print(f"phase_{phase.replace('-', '_')}_cvref2 = {value:.2f}")
        print(f"vref_cvref2 = {sources['vref']:.2f}")
        print(f"vcm_cvref2 = {sources['vcm']:.2f}")
        print(f"two_step_switching_cvref2 = {switching:.2f}")
        print(f"two_step_cvref2 = {total:.2f}")
        print(f"two_step_code_error_max = {max(abs(e) for e in errors):.2f}")
        if args.bits == 10:
            span = range_error(args.top_parasitic, args.group)
            print(f"group_units = {args.group}")
            print(f"code_at_minus_vref = {span['code_low']}")
            print(f"code_at_plus_vref = {span['code_high']}")
            print(f"gain = {span['gain']:.4f}")
            print(f"range_error_lsb = {span['error_lsb']:.3f}")
        if args.bits == 10:
            worst, _ = literal_second_step(args.bits)
            print(f"literal_second_step_error_max_lsb = {worst}")
            least, all_to_vcm = cheapest_reset()
            print(f"n_reset_least_cvref2 = {least:.2f}")
            print(f"n_reset_all_to_vcm_cvref2 = {all_to_vcm:.2f}")
    except ModelError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
