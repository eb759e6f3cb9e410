#!/usr/bin/env python3
"""Behavioural model of the converter: the two-step sequence with its attenuation group, mismatch, parasitics, sampling error, noise and offset.

This design has no connection switches, so there is no charge sharing through them.
The error that charge sharing stands for in a split array is carried here as the
attenuation of every move by the parasitic on its top, the P and N tops apart
(top_parasitic_p_ff and top_parasitic_n_ff against voltage, with each group's own
extracted capacitance and its coupling to the other top).
"""

import argparse
import dataclasses
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sequence import GROUP, PARENT, ModelError, groups, sampling_levels  # noqa: E402

BITS = 10
BOLTZMANN = 1.380649e-23
LEVELS = ("G", "C", "R")
INPUT = len(LEVELS)

# kit figure for cap_cmim: sigma of one unit is 1 % over the square root of its area in um2
MISMATCH_PERCENT_UM = 1.0

# coherent record near Nyquist
POINTS = 2048
CYCLES = 1021
SAMPLE_RATE = 200e3
CLOCKS_PER_CONVERSION = 12

# the comparator may be clocked for at most the second half of every decision cycle
EVALUATION_S = 1 / (2 * CLOCKS_PER_CONVERSION * SAMPLE_RATE)

# Newton steps on a floating top; the load is piecewise linear, so a few suffice
SETTLE_STEPS = 30
SETTLE_TOLERANCE = 1e-12
# alternate settles of two coupled floating tops
COUPLED_SETTLE_ROUNDS = 4


def default_offsets():
    return {0.5: 0.0, 0.75: 0.0, 1.0: 0.0}


def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def voltage_table(name, table, allow_negative=True):
    """A number or a map of voltages to numbers, as a dict of floats sorted by voltage."""
    if is_number(table):
        table = {0.5: table}
    if not isinstance(table, dict) or not table:
        raise ModelError(f"{name} must be a number or map voltages in V to numbers")
    result = {}
    for voltage, value in table.items():
        try:
            voltage = float(voltage)
        except ValueError:
            raise ModelError(f"{name} key is not a voltage: {voltage!r}") from None
        if not math.isfinite(voltage):
            raise ModelError(f"{name} key is not a voltage: {voltage!r}")
        if not is_number(value):
            raise ModelError(f"{name} at {voltage} V must be a number, got {value!r}")
        if not allow_negative and value < 0:
            raise ModelError(f"{name} at {voltage} V must not be negative, got {value}")
        result[voltage] = float(value)
    return dict(sorted(result.items()))


