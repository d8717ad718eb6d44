"""TimeDIFF, recovery and start-up figures from the waveforms that the channel benches write."""

import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

TIMEOUT = 80e-9
WIDTH_TOLERANCE = 0.5e-9
BASELINE_WINDOW = 20e-9
SETTLE_BAND = 2e-3
BASELINE_DELAY = 200e-9
BIAS_TOLERANCE = 0.30
RELEASE_WINDOW = 150e-9

LOGIC_SIGNALS = ("q1", "q2", "ready", "timediff", "valid")
SCHEDULE_KEYS = ("vdd", "ibias_op", "ibias_late", "ibias_sized")


class MeasureError(RuntimeError):
    """An input is missing or garbled, or a figure cannot be measured."""


# Input files

class Waves:
    """Columns of an ngspice wrdata file, written with wr_singlescale and wr_vecnames."""

    def __init__(self, names, columns):
        self.names = names
        self.time = columns[0]
        self.columns = dict(zip(names[1:], columns[1:]))

    def column(self, name):
        for key in (f"v({name})", name):
            if key in self.columns:
                return self.columns[key]
        raise MeasureError(f"waveforms have no column v({name}) (found {', '.join(self.names)})")

    def value_at(self, name, when):
        return value_at(self.time, self.column(name), when)


def parse_waves(text, source="waves.txt"):
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{source} is empty")

    names = lines[0][1]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{source} has no header of vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{source} repeats a vector name")

    columns = [[] for _ in names]
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{source} line {number}: {len(fields)} values for {len(names)} columns")
        for column, field in zip(columns, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{source} line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source} line {number}: {field!r} is not finite")
            column.append(value)

    time = columns[0]
    if len(time) < 2:
        raise MeasureError(f"{source} holds {len(time)} rows of data")
    for k in range(1, len(time)):
        if time[k] < time[k - 1]:
            raise MeasureError(f"{source}: time runs backwards at row {k + 1}")
    return Waves(names, columns)


@dataclass
class Hit:
    time: float
    charge: float


@dataclass
class Schedule:
    hits: list
    vdd: float
    values: dict

    def value(self, key):
        if key not in self.values:
            raise MeasureError(f"schedule.txt has no {key} line")
        return self.values[key]


def parse_schedule(text, source="schedule.txt"):
    hits = []
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        key, numbers = fields[0], fields[1:]
        expected = 2 if key == "hit" else 1
        if key != "hit" and key not in SCHEDULE_KEYS:
            raise MeasureError(f"{source} line {number}: unknown entry {key!r}")
        if len(numbers) != expected:
            raise MeasureError(f"{source} line {number}: {key} takes {expected} values")
        try:
            parsed = [float(field) for field in numbers]
        except ValueError:
            raise MeasureError(f"{source} line {number}: garbled value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in parsed):
            raise MeasureError(f"{source} line {number}: value is not finite")

        if key == "hit":
            if parsed[1] <= 0:
                raise MeasureError(f"{source} line {number}: charge must be positive")
            if hits and parsed[0] <= hits[-1].time:
                raise MeasureError(f"{source} line {number}: hits are not in time order")
            hits.append(Hit(*parsed))
        elif key in values:
            raise MeasureError(f"{source} line {number}: second {key} line")
        else:
            values[key] = parsed[0]

    if not hits:
        raise MeasureError(f"{source} lists no hit")
    if "vdd" not in values or values["vdd"] <= 0:
        raise MeasureError(f"{source} has no positive vdd line")
    return Schedule(hits, values["vdd"], values)


def read_run(folder):
    folder = Path(folder)
    texts = []
    for name in ("waves.txt", "schedule.txt"):
        try:
            texts.append((folder / name).read_text())
        except OSError as error:
            raise MeasureError(f"cannot read {folder / name}: {error.strerror or error}") from None
    return parse_waves(texts[0]), parse_schedule(texts[1])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Crossings

def crossings(time, values, level, rising=True, start=-math.inf, stop=math.inf):
    """Interpolated times in (start, stop] where values pass level upwards (or downwards)."""
    return list(_crossings(time, values, level, rising, start, stop))


def first_crossing(time, values, level, rising=True, start=-math.inf, stop=math.inf):
    return next(_crossings(time, values, level, rising, start, stop), None)


def _crossings(time, values, level, rising, start, stop):
    first = max(1, bisect.bisect_left(time, start))
    for k in range(first, len(time)):
        before, after = values[k - 1], values[k]
        if rising and not (before < level <= after):
            continue
        if not rising and not (before >= level > after):
            continue
        when = _interpolate(time[k - 1], time[k], before, after, level)
        if when > stop:
            return
        if when > start:
            yield when


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when * 1e9:.3f} ns lies outside the waveforms "
                           f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    k = bisect.bisect_left(time, when)
    if time[k] == when:
        return values[k]
    span = time[k] - time[k - 1]
    return values[k - 1] + (values[k] - values[k - 1]) * (when - time[k - 1]) / span


