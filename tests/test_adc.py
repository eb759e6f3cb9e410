import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import adc  # noqa: E402
import energy  # noqa: E402
from sequence import ModelError, TwoStep, code_input, ideal_code  # noqa: E402

LSB = 2.0 / 1024
IDEAL = adc.Parameters().ideal()


def with_(parameters, **changes):
    return dataclasses.replace(parameters, **changes)


def figures(lines):
    return {k: float(v) for k, v in (line.split(" = ") for line in lines.splitlines() if " = " in line)}


# ideal converter

def test_ideal_sndr_is_quantization_only():
    # 6.02 N + 1.76 dB is for a full-scale sine; at -1 dBFS the signal power is
    # 10^(-0.1) of that while the quantization noise stays, so 61.96 - 1.00 dB
    codes = adc.Converter(IDEAL, noise=False).convert(*adc.differential(adc.sine_input(1.0), 0.5))
    assert adc.sndr(codes) == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.2)


def test_ideal_linearity_is_exact():
    levels = adc.transitions(adc.Converter(IDEAL, noise=False))
    assert numpy.all(numpy.isfinite(levels))
    dnl, inl, slope = adc.linearity(levels)
    assert numpy.max(numpy.abs(dnl)) < 0.01
    assert numpy.max(numpy.abs(inl)) < 0.01
    assert slope == pytest.approx(LSB, rel=1e-6)
    # T[k] = -1 V + k LSB
    assert levels[0] == pytest.approx(-1.0 + LSB, abs=1e-6)
    assert levels[511] == pytest.approx(0.0, abs=1e-6)


def test_held_inputs_give_ideal_codes():
    inputs = [0.8, 0.48, -0.8, 0.92, -0.92, 0.0031, 0.2537, -0.5113]
    expected = [ideal_code(0.5 + v / 2, 0.5 - v / 2) for v in inputs]
    assert adc.held_codes(inputs, IDEAL) == expected
    assert expected[:3] == [921, 757, 102]


def test_codes_match_the_golden_sequence_with_parasitics():
    parameters = with_(IDEAL, top_parasitic_p_ff=0.022 * 256 * 9.02, top_parasitic_n_ff=0.022 * 256 * 9.02)
    model = adc.Converter(parameters, noise=False)
    golden = TwoStep(10, top_parasitic=0.022)
    inputs = [code_input(code) for code in range(0, 1024, 7)]
    got = model.convert([p for p, _ in inputs], [n for _, n in inputs])
    assert list(got) == [golden.convert(p, n) for p, n in inputs]


def test_energy_matches_the_golden_sequence():
    # each input converted twice, so the second conversion resets from its own end state
    parameters = with_(IDEAL, top_parasitic_p_ff=0.022 * 256 * 9.02, top_parasitic_n_ff=0.022 * 256 * 9.02,
                       bottom_parasitic_fraction=0.01)
    inputs = [code_input(code) for code in range(1024) for _ in range(2)]
    result = adc.Converter(parameters, noise=False).run([p for p, _ in inputs], [n for _, n in inputs])
    phases, _, _ = energy.two_step_average(10, top_parasitic=0.022, bottom_parasitic=0.01)
    assert result.energy[1::2].mean() == pytest.approx(sum(phases.values()), rel=1e-9)
    assert 40 < result.energy[1::2].mean() < 50


# injected errors

def test_one_extra_unit_on_pm4():
    # pm4 is 65 units and Crest 1, so the P node keeps 256 units and every other
    # step stays exact. pm4 moves down only when D3 = 1, by 65 LSB instead of 64,
    # so D4 to D10 resolve the residue r (0 to 128 LSB above the D3 threshold) as
    # r - 1: the fine code is floor(r) - 1, held at 0 below r = 1. Code c0 + 128 is
    # then 2 LSB wide (DNL +1) and c0 + 255 never appears (DNL -1), for c0 = 0,
    # 256, 512 and 768. Code 1023 comes back only above full scale, where r passes
    # 128 LSB.
    model = adc.Converter(IDEAL, noise=False)
    model.capacitance["pm4"] = 65 * IDEAL.unit_ff
    model.capacitance["crest"] = 1 * IDEAL.unit_ff
    levels = adc.transitions(model)
    assert levels[-1] == pytest.approx(1.0, abs=1e-6)
    dnl, _, _ = adc.linearity(levels)
    by_code = {code: dnl[code - 1] for code in range(1, 1022)}
    for c0 in (0, 256, 512, 768):
        assert by_code[c0 + 128] == pytest.approx(1.0, abs=0.02)
        if c0 + 255 < 1022:
            assert by_code[c0 + 255] == pytest.approx(-1.0, abs=0.02)
    others = [abs(v) for code, v in by_code.items() if code % 256 not in (128, 255)]
    assert max(others) < 0.02