@dataclass
class Parameters:
    unit_ff: float = 9.02
    unit_side_um: float = 2.4
    mismatch_scale: float = 1.0
    group_units: int = GROUP
    # top wiring 23 fF, bootswitch off 5.75 fF, comparator input in reset 22.4 fF (2.2 % of the array);
    # a map of top voltage to fF where the load depends on it
    top_parasitic_p_ff: object = 51.1
    top_parasitic_n_ff: object = 51.1
    bottom_parasitic_fraction: float = 0.01
    bottom_parasitic_ff: dict = field(default_factory=dict)
    # each group's capacitance onto its own top and onto the other side's top, in fF, from
    # the extracted array; a group missing from group_ff has unit_ff per unit, from cross_ff none
    group_ff: dict = field(default_factory=dict)
    cross_ff: dict = field(default_factory=dict)
    # capacitance between the two tops in fF, from the extracted array
    top_coupling_ff: float = 0.0
    temperature_c: float = 27.0
    comparator_noise_mv: float = 0.35
    comparator_offset_mv: dict = field(default_factory=default_offsets)
    # gate current drawn from each top by the comparator's input while it is clocked, in nA
    # against the top voltage, and how long it stays clocked after each cclk edge (its
    # decision latch resets it once it has decided); the nominal design carries none
    comparator_leak_na: object = 0.0
    comparator_evaluation_ns: float = 15.0
    # held error of one side, e = k1 u + k2 u^2 + k3 u^3 with u = vin - vcm, all in volts
    sample_k1: float = 0.0
    sample_k2: float = 0.0
    sample_k3: float = 0.0
    pedestal_p_mv: float = 0.0
    pedestal_n_mv: float = 0.0
    vref: float = 1.0
    vcm: float = 0.5

    def __post_init__(self):
        self.check()

    def check(self):
        for name in ("unit_ff", "unit_side_um", "bottom_parasitic_fraction", "mismatch_scale",
                     "comparator_noise_mv", "top_coupling_ff", "sample_k1", "sample_k2", "sample_k3",
                     "pedestal_p_mv", "pedestal_n_mv", "temperature_c", "vref", "vcm",
                     "comparator_evaluation_ns"):
            if not is_number(getattr(self, name)):
                raise ModelError(f"{name} must be a number, got {getattr(self, name)!r}")
        for name in ("unit_ff", "unit_side_um", "vref", "vcm"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("bottom_parasitic_fraction", "mismatch_scale", "comparator_noise_mv", "top_coupling_ff"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)}")
        if not 0 < self.comparator_evaluation_ns <= 1e9 * EVALUATION_S:
            raise ModelError(f"comparator_evaluation_ns must lie in the half cycle, got {self.comparator_evaluation_ns}")
        if self.temperature_c < -273.15:
            raise ModelError(f"temperature_c is below absolute zero: {self.temperature_c}")

        if isinstance(self.group_units, bool) or not isinstance(self.group_units, int):
            raise ModelError(f"group_units must be a whole number, got {self.group_units!r}")
        p_units, n_units = groups(BITS, self.group_units)

        self.top_parasitic_p_ff = voltage_table("top_parasitic_p_ff", self.top_parasitic_p_ff, False)
        self.top_parasitic_n_ff = voltage_table("top_parasitic_n_ff", self.top_parasitic_n_ff, False)
        self.comparator_offset_mv = voltage_table("comparator_offset_mv", self.comparator_offset_mv)
        self.comparator_leak_na = voltage_table("comparator_leak_na", self.comparator_leak_na)

        for name in ("bottom_parasitic_ff", "group_ff", "cross_ff"):
            table = getattr(self, name)
            if not isinstance(table, dict):
                raise ModelError(f"{name} must map groups to capacitances")
            for group, value in table.items():
                if group not in p_units and group not in n_units:
                    raise ModelError(f"{name} names no group: {group!r}")
                if not is_number(value):
                    raise ModelError(f"{name}[{group}] must be a number, got {value!r}")
                if value < 0:
                    raise ModelError(f"{name}[{group}] must not be negative, got {value}")
                if name == "group_ff" and value == 0:
                    raise ModelError(f"{name}[{group}] must be positive, got {value}")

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

    def record(self):
        """The parameters as JSON-ready values, voltage keys as strings."""
        values = dataclasses.asdict(self)
        for name in ("top_parasitic_p_ff", "top_parasitic_n_ff", "comparator_offset_mv", "comparator_leak_na"):
            values[name] = {f"{k:g}": v for k, v in values[name].items()}
        return values

    def ideal(self):
        """The same design, attenuation group included, with no mismatch, parasitics, offset, sampling error or noise."""
        return dataclasses.replace(self, mismatch_scale=0.0, top_parasitic_p_ff=0.0, top_parasitic_n_ff=0.0,
                                   bottom_parasitic_fraction=0.0, bottom_parasitic_ff={},
                                   group_ff={}, cross_ff={}, top_coupling_ff=0.0,
                                   comparator_noise_mv=0.0, comparator_offset_mv=default_offsets(),
                                   comparator_leak_na=0.0,
                                   sample_k1=0.0, sample_k2=0.0, sample_k3=0.0,
                                   pedestal_p_mv=0.0, pedestal_n_mv=0.0)


# ---------------------------------------------------------------------------
# effects, one function each

