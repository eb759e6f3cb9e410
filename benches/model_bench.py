#!/usr/bin/env python3
"""Behavioural model at signoff's corner: block runs give its parameters.

model: SNDR, DNL and INL of the model over the comparator's mismatch samples and many capacitor draws, noise on.
agree: the eight-input transistor run against the model with noise off, no mismatch.
"""

import dataclasses
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
import conversion  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
UNITS_PER_SIDE = 256
TRAN_CONVERSIONS = 8

BLOCKS_DECK = ROOT / "benches/model_blocks.sp"
OFFSET_DECK = ROOT / "benches/comparator_offset.sp"
NOISE_DECK = ROOT / "benches/comparator_noise.sp"
NOISE_SCRIPT = ROOT / "benches/comparator_noise.py"
SAMPLING_DECK = ROOT / "benches/sampling.sp"
BOOTSWITCH_SCRIPT = ROOT / "benches/bootswitch.py"

# top voltages at which model_blocks.sp measures the loads
BIAS_VOLTS = ("0.00", "0.25", "0.50", "0.75", "1.00")

# input voltages at which model_blocks.sp gives the comparator's gate current
LEAK_VOLTS = tuple(f"{0.05 * step:.2f}" for step in range(27))

# offset figures of comparator_offset.sp and the common mode of each
OFFSET_FIGURES = {"vos_cm047_mv": 0.47, "vos_cm050_mv": 0.5, "vos_mv": 0.75, "vos_cm100_mv": 1.0}
OFFSET_REQUIRED = ("vos_cm050_mv", "vos_mv", "vos_cm100_mv")

# Seeds 1 to 30 are the samples that signoff draws for the comparator's own offset rows.
OFFSET_SAMPLES = 30
CAPACITOR_SEEDS = 150
PERCENTILE = 95

SAMPLING_FIGURES = ("sample_k1", "sample_k2", "sample_k3")
MISMATCH_SECTIONS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")

LOG_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"Cannot open shared library|failed to load|"
                        r"interrupted due to error|simulation interrupted|Timestep too small|doAnalyses: TRAN|"
                        r"no such command|^Undefined parameter|Unable to open input file|"
                        r"^Too (few|many) parameters for subcircuit", re.M | re.I)


# A run that pauses on 'stop when' (tran places its inputs there) reports the pause
# with these lines, which are no failure.
PLANNED_STOP = re.compile(r"^\s*\d+: condition met: stop[^\n]*\n(doAnalyses: Too many iterations "
                          r"without convergence\s*\n)?\s*\n?tran simulation interrupted\s*$", re.M)


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def expand(text, depth=0):
    """Project text with $ROOT resolved and the project's own includes inlined, since
    ngspice resolves neither inside an included file's d_cosim path."""
    if depth > 4:
        raise BenchError("includes nested too deep")
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT) + "/"):
            included = Path(words[1])
            if not included.is_file():
                raise BenchError(f"no include at {included}")
            lines.append(expand(included.read_text(), depth + 1).rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A project deck without its title line, with $ROOT resolved and its includes inlined."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no deck at {path}")
    lines = path.read_text().splitlines()
    return expand("\n".join(lines[1:]))


