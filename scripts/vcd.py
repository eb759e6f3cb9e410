"""Small reader of value change dumps, enough for the Icarus dumps of our benches."""

import bisect
import re
from pathlib import Path

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
HEADER_BLOCKS = {"$date", "$version", "$comment"}
DUMP_KEYWORDS = {"$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"}
SCALAR = re.compile(r"^([01xzXZ])(\S+)$")
VECTOR_BITS = re.compile(r"^[01xzXZ]+$")


class VcdError(Exception):
    pass


class Signal:
    def __init__(self, name, kind, width, changes):
        self.name = name
        self.kind = kind
        self.width = width
        self.changes = changes

    def times(self):
        return [time for time, _ in self.changes]

    def value_at(self, time):
        """Value in force at time, after any change at that time."""
        index = bisect.bisect_right(self.times(), time) - 1
        if index < 0:
            raise VcdError(f"{self.name} has no value at {time}")
        return self.changes[index][1]

    def integer_at(self, time):
        value = self.value_at(time)
        if not isinstance(value, str) or not re.fullmatch(r"[01]+", value):
            raise VcdError(f"{self.name} is {value} at {time}, not a number")
        return int(value, 2)

    def edges(self, rising=True, start=None, stop=None):
        """Times of 0 to 1 (or 1 to 0) changes of a one-bit signal."""
        if self.width != 1:
            raise VcdError(f"{self.name} is {self.width} bits wide, edges need one")
        before, after = ("0", "1") if rising else ("1", "0")
        found = []
        previous = None
        for time, value in self.changes:
            if previous == before and value == after:
                if (start is None or time >= start) and (stop is None or time <= stop):
                    found.append(time)
            previous = value
        return found


class Dump:
    def __init__(self, timescale, signals, end_time):
        self.timescale = timescale
        self.signals = signals
        self.end_time = end_time

    def signal(self, name):
        """A signal by its full name (tb.dut.x) or, if that is unique, its last part."""
        if name in self.signals:
            return self.signals[name]
        matches = [full for full in self.signals if full.rsplit(".", 1)[-1] == name]
        if len(matches) == 1:
            return self.signals[matches[0]]
        if matches:
            raise VcdError(f"signal '{name}' is ambiguous: {', '.join(sorted(matches))}")
        raise VcdError(f"the dump has no signal '{name}'")

    def seconds(self, time):
        return time * self.timescale


def _expand(bits, width, where):
    if len(bits) > width:
        raise VcdError(f"{where}: value b{bits} is wider than {width} bits")
    bits = bits.lower()
    fill = bits[0] if bits[0] in "xz" else "0"
    return fill * (width - len(bits)) + bits


def _timescale(words, where):
    text = "".join(words)
    match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
    if not match:
        raise VcdError(f"{where}: cannot read timescale '{' '.join(words)}'")
    return int(match.group(1)) * UNITS[match.group(2)]


def parse(text, source="<text>"):
    tokens = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens.extend((word, number) for word in line.split())

    position = 0

    def block(keyword, line):
        # words up to the closing $end
        nonlocal position
        words = []
        while position < len(tokens):
            word, _ = tokens[position]
            position += 1
            if word == "$end":
                return words
            words.append(word)
        raise VcdError(f"{source}:{line}: {keyword} is not closed by $end")

    timescale = None
    scopes = []
    variables = {}
    names = {}
    definitions_done = False

    # header
    while position < len(tokens) and not definitions_done:
        word, line = tokens[position]
        position += 1
        where = f"{source}:{line}"
        if word in HEADER_BLOCKS:
            block(word, line)
        elif word == "$timescale":
            timescale = _timescale(block(word, line), where)
        elif word == "$scope":
            words = block(word, line)
            if len(words) != 2:
                raise VcdError(f"{where}: cannot read $scope {' '.join(words)}")
            scopes.append(words[1])
        elif word == "$upscope":
            if block(word, line) or not scopes:
                raise VcdError(f"{where}: $upscope without an open scope")
            scopes.pop()
        elif word == "$var":
            words = block(word, line)
            if len(words) not in (4, 5) or not words[1].isdigit() or int(words[1]) < 1:
                raise VcdError(f"{where}: cannot read $var {' '.join(words)}")
            kind, width, code, name = words[0], int(words[1]), words[2], words[3].split("[")[0]
            full = ".".join(scopes + [name])
            if full in names:
                raise VcdError(f"{where}: {full} is declared twice")
            if code in variables and variables[code][1] != width:
                raise VcdError(f"{where}: code {code} is declared with two widths")
            changes = variables.setdefault(code, (kind, width, []))[2]
            names[full] = Signal(full, kind, width, changes)
        elif word == "$enddefinitions":
            block(word, line)
            definitions_done = True
        else:
            raise VcdError(f"{where}: unexpected '{word}' in the header")

    if not definitions_done:
        raise VcdError(f"{source}: no $enddefinitions")
    if timescale is None:
        raise VcdError(f"{source}: no $timescale")
    if scopes:
        raise VcdError(f"{source}: scope {'.'.join(scopes)} is never closed")
    if not names:
        raise VcdError(f"{source}: no signals are declared")

    def change(code, value, where):
        if code not in variables:
            raise VcdError(f"{where}: value for undeclared code '{code}'")
        changes = variables[code][2]
        if changes and changes[-1][0] == time:
            changes[-1] = (time, value)
        else:
            changes.append((time, value))

    # value changes
    time = 0
    seen_time = False
    while position < len(tokens):
        word, line = tokens[position]
        position += 1
        where = f"{source}:{line}"
        if word.startswith("#"):
            if not word[1:].isdigit():
                raise VcdError(f"{where}: cannot read time '{word}'")
            if seen_time and int(word[1:]) < time:
                raise VcdError(f"{where}: time goes back from {time} to {word[1:]}")
            time = int(word[1:])
            seen_time = True
        elif word == "$comment":
            block(word, line)
        elif word in DUMP_KEYWORDS:
            continue
        elif word[0] in "bBrR":
            if position >= len(tokens) or tokens[position][1] != line:
                raise VcdError(f"{where}: '{word}' has no signal code")
            code = tokens[position][0]
            position += 1
            if code not in variables:
                raise VcdError(f"{where}: value for undeclared code '{code}'")
            if word[0] in "bB":
                if not VECTOR_BITS.match(word[1:]):
                    raise VcdError(f"{where}: cannot read vector value '{word}'")
                change(code, _expand(word[1:], variables[code][1], where), where)
            else:
                try:
                    change(code, float(word[1:]), where)
                except ValueError:
                    raise VcdError(f"{where}: cannot read real value '{word}'") from None
        else:
            match = SCALAR.match(word)
            if not match:
                raise VcdError(f"{where}: cannot read '{word}'")
            value, code = match.groups()
            if code in variables and variables[code][1] != 1:
                value = _expand(value, variables[code][1], where)
            change(code, value.lower(), where)

    if not seen_time:
        raise VcdError(f"{source}: no time stamps after the header")
    return Dump(timescale, names, time)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VcdError(f"cannot read {path}: {error}") from None
    return parse(text, source=str(path))
