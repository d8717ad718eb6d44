#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder, the model bench's output and the OTA layout."""

import argparse
import bisect
import csv
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.ticker import FormatStrFormatter, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Run as doc/plots.py, the script does not find the project's package on its own path.
sys.path.insert(0, str(ROOT))
from aquaslope import dnl, measure  # noqa: E402

LIMITS = ROOT / "signoff" / "aquaslope.limits.toml"
GDS = ROOT / "build" / "gds" / "ota.gds"

PLOTS = ("timediff", "calibration", "hit", "loop", "dnl", "layout")
RANGES = {"low": (4, 40), "high": (10, 100)}
CHARGE_TICKS = {"low": (4, 6, 10, 20, 40), "high": (10, 20, 40, 60, 100)}
TIME_TICKS = (0.5, 1, 2, 4, 6, 10, 20)
TARGET_PCT = 4.0

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
CALIBRATION_COLUMNS = ("range", "charge_fc", "timediff_ns", "fitted_ns", "recovered_fc", "error_pct")
LOOP_COLUMNS = ("frequency", "tdb", "tph")
CELL_TITLES = {"ota": "OTA", "ota_shaper": "shaper OTA"}

SIZE = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


class PlotError(RuntimeError):
    """A plot's input is missing or garbled."""


# Readers

def _read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror or error}") from None


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def _csv_rows(path, columns):
    reader = csv.DictReader(_read_text(path).splitlines())
    found = reader.fieldnames or []
    missing = [name for name in columns if name not in found]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)} (found {', '.join(found) or 'nothing'})")
    rows = list(reader)
    for number, row in enumerate(rows, 2):
        if None in row or any(row[name] is None for name in columns):
            raise PlotError(f"{path} line {number} does not have {len(found)} fields")
    return rows


def read_values(path):
    """Rows of a run's spec/values.csv as dicts, with value as a float."""
    rows = _csv_rows(path, VALUE_COLUMNS)
    for number, row in enumerate(rows, 2):
        row["value"] = _number(row["value"], f"{path} line {number}")
    return rows


def value_of(rows, name, where):
    """The value of one row at one place, or None when the run does not hold it."""
    found = [row["value"] for row in rows if row["row"] == name and row["where"] == where]
    if len(found) > 1:
        raise PlotError(f"values.csv holds {len(found)} {name} rows at {where}")
    return found[0] if found else None


def read_calibration(path):
    """Model calibration table as {range: {column: [values in charge order]}}."""
    rows = _csv_rows(path, CALIBRATION_COLUMNS)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    table = {}
    for number, row in enumerate(rows, 2):
        name = row["range"]
        if name not in RANGES:
            raise PlotError(f"{path} line {number}: range {name!r} is neither low nor high")
        values = {column: _number(row[column], f"{path} line {number}, {column}")
                  for column in CALIBRATION_COLUMNS[1:]}
        for column in ("charge_fc", "timediff_ns", "fitted_ns"):
            if values[column] <= 0:
                raise PlotError(f"{path} line {number}: {column} must be positive")
        part = table.setdefault(name, {column: [] for column in CALIBRATION_COLUMNS[1:]})
        for column, value in values.items():
            part[column].append(value)

    for name, part in table.items():
        order = sorted(range(len(part["charge_fc"])), key=part["charge_fc"].__getitem__)
        for column in part:
            part[column] = [part[column][k] for k in order]
    return table


def read_fit(path):
    """Fitted curve of each range from the model's calibration.json."""
    try:
        fits = json.loads(_read_text(path))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path} is not JSON: {error}") from None
    if not isinstance(fits, dict):
        raise PlotError(f"{path} does not hold an object")
    for name in RANGES:
        fit = fits.get(name)
        if not isinstance(fit, dict):
            raise PlotError(f"{path} has no {name} range")
        if not isinstance(fit.get("form"), str) or not fit["form"].strip():
            raise PlotError(f"{path}: the {name} range has no form")
        coefficients = fit.get("coefficients")
        if not isinstance(coefficients, dict) or not coefficients:
            raise PlotError(f"{path}: the {name} range has no coefficients")
        where = f"{path}, {name}"
        fit["coefficients"] = {key: _json_number(value, f"{where} coefficient {key}")
                               for key, value in coefficients.items()}
        fit["worst_error_pct"] = _json_number(fit.get("worst_error_pct"), f"{where} worst_error_pct")
    return fits


