#!/usr/bin/env python3
"""Draws the datasheet's timing plots of sar_ctrl from an Icarus run (needs matplotlib)."""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import vcd  # noqa: E402

RTL = ROOT / "rtl/sar_ctrl.sv"
BENCH = ROOT / "tests/cases/tb_timing.sv"
PERIOD_PS = 416666

DRIVERS = ["pm4", "pm5", "pm6", "pm7", "pm8", "pm9", "pm10",
           "pl4", "pl5", "pl6", "pl7", "pl8", "pl9", "pl10",
           "crest", "nm", "nl", "pa", "na"]
SHOWN_DRIVERS = ["crest", "nm", "nl", "pm4", "pl4", "pa"]
SIGNALS = ["clk", "pd", "cmp", "smp", "hold", "cclk", "eoc", "sel", "dout", "cycle", "CODE"]

# selects of one driver as dumped, {gnd, vcm, vref}
LEVELS = {"100": 0.0, "010": 0.4, "001": 0.8, "000": None}
OFF = 0.4


class TimingError(Exception):
    pass


def simulate(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TimingError(f"{tool} is not on the PATH")
    work.mkdir(parents=True, exist_ok=True)
    program = work / "tb_timing.vvp"
    dump = work / "tb_timing.vcd"
    dump.unlink(missing_ok=True)

    steps = [
        ["iverilog", "-g2012", "-o", str(program), str(BENCH), str(RTL)],
        ["vvp", "-n", str(program), f"+vcd={dump}"],
    ]
    log = work / "tb_timing.log"
    with open(log, "w") as output:
        for command in steps:
            status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
            if status != 0:
                raise TimingError(f"'{' '.join(command)}' ended with status {status}, see {log}")
    if not dump.is_file():
        raise TimingError(f"the bench wrote no {dump}")
    return dump


def rtl_commit():
    def git(*arguments):
        try:
            result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
        except OSError:
            return 1, ""
        return result.returncode, result.stdout.strip()

    status, commit = git("log", "-1", "--format=%h", "--", str(RTL))
    if status != 0 or not commit:
        raise TimingError("cannot find the commit of rtl/sar_ctrl.sv with git")
    status, _ = git("diff", "--quiet", "HEAD", "--", str(RTL))
    return commit if status == 0 else f"{commit} with uncommitted changes"


def load(dump_path):
    dump = vcd.read(dump_path)
    missing = []
    signals = {}
    for name in SIGNALS:
        try:
            signals[name] = dump.signal(name)
        except vcd.VcdError:
            missing.append(name)
    if missing:
        raise TimingError(f"{dump_path} has no {', '.join(missing)}")
    return signals


def driver_level(sel, index, time):
    """Level of driver index from the 57 select bits, None while every switch is off."""
    value = sel.value_at(time)
    bits = value[len(value) - 3 * index - 3:len(value) - 3 * index]
    if bits not in LEVELS:
        raise TimingError(f"driver {DRIVERS[index]} has selects {bits} at {time} ps")
    return LEVELS[bits]


def segments(signal, start, stop, convert):
    """(begin, end, value) pieces of a signal between start and stop."""
    times = [start] + [time for time, _ in signal.changes if start < time < stop] + [stop]
    pieces = []
    for begin, end in zip(times, times[1:]):
        value = convert(begin)
        if pieces and pieces[-1][2] == value:
            pieces[-1] = (pieces[-1][0], end, value)
        else:
            pieces.append((begin, end, value))
    return pieces


def bit_value(signal):
    def convert(time):
        value = signal.value_at(time)
        if value not in ("0", "1"):
            raise TimingError(f"{signal.name} is {value} at {time} ps")
        return float(value)
    return convert


class Diagram:
    def __init__(self, plt, start, stop, rows, title):
        self.plt = plt
        self.start = start
        self.stop = stop
        self.rows = rows
        self.figure, self.axes = plt.subplots(figsize=(8, 4.4), dpi=100)
        self.axes.set_xlim(0, self.us(stop))
        self.axes.set_ylim(-0.8, rows + 0.5)
        self.axes.set_yticks([])
        self.axes.tick_params(axis="x", labelsize=7)
        self.axes.set_xlabel("time (us)", fontsize=7)
        for side in ("top", "right", "left"):
            self.axes.spines[side].set_visible(False)
        self.axes.set_title(title, fontsize=8)
        self.labels = []
        self.next_row = 0

    def us(self, time):
        return (time - self.start) * 1e-6

    def base(self, name):
        row = self.next_row
        self.next_row += 1
        self.labels.append(name)
        return self.rows - 1 - row

    def bit(self, name, signal):
        y = self.base(name)
        xs, ys = [], []
        for begin, end, value in segments(signal, self.start, self.stop, bit_value(signal)):
            xs += [self.us(begin), self.us(end)]
            ys += [y + 0.1 + 0.6 * value] * 2
        self.axes.plot(xs, ys, color="black", lw=0.8)

    def driver(self, name, sel, index):
        y = self.base(name)
        pieces = segments(sel, self.start, self.stop, lambda time: driver_level(sel, index, time))
        if y % 2:
            self.axes.axhspan(y - 0.1, y + 0.9, color="0.94", lw=0, zorder=0)
        previous = None
        for begin, end, level in pieces:
            x0, x1 = self.us(begin), self.us(end)
            if level is None:
                self.axes.plot([x0, x1], [y + OFF] * 2, color="tab:blue", lw=0.8, ls=":")
            else:
                self.axes.plot([x0, x1], [y + level] * 2, color="tab:blue", lw=0.9)
            if previous is not None or (level is not None and begin > self.start):
                ends = [OFF if value is None else value for value in (previous, level)]
                self.axes.plot([x0, x0], [y + ends[0], y + ends[1]], color="tab:blue", lw=0.9)
            previous = level

    def bus(self, name, signal, text):
        y = self.base(name)
        for begin, end, value in segments(signal, self.start, self.stop, signal.value_at):
            x0, x1 = self.us(begin), self.us(end)
            slant = min(0.02, (x1 - x0) / 4)
            self.axes.plot([x0, x0 + slant, x1 - slant, x1, x1 - slant, x0 + slant, x0],
                           [y + 0.4, y + 0.7, y + 0.7, y + 0.4, y + 0.1, y + 0.1, y + 0.4],
                           color="black", lw=0.7)
            self.axes.text((x0 + x1) / 2, y + 0.4, text(value), fontsize=6, ha="center", va="center")

    def cycles(self, clk, cycle):
        # counter value of each clock period above the traces
        rises = clk.edges(rising=True, start=self.start, stop=self.stop)
        for begin, end in zip(rises, rises[1:] + [self.stop]):
            self.axes.axvline(self.us(begin), color="0.85", lw=0.5, zorder=0)
            number = cycle.integer_at(begin)
            if number and end - begin > PERIOD_PS / 2:
                self.axes.text(self.us((begin + end) / 2), self.rows - 0.1, str(number),
                               fontsize=6, ha="center", va="bottom")
        self.axes.text(-0.01 * self.us(self.stop), self.rows - 0.1, "cycle",
                       fontsize=6, ha="right", va="bottom")

    def marker(self, time, text):
        self.axes.axvline(self.us(time), color="tab:red", lw=0.7, ls="--", zorder=0)
        self.axes.text(self.us(time) + 0.03, -0.75, text, fontsize=6, color="tab:red", ha="left", va="bottom")

    def save(self, path, footer):
        for row, name in enumerate(self.labels):
            self.axes.text(-0.01 * self.us(self.stop), self.rows - 1 - row + 0.4, name,
                           fontsize=7, ha="right", va="center")
        self.figure.text(0.01, 0.01, footer, fontsize=6, color="0.3")
        self.figure.tight_layout(rect=(0.02, 0.03, 1, 1))
        self.figure.savefig(path)
        self.plt.close(self.figure)


def code_text(value):
    return f"{int(value, 2):03X}" if set(value) <= {"0", "1"} else value


def draw(diagram, signals):
    diagram.cycles(signals["clk"], signals["cycle"])
    for name in ("clk", "pd", "smp", "hold", "cclk", "cmp"):
        diagram.bit(name, signals[name])
    for name in SHOWN_DRIVERS:
        diagram.driver(name, signals["sel"], DRIVERS.index(name))
    diagram.bit("eoc", signals["eoc"])
    diagram.bus("dout", signals["dout"], code_text)


def check_code(signals, eoc_rise, what):
    code = signals["dout"].integer_at(eoc_rise + PERIOD_PS // 4)
    expected = signals["CODE"].integer_at(eoc_rise)
    if code != expected:
        raise TimingError(f"dout is 0x{code:03X} after {what}, expected 0x{expected:03X}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the two PNGs")
    parser.add_argument("--work", default=str(ROOT / "build/timing"), help="folder of the bench run")
    args = parser.parse_args(argv)

    try:
        import matplotlib
    except ImportError:
        print("timing_png: matplotlib is missing from this Python (make timing-png PYTHON=...)",
              file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        dump_path = simulate(Path(args.work))
        commit = rtl_commit()
        signals = load(dump_path)

        # the bench raises pd twice, at the start and during the fourth conversion
        pd_rises = signals["pd"].edges(rising=True)
        pd_falls = signals["pd"].edges(rising=False)
        eoc_rises = signals["eoc"].edges(rising=True)
        if len(pd_rises) != 2 or len(pd_falls) != 2:
            raise TimingError(f"pd rises {len(pd_rises)} and falls {len(pd_falls)} times, expected twice")
        before = [time for time in eoc_rises if time < pd_rises[1]]
        after = [time for time in eoc_rises if time > pd_falls[1]]
        if len(before) < 3 or len(after) < 2:
            raise TimingError("the bench ran too few conversions around its power-down")

        code = signals["CODE"].integer_at(0)
        pattern = f"cmp gives code 0x{code:03X} ({code:010b}), MSB first"
        footer = (f"Icarus run of rtl/sar_ctrl.sv at commit {commit}, drawn by scripts/timing_png.py. "
                  "Selects: high vref, middle vcm, low ground, dotted with every switch off.")

        # one conversion, eoc to eoc
        start, stop = before[1], before[2]
        check_code(signals, stop, "the plotted conversion")
        diagram = Diagram(plt, start - PERIOD_PS // 2, stop + 3 * PERIOD_PS // 2, 14,
                          f"sar_ctrl, one conversion from eoc to eoc, {pattern}")
        draw(diagram, signals)
        diagram.save(Path(args.out) / "timing_conversion.png", footer)

        # power-down during a conversion and the conversions after it
        rises = signals["clk"].edges(rising=True, start=pd_falls[1])
        check_code(signals, after[0], "the first conversion after pd")
        diagram = Diagram(plt, pd_rises[1] - 5 * PERIOD_PS // 2, after[1] + 3 * PERIOD_PS // 2, 14,
                          f"sar_ctrl, pd during a conversion and the release, {pattern}")
        draw(diagram, signals)
        diagram.marker(pd_rises[1], "pd rises")
        diagram.marker(pd_falls[1], "pd falls")
        diagram.marker(rises[2], "third rising edge")
        diagram.save(Path(args.out) / "timing_powerdown.png", footer)
    except (TimingError, vcd.VcdError) as error:
        print(f"timing_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
