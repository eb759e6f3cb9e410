import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import adc  # noqa: E402
import energy  # noqa: E402
import model_bench  # noqa: E402
from sequence import GROUP, ModelError, TwoStep, code_input, ideal_code  # noqa: E402

LSB = 2.0 / 1024
IDEAL = adc.Parameters().ideal()
# the bare sequence, without the attenuation group, converts exactly to the ideal codes
BARE = dataclasses.replace(IDEAL, group_units=0)
UNIT = IDEAL.unit_ff


def with_(parameters, **changes):
    return dataclasses.replace(parameters, **changes)


def figures(lines):
    return {k: float(v) for k, v in (line.split(" = ") for line in lines.splitlines() if " = " in line)}


def gain_of(parameters, seed=1):
    _, _, slope = adc.linearity(adc.transitions(adc.Converter(parameters, seed=seed, noise=False)))
    return LSB / slope


# bare sequence

def test_ideal_sndr_is_quantization_only():
    # 6.02 N + 1.76 dB is for a full-scale sine; at -1 dBFS the signal power is
    # 10^(-0.1) of that while the quantization noise stays, so 61.96 - 1.00 dB
    codes = adc.Converter(BARE, noise=False).convert(*adc.differential(adc.sine_input(1.0), 0.5))
    assert adc.sndr(codes) == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.2)


def test_ideal_linearity_is_exact():
    levels = adc.transitions(adc.Converter(BARE, noise=False))
    assert numpy.all(numpy.isfinite(levels))
    dnl, inl, slope = adc.linearity(levels)
    assert numpy.max(numpy.abs(dnl)) < 0.01
    assert numpy.max(numpy.abs(inl)) < 0.01
    assert slope == pytest.approx(LSB, rel=1e-6)
    # T[k] = -1 V + k LSB
    assert levels[0] == pytest.approx(-1.0 + LSB, abs=1e-6)
    assert levels[511] == pytest.approx(0.0, abs=1e-6)
    assert adc.range_margin(levels, slope, 1.0) == pytest.approx(0.0, abs=1e-4)


def test_held_inputs_give_ideal_codes():
    inputs = [0.8, 0.48, -0.8, 0.92, -0.92, 0.0031, 0.2537, -0.5113]
    expected = [ideal_code(0.5 + v / 2, 0.5 - v / 2) for v in inputs]
    assert adc.held_codes(inputs, BARE) == expected
    assert expected[:3] == [921, 757, 102]


# attenuation group

@pytest.mark.parametrize("fraction", [0.0, 0.022, 0.05])
def test_codes_match_the_golden_sequence(fraction):
    parameters = with_(IDEAL, top_parasitic_p_ff=fraction * 256 * UNIT, top_parasitic_n_ff=fraction * 256 * UNIT)
    model = adc.Converter(parameters, noise=False)
    golden = TwoStep(10, top_parasitic=fraction, group=GROUP)
    # the ends of the range off exact binary fractions, where two models may round a tie apart
    inputs = [code_input(code) for code in range(0, 1024, 7)] + [(0.99975, 0.00025), (0.00025, 0.99975)]
    got = model.convert([p for p, _ in inputs], [n for _, n in inputs])
    assert list(got) == [golden.convert(p, n) for p, n in inputs]


def test_energy_matches_the_golden_sequence():
    # each input converted twice, so the second conversion resets from its own end state
    parameters = with_(IDEAL, top_parasitic_p_ff=0.022 * 256 * UNIT, top_parasitic_n_ff=0.022 * 256 * UNIT,
                       bottom_parasitic_fraction=0.01)
    inputs = [code_input(code) for code in range(1024) for _ in range(2)]
    result = adc.Converter(parameters, noise=False).run([p for p, _ in inputs], [n for _, n in inputs])
    phases, _, _ = energy.two_step_average(10, top_parasitic=0.022, bottom_parasitic=0.01, group=GROUP)
    assert result.energy[1::2].mean() == pytest.approx(sum(phases.values()), rel=1e-9)
    assert 40 < result.energy[1::2].mean() < 50


@pytest.mark.parametrize("cp_units", [0.0, 7.4, 12.8])
def test_group_scales_the_sample(cp_units):
    # the sample shrinks by (256 + Cp - g)/(256 + Cp) and every move by 256/(256 + Cp),
    # so the gain is (256 + Cp - g)/256: 0.9297 without parasitic, 0.9797 at 5 %
    parameters = with_(IDEAL, top_parasitic_p_ff=cp_units * UNIT, top_parasitic_n_ff=cp_units * UNIT)
    assert gain_of(parameters) == pytest.approx((256 + cp_units - GROUP) / 256, abs=2e-5)


def test_group_leaves_mid_scale_in_place():
    levels = adc.transitions(adc.Converter(IDEAL, noise=False))
    assert levels[511] == pytest.approx(0.0, abs=1e-6)
    assert levels[767] == pytest.approx(256 * LSB * 256 / (256 - GROUP), abs=1e-6)


