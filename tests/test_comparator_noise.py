import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator_noise as noise  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


def white(density, start=1e3, stop=1e12, count=400):
    freq = np.geomspace(start, stop, count)
    return freq, np.full_like(freq, density)


def write_case(folder, case, first_density, latch_density, tint=5e-9, tau=5e-10, gain=8.0, supply="corner", vdd=None):
    if vdd is None:
        vdd = 1.08 if supply == "low" else 1.2
    run = f"{case}_{supply}"
    freq = np.geomspace(1e3, 1e11, 300)
    np.savetxt(folder / f"first_{run}", np.column_stack([freq, np.full_like(freq, math.sqrt(first_density))]))
    np.savetxt(folder / f"latch_{run}", np.column_stack([freq, np.full_like(freq, math.sqrt(latch_density))]))
    (folder / f"stage_{run}").write_text(f"vdd = {vdd}\ntint = {tint}\ngain = {gain}\ntau = {tau}\ndvint = 0.4\n")


def write_all(folder, first_density=1e-16, latch_density=1e-16, special=None):
    """Every case at both supplies; special maps (case, supply) to the keywords of that one."""
    for supply in noise.SUPPLIES:
        for case in noise.CASES:
            keywords = dict(first_density=first_density, latch_density=latch_density)
            keywords.update((special or {}).get((case, supply), {}))
            write_case(folder, case, supply=supply, **keywords)


def run_main(folder, capsys):
    code = noise.main(["comparator_noise.py", str(folder)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return code, figures


# integration windows

def test_boxcar_of_white_noise_is_density_over_twice_tint():
    density, tint = 1e-16, 5e-9
    variance = noise.integrate(*white(density), lambda f: noise.boxcar_weight(f, tint))
    assert variance == pytest.approx(density / (2 * tint), rel=0.02)


def test_doubling_integration_capacitance_lowers_noise_by_sqrt2():
    # T_int = C dV / I, so twice the capacitance doubles the window
    density, tint = 1e-16, 5e-9
    short = noise.integrate(*white(density), lambda f: noise.boxcar_weight(f, tint))
    long = noise.integrate(*white(density), lambda f: noise.boxcar_weight(f, 2 * tint))
    assert math.sqrt(short / long) == pytest.approx(math.sqrt(2), rel=0.02)


def test_one_pole_window_gives_kt_over_c():
    resistance, capacitance = 10e3, 1e-12
    density = 4 * BOLTZMANN * KELVIN * resistance
    tau = resistance * capacitance
    variance = noise.integrate(*white(density), lambda f: noise.one_pole_weight(f, tau))
    assert variance == pytest.approx(BOLTZMANN * KELVIN / capacitance, rel=0.02)


# ngspice on an RC low-pass

@pytest.fixture(scope="module")
def rc_spectra(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("rc")
    deck = ROOT / "tests" / "cases" / "comparator_noise_rc.sp"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True)
    return {name: noise.read_spectrum(folder / f"rc_{name}") for name in ("1p", "2p")}


def test_rc_total_noise_is_kt_over_c(rc_spectra):
    variance = noise.integrate(*rc_spectra["1p"])
    assert variance == pytest.approx(BOLTZMANN * KELVIN / 1e-12, rel=0.10)


def test_rc_noise_falls_by_sqrt2_when_capacitance_doubles(rc_spectra):
    ratio = math.sqrt(noise.integrate(*rc_spectra["1p"]) / noise.integrate(*rc_spectra["2p"]))
    assert ratio == pytest.approx(math.sqrt(2), rel=0.05)


# combination and worst case

def test_latch_noise_is_divided_by_first_stage_gain(tmp_path, capsys):
    write_all(tmp_path, 0.0, 4e-14)
    code, figures = run_main(tmp_path, capsys)
    expected = 1e3 * math.sqrt(4e-14 / (4 * 5e-10)) / 8.0
    assert code == 0
    assert figures["vn_mv"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("loud", ["047", "050", "100"])
def test_worst_common_mode_is_reported(tmp_path, capsys, loud):
    write_all(tmp_path, special={(loud, "corner"): dict(first_density=4e-16)})
    code, figures = run_main(tmp_path, capsys)
    others = [value for name, value in figures.items()
              if name in noise.CASES.values() and name != noise.CASES[loud]]
    assert code == 0
    assert figures["vn_mv"] == figures[noise.CASES[loud]] == figures["vn_corner_mv"]
    assert figures["vn_mv"] > max(others)
    assert figures["vn_mv"] > figures["vn_low_mv"]


@pytest.mark.parametrize("loud, quiet", [("low", "corner"), ("corner", "low")])
def test_worse_supply_is_reported(tmp_path, capsys, loud, quiet):
    # a low first-stage gain at one supply, as at high common mode with 1.08 V
    write_all(tmp_path, 0.0, 4e-14, special={("100", loud): dict(gain=2.0)})
    code, figures = run_main(tmp_path, capsys)
    expected = 1e3 * math.sqrt(4e-14 / (4 * 5e-10)) / 2.0
    assert code == 0
    assert figures["vn_cm100_mv"] == pytest.approx(expected, rel=0.03)
    assert figures[noise.SUPPLIES[loud]] == figures["vn_mv"] == figures["vn_cm100_mv"]
    assert figures[noise.SUPPLIES[quiet]] == pytest.approx(expected / 4, rel=0.03)


# inputs that must fail

@pytest.mark.parametrize("name", ["latch_075_corner", "first_047_low", "stage_100_low"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    code, figures = run_main(tmp_path, capsys)
    assert code != 0
    assert "vn_mv" not in figures


def test_low_run_at_the_wrong_supply_fails(tmp_path, capsys):
    # the deck's supply change did not take: the low run is still at 1.2 V
    write_all(tmp_path, special={("050", "low"): dict(vdd=1.2)})
    code, figures = run_main(tmp_path, capsys)
    assert code != 0
    assert "vn_mv" not in figures


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "first_050"
    path.write_text("1e3 abc\n1e4 2e-9\n")
    with pytest.raises(noise.NoiseInputError):
        noise.read_spectrum(path)


def test_negative_gain_fails(tmp_path):
    path = tmp_path / "stage_050"
    path.write_text("vdd = 1.2\ntint = 5e-9\ngain = -8\ntau = 5e-10\ndvint = 0.4\n")
    with pytest.raises(noise.NoiseInputError):
        noise.read_stage(path)


def test_missing_stage_value_fails(tmp_path):
    path = tmp_path / "stage_050"
    path.write_text("vdd = 1.2\ntint = 5e-9\ngain = 8\ndvint = 0.4\n")
    with pytest.raises(noise.NoiseInputError):
        noise.read_stage(path)