def mismatch_header(text, seed):
    """signoff's corner header turned into one mismatch sample: the kit's _mismatch sections and a seed."""
    if not isinstance(seed, int) or seed < 1:
        raise BenchError(f"a mismatch seed must be a whole number from 1, got {seed!r}")
    lines, changed = [], set()
    for line in text.splitlines():
        found = re.match(r"^(\.lib\s+\S*corner(\w+)\.lib\s+)(\w+)\s*$", line)
        if found and found[2] in MISMATCH_SECTIONS:
            section = found[3] if found[3].endswith("_mismatch") else found[3] + "_mismatch"
            line = found[1] + section
            changed.add(found[2])
        elif re.match(r"^\.option\b", line, re.I):
            if not re.search(r"\bseed=\d+", line):
                raise BenchError(f"the header's .option line sets no seed: {line}")
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            changed.add("seed")
        lines.append(line)
    missing = [name for name in (*MISMATCH_SECTIONS, "seed") if name not in changed]
    if missing:
        raise BenchError(f"the corner header has no {', '.join(missing)} line to draw mismatch from")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, body, env, header=None):
    """Run one deck at the corner in its own folder; any ngspice failure stops the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root, SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    deck = "\n".join([
        f"* {name} at {env['SIGNOFF_CORNER']}",
        f".include {header or env['SIGNOFF_HEADER']}",
        ".option reltol=1e-4 method=gear",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {Path(pdk_root, STDCELLS)}",
        body,
    ])
    (folder / f"{name}.sp").write_text(deck)
    run_env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", SIGNOFF_DIR=str(folder), ROOT=str(ROOT))
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=run_env).returncode
    text = (folder / f"{name}.log").read_text()
    if status != 0 or LOG_ERRORS.search(PLANNED_STOP.sub("", text)):
        raise BenchError(f"{name} failed at {env['SIGNOFF_CORNER']}, see {folder / (name + '.log')}")
    return text


def read_values(path, names):
    """'name value' lines of a file; every wanted name must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{path}: cannot read '{line}'")
        try:
            value = float(words[1])
        except ValueError:
            raise BenchError(f"{path}: cannot read '{line}'") from None
        if words[0] in values:
            raise BenchError(f"{path}: {words[0]} twice")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