@pytest.mark.parametrize("offset_mv", [-6.0, 0.0, 6.0])
def test_full_range_at_the_worst_parasitic(offset_mv):
    # 5 % of the side on each top and a 3-sigma offset at every common mode still
    # leave both ends of plus and minus 1.0 V inside the codes
    cp = 0.05 * 256 * UNIT
    parameters = with_(IDEAL, top_parasitic_p_ff=cp, top_parasitic_n_ff=cp,
                       comparator_offset_mv={0.5: offset_mv, 0.75: offset_mv, 1.0: offset_mv})
    model = adc.Converter(parameters, noise=False)
    values = adc.linearity_figures(model)
    assert values["range_margin_lsb"] > 2.0
    assert values["dnl_lsb"] < 0.05
    codes = model.convert(*adc.differential([-1.0, 1.0], 0.5))
    assert 0 < codes[0] and codes[1] < 1023


def test_without_the_group_the_ends_clip():
    cp = 0.029 * 256 * UNIT
    parameters = with_(IDEAL, group_units=0, top_parasitic_p_ff=cp, top_parasitic_n_ff=cp)
    model = adc.Converter(parameters, noise=False)
    assert adc.linearity_figures(model)["range_margin_lsb"] < -10
    codes = model.convert(*adc.differential([-1.0, 1.0], 0.5))
    assert list(codes) == [0, 1023]


def test_range_margin_of_a_known_staircase():
    # a gain of 0.95 puts T[k] at (k - 512) LSB / 0.95, so each end reaches
    # 512 (1 / 0.95 - 1) = 26.95 LSB beyond 1.0 V; an offset of 2 LSB takes 2 from one end
    slope = LSB / 0.95
    levels = (numpy.arange(1, 1024) - 512) * slope
    assert adc.range_margin(levels, slope, 1.0) == pytest.approx(512 * (1 / 0.95 - 1), abs=1e-6)
    assert adc.range_margin(levels + 2 * LSB, slope, 1.0) == pytest.approx(512 * (1 / 0.95 - 1) - 2, abs=1e-6)
    assert adc.range_margin(levels - 2 * LSB, slope, 1.0) == pytest.approx(512 * (1 / 0.95 - 1) - 2, abs=1e-6)
    # a converter that reaches only 0.97 V clips by 15 LSB at each end
    short = (numpy.arange(1, 1024) - 512) * LSB * 0.97
    assert adc.range_margin(short, LSB * 0.97, 1.0) == pytest.approx(-512 * 0.03, abs=1e-6)


def test_range_margin_needs_both_ends():
    levels = (numpy.arange(1, 1024) - 512) * LSB
    levels[-1] = numpy.nan
    with pytest.raises(ModelError):
        adc.range_margin(levels, LSB, 1.0)
    with pytest.raises(ModelError):
        adc.range_margin(levels[:-1], 0.0, 1.0)


# top-plate load against voltage

def test_top_load_charge_is_the_integral():
    load = adc.TopLoad({0.5: 10.0, 1.0: 20.0})
    assert load.capacitance(numpy.array([0.2, 0.75, 1.3])) == pytest.approx([10.0, 15.0, 20.0])
    # mean 15 fF over 0.5 V, then flat at each end
    assert load.charge(1.0) - load.charge(0.5) == pytest.approx(7.5)
    assert load.charge(0.75) - load.charge(0.5) == pytest.approx(0.25 * 12.5)
    assert load.charge(0.5) - load.charge(0.3) == pytest.approx(2.0)
    assert load.charge(1.4) - load.charge(1.0) == pytest.approx(8.0)


def test_floating_top_settles_on_the_charge_balance():
    # dac v + a v + b v^2 / 2 = target has the root of a quadratic
    dac, a, b = 2304.0, 40.0, 20.0
    load = adc.TopLoad({0.0: a, 2.0: a + 2 * b})
    target = numpy.array([1000.0, 2000.0])
    got = adc.settle_top(dac, load, target, numpy.zeros(2))
    root = (-(dac + a) + numpy.sqrt((dac + a) ** 2 + 2 * b * target)) / b
    assert got == pytest.approx(root, abs=1e-12)


def test_a_flat_table_is_a_constant_load():
    inputs = [code_input(code) for code in range(0, 1024, 5)]
    vinp, vinn = [p for p, _ in inputs], [n for _, n in inputs]
    constant = adc.Converter(with_(IDEAL, top_parasitic_p_ff=60.0, top_parasitic_n_ff=60.0), noise=False)
    table = adc.Converter(with_(IDEAL, top_parasitic_p_ff={0.0: 60.0, 1.0: 60.0},
                                top_parasitic_n_ff={0.5: 60.0}), noise=False)
    assert numpy.array_equal(constant.convert(vinp, vinn), table.convert(vinp, vinn))


