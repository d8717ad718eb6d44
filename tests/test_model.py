import math

import numpy as np
import pytest

from aquaslope import model
from aquaslope.model import Comparator, Csa, ModelError, Shaper

# Curve forms, fit and inversion

KNOWN_CURVES = [
    ("inverse", (8e-24,)),
    ("inverse_offset", (9e-24, 1.5e-15, 0.3e-9)),
    ("logarithm", (2.5e-9, -1.6e-15, 3.5e-15, 0.5e-9)),
]


def charges(low=4e-15, high=40e-15, count=61):
    return np.geomspace(low, high, count)


@pytest.mark.parametrize("form, coefficients", KNOWN_CURVES)
def test_inversion_round_trip(form, coefficients):
    charge = charges()
    timediff = model.curve(form, charge, coefficients)
    assert np.allclose(model.invert(form, timediff, coefficients), charge, rtol=1e-9)


@pytest.mark.parametrize("form, coefficients", KNOWN_CURVES)
def test_fit_recovers_a_known_curve(form, coefficients):
    charge = charges()
    timediff = model.curve(form, charge, coefficients)
    found = model.fit(form, charge, timediff)
    errors, _ = model.recovered_error(form, found, charge, timediff)
    assert errors.max() < 1e-3


def test_known_inverse_coefficient():
    charge = charges()
    (k,) = model.fit("inverse", charge, 8e-24 / charge)
    assert k == pytest.approx(8e-24, rel=1e-9)


def test_calibration_picks_the_form_that_fits():
    charge = charges()
    timediff = model.curve("logarithm", charge, (2.5e-9, -1.6e-15, 3.5e-15, 0.5e-9))
    form, _, errors, _ = model.calibrate(charge, timediff)
    assert form == "logarithm"
    assert errors.max() < 1e-3


def test_calibration_error_is_the_same_in_both_orders():
    charge = charges()
    timediff = model.curve("inverse_offset", charge, (9e-24, 1.5e-15, 0.3e-9)) * (1 + 0.02 * np.sin(charge * 1e15))
    forward = model.calibrate(charge, timediff)[2].max()
    backward = model.calibrate(charge[::-1], timediff[::-1])[2].max()
    assert forward == pytest.approx(backward, rel=1e-6)
    assert 0.005 < forward < 0.1


def test_charge_without_timediff_counts_as_unrecovered():
    charge = charges()
    timediff = model.curve("inverse", charge, (8e-24,))
    timediff[0] = np.nan
    _, _, errors, _ = model.calibrate(charge, timediff)
    assert errors[0] == 1.0
    assert errors[1:].max() < 1e-6


def test_recovered_error_is_relative_to_the_charge():
    # a curve that gives back 10% more than each charge, and the other way round
    charge = charges()
    timediff = 8e-24 / (1.1 * charge)
    errors, recovered = model.recovered_error("inverse", (8e-24,), charge, timediff)
    assert np.allclose(recovered, 1.1 * charge)
    assert np.allclose(errors, 0.1)
    errors, _ = model.recovered_error("inverse", (8e-24,), charge, 8e-24 / (0.9 * charge))
    assert np.allclose(errors, 0.1)


@pytest.mark.parametrize("charge, timediff", [
    ([1e-15, 2e-15, 3e-15], [3e-9, 2e-9, 1e-9]),
    (charges(), -8e-24 / charges()),
    (charges(), np.full(61, np.nan)),
])
def test_fit_rejects_bad_input(charge, timediff):
    with pytest.raises(ModelError):
        model.fit("inverse_offset", charge, timediff)


def test_unknown_form_fails():
    with pytest.raises(ModelError):
        model.invert("quadratic", [1e-9], (1.0,))


# Readers

def test_printed_reads_named_values():
    text = "Circuit: x\ntap1_mv = 33.4948\n  tap2_mv = 4.39829e+01\nother = 7\n"
    assert model.printed(text, ("tap1_mv", "tap2_mv")) == {"tap1_mv": 33.4948, "tap2_mv": 43.9829}