def draw_capacitors(parameters, seed):
    """Each group's capacitance in fF: the sum of its units, each drawn with the kit's mismatch,
    scaled to the group's extracted capacitance where there is one."""
    p_units, n_units = groups(BITS, parameters.group_units)
    draw = numpy.random.default_rng([seed, 0])
    sigma = parameters.mismatch_scale * MISMATCH_PERCENT_UM / 100 / parameters.unit_side_um
    capacitance = {}
    for group, count in {**p_units, **n_units}.items():
        unit = parameters.group_ff.get(group, parameters.unit_ff * count) / count
        capacitance[group] = unit * float(numpy.sum(1.0 + sigma * draw.standard_normal(count)))
    return capacitance


class TopLoad:
    """A top plate's own parasitic: capacitance piecewise linear in its voltage, flat beyond the table.

    The charge is the integral of the capacitance, so a top that moves from v1 to v2
    sees the mean capacitance over that span, not the value at one bias point.
    """

    def __init__(self, table):
        self.volts = numpy.array(list(table), dtype=float)
        self.farads = numpy.array(list(table.values()), dtype=float)
        steps = numpy.diff(self.volts) * (self.farads[1:] + self.farads[:-1]) / 2
        self.charge_at = numpy.concatenate([[0.0], numpy.cumsum(steps)])

    def capacitance(self, v):
        return numpy.interp(v, self.volts, self.farads)

    def charge(self, v):
        v = numpy.asarray(v, dtype=float)
        index = numpy.clip(numpy.searchsorted(self.volts, v, side="right") - 1, 0, self.volts.size - 1)
        start = self.volts[index]
        c0 = self.farads[index]
        slope = numpy.zeros_like(v)
        inside = (index < self.volts.size - 1) & (v >= self.volts[0])
        if self.volts.size > 1:
            following = numpy.minimum(index + 1, self.volts.size - 1)
            span = numpy.where(inside, self.volts[following] - start, 1.0)
            slope = numpy.where(inside, (self.farads[following] - c0) / span, 0.0)
        below = v < self.volts[0]
        c0 = numpy.where(below, self.farads[0], c0)
        return self.charge_at[index] + c0 * (v - start) + slope * (v - start) ** 2 / 2


def settle_top(dac, load, target, guess):
    """Voltage of a floating top whose charge balance is dac * v + load.charge(v) = target."""
    v = numpy.array(guess, dtype=float)
    for _ in range(SETTLE_STEPS):
        step = (dac * v + load.charge(v) - target) / (dac + load.capacitance(v))
        v = v - step
        if numpy.max(numpy.abs(step), initial=0.0) < SETTLE_TOLERANCE:
            return v
    raise ModelError("a floating top plate did not settle")


def sampling_error(parameters, vin):
    """Held error of one side in V, from the bootswitch's measured coefficients."""
    u = vin - parameters.vcm
    return parameters.sample_k1 * u + parameters.sample_k2 * u ** 2 + parameters.sample_k3 * u ** 3


def sampling_noise(capacitance_ff, temperature_c):
    """kT/C of one side in V rms."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / (capacitance_ff * 1e-15))


def comparator_offset(parameters, common_mode):
    """Comparator offset in V at each common mode, held flat beyond the ends of the table."""
    table = parameters.comparator_offset_mv
    return 1e-3 * numpy.interp(common_mode, list(table), list(table.values()))


def gate_leakage(parameters, vtop):
    """Current in A that the comparator's input draws from a top at vtop while it is clocked.

    The input pair's gates tunnel into the discharged channel. At 85 C and fast devices
    this is about 12 nA at 0.95 V: clocked for the whole half cycle, a top standing far
    above the other would drop by half a millivolt a cycle.
    """
    table = parameters.comparator_leak_na
    return 1e-9 * numpy.interp(vtop, list(table), list(table.values()))


def follow_parents(moves, members):
    """A parent's move taken by its attenuation group too."""
    moves = dict(moves)
    for child, parent in PARENT.items():
        if child in members and parent in moves:
            moves[child] = moves[parent]
    return moves


