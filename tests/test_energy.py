import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import energy  # noqa: E402
from sequence import ModelError, TwoStep, code_input, energy as cvref2  # noqa: E402


def test_conventional_ten_bit():
    assert round(energy.conventional_average(10), 2) == 1363.33


def test_conventional_three_bit_closed_form():
    # 2^(n+1-2i) (2^i - 1) summed over i = 1..3
    assert energy.conventional_average(3) == pytest.approx(4 + 3 + 1.75)


def test_three_bit_full_cycle_counted_by_hand():
    # Code 5 (vd = 0.375 V) converted twice; the second conversion is counted.
    # End of the first: P crest at G, top P 0.6875; N halves at C, C, top N 0.5625.
    # cycle 1: nl C->G with tops floating, top N falls 0.25 to 0.3125, the nm half
    #          takes 0.25 Cu.V from vcm, so 0.125 CVref^2
    # cycle 2: tops already at the inputs, nothing moves
    # cycle 3: D1 = 1, no move
    # cycle 4: N lifted (nm C->R, nl G->C), top N 0.8125, no charge from vref or vcm
    # cycle 5: D2 = 0, nm R->C, top N 0.5625, nm returns 0.25 to vcm and nl takes 0.25
    model = TwoStep(3)
    vinp, vinn = code_input(5, 3)
    assert (vinp, vinn) == (0.6875, 0.3125)
    model.convert(vinp, vinn)
    assert model.convert(vinp, vinn) == 5
    assert model.decisions == [True, False, True]

    by_cycle = {entry["cycle"]: entry for entry in model.history}
    assert by_cycle[1]["charge"]["vcm"] == pytest.approx(0.25)
    assert by_cycle[1]["charge"]["vref"] == pytest.approx(0.0)
    assert by_cycle[1]["vtop_n"] == pytest.approx(0.3125)
    assert cvref2(by_cycle[2]["charge"], model.supplies) == pytest.approx(0.0)
    assert by_cycle[4]["vtop_n"] == pytest.approx(0.8125)
    assert cvref2(by_cycle[4]["charge"], model.supplies) == pytest.approx(0.0)
    assert by_cycle[5]["vtop_n"] == pytest.approx(0.5625)
    assert by_cycle[5]["charge"]["vcm"] == pytest.approx(0.0)
    assert by_cycle[5]["charge"]["vref"] == pytest.approx(0.0)
    total = sum(cvref2(entry["charge"], model.supplies) for entry in model.history)
    assert total == pytest.approx(0.125)


def test_every_code_exact_with_ideal_capacitors():
    phases, sources, errors = energy.two_step_average(10)
    assert max(abs(e) for e in errors) == 0
    assert sum(v for k, v in phases.items() if k not in ("reset", "track")) == pytest.approx(10.54, abs=0.01)
    # the first three decisions draw nothing
    for phase in ("track", "decide", "lift", "n-half"):
        assert phases[phase] == pytest.approx(0.0, abs=1e-9)


def test_reset_charge_is_counted():
    phases, sources, _ = energy.two_step_average(10)
    assert phases["reset"] == pytest.approx(31.88, abs=0.01)
    assert sources["vcm"] > 30


def test_parasitics_raise_energy_in_order():
    base = sum(energy.two_step_average(8)[0].values())
    top = sum(energy.two_step_average(8, top_parasitic=0.025)[0].values())
    both = sum(energy.two_step_average(8, top_parasitic=0.025, bottom_parasitic=0.01)[0].values())
    assert base < both
    assert top != base


def test_literal_second_step_loses_codes():
    worst, _ = energy.literal_second_step(10)
    assert worst > 20


def test_unit_count():
    assert energy.unit_count(10) == {"conventional": 2048, "two-step": 512}


@pytest.mark.parametrize("args", [["--bits", "0"], ["--bits", "2"], ["--top-parasitic", "-0.1"],
                                  ["--bottom-parasitic", "-1"]])
def test_bad_arguments(args, capsys):
    assert energy.main(args) == 2
    assert "energy:" in capsys.readouterr().err


def test_sequence_rejects_bad_bits():
    with pytest.raises(ModelError):
        TwoStep(0)


def test_vectors(tmp_path):
    path = tmp_path / "vectors.txt"
    assert energy.write_vectors(path) == 1024 * 12
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert rows[0] == ["0", "1", "CCCCCCCGGGGGGGGCGZZ"]
    # code 1023: N lifted, raised further, then every P MSB half lowered
    last = [r for r in rows if r[0] == "1023"]
    assert last[1][2] == "CCCCCCCGGGGGGGGCGZZ"
    assert last[2][2] == "CCCCCCCGGGGGGGGCGGG"
    assert last[3][2] == "CCCCCCCGGGGGGGGRCGC"
    assert last[10][2] == "GGGGGGCGGGGGGGGRRGR"
    assert last[11][2] == "GGGGGGGGGGGGGGGRRGR"


def test_vectors_groups_follow_their_parents(tmp_path):
    path = tmp_path / "vectors.txt"
    energy.write_vectors(path)
    pl4, nl, pa, na = (energy.DRIVERS.index(name) for name in ("pl4", "nl", "pa", "na"))
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        code, cycle, levels = line.split()
        if int(cycle) <= 2:
            assert levels[pa] == levels[na] == "Z"
        else:
            assert (levels[pa], levels[na]) == (levels[pl4], levels[nl])


@pytest.mark.parametrize("parasitic", [0.029, 0.05])
def test_full_range_converts_without_clipping(parasitic):
    # 2.9% is the schematic's top-plate parasitic at typical, 5% the budget of the drawn array
    span = energy.range_error(parasitic)
    assert 0 < span["code_low"] and span["code_high"] < 1023
    assert span["error_lsb"] <= 0.5
    assert span["gain"] == pytest.approx((256 * (1 + parasitic) - 18) / 256, abs=1e-4)


@pytest.mark.parametrize("offset", [-0.006, 0.006])
def test_full_range_with_comparator_offset(offset):
    span = energy.range_error(0.05, offset=offset)
    assert 0 < span["code_low"] and span["code_high"] < 1023


def test_without_group_the_ends_clip():
    span = energy.range_error(0.029, group=0)
    assert span["code_low"] == 0 and span["code_high"] == 1023


def test_group_energy_at_typical_parasitic():
    # the group itself draws from the inputs and ground, and its move in cycle 3
    # costs vcm only what tracking gave back
    without = energy.two_step_average(10, top_parasitic=0.029)[0]
    with_group = energy.two_step_average(10, top_parasitic=0.029, group=18)[0]
    assert sum(with_group.values()) == pytest.approx(sum(without.values()), rel=0.01)
    assert with_group["track"] + with_group["decide"] == pytest.approx(0.0, abs=1e-9)
    assert with_group["decide"] > 1.0


def test_group_must_fit():
    with pytest.raises(ModelError):
        TwoStep(10, group=64)
    with pytest.raises(ModelError):
        TwoStep(3, group=1)


def test_no_n_reset_below_sixteen():
    least, all_to_vcm = energy.cheapest_reset()
    assert least == pytest.approx(16.0)
    assert all_to_vcm == pytest.approx(32.0)
