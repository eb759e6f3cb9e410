import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import bootswitch as bench  # noqa: E402

VCM = 0.5
AMP = 0.446
COUNT = 64
PERIODS = 31


def sine(phase=0.3):
    n = np.arange(COUNT)
    return AMP * np.sin(2 * math.pi * PERIODS * n / COUNT + phase)


def error(u, k0=0.0, k1=0.0, k2=0.0, k3=0.0):
    return k0 + k1 * u + k2 * u ** 2 + k3 * u ** 3


def write_samples(folder, p_terms, n_terms):
    u = sine()
    vin_p, vin_n = VCM + u, VCM - u
    held_p = vin_p + error(u, **p_terms)
    held_n = vin_n + error(-u, **n_terms)
    lines = [f"vcm {VCM}", "index vin_p held_p vin_n held_n"]
    for k in range(COUNT):
        lines.append(f"{k + 1} {vin_p[k]:.12e} {held_p[k]:.12e} {vin_n[k]:.12e} {held_n[k]:.12e}")
    (folder / "samples").write_text("\n".join(lines) + "\n")


def write_pairs(folder, values, cases=("r", "s")):
    """Every node pair at 0.1 V, except those given as {(case, node, node): volts}."""
    lines = ["case first second volts"]
    for case in cases:
        for i in range(len(bench.NODES)):
            for j in range(i + 1, len(bench.NODES)):
                key = (case, bench.NODES[i], bench.NODES[j])
                volts = values.get(key, values.get((case, bench.NODES[j], bench.NODES[i]), 0.1))
                lines.append(f"{case} {i} {j} {volts}")
    (folder / "pairs").write_text("\n".join(lines) + "\n")


def make_run(folder, p_terms=None, n_terms=None, pairs=None):
    write_samples(folder, p_terms or {}, n_terms or {})
    (folder / "share").write_text("share 0.07\n")
    write_pairs(folder, pairs or {})
    shutil.copy(CASES / "bootswitch_cells.spice", folder / "cells.spice")


