import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(CASES))

import vcd  # noqa: E402
from vcd import VcdError  # noqa: E402
from vcd_dumps import GARBLED, SMALL  # noqa: E402


def dump(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def small(tmp_path):
    return vcd.read(dump(tmp_path, "vcd_small.vcd", SMALL))


def test_header_of_the_small_dump(small):
    assert small.timescale == pytest.approx(10e-9)
    assert sorted(small.signals) == ["top.clk", "top.count", "top.inner.clk_copy", "top.inner.level"]
    assert small.signal("count").width == 4
    assert small.end_time == 20
    assert small.seconds(5) == pytest.approx(50e-9)


def test_values_of_the_small_dump(small):
    clk = small.signal("top.clk")
    assert clk.changes == [(0, "0"), (5, "1"), (10, "0"), (15, "1"), (20, "0")]
    assert clk.edges(rising=True) == [5, 15]
    assert clk.edges(rising=False, start=11) == [20]

    # a second change at the same time replaces the first, short vectors are extended
    count = small.signal("count")
    assert count.changes == [(0, "xxxx"), (5, "0001"), (10, "1011"), (15, "zzz1")]
    assert count.integer_at(12) == 11
    assert count.value_at(15) == "zzz1"
    with pytest.raises(VcdError):
        count.integer_at(16)
    with pytest.raises(VcdError):
        count.integer_at(3)

    assert small.signal("level").changes == [(0, 0.5), (10, -1.25)]
    assert small.signal("clk_copy").changes == clk.changes


def test_unknown_signal_is_refused(small):
    with pytest.raises(VcdError, match="no signal 'smp'"):
        small.signal("smp")


def test_garbled_dump_is_refused(tmp_path):
    with pytest.raises(VcdError, match="vcd_garbled.vcd:12"):
        vcd.read(dump(tmp_path, "vcd_garbled.vcd", GARBLED))


@pytest.mark.parametrize("old, new", [
    ("$enddefinitions $end", ""),
    ("#15", "#8"),
    ("1!\nbz1", "1%\nbz1"),
    ("b1010 \"", "b10101 \""),
    ("r-1.25 #", "r-1.2.5 #"),
    ("$timescale\n\t10ns", "$timescale\n\t3ns"),
    ("$upscope $end\n$upscope $end", "$upscope $end"),
    ("#20\n0!", "#20\n0!\n#"),
])
def test_broken_dumps_are_refused(old, new):
    text = SMALL
    assert old in text
    with pytest.raises(VcdError):
        vcd.parse(text.replace(old, new, 1))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(VcdError):
        vcd.read(tmp_path / "none.vcd")


def test_timing_plot_needs_every_signal(tmp_path):
    import timing_png

    missing = "pd, cmp, smp, hold, cclk, eoc, sel, dout, cycle, CODE"
    with pytest.raises(timing_png.TimingError, match=f"has no {missing}$"):
        timing_png.load(dump(tmp_path, "vcd_small.vcd", SMALL))