def _json_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlotError(f"{where}: {value!r} is not a number")
    return _number(value, where)


def read_columns(path, columns):
    """Named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, read
    by the channel benches' waveform parser."""
    try:
        waves = measure.parse_waves(_read_text(path), str(path))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    table = {waves.names[0]: waves.time, **waves.columns}
    missing = [name for name in columns if name not in table]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)} (found {', '.join(waves.names)})")
    return {name: list(table[name]) for name in columns}


def phase_margin(frequency, gain_db, phase_deg):
    """(crossover in Hz, margin in deg) at the first downward 0 dB crossing, interpolated
    linearly in frequency as ngspice's meas does."""
    for k in range(1, len(frequency)):
        if gain_db[k - 1] >= 0 > gain_db[k]:
            share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
            crossover = frequency[k - 1] + share * (frequency[k] - frequency[k - 1])
            phase = phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
            return crossover, 180 + phase
    raise PlotError("the loop gain never falls through 0 dB")


def netlist_label(path):
    """What a bench simulated, from the cell headers that signoff writes into its cells.spice."""
    cells = re.findall(r"^\* (\w+)(, extracted by .*)?$", _read_text(path), re.M)
    if not cells:
        raise PlotError(f"{path} names no cell")
    extracted = [CELL_TITLES.get(name, name) for name, how in cells if how]
    if not extracted:
        return "schematic"
    label = f"{' and '.join(extracted)} extracted"
    if len(extracted) < len(cells):
        label += ", other blocks schematic"
    return label


def worst_per_code(curves):
    """The value of largest magnitude at each index over equally long curves, with its sign."""
    if not curves or len({len(curve) for curve in curves}) != 1:
        raise PlotError("worst per code needs curves of one length")
    return [max(values, key=abs) for values in zip(*curves)]


def read_limits():
    """Corner names and the calibration limits of the specification."""
    try:
        limits = tomllib.loads(_read_text(LIMITS))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{LIMITS} is not TOML: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = {spec["name"]: spec for spec in limits.get("spec", [])}
    calibration = {}
    for name in RANGES:
        spec = rows.get(f"calibration_{name}")
        if spec is None or "max" not in spec:
            raise PlotError(f"{LIMITS} has no calibration_{name} limit")
        calibration[name] = float(spec["max"])
    if not corners:
        raise PlotError(f"{LIMITS} lists no corner")
    return corners, calibration


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing (no {bench} run at {corner} in this run folder)")
    return folder


# Figures

def _figure(rows=1):
    return plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True)


def _save(figure, out, name, footnote):
    figure.text(0.01, 0.01, footnote, fontsize=7.5, color="0.35", ha="left", va="bottom")
    path = Path(out) / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")
    return path


def _log_ticks(axis, ticks):
    axis.set_ticks(ticks)
    axis.set_major_formatter(FormatStrFormatter("%g"))
    axis.set_minor_formatter(NullFormatter())


def _model_data(run):
    corners, limits = read_limits()
    data = {}
    for corner in corners:
        folder = bench_folder(run, "model", corner)
        data[corner] = (read_calibration(folder / "calibration.csv"), read_fit(folder / "calibration.json"))
    return data, limits


def _model_footnote(data):
    return f"Bench model at {', '.join(data)}. Model."


def _range_part(data, corner, name):
    table = data[corner][0]
    if name not in table:
        raise PlotError(f"the model's calibration.csv at {corner} has no {name} range")
    return table[name]


