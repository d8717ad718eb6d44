"""Channel model: CSA, shaper and comparators from block runs at one corner, and the calibration fit."""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from aquaslope import measure

ROOT = Path(__file__).resolve().parents[1]
DECK_TIMEOUT_S = 600
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

DETECTOR_R = 50.0
DETECTOR_C = 20e-12
PULSE_RISE = 1e-9
PULSE_FALL = 4e-9

RANGES = {"low": (4e-15, 40e-15), "high": (10e-15, 100e-15)}
CHARGES_PER_RANGE = 121
AGREEMENT_RANGE, AGREEMENT_CHARGE = "high", 20e-15
AGREEMENT_CORNER = "tt"

CLOSED_LOOP_FIT_HZ = 100e6
TIME_STEP = 5e-12
TIME_SPAN = 120e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
# An operating point from ngspice's transient fallback gives no figure, so it fails the run too.
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                         r"no such vector|unable to open|transient op", re.I | re.M)


class ModelError(RuntimeError):
    """A block run failed, or its output is missing or garbled."""


# Running block decks

def flatten(path, root=ROOT, seen=()):
    """Deck text with every $ROOT include read in, its title line and .end dropped."""
    path = Path(path)
    if path in seen:
        raise ModelError(f"{path} includes itself")
    lines = path.read_text().replace("$ROOT", str(root)).splitlines()
    if not seen:
        lines = lines[1:]
    out = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and match[1].startswith(str(root)):
            out.extend(flatten(match[1], root, (*seen, path)).splitlines())
        elif line.strip().lower() != ".end":
            out.append(line)
    return "\n".join(out)


def run_deck(name, folder, header, netlist, params=None):
    """Run benches/NAME.sp at the corner in folder and return ngspice's output."""
    source = ROOT / "benches" / f"{name}.sp"
    title = source.read_text().splitlines()[0]
    body = flatten(source)

    # ngspice lowers the case of paths in model parameters, so the logic is linked in here
    if "build/sequencer.vvp" in body:
        image = ROOT / "build" / "sequencer.vvp"
        if not image.exists():
            raise ModelError(f"{image} is missing; run make rtl")
        link = folder / "sequencer.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(image)
        body = body.replace(str(image), "./sequencer.vvp")

    lines = [title, f".include {os.path.relpath(header, folder)}", f".include {os.path.relpath(netlist, folder)}",
             f".include {STDCELLS}" if "sg13g2_buf" in body else ""]
    lines += [f".param {key}={value!r}" for key, value in (params or {}).items()]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines + [body, ".end", ""]))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=DECK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name} ran past {DECK_TIMEOUT_S} s") from None
    except FileNotFoundError:
        raise ModelError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    kept = "\n".join(line for line in text.splitlines() if "redefinition of .subckt" not in line)
    if done.returncode != 0 or SPICE_ERROR.search(kept):
        found = SPICE_ERROR.search(kept)
        raise ModelError(f"{name} failed (exit {done.returncode}"
                         + (f", '{found[0].strip()}'" if found else "") + f"), see {folder / name}.log")
    return text


