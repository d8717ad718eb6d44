"""Drift-tube current for the tail benches: a 1 ns rise to i0, then i0 / (1 + t / t0)."""

import argparse
import math
import sys
from pathlib import Path

RISE = 1e-9
T0 = 5e-9
CHARGE_WINDOW = 20e-9
POINTS_PER_DECADE = 20
# Long enough for a probe hit 5 us after the leading edge and its own measurement
SPAN = 6e-6


def peak_current(charge, t0=T0):
    """i0 for which the charge within CHARGE_WINDOW of the leading edge is the given charge."""
    if charge < 0 or t0 <= 0:
        raise ValueError("the charge must not be negative and t0 must be positive")
    return charge / (RISE / 2 + t0 * math.log(1 + (CHARGE_WINDOW - RISE) / t0))


def current(when, i0, t0=T0):
    """Tube current at a time after the leading edge."""
    if when <= 0:
        return 0.0
    if when < RISE:
        return i0 * when / RISE
    return i0 / (1 + (when - RISE) / t0)


def grid(t0=T0, span=SPAN, per_decade=POINTS_PER_DECADE):
    """Times after the peak, spaced evenly in log(1 + t / t0) up to span."""
    points = []
    for k in range(1, 1000 * per_decade):
        after = t0 * (10 ** (k / per_decade) - 1)
        points.append(after)
        if after >= span:
            return points
    raise ValueError("span too long for the grid")


def include(span=SPAN):
    """Text of a SPICE include that drives det with the tube current from tube_t_hit on. The
    deck sets tube_t_hit, tube_i0 and tube_t0. The grid is spaced for t0 = 5 ns, and the values
    follow tube_t0."""
    pairs = ["0 0", "{tube_t_hit} 0", f"{{tube_t_hit+{RISE * 1e9:g}n}} {{tube_i0}}"]
    for after in grid(T0, span):
        after_ns = float(f"{after * 1e9:.6g}")
        pairs.append(f"{{tube_t_hit+{RISE * 1e9 + after_ns:.7g}n}} {{tube_i0/(1+{after_ns:.6g}n/tube_t0)}}")
    lines = ["* Drift-tube current, made by python3 -m aquaslope.tube include benches/tube.inc",
             f"* 1 ns rise to tube_i0, then tube_i0 / (1 + t / tube_t0) for {span * 1e6:g} us, "
             f"{POINTS_PER_DECADE} points a decade of 1 + t / 5 ns",
             "itube 0 det pwl(" + " ".join(pairs) + ")"]
    return "\n".join(_wrap(line) for line in lines) + "\n"


def _wrap(line, width=100):
    if line.startswith("*") or len(line) <= width:
        return line
    out, current_line = [], ""
    for word in line.split(" "):
        if current_line and len(current_line) + 1 + len(word) > width:
            out.append(current_line)
            current_line = "+ " + word
        else:
            current_line = f"{current_line} {word}" if current_line else word
    return "\n".join(out + [current_line])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aquaslope.tube", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("include", help="write the tube-current include")
    writer.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    args.out.write_text(include())
    print(f"tube current written to {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