def run_main(folder, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    code = bench.main(["bootswitch.py", str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            figures[name] = float(value)
    return code, figures, captured


def cubic_hd3_dbc(k1, k3):
    # u^3 = A^3 (3 sin - sin 3x) / 4
    third = abs(k3) * AMP ** 3 / 4
    fundamental = abs(AMP * (1 + k1) + 3 * k3 * AMP ** 3 / 4)
    return 20 * math.log10(third / fundamental)


# held-sample distortion

def test_hd3_of_a_known_cubic_error():
    u = sine()
    held = VCM + u + error(u, k1=-0.07, k3=0.004)
    assert bench.hd3_dbc(held) == pytest.approx(cubic_hd3_dbc(-0.07, 0.004), abs=0.02)


def test_hd3_grows_by_6_db_when_the_cubic_doubles():
    u = sine()
    single = bench.hd3_dbc(VCM + u + error(u, k3=0.004))
    double = bench.hd3_dbc(VCM + u + error(u, k3=0.008))
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_even_order_error_leaves_hd3_at_the_floor():
    u = sine()
    assert bench.hd3_dbc(VCM + u + error(u, k0=0.03, k2=0.05)) < -200


def test_record_whose_third_harmonic_folds_onto_the_fundamental_fails():
    n = np.arange(COUNT)
    held = np.sin(2 * math.pi * 16 * n / COUNT + 0.3)
    with pytest.raises(bench.BenchInputError):
        bench.hd3_dbc(held)


# sampling error fit

def test_fit_recovers_every_coefficient_with_its_sign(tmp_path):
    terms = dict(k0=-0.035, k1=-0.0695, k2=0.0021, k3=-0.0043)
    write_samples(tmp_path, terms, terms)
    vcm, record = bench.read_samples(tmp_path / "samples")
    coefficients, residual = bench.sampling_fit(vcm, record)
    assert coefficients == pytest.approx([terms[f"k{k}"] for k in range(4)], abs=1e-9)
    assert residual < 1e-9


def test_fit_reads_u_from_the_common_mode(tmp_path):
    # a common mode 0.1 V low moves k1 by -2 k2 0.1
    terms = dict(k1=0.01, k2=0.05)
    write_samples(tmp_path, terms, terms)
    vcm, record = bench.read_samples(tmp_path / "samples")
    assert vcm == VCM
    coefficients, _ = bench.sampling_fit(vcm, record)
    shifted, _ = bench.sampling_fit(vcm - 0.1, record)
    assert coefficients[1] == pytest.approx(0.01, abs=1e-9)
    assert shifted[1] == pytest.approx(0.01 - 2 * 0.05 * 0.1, abs=1e-9)


# whole script

def test_main_prints_the_figures(tmp_path, capsys, monkeypatch):
    terms = dict(k0=-0.03, k1=-0.07, k2=0.001, k3=0.004)
    make_run(tmp_path, terms, terms)
    code, figures, _ = run_main(tmp_path, capsys, monkeypatch)
    assert code == 0
    # make_run writes a group share of 0.07, which the fit takes out of k1 and k0
    assert figures["sample_k1"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sample_k0"] == pytest.approx(-0.03 + 0.07 * VCM, abs=1e-6)
    assert figures["sample_k2"] == pytest.approx(0.001, abs=1e-6)
    assert figures["sample_k3"] == pytest.approx(0.004, abs=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(cubic_hd3_dbc(-0.07, 0.004), abs=0.05)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_hd3_is_the_worse_side_in_either_order(tmp_path, capsys, monkeypatch, worse):
    strong, weak = dict(k3=0.008), dict(k3=0.001)
    p_terms, n_terms = (strong, weak) if worse == "p" else (weak, strong)
    make_run(tmp_path, p_terms, n_terms)
    code, figures, _ = run_main(tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(cubic_hd3_dbc(0, 0.008), abs=0.05)
    assert figures["hd3_dbc"] == figures[f"hd3_{worse}_dbc"]


@pytest.mark.parametrize("order", [0, 1])
def test_vmax_is_the_largest_device_voltage_in_either_order(tmp_path, capsys, monkeypatch, order):
    first, second = (1.9, 1.7) if order == 0 else (1.7, 1.9)
    pairs = {("r", "boost", "base"): first, ("s", "gate", "vss"): second,
             ("r", "vdd", "vss"): 5.0, ("s", "boost", "vss"): 4.0}
    make_run(tmp_path, pairs=pairs)
    code, figures, captured = run_main(tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["vmax_v"] == pytest.approx(1.9)
    assert ("XC1" if order == 0 else "XM") in captured.out


def test_vmax_channel_leaves_out_the_bulk(tmp_path, capsys, monkeypatch):
    pairs = {("r", "gate", "vss"): 2.2, ("s", "gate", "mid"): 1.3, ("s", "mid", "top"): 1.1}
    make_run(tmp_path, pairs=pairs)
    code, figures, _ = run_main(tmp_path, capsys, monkeypatch)
    assert code == 0
    assert figures["vmax_v"] == pytest.approx(2.2)
    assert figures["vmax_channel_v"] == pytest.approx(1.3)


# missing and garbled inputs

@pytest.mark.parametrize("name", ["samples", "pairs", "cells.spice", "share"])
def test_missing_file_fails(tmp_path, capsys, monkeypatch, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    code, figures, _ = run_main(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "hd3_dbc" not in figures


def test_garbled_sample_fails(tmp_path, capsys, monkeypatch):
    make_run(tmp_path)
    shutil.copy(CASES / "bootswitch_samples_garbled", tmp_path / "samples")
    code, _, captured = run_main(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "row 3" in captured.err


@pytest.mark.parametrize("mangle", [
    lambda lines: lines[:-1],                                  # odd count
    lambda lines: lines[:2] + lines[3:],                       # index skipped
    lambda lines: [lines[0], "index vin held"] + lines[2:],    # header
    lambda lines: lines[:10],                                  # too short
])
def test_mangled_samples_fail(tmp_path, capsys, monkeypatch, mangle):
    make_run(tmp_path)
    lines = (tmp_path / "samples").read_text().splitlines()
    (tmp_path / "samples").write_text("\n".join(mangle(lines)) + "\n")
    code, _, _ = run_main(tmp_path, capsys, monkeypatch)
    assert code != 0


def test_pairs_with_a_pair_missing_fail(tmp_path, capsys, monkeypatch):
    make_run(tmp_path)
    lines = (tmp_path / "pairs").read_text().splitlines()
    (tmp_path / "pairs").write_text("\n".join(lines[:-1]) + "\n")
    code, _, _ = run_main(tmp_path, capsys, monkeypatch)
    assert code != 0


def test_device_on_an_unrecorded_node_fails(tmp_path, capsys, monkeypatch):
    make_run(tmp_path)
    netlist = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(netlist.replace("XC1 boost base", "XC1 boost spare"))
    code, _, captured = run_main(tmp_path, capsys, monkeypatch)
    assert code != 0
    assert "spare" in captured.err


def test_ports_in_another_order_fail(tmp_path, capsys, monkeypatch):
    make_run(tmp_path)
    netlist = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(netlist.replace("vin top grp", "top vin grp"))
    code, _, _ = run_main(tmp_path, capsys, monkeypatch)
    assert code != 0


def test_group_share_is_taken_out_of_the_fit(tmp_path):
    # held = (1 - 0.07) vin exactly: no switch error once the group's share is removed
    vin = VCM + 0.4 * np.sin(2 * np.pi * 31 * np.arange(64) / 64)
    record = {"vin_p": vin, "held_p": 0.93 * vin, "vin_n": 2 * VCM - vin, "held_n": 0.93 * (2 * VCM - vin)}
    coefficients, residual = bench.sampling_fit(VCM, record, share=0.07)
    assert np.allclose(coefficients, 0, atol=1e-12)
    plain, _ = bench.sampling_fit(VCM, record)
    assert plain[1] == pytest.approx(-0.07, abs=1e-9)
    assert plain[0] == pytest.approx(-0.07 * VCM, abs=1e-9)


@pytest.mark.parametrize("text", ["share\n", "share x\n", "share 0.7\n", "gain 0.07\n", ""])
def test_bad_share_fails(tmp_path, text):
    (tmp_path / "share").write_text(text)
    with pytest.raises(bench.BenchInputError):
        bench.read_share(tmp_path / "share")


# the record alone (sampling.sp, run by the model bench)

def test_record_mode_needs_no_pairs_or_cells(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    write_samples(tmp_path, {"k3": -2e-3}, {"k3": -2e-3})
    (tmp_path / "share").write_text("share 0.07\n")
    assert bench.main(["bootswitch.py", "--record", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "sample_k3 = " in out and "hd3_dbc = " in out
    assert "vmax_v" not in out


def test_full_mode_fails_without_pairs(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    write_samples(tmp_path, {}, {})
    (tmp_path / "share").write_text("share 0.07\n")
    shutil.copy(CASES / "bootswitch_cells.spice", tmp_path / "cells.spice")
    assert bench.main(["bootswitch.py", str(tmp_path)]) == 1
    assert "pairs" in capsys.readouterr().err


def test_record_mode_still_needs_the_share(tmp_path, capsys):
    write_samples(tmp_path, {}, {})
    assert bench.main(["bootswitch.py", "--record", str(tmp_path)]) == 1
    assert "share" in capsys.readouterr().err