def printed(text, names):
    """Values of the named 'name = number' lines; each must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise ModelError(f"{match[1]} printed twice")
            found[match[1]] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise ModelError(f"not printed: {', '.join(missing)}")
    if bad := [name for name, value in found.items() if not math.isfinite(value)]:
        raise ModelError(f"not finite: {', '.join(bad)}")
    return found


def read_table(path, columns):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as arrays, by name, read by the
    same parser as the channel benches' waveforms."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    try:
        waves = measure.parse_waves(path.read_text(), str(path))
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None
    table = {waves.names[0]: waves.time, **waves.columns}
    if missing := [name for name in columns if name not in table]:
        raise ModelError(f"{path} has no column {', '.join(missing)} (found {' '.join(waves.names)})")
    return {name: np.array(table[name]) for name in columns}


# Blocks

@dataclass
class Csa:
    """Preamplifier in one range: the OTA's gain a0 and own input capacitance cin, the feedback
    capacitance cf, and the closed-loop rise 1 / (1 + rise1 s + rise2 s^2) fitted to the CSA's
    own response."""
    a0: float
    cin: float
    cf: float
    rise1: float
    rise2: float

    @property
    def charge_gain(self):
        """Output step per unit charge, V/C, with the finite gain."""
        return 1 / (self.cf + (self.cf + DETECTOR_C + self.cin) / self.a0)

    @property
    def natural_frequency(self):
        return 1 / (2 * math.pi * math.sqrt(self.rise2))

    @property
    def damping(self):
        return self.rise1 / (2 * math.sqrt(self.rise2))


@dataclass
class Shaper:
    gain: float
    tau1: float
    tau2: float


@dataclass
class Comparator:
    """Trip level referred to the shaper's differential output, and the delay on a ramp of
    slope s (V/s) past that level: t0 + k / sqrt(s)."""
    level: float
    t0: float
    k: float

    def delay(self, slope):
        return self.t0 + self.k / math.sqrt(slope)


def fit_second_order(frequency, response, highest):
    """(a, b) of 1 / (1 + a s + b s^2) fitted to a response normalised to 1 at low frequency,
    up to the highest frequency, by linear least squares on its inverse."""
    s = 2j * math.pi * frequency
    used = frequency <= highest
    if np.count_nonzero(used) < 3:
        raise ModelError(f"too few points below {highest:.3g} Hz for a second-order fit")
    inverse = 1 / response[used] - 1
    matrix = np.column_stack([s[used], s[used] ** 2])
    matrix = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([inverse.real, inverse.imag])
    (first, second), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return float(first), float(second)


def fit_csa(frequency, ota_gain, input_admittance, feedback_admittance, output):
    """Csa of one range from the chain sweep: output is the CSA's differential output per
    ampere of detector current."""
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * frequency
    a0 = float(abs(ota_gain[0]))
    if a0 < 100:
        raise ModelError(f"OTA gain of {a0:.3g} at {frequency[0]:.3g} Hz is too low")
    near = (frequency >= 0.3e6) & (frequency <= 3e6)
    if np.count_nonzero(near) < 2:
        raise ModelError("the chain sweep has no points between 0.3 and 3 MHz")
    cin = float(np.median(input_admittance.imag[near] / omega[near]))
    cf = float(np.median(np.abs(feedback_admittance.imag[near]) / omega[near]))
    if cin <= 0 or cf <= 0:
        raise ModelError(f"input capacitance {cin:.3g} F or feedback capacitance {cf:.3g} F is not positive")

    # closed loop, with the detector's own pole taken out
    normalised = output * s * (1 + s * DETECTOR_R * DETECTOR_C)
    normalised = normalised / normalised[0]
    rise1, rise2 = fit_second_order(frequency, normalised, CLOSED_LOOP_FIT_HZ)
    if rise1 <= 0 or rise2 <= 0:
        raise ModelError(f"the CSA's closed loop fits no stable rise ({rise1:.3g} s, {rise2:.3g} s2)")
    return Csa(a0, cin, cf, rise1, rise2)


def fit_shaper(frequency, ratio):
    """Gain and two time constants of G / ((1 + s tau1)(1 + s tau2)) fitted to the shaper's
    output over its input, up to three times its first pole."""
    gain = abs(ratio[0])
    pole = frequency[np.argmin(np.abs(np.abs(ratio) - gain / math.sqrt(2)))]
    total, product = fit_second_order(frequency, ratio / ratio[0], 3 * pole)
    discriminant = total ** 2 - 4 * product
    if total <= 0 or product < 0 or discriminant < 0:
        raise ModelError(f"the shaper fit gives no two real poles (sum {total:.3g} s, product {product:.3g} s2)")
    root = math.sqrt(discriminant)
    return gain, (total + root) / 2, (total - root) / 2


def fit_comparator(time, ramp, clamp, trip, vdd):
    """Trip level, t0 and k of one comparator from its ramp episodes."""
    released = clamp < vdd / 2
    edges = np.flatnonzero(np.diff(released.astype(int)))
    if released[0] or len(edges) % 2:
        raise ModelError("the comparator run has an unbalanced clamp pattern")
    rows = []
    for start, stop in zip(edges[::2] + 1, edges[1::2] + 1):
        window = slice(start, stop)
        top = ramp[window].max()
        linear = (ramp[window] > 0.15 * top) & (ramp[window] < 0.85 * top)
        if np.count_nonzero(linear) < 5:
            raise ModelError("a ramp episode has too few points")
        slope, offset = np.polyfit(time[window][linear], ramp[window][linear], 1)
        if slope <= 0:
            raise ModelError("a ramp episode does not rise")
        rise = measure.first_crossing(time[window], trip[window], vdd / 2)
        if rise is None:
            raise ModelError(f"the comparator did not trip on the {slope * 1e-6:.3g} V/us ramp")
        rows.append((slope, rise + offset / slope))
    if len(rows) < 4:
        raise ModelError(f"{len(rows)} ramp episodes, at least 4 needed")
    slopes, delays = np.array(rows).T
    matrix = np.column_stack([1 / slopes, np.ones_like(slopes), 1 / np.sqrt(slopes)])
    (level, t0, k), *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    residual = float(np.max(np.abs(matrix @ [level, t0, k] - delays)))
    return Comparator(float(level), float(t0), float(k)), residual


# Channel response

def unit_response(csa, shaper, time):
    """Shaper differential output per coulomb of a detector pulse (1 ns rise, 4 ns fall)."""
    gain = csa.charge_gain * shaper.gain
    denominator = np.polymul([1, 0], [csa.rise2, csa.rise1, 1])
    for tau in (DETECTOR_R * DETECTOR_C, shaper.tau1, shaper.tau2):
        denominator = np.polymul(denominator, [tau, 1])
    poles = np.roots(denominator)
    derivative = np.polyder(denominator)
    impulse = np.zeros_like(time, dtype=complex)
    for pole in poles:
        impulse += gain / np.polyval(derivative, pole) * np.exp(pole * time)
    impulse = impulse.real

    # detector current of unit charge
    current = np.interp(time, [0, PULSE_RISE, PULSE_RISE + PULSE_FALL], [0, 2 / (PULSE_RISE + PULSE_FALL), 0], right=0)
    return np.convolve(impulse, current)[:len(time)] * (time[1] - time[0])


@dataclass
class Edge:
    time1: float
    time2: float
    slope1: float
    slope2: float

    @property
    def timediff(self):
        return self.time2 - self.time1


def edge(response, time, charge, comparators):
    """Trip times and slopes of both comparators for one charge, or None if one never trips or
    they trip out of order, which gives no timediff pulse."""
    wave = charge * response
    slope = np.gradient(wave, time)
    trips = []
    for comparator in comparators:
        crossing = measure.first_crossing(time, wave, comparator.level)
        if crossing is None:
            return None
        rate = float(np.interp(crossing, time, slope))
        if rate <= 0:
            return None
        trips.append((crossing + comparator.delay(rate), rate))
    if trips[1][0] <= trips[0][0]:
        return None
    return Edge(trips[0][0], trips[1][0], trips[0][1], trips[1][1])


# Calibration curves

def _inverse(charge, k):
    return k / charge


def _inverse_offset(charge, k, q0, t0):
    return k / (charge - q0) + t0


def _logarithm(charge, tau, q1, q2, t0):
    return tau * np.log((charge - q1) / (charge - q2)) + t0


FORMS = {
    "inverse": ("TD = k / Q", ("k",)),
    "inverse_offset": ("TD = k / (Q - q0) + t0", ("k", "q0", "t0")),
    "logarithm": ("TD = tau ln((Q - q1) / (Q - q2)) + t0", ("tau", "q1", "q2", "t0")),
}


def curve(form, charge, coefficients):
    function = {"inverse": _inverse, "inverse_offset": _inverse_offset, "logarithm": _logarithm}[form]
    return function(np.asarray(charge, dtype=float), *coefficients)


def invert(form, timediff, coefficients):
    """Charge that the curve gives for a TimeDIFF, or nan outside the curve."""
    timediff = np.asarray(timediff, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        if form == "inverse":
            (k,) = coefficients
            charge = k / timediff
        elif form == "inverse_offset":
            k, q0, t0 = coefficients
            charge = np.where(timediff > t0, q0 + k / (timediff - t0), np.nan)
        elif form == "logarithm":
            tau, q1, q2, t0 = coefficients
            ratio = np.exp((timediff - t0) / tau)
            charge = np.where(ratio > 1, (q1 - ratio * q2) / (1 - ratio), np.nan)
        else:
            raise ModelError(f"unknown curve form {form}")
    return charge


def _simplex(cost, start, scale, iterations=3000):
    """Nelder-Mead minimum of cost from start, with initial steps scale."""
    points = [np.array(start, dtype=float)]
    for index, step in enumerate(scale):
        point = np.array(start, dtype=float)
        point[index] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points, values = [points[i] for i in order], [values[i] for i in order]
        if abs(values[-1] - values[0]) <= 1e-14 * (abs(values[0]) + 1e-30):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [cost(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit(form, charge, timediff):
    """Coefficients of one curve form. A least-squares fit in ln TimeDIFF, each point weighted by
    how little TimeDIFF moves with charge there, is refined to the smallest worst error of the
    charge that the inverted curve gives back."""
    charge, timediff = np.asarray(charge, dtype=float), np.asarray(timediff, dtype=float)
    if len(charge) < 5 or len(charge) != len(timediff):
        raise ModelError("a calibration fit needs at least 5 pairs of equal length")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(timediff))):
        raise ModelError("a calibration fit needs finite charges and TimeDIFFs")
    if np.any(timediff <= 0) or np.any(charge <= 0):
        raise ModelError("a calibration fit needs positive charges and TimeDIFFs")
    order = np.argsort(charge)
    charge, timediff = charge[order], timediff[order]
    target = np.log(timediff)
    elasticity = np.abs(np.gradient(target, np.log(charge)))
    if np.any(elasticity == 0):
        raise ModelError("TimeDIFF does not move with charge somewhere in the range")
    scale_q, scale_t = float(np.min(charge)), float(np.min(timediff))

    if form == "inverse":
        return (float(np.exp(np.average(target + np.log(charge), weights=elasticity ** 2))),)
    if form == "inverse_offset":
        start, step = [float(np.median(timediff * charge)) / (scale_q * scale_t), 0.0, 0.0], [0.2, 0.1, 0.1]
        scales = (scale_q * scale_t, scale_q, scale_t)
    elif form == "logarithm":
        start, step = [10.0, 0.3, 0.6, 0.0], [1.0, 0.1, 0.1, 0.1]
        scales = (scale_t, scale_q, scale_q, scale_t)
    else:
        raise ModelError(f"unknown curve form {form}")

    def unscale(normalised):
        return tuple(float(x * s) for x, s in zip(normalised, scales))

    def squares(normalised):
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            model = curve(form, charge, unscale(normalised))
            if not np.all(np.isfinite(model)) or np.any(model <= 0):
                return 1e30
            return float(np.sum(((np.log(model) - target) / elasticity) ** 2))

    def worst(normalised):
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            back = invert(form, timediff, unscale(normalised))
            error = np.abs(back - charge) / charge
        return float(np.max(error)) if np.all(np.isfinite(error)) else 1e30

    best, value = _simplex(squares, start, step)
    for _ in range(3):
        best, value = _simplex(squares, best, [0.05 * max(abs(x), 0.1) for x in best])
    if value >= 1e30:
        raise ModelError(f"the {form} fit found no curve through the points")
    refined, error = best, worst(best)
    for _ in range(4):
        candidate, candidate_error = _simplex(worst, refined, [0.02 * max(abs(x), 0.1) for x in refined])
        if candidate_error < error:
            refined, error = candidate, candidate_error
    return unscale(refined)


def recovered_error(form, coefficients, charge, timediff):
    """Relative error of the recovered charge at each point; 1 (100%) where none is recovered."""
    recovered = invert(form, timediff, coefficients)
    error = np.abs(recovered - charge) / charge
    return np.where(np.isfinite(error), error, 1.0), recovered


def calibrate(charge, timediff):
    """Best curve over the forms, by worst recovered-charge error: (form, coefficients, errors,
    recovered). Charges without a TimeDIFF (nan) count as unrecovered."""
    charge, timediff = np.asarray(charge, dtype=float), np.asarray(timediff, dtype=float)
    measured = np.isfinite(timediff)
    if np.count_nonzero(measured) < 5:
        raise ModelError("fewer than 5 charges gave a TimeDIFF")
    best = None
    for form in FORMS:
        try:
            coefficients = fit(form, charge[measured], timediff[measured])
        except ModelError:
            continue
        errors, recovered = recovered_error(form, coefficients, charge, np.where(measured, timediff, np.nan))
        if best is None or errors.max() < best[2].max():
            best = (form, coefficients, errors, recovered)
    if best is None:
        raise ModelError("no curve form fits")
    return best


# Noise referred through TimeDIFF

def autocorrelation(frequency, density, lag):
    """R(lag) in V^2 of noise with the one-sided density (V/sqrt(Hz)) at the frequencies."""
    weights = density ** 2 * np.cos(2 * math.pi * frequency * lag)
    return float(np.trapezoid(weights, frequency))


def charge_noise(frequency, density, response, time, charge, comparators, step=0.02):
    """Charge noise (C) that TimeDIFF delivers at one charge."""
    here = edge(response, time, charge, comparators)
    lower = edge(response, time, charge * (1 - step), comparators)
    upper = edge(response, time, charge * (1 + step), comparators)
    if None in (here, lower, upper):
        raise ModelError(f"no TimeDIFF near {charge * 1e15:g} fC for the noise estimate")
    gain = (upper.timediff - lower.timediff) / (2 * step * charge)
    variance = autocorrelation(frequency, density, 0)
    correlation = autocorrelation(frequency, density, here.timediff) / variance
    _, noise = measure.timediff_noise(here.slope1, here.slope2, math.sqrt(variance), gain, correlation)
    return noise


# Bench

def block_parameters(folder, header, netlist, vdd):
    text = run_deck("model_dac", folder, header, netlist)
    taps = printed(text, ("ref_v", "tap1_mv", "tap2_mv"))

    run_deck("model_comparator", folder, header, netlist,
             {"tap1": taps["tap1_mv"] * 1e-3, "tap2": taps["tap2_mv"] * 1e-3, "ref_level": taps["ref_v"]})
    table = read_table(folder / "comparator.txt", ("time", "ramp_diff", "v(clamp)", "v(q1)", "v(q2)"))
    comparators, residuals = [], []
    for name in ("v(q1)", "v(q2)"):
        comparator, residual = fit_comparator(table["time"], table["ramp_diff"], table["v(clamp)"], table[name], vdd)
        comparators.append(comparator)
        residuals.append(residual)

    run_deck("model_feedback", folder, header, netlist)
    run_deck("model_csa", folder, header, netlist)
    blocks = {}
    for name in RANGES:
        chain = read_table(folder / f"chain_{name}.txt", ("frequency", "ota_re", "ota_im", "input_re", "input_im",
                                                          "csa_re", "csa_im", "shaper_re", "shaper_im"))
        feedback = read_table(folder / f"feedback_{name}.txt", ("frequency", "feedback_re", "feedback_im"))
        if not np.array_equal(feedback["frequency"], chain["frequency"]):
            raise ModelError("the feedback and chain sweeps have different frequencies")
        frequency = chain["frequency"]
        omega = 2 * math.pi * frequency
        csa_out = chain["csa_re"] + 1j * chain["csa_im"]
        shaper_out = chain["shaper_re"] + 1j * chain["shaper_im"]
        csa = fit_csa(frequency, chain["ota_re"] + 1j * chain["ota_im"], chain["input_re"] + 1j * chain["input_im"],
                      feedback["feedback_re"] + 1j * feedback["feedback_im"], csa_out)
        gain, tau1, tau2 = fit_shaper(frequency, shaper_out / csa_out)
        low = frequency <= 1e5
        measured_gain = float(np.median(1 / np.abs(csa_out[low] * 1j * omega[low])))
        noise = read_table(folder / f"noise_{name}.txt", ("frequency", "onoise_spectrum"))
        blocks[name] = {"csa": csa, "shaper": Shaper(gain, tau1, tau2),
                        "csa_gain_measured": 1 / measured_gain, "noise": noise}
    return taps, comparators, residuals, blocks


def transistor_timediff(folder, header, netlist, vdd):
    """TimeDIFF of the 20 fC high-range hit that follows the second ready, on transistors, or
    None when ready does not rise exactly twice or that hit does not trip q1 and then q2."""
    run_deck("model_channel", folder, header, netlist)
    table = read_table(folder / "channel.txt", ("time", "v(q1)", "v(q2)", "v(ready)", "v(timediff)"))
    time = table["time"]
    ready = measure.crossings(time, table["v(ready)"], vdd / 2)
    if len(ready) != 2:
        print(f"model_channel: ready rose {len(ready)} times, expected 2 (power-up and the first hit's reset)",
              file=sys.stderr)
        return None
    rise1 = measure.first_crossing(time, table["v(q1)"], vdd / 2, start=ready[1])
    rise2 = measure.first_crossing(time, table["v(q2)"], vdd / 2, start=ready[1])
    if rise1 is None or rise2 is None or rise2 <= rise1:
        return None
    return rise2 - rise1


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: needs the SIGNOFF_ variables of a command bench ({error})", file=sys.stderr)
        return 1
    try:
        figures, notes = run(folder, header, netlist, corner, vdd)
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def run(folder, header, netlist, corner, vdd):
    if not STDCELLS.exists():
        raise ModelError(f"{STDCELLS} is missing")
    taps, comparators, residuals, blocks = block_parameters(folder, header, netlist, vdd)
    time = np.arange(0, TIME_SPAN, TIME_STEP)
    figures, notes, rows, summary = {}, [], [], {}

    figures["tap1_mv"], figures["tap2_mv"] = taps["tap1_mv"], taps["tap2_mv"]
    for number, (comparator, residual) in enumerate(zip(comparators, residuals), 1):
        figures[f"comparator{number}_level_mv"] = comparator.level * 1e3
        figures[f"comparator{number}_offset_mv"] = comparator.level * 1e3 - taps[f"tap{number}_mv"]
        figures[f"comparator{number}_t0_ns"] = comparator.t0 * 1e9
        figures[f"comparator{number}_delay_10mv_per_ns"] = comparator.delay(1e7) * 1e9
        figures[f"comparator{number}_fit_ps"] = residual * 1e12

    for name, (low, high) in RANGES.items():
        csa, shaper = blocks[name]["csa"], blocks[name]["shaper"]
        figures[f"a0_{name}_db"] = 20 * math.log10(csa.a0)
        figures[f"cin_{name}_ff"] = csa.cin * 1e15
        figures[f"cf_{name}_ff"] = csa.cf * 1e15
        figures[f"csa_rise_{name}_ns"] = csa.rise1 * 1e9
        figures[f"csa_closed_loop_{name}_mhz"] = csa.natural_frequency * 1e-6
        figures[f"csa_damping_{name}"] = csa.damping
        figures[f"csa_gain_{name}_mv_per_fc"] = csa.charge_gain * 1e-15 * 1e3
        figures[f"csa_gain_{name}_error_pct"] = 100 * (csa.charge_gain / blocks[name]["csa_gain_measured"] - 1)
        figures[f"shaper_gain_{name}"] = shaper.gain
        figures[f"shaper_tau_{name}_ns"] = shaper.tau1 * 1e9
        figures[f"shaper_tau2_{name}_ns"] = shaper.tau2 * 1e9

        response = unit_response(csa, shaper, time)
        blocks[name]["response"] = response
        charges = np.geomspace(low, high, CHARGES_PER_RANGE)
        timediffs = []
        for charge in charges:
            found = edge(response, time, charge, comparators)
            timediffs.append(found.timediff if found else np.nan)
        timediffs = np.array(timediffs)
        if missed := int(np.count_nonzero(~np.isfinite(timediffs))):
            notes.append(f"{name} range: {missed} of {len(charges)} charges gave no TimeDIFF in the model, "
                         f"counted as unrecovered (100%)")
        if np.any(np.diff(timediffs[np.isfinite(timediffs)]) >= 0):
            notes.append(f"{name} range: the model's TimeDIFF does not fall strictly with charge")
        measured = np.isfinite(timediffs)
        if np.count_nonzero(measured) < 5:
            figures[f"cal_error_{name}_pct"] = 100.0
            notes.append(f"{name} range: only {np.count_nonzero(measured)} charges gave a TimeDIFF, "
                         f"so no curve is fitted and the range counts as unrecovered (100%)")
            rows += [f"{name},{charge * 1e15:.6g},nan,nan,nan,100" for charge in charges]
        else:
            form, coefficients, errors, recovered = calibrate(charges, timediffs)
            fitted = curve(form, charges, coefficients)
            for other in FORMS:
                try:
                    found = fit(other, charges[measured], timediffs[measured])
                    worst = recovered_error(other, found, charges, timediffs)[0].max()
                    figures[f"cal_error_{name}_{other}_pct"] = 100 * float(worst)
                except ModelError as error:
                    notes.append(f"{name} range: no {other} fit ({error})")
            figures[f"cal_error_{name}_pct"] = 100 * float(errors.max())
            figures[f"td_{name}_min_ns"] = float(np.nanmin(timediffs)) * 1e9
            figures[f"td_{name}_max_ns"] = float(np.nanmax(timediffs)) * 1e9
            summary[name] = {"form": FORMS[form][0], "coefficients": dict(zip(FORMS[form][1], coefficients)),
                             "worst_error_pct": 100 * float(errors.max())}
            notes.append(f"{name} range: {FORMS[form][0]}, " + ", ".join(
                f"{key} = {value:.5g}" for key, value in zip(FORMS[form][1], coefficients)) + " (SI units)")
            for charge, timediff, fit_value, back, error in zip(charges, timediffs, fitted, recovered, errors):
                rows.append(f"{name},{charge * 1e15:.6g},{timediff * 1e9:.6g},{fit_value * 1e9:.6g},"
                            f"{back * 1e15:.6g},{100 * error:.6g}")

        noise = blocks[name]["noise"]
        for end, charge in (("min", low), ("max", high)):
            try:
                figures[f"td_noise_{name}_{end}_fc"] = 1e15 * charge_noise(
                    noise["frequency"], noise["onoise_spectrum"], response, time, charge, comparators)
            except ModelError as error:
                notes.append(f"td_noise_{name}_{end}_fc not printed: {error}")
        figures[f"noise_{name}_uv"] = 1e6 * math.sqrt(autocorrelation(noise["frequency"], noise["onoise_spectrum"], 0))

    found = edge(blocks[AGREEMENT_RANGE]["response"], time, AGREEMENT_CHARGE, comparators)
    if found is not None:
        figures["td_model_ns"] = found.timediff * 1e9
    if corner == AGREEMENT_CORNER:
        transistors = transistor_timediff(folder, header, netlist, vdd)
        if transistors is not None:
            figures["td_transistor_ns"] = transistors * 1e9
        if found is None or transistors is None:
            figures["td_error_pct"] = 100.0
            notes.append("td_error_pct is 100%: " + ("the model" if found is None else "the transistor run")
                         + " gave no TimeDIFF for the 20 fC high-range hit")
        else:
            figures["td_error_pct"] = 100 * abs(found.timediff - transistors) / transistors
    else:
        notes.append(f"td_error_pct is measured at {AGREEMENT_CORNER} only, where model_agreement is held; "
                     f"the transistor run is skipped at {corner}")

    (folder / "calibration.csv").write_text(
        "range,charge_fc,timediff_ns,fitted_ns,recovered_fc,error_pct\n" + "\n".join(rows) + "\n")
    (folder / "calibration.json").write_text(json.dumps(summary, indent=2) + "\n")
    parameters = {"taps_mv": taps, "comparators": [asdict(c) for c in comparators],
                  **{name: {"csa": asdict(blocks[name]["csa"]), "shaper": asdict(blocks[name]["shaper"])}
                     for name in RANGES}}
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    return figures, notes


if __name__ == "__main__":
    sys.exit(main())