def figure(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = number' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{name} is not finite: {found[0]!r}")
    return value


# ---------------------------------------------------------------------------
# block runs

# bottom nets of each side, as the model groups them
P_NETS, N_NETS = (tuple(side) for side in adc.groups(adc.BITS, adc.GROUP))


def array_groups(values):
    """Each bottom net's capacitance in fF onto its own top (group_ff) and onto the other
    top (cross_ff), from the slot ramps of model_blocks.sp."""
    group_ff, cross_ff = {}, {}
    for nets, own, other in ((P_NETS, "p", "n"), (N_NETS, "n", "p")):
        for net in nets:
            group_ff[net] = values[f"group_{own}_farad_{net}"] * 1e15
            cross_ff[net] = values[f"group_{other}_farad_{net}"] * 1e15
            if group_ff[net] <= 0 or cross_ff[net] < 0:
                raise BenchError(f"net {net} came out at {group_ff[net]} fF on its top and {cross_ff[net]} fF across")
    return group_ff, cross_ff


def top_loads(values, groups=None):
    """Unit capacitor and each top's parasitic in fF against its voltage, from model_blocks.sp.

    With the groups of array_groups, a top's wiring leaves out its own groups and the other
    side's coupling onto it, which the model carries apart; without them, 256 units.
    """
    unit = values["unit_farad"]
    if unit <= 0:
        raise BenchError(f"the unit capacitor came out at {unit} F")
    if groups is None:
        wiring = {side: values[f"array_{side}_farad"] - UNITS_PER_SIDE * unit for side in ("p", "n")}
    else:
        group_ff, cross_ff = groups
        held = {"p": sum(group_ff[n] for n in P_NETS) + sum(cross_ff[n] for n in N_NETS),
                "n": sum(group_ff[n] for n in N_NETS) + sum(cross_ff[n] for n in P_NETS)}
        wiring = {side: values[f"array_{side}_farad"] - held[side] * 1e-15 for side in ("p", "n")}
    for side, farad in wiring.items():
        if farad < 0:
            raise BenchError(f"the {side.upper()} array's wiring came out negative: {farad} F")
    tables = {"p": {}, "n": {}}
    for bias in BIAS_VOLTS:
        switch = values[f"switch_farad_at_{bias}"]
        for side in ("p", "n"):
            comparator = values[f"comparator_{side}_farad_at_{bias}"]
            if groups is not None:
                comparator -= abs(values[f"comparator_cross_farad_at_{bias}"])
            if comparator <= 0 or switch <= 0:
                raise BenchError(f"a load at {bias} V came out at or below zero: comparator {comparator}, switch {switch}")
            tables[side][float(bias)] = (wiring[side] + comparator + switch) * 1e15
    return unit * 1e15, tables


def blocks(env):
    work = Path(env["SIGNOFF_DIR"]) / "blocks"
    run_deck(work, "blocks", deck_body(BLOCKS_DECK), env)
    names = ["unit_farad", "array_p_farad", "array_n_farad"]
    for bias in BIAS_VOLTS:
        names += [f"comparator_p_farad_at_{bias}", f"comparator_n_farad_at_{bias}", f"switch_farad_at_{bias}"]
    names += [f"group_{side}_farad_{net}" for net in P_NETS + N_NETS for side in ("p", "n")]
    names += ["array_p_alone_farad"] + [f"comparator_cross_farad_at_{bias}" for bias in BIAS_VOLTS]
    names += [f"comparator_leak_amp_at_{volts}" for volts in LEAK_VOLTS] + ["comparator_evaluation_second"]
    values = read_values(work / "blocks.txt", names)
    groups = array_groups(values)
    unit_ff, tables = top_loads(values, groups)
    evaluation_ns = values["comparator_evaluation_second"] * 1e9
    if not 0 < evaluation_ns < 1e9 * adc.EVALUATION_S:
        raise BenchError(f"the comparator stayed clocked for {evaluation_ns} ns")
    return unit_ff, tables, groups, top_coupling(values), (gate_current(values), evaluation_ns)


def gate_current(values):
    """The comparator's input current in nA against its input voltage, clock high.

    It leaves the top, so it must come out positive wherever it is more than a trace.
    """
    table = {}
    for volts in LEAK_VOLTS:
        amp = values[f"comparator_leak_amp_at_{volts}"]
        if amp < -1e-12:
            raise BenchError(f"the comparator's input current at {volts} V flows into the top: {amp} A")
        table[float(volts)] = amp * 1e9
    return table


def top_coupling(values):
    """Capacitance between the tops in fF: the array's (topp ramped alone against both tops
    ramped together) and the comparator's between its inputs at 0.5 V."""
    array = (values["array_p_alone_farad"] - values["array_p_farad"]) * 1e15
    if array < 0:
        raise BenchError(f"the coupling between the tops came out negative: {array} fF")
    return array + abs(values["comparator_cross_farad_at_0.50"]) * 1e15


def offset_table(text, deck_text):
    """Offsets in mV by common mode from one run of comparator_offset.sp.

    vos_cm047_mv is required once the deck prints it.
    """
    wanted = list(OFFSET_REQUIRED)
    if "vos_cm047_mv" in deck_text:
        wanted.append("vos_cm047_mv")
    table = {OFFSET_FIGURES[name]: figure(text, name) for name in wanted}
    return dict(sorted(table.items()))


def offsets(env, samples):
    """The comparator's offset table of each mismatch sample (seeds 1 to samples), or the nominal one."""
    work = Path(env["SIGNOFF_DIR"]) / "offset"
    deck_text = OFFSET_DECK.read_text() if OFFSET_DECK.is_file() else ""
    body = deck_body(OFFSET_DECK)
    if samples == 0:
        return [offset_table(run_deck(work / "nominal", "offset", body, env), deck_text)]
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    tables = []
    for seed in range(1, samples + 1):
        folder = work / f"sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(mismatch_header(header, seed))
        text = run_deck(folder, "offset", body, env, header=folder / "header.spice")
        tables.append(offset_table(text, deck_text))
    return tables


def sampling_coefficients(env):
    """k1, k2 and k3 of the held error from the bootswitch's sine record (the bootswitch
    bench's own record, run alone) and its script at the corner."""
    work = Path(env["SIGNOFF_DIR"]) / "sampling"
    if not BOOTSWITCH_SCRIPT.is_file():
        raise BenchError(f"no sampling-error script at {BOOTSWITCH_SCRIPT}")
    run_deck(work, "run", deck_body(SAMPLING_DECK), env)
    result = subprocess.run([sys.executable, str(BOOTSWITCH_SCRIPT), "--record", str(work)],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(work)))
    (work / "script.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{BOOTSWITCH_SCRIPT.name} failed: {result.stderr.strip()}")
    return {name: figure(result.stdout, name) for name in SAMPLING_FIGURES}