# ---------------------------------------------------------------------------
# one side's array

class Plate:
    """One top plate and its bottom-plate groups, for a batch of conversions at once.

    Charge on a floating top is conserved. Charges drawn from vref and vcm are kept
    per conversion, as in sequence.Array.
    """

    def __init__(self, capacitance, bottom, load, volts, levels, shape, cross=None, coupling=0.0):
        self.capacitance = capacitance
        self.bottom = bottom
        self.cross = cross or {}
        self.coupling = coupling
        self.other = None
        self.dac = sum(capacitance.values())
        self.load = load
        self.volts = volts
        self.level = {g: numpy.full(shape, LEVELS.index(levels[g])) for g in capacitance}
        self.vbottom = {g: numpy.full(shape, volts[LEVELS.index(levels[g])]) for g in capacitance}
        self.vtop = numpy.zeros(shape)
        self.charge = {"vref": numpy.zeros(shape), "vcm": numpy.zeros(shape)}

    def facing(self):
        """The other side's groups that couple onto this top, and their capacitances."""
        return self.other.cross if self.other is not None else {}

    def other_top(self):
        return self.other.vtop if self.other is not None else 0.0

    def top_charge(self):
        return sum(c * (self.vtop - self.vbottom[g]) for g, c in self.capacitance.items()) \
            + sum(c * (self.vtop - self.other.vbottom[g]) for g, c in self.facing().items()) \
            + self.coupling * (self.vtop - self.other_top()) + self.load.charge(self.vtop)

    def leak(self, charge):
        """Both tops after each has lost its own charge in fF V, each floating."""
        held = (self.top_charge() - charge[0], self.other.top_charge() - charge[1])
        for _ in range(COUPLED_SETTLE_ROUNDS):
            self.settle(held[0])
            self.other.settle(held[1])

    def settle(self, held):
        """The floating top after any bottom plate on either side has moved, its charge held,
        with the other top where it stands."""
        target = held + sum(c * self.vbottom[g] for g, c in self.capacitance.items()) \
            + sum(c * self.other.vbottom[g] for g, c in self.facing().items()) \
            + self.coupling * self.other_top()
        total = self.dac + sum(self.facing().values()) + self.coupling
        self.vtop = settle_top(total, self.load, target, self.vtop)

    def set(self, levels, vtop=None, vin=None):
        """Set some bottom plates to new levels (INPUT puts them on vin); the top floats unless driven.

        With the tops driven (tracking) the switches supply the other top's coupling charge,
        so the other top moves only while it floats, that is when this one does.
        """
        old_top = self.vtop
        old_bottom = dict(self.vbottom)
        held = self.top_charge()
        coupled = self.cross or self.coupling
        other = self.other if (vtop is None and coupled) else None
        if other is not None:
            other_top = other.vtop
            other_held = other.top_charge()
        for group, level in levels.items():
            level = numpy.broadcast_to(level, old_top.shape)
            self.level[group] = level
            driven = self.volts[numpy.minimum(level, INPUT - 1)]
            self.vbottom[group] = numpy.where(level == INPUT, vin if vin is not None else numpy.nan, driven)

        if vtop is None:
            self.settle(held)
        else:
            self.vtop = numpy.broadcast_to(numpy.asarray(vtop, dtype=float), old_top.shape).copy()
        if other is not None:
            # both tops float and pull on each other; the coupling is a fraction of a percent
            for _ in range(COUPLED_SETTLE_ROUNDS):
                other.settle(other_held)
                self.settle(held)

        for group, c in self.capacitance.items():
            new = self.vbottom[group]
            charge = c * ((new - self.vtop) - (old_bottom[group] - old_top)) \
                + self.bottom[group] * (new - old_bottom[group])
            if other is not None and group in self.cross:
                charge = charge + self.cross[group] * ((new - other.vtop) - (old_bottom[group] - other_top))
            self.charge["vcm"] += numpy.where(self.level[group] == 1, charge, 0.0)
            self.charge["vref"] += numpy.where(self.level[group] == 2, charge, 0.0)

    def move(self, steps):
        """Step bottom plates by whole levels (+1 up, -1 down, 0 stay), each group with its parent."""
        steps = follow_parents(steps, self.capacitance)
        self.set({g: self.level[g] + step for g, step in steps.items()})

    def track(self, sample, vin):
        """The top on its sample and every attenuation group on the side's input."""
        self.set({g: INPUT for g in PARENT if g in self.capacitance}, vtop=sample, vin=vin)

    def attenuate(self):
        """The tops are open: every attenuation group goes to ground, which scales the sample."""
        self.set({g: 0 for g in PARENT if g in self.capacitance})

    def reset(self, levels):
        self.set({g: LEVELS.index(levels[g]) for g in self.capacitance})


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
        p_units, n_units = groups(BITS, params.group_units)
        self.capacitance = draw_capacitors(params, seed)
        self.p_groups = list(p_units)
        self.n_groups = list(n_units)
        self.bottom = {group: params.bottom_parasitic_ff.get(group, params.bottom_parasitic_fraction
                                                              * count * params.unit_ff)
                       for group, count in {**p_units, **n_units}.items()}
        self.load = {"p": TopLoad(params.top_parasitic_p_ff), "n": TopLoad(params.top_parasitic_n_ff)}
        self.random = numpy.random.default_rng([seed, 1])
        self.volts = numpy.array([0.0, params.vcm, params.vref])

    @property
    def lsb(self):
        return 2 * self.parameters.vref / 2 ** BITS

    def side_capacitance(self, side):
        """A side's capacitance in fF at the common mode, for its kT/C."""
        names = self.p_groups if side == "p" else self.n_groups
        return sum(self.capacitance[g] for g in names) + float(self.load[side].capacitance(self.parameters.vcm))

    def sampling_noise(self, side):
        return sampling_noise(self.side_capacitance(side), self.parameters.temperature_c)

    def offset(self, common_mode):
        return comparator_offset(self.parameters, common_mode)

    def plate(self, side, levels, shape):
        names = self.p_groups if side == "p" else self.n_groups
        cross = {g: self.parameters.cross_ff[g] for g in names if g in self.parameters.cross_ff}
        return Plate({g: self.capacitance[g] for g in names}, self.bottom, self.load[side],
                     self.volts, levels, shape, cross, self.parameters.top_coupling_ff)

    def run(self, vinp, vinn, noise=None):
        noise = self.noise if noise is None else noise
        params = self.parameters
        vinp, vinn = numpy.broadcast_arrays(numpy.atleast_1d(numpy.asarray(vinp, dtype=float)),
                                            numpy.atleast_1d(numpy.asarray(vinn, dtype=float)))
        shape = vinp.shape
        p_levels, n_levels = sampling_levels(BITS, params.group_units)

        def gaussian(rms):
            if not noise or rms == 0:
                return numpy.zeros(shape)
            return rms * self.random.standard_normal(shape)

        # sample
        sample_p = vinp + sampling_error(params, vinp) + 1e-3 * params.pedestal_p_mv \
            + gaussian(self.sampling_noise("p"))
        sample_n = vinn + sampling_error(params, vinn) + 1e-3 * params.pedestal_n_mv \
            + gaussian(self.sampling_noise("n"))
        p = self.plate("p", p_levels, shape)
        n = self.plate("n", n_levels, shape)
        p.other, n.other = n, p
        p.track(sample_p, vinp)
        n.track(sample_n, vinn)
        p.charge = {key: numpy.zeros(shape) for key in p.charge}
        n.charge = {key: numpy.zeros(shape) for key in n.charge}

        # tops open, groups to ground
        p.attenuate()
        n.attenuate()

        decisions = []
        leaking = any(value != 0 for value in params.comparator_leak_na.values())

        def decide():
            common_mode = (p.vtop + n.vtop) / 2
            difference = p.vtop - n.vtop - self.offset(common_mode) + gaussian(1e-3 * params.comparator_noise_mv)
            decisions.append(difference > 0)

            # gate current for the rest of the cycle, at the tops of this decision
            if leaking:
                seconds = 1e-9 * params.comparator_evaluation_ns
                p.leak([1e15 * seconds * gate_leakage(params, plate.vtop) for plate in (p, n)])
            return decisions[-1]

        up = 1
        down = -1

        # D1
        d = decide()

        # the lower side lifts every plate by Vcm
        p.move({g: numpy.where(d, 0, up) for g in self.p_groups if g not in PARENT})
        n.move({g: numpy.where(d, up, 0) for g in self.n_groups if g not in PARENT})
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
        for plate, levels, sample, vin in ((p, p_levels, sample_p, vinp), (n, n_levels, sample_n, vinn)):
            plate.level = {g: numpy.roll(level, 1) for g, level in plate.level.items()}
            plate.vbottom = {g: numpy.roll(volts, 1) for g, volts in plate.vbottom.items()}
            plate.vtop = numpy.roll(plate.vtop, 1)
            plate.reset(levels)
            plate.track(sample, vin)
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


