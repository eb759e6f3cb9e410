"""Charge model of the two-step switching sequence and of a conventional SAR array."""

from dataclasses import dataclass, field

LEVELS = {"R": "vref", "C": "vcm", "G": "gnd", "I": "input", "Z": None}

# attenuation group of each side, split from a half that samples on ground
GROUP = 18
PARENT = {"pa": "pl4", "na": "nl"}


class ModelError(ValueError):
    pass


@dataclass
class Supplies:
    vref: float = 1.0
    vcm: float = 0.5

    def volts(self, level):
        return {"R": self.vref, "C": self.vcm, "G": 0.0}[level]


@dataclass
class Array:
    """One capacitor array on one top plate.

    units maps a bottom-plate group to its number of unit capacitors. top_parasitic
    is a capacitance to ground on the top plate, bottom_parasitic a capacitance to
    ground on every bottom plate, both as fractions of the capacitance they hang on.
    Level I puts a bottom plate on the side's input vin, and Z leaves it where it is
    with its driver off.
    """

    units: dict
    levels: dict
    supplies: Supplies
    top_parasitic: float = 0.0
    bottom_parasitic: float = 0.0
    vtop: float = 0.0
    vin: float = 0.0
    charge: dict = field(default_factory=lambda: {"vref": 0.0, "vcm": 0.0, "gnd": 0.0, "input": 0.0})

    def __post_init__(self):
        if self.top_parasitic < 0 or self.bottom_parasitic < 0:
            raise ModelError("parasitic fractions must not be negative")
        if set(self.units) != set(self.levels):
            raise ModelError("every group needs a level")
        if any(level not in ("R", "C", "G") for level in self.levels.values()):
            raise ModelError("an array starts with every bottom plate driven")
        self.total = float(sum(self.units.values()))
        self.ctop = self.total * self.top_parasitic
        self.vbottom = {g: self.supplies.volts(level) for g, level in self.levels.items()}

    def volts(self, group, level):
        if level == "I":
            return self.vin
        if level == "Z":
            return self.vbottom[group]
        return self.supplies.volts(level)

    def top_charge(self):
        return sum(c * (self.vtop - self.vbottom[g]) for g, c in self.units.items()) + self.ctop * self.vtop

    def move(self, new_levels, vtop=None):
        """Switch some bottom plates; the top floats unless vtop drives it.

        Returns the charge each source delivers, in unit capacitors times volts.
        """
        levels = dict(self.levels)
        for group, level in new_levels.items():
            if group not in levels or level not in LEVELS:
                raise ModelError(f"bad move {group}={level}")
            levels[group] = level

        # A floating bottom plate keeps its charge only while the top holds still,
        # which is all the sequence asks of it.
        floating = [g for g, level in levels.items() if level == "Z"]
        new_bottom = {g: self.volts(g, levels[g]) for g in self.units}
        old_top, old_charge = self.vtop, self.top_charge()
        driven = vtop is not None
        if not driven:
            vtop = (old_charge + sum(c * new_bottom[g] for g, c in self.units.items())) \
                / (self.total + self.ctop)
        if floating and abs(vtop - old_top) > 1e-12:
            raise ModelError(f"the top moves while {', '.join(floating)} float")

        delta = {"vref": 0.0, "vcm": 0.0, "gnd": 0.0, "input": 0.0}
        for group, c in self.units.items():
            vb_old, vb_new = self.vbottom[group], new_bottom[group]
            dq = c * ((vb_new - vtop) - (vb_old - old_top)) + c * self.bottom_parasitic * (vb_new - vb_old)
            source = LEVELS[levels[group]]
            if source is not None:
                delta[source] += dq
        self.levels = levels
        self.vbottom = new_bottom
        self.vtop = vtop
        if driven:
            delta["input"] = self.top_charge() - old_charge
        for key in delta:
            self.charge[key] += delta[key]
        return delta

    def drive(self, vtop):
        return self.move({}, vtop=vtop)

    def track(self, vin, new_levels):
        """The top and the plates set to I follow the side's input."""
        self.vin = vin
        return self.move(new_levels, vtop=vin)


def energy(charges, supplies):
    """Energy in unit capacitors times Vref squared."""
    return (charges["vref"] * supplies.vref + charges["vcm"] * supplies.vcm) / supplies.vref ** 2


# ---------------------------------------------------------------------------
# two-step sequence