def test_the_load_is_taken_at_the_top_voltage():
    # In cycles 6 to 12 the P top sits near 0.75 V at mid-scale, so a P load that is
    # 26 fF (1.1 %) larger at 0.75 V than at 0.5 V shrinks the fine steps, and the
    # codes jump at the coarse boundaries as they do for a constant 1 % extra on P.
    low = {0.5: 60.0, 0.75: 60.0, 1.0: 60.0}
    rising = {0.5: 60.0, 0.75: 86.0, 1.0: 86.0}
    flat = adc.linearity_figures(adc.Converter(with_(IDEAL, top_parasitic_p_ff=low, top_parasitic_n_ff=low),
                                               noise=False))
    bent = adc.linearity_figures(adc.Converter(with_(IDEAL, top_parasitic_p_ff=rising, top_parasitic_n_ff=low),
                                               noise=False))
    assert flat["dnl_lsb"] < 0.05
    assert bent["dnl_lsb"] > 0.5
    assert bent["worst_dnl_code"] % 256 in (0, 255)


def test_unequal_top_parasitics_bend_the_code():
    # coarse steps are on N and fine steps on P, so P alone shrinks the fine steps
    # and the code widths jump at every coarse boundary
    cp = 0.025 * 256 * UNIT
    model = adc.Converter(with_(IDEAL, top_parasitic_p_ff=cp), noise=False)
    dnl, _, _ = adc.linearity(adc.transitions(model))
    assert numpy.nanmax(numpy.abs(dnl)) > 1.0


def test_unbalanced_top_wiring_fails_the_sndr_row():
    # 230 fF instead of 23 fF of wiring on the P top
    nominal = adc.Parameters()
    fault = with_(nominal, top_parasitic_p_ff=nominal.top_parasitic_p_ff[0.5] + 207.0)
    assert adc.sine_figures(nominal, seed=1)["sndr_db"] > 58.0
    assert adc.sine_figures(fault, seed=1)["sndr_db"] < 56.0


# extracted array: each group's own capacitance and its coupling to the other top

def test_extracted_group_capacitance_replaces_the_unit_count():
    heavy = with_(IDEAL, group_ff={"pm4": 64 * UNIT * 1.01, "nm": 128 * UNIT * 0.99})
    drawn = adc.draw_capacitors(heavy, seed=3)
    assert drawn["pm4"] == pytest.approx(64 * UNIT * 1.01)
    assert drawn["nm"] == pytest.approx(128 * UNIT * 0.99)
    assert drawn["pm5"] == pytest.approx(32 * UNIT)


def test_heavier_extracted_group_widens_its_codes():
    # pm4 1% heavy: its move overshoots, so the codes on either side of its step widen
    heavy = with_(IDEAL, group_ff={"pm4": 64 * UNIT * 1.01})
    dnl, _, _ = adc.linearity(adc.transitions(adc.Converter(heavy, noise=False)))
    assert numpy.nanmax(numpy.abs(dnl)) > 0.3


@pytest.mark.parametrize("fraction", [0.002, 0.005])
def test_coupling_to_the_other_top_raises_the_gain(fraction):
    # a move on one side pushes the other top the same way, so the differential step is
    # (1 - x) / (1 + x) of its own; the sample's group move shrinks alike, and the gain
    # becomes (256 (1 + x) / (1 - x) - g) / (256 - g) of the plain one
    p_units, n_units = adc.groups(adc.BITS, IDEAL.group_units)
    cross = {group: fraction * count * UNIT for group, count in {**p_units, **n_units}.items()}
    plain = gain_of(IDEAL)
    coupled = gain_of(with_(IDEAL, cross_ff=cross))
    expected = (256 * (1 + fraction) / (1 - fraction) - GROUP) / (256 - GROUP)
    assert coupled / plain == pytest.approx(expected, rel=2e-4)


def test_coupling_between_the_tops_acts_as_cross_coupling():
    # a top that moves pulls the other through Cc, as a bottom coupled by x = Cc / C would
    coupling = 0.004 * 256 * UNIT
    p_units, n_units = adc.groups(adc.BITS, IDEAL.group_units)
    cross = {group: 0.004 * count * UNIT for group, count in {**p_units, **n_units}.items()}
    plain = gain_of(IDEAL)
    coupled = gain_of(with_(IDEAL, top_coupling_ff=coupling))
    assert coupled > plain * 1.005
    assert coupled == pytest.approx(gain_of(with_(IDEAL, cross_ff=cross)), rel=5e-4)


def test_cross_coupling_names_real_groups():
    with pytest.raises(adc.ModelError):
        with_(IDEAL, cross_ff={"pm11": 1.0})
    with pytest.raises(adc.ModelError):
        with_(IDEAL, group_ff={"pm4": 0.0})


# comparator gate current while its clock is high

# fast devices at 85 C, nA against the input voltage (benches/model_blocks.sp)
FAST_LEAK = {0.0: 0.0, 0.25: 0.034, 0.5: 0.54, 0.75: 3.57, 1.0: 16.1, 1.3: 69.8}


