import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import conversion  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_ideal_code_centres():
    assert conversion.ideal(-1.0 + 1 / 1024) == pytest.approx(0.0)
    assert conversion.ideal(0.0) == pytest.approx(511.5)
    assert conversion.ideal(1.0 - 1 / 1024) == pytest.approx(1023.0)


def test_fit_removes_gain_and_offset_exactly():
    points = [(x, 0.97 * x + 4.0) for x in (10.0, 300.0, 700.0, 1000.0)]
    error, gain, offset = conversion.fit_error(points)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.97)
    assert offset == pytest.approx(4.0)


def test_fit_error_of_one_outlier_matches_least_squares():
    xs = numpy.array([10.0, 300.0, 500.0, 700.0, 1000.0])
    ys = 0.97 * xs + 4.0
    ys[2] += 2.0
    slope, intercept = numpy.polyfit(xs, ys, 1)
    expected = numpy.max(numpy.abs(ys - (slope * xs + intercept)))
    error, _, _ = conversion.fit_error(list(zip(xs, ys)))
    assert error == pytest.approx(expected)
    assert 1.5 < error < 2.0


def test_fit_needs_three_codes():
    with pytest.raises(conversion.RawError):
        conversion.fit_error([(1.0, 1.0), (2.0, 2.0)])


def test_tran_known_file():
    lines = conversion.tran_figures(CASES / "tran_raw_gain.txt")
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["codes_valid"] == "8"
    assert 1.0 < float(figures["code_error_lsb"]) < 2.5
    # (1.0 V * 0.36 pC + 0.5 V * 0.18 pC) / 8 conversions / (9 fF * 1 V^2)
    assert float(figures["energy_cvref2"]) == pytest.approx(6.25, abs=0.01)
    # (0.36 pJ + 0.09 pJ + 1.2 V * 1.0 pC) / 40 us
    assert float(figures["power_uw"]) == pytest.approx(0.04125, abs=1e-4)
    # 2.0 pC on vddd over 40 us, kept out of power_uw
    assert float(figures["vddd_current_ua"]) == pytest.approx(0.05, abs=1e-4)


def test_vddd_charge_is_required():
    values = {"charge_vref": 1e-12, "charge_vcm": 1e-12, "charge_vdd": 1e-12, "vdd": 1.2, "duration": 4e-5}
    with pytest.raises(conversion.RawError):
        conversion.vddd_current_ua(values)


def _at(vd):
    return {"vd": vd, "bits": [0.0] * 10, "eoc": 1.2, "vdd": 1.2}


def test_placement_on_a_gain_of_096():
    # code = 0.96 ideal + 20.5 puts code 768 at ideal 778.125, that is vd = 0.5208 V;
    # an input 1 LSB of the converter above it is 1/0.96 LSB of input away
    gain, offset = 0.96, 20.5
    step = (778.125 + 0.5) / 512 - 1
    assert conversion.placement_lsb([_at(step)], gain, offset) == pytest.approx(0.0, abs=1e-9)
    above = step + 2 / 1024 / gain
    assert conversion.placement_lsb([_at(above)], gain, offset) == pytest.approx(1 / gain, abs=1e-9)
    # the ends are not aimed at a step, and the worst is taken in either order
    far = step + 3 * 2 / 1024
    assert conversion.placement_lsb([_at(1.0), _at(-1.0), _at(above), _at(far)], gain, offset) \
        == pytest.approx(3.0, abs=1e-9)
    assert conversion.placement_lsb([_at(far), _at(above)], gain, offset) == pytest.approx(3.0, abs=1e-9)


def test_swapped_bit_order_changes_codes():
    conv = {"vd": 0.0, "bits": [1.2] + [0.0] * 9, "eoc": 1.2, "vdd": 1.2}
    assert conversion.decode(conv) == 512
    conv["bits"] = [0.0] * 9 + [1.2]
    assert conversion.decode(conv) == 1


def test_undefined_bit_or_missing_strobe():
    conv = {"vd": 0.0, "bits": [1.2] * 5 + [0.6] + [0.0] * 4, "eoc": 1.2, "vdd": 1.2}
    assert conversion.decode(conv) is None
    conv["bits"][5] = 0.0
    assert conversion.decode(conv) is not None
    conv["eoc"] = 0.0
    assert conversion.decode(conv) is None


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(conversion.RawError):
        conversion.read_raw(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("value unit_farad 9e-15\nconversion 0 0.8 1.2 1.2\n")
    with pytest.raises(conversion.RawError):
        conversion.read_raw(garbled)
    words = tmp_path / "words.txt"
    words.write_text("conversion zero 0.8 " + "1.2 " * 12 + "\n")
    with pytest.raises(conversion.RawError):
        conversion.read_raw(words)


def test_energy_needs_unit_capacitor():
    with pytest.raises(conversion.RawError):
        conversion.reference_energy({"charge_vref": 1e-12, "charge_vcm": 1e-12}, 8)


def _wake_file(path, codes, pd_current=3e-7, pd_vddd=5e-8):
    inputs = [0.8, -0.7, 0.8, -0.7, 0.8]
    lines = [f"value pd_current {pd_current}"]
    if pd_vddd is not None:
        lines.append(f"value pd_current_vddd {pd_vddd}")
    for index, (vd, code) in enumerate(zip(inputs, codes)):
        bits = " ".join("1.2" if (code >> (9 - b)) & 1 else "0.0" for b in range(10))
        lines.append(f"conversion {index + 1} {vd} {bits} 1.2 1.2")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("codes, expected", [
    ([921, 153, 921, 153, 921], 1),
    ([600, 153, 921, 153, 921], 2),
    ([921, 400, 921, 153, 921], 3),
    ([921, 153, 700, 153, 921], 4),
])
def test_wake_counts_first_valid(tmp_path, codes, expected):
    path = tmp_path / "wake_raw.txt"
    _wake_file(path, codes)
    lines = conversion.wake_figures(path)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert figures["conversions_to_valid"] == str(expected)
    assert float(figures["pd_current_ua"]) == pytest.approx(0.3)
    assert float(figures["pd_vddd_current_ua"]) == pytest.approx(0.05)


def test_wake_needs_the_vddd_current(tmp_path):
    path = tmp_path / "wake_raw.txt"
    _wake_file(path, [921, 153, 921, 153, 921], pd_vddd=None)
    with pytest.raises(conversion.RawError):
        conversion.wake_figures(path)


def test_wake_refuses_a_broken_reference(tmp_path):
    path = tmp_path / "wake_raw.txt"
    _wake_file(path, [921, 153, 921, 153, 100])
    with pytest.raises(conversion.RawError):
        conversion.wake_figures(path)


def test_main_fails_without_raw(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert conversion.main(["tran"]) == 1
    assert conversion.main(["nosuch"]) == 2