def plot_timediff(run, out):
    data, _ = _model_data(run)
    paths = []
    for name, (lowest, highest) in RANGES.items():
        figure, axes = _figure()
        handles = []
        times = []
        for corner in data:
            part = _range_part(data, corner, name)
            times += part["timediff_ns"] + part["fitted_ns"]
            colour = COLOURS.get(corner)
            axes.plot(part["charge_fc"], part["fitted_ns"], color=colour, linewidth=1.2)
            axes.plot(part["charge_fc"], part["timediff_ns"], linestyle="none", marker="o", markersize=3,
                      markevery=max(1, len(part["charge_fc"]) // 15), color=colour)
            handles.append(Line2D([], [], color=colour, marker="o", markersize=3, label=corner))
        bottom, top = min(times) / 1.15, max(times) * 1.15
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_xlim(lowest * 0.95, highest * 1.05)
        _log_ticks(axes.xaxis, CHARGE_TICKS[name])
        _log_ticks(axes.yaxis, [tick for tick in TIME_TICKS if bottom <= tick <= top] or TIME_TICKS)
        axes.set_ylim(bottom, top)
        axes.set_xlabel("Charge (fC)")
        axes.set_ylabel("TimeDIFF (ns)")
        axes.set_title(f"TimeDIFF against charge, {name} range", fontsize=10)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(handles=handles, fontsize=8, loc="upper right", title="points model, lines fit",
                    title_fontsize=7.5)
        form = data[next(iter(data))][1][name]["form"]
        axes.text(0.02, 0.04, f"fit: {form}", transform=axes.transAxes, fontsize=7.5)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        paths.append(_save(figure, out, f"timediff_{name}", _model_footnote(data)))
    return paths


def plot_calibration(run, out):
    data, limits = _model_data(run)
    paths = []
    for name, (lowest, highest) in RANGES.items():
        figure, axes = _figure()
        for corner in data:
            part = _range_part(data, corner, name)
            worst = max(abs(value) for value in part["error_pct"])
            axes.plot(part["charge_fc"], part["error_pct"], color=COLOURS.get(corner), linewidth=1.2,
                      marker="o", markersize=2.5, label=f"{corner} (worst {worst:.2f}%)")
        limit = limits[name]
        for sign in (1, -1):
            axes.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=1,
                         label=f"specification, \u00b1{limit:g}%" if sign > 0 else None)
            axes.axhline(sign * TARGET_PCT, color="0.4", linestyle=":", linewidth=1,
                         label=f"design target, \u00b1{TARGET_PCT:g}%" if sign > 0 else None)
        axes.set_xscale("log")
        axes.set_xlim(lowest * 0.95, highest * 1.05)
        _log_ticks(axes.xaxis, CHARGE_TICKS[name])
        axes.set_ylim(-limit * 1.3, limit * 1.3)
        axes.set_xlabel("Charge (fC)")
        axes.set_ylabel("Recovered charge error (%)")
        axes.set_title(f"Calibration error, {name} range, per-corner fitted curve", fontsize=10)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7.5, ncol=2, loc="lower left")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        paths.append(_save(figure, out, f"calibration_{name}", _model_footnote(data)))
    return paths


def plot_hit(run, out):
    folder = bench_folder(run, "hit", "tt")
    label = netlist_label(folder / "cells.spice")
    waves, schedule = measure.read_run(folder)
    outcomes = measure.count_hits(waves, schedule)
    chosen = max(outcomes, key=lambda outcome: outcome.hit.charge)
    if not chosen.counted:
        raise PlotError(f"the {chosen.hit.charge * 1e15:g} fC hit in {folder} did not count: {chosen.reason}")

    start = chosen.hit.time - 15e-9
    stop = min(chosen.rearm + 25e-9, waves.time[-1])
    first = max(0, bisect.bisect_left(waves.time, start) - 1)
    last = bisect.bisect_right(waves.time, stop)
    time = [t * 1e9 for t in waves.time[first:last]]

    panels = [("shaper_diff", "Shaper\n(mV)", 1e3), ("q1", "q1", 1), ("q2", "q2", 1),
              ("timediff", "timediff", 1), ("ready", "ready", 1)]
    figure, axes = plt.subplots(len(panels), 1, figsize=SIZE, dpi=DPI, sharex=True,
                                gridspec_kw={"height_ratios": [3, 1, 1, 1, 1]})
    for panel, (name, title, scale) in zip(axes, panels):
        values = [value * scale for value in waves.column(name)[first:last]]
        panel.plot(time, values, color="tab:blue" if name == "shaper_diff" else "black", linewidth=1)
        panel.set_ylabel(title, rotation=0, ha="right", va="center", fontsize=8.5)
        panel.tick_params(labelsize=8)
        panel.grid(True, alpha=0.3)
        if name != "shaper_diff":
            panel.set_ylim(-0.2 * schedule.vdd, 1.3 * schedule.vdd)
            panel.set_yticks([])

    hit_ns = chosen.hit.time * 1e9
    rearm_ns = chosen.rearm * 1e9
    middle = schedule.vdd / 2
    pulse = measure.first_crossing(waves.time, waves.column("timediff"), middle, start=chosen.hit.time)
    for panel in axes:
        panel.axvline(hit_ns, color="0.5", linestyle=":", linewidth=0.8)
    axes[0].set_title(f"{chosen.hit.charge * 1e15:g} fC hit at {hit_ns:g} ns and its reset, low range",
                      fontsize=10)
    arrow = {"arrowstyle": "->", "linewidth": 0.8}
    axes[3].annotate(f"TimeDIFF {chosen.timediff * 1e9:.2f} ns", xy=(pulse * 1e9 + 1, middle), xytext=(25, 0),
                     textcoords="offset points", fontsize=8, va="center", arrowprops=arrow)
    axes[4].annotate(f"ready {rearm_ns - hit_ns:.1f} ns after the hit", xy=(rearm_ns, middle), xytext=(-25, 0),
                     textcoords="offset points", fontsize=8, va="center", ha="right", arrowprops=arrow)
    axes[-1].set_xlabel("Time (ns)", fontsize=9)
    axes[-1].set_xlim(time[0], time[-1])
    figure.tight_layout(rect=(0, 0.04, 1, 1), h_pad=0.2)
    return [_save(figure, out, "hit", f"Bench hit at tt. {label}.")]