def groups(bits, group=0):
    """Unit counts of both sides; group units of pl4 and nl go to the nets pa and na."""
    if not isinstance(bits, int) or bits < 3:
        raise ModelError(f"the two-step sequence needs at least 3 bits, got {bits!r}")
    if not isinstance(group, int) or group < 0:
        raise ModelError(f"the attenuation group must be a whole number of units, got {group!r}")
    if group and (bits < 4 or group >= 2 ** (bits - 4)):
        raise ModelError(f"an attenuation group of {group} units does not fit in pl4 at {bits} bits")
    p_units = {}
    for k in range(4, bits + 1):
        p_units[f"pm{k}"] = 2 ** (bits - k)
        p_units[f"pl{k}"] = 2 ** (bits - k)
    p_units["crest"] = 2
    n_units = {"nm": 2 ** (bits - 3), "nl": 2 ** (bits - 3)}
    if group:
        p_units["pl4"] -= group
        p_units["pa"] = group
        n_units["nl"] -= group
        n_units["na"] = group
    return p_units, n_units


def sampling_levels(bits, group=0):
    """Bottom-plate levels set by the reset; the groups go to ground with their parents."""
    p_units, n_units = groups(bits, group)
    p = {g: ("C" if g.startswith("pm") else "G") for g in p_units}
    n = {g: ("C" if g == "nm" else "G") for g in n_units}
    return p, n


DRIVERS = [f"pm{k}" for k in range(4, 11)] + [f"pl{k}" for k in range(4, 11)] \
    + ["crest", "nm", "nl", "pa", "na"]

UP = {"G": "C", "C": "R"}
DOWN = {"R": "C", "C": "G"}


class TwoStep:
    """The project's sequence: P is the working side in every conversion.

    Cycle 1 resets every bottom plate to its sampling state with the tops floating
    and then lets the attenuation groups go, cycle 2 tracks with the groups on their
    own inputs, cycle 3 opens the tops, grounds the groups and decides D1, cycle 4
    lifts the lower side by Vcm, cycle 5 moves one N half toward P, cycles 6 on move
    P pair k by Vcm. From cycle 3 on each group moves with its parent.
    """

    def __init__(self, bits=10, supplies=None, top_parasitic=0.0, bottom_parasitic=0.0,
                 top_parasitic_n=None, comparator=None, group=0):
        self.bits = bits
        self.group = group
        self.supplies = supplies or Supplies()
        p_units, n_units = groups(bits, group)
        p_levels, n_levels = sampling_levels(bits, group)
        if top_parasitic_n is None:
            top_parasitic_n = top_parasitic
        self.p = Array(p_units, p_levels, self.supplies, top_parasitic, bottom_parasitic)
        self.n = Array(n_units, n_levels, self.supplies, top_parasitic_n, bottom_parasitic)
        self.comparator = comparator or (lambda vp, vn, cycle: vp > vn)
        self.history = []

    def _record(self, cycle, phase, dp, dn):
        total = {k: dp[k] + dn[k] for k in dp}
        self.history.append({"cycle": cycle, "phase": phase,
                             "levels": {**self.p.levels, **self.n.levels},
                             "charge": total, "vtop_p": self.p.vtop, "vtop_n": self.n.vtop})

    @staticmethod
    def _with_groups(array, moves):
        """A parent's move taken by its attenuation group too."""
        moves = dict(moves)
        for child, parent in PARENT.items():
            if child in array.units and parent in moves:
                moves[child] = moves[parent]
        return moves

    def _lift(self, array):
        return array.move({g: UP[level] for g, level in array.levels.items()})

    def convert(self, vinp, vinn):
        """One whole conversion from the state the last one left. Returns the code."""
        self.history = []
        bits = self.bits
        p_levels, n_levels = sampling_levels(bits, self.group)
        p_group = {g: "I" for g in self.p.units if g in PARENT}
        n_group = {g: "I" for g in self.n.units if g in PARENT}
        zero = {"vref": 0.0, "vcm": 0.0, "gnd": 0.0, "input": 0.0}

        dp = self.p.move(p_levels)
        dn = self.n.move(n_levels)
        self.p.move({g: "Z" for g in p_group})
        self.n.move({g: "Z" for g in n_group})
        self._record(1, "reset", dp, dn)

        dp = self.p.track(vinp, p_group)
        dn = self.n.track(vinn, n_group)
        self._record(2, "track", dp, dn)

        # cycle 3: the tops open, then the groups go to ground
        dp = self.p.move({g: "G" for g in p_group})
        dn = self.n.move({g: "G" for g in n_group})
        decisions = [bool(self.comparator(self.p.vtop, self.n.vtop, 3))]
        self._record(3, "decide", dp, dn)

        # cycle 4: the lower side lifts every plate by Vcm
        if decisions[0]:
            dp = dict(zero)
            dn = self._lift(self.n)
        else:
            dp = self._lift(self.p)
            dn = dict(zero)
        decisions.append(bool(self.comparator(self.p.vtop, self.n.vtop, 4)))
        self._record(4, "lift", dp, dn)

        # cycle 5: one N half toward P
        if decisions[1]:
            half = "nl" if self.n.levels["nl"] != self.n.levels["nm"] else "nm"
            dn = self.n.move(self._with_groups(self.n, {half: UP[self.n.levels[half]]}))
        else:
            half = "nm" if self.n.levels["nl"] != self.n.levels["nm"] else "nl"
            dn = self.n.move(self._with_groups(self.n, {half: DOWN[self.n.levels[half]]}))
        decisions.append(bool(self.comparator(self.p.vtop, self.n.vtop, 5)))
        self._record(5, "n-half", zero, dn)

        for k in range(4, bits + 1):
            cycle = k + 2
            if decisions[k - 2]:
                move = {f"pm{k}": DOWN[self.p.levels[f"pm{k}"]]}
            else:
                move = {f"pl{k}": UP[self.p.levels[f"pl{k}"]]}
            dp = self.p.move(self._with_groups(self.p, move))
            decisions.append(bool(self.comparator(self.p.vtop, self.n.vtop, cycle)))
            self._record(cycle, f"pair{k}", dp, zero)

        code = 0
        for d in decisions[:bits]:
            code = 2 * code + int(d)
        self.decisions = decisions[:bits]
        return code

    def levels_by_cycle(self):
        """Driver levels at the end of each cycle, as the control must set them (Z: all off)."""
        rows = []
        for entry in self.history:
            levels = {g: ("Z" if level == "I" else level) for g, level in entry["levels"].items()}
            rows.append((entry["cycle"], "".join(levels[d] for d in DRIVERS if d in levels)))
        return rows


