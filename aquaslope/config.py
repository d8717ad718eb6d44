"""Configuration word of the channel logic and the d_source stimulus that shifts it in."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Field:
    name: str
    width: int
    reset: int


# MSB first, in the order they are shifted
FIELDS = (
    Field("code1", 8, 134),
    Field("code2", 8, 176),
    Field("rng", 1, 0),
    Field("timeout", 5, 4),
    Field("compensate", 4, 2),
    Field("null", 4, 1),
    Field("feedback", 4, 4),
    Field("settle", 4, 10),
    Field("open", 4, 1),
    Field("release", 4, 11),
    Field("arm", 4, 1),
    Field("dead", 8, 0),
    Field("tp", 1, 0),
)
NAMES = tuple(field.name for field in FIELDS)
WIDTH = sum(field.width for field in FIELDS)

# Serial timing in ns
SCLK_PERIOD = 4.0
FIRST_EDGE = 50.0
SETUP = 1.0
LOAD_RISE = 290.0

PINS = ("sclk", "sdata", "load")
STATES = {"0s": 0, "1s": 1}
TIME = re.compile(r"([0-9.eE+-]+)([fpnum]?)")
SCALE_NS = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, "": 1e9}


def encode(**fields):
    """Return the word for the given fields, the others at their reset values."""
    unknown = sorted(set(fields) - set(NAMES))
    if unknown:
        raise ValueError(f"unknown field {', '.join(unknown)}")
    word = 0
    for field in FIELDS:
        value = fields.get(field.name, field.reset)
        if isinstance(value, bool) or not isinstance(value, int):
            raise ValueError(f"{field.name} must be an integer, not {value!r}")
        if not 0 <= value < 1 << field.width:
            raise ValueError(f"{field.name} = {value} is outside 0 to {(1 << field.width) - 1}")
        word = word << field.width | value
    return word


def decode(word):
    """Return the fields of a word as a dict."""
    if not 0 <= word < 1 << WIDTH:
        raise ValueError(f"word {word:#x} does not fit in {WIDTH} bits")
    fields = {}
    for field in reversed(FIELDS):
        fields[field.name] = word & ((1 << field.width) - 1)
        word >>= field.width
    return {name: fields[name] for name in NAMES}


def bits(word):
    """Bits of a word in the order they are shifted, MSB first."""
    return [(word >> index) & 1 for index in reversed(range(WIDTH))]


def events(word):
    """(time in ns, sclk, sdata, load) at every change of the serial pins."""
    rows = [(0.0, 0, 0, 0)]
    data = 0
    for index, bit in enumerate(bits(word)):
        rise = FIRST_EDGE + index * SCLK_PERIOD
        data = bit
        rows.append((rise - SETUP, 0, data, 0))
        rows.append((rise, 1, data, 0))
        rows.append((rise + SCLK_PERIOD / 2, 0, data, 0))
    rows.append((LOAD_RISE, 0, data, 1))
    return rows


def stimulus(word):
    """Text of an XSPICE d_source input file with the outputs sclk, sdata and load."""
    fields = decode(word)
    lines = [f"* Serial load of the channel configuration word {word:#x}",
             "* " + " ".join(f"{name}={value}" for name, value in fields.items()),
             "* time " + " ".join(PINS)]
    for time, *states in events(word):
        lines.append(f"{time:g}n " + " ".join(f"{state}s" for state in states))
    return "\n".join(lines) + "\n"


def include(word, edge=0.1):
    """Text of a SPICE include that drives sclk, sdata and load from PWL sources through the
    logic's input bridge, and holds the test-pulse request idle, for the channel benches."""
    fields = decode(word)
    lines = [f"* Serial load of the configuration word {word:#x}, made by python3 -m aquaslope.config include",
             "* " + " ".join(f"{name}={value}" for name, value in fields.items())]
    rows = events(word)
    for column, pin in enumerate(PINS, 1):
        points = [(0.0, rows[0][column])]
        for time, *states in rows[1:]:
            if states[column - 1] != points[-1][1]:
                points += [(time, points[-1][1]), (time + edge, states[column - 1])]
        text = " ".join(f"{time:g}n {'{vdd}' if state else 0}" for time, state in points)
        lines.append(f"vserial_{pin} serial_{pin} 0 pwl({text})")
    lines.append("aserial [serial_sclk serial_sdata serial_load] [seq_d_sclk seq_d_sdata seq_d_load] seq_adc")
    lines.append("* Test-pulse request held idle")
    lines.append("vtp_request tp_request 0 0")
    return "\n".join(_wrap(line) for line in lines) + "\n"


def _wrap(line, width=100):
    """Break a long netlist line into continuation lines."""
    if line.startswith("*") or len(line) <= width:
        return line
    words, out, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(out + [current])


def read_stimulus(text):
    """Parse a d_source file of three outputs into (time in ns, sclk, sdata, load) rows."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or line.startswith("*"):
            continue
        if len(tokens) != 1 + len(PINS):
            raise ValueError(f"line {number}: {len(tokens)} columns, expected {1 + len(PINS)}")
        match = TIME.fullmatch(tokens[0])
        try:
            time = float(match.group(1)) * SCALE_NS[match.group(2)] if match else None
        except ValueError:
            time = None
        if time is None:
            raise ValueError(f"line {number}: bad time {tokens[0]!r}")
        if rows and time <= rows[-1][0]:
            raise ValueError(f"line {number}: time {tokens[0]} does not increase")
        if any(token not in STATES for token in tokens[1:]):
            raise ValueError(f"line {number}: bad state in {line.strip()!r}")
        rows.append((time, *(STATES[token] for token in tokens[1:])))
    if not rows:
        raise ValueError("no stimulus rows")
    return rows


def integer(text):
    """Decimal, or hexadecimal with 0x."""
    return int(text, 0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquaslope.config",
                                     description="Channel configuration word")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("stimulus", help="write a d_source file that loads a word")
    writer.add_argument("out", type=Path)
    for field in FIELDS:
        writer.add_argument(f"--{field.name}", type=integer,
                            help=f"{field.width} bits, {field.reset} after reset")
    bench = commands.add_parser("include", help="write a SPICE include that loads a word")
    bench.add_argument("out", type=Path)
    for field in FIELDS:
        bench.add_argument(f"--{field.name}", type=integer,
                           help=f"{field.width} bits, {field.reset} after reset")
    args = parser.parse_args(argv)

    fields = {name: getattr(args, name) for name in NAMES if getattr(args, name) is not None}
    try:
        word = encode(**fields)
    except ValueError as error:
        print(f"config: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(stimulus(word) if args.command == "stimulus" else include(word))
    print(f"word {word:#x} written to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
