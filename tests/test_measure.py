"""Measurements of the channel benches on waveforms with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from aquaslope import measure
from aquaslope.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NS = 1e-9
FC = 1e-15
VDD = 1.2
EDGE = 0.2 * NS
SIGNALS = ("q1", "q2", "ready", "timediff", "valid")

# clamp held from 10 ns and released at 40 ns, before ready, with a flat shaper output
POWER_ON_CLAMP = (10 * NS, 40 * NS)
QUIET_RELEASE = {"release_step_mv": 0.0, "release_step_count": 1}


# Synthetic channel

def events(hit_time, timediff):
    """Edges of one well-behaved hit, as toggle times per signal."""
    rise1 = hit_time + 8 * NS
    rise2 = rise1 + timediff
    return {
        "q1": [rise1, rise2 + 40 * NS],
        "q2": [rise2, rise2 + 40 * NS],
        "timediff": [rise1, rise2],
        "ready": [rise1 + 5 * NS, rise2 + 100 * NS],
        "valid": [rise2 + 2 * NS, rise2 + 30 * NS],
    }


def logic(when, toggles):
    # Every edge is a linear ramp centred on its toggle time, so the VDD/2 crossing is exact.
    level = 0.0
    for index, toggle in enumerate(toggles):
        ramp = min(max((when - toggle) / EDGE + 0.5, 0.0), 1.0)
        level += ramp if index % 2 == 0 else -ramp
    return VDD * level


def write_run(folder, hits, edges, end, step=1 * NS, analog=None, extra=(), clamp=POWER_ON_CLAMP):
    """Write waves.txt and schedule.txt for hits [(time, charge)] and per-hit edge dicts.

    clamp lists its own toggle times, or is None to leave its column out.
    """
    toggles = {name: [] for name in SIGNALS}
    toggles["ready"].append(50 * NS)
    for edge in edges:
        for name in SIGNALS:
            toggles[name] += edge.get(name, [])
    for name in SIGNALS:
        toggles[name].sort()
    logic_names = SIGNALS
    if clamp is not None:
        toggles["clamp"] = sorted(clamp)
        logic_names += ("clamp",)
    analog = analog or (lambda when: 0.0)

    grid = {round(k * step, 15) for k in range(int(end / step) + 1)}
    for times in toggles.values():
        for toggle in times:
            grid.update(round(toggle + side * EDGE / 2, 15) for side in (-1, 1))
    grid = sorted(when for when in grid if 0 <= when <= end)

    names = ["time"] + [f"v({name})" for name in logic_names] + ["shaper_diff"]
    lines = ["".join(f" {name:<16}" for name in names)]
    for when in grid:
        row = [when] + [logic(when, toggles[name]) for name in logic_names] + [analog(when)]
        lines.append("".join(f" {value: .8e}" for value in row))
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")

    schedule = [f"vdd {VDD}"] + [f"hit {time:.6e} {charge:.6e}" for time, charge in hits]
    (folder / "schedule.txt").write_text("\n".join(schedule + list(extra)) + "\n")


def run_report(folder, report, capsys):
    report(folder)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, captured.err


def six_hits(folder, timediffs, charges=(4, 6.3, 10, 16, 25, 40), change=None):
    hits = [((200 + 300 * k) * NS, charge * FC) for k, charge in enumerate(charges)]
    edges = [events(time, timediff * NS) for (time, _), timediff in zip(hits, timediffs)]
    if change:
        change(hits, edges)
    write_run(folder, hits, edges, end=hits[-1][0] + 300 * NS)


# Crossings

def test_ramp_crossing_to_a_picosecond():
    time = [0.0, 1.3 * NS, 2.9 * NS, 4.0 * NS, 7.5 * NS]
    values = [0.1 + 0.25e9 * when for when in time]
    expected = (0.6 - 0.1) / 0.25e9
    assert measure.first_crossing(time, values, 0.6) / NS == pytest.approx(expected / NS, abs=1e-3)


def test_falling_edge_is_not_a_rising_crossing():
    time = [k * NS for k in range(6)]
    values = [1.2, 1.2, 0.0, 0.0, 0.9, 1.2]
    falling = measure.crossings(time, values, 0.6, rising=False)
    rising = measure.crossings(time, values, 0.6)
    assert [when / NS for when in falling] == pytest.approx([1.5])
    assert [when / NS for when in rising] == pytest.approx([3 + 0.6 / 0.9])


# TimeDIFF of counted hits

def test_two_hits_with_known_timediff(tmp_path, capsys):
    hits = [(200 * NS, 4 * FC), (500 * NS, 40 * FC)]
    edges = [events(200 * NS, 12.5 * NS), events(500 * NS, 3.25 * NS)]
    write_run(tmp_path, hits, edges, end=800 * NS)
    figures, _ = run_report(tmp_path, measure.report_hit, capsys)
    assert figures["hits"] == 2
    assert figures["td_ns_1"] == pytest.approx(12.5, abs=1e-3)
    assert figures["td_ns_2"] == pytest.approx(3.25, abs=1e-3)
    assert figures["td_ns"] == pytest.approx(12.5, abs=1e-3)
    assert "td_drop_min_ns" not in figures


def test_smallest_drop_first(tmp_path, capsys):
    six_hits(tmp_path, [20, 19.5, 15, 10, 6, 3])
    figures, _ = run_report(tmp_path, measure.report_tdlow, capsys)
    assert figures["hits"] == 6
    assert figures["td_drop_min_ns"] == pytest.approx(0.5, abs=1e-3)


def test_smallest_drop_last(tmp_path, capsys):
    six_hits(tmp_path, [20, 15, 11, 8, 5.5, 5.2])
    figures, _ = run_report(tmp_path, measure.report_tdhigh, capsys)
    assert figures["td_drop_min_ns"] == pytest.approx(0.3, abs=1e-3)
    assert figures["td_ns"] == pytest.approx(20, abs=1e-3)


def test_drop_follows_charge_not_time(tmp_path, capsys):
    six_hits(tmp_path, [3, 6, 10, 15, 19, 20], charges=(40, 25, 16, 10, 6.3, 4))
    figures, _ = run_report(tmp_path, measure.report_tdlow, capsys)
    assert figures["td_drop_min_ns"] == pytest.approx(1.0, abs=1e-3)


def test_rising_timediff_gives_negative_drop(tmp_path, capsys):
    six_hits(tmp_path, [20, 15, 16.5, 10, 6, 3])
    figures, _ = run_report(tmp_path, measure.report_tdlow, capsys)
    assert figures["td_drop_min_ns"] == pytest.approx(-1.5, abs=1e-3)


# Hits that must not count

def test_missing_q2_edge_leaves_drop_unprinted(tmp_path, capsys):
    def drop_q2(hits, edges):
        rise1 = edges[0]["q1"][0]
        edges[0].update(q2=[], timediff=[rise1, rise1 + 80 * NS], valid=[],
                        q1=[rise1, rise1 + 120 * NS], ready=[rise1 + 5 * NS, rise1 + 200 * NS])

    six_hits(tmp_path, [20, 15, 11, 8, 5.5, 3], change=drop_q2)
    figures, notes = run_report(tmp_path, measure.report_tdlow, capsys)
    assert figures["hits"] == 5
    assert "td_drop_min_ns" not in figures
    assert "td_ns_1" not in figures and "td_ns" not in figures
    assert figures["td_ns_2"] == pytest.approx(15, abs=1e-3)
    assert "hit 1" in notes and "q2 did not rise" in notes


def test_late_q2_is_a_timeout(tmp_path, capsys):
    hits = [(200 * NS, 4 * FC)]
    edge = events(200 * NS, 85 * NS)
    edge["timediff"] = [edge["q1"][0], edge["q1"][0] + 80 * NS]
    write_run(tmp_path, hits, [edge], end=500 * NS)
    figures, notes = run_report(tmp_path, measure.report_hit, capsys)
    assert figures == {"hits": 0, **QUIET_RELEASE}
    assert "timeout" in notes


def test_swapped_edges_not_counted(tmp_path, capsys):
    hits = [(200 * NS, 4 * FC)]
    edge = events(200 * NS, 10 * NS)
    edge["q1"], edge["q2"] = edge["q2"], edge["q1"]
    edge["q2"][1] = edge["q1"][1]
    edge["timediff"] = []
    write_run(tmp_path, hits, [edge], end=500 * NS)
    figures, notes = run_report(tmp_path, measure.report_hit, capsys)
    assert figures == {"hits": 0, **QUIET_RELEASE}
    assert "q2 rose before q1" in notes


def test_hit_before_ready_not_counted(tmp_path, capsys):
    hits = [(20 * NS, 40 * FC), (300 * NS, 40 * FC)]
    early = events(20 * NS, 4 * NS)
    early["ready"] = []
    write_run(tmp_path, hits, [early, events(300 * NS, 4 * NS)], end=600 * NS)
    figures, notes = run_report(tmp_path, measure.report_hit, capsys)
    assert figures["hits"] == 1
    assert "td_ns_1" not in figures and "td_ns" not in figures
    assert figures["td_ns_2"] == pytest.approx(4, abs=1e-3)
    assert "ready was low" in notes


def test_pulse_cut_short_with_valid_low_not_counted(tmp_path, capsys):
    edge = events(200 * NS, 10 * NS)
    edge["timediff"] = [edge["q1"][0], edge["q1"][0] + 3 * NS]
    edge["valid"] = []
    write_run(tmp_path, [(200 * NS, 4 * FC)], [edge], end=500 * NS)
    figures, notes = run_report(tmp_path, measure.report_hit, capsys)
    assert figures == {"hits": 0, **QUIET_RELEASE}
    assert "valid stayed low" in notes


def test_pulse_width_off_by_a_nanosecond_not_counted(tmp_path, capsys):
    edge = events(200 * NS, 10 * NS)
    edge["timediff"][1] -= 1 * NS
    write_run(tmp_path, [(200 * NS, 4 * FC)], [edge], end=500 * NS)
    figures, notes = run_report(tmp_path, measure.report_hit, capsys)
    assert figures == {"hits": 0, **QUIET_RELEASE}
    assert "timediff pulse" in notes


def test_no_rearm_before_next_hit(tmp_path, capsys):
    first = events(200 * NS, 10 * NS)
    first["ready"] = [first["ready"][0], 520 * NS]
    hits = [(200 * NS, 4 * FC), (500 * NS, 4 * FC)]
    write_run(tmp_path, hits, [first, events(700 * NS, 10 * NS)], end=1000 * NS)
    figures, notes = run_report(tmp_path, measure.report_hit, capsys)
    assert figures["hits"] == 0
    assert "ready did not rise again" in notes and "ready was low" in notes


# Recovery

HIT = 200 * NS
RESET = HIT + 40 * NS
TAU = 20 * NS


def shaper(offset, amplitude=-50e-3, baseline=4e-3):
    def value(when):
        if when < HIT - 30 * NS:
            return baseline + 0.05
        if when < HIT:
            return baseline
        if when < RESET:
            return baseline + 0.6 * (1 - math.exp(-(when - HIT) / (4 * NS)))
        return baseline + offset + amplitude * math.exp(-(when - RESET) / TAU)
    return value


def ready_run(folder, offset, rearm, end=HIT + 400 * NS):
    edge = events(HIT, 2 * NS)
    edge["ready"] = [edge["ready"][0], HIT + rearm]
    write_run(folder, [(HIT, 100 * FC)], [edge], end=end, step=0.1 * NS, analog=shaper(offset))


def test_ready_follows_settling_exponential(tmp_path, capsys):
    ready_run(tmp_path, 0.0, rearm=60 * NS)
    figures, _ = run_report(tmp_path, measure.report_ready, capsys)
    settled = RESET + TAU * math.log(50 / 2) - HIT
    assert figures["hits"] == 1
    assert figures["ready_ns"] == pytest.approx(settled / NS, abs=1e-3)
    assert figures["baseline_mv"] == pytest.approx(50 * math.exp(-160 / 20), rel=1e-3)


def test_ready_rising_later_than_settling(tmp_path, capsys):
    ready_run(tmp_path, 0.0, rearm=180 * NS)
    figures, _ = run_report(tmp_path, measure.report_ready, capsys)
    assert figures["ready_ns"] == pytest.approx(180, abs=1e-3)


def test_baseline_error_with_settled_offset(tmp_path, capsys):
    ready_run(tmp_path, 1.5e-3, rearm=60 * NS)
    figures, _ = run_report(tmp_path, measure.report_ready, capsys)
    settled = RESET + TAU * math.log(50 / 3.5) - HIT
    assert figures["ready_ns"] == pytest.approx(settled / NS, abs=1e-3)
    assert figures["baseline_mv"] == pytest.approx(1.5 - 50 * math.exp(-8), rel=1e-4)


def test_ready_data_ending_early_raises(tmp_path):
    ready_run(tmp_path, 0.0, rearm=60 * NS, end=HIT + 190 * NS)
    with pytest.raises(MeasureError, match="200 ns"):
        measure.report_ready(tmp_path)


def test_ready_unprinted_when_hit_not_counted(tmp_path, capsys):
    edge = events(HIT, 2 * NS)
    edge["valid"] = []
    write_run(tmp_path, [(HIT, 100 * FC)], [edge], end=HIT + 400 * NS, step=0.1 * NS,
              analog=shaper(0.0))
    figures, notes = run_report(tmp_path, measure.report_ready, capsys)
    assert figures["hits"] == 0 and "ready_ns" not in figures
    assert "baseline_mv" in figures
    assert "ready_ns not printed" in notes


# Clamp release

def kick(release, size, tau=10 * NS):
    """Alpha pulse that starts at the release and peaks at size one tau later."""
    def value(when):
        x = (when - release) / tau
        return size * x * math.exp(1 - x) if x > 0 else 0.0
    return value


def pulse(start, stop, size):
    return lambda when: size if start < when < stop else 0.0


def release_run(folder, releases, moves, hits=(900 * NS,), end=1000 * NS):
    """Clamp held for 20 ns before each release, shaper_diff at 3 mV plus the moves."""
    clamp = [toggle for release in releases for toggle in (release - 20 * NS, release)]
    rearm = {"ready": [toggle for release in releases for toggle in (release - 20 * NS, release + 5 * NS)]}

    def analog(when):
        return 3e-3 + sum(move(when) for move in moves)

    write_run(folder, [(time, 4 * FC) for time in hits], [rearm], end=end, analog=analog, clamp=clamp)
    return measure.release_step(*measure.read_run(folder))


def hit_with_release(folder):
    """One 10 ns hit at 200 ns, its reset released at 313 ns with a 7.5 mV kick."""
    edge = events(200 * NS, 10 * NS)
    release = edge["ready"][1] - 5 * NS
    moves = [pulse(210 * NS, 290 * NS, 0.4), kick(release, 7.5e-3)]

    def analog(when):
        return 3e-3 + sum(move(when) for move in moves)

    write_run(folder, [(200 * NS, 4 * FC)], [edge], end=500 * NS, analog=analog,
              clamp=POWER_ON_CLAMP + (250 * NS, release))


def test_release_step_after_hit(tmp_path, capsys):
    hit_with_release(tmp_path)
    figures, _ = run_report(tmp_path, measure.report_hit, capsys)
    assert figures["hits"] == 1
    assert figures["td_ns_1"] == pytest.approx(10, abs=1e-3)
    assert figures["release_step_count"] == 2
    assert figures["release_step_mv"] == pytest.approx(7.5, abs=1e-6)


@pytest.mark.parametrize("sizes", [(4e-3, 9e-3), (9e-3, 4e-3)])
def test_larger_of_two_releases(tmp_path, sizes):
    releases = (100 * NS, 400 * NS)
    step, count = release_run(tmp_path, releases, [kick(*pair) for pair in zip(releases, sizes)])
    assert count == 2
    assert step / 1e-3 == pytest.approx(9, abs=1e-6)


def test_next_hit_ends_release_window(tmp_path):
    # The data end before the full 150 ns, which is fine because the hit ends the window first.
    moves = [kick(300 * NS, 2e-3), kick(340 * NS, 50e-3)]
    step, count = release_run(tmp_path, [300 * NS], moves, hits=(340 * NS,), end=420 * NS)
    assert count == 1
    assert step / 1e-3 == pytest.approx(2, abs=1e-6)


def test_move_after_window_not_counted(tmp_path):
    moves = [kick(100 * NS, 2e-3), kick(252 * NS, 20e-3)]
    step, count = release_run(tmp_path, [100 * NS], moves)
    assert count == 1
    assert step / 1e-3 == pytest.approx(2, abs=1e-6)


def test_negative_move_counts_by_size(tmp_path):
    releases = (100 * NS, 400 * NS)
    step, _ = release_run(tmp_path, releases, [kick(100 * NS, 2e-3), kick(400 * NS, -6e-3)])
    assert step / 1e-3 == pytest.approx(6, abs=1e-6)


def test_hit_report_without_clamp_raises(tmp_path, capsys):
    write_run(tmp_path, [(200 * NS, 4 * FC)], [events(200 * NS, 10 * NS)], end=500 * NS, clamp=None)
    with pytest.raises(MeasureError, match="v\\(clamp\\)"):
        measure.report_hit(tmp_path)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("clamp", [(), (10 * NS,)])
def test_no_release_raises(tmp_path, clamp):
    write_run(tmp_path, [(200 * NS, 4 * FC)], [events(200 * NS, 10 * NS)], end=500 * NS, clamp=clamp)
    with pytest.raises(MeasureError, match="no release"):
        measure.report_hit(tmp_path)


def test_clamp_drop_without_rearm_is_no_release(tmp_path):
    # clamp drops for the compensate phase of the first reset and rises again before ready
    clamp = (10 * NS, 20 * NS, 25 * NS, 40 * NS)
    kick_in_reset = kick(20 * NS, 30e-3)
    write_run(tmp_path, [(200 * NS, 4 * FC)], [], end=300 * NS, analog=kick_in_reset, clamp=clamp)
    step, count = measure.release_step(*measure.read_run(tmp_path))
    assert count == 1
    assert step / 1e-3 == pytest.approx(30 * 2 * math.exp(-1), abs=0.01)


def test_release_window_past_end_raises(tmp_path):
    with pytest.raises(MeasureError, match="past the end"):
        release_run(tmp_path, [900 * NS], [kick(900 * NS, 2e-3)], hits=(500 * NS,))


def test_garbled_release_waves_raise(tmp_path):
    (tmp_path / "waves.txt").write_text((CASES / "release_waves_garbled.txt").read_text())
    (tmp_path / "schedule.txt").write_text("vdd 1.2\nhit 1e-10 4e-15\n")
    with pytest.raises(MeasureError, match="line 4: '6.0O000000e-01' is not a number"):
        measure.report_hit(tmp_path)


# Start-up

def startup_run(folder, operating, edge=None):
    extra = [f"ibias_op {operating}", "ibias_late 1.02e-05", "ibias_sized 1e-05"]
    write_run(folder, [(1200 * NS, 4 * FC)], [edge or events(1200 * NS, 18 * NS)],
              end=1500 * NS, extra=extra)


def test_startup_ratio(tmp_path, capsys):
    startup_run(tmp_path, 1.2e-5)
    figures, _ = run_report(tmp_path, measure.report_startup, capsys)
    assert figures["hits"] == 1
    assert figures["ibias_ratio"] == pytest.approx(0.85)


@pytest.mark.parametrize("operating", [6.9e-6, 1.31e-5])
def test_startup_ratio_unprinted_off_size(tmp_path, capsys, operating):
    startup_run(tmp_path, operating)
    figures, notes = run_report(tmp_path, measure.report_startup, capsys)
    assert figures["hits"] == 1 and "ibias_ratio" not in figures
    assert "sized" in notes


def test_startup_ratio_unprinted_without_hit(tmp_path, capsys):
    edge = events(1200 * NS, 18 * NS)
    edge.update(q2=[], timediff=[], valid=[])
    startup_run(tmp_path, 1.0e-5, edge)
    figures, notes = run_report(tmp_path, measure.report_startup, capsys)
    assert figures == {"hits": 0}
    assert "did not count" in notes


# Tube tail

def tail_run(folder, waves, schedule="tail_schedule.txt"):
    """Copy a tail case into a run folder; the tube hit is at 100 ns and ready rises at 50 ns."""
    (folder / "waves.txt").write_text((CASES / waves).read_text())
    (folder / "schedule.txt").write_text((CASES / schedule).read_text())


def false_hit_widths(notes):
    return [float(line.split("TimeDIFF ")[1].split()[0])
            for line in notes.splitlines() if line.startswith("false hit")]


def test_tail_without_false_hits(tmp_path, capsys):
    tail_run(tmp_path, "tail_waves_clean.txt")
    figures, notes = run_report(tmp_path, measure.report_tail, capsys)
    assert figures["tube_hits"] == 1 and figures["false_hits"] == 0
    assert figures["tube_td_ns"] == pytest.approx(1.0, abs=1e-3)
    assert "tail_td_ns" not in figures
    assert "false hit" not in notes and "tail_td_ns not printed" in notes


def test_slow_trip_after_the_rearm_is_no_false_hit(tmp_path, capsys):
    # q1 at 400 ns, the timeout drops ready at 422 ns, and q2 follows at 427 ns
    tail_run(tmp_path, "tail_waves_timeout.txt")
    figures, notes = run_report(tmp_path, measure.report_tail, capsys)
    assert figures["tube_hits"] == 1 and figures["false_hits"] == 0
    assert figures["tail_td_ns"] == pytest.approx(27.0, abs=1e-3)
    assert "false hit" not in notes


@pytest.mark.parametrize("waves, widths", [
    ("tail_waves_two_false.txt", [5.0, 20.0]),
    ("tail_waves_false_late_first.txt", [20.0, 5.0]),
])
def test_two_false_hits_in_either_order(tmp_path, capsys, waves, widths):
    tail_run(tmp_path, waves)
    figures, notes = run_report(tmp_path, measure.report_tail, capsys)
    assert figures["tube_hits"] == 1 and figures["false_hits"] == 2
    assert figures["tube_td_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["tail_td_ns"] == pytest.approx(widths[0], abs=1e-3)
    assert false_hit_widths(notes) == pytest.approx(widths, abs=1e-3)


def test_tube_hit_with_swapped_edges_is_missed(tmp_path, capsys):
    tail_run(tmp_path, "tail_waves_swapped.txt")
    figures, notes = run_report(tmp_path, measure.report_tail, capsys)
    assert figures == {"tube_hits": 0, "false_hits": 1, "tail_td_ns": pytest.approx(5.0, abs=1e-3)}
    assert "q2 rose before q1" in notes


def test_valid_after_the_rearm_is_false(tmp_path, capsys):
    # Same tube hit as the clean case, but valid rises 1 ns after ready instead of before it
    tail_run(tmp_path, "tail_waves_valid_after_rearm.txt")
    figures, notes = run_report(tmp_path, measure.report_tail, capsys)
    assert figures == {"tube_hits": 0, "false_hits": 1}
    assert "valid stayed low" in notes


def test_tube_hit_before_ready_is_missed(tmp_path, capsys):
    tail_run(tmp_path, "tail_waves_not_ready.txt")
    figures, notes = run_report(tmp_path, measure.report_tail, capsys)
    assert figures == {"tube_hits": 0, "false_hits": 1, "tail_td_ns": pytest.approx(5.0, abs=1e-3)}
    assert "ready was low" in notes
    assert false_hit_widths(notes) == pytest.approx([5.0], abs=1e-3)


def test_tail_without_rearm_raises(tmp_path, capsys):
    tail_run(tmp_path, "tail_waves_no_rearm.txt")
    with pytest.raises(MeasureError, match="never armed"):
        measure.report_tail(tmp_path)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("waves, schedule, match", [
    ("tail_waves_garbled.txt", "tail_schedule.txt", "line 31: '0,00000000E\\+00' is not a number"),
    ("tail_waves_no_valid.txt", "tail_schedule.txt", "v\\(valid\\)"),
    ("tail_waves_clean.txt", "tail_schedule_two_hits.txt", "expects one hit"),
])
def test_bad_tail_inputs_raise(tmp_path, capsys, waves, schedule, match):
    tail_run(tmp_path, waves, schedule)
    with pytest.raises(MeasureError, match=match):
        measure.report_tail(tmp_path)
    assert capsys.readouterr().out == ""


def test_tail_hit_outside_waves_raises(tmp_path):
    tail_run(tmp_path, "tail_waves_clean.txt")
    (tmp_path / "schedule.txt").write_text("vdd 1.2\nhit 2e-6 40e-15\n")
    with pytest.raises(MeasureError, match="outside the waveforms"):
        measure.report_tail(tmp_path)


def test_post_tail_without_waves_fails(tmp_path):
    (tmp_path / "schedule.txt").write_text((CASES / "tail_schedule.txt").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    for bench in ("tail", "tail_high"):
        result = subprocess.run([sys.executable, "-m", "aquaslope.post", bench], cwd=ROOT,
                                env=environment, capture_output=True, text=True)
        assert result.returncode != 0 and result.stdout == ""
        assert "waves.txt" in result.stderr


# Probe hit on the tail

def recovery_run(folder, reference_td, probe_td, probe_charge=4 * FC):
    hits = [(200 * NS, 4 * FC), (500 * NS, 40 * FC), (1500 * NS, probe_charge)]
    edges = [events(200 * NS, reference_td), events(500 * NS, 1 * NS), events(1500 * NS, probe_td)]
    write_run(folder, hits, edges, end=1800 * NS)


@pytest.mark.parametrize("reference, probe, error", [(6.0, 6.6, 10.0), (6.6, 6.0, -100 / 11)])
def test_probe_error_against_reference(tmp_path, capsys, reference, probe, error):
    recovery_run(tmp_path, reference * NS, probe * NS)
    figures, _ = run_report(tmp_path, measure.report_recovery, capsys)
    assert figures["hits"] == 3
    assert figures["td_reference_ns"] == pytest.approx(reference, abs=1e-3)
    assert figures["td_probe_ns"] == pytest.approx(probe, abs=1e-3)
    assert figures["td_error_pct"] == pytest.approx(error, abs=0.02)


def test_probe_during_dead_time_leaves_error_unprinted(tmp_path, capsys):
    hits = [(200 * NS, 4 * FC), (500 * NS, 40 * FC), (600 * NS, 4 * FC)]
    tube = events(500 * NS, 1 * NS)
    tube["ready"][1] = 900 * NS
    write_run(tmp_path, hits, [events(200 * NS, 6 * NS), tube], end=1200 * NS)
    figures, notes = run_report(tmp_path, measure.report_recovery, capsys)
    assert figures["hits"] == 1 and "td_error_pct" not in figures
    assert "hit 3" in notes and "ready was low" in notes


def test_probe_of_another_charge_raises(tmp_path, capsys):
    recovery_run(tmp_path, 6 * NS, 6 * NS, probe_charge=10 * FC)
    with pytest.raises(MeasureError, match="differ in charge"):
        measure.report_recovery(tmp_path)
    assert capsys.readouterr().out == ""


def test_recovery_with_two_hits_raises(tmp_path):
    tail_run(tmp_path, "tail_waves_clean.txt", "tail_schedule_two_hits.txt")
    with pytest.raises(MeasureError, match="reference, a tube and a probe"):
        measure.report_recovery(tmp_path)


# TimeDIFF-referred noise

def test_baseline_shift_on_exponential_edge():
    amplitude, tau, thr1, thr2, shift = 0.1, 15 * NS, 16e-3, 40e-3, 2e-3
    time = [k * 10e-12 for k in range(6001)]
    edge = [amplitude * (1 - math.exp(-when / tau)) for when in time]
    expected = tau * math.log((amplitude - thr1 + shift) * (amplitude - thr2)
                              / ((amplitude - thr2 + shift) * (amplitude - thr1)))
    assert expected < 0
    error = measure.baseline_shift_error(time, edge, thr1, thr2, shift)
    assert error / NS == pytest.approx(expected / NS, rel=1e-3)


def test_timediff_noise_from_slopes():
    jitter, charge = measure.timediff_noise(10e-3 / NS, 5e-3 / NS, 1e-3, -0.5 * NS / FC)
    assert jitter / NS == pytest.approx(math.sqrt(0.05))
    assert charge / FC == pytest.approx(2 * math.sqrt(0.05))
    jitter, _ = measure.timediff_noise(10e-3 / NS, 5e-3 / NS, 1e-3, -0.5 * NS / FC, correlation=1)
    assert jitter / NS == pytest.approx(0.1)


# Bad input

def test_clean_case_parses():
    waves = measure.parse_waves((CASES / "measure_waves_clean.txt").read_text())
    assert waves.column("shaper_diff")[2] == pytest.approx(6e-3)
    assert waves.value_at("q1", 0.05 * NS) == pytest.approx(0.12)
    schedule = measure.parse_schedule((CASES / "measure_schedule.txt").read_text())
    assert schedule.vdd == 1.2 and [hit.charge for hit in schedule.hits] == [4e-15, 4e-14]
    with pytest.raises(MeasureError, match="ibias_late"):
        schedule.value("ibias_late")


@pytest.mark.parametrize("name, match", [
    ("measure_waves_garbled.txt", "not a number"),
    ("measure_waves_truncated.txt", "values for"),
])
def test_bad_waves_raise(name, match):
    with pytest.raises(MeasureError, match=match):
        measure.parse_waves((CASES / name).read_text())


def test_missing_column_raises(tmp_path):
    (tmp_path / "waves.txt").write_text((CASES / "measure_waves_no_valid.txt").read_text())
    (tmp_path / "schedule.txt").write_text("vdd 1.2\nhit 1e-10 4e-15\n")
    with pytest.raises(MeasureError, match="v\\(valid\\)"):
        measure.report_hit(tmp_path)


def test_missing_and_empty_files_raise(tmp_path, capsys):
    with pytest.raises(MeasureError, match="waves.txt"):
        measure.report_hit(tmp_path)
    (tmp_path / "waves.txt").write_text("\n")
    (tmp_path / "schedule.txt").write_text("vdd 1.2\nhit 1e-10 4e-15\n")
    with pytest.raises(MeasureError, match="empty"):
        measure.report_tdlow(tmp_path)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text, match", [
    ("vdd 1.2\nhit 3e-7 4e-15\nhit 2e-7 4e-14\n", "time order"),
    ("hit 3e-7 4e-15\n", "vdd"),
    ("vdd 1.2\nhit 3e-7 4fC\n", "garbled"),
    ("vdd 1.2\nhit 3e-7\n", "takes 2"),
    ("vdd 1.2\n", "no hit"),
])
def test_bad_schedule_raises(text, match):
    with pytest.raises(MeasureError, match=match):
        measure.parse_schedule(text)


def test_waves_ending_before_last_hit_raise(tmp_path, capsys):
    six_hits(tmp_path, [20, 15, 11, 8, 5.5, 3])
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    (tmp_path / "waves.txt").write_text("\n".join(lines[:len(lines) * 3 // 4]) + "\n")
    with pytest.raises(MeasureError, match="outside the waveforms"):
        measure.report_tdlow(tmp_path)
    assert capsys.readouterr().out == ""


# Post script

def test_post_dispatch(tmp_path):
    six_hits(tmp_path, [20, 15, 11, 8, 5.5, 3])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "aquaslope.post", "tdhigh"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    assert "td_drop_min_ns = 2.5" in result.stdout.splitlines()
    assert "release_step" not in result.stdout

    (tmp_path / "schedule.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "aquaslope.post", "tdhigh"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


def test_post_hit_prints_release_step(tmp_path):
    hit_with_release(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "aquaslope.post", "hit"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "release_step_mv = 7.5" in lines and "release_step_count = 2" in lines


# Test pulse against a detector hit

def pulse_run(folder, timediffs, charges=(10, 10, 10)):
    hits = [((200 + 300 * k) * NS, charge * FC) for k, charge in enumerate(charges)]
    edges = [events(time, timediff * NS) for (time, _), timediff in zip(hits, timediffs)]
    write_run(folder, hits, edges, end=hits[-1][0] + 300 * NS)


def test_pulse_longer_than_hit(tmp_path, capsys):
    pulse_run(tmp_path, (2.0, 2.5, 2.75))
    figures, _ = run_report(tmp_path, measure.report_pulse, capsys)
    assert figures["td_hit_ns"] == pytest.approx(2.5, abs=1e-3)
    assert figures["td_pulse_ns"] == pytest.approx(2.75, abs=1e-3)
    assert figures["pulse_error_pct"] == pytest.approx(10.0, abs=0.05)


def test_pulse_shorter_than_hit(tmp_path, capsys):
    pulse_run(tmp_path, (2.0, 2.5, 2.0))
    figures, _ = run_report(tmp_path, measure.report_pulse, capsys)
    assert figures["pulse_error_pct"] == pytest.approx(20.0, abs=0.05)


def test_missed_pulse_leaves_error_unprinted(tmp_path, capsys):
    hits = [((200 + 300 * k) * NS, 10 * FC) for k in range(3)]
    edges = [events(hits[0][0], 2 * NS), events(hits[1][0], 2.5 * NS), {}]
    write_run(tmp_path, hits, edges, end=hits[-1][0] + 300 * NS)
    figures, notes = run_report(tmp_path, measure.report_pulse, capsys)
    assert "pulse_error_pct" not in figures
    assert "did not count" in notes


def test_pulse_of_another_charge_fails(tmp_path, capsys):
    pulse_run(tmp_path, (2.0, 2.5, 2.5), charges=(10, 10, 20))
    with pytest.raises(MeasureError, match="different charges"):
        measure.report_pulse(tmp_path)


def test_pulse_garbled_schedule_fails(tmp_path):
    pulse_run(tmp_path, (2.0, 2.5, 2.5))
    (tmp_path / "schedule.txt").write_text("vdd 1.2\nhit 2e-7 1x-14\n")
    with pytest.raises(MeasureError):
        measure.report_pulse(tmp_path)