def test_gate_current_from_its_table():
    values = with_(IDEAL, comparator_leak_na={0.5: 1.0, 1.0: 3.0})
    assert adc.gate_leakage(values, numpy.array([0.75]))[0] == pytest.approx(2e-9)
    assert adc.gate_leakage(IDEAL, numpy.array([0.9]))[0] == 0.0


def test_gate_current_lowers_a_floating_top_by_its_charge():
    # 10 nA for 20 ns takes 0.2 fC off 256 units of 9.02 fF: 86.6 uV
    values = with_(IDEAL, comparator_leak_na=10.0, comparator_evaluation_ns=20.0)
    model = adc.Converter(values, noise=False)
    p_levels, n_levels = adc.sampling_levels(adc.BITS, values.group_units)
    p = model.plate("p", p_levels, (1,))
    n = model.plate("n", n_levels, (1,))
    p.other, n.other = n, p
    p.vtop[:] = 0.7
    n.vtop[:] = 0.3
    charge = 1e15 * 20e-9 * adc.gate_leakage(values, p.vtop)
    p.leak([charge, 0.0])
    assert p.vtop[0] - 0.7 == pytest.approx(-0.2e-15 / (256 * UNIT * 1e-15), rel=1e-3)
    assert n.vtop[0] == pytest.approx(0.3, abs=1e-12)


def test_equal_gate_current_leaves_the_codes():
    # both tops lose the same charge: a common-mode drop, no code moves
    inputs = numpy.linspace(-0.99, 0.99, 41)
    assert adc.held_codes(inputs, with_(IDEAL, comparator_leak_na=5.0)) == adc.held_codes(inputs, IDEAL)


def test_gate_current_rising_with_voltage_splits_mid_scale():
    # the lifted side stands half a volt above the other for a cycle and loses more, so
    # with the comparator clocked for the whole half cycle the inputs either side of
    # mid-scale land further apart, as on transistors at fast before the decision latch
    inputs = [LSB / 2, -LSB / 2]
    assert adc.held_codes(inputs, IDEAL) == [512, 511]
    whole = with_(IDEAL, comparator_leak_na=FAST_LEAK, comparator_evaluation_ns=1e9 * adc.EVALUATION_S)
    low, high = adc.held_codes(inputs, whole)
    assert low - high >= 2


def test_early_reset_keeps_mid_scale():
    inputs = [LSB / 2, -LSB / 2]
    latched = with_(IDEAL, comparator_leak_na=FAST_LEAK, comparator_evaluation_ns=11.0)
    assert adc.held_codes(inputs, latched) == [512, 511]


@pytest.mark.parametrize("nanoseconds", [0.0, -1.0, 300.0])
def test_evaluation_must_lie_in_the_half_cycle(nanoseconds):
    with pytest.raises(adc.ModelError):
        with_(IDEAL, comparator_evaluation_ns=nanoseconds)


# sampling error

def test_sampling_error_polynomial():
    parameters = with_(IDEAL, sample_k1=-1e-3, sample_k2=2e-3, sample_k3=-4e-2)
    u = numpy.array([-0.5, 0.0, 0.25])
    assert adc.sampling_error(parameters, 0.5 + u) == pytest.approx(-1e-3 * u + 2e-3 * u ** 2 - 4e-2 * u ** 3)


@pytest.mark.parametrize("k1", [-0.01, 0.01])
def test_linear_sampling_error_scales_the_gain(k1):
    # the error is on the top alone; the group's bottom holds the input itself
    assert gain_of(with_(IDEAL, sample_k1=k1)) == pytest.approx((256 * (1 + k1) - GROUP) / 256, abs=2e-5)


def test_even_sampling_error_cancels_between_the_sides():
    vinp, vinn = adc.differential(numpy.linspace(-0.99, 0.99, 301), 0.5)
    clean = adc.Converter(IDEAL, noise=False).convert(vinp, vinn)
    even = adc.Converter(with_(IDEAL, sample_k2=0.05), noise=False).convert(vinp, vinn)
    assert numpy.array_equal(clean, even)


@pytest.mark.parametrize("k3", [-0.1, 0.1])
def test_cubic_sampling_error_gives_its_third_harmonic(k3):
    # each side holds k3 u^3 with u = +-vd / 2, so the difference gains k3 vd^3 / 4,
    # whose third harmonic is -k3 A^3 / 16 sin(3 x); 3 x 1021 cycles alias to bin 1015
    parameters = with_(IDEAL, sample_k3=k3)
    vd = adc.sine_input(1.0)
    codes = adc.Converter(parameters, noise=False).convert(*adc.differential(vd, 0.5))
    amplitude = 10 ** (-1 / 20)
    n = numpy.arange(adc.POINTS)
    phase = 2 * math.pi * 3 * adc.CYCLES * n / adc.POINTS + 3 * 0.3
    sine = 2 * numpy.mean(codes * numpy.sin(phase))
    cosine = 2 * numpy.mean(codes * numpy.cos(phase))
    expected = -k3 * amplitude ** 3 / 16 / LSB * (256 - GROUP) / 256
    assert sine == pytest.approx(expected, rel=0.1)
    assert abs(cosine) < 0.1 * abs(expected)


