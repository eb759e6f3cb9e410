import json
import shutil
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402
import model_records  # noqa: E402
import sndr_sweep  # noqa: E402
from model_records import ModelError, adc  # noqa: E402

LSB = 2.0 / 1024
STEP = LSB / 64


def ideal(vd):
    return numpy.clip(numpy.floor((numpy.asarray(vd) + 1.0) / LSB), 0, 1023).astype(int)


def ideal_ramp():
    # 64 samples to an LSB, none on a code edge
    return -1.05 + (numpy.arange(round(2.1 / STEP)) + 0.5) * STEP


# code density

def test_ideal_quantiser_has_no_dnl_or_inl():
    hits = linearity.histogram(ideal(ideal_ramp()))
    dnl = linearity.dnl(hits)
    assert dnl.size == 1022
    assert numpy.all(hits[1:-1] == 64)
    assert numpy.max(numpy.abs(dnl)) < 1e-12
    assert numpy.max(numpy.abs(linearity.endpoint_inl(dnl))) < 1e-9
    assert numpy.max(numpy.abs(linearity.best_fit_inl(dnl))) < 1e-9
    assert linearity.missing_codes(hits) == []


def test_a_missing_code_is_found():
    codes = ideal(ideal_ramp())
    codes[codes == 300] = 301
    hits = linearity.histogram(codes)
    dnl = linearity.dnl(hits)
    assert linearity.missing_codes(hits) == [300]
    assert dnl[299] == pytest.approx(-1.0, abs=1e-3)
    assert dnl[300] == pytest.approx(1.0, abs=1e-3)


def test_a_wide_code_lifts_the_end_point_inl_above_it():
    # code 300 takes half of code 301, so transition 301 is half an LSB late
    codes = ideal(ideal_ramp())
    codes[numpy.flatnonzero(codes == 301)[:32]] = 300
    inl = linearity.endpoint_inl(linearity.dnl(linearity.histogram(codes)))
    assert inl[300] == pytest.approx(0.5, abs=1e-3)
    assert inl[299] == pytest.approx(0.0, abs=1e-3)
    assert inl[301] == pytest.approx(0.0, abs=1e-3)


def test_a_ramp_short_of_an_end_fails():
    vd = ideal_ramp()
    with pytest.raises(ModelError, match="past both ends"):
        linearity.dnl(linearity.histogram(ideal(vd[vd < 0.99])))


def test_codes_out_of_range_fail():
    with pytest.raises(ModelError):
        linearity.histogram([0, 1024])


# SNDR

@pytest.mark.parametrize("level", [-0.01, -1.0, -6.0, -20.0])
def test_ideal_quantiser_sndr(level):
    value = sndr_sweep.record_sndr(ideal, 1.0, 1021, level)
    assert value == pytest.approx(61.96 + level, abs=0.3)


def test_sndr_sweep_refuses_an_incoherent_record():
    with pytest.raises(ModelError):
        sndr_sweep.record_sndr(ideal, 1.0, 1024, -1.0)


# parameter folders

def write_folder(folder, samples=2):
    record = adc.Parameters().record()
    record["comparator_offset_mv"] = [{"0.5": 0.1 * k, "1": -0.1 * k} for k in range(samples)]
    for corner in model_records.CORNERS:
        (folder / corner).mkdir(parents=True)
        (folder / corner / "parameters.json").write_text(json.dumps(record))
    return folder


def test_folder_gives_each_corner_its_offset_samples(tmp_path):
    corners = model_records.load(write_folder(tmp_path, samples=3))
    assert set(corners) == {"typical", "slow", "fast"}
    assert [s.comparator_offset_mv[0.5] for s in corners["slow"]] == pytest.approx([0.0, 0.1, 0.2])
    parameters, sample = model_records.paired(corners["slow"], 4)
    assert sample == 1 and parameters.comparator_offset_mv[1.0] == 0.0


def test_missing_corner_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "slow/parameters.json").unlink()
    with pytest.raises(ModelError, match="no slow parameters"):
        model_records.load(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter folder"):
        model_records.load(tmp_path / "nowhere")


def test_garbled_file_fails(tmp_path):
    write_folder(tmp_path)
    shutil.copy(CASES / "parameters_garbled.json", tmp_path / "fast/parameters.json")
    with pytest.raises(ModelError, match="fast/parameters.json: not JSON"):
        model_records.load(tmp_path)


@pytest.mark.parametrize("change, message", [
    ({"comparator_offset_mv": {"0.5": 0.0}}, "must list the offset table"),
    ({"comparator_offset_mv": []}, "must list the offset table"),
    ({"comparator_offset_mv": [{"mid": 1.0}]}, "not a voltage"),
    ({"unit_f": 9.0}, "unknown parameter unit_f"),
    ({"unit_ff": -9.0}, "must be positive"),
])
def test_bad_parameters_fail(tmp_path, change, message):
    write_folder(tmp_path)
    path = tmp_path / "typical/parameters.json"
    path.write_text(json.dumps({**json.loads(path.read_text()), **change}))
    with pytest.raises(ModelError, match=message):
        model_records.load(tmp_path)


def test_commands_fail_on_a_missing_folder(tmp_path, capsys):
    assert linearity.main(["--parameters", str(tmp_path / "nowhere")]) == 1
    assert sndr_sweep.main(["--parameters", str(tmp_path / "nowhere")]) == 1
    error = capsys.readouterr().err
    assert "linearity: no parameter folder" in error and "sndr_sweep: no parameter folder" in error
