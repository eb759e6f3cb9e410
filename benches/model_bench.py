#!/usr/bin/env python3
"""Behavioural model at signoff's corner: block runs give its parameters.

model: SNDR and DNL of the model, noise on.
agree: the eight-input transistor run against the model with noise off.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
import conversion  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
UNITS_PER_SIDE = 256
TRAN_INPUTS = ("vd0", "vd1", "vd2", "vd3", "vd4", "vd5", "vd6", "vd7")


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def deck_body(path):
    """A project deck without its title line, with $ROOT resolved."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(lines[1:]).replace("$ROOT", str(ROOT)) + "\n"


def run_deck(folder, name, body, env, timeout_count=None):
    """Run one deck at the corner in its own folder; any ngspice failure stops the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root, SPICEINIT).read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    deck = "\n".join([
        f"* {name} at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        ".option reltol=1e-4 method=gear",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {Path(pdk_root, STDCELLS)}",
        body,
    ])
    (folder / f"{name}.sp").write_text(deck)
    run_env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=run_env).returncode
    text = (folder / f"{name}.log").read_text()
    if status != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation interrupted|doAnalyses: TRAN", text, re.M):
        raise BenchError(f"{name} failed at {env['SIGNOFF_CORNER']}, see {folder / (name + '.log')}")
    return text


def read_values(path, names):
    values = {}
    if not Path(path).is_file():
        raise BenchError(f"no {path}")
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2:
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise BenchError(f"{path}: cannot read '{line}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


def figure(text, name):
    found = re.findall(rf"^{name} = (-?[0-9.eE+-]+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = number' line, found {len(found)}")
    return float(found[0])


def parameters(env, noise=True):
    """Model parameters from block runs at the corner."""
    work = Path(env["SIGNOFF_DIR"])

    run_deck(work / "blocks", "blocks", deck_body(ROOT / "benches/model_blocks.sp"), env)
    blocks = read_values(work / "blocks/blocks.txt",
                         ("unit_farad", "array_p_farad", "array_n_farad", "comparator_farad", "switch_farad"))
    unit = blocks["unit_farad"]
    wiring_p = blocks["array_p_farad"] - UNITS_PER_SIDE * unit
    wiring_n = blocks["array_n_farad"] - UNITS_PER_SIDE * unit
    if min(unit, wiring_p, wiring_n, blocks["comparator_farad"], blocks["switch_farad"]) < 0:
        raise BenchError(f"a block capacitance came out negative: {blocks}")
    load = blocks["comparator_farad"] + blocks["switch_farad"]

    offset_text = run_deck(work / "offset", "offset", deck_body(ROOT / "benches/comparator_offset.sp"), env)
    offsets = {0.5: figure(offset_text, "vos_cm050_mv"), 0.75: figure(offset_text, "vos_mv"),
               1.0: figure(offset_text, "vos_cm100_mv")}

    noise_mv = 0.0
    if noise:
        run_deck(work / "noise", "noise", deck_body(ROOT / "benches/comparator_noise.sp"), env)
        result = subprocess.run([sys.executable, str(ROOT / "benches/comparator_noise.py"), str(work / "noise")],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"comparator noise estimate failed: {result.stderr.strip()}")
        noise_mv = figure(result.stdout, "vn_mv")

    values = adc.Parameters(
        unit_ff=unit * 1e15,
        top_parasitic_p_ff=(wiring_p + load) * 1e15,
        top_parasitic_n_ff=(wiring_n + load) * 1e15,
        temperature_c=float(env["SIGNOFF_TEMP"]),
        comparator_noise_mv=noise_mv,
        comparator_offset_mv=offsets,
    )
    record = {field: getattr(values, field) for field in
              ("unit_ff", "top_parasitic_p_ff", "top_parasitic_n_ff", "temperature_c", "comparator_noise_mv")}
    record["comparator_offset_mv"] = {str(k): v for k, v in offsets.items()}
    (work / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    return values


def tran_inputs():
    text = (ROOT / "benches/tran.sp").read_text()
    values = []
    for name in TRAN_INPUTS:
        found = re.findall(rf"^\.param {name} = (-?[0-9.]+)\s*$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"benches/tran.sp: no single .param {name}")
        values.append(float(found[0]))
    return values


def code_difference(transistor, model):
    """Largest |model - transistor| over the conversions; an undefined code fails."""
    if len(transistor) != len(model) or not transistor:
        raise BenchError(f"{len(transistor)} transistor codes against {len(model)} model codes")
    if any(code is None for code in transistor):
        raise BenchError("a transistor code is undefined")
    return max(abs(m - t) for m, t in zip(model, transistor))


def run_model(env):
    values = parameters(env, noise=True)
    result = adc.figures(values, seed=1, noise=True)
    print(f"parameters (from block runs at {env['SIGNOFF_CORNER']}): "
          + ", ".join(f"{k} {v}" for k, v in json.loads((Path(env['SIGNOFF_DIR']) / 'parameters.json').read_text()).items()))
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"enob = {result['enob']:.2f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.3f}")
    print(f"inl_lsb = {result['inl_lsb']:.3f}")


def run_agree(env):
    values = parameters(env, noise=False)
    work = Path(env["SIGNOFF_DIR"])
    run_deck(work / "tran", "tran", deck_body(ROOT / "benches/tran.sp"), env)
    conversions, _ = conversion.read_raw(work / "tran/tran_raw.txt")
    transistor = [conversion.decode(c) for c in conversions]
    inputs = tran_inputs()
    recorded = [c["vd"] for c in conversions]
    if [round(v, 6) for v in recorded] != [round(v, 6) for v in inputs]:
        raise BenchError(f"the raw file's inputs {recorded} are not the deck's {inputs}")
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