# noise

def test_comparator_noise_lowers_sndr():
    # Input noise of 1 LSB rms on top of LSB^2/12 would cost 10 log10(13) = 11.1 dB.
    # A comparator's noise only reaches the code at decisions whose residue lies
    # within a few sigma of the threshold, so this model loses about 10 dB.
    # Half and twice the noise give about 5.6 and 14.8 dB.
    vinp, vinn = adc.differential(adc.sine_input(1.0), 0.5)
    clean = adc.sndr(adc.Converter(BARE, noise=False).convert(vinp, vinn))
    noisy = adc.sndr(adc.Converter(with_(BARE, comparator_noise_mv=1e3 * LSB), seed=3).convert(vinp, vinn))
    assert 9.0 < clean - noisy < 12.5


def test_sampling_noise_adds_at_the_input():
    # a unit of 8.49 aF makes kT/C of each side LSB / sqrt(2) at 27 C, so 1 LSB rms
    # differential, which costs 10 log10(1 + 12) = 11.14 dB
    unit = 1.380649e-23 * 300.15 / (LSB ** 2 / 2) / 256 * 1e15
    parameters = with_(BARE, unit_ff=unit)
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


# mismatch and offset

def test_one_extra_unit_on_pm4():
    # pm4 is 65 units and Crest 1, so the P node keeps 256 units and every other
    # step stays exact. pm4 moves down only when D3 = 1, by 65 LSB instead of 64,
    # so D4 to D10 resolve the residue r (0 to 128 LSB above the D3 threshold) as
    # r - 1: the fine code is floor(r) - 1, held at 0 below r = 1. Code c0 + 128 is
    # then 2 LSB wide (DNL +1) and c0 + 255 never appears (DNL -1), for c0 = 0,
    # 256, 512 and 768. Code 1023 comes back only above full scale, where r passes
    # 128 LSB.
    model = adc.Converter(BARE, noise=False)
    model.capacitance["pm4"] = 65 * UNIT
    model.capacitance["crest"] = 1 * UNIT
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


def test_mismatch_draw_follows_the_kit():
    # one unit of 2.4 um square has sigma 1 % / 2.4 = 0.417 %, so a 128-unit
    # half has sigma 0.417 % / sqrt(128) = 0.0368 %
    halves = []
    for seed in range(200):
        model = adc.Converter(adc.Parameters(), seed=seed)
        halves.append(model.capacitance["nm"] / (128 * 9.02) - 1)
    assert numpy.std(halves) == pytest.approx(0.01 / 2.4 / math.sqrt(128), rel=0.15)


def test_group_units_come_out_of_their_parents():
    capacitance = adc.draw_capacitors(IDEAL, 1)
    assert capacitance["pa"] == capacitance["na"] == pytest.approx(GROUP * UNIT)
    assert capacitance["pl4"] == pytest.approx((64 - GROUP) * UNIT)
    assert capacitance["nl"] == pytest.approx((128 - GROUP) * UNIT)


def test_offset_shifts_transitions_up():
    # the comparator decides 1 only for vp - vn above its offset
    model = adc.Converter(with_(BARE, comparator_offset_mv={0.5: 5.0, 0.75: 5.0, 1.0: 5.0}), noise=False)
    levels = adc.transitions(model)
    assert levels[511] == pytest.approx(5e-3, abs=1e-6)
    assert levels[100] == pytest.approx(-1.0 + 101 * LSB + 5e-3, abs=1e-6)


def test_offset_follows_common_mode():
    model = adc.Converter(with_(IDEAL, comparator_offset_mv={"0.5": 1.0, "0.75": 2.0, "1.0": 6.0}))
    assert model.offset(numpy.array([0.4, 0.5, 0.625, 0.875, 1.0, 1.2])) == pytest.approx(
        [1e-3, 1e-3, 1.5e-3, 4e-3, 6e-3, 6e-3])


def test_offset_is_taken_at_each_decision_common_mode():
    # D1 decides at 0.5 V x 238 / 256 = 0.4648 V, where this table gives 2.8125 mV,
    # and every later decision near T[512] and T[768] above 0.5 V, where it gives none
    model = adc.Converter(with_(IDEAL, comparator_offset_mv={0.45: 4.0, 0.5: 0.0, 0.75: 0.0, 1.0: 0.0}),
                          noise=False)
    levels = adc.transitions(model)
    gain = (256 - GROUP) / 256
    assert levels[511] == pytest.approx(2.8125e-3 / gain, abs=1e-6)
    assert levels[767] == pytest.approx(0.5 / gain, abs=1e-6)


def test_offset_step_between_common_modes_breaks_dnl_at_quarter_scale():
    # 1 LSB more offset at 0.75 V than at 0.5 V and 1.0 V moves the transitions
    # decided there by about 1 LSB against their neighbours
    model = adc.Converter(with_(IDEAL, comparator_offset_mv={0.5: 0.0, 0.75: 1e3 * LSB, 1.0: 0.0}), noise=False)
    values = adc.linearity_figures(model)
    assert values["dnl_lsb"] > 0.5