def comparator_noise(env):
    work = Path(env["SIGNOFF_DIR"]) / "noise"
    run_deck(work, "noise", deck_body(NOISE_DECK), env)
    result = subprocess.run([sys.executable, str(NOISE_SCRIPT), str(work)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"comparator noise estimate failed: {result.stderr.strip()}")
    return figure(result.stdout, "vn_mv")


def parameters(env, noise):
    """Model parameters from block runs at the corner, with a nominal offset table."""
    unit_ff, tables, (group_ff, cross_ff), coupling, (leak, evaluation_ns) = blocks(env)
    coefficients = sampling_coefficients(env)
    return adc.Parameters(
        unit_ff=unit_ff,
        top_parasitic_p_ff=tables["p"],
        top_parasitic_n_ff=tables["n"],
        group_ff=group_ff,
        cross_ff=cross_ff,
        top_coupling_ff=coupling,
        comparator_leak_na=leak,
        comparator_evaluation_ns=evaluation_ns,
        temperature_c=float(env["SIGNOFF_TEMP"]),
        comparator_noise_mv=comparator_noise(env) if noise else 0.0,
        **coefficients,
    )


# ---------------------------------------------------------------------------
# figures over the samples

def worst_sndr(values):
    """The lowest SNDR and its index."""
    if not values:
        raise BenchError("no SNDR to judge")
    index = min(range(len(values)), key=lambda i: values[i])
    return values[index], index


def sample_of_seed(seed, samples):
    """Offset sample paired with a capacitor seed: seeds 1, 31, 61 ... take sample 1."""
    return (seed - 1) % samples


def model_figures(base, tables, capacitor_seeds=CAPACITOR_SEEDS, percentile=PERCENTILE):
    """SNDR of each offset sample and linearity of each capacitor seed, with its paired offset sample."""
    if not tables:
        raise BenchError("no offset samples")
    sndr_values = []
    for index, table in enumerate(tables):
        parameters = dataclasses.replace(base, comparator_offset_mv=table)
        sndr_values.append(adc.sine_figures(parameters, seed=index + 1, noise=True)["sndr_db"])

    linearity = []
    for seed in range(1, capacitor_seeds + 1):
        index = sample_of_seed(seed, len(tables))
        parameters = dataclasses.replace(base, comparator_offset_mv=tables[index])
        values = adc.linearity_figures(adc.Converter(parameters, seed=seed, noise=False))
        values.update(seed=seed, sample=index + 1)
        linearity.append(values)

    sndr_db, sndr_index = worst_sndr(sndr_values)
    dnl_percentile, dnl_worst = adc.spread([v["dnl_lsb"] for v in linearity], percentile)
    inl_percentile, inl_worst = adc.spread([v["inl_lsb"] for v in linearity], percentile)
    worst_dnl = max(linearity, key=lambda v: v["dnl_lsb"])
    return {
        "sndr_db": sndr_db,
        "sndr_sample": sndr_index + 1,
        "sndr_values": sndr_values,
        "dnl_lsb": dnl_worst,
        "dnl_percentile_lsb": dnl_percentile,
        "inl_lsb": inl_worst,
        "inl_percentile_lsb": inl_percentile,
        "worst_dnl": worst_dnl,
        "range_margin_lsb": min(v["range_margin_lsb"] for v in linearity),
        "gain": min(v["gain"] for v in linearity),
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def run_model(env):
    start = time.monotonic()
    base = parameters(env, noise=True)
    tables = offsets(env, OFFSET_SAMPLES)
    work = Path(env["SIGNOFF_DIR"])
    record = base.record()
    record["comparator_offset_mv"] = [{f"{k:g}": v for k, v in t.items()} for t in tables]
    (work / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")

    result = model_figures(base, tables)
    worst = result["worst_dnl"]
    own, children = cpu_seconds()
    print(f"parameters from block runs at {env['SIGNOFF_CORNER']} in {work / 'parameters.json'}")
    print(f"top load at 0.5 V in fF: P {base.top_parasitic_p_ff[0.5]:.2f}, N {base.top_parasitic_n_ff[0.5]:.2f}; "
          f"sampling error k1 {base.sample_k1:.3e}, k2 {base.sample_k2:.3e}, k3 {base.sample_k3:.3e}")
    print(f"SNDR over {len(tables)} offset samples, worst from sample {result['sndr_sample']}; "
          f"DNL and INL over {CAPACITOR_SEEDS} capacitor seeds, each with offset sample (seed - 1) mod {len(tables)} + 1")
    print(f"worst DNL at code {worst['worst_dnl_code']}, capacitor seed {worst['seed']}, offset sample {worst['sample']}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"enob = {adc.enob(result['sndr_db']):.2f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.3f}")
    print(f"dnl_p{PERCENTILE}_lsb = {result['dnl_percentile_lsb']:.3f}")
    print(f"inl_lsb = {result['inl_lsb']:.3f}")
    print(f"inl_p{PERCENTILE}_lsb = {result['inl_percentile_lsb']:.3f}")
    print(f"range_margin_lsb = {result['range_margin_lsb']:.2f}")
    print(f"gain = {result['gain']:.4f}")
    print(f"CPU time {own + children:.0f} s (simulations {children:.0f} s, model {own:.0f} s), "
          f"wall {time.monotonic() - start:.0f} s")


def converted_inputs(conversions):
    """The differential inputs that the transistor run converted, as its raw file records them.

    tran.sp places some of them by the gain of its own step test, so they are read
    back rather than taken from the deck.
    """
    if len(conversions) != TRAN_CONVERSIONS:
        raise BenchError(f"{len(conversions)} conversions in the raw file, expected {TRAN_CONVERSIONS}")
    inputs = [c["vd"] for c in conversions]
    for vd in inputs:
        if not -1.0 <= vd <= 1.0:
            raise BenchError(f"a recorded input lies outside plus and minus 1.0 V: {vd}")
    return inputs


def code_difference(transistor, model):
    """Largest |model - transistor| over the conversions; an undefined code fails."""
    if len(transistor) != len(model) or not transistor:
        raise BenchError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    if any(code is None for code in transistor):
        raise BenchError("a transistor code is undefined")
    return max(abs(m - t) for m, t in zip(model, transistor))


def run_agree(env):
    base = parameters(env, noise=False)
    values = dataclasses.replace(base, mismatch_scale=0.0, comparator_offset_mv=offsets(env, 0)[0])
    work = Path(env["SIGNOFF_DIR"])
    (work / "parameters.json").write_text(json.dumps(values.record(), indent=1) + "\n")
    run_deck(work / "tran", "tran", deck_body(ROOT / "benches/tran.sp"), env)
    conversions, _ = conversion.read_raw(work / "tran/tran_raw.txt")
    transistor = [conversion.decode(c) for c in conversions]
    inputs = converted_inputs(conversions)
    model = adc.held_codes(inputs, values, seed=1)
    for vd, t, m in zip(inputs, transistor, model):
        print(f"input {vd * 1e3:.1f} mV: transistors {t}, model {m}")
    print(f"code_diff_lsb = {code_difference(transistor, model)}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("model", "agree"):
        print("usage: model_bench.py model|agree", file=sys.stderr)
        return 2
    try:
        env = environment()
        if argv[0] == "model":
            run_model(env)
        else:
            run_agree(env)
    except (BenchError, adc.ModelError, conversion.RawError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