def high_between(time, values, start, stop, level):
    if value_at(time, values, start) >= level or value_at(time, values, stop) >= level:
        return True
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    return any(value >= level for value in values[first:last])


def _interpolate(time0, time1, value0, value1, level):
    if value1 == value0:
        return time1
    return time0 + (level - value0) * (time1 - time0) / (value1 - value0)


# Hit counting

@dataclass
class Outcome:
    number: int
    hit: Hit
    timediff: float = None
    rearm: float = None
    reason: str = ""

    @property
    def counted(self):
        return self.timediff is not None


def count_hits(waves, schedule):
    """Judge every scheduled hit and return one Outcome each, in schedule order."""
    signals = {name: waves.column(name) for name in LOGIC_SIGNALS}
    time = waves.time
    outcomes = []
    for index, hit in enumerate(schedule.hits):
        if not time[0] <= hit.time < time[-1]:
            raise MeasureError(f"hit {index + 1} at {hit.time * 1e9:.3f} ns lies outside the "
                               f"waveforms, which end at {time[-1] * 1e9:.3f} ns")
        stop = schedule.hits[index + 1].time if index + 1 < len(schedule.hits) else time[-1]
        outcome = Outcome(index + 1, hit)
        outcome.reason = _judge(outcome, time, signals, hit.time, stop, schedule.vdd / 2)
        outcomes.append(outcome)
    return outcomes


def _judge(outcome, time, signals, start, stop, level):
    """Fill in the outcome and return an empty string, or return why the hit does not count."""
    if value_at(time, signals["ready"], start) < level:
        return "ready was low at the hit"

    rise1 = first_crossing(time, signals["q1"], level, start=start, stop=stop)
    if rise1 is None:
        return "q1 did not rise"
    rise2 = first_crossing(time, signals["q2"], level, start=start, stop=stop)
    if rise2 is None:
        return "q2 did not rise"
    if rise2 <= rise1:
        return "q2 rose before q1"
    timediff = rise2 - rise1
    if timediff > TIMEOUT:
        return f"q2 came {timediff * 1e9:.2f} ns after q1, beyond the timeout"

    rearm = first_crossing(time, signals["ready"], level, start=rise2, stop=stop)
    if rearm is None:
        return "ready did not rise again after q2"
    if not high_between(time, signals["valid"], rise2, rearm, level):
        return "valid stayed low between q2 and the re-arm"

    rises = crossings(time, signals["timediff"], level, True, start, stop)
    falls = crossings(time, signals["timediff"], level, False, start, stop)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        return f"timediff gave {len(rises)} rising and {len(falls)} falling edges"
    width = falls[0] - rises[0]
    if abs(width - timediff) > WIDTH_TOLERANCE:
        return f"timediff pulse of {width * 1e9:.2f} ns against q2 - q1 of {timediff * 1e9:.2f} ns"

    outcome.timediff = timediff
    outcome.rearm = rearm
    return ""


def _hit_figures(outcomes):
    figures = {"hits": sum(outcome.counted for outcome in outcomes)}
    notes = []
    for outcome in outcomes:
        if outcome.counted:
            figures[f"td_ns_{outcome.number}"] = outcome.timediff * 1e9
        else:
            notes.append(f"hit {outcome.number} ({outcome.hit.charge * 1e15:g} fC at "
                         f"{outcome.hit.time * 1e9:g} ns) not counted: {outcome.reason}")
    return figures, notes


# Bench figures