@pytest.mark.parametrize("side, shift", [("pedestal_p_mv", -3e-3), ("pedestal_n_mv", 3e-3)])
def test_pedestal_moves_transitions(side, shift):
    model = adc.Converter(with_(BARE, **{side: 3.0}), noise=False)
    levels = adc.transitions(model)
    assert levels[511] == pytest.approx(shift, abs=1e-6)


@pytest.mark.parametrize("cp", [0.0, 0.022 * 256 * 9.02])
def test_swapped_inputs_give_the_mirrored_code(cp):
    model = adc.Converter(with_(IDEAL, top_parasitic_p_ff=cp, top_parasitic_n_ff=cp), noise=False)
    vd = numpy.random.default_rng(7).uniform(-0.99, 0.99, 500)
    vinp, vinn = adc.differential(vd, 0.5)
    assert numpy.array_equal(model.convert(vinn, vinp), 1023 - model.convert(vinp, vinn))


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


@pytest.mark.parametrize("values", [[0.1, 0.4, 0.2, 0.3], [0.4, 0.3, 0.2, 0.1], [0.1, 0.2, 0.3, 0.4]])
def test_spread_takes_the_percentile_and_the_worst(values):
    percentile, worst = adc.spread(values, 50)
    assert worst == 0.4
    assert percentile == pytest.approx(0.25)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_spread_refuses_missing_figures(values):
    with pytest.raises(ModelError):
        adc.spread(values, 95)


def test_linearity_figures_fail_on_a_missing_transition():
    # a gain of 0.5 leaves the top transitions beyond the search range
    with pytest.raises(ModelError):
        adc.linearity_figures(adc.Converter(with_(IDEAL, sample_k1=-0.7), noise=False))


# parameters and command line

def test_command_line_at_nominal(capsys):
    assert adc.main(["--noise", "off"]) == 0
    values = figures(capsys.readouterr().out)
    assert set(values) >= {"sndr_db", "enob", "dnl_lsb", "inl_lsb", "gain", "range_margin_lsb"}
    assert 59.0 < values["sndr_db"] < 62.0
    assert values["enob"] == pytest.approx((values["sndr_db"] - 1.76) / 6.02, abs=0.01)
    assert values["dnl_lsb"] < 0.3
    assert values["range_margin_lsb"] > 10


def test_parameter_file(tmp_path, capsys):
    path = tmp_path / "corner.json"
    path.write_text(json.dumps({"top_parasitic_p_ff": {"0.5": 60.0, "1.0": 58.0}, "top_parasitic_n_ff": 60.0,
                                "comparator_offset_mv": {"0.5": 0.0, "0.75": 1.0, "1.0": 2.0},
                                "sample_k3": 5e-3, "temperature_c": 85}))
    assert adc.main(["--corner-params", str(path), "--seed", "2"]) == 0
    out = capsys.readouterr().out
    assert str(path) in out
    assert "sndr_db = " in out


def test_parameters_round_trip_through_json(tmp_path):
    parameters = with_(adc.Parameters(), top_parasitic_p_ff={0.5: 60.0, 1.0: 58.0}, sample_k1=-1e-4)
    path = tmp_path / "corner.json"
    path.write_text(json.dumps(parameters.record()))
    assert adc.Parameters.from_file(path) == parameters


def test_negative_seed_fails(capsys):
    assert adc.main(["--seed", "-1"]) == 2
    assert capsys.readouterr().err.startswith("adc: ")