def test_comparator_noise_lowers_sndr():
    # Input noise of 1 LSB rms on top of LSB^2/12 would cost 10 log10(13) = 11.1 dB.
    # A comparator's noise only reaches the code at decisions whose residue lies
    # within a few sigma of the threshold, so this model loses about 10 dB.
    # Half and twice the noise give about 5.6 and 14.8 dB.
    vinp, vinn = adc.differential(adc.sine_input(1.0), 0.5)
    clean = adc.sndr(adc.Converter(IDEAL, noise=False).convert(vinp, vinn))
    noisy = adc.sndr(adc.Converter(with_(IDEAL, comparator_noise_mv=1e3 * LSB), seed=3).convert(vinp, vinn))
    assert 9.0 < clean - noisy < 12.5


def test_sampling_noise_adds_at_the_input():
    # a unit of 8.49 aF makes kT/C of each side LSB / sqrt(2) at 27 C, so 1 LSB rms
    # differential, which costs 10 log10(1 + 12) = 11.14 dB
    unit = 1.380649e-23 * 300.15 / (LSB ** 2 / 2) / 256 * 1e15
    parameters = with_(IDEAL, unit_ff=unit)
    model = adc.Converter(parameters, seed=2)
    assert model.sampling_noise("p") == pytest.approx(LSB / math.sqrt(2), rel=1e-6)
    vinp, vinn = adc.differential(adc.sine_input(1.0), 0.5)
    clean = adc.sndr(model.convert(vinp, vinn, noise=False))
    noisy = adc.sndr(model.convert(vinp, vinn))
    assert clean - noisy == pytest.approx(11.14, abs=0.7)


def test_nominal_sampling_noise():
    # sqrt(k 300.15 K / (256 x 9.02 fF + 51.1 fF)) = 41.9 uV
    model = adc.Converter(with_(adc.Parameters(), mismatch_scale=0.0))
    assert model.sampling_noise("n") == pytest.approx(41.9e-6, rel=0.005)


def test_noise_off_is_deterministic():
    vinp, vinn = adc.differential(adc.sine_input(1.0), 0.5)
    first = adc.Converter(adc.Parameters(), seed=5, noise=False).convert(vinp, vinn)
    second = adc.Converter(adc.Parameters(), seed=5, noise=False).convert(vinp, vinn)
    assert numpy.array_equal(first, second)
    noisy = adc.Converter(adc.Parameters(), seed=5).convert(vinp, vinn)
    assert not numpy.array_equal(first, noisy)


def test_top_parasitic_raises_gain():
    # every DAC step shrinks by alpha = 256 Cu / (256 Cu + Cp) and the input does
    # not, so codes spread out: 1 / alpha = 1.025 codes per ideal LSB for Cp = 2.5 %
    cp = 0.025 * 256 * IDEAL.unit_ff
    model = adc.Converter(with_(IDEAL, top_parasitic_p_ff=cp, top_parasitic_n_ff=cp), noise=False)
    _, _, slope = adc.linearity(adc.transitions(model))
    assert LSB / slope == pytest.approx(1.025, abs=1e-4)
    codes = model.convert(*adc.differential([0.8, -0.8], 0.5))
    assert codes[0] > 921 and codes[1] < 102


def test_unequal_top_parasitics_bend_the_code():
    # coarse steps are on N and fine steps on P, so P alone shrinks the fine steps
    # and the code widths jump at every coarse boundary
    cp = 0.025 * 256 * IDEAL.unit_ff
    model = adc.Converter(with_(IDEAL, top_parasitic_p_ff=cp), noise=False)
    dnl, _, _ = adc.linearity(adc.transitions(model))
    assert numpy.nanmax(numpy.abs(dnl)) > 1.0


@pytest.mark.parametrize("cp", [0.0, 0.022 * 256 * 9.02])
def test_swapped_inputs_give_the_mirrored_code(cp):
    model = adc.Converter(with_(IDEAL, top_parasitic_p_ff=cp, top_parasitic_n_ff=cp), noise=False)
    vd = numpy.random.default_rng(7).uniform(-0.95, 0.95, 500)
    vinp, vinn = adc.differential(vd, 0.5)
    assert numpy.array_equal(model.convert(vinn, vinp), 1023 - model.convert(vinp, vinn))


def test_offset_shifts_transitions_up():
    # the comparator decides 1 only for vp - vn above its offset
    model = adc.Converter(with_(IDEAL, comparator_offset_mv={0.5: 5.0, 0.75: 5.0, 1.0: 5.0}), noise=False)
    levels = adc.transitions(model)
    assert levels[511] == pytest.approx(5e-3, abs=1e-6)
    assert levels[100] == pytest.approx(-1.0 + 101 * LSB + 5e-3, abs=1e-6)


def test_offset_follows_common_mode():
    model = adc.Converter(with_(IDEAL, comparator_offset_mv={"0.5": 1.0, "0.75": 2.0, "1.0": 6.0}))
    assert model.offset(numpy.array([0.4, 0.5, 0.625, 0.875, 1.0, 1.2])) == pytest.approx(
        [1e-3, 1e-3, 1.5e-3, 4e-3, 6e-3, 6e-3])