def plot_loop(run, out):
    folder = bench_folder(run, "loop", "tt")
    label = netlist_label(folder / "cells.spice")
    loops = [("amplifying, low range", read_columns(folder / "loop_amp_low.txt", LOOP_COLUMNS), "tab:blue"),
             ("reset", read_columns(folder / "loop_reset.txt", LOOP_COLUMNS), "tab:red")]
    margins = [phase_margin(table["frequency"], table["tdb"], table["tph"]) for _, table, _ in loops]

    # A loop file left from another run would show another margin than the run's pm_reset row.
    values = Path(run) / "spec" / "values.csv"
    recorded = value_of(read_values(values), "pm_reset", "tt")
    if recorded is None:
        raise PlotError(f"{values} has no pm_reset row at tt to check the loop files against")
    if abs(recorded - margins[1][1]) > 0.2:
        raise PlotError(f"reset margin of {margins[1][1]:.2f} deg from loop_reset.txt against "
                        f"{recorded:.2f} deg in {values}")

    figure, (gain, phase) = _figure(2)
    for (name, table, colour), (crossover, margin) in zip(loops, margins):
        frequency = table["frequency"]
        gain.semilogx(frequency, table["tdb"], color=colour, linewidth=1.2,
                      label=f"{name}: {crossover / 1e6:.1f} MHz, margin {margin:.1f} deg")
        phase.semilogx(frequency, table["tph"], color=colour, linewidth=1.2)
        gain.plot(crossover, 0, marker="o", markersize=4, color=colour)
        phase.plot(crossover, margin - 180, marker="o", markersize=4, color=colour)
    gain.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)", fontsize=9)
    phase.set_ylabel("Phase (deg)", fontsize=9)
    phase.set_xlabel("Frequency (Hz)", fontsize=9)
    phase.set_ylim(-270, 10)
    phase.set_yticks([-270, -180, -90, 0])
    gain.set_title("Preamplifier differential loop at tt", fontsize=10)
    gain.legend(fontsize=8, loc="lower left")
    for panel in (gain, phase):
        panel.grid(True, which="both", alpha=0.3)
        panel.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return [_save(figure, out, "loop", f"Bench loop at tt. {label}.")]


def _dnl_folders(run):
    parent = Path(run) / "spec" / "dnl"
    folders = sorted(path for path in parent.glob("*") if path.is_dir()) if parent.is_dir() else []
    if not folders:
        raise PlotError(f"{parent} holds no dnl run")
    samples = [path for path in folders if re.fullmatch(r"\w+_sample_\d+", path.name)]
    if samples:
        return sorted(samples, key=lambda path: int(path.name.rsplit("_", 1)[1])), True
    return folders, False