@pytest.mark.parametrize("text", [
    "tap1_mv = 33.4\n",
    "tap1_mv = 33.4\ntap1_mv = 33.4\ntap2_mv = 44\n",
    "tap1_mv = 33.4\ntap2_mv = nan\n",
    "tap1_mv = 33.4\ntap2_mv = 4x4\n",
])
def test_printed_fails_on_missing_repeated_or_garbled(text):
    with pytest.raises(ModelError):
        model.printed(text, ("tap1_mv", "tap2_mv"))


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time  a  b\n 0 1 2\n 1e-9 3 4.5\n")
    table = model.read_table(path, ("time", "b"))
    assert list(table["b"]) == [2.0, 4.5]
    assert list(table["time"]) == [0.0, 1e-9]


@pytest.mark.parametrize("text", [
    " time a\n 0 1\n 1 2\n",
    " time b\n 0 1\n 1 x\n",
    " time b\n 0 1\n 1\n",
    " time b\n 0 nan\n 1 2\n",
    "",
])
def test_read_table_fails_on_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.read_table(path, ("time", "b"))


def test_read_table_fails_on_missing_file(tmp_path):
    with pytest.raises(ModelError):
        model.read_table(tmp_path / "none.txt", ("time",))


# Block fits

def test_second_order_fit():
    frequency = np.geomspace(1e4, 1e9, 101)
    s = 2j * np.pi * frequency
    first, second = model.fit_second_order(frequency, 1 / (1 + 3.7e-9 * s + 3.8e-18 * s ** 2), 1e8)
    assert first == pytest.approx(3.7e-9, rel=1e-6)
    assert second == pytest.approx(3.8e-18, rel=1e-6)


def chain(a0=2e4, cin=1.6e-12, cf=80e-15, rise1=3.7e-9, rise2=3.8e-18):
    frequency = np.geomspace(1e4, 1e9, 101)
    s = 2j * np.pi * frequency
    ota = -a0 / (1 + s / (2 * np.pi * 2.5e5))
    admittance = s * cin
    feedback = -s * cf
    charge_gain = 1 / (cf + (cf + 20e-12 + cin) / a0)
    output = -charge_gain / s / (1 + rise1 * s + rise2 * s ** 2) / (1 + s * 1e-9)
    return frequency, ota, admittance, feedback, output


def test_csa_fit_recovers_its_parameters():
    found = model.fit_csa(*chain())
    assert found.a0 == pytest.approx(2e4, rel=0.01)
    assert found.cin == pytest.approx(1.6e-12, rel=1e-6)
    assert found.cf == pytest.approx(80e-15, rel=1e-6)
    assert found.rise1 == pytest.approx(3.7e-9, rel=1e-3)
    assert found.rise2 == pytest.approx(3.8e-18, rel=1e-3)


def test_csa_fit_fails_on_a_dead_ota():
    frequency, ota, admittance, feedback, output = chain()
    with pytest.raises(ModelError):
        model.fit_csa(frequency, ota / 1e3, admittance, feedback, output)
    with pytest.raises(ModelError):
        model.fit_csa(frequency, ota, -admittance, feedback, output)


def test_shaper_fit_recovers_both_poles():
    frequency = np.geomspace(1e4, 1e9, 101)
    s = 2j * np.pi * frequency
    ratio = -1.5 / ((1 + s * 15e-9) * (1 + s * 2.5e-9))
    gain, tau1, tau2 = model.fit_shaper(frequency, ratio)
    assert gain == pytest.approx(1.5, rel=1e-3)
    assert tau1 == pytest.approx(15e-9, rel=0.01)
    assert tau2 == pytest.approx(2.5e-9, rel=0.05)


def comparator_run(level, t0, k, slopes, vdd=1.2, step=10e-12):
    """Clamp, ramp and trip waveforms of a comparator with the given model."""
    time, ramp, clamp, trip = [], [], [], []
    start = 20e-9
    for slope in slopes:
        end = start + (level + 0.05) / slope
        trip_time = start + level / slope + t0 + k / math.sqrt(slope)
        for when in np.arange(start - 5e-9, end + 3e-9, step):
            time.append(when)
            ramp.append(max(0.0, (when - start) * slope) if when < end else 0.0)
            clamp.append(0.0 if start - 4.9e-9 < when < end + 2e-9 else vdd)
            trip.append(vdd if when >= trip_time and clamp[-1] == 0.0 else 0.0)
        start = end + 20e-9
    return tuple(np.array(x) for x in (time, ramp, clamp, trip))