def timediff_figures(waves, schedule, drops):
    """Hit count and TimeDIFF of every counted hit, with the smallest drop between neighbouring
    charges when drops is set."""
    outcomes = count_hits(waves, schedule)
    figures, notes = _hit_figures(outcomes)
    if outcomes[0].counted:
        figures["td_ns"] = outcomes[0].timediff * 1e9
    else:
        notes.append("td_ns not printed: the first hit did not count")
    if not drops:
        return figures, notes

    ordered = sorted(outcomes, key=lambda outcome: outcome.hit.charge)
    if len(ordered) < 2:
        raise MeasureError("a TimeDIFF drop needs at least two hits")
    if any(lower.hit.charge == higher.hit.charge for lower, higher in zip(ordered, ordered[1:])):
        raise MeasureError("two hits share a charge, so their order is undefined")
    if all(outcome.counted for outcome in outcomes):
        figures["td_drop_min_ns"] = 1e9 * min(lower.timediff - higher.timediff
                                              for lower, higher in zip(ordered, ordered[1:]))
    else:
        notes.append("td_drop_min_ns not printed: not every hit counted")
    return figures, notes


def hit_figures(waves, schedule):
    """TimeDIFF of every counted hit and the largest shaper move after a clamp release."""
    figures, notes = timediff_figures(waves, schedule, False)
    step, count = release_step(waves, schedule)
    figures["release_step_mv"] = step * 1e3
    figures["release_step_count"] = count
    return figures, notes


def pulse_figures(waves, schedule):
    """TimeDIFF of the last detector hit and of the test pulse after it, the schedule's last
    entry, and the pulse's difference from the hit in % of the hit's TimeDIFF."""
    outcomes = count_hits(waves, schedule)
    figures, notes = _hit_figures(outcomes)
    if len(outcomes) < 2:
        raise MeasureError("a test pulse needs a detector hit before it")
    hit, pulse = outcomes[-2], outcomes[-1]
    if hit.hit.charge != pulse.hit.charge:
        raise MeasureError("the test pulse and the hit before it have different charges")
    if hit.counted and pulse.counted:
        figures["td_hit_ns"] = hit.timediff * 1e9
        figures["td_pulse_ns"] = pulse.timediff * 1e9
        figures["pulse_error_pct"] = 100 * abs(pulse.timediff - hit.timediff) / hit.timediff
    else:
        notes.append("pulse_error_pct not printed: the hit or the test pulse did not count")
    return figures, notes


def release_step(waves, schedule):
    """Return the largest move (V) of shaper_diff from its value at a clamp release, over every
    release in the run, and the number of releases judged."""
    time = waves.time
    clamp = waves.column("clamp")
    ready = waves.column("ready")
    shaper = waves.column("shaper_diff")
    level = schedule.vdd / 2

    # A release is a clamp fall that ready follows before clamp rises again. The first reset after
    # power-on also drops clamp for the compensate phase, which is not a release.
    releases = []
    for fall in crossings(time, clamp, level, rising=False):
        rearm = first_crossing(time, ready, level, start=fall)
        clamped = first_crossing(time, clamp, level, start=fall)
        if rearm is not None and (clamped is None or rearm < clamped):
            releases.append(fall)
    if not releases:
        raise MeasureError("no clamp release is followed by ready, so there is no release to judge")

    largest = 0.0
    for release in releases:
        stop = release + RELEASE_WINDOW
        later = [hit.time for hit in schedule.hits if hit.time > release]
        if later:
            stop = min(stop, later[0])
        if stop > time[-1]:
            raise MeasureError(f"the window after the clamp release at {release * 1e9:.3f} ns runs "
                               f"to {stop * 1e9:.3f} ns, past the end of the waveforms at "
                               f"{time[-1] * 1e9:.3f} ns")

        reference = value_at(time, shaper, release)
        first = bisect.bisect_right(time, release)
        last = bisect.bisect_left(time, stop)
        inside = shaper[first:last] + [value_at(time, shaper, stop)]
        largest = max(largest, max(abs(value - reference) for value in inside))
    return largest, len(releases)


def _only_hit(schedule, bench):
    if len(schedule.hits) != 1:
        raise MeasureError(f"the {bench} bench expects one hit, schedule.txt lists {len(schedule.hits)}")
    return schedule.hits[0]