def plot_dnl(run, out):
    folders, mismatch = _dnl_folders(run)
    label = netlist_label(folders[0] / "cells.spice")
    curves = []
    worst = []
    for folder in folders:
        path = folder / dnl.FILE
        first, second = dnl.parse(_read_text(path))
        curves.append((dnl.linearity(first)[1], dnl.linearity(second)[1]))
        worst.append(dnl.figures(first, second)["dnl_lsb"])
    codes = list(range(1, dnl.CODES))

    figure, axes = _figure(2)
    for selector, panel in enumerate(axes):
        for curve in curves:
            panel.plot(codes, curve[selector], color="0.6" if mismatch else None,
                       linewidth=0.4 if mismatch else 1, alpha=0.6 if mismatch else 1)
        if mismatch:
            extreme = worst_per_code([curve[selector] for curve in curves])
            panel.plot(codes, extreme, color="tab:red", linewidth=1, label="worst sample at each code")
            panel.legend(fontsize=7.5, loc="upper left")
        panel.axhline(0, color="0.3", linewidth=0.6)
        panel.set_ylabel(f"DNL, THR{selector + 1}\nselector (LSB)", fontsize=8.5)
        panel.grid(True, alpha=0.3)
        panel.tick_params(labelsize=8)
    axes[-1].set_xlabel("Code", fontsize=9)
    axes[-1].set_xlim(0, dnl.CODES)
    axes[-1].set_xticks(range(0, dnl.CODES + 1, 32))

    if mismatch:
        spread = 3 * statistics.stdev(worst) if len(worst) > 1 else 0.0
        axes[0].set_title(f"Threshold DAC DNL, worst code {statistics.mean(worst) + spread:.3f} LSB "
                          f"(mean + 3 sigma of {len(folders)} samples)", fontsize=9.5)
        corner = folders[0].name.split("_sample_")[0]
        footnote = (f"Bench dnl at {corner}, {len(folders)} mismatch samples (thin grey), "
                    f"worst sample at each code in red. {label.capitalize()}.")
    else:
        names = ", ".join(folder.name for folder in folders)
        for panel in axes:
            panel.legend([folder.name for folder in folders], fontsize=7.5, loc="upper left")
        axes[0].set_title(f"Threshold DAC DNL without mismatch, worst code {max(worst):.3f} LSB", fontsize=10)
        footnote = f"Bench dnl at {names}, no mismatch samples. {label.capitalize()}."
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return [_save(figure, out, "dnl", footnote)]


def plot_layout(run, out):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not GDS.is_file():
        raise PlotError(f"{GDS} is missing, run make layout first")
    if shutil.which(python) is None:
        raise PlotError(f"no Python at {python} for the klayout module (set PYTHON_EXE)")
    target = Path(out) / "ota_layout.png"
    result = subprocess.run([python, str(ROOT / "layout" / "picture.py"), str(GDS), str(target)],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise PlotError(f"layout/picture.py failed under {python}:\n{result.stderr.strip()}")
    print(f"wrote {target}")
    return [target]


MAKERS = {"timediff": plot_timediff, "calibration": plot_calibration, "hit": plot_hit,
          "loop": plot_loop, "dnl": plot_dnl, "layout": plot_layout}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run folder.")
    parser.add_argument("run", type=Path, help="run folder, for example build/signoff/aquaslope")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    parser.add_argument("--only", help=f"plots to make, with commas between them ({', '.join(PLOTS)})")
    options = parser.parse_args(arguments)

    chosen = list(PLOTS)
    if options.only:
        chosen = [name.strip() for name in options.only.split(",") if name.strip()]
        unknown = [name for name in chosen if name not in MAKERS]
        if unknown or not chosen:
            parser.error(f"unknown plot {', '.join(unknown) or '(none given)'}; choose from {', '.join(PLOTS)}")
    if not (options.run / "spec").is_dir():
        print(f"plots: {options.run} is not a run folder (it has no spec/)", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)

    # Every chosen plot is tried, so that one run names every missing input.
    failed = []
    for name in chosen:
        try:
            MAKERS[name](options.run, options.out)
        except (PlotError, measure.MeasureError, dnl.DnlError) as error:
            failed.append(name)
            print(f"plots: {name} not made: {error}", file=sys.stderr)
    if failed:
        print(f"plots: {len(failed)} of {len(chosen)} not made ({', '.join(failed)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