def test_comparator_fit_recovers_level_and_delay():
    slopes = [1.5e6, 3e6, 6e6, 12e6, 25e6, 50e6, 100e6]
    found, residual = model.fit_comparator(*comparator_run(0.035, 1.0e-9, 3e-6, slopes), 1.2)
    assert found.level == pytest.approx(0.035, abs=2e-4)
    assert found.t0 == pytest.approx(1.0e-9, abs=50e-12)
    assert found.k == pytest.approx(3e-6, rel=0.05)
    assert residual < 20e-12


def test_comparator_fit_fails_without_a_trip():
    time, ramp, clamp, trip = comparator_run(0.035, 1e-9, 3e-6, [1.5e6, 3e6, 6e6, 12e6])
    with pytest.raises(ModelError):
        model.fit_comparator(time, ramp, clamp, np.zeros_like(trip), 1.2)


def test_comparator_delay_falls_with_slope():
    comparator = Comparator(0.035, 1e-9, 3e-6)
    assert comparator.delay(1e6) == pytest.approx(1e-9 + 3e-9)
    assert comparator.delay(1e8) < comparator.delay(1e7) < comparator.delay(1e6)


# Channel response

CSA = Csa(a0=2e4, cin=1.6e-12, cf=80e-15, rise1=3.7e-9, rise2=3.8e-18)
SHAPER = Shaper(gain=1.5, tau1=15e-9, tau2=2.5e-9)


def test_charge_gain_with_finite_gain():
    assert CSA.charge_gain == pytest.approx(1 / (80e-15 + (80e-15 + 20e-12 + 1.6e-12) / 2e4))
    assert 0.98 / 80e-15 < CSA.charge_gain < 1 / 80e-15


def test_closed_loop_frequency_and_damping():
    assert CSA.natural_frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(3.8e-18)))
    assert CSA.damping == pytest.approx(3.7e-9 / (2 * np.sqrt(3.8e-18)))


def test_unit_response_settles_at_the_chain_gain():
    time = np.arange(0, 300e-9, 5e-12)
    response = model.unit_response(CSA, SHAPER, time)
    final = CSA.charge_gain * SHAPER.gain
    assert response[-1] == pytest.approx(final, rel=0.005)
    assert response[0] == pytest.approx(0, abs=1e-3 * final)
    # the rise is slower than the shaper alone: at one shaper time constant it is below 63%
    assert response[int(15e-9 / 5e-12)] < 0.63 * final


def test_edge_of_a_known_ramp():
    time = np.arange(0, 50e-9, 1e-12)
    response = np.clip(time * 1e15 * 1e6, 0, None)        # 1 V/us per fC
    comparators = (Comparator(0.010, 0.0, 0.0), Comparator(0.030, 1e-9, 0.0))
    found = model.edge(response, time, 2e-15, comparators)
    assert found.time1 == pytest.approx(5e-9, abs=2e-12)
    assert found.time2 == pytest.approx(16e-9, abs=2e-12)
    assert found.slope1 == pytest.approx(2e6, rel=1e-3)
    assert model.edge(response, time, 0.5e-15, (Comparator(0.030, 0, 0), Comparator(0.040, 0, 0))) is None


def test_edge_without_a_pulse_when_thr2_trips_first():
    time = np.arange(0, 50e-9, 1e-12)
    response = np.clip(time * 1e15 * 1e6, 0, None)
    assert model.edge(response, time, 2e-15, (Comparator(0.030, 0, 0), Comparator(0.010, 0, 0))) is None
    # equal trip times give no pulse either
    assert model.edge(response, time, 2e-15, (Comparator(0.020, 0, 0), Comparator(0.020, 0, 0))) is None


def test_autocorrelation_of_white_noise():
    frequency = np.linspace(0, 1e6, 10001)
    density = np.full_like(frequency, 1e-6)
    assert model.autocorrelation(frequency, density, 0) == pytest.approx(1e-12 * 1e6, rel=1e-6)
    # sin(2 pi B t) / (2 pi t) at a quarter period of the band edge
    lag = 0.25e-6
    assert model.autocorrelation(frequency, density, lag) == pytest.approx(1e-12 / (2 * math.pi * lag), rel=1e-3)


# Decks

def test_flatten_reads_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text(f"title\n.include $ROOT/inner.inc\nc1 a 0 1p\n.end\n")
    text = model.flatten(tmp_path / "deck.sp", root=tmp_path)
    assert text.split("\n") == ["r1 a b 1k", "c1 a 0 1p"]


def test_main_fails_outside_a_command_bench(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert capsys.readouterr().out == ""