def ready_figures(waves, schedule):
    """Recovery after the single hit of the ready bench."""
    hit = _only_hit(schedule, "ready")
    time = waves.time
    shaper = waves.column("shaper_diff")
    outcomes = count_hits(waves, schedule)
    figures, notes = _hit_figures(outcomes)

    # pre-hit baseline
    start = hit.time - BASELINE_WINDOW
    if start < time[0]:
        raise MeasureError("waveforms start less than 20 ns before the hit")
    baseline = _mean(time, shaper, start, hit.time)

    # last exit from the band
    first = bisect.bisect_right(time, hit.time)
    outside = [k for k in range(first, len(time)) if abs(shaper[k] - baseline) > SETTLE_BAND]
    if not outside:
        raise MeasureError("the shaper output never left the 2 mV band after the hit")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the shaper output is still outside the 2 mV band at the end of the data")
    edge = baseline + math.copysign(SETTLE_BAND, shaper[last] - baseline)
    settled = _interpolate(time[last], time[last + 1], shaper[last], shaper[last + 1], edge)

    late = hit.time + BASELINE_DELAY
    if late > time[-1]:
        raise MeasureError("waveforms end before 200 ns after the hit")
    error = abs(value_at(time, shaper, late) - baseline)

    if outcomes[0].counted:
        figures["ready_ns"] = (max(outcomes[0].rearm, settled) - hit.time) * 1e9
    else:
        notes.append("ready_ns not printed: the hit did not count")
    figures["baseline_mv"] = error * 1e3
    return figures, notes


def _mean(time, values, start, stop):
    points = [(start, value_at(time, values, start))]
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points += list(zip(time[first:last], values[first:last]))
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def startup_figures(waves, schedule):
    """Bias current after the supply ramp, judged only when the operating point is near its
    sized value and the hit after the ramp counted."""
    _only_hit(schedule, "startup")
    operating = schedule.value("ibias_op")
    late = schedule.value("ibias_late")
    sized = schedule.value("ibias_sized")
    if sized <= 0:
        raise MeasureError("ibias_sized must be positive")
    outcomes = count_hits(waves, schedule)
    figures, notes = _hit_figures(outcomes)

    deviation = operating / sized - 1
    if abs(deviation) > BIAS_TOLERANCE:
        notes.append(f"ibias_ratio not printed: operating-point current {operating:.3g} A is "
                     f"{deviation:+.0%} from its sized {sized:.3g} A")
    elif not outcomes[0].counted:
        notes.append("ibias_ratio not printed: the hit after the ramp did not count")
    else:
        figures["ibias_ratio"] = late / operating
    return figures, notes


def tail_figures(waves, schedule):
    """The tube hit's own measurement and the valid hits that its tail made after it."""
    hit = _only_hit(schedule, "tail")
    time = waves.time
    level = schedule.vdd / 2
    signals = {name: waves.column(name) for name in LOGIC_SIGNALS}
    ready = signals["ready"]
    if not time[0] <= hit.time < time[-1]:
        raise MeasureError(f"the tube hit at {hit.time * 1e9:.3f} ns lies outside the waveforms")
    notes = []

    # The tube's own measurement ends at the first re-arm after ready drops. Every valid edge
    # after that re-arm belongs to a hit that no leading edge made.
    outcome = Outcome(1, hit)
    if value_at(time, ready, hit.time) < level:
        outcome.reason = "ready was low at the tube hit"
        end = hit.time
    else:
        drop = first_crossing(time, ready, level, rising=False, start=hit.time)
        if drop is None:
            outcome.reason = "ready never dropped after the tube hit"
            end = time[-1]
        else:
            end = first_crossing(time, ready, level, start=drop)
            if end is None:
                raise MeasureError(f"ready dropped {(drop - hit.time) * 1e9:.1f} ns after the tube "
                                   "hit and did not rise again, so the tail was never armed")
            outcome.reason = _judge(outcome, time, signals, hit.time, end, level)
    if not outcome.counted:
        notes.append(f"tube hit not counted: {outcome.reason}")

    false_hits = crossings(time, signals["valid"], level, start=end)
    for number, edge in enumerate(false_hits, 1):
        notes.append(f"false hit {number}: valid at {(edge - hit.time) * 1e6:.3f} us after the "
                     f"tube hit{_pulse_note(time, signals['timediff'], level, end, edge)}")

    figures = {"tube_hits": int(outcome.counted), "false_hits": len(false_hits)}
    if outcome.counted:
        figures["tube_td_ns"] = outcome.timediff * 1e9

    # q1 to q2 on the first trip after the re-arm, valid or not, as the margin to the window
    rise1 = first_crossing(time, signals["q1"], level, start=end)
    rearm = None if rise1 is None else first_crossing(time, ready, level, start=rise1)
    rise2 = None if rise1 is None else first_crossing(time, signals["q2"], level, start=rise1,
                                                      stop=math.inf if rearm is None else rearm)
    if rise2 is None:
        notes.append("tail_td_ns not printed: no q1 and q2 after the tube's re-arm")
    else:
        figures["tail_td_ns"] = (rise2 - rise1) * 1e9
    return figures, notes