@pytest.mark.parametrize("text, message", [
    (None, "no parameter file"),
    ("{\"unit_ff\": 9.0,", "not JSON"),
    ("[1, 2]", "one JSON object"),
    ("{\"unit_f\": 9.0}", "unknown parameter unit_f"),
    ("{\"top_parasitic_n_ff\": -1.0}", "must not be negative"),
    ("{\"top_parasitic_p_ff\": {\"0.5\": 50.0, \"1.0\": -1.0}}", "must not be negative"),
    ("{\"top_parasitic_p_ff\": {\"mid\": 50.0}}", "not a voltage"),
    ("{\"top_parasitic_p_ff\": {}}", "must be a number or map"),
    ("{\"unit_ff\": -9.0}", "must be positive"),
    ("{\"bottom_parasitic_ff\": {\"pm4\": -0.1}}", "must not be negative"),
    ("{\"bottom_parasitic_ff\": {\"pm11\": 0.1}}", "names no group"),
    ("{\"comparator_offset_mv\": {\"high\": 1.0}}", "not a voltage"),
    ("{\"comparator_noise_mv\": \"0.35\"}", "must be a number"),
    ("{\"sample_k3\": null}", "must be a number"),
    ("{\"group_units\": 18.5}", "whole number"),
    ("{\"group_units\": 64}", "does not fit"),
])
def test_bad_parameter_file(tmp_path, capsys, text, message):
    path = tmp_path / "corner.json"
    if text is not None:
        path.write_text(text)
    assert adc.main(["--corner-params", str(path)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("adc: ") and message in error


# model bench: reading the block runs

def test_mismatch_header_of_a_sample():
    text = model_bench.mismatch_header((CASES / "model_header.spice").read_text(), 7)
    assert ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerCAP.lib cap_typ_mismatch" in text
    assert "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4 method=gear" in text
    assert "seed=1 " not in text


@pytest.mark.parametrize("drop, seed", [("cornerRES.lib", 3), (".option", 3), (None, 0)])
def test_mismatch_header_refuses_what_it_cannot_draw(drop, seed):
    lines = (CASES / "model_header.spice").read_text().splitlines()
    text = "\n".join(line for line in lines if drop is None or drop not in line)
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(text, seed)


def test_offset_table_of_one_run():
    text = (CASES / "model_offset.log").read_text()
    assert model_bench.offset_table(text, "") == {0.5: 1.14991, 0.75: 1.28174, 1.0: 1.79931}


def test_offset_table_wants_the_low_common_mode_once_the_deck_prints_it():
    text = (CASES / "model_offset.log").read_text()
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_table(text, 'echo "vos_cm047_mv = $vos_047"')
    table = model_bench.offset_table(text + "vos_cm047_mv = 0.9\n", 'echo "vos_cm047_mv = $vos_047"')
    assert list(table) == [0.47, 0.5, 0.75, 1.0]


@pytest.mark.parametrize("text", [
    (CASES / "model_offset_failed.log").read_text(),
    (CASES / "model_offset.log").read_text().replace("1.28174", "nan"),
    (CASES / "model_offset.log").read_text().replace("1.28174", "1.2.8"),
    (CASES / "model_offset.log").read_text() + "vos_mv = 1.3\n",
])
def test_offset_table_refuses_a_failed_run(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.offset_table(text, "")


def test_top_loads_from_the_block_run():
    # P: wiring 2.327 pF - 256 x 9 fF = 23 fF, plus comparator 38 fF and switch 5 fF at 0.5 V
    names = ["unit_farad", "array_p_farad", "array_n_farad"]
    values = model_bench.read_values(CASES / "model_blocks.txt", names)
    unit, tables = model_bench.top_loads(values)
    assert unit == pytest.approx(9.0)
    assert tables["p"][0.5] == pytest.approx(23.0 + 38.0 + 5.0)
    assert tables["n"][0.5] == pytest.approx(20.0 + 37.0 + 5.0)
    assert tables["p"][1.0] == pytest.approx(23.0 + 36.0 + 4.0)
    assert list(tables["n"]) == [0.0, 0.25, 0.5, 0.75, 1.0]


def test_top_loads_leave_out_the_groups_carried_apart():
    # 1 fF of N nets onto topp and 2 fF of P nets onto topn come off each top's wiring
    values = model_bench.read_values(CASES / "model_blocks.txt", [])
    for net in model_bench.P_NETS:
        count = adc.groups(adc.BITS, GROUP)[0][net]
        values[f"group_p_farad_{net}"] = count * 9e-15
        values[f"group_n_farad_{net}"] = 2e-15 / len(model_bench.P_NETS)
    for net in model_bench.N_NETS:
        count = adc.groups(adc.BITS, GROUP)[1][net]
        values[f"group_n_farad_{net}"] = count * 9e-15
        values[f"group_p_farad_{net}"] = 1e-15 / len(model_bench.N_NETS)
    groups = model_bench.array_groups(values)
    assert groups[0]["pm4"] == pytest.approx(64 * 9.0)
    assert sum(groups[1][net] for net in model_bench.P_NETS) == pytest.approx(2.0)
    for bias in model_bench.BIAS_VOLTS:
        values[f"comparator_cross_farad_at_{bias}"] = 8e-15
    _, tables = model_bench.top_loads(values, groups)
    assert tables["p"][0.5] == pytest.approx(23.0 - 1.0 + 38.0 - 8.0 + 5.0)
    assert tables["n"][0.5] == pytest.approx(20.0 - 2.0 + 37.0 - 8.0 + 5.0)


def test_gate_current_from_the_block_run():
    values = model_bench.read_values(CASES / "model_blocks.txt", [])
    table = model_bench.gate_current(values)
    assert list(table) == [float(v) for v in model_bench.LEAK_VOLTS]
    assert table[0.95] == pytest.approx(12.16)
    values["comparator_leak_amp_at_0.50"] = -5e-10
    with pytest.raises(model_bench.BenchError):
        model_bench.gate_current(values)


def test_top_coupling_from_the_two_array_ramps():
    values = {"array_p_alone_farad": 2.4407e-12, "array_p_farad": 2.4396e-12,
              "comparator_cross_farad_at_0.50": -9.5e-15}
    assert model_bench.top_coupling(values) == pytest.approx(1.1 + 9.5)
    values["array_p_alone_farad"] = 2.4e-12
    with pytest.raises(model_bench.BenchError):
        model_bench.top_coupling(values)


def test_top_loads_refuse_a_negative_wiring():
    values = model_bench.read_values(CASES / "model_blocks.txt", [])
    values["array_n_farad"] = 2.3e-12
    with pytest.raises(model_bench.BenchError):
        model_bench.top_loads(values)


@pytest.mark.parametrize("change", ["drop", "garble", "twice"])
def test_read_values_refuses_a_bad_file(tmp_path, change):
    lines = (CASES / "model_blocks.txt").read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("switch_farad_at_0.75")]
    elif change == "garble":
        lines = [line.replace("4.0E-15", "4.0E-1x") for line in lines]
    else:
        lines.append(lines[-1])
    path = tmp_path / "blocks.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_values(path, ["switch_farad_at_0.75", "switch_farad_at_1.00"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_values(tmp_path / "missing.txt", [])


def test_converted_inputs_come_from_the_raw_file():
    conversions = [{"vd": vd} for vd in (1.0, -1.0, 0.53, -0.53, 0.001, 0.52, -0.52, -0.001)]
    assert model_bench.converted_inputs(conversions)[2] == 0.53
    with pytest.raises(model_bench.BenchError):
        model_bench.converted_inputs(conversions[:7])
    with pytest.raises(model_bench.BenchError):
        model_bench.converted_inputs(conversions[:7] + [{"vd": 1.2}])


def test_code_difference_fails_on_an_undefined_code():
    assert model_bench.code_difference([3, 500, 1020], [4, 500, 1018]) == 2
    assert model_bench.code_difference([4, 500, 1018], [3, 500, 1020]) == 2
    with pytest.raises(model_bench.BenchError):
        model_bench.code_difference([3, None, 1020], [4, 500, 1018])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_difference([3, 500], [4, 500, 1018])


def test_missing_sampling_script_fails_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "BOOTSWITCH_SCRIPT", tmp_path / "bootswitch.py")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
           "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "typical"}
    with pytest.raises(model_bench.BenchError):
        model_bench.sampling_coefficients(env)


@pytest.mark.parametrize("values, worst, index", [([60.1, 57.2, 59.0], 57.2, 1), ([57.2, 59.0, 60.1], 57.2, 0),
                                                  ([60.1, 59.0, 57.2], 57.2, 2)])
def test_worst_sndr_in_any_order(values, worst, index):
    assert model_bench.worst_sndr(values) == (worst, index)


def test_capacitor_seeds_take_every_offset_sample_in_turn():
    samples = [model_bench.sample_of_seed(seed, 30) for seed in range(1, 151)]
    assert samples[:3] == [0, 1, 2] and samples[30] == 0
    assert all(samples.count(index) == 5 for index in range(30))


def test_model_figures_take_the_worst_offset_sample():
    # sample 2 has 1 LSB more offset at 0.75 V than at its ends, which breaks
    # DNL; samples 1 and 3 are flat
    flat = {0.5: 1.0, 0.75: 1.0, 1.0: 1.0}
    step = {0.5: 0.0, 0.75: 1e3 * LSB, 1.0: 0.0}
    base = with_(adc.Parameters(), comparator_noise_mv=0.0)
    for tables in ([flat, step, flat], [step, flat, flat]):
        result = model_bench.model_figures(base, tables, capacitor_seeds=6, percentile=50)
        assert result["dnl_lsb"] > 0.5
        assert result["worst_dnl"]["sample"] == tables.index(step) + 1
        assert result["dnl_percentile_lsb"] < result["dnl_lsb"]
        assert result["sndr_db"] == min(result["sndr_values"])


def test_planned_stop_is_no_failure():
    planned = ("21: condition met: stop  when time = 1.05e-06\n"
               "doAnalyses: Too many iterations without convergence\n\n"
               "tran simulation interrupted\n")
    assert not model_bench.LOG_ERRORS.search(model_bench.PLANNED_STOP.sub("", planned))
    # an interruption without the stop condition, or an error after it, still fails
    assert model_bench.LOG_ERRORS.search(model_bench.PLANNED_STOP.sub("", "tran simulation interrupted\n"))
    assert model_bench.LOG_ERRORS.search(model_bench.PLANNED_STOP.sub("", planned + "Error: no such vector\n"))


def test_deck_body_inlines_project_includes():
    body = model_bench.deck_body(ROOT / "tests/cases/model_include_top.sp")
    assert "$ROOT" not in body
    assert f'simulation="{ROOT}/build/cosim/sar_ctrl_cosim.so"' in body
    assert ".include" not in body
    assert body.index("d_cosim") < body.index("v1 a 0 1")


def test_deck_body_fails_on_a_missing_include(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include $ROOT/tests/cases/no_such_file.inc\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.deck_body(deck)


def test_unloaded_cosim_library_is_a_failure():
    log = "Cannot open shared library /x/y.so: cannot open shared object file\n"
    assert model_bench.LOG_ERRORS.search(log)