def test_offset_is_taken_at_each_decision_common_mode():
    # D1 decides at 0.5 V common mode, and D2 above code 512 with N lifted, so at 0.75 V
    model = adc.Converter(with_(IDEAL, comparator_offset_mv={0.5: 4.0, 0.75: 0.0, 1.0: 0.0}), noise=False)
    levels = adc.transitions(model)
    assert levels[511] == pytest.approx(4e-3, abs=1e-6)
    assert levels[767] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("side, shift", [("pedestal_p_mv", -3e-3), ("pedestal_n_mv", 3e-3)])
def test_pedestal_moves_transitions(side, shift):
    model = adc.Converter(with_(IDEAL, **{side: 3.0}), noise=False)
    levels = adc.transitions(model)
    assert levels[511] == pytest.approx(shift, abs=1e-6)


# measurements

def test_sndr_of_two_known_tones():
    n = numpy.arange(2048)
    signal = 400 * numpy.sin(2 * numpy.pi * 1021 * n / 2048)
    assert adc.sndr(signal + 4 * numpy.sin(2 * numpy.pi * 100 * n / 2048)) == pytest.approx(40.0, abs=1e-6)
    # a tone at Nyquist has power 4^2, not 4^2 / 2
    assert adc.sndr(signal + 4 * numpy.cos(numpy.pi * n)) == pytest.approx(20 * math.log10(400 / 4) - 3.0103,
                                                                           abs=1e-3)
    # a DC level is not noise
    assert adc.sndr(signal + 4 * numpy.sin(2 * numpy.pi * 100 * n / 2048) + 50) == pytest.approx(40.0, abs=1e-6)


def test_sndr_refuses_an_incoherent_record():
    with pytest.raises(ModelError):
        adc.sndr(numpy.ones(2048), cycles=1024)


def test_linearity_of_a_known_staircase():
    # code 300 is 1.5 LSB wide, so every transition above it is 0.5 LSB late
    levels = -1.0 + LSB * numpy.arange(1, 1024)
    levels[300:] += 0.5 * LSB
    dnl, inl, slope = adc.linearity(levels)
    assert dnl[299] == pytest.approx(0.5, abs=0.01)
    assert dnl[298] == pytest.approx(0.0, abs=0.01)
    assert numpy.max(inl) - numpy.min(inl) == pytest.approx(0.5, abs=0.02)


def test_linearity_refuses_falling_levels():
    with pytest.raises(ModelError):
        adc.linearity(-numpy.arange(10.0))


# parameters and command line

def test_mismatch_draw_follows_the_kit():
    # one unit of 2.4 um square has sigma 1 % / 2.4 = 0.417 %, so a 128-unit
    # half has sigma 0.417 % / sqrt(128) = 0.0368 %
    halves = []
    for seed in range(200):
        model = adc.Converter(adc.Parameters(), seed=seed)
        halves.append(model.capacitance["nm"] / (128 * 9.02) - 1)
    assert numpy.std(halves) == pytest.approx(0.01 / 2.4 / math.sqrt(128), rel=0.15)


def test_command_line_at_nominal(capsys):
    assert adc.main(["--noise", "off"]) == 0
    values = figures(capsys.readouterr().out)
    assert set(values) >= {"sndr_db", "enob", "dnl_lsb", "inl_lsb"}
    assert 59.0 < values["sndr_db"] < 62.0
    assert values["enob"] == pytest.approx((values["sndr_db"] - 1.76) / 6.02, abs=0.01)
    assert values["dnl_lsb"] < 0.3


def test_parameter_file(tmp_path, capsys):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps({"top_parasitic_p_ff": 60.0, "top_parasitic_n_ff": 60.0,
                                "comparator_offset_mv": {"0.5": 0.0, "0.75": 1.0, "1.0": 2.0},
                                "temperature_c": 85}))
    assert adc.main(["--corner-params", str(path), "--seed", "2"]) == 0
    out = capsys.readouterr().out
    assert str(path) in out
    assert "sndr_db = " in out


def test_negative_seed_fails(capsys):
    assert adc.main(["--seed", "-1"]) == 2
    assert capsys.readouterr().err.startswith("adc: ")


@pytest.mark.parametrize("text, message", [
    (None, "no parameter file"),
    ("{\"unit_ff\": 9.0,", "not JSON"),
    ("[1, 2]", "one JSON object"),
    ("{\"unit_f\": 9.0}", "unknown parameter unit_f"),
    ("{\"top_parasitic_n_ff\": -1.0}", "must not be negative"),
    ("{\"unit_ff\": -9.0}", "must be positive"),
    ("{\"bottom_parasitic_ff\": {\"pm4\": -0.1}}", "must not be negative"),
    ("{\"bottom_parasitic_ff\": {\"pm11\": 0.1}}", "names no group"),
    ("{\"comparator_offset_mv\": {\"high\": 1.0}}", "not a voltage"),
    ("{\"comparator_noise_mv\": \"0.35\"}", "must be a number"),
])
def test_bad_parameter_file(tmp_path, capsys, text, message):
    path = tmp_path / "corner.json"
    if text is not None:
        path.write_text(text)
    assert adc.main(["--corner-params", str(path)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("adc: ") and message in error