def _pulse_note(time, timediff, level, start, edge):
    """Width of the last timediff pulse that ended before a valid edge, for the notes."""
    falls = crossings(time, timediff, level, False, start, edge)
    rises = [when for when in crossings(time, timediff, level, True, start, edge)
             if falls and when < falls[-1]]
    if not rises:
        return ""
    return f", TimeDIFF {(falls[-1] - rises[-1]) * 1e9:.2f} ns"


def recovery_figures(waves, schedule):
    """TimeDIFF of a probe hit on a tube's tail against the same charge before the tube hit."""
    if len(schedule.hits) != 3:
        raise MeasureError(f"the recovery bench expects a reference, a tube and a probe hit, "
                           f"schedule.txt lists {len(schedule.hits)}")
    reference, _, probe = schedule.hits
    if reference.charge != probe.charge:
        raise MeasureError(f"the reference hit ({reference.charge * 1e15:g} fC) and the probe hit "
                           f"({probe.charge * 1e15:g} fC) differ in charge")
    outcomes = count_hits(waves, schedule)
    figures, notes = _hit_figures(outcomes)
    first, _, last = outcomes
    if first.counted and last.counted:
        figures["td_reference_ns"] = first.timediff * 1e9
        figures["td_probe_ns"] = last.timediff * 1e9
        figures["td_error_pct"] = 100 * (last.timediff / first.timediff - 1)
    else:
        notes.append("td_error_pct not printed: the reference or the probe hit did not count")
    return figures, notes


# TimeDIFF-referred noise

def timediff_noise(slope1, slope2, noise, dtd_dq, correlation=0.0):
    """Return (TimeDIFF jitter in s, charge noise in C) for an rms noise voltage on an edge with
    the given slopes (V/s) at the two crossings and a TimeDIFF gain dtd_dq (s/C).

    correlation is that of the noise at the two crossing times, 0 for white noise and 1 for
    noise much slower than TimeDIFF.
    """
    if slope1 == 0 or slope2 == 0 or dtd_dq == 0:
        raise MeasureError("slopes and dTD/dQ must be nonzero")
    variance = noise ** 2 * (1 / slope1 ** 2 + 1 / slope2 ** 2
                             - 2 * correlation / (slope1 * slope2))
    jitter = math.sqrt(max(variance, 0.0))
    return jitter, jitter / abs(dtd_dq)


def baseline_shift_error(t, v, thr1, thr2, shift):
    """TimeDIFF change (s) when the edge v(t) moves up by shift, from its first rising crossings."""
    def timediff(offset):
        rise1 = first_crossing(t, v, thr1 - offset)
        rise2 = first_crossing(t, v, thr2 - offset)
        if rise1 is None or rise2 is None:
            raise MeasureError("the edge does not cross both thresholds")
        return rise2 - rise1

    return timediff(shift) - timediff(0.0)


# Post scripts

def _report(folder, measure, *options):
    waves, schedule = read_run(folder)
    figures, notes = measure(waves, schedule, *options)
    for note in notes:
        print(note, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def report_hit(folder):
    _report(folder, hit_figures)


def report_pulse(folder):
    _report(folder, pulse_figures)


def report_tdlow(folder):
    _report(folder, timediff_figures, True)


def report_tdhigh(folder):
    _report(folder, timediff_figures, True)


def report_ready(folder):
    _report(folder, ready_figures)


def report_startup(folder):
    _report(folder, startup_figures)


def report_tail(folder):
    _report(folder, tail_figures)


def report_recovery(folder):
    _report(folder, recovery_figures)