def range_margin(levels, slope, vref):
    """How far, in ideal LSB, the end codes' nominal bins reach beyond plus and minus Vref.

    Code 0 spans T[1] - slope to T[1] and the top code T[last] to T[last] + slope.
    A negative margin means an end of the input range is clipped. The ideal
    converter without attenuation gives exactly 0.
    """
    levels = numpy.asarray(levels, dtype=float)
    if levels.size < 2 or not (numpy.isfinite(levels[0]) and numpy.isfinite(levels[-1])):
        raise ModelError("an end transition is missing, so the range cannot be judged")
    if not slope > 0:
        raise ModelError(f"the slope must be positive, got {slope}")
    lsb = 2 * vref / 2 ** BITS
    bottom = (-vref - (levels[0] - slope)) / lsb
    top = (levels[-1] + slope - vref) / lsb
    return float(min(bottom, top))


def spread(values, percentile):
    """The stated percentile and the worst (largest) of per-seed figures, where larger is worse."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ModelError("no figures to take a spread over")
    if not numpy.all(numpy.isfinite(values)):
        raise ModelError("a per-seed figure is not finite")
    if not 0 < percentile < 100:
        raise ModelError(f"the percentile must lie between 0 and 100, got {percentile}")
    return float(numpy.percentile(values, percentile)), float(values.max())


def linearity_figures(model):
    """Largest |DNL| and |INL| in LSB, the gain and the range margin of one converter."""
    levels = transitions(model)
    if not numpy.all(numpy.isfinite(levels)):
        missing = int(numpy.sum(~numpy.isfinite(levels)))
        raise ModelError(f"{missing} code transitions were never found")
    dnl, inl, slope = linearity(levels)
    return {
        "dnl_lsb": float(numpy.max(numpy.abs(dnl))),
        "inl_lsb": float(numpy.max(numpy.abs(inl))),
        "gain": float(model.lsb / slope),
        "range_margin_lsb": range_margin(levels, slope, model.parameters.vref),
        "worst_dnl_code": int(numpy.argmax(numpy.abs(dnl))) + 1,
    }


def sine_figures(parameters, seed=1, noise=True):
    model = Converter(parameters, seed=seed, noise=noise)
    vd = sine_input(parameters.vref)
    vinp, vinn = differential(vd, parameters.vcm)
    result = model.run(vinp, vinn)
    sndr_db = sndr(result.codes)
    return {"sndr_db": sndr_db, "enob": enob(sndr_db), "energy_cvref2": float(result.energy.mean())}


def figures(parameters, seed=1, noise=True):
    values = sine_figures(parameters, seed, noise)
    values.update(linearity_figures(Converter(parameters, seed=seed, noise=False)))
    return values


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
    print(f"range_margin_lsb = {values['range_margin_lsb']:.2f}")
    print(f"energy_cvref2 = {values['energy_cvref2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
