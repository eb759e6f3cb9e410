#!/usr/bin/env python3
"""Behavioural model of the converter: the two-step sequence with mismatch, parasitics, noise and offset."""

import argparse
import dataclasses
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sequence import ModelError, groups, sampling_levels  # noqa: E402

BITS = 10
BOLTZMANN = 1.380649e-23
LEVELS = ("G", "C", "R")

# kit figure for cap_cmim: sigma of one unit is 1 % over the square root of its area in um2
MISMATCH_PERCENT_UM = 1.0

# coherent record near Nyquist
POINTS = 2048
CYCLES = 1021
SAMPLE_RATE = 200e3


def default_offsets():
    return {0.5: 0.0, 0.75: 0.0, 1.0: 0.0}


@dataclass
class Parameters:
    unit_ff: float = 9.02
    unit_side_um: float = 2.4
    mismatch_scale: float = 1.0
    # top wiring 23 fF, bootswitch off 5.75 fF, comparator input in reset 22.4 fF (2.2 % of the array)
    top_parasitic_p_ff: float = 51.1
    top_parasitic_n_ff: float = 51.1
    bottom_parasitic_fraction: float = 0.01
    bottom_parasitic_ff: dict = field(default_factory=dict)
    temperature_c: float = 27.0
    comparator_noise_mv: float = 0.35
    comparator_offset_mv: dict = field(default_factory=default_offsets)
    pedestal_p_mv: float = 0.0
    pedestal_n_mv: float = 0.0
    vref: float = 1.0
    vcm: float = 0.5

    def __post_init__(self):
        self.check()

    def check(self):
        p_units, n_units = groups(BITS)
        for name in ("unit_ff", "unit_side_um", "top_parasitic_p_ff", "top_parasitic_n_ff",
                     "bottom_parasitic_fraction", "mismatch_scale", "comparator_noise_mv",
                     "pedestal_p_mv", "pedestal_n_mv", "temperature_c", "vref", "vcm"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a number, got {value!r}")
        for name in ("unit_ff", "unit_side_um", "vref", "vcm"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("top_parasitic_p_ff", "top_parasitic_n_ff", "bottom_parasitic_fraction",
                     "mismatch_scale", "comparator_noise_mv"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)}")
        if self.temperature_c < -273.15:
            raise ModelError(f"temperature_c is below absolute zero: {self.temperature_c}")

        if not isinstance(self.bottom_parasitic_ff, dict):
            raise ModelError("bottom_parasitic_ff must map groups to capacitances")
        for group, value in self.bottom_parasitic_ff.items():
            if group not in p_units and group not in n_units:
                raise ModelError(f"bottom_parasitic_ff names no group: {group!r}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"bottom_parasitic_ff[{group}] must be a number, got {value!r}")
            if value < 0:
                raise ModelError(f"bottom_parasitic_ff[{group}] must not be negative, got {value}")

        if not isinstance(self.comparator_offset_mv, dict) or not self.comparator_offset_mv:
            raise ModelError("comparator_offset_mv must map common modes in V to offsets in mV")
        table = {}
        for common_mode, value in self.comparator_offset_mv.items():
            try:
                common_mode = float(common_mode)
            except ValueError:
                raise ModelError(f"comparator_offset_mv key is not a voltage: {common_mode!r}") from None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"comparator_offset_mv at {common_mode} V must be a number, got {value!r}")
            table[common_mode] = float(value)
        self.comparator_offset_mv = dict(sorted(table.items()))

    @classmethod
    def from_file(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no parameter file at {path}")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: expected one JSON object of parameters")
        known = {f.name for f in dataclasses.fields(cls)}
        unknown = sorted(set(data) - known)
        if unknown:
            raise ModelError(f"{path}: unknown parameter {', '.join(unknown)}")
        return cls(**data)

    def ideal(self):
        """The same design with no mismatch, parasitics, offset, pedestal or noise."""
        return dataclasses.replace(self, mismatch_scale=0.0, top_parasitic_p_ff=0.0, top_parasitic_n_ff=0.0,
                                   bottom_parasitic_fraction=0.0, bottom_parasitic_ff={},
                                   comparator_noise_mv=0.0, comparator_offset_mv=default_offsets(),
                                   pedestal_p_mv=0.0, pedestal_n_mv=0.0)


class Plate:
    """One top plate and its bottom-plate groups, for a batch of conversions at once.

    Charge on a floating top is conserved, so a bottom step moves the top by
    sum(C_g dV_g) / (sum(C_g) + Cp). Charges drawn from vref and vcm are kept
    per conversion, as in sequence.Array.
    """

    def __init__(self, capacitance, bottom, top_parasitic, volts, levels, vtop):
        self.capacitance = capacitance
        self.bottom = bottom
        self.total = sum(capacitance.values()) + top_parasitic
        self.volts = volts
        self.level = {g: numpy.full(vtop.shape, LEVELS.index(levels[g])) for g in capacitance}
        self.vtop = numpy.array(vtop, dtype=float)
        self.charge = {"vref": numpy.zeros(vtop.shape), "vcm": numpy.zeros(vtop.shape)}

    def move(self, steps, vtop=None):
        """Step some bottom plates by whole levels (+1 up, -1 down, 0 stay); the top floats unless driven."""
        old_top = self.vtop
        old = {g: self.volts[self.level[g]] for g in self.capacitance}
        for group, step in steps.items():
            self.level[group] = self.level[group] + step
        new = {g: self.volts[self.level[g]] for g in self.capacitance}

        if vtop is None:
            shift = sum(self.capacitance[g] * (new[g] - old[g]) for g in self.capacitance)
            self.vtop = old_top + shift / self.total
        else:
            self.vtop = numpy.broadcast_to(numpy.asarray(vtop, dtype=float), old_top.shape).copy()

        for group, c in self.capacitance.items():
            charge = c * ((new[group] - self.vtop) - (old[group] - old_top)) \
                + self.bottom[group] * (new[group] - old[group])
            self.charge["vcm"] += numpy.where(self.level[group] == 1, charge, 0.0)
            self.charge["vref"] += numpy.where(self.level[group] == 2, charge, 0.0)

    def drive(self, vtop):
        self.move({}, vtop=vtop)

    def restore(self, levels):
        self.move({g: LEVELS.index(levels[g]) - self.level[g] for g in self.capacitance})


@dataclass
class Result:
    codes: numpy.ndarray
    energy: numpy.ndarray


class Converter:
    """One converter: its capacitors are drawn once from the seed, noise is drawn on every conversion."""

    def __init__(self, parameters=None, seed=1, noise=True):
        self.parameters = parameters if parameters is not None else Parameters()
        self.noise = noise
        params = self.parameters
        p_units, n_units = groups(BITS)

        # unit mismatch
        draw = numpy.random.default_rng([seed, 0])
        sigma = params.mismatch_scale * MISMATCH_PERCENT_UM / 100 / params.unit_side_um
        self.capacitance = {}
        for group, count in {**p_units, **n_units}.items():
            self.capacitance[group] = params.unit_ff * float(numpy.sum(1.0 + sigma * draw.standard_normal(count)))
        self.p_groups = list(p_units)
        self.n_groups = list(n_units)

        # bottom-plate parasitics
        self.bottom = {}
        for group, count in {**p_units, **n_units}.items():
            self.bottom[group] = params.bottom_parasitic_ff.get(
                group, params.bottom_parasitic_fraction * count * params.unit_ff)

        self.random = numpy.random.default_rng([seed, 1])
        self.volts = numpy.array([0.0, params.vcm, params.vref])

    @property
    def lsb(self):
        return 2 * self.parameters.vref / 2 ** BITS

    def side_capacitance(self, side):
        params = self.parameters
        if side == "p":
            return sum(self.capacitance[g] for g in self.p_groups) + params.top_parasitic_p_ff
        return sum(self.capacitance[g] for g in self.n_groups) + params.top_parasitic_n_ff

    def sampling_noise(self, side):
        """kT/C of one side in V rms."""
        kelvin = self.parameters.temperature_c + 273.15
        return math.sqrt(BOLTZMANN * kelvin / (self.side_capacitance(side) * 1e-15))

    def offset(self, common_mode):
        """Comparator offset in V at each common mode, held flat beyond the ends of the table."""
        table = self.parameters.comparator_offset_mv
        return 1e-3 * numpy.interp(common_mode, list(table), list(table.values()))

    def run(self, vinp, vinn, noise=None):
        noise = self.noise if noise is None else noise
        params = self.parameters
        vinp, vinn = numpy.broadcast_arrays(numpy.atleast_1d(numpy.asarray(vinp, dtype=float)),
                                            numpy.atleast_1d(numpy.asarray(vinn, dtype=float)))
        shape = vinp.shape
        p_levels, n_levels = sampling_levels(BITS)

        def gaussian(rms):
            if not noise or rms == 0:
                return numpy.zeros(shape)
            return rms * self.random.standard_normal(shape)

        # sample
        sample_p = vinp + 1e-3 * params.pedestal_p_mv + gaussian(self.sampling_noise("p"))
        sample_n = vinn + 1e-3 * params.pedestal_n_mv + gaussian(self.sampling_noise("n"))
        p = Plate({g: self.capacitance[g] for g in self.p_groups}, self.bottom,
                  params.top_parasitic_p_ff, self.volts, p_levels, sample_p)
        n = Plate({g: self.capacitance[g] for g in self.n_groups}, self.bottom,
                  params.top_parasitic_n_ff, self.volts, n_levels, sample_n)

        decisions = []

        def decide():
            common_mode = (p.vtop + n.vtop) / 2
            difference = p.vtop - n.vtop - self.offset(common_mode) + gaussian(1e-3 * params.comparator_noise_mv)
            decisions.append(difference > 0)
            return decisions[-1]

        up = 1
        down = -1

        # D1, no move
        d = decide()

        # the lower side lifts every plate by Vcm
        p.move({g: numpy.where(d, 0, up) for g in self.p_groups})
        n.move({g: numpy.where(d, up, 0) for g in self.n_groups})
        d = decide()

        # one N half toward P
        n.move({"nl": numpy.where(d, up, 0), "nm": numpy.where(d, 0, down)})
        d = decide()

        # P pairs, down on the MSB half or up on the LSB half
        for k in range(4, BITS + 1):
            p.move({f"pm{k}": numpy.where(d, down, 0), f"pl{k}": numpy.where(d, 0, up)})
            d = decide()

        codes = numpy.zeros(shape, dtype=int)
        for d in decisions:
            codes = 2 * codes + d.astype(int)

        # reset and track, each from the end state of the conversion before (the batch wraps round)
        for plate, levels, sample in ((p, p_levels, sample_p), (n, n_levels, sample_n)):
            plate.level = {g: numpy.roll(level, 1) for g, level in plate.level.items()}
            plate.vtop = numpy.roll(plate.vtop, 1)
            plate.restore(levels)
            plate.drive(sample)
        charge = {key: p.charge[key] + n.charge[key] for key in ("vref", "vcm")}
        energy = (charge["vref"] * params.vref + charge["vcm"] * params.vcm) / (params.unit_ff * params.vref ** 2)
        return Result(codes, energy)

    def convert(self, vinp, vinn, noise=None):
        return self.run(vinp, vinn, noise).codes


# ---------------------------------------------------------------------------
# figures

def differential(vd, vcm):
    vd = numpy.asarray(vd, dtype=float)
    return vcm + vd / 2, vcm - vd / 2


def held_codes(inputs, parameters=None, seed=1):
    """Codes of held differential inputs in V with noise off, for comparison with a transistor run."""
    model = Converter(parameters, seed=seed, noise=False)
    vinp, vinn = differential(inputs, model.parameters.vcm)
    return [int(c) for c in model.convert(vinp, vinn)]


def sine_input(vref, points=POINTS, cycles=CYCLES, level_dbfs=-1.0, phase=0.3):
    n = numpy.arange(points)
    amplitude = vref * 10 ** (level_dbfs / 20)
    return amplitude * numpy.sin(2 * math.pi * cycles * n / points + phase)


def sndr(codes, cycles=CYCLES):
    """SNDR in dB of a coherent record: the signal bin against every other bin but DC."""
    codes = numpy.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ModelError("sndr needs a record of at least 8 codes")
    if math.gcd(cycles, codes.size) != 1 or not 0 < cycles < codes.size / 2:
        raise ModelError(f"{cycles} cycles in {codes.size} points is not a coherent record")
    power = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    # one-sided spectrum: every bin but DC and Nyquist stands for two
    weight = numpy.full(power.size, 2.0)
    weight[0] = 0.0
    if codes.size % 2 == 0:
        weight[-1] = 1.0
    power *= weight
    signal = power[cycles]
    rest = power.sum() - signal
    if rest <= 0:
        raise ModelError("the record has no noise or distortion to measure")
    return 10 * math.log10(signal / rest)


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def transitions(model, iterations=40):
    """Input of every code transition T[k] (code k and above), k = 1 .. 2^N - 1, by bisection with noise off.

    A transition that never happens inside the search range is NaN.
    """
    vref = model.parameters.vref
    targets = numpy.arange(1, 2 ** BITS)
    low = numpy.full(targets.shape, -1.5 * vref)
    high = numpy.full(targets.shape, 1.5 * vref)
    for _ in range(iterations):
        middle = (low + high) / 2
        vinp, vinn = differential(middle, model.parameters.vcm)
        above = model.convert(vinp, vinn, noise=False) >= targets
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    vinp, vinn = differential(high, model.parameters.vcm)
    found = model.convert(vinp, vinn, noise=False) >= targets
    vinp, vinn = differential(low, model.parameters.vcm)
    found &= model.convert(vinp, vinn, noise=False) < targets
    return numpy.where(found, (low + high) / 2, numpy.nan)


def linearity(levels):
    """DNL and INL in LSB from transition levels, with offset and gain removed by a least-squares line.

    DNL[i] is the width error of code i + 1 (codes 1 .. 2^N - 2), INL[i] the error of T[i + 1].
    """
    levels = numpy.asarray(levels, dtype=float)
    codes = numpy.arange(1, levels.size + 1)
    valid = numpy.isfinite(levels)
    if valid.sum() < 3:
        raise ModelError("fewer than three code transitions found")
    slope, intercept = numpy.polyfit(codes[valid], levels[valid], 1)
    if slope <= 0:
        raise ModelError("the transitions fall with the code")
    dnl = numpy.diff(levels) / slope - 1
    inl = (levels - (intercept + slope * codes)) / slope
    return dnl, inl, slope


def figures(parameters, seed=1, noise=True):
    model = Converter(parameters, seed=seed, noise=noise)
    vd = sine_input(parameters.vref)
    vinp, vinn = differential(vd, parameters.vcm)
    result = model.run(vinp, vinn)
    sndr_db = sndr(result.codes)
    dnl, inl, slope = linearity(transitions(model))
    return {
        "sndr_db": sndr_db,
        "enob": enob(sndr_db),
        "dnl_lsb": float(numpy.nanmax(numpy.abs(dnl))),
        "inl_lsb": float(numpy.nanmax(numpy.abs(inl))),
        "gain": model.lsb / slope,
        "energy_cvref2": float(result.energy.mean()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-params", help="JSON file of parameters; the nominal design when left out")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", choices=("on", "off"), default="on")
    args = parser.parse_args(argv)

    try:
        if args.seed < 0:
            raise ModelError(f"--seed must not be negative, got {args.seed}")
        if args.corner_params:
            parameters = Parameters.from_file(args.corner_params)
            source = args.corner_params
        else:
            parameters = Parameters()
            source = "nominal design"
        values = figures(parameters, seed=args.seed, noise=args.noise == "on")
    except ModelError as error:
        print(f"adc: {error}", file=sys.stderr)
        return 2

    print(f"parameters: {source}, seed {args.seed}, noise {args.noise}; "
          f"{POINTS} points, {CYCLES} cycles, fin {CYCLES / POINTS * SAMPLE_RATE / 1e3:.3f} kHz, -1 dBFS")
    print(f"sndr_db = {values['sndr_db']:.2f}")
    print(f"enob = {values['enob']:.2f}")
    print(f"dnl_lsb = {values['dnl_lsb']:.3f}")
    print(f"inl_lsb = {values['inl_lsb']:.3f}")
    print(f"gain = {values['gain']:.4f}")
    print(f"energy_cvref2 = {values['energy_cvref2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