def code_input(code, bits=10, vref=1.0, vcm=0.5):
    """Differential input at the centre of a code's bin, as (vinp, vinn)."""
    full = 2.0 * vref
    vd = (code + 0.5) / 2 ** bits * full - vref
    return vcm + vd / 2, vcm - vd / 2


def ideal_code(vinp, vinn, bits=10, vref=1.0):
    vd = vinp - vinn
    code = int((vd + vref) / (2 * vref) * 2 ** bits // 1)
    return min(max(code, 0), 2 ** bits - 1)


# ---------------------------------------------------------------------------
# conventional SAR

class Conventional:
    """Binary array of 2^bits units, trial-and-return switching, one side.

    The top plate holds minus the input after sampling, every bottom plate at ground.
    A trial raises the next capacitor to Vref, and a rejected trial returns to ground
    in the same step as the next trial. A
    differential converter is two such arrays driven in opposition, so its average
    energy over all codes is twice the figure of one side.
    """

    def __init__(self, bits=10, supplies=None):
        if not isinstance(bits, int) or bits < 1:
            raise ModelError(f"bits must be a positive whole number, got {bits!r}")
        self.bits = bits
        self.supplies = supplies or Supplies()
        units = {f"b{i}": 2 ** (bits - 1 - i) for i in range(bits)}
        units["dummy"] = 1
        self.side = Array(units, {g: "G" for g in units}, self.supplies)

    def convert(self, vin):
        side = self.side
        side.move({g: "G" for g in side.units})
        side.drive(-vin)
        before = dict(side.charge)
        code = 0
        reject = {}
        for i in range(self.bits):
            # a rejected trial returns in the same step as the next trial
            side.move({**reject, f"b{i}": "R"})
            keep = side.vtop <= 0.0
            reject = {} if keep else {f"b{i}": "G"}
            code = 2 * code + int(keep)
        self.switching = {k: side.charge[k] - before[k] for k in ("vref", "vcm")}
        return code
