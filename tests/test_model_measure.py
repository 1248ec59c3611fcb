import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import simulate  # noqa: E402

STEP = 0.5e-9


def samples(start, stop, step=STEP):
    return start + step * np.arange(round((stop - start) / step) + 1)


def cosine(time, amplitude, frequency, degrees=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


# single tone

def test_tone_amplitude_and_phase():
    time = samples(100e-9, 1.3e-6)
    wave = cosine(time, 0.3, 10e6, 30) + cosine(time, 0.02, 11e6, -120) + cosine(time, 0.1, 1e6) + 0.6
    found = measure.tone(time, wave, 10e6, 200e-9, 1.2e-6)
    assert abs(found) == pytest.approx(0.3, rel=1e-9)
    assert math.degrees(cmath.phase(found)) == pytest.approx(30, abs=1e-6)
    found = measure.tone(time, wave, 11e6, 200e-9, 1.2e-6)
    assert abs(found) == pytest.approx(0.02, rel=1e-9)
    assert math.degrees(cmath.phase(found)) == pytest.approx(-120, abs=1e-6)


def test_tone_on_a_short_window():
    time = samples(0.5e-9, 400e-9)
    wave = cosine(time, 1e-3, 10e6, -75)
    found = measure.tone(time, wave, 10e6, 200e-9, 300e-9)
    assert found == pytest.approx(1e-3 * cmath.exp(-1j * math.radians(75)), rel=1e-9)


@pytest.mark.parametrize("start, stop, frequency", [
    (200e-9, 250e-9, 10e6),      # half a period
    (200e-9, 1.2e-6, 10.5e6),    # broken periods of the tone
    (0.0, 100e-9, 10e6),         # before the data
    (1.3e-6, 1.4e-6, 10e6),      # after the data
    (200.2e-9, 300.2e-9, 10e6),  # off the sample grid
    (200e-9, 300e-9, 1.2e9),     # above half the sample rate
    (200e-9, 300e-9, 0.0),
])
def test_tone_refuses_a_bad_window(start, stop, frequency):
    time = samples(100e-9, 1.3e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone(time, cosine(time, 1, 10e6), frequency, start, stop)


def test_tone_refuses_bad_samples():
    time = samples(100e-9, 400e-9)
    wave = cosine(time, 1, 10e6)
    uneven = time.copy()
    uneven[50] += 0.1e-9
    broken = wave.copy()
    broken[7] = np.nan
    for arguments in ((uneven, wave), (time, wave[:-1]), (time, broken), (time[:1], wave[:1])):
        with pytest.raises(measure.MeasureError):
            measure.tone(*arguments, 10e6, 200e-9, 300e-9)


# levels and picks

def test_amplitude_of_a_matched_input():
    assert measure.amplitude(-60) == pytest.approx(316.23e-6, rel=1e-4)
    assert measure.amplitude(0) == pytest.approx(0.31623, rel=1e-4)


@pytest.mark.parametrize("values, worst", [((0.3, -0.5), -0.5), ((-0.5, 0.3), -0.5),
                                           ((-0.3, 0.5), 0.5), ((0.5, -0.3), 0.5)])
def test_worst_signed_in_both_orders(values, worst):
    assert measure.worst_signed(values) == worst


@pytest.mark.parametrize("ratio", [0.0, -1.0, float("nan"), float("inf")])
def test_decibels_refuses_what_has_none(ratio):
    with pytest.raises(measure.MeasureError):
        measure.decibels(ratio)


@pytest.mark.parametrize("q_degrees, phase", [(-92, 2), (92, 2), (-88, -2), (88, -2)])
def test_quadrature_phase_sign(q_degrees, phase):
    gains = {"i": 2 * cmath.exp(0.7j), "q": cmath.exp(0.7j + 1j * math.radians(q_degrees))}
    iq_gain, iq_phase = measure.quadrature(gains)
    assert iq_phase == pytest.approx(phase, abs=1e-9)
    assert iq_gain == pytest.approx(20 * math.log10(2), abs=1e-9)


# compression

def cubic_curve(levels, a_iip3):
    a2 = np.array([measure.amplitude(level) ** 2 for level in levels])
    return 20 * np.log10(1 - a2 / a_iip3**2) + 17.0


def test_p1db_of_a_cubic():
    levels = np.arange(-60, -17, 2.0)
    a_iip3 = 0.1
    # the reference is the gain at -60 dBm, which the cubic already lowers by about 1e-4 dB
    expected = 10 * math.log10(a_iip3**2 / (2 * 50) / 1e-3) + 10 * math.log10(1 - 10 ** (-1 / 20))
    assert measure.compression_point(levels, {"i": cubic_curve(levels, a_iip3)}) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_p1db_takes_the_earlier_path(order):
    levels = np.arange(-60, -17, 2.0)
    early, late = cubic_curve(levels, 0.06), cubic_curve(levels, 0.1)
    curves = dict(zip(order, (early, late)))
    expected = measure.compression_point(levels, {"early": early})
    assert measure.compression_point(levels, curves) == pytest.approx(expected)
    assert expected < measure.compression_point(levels, {"late": late}) - 3


def test_p1db_fails_when_never_reached():
    levels = np.arange(-60, -4, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(levels, {"i": cubic_curve(levels, 1.0)})


@pytest.mark.parametrize("levels, curve", [([-60], [17.0]), ([-60, -62], [17.0, 15.0]),
                                           ([-60, -58, -56], [17.0, 15.0]), ([-60, -58], [17.0, float("nan")])])
def test_p1db_refuses_a_garbled_sweep(levels, curve):
    with pytest.raises(measure.MeasureError):
        measure.compression_point(levels, {"i": curve})


# intermodulation

def two_tone_runs(levels, tones, paths, start, stop):
    """Waves of u + k3*|u|^2*u for two equal tones of the envelope, taken through a complex gain."""
    time = samples(start, stop)
    runs = []
    for level in levels:
        drive = measure.amplitude(level)
        envelope = drive * (np.exp(2j * math.pi * tones[0] * time) + np.exp(2j * math.pi * tones[1] * time))
        waves = {name: np.real(gain * envelope * (1 + k3 * np.abs(envelope) ** 2)) for name, (k3, gain) in paths.items()}
        runs.append((time, waves))
    return runs


def iip3_dbm(a_squared):
    return 10 * math.log10(a_squared / (2 * 50) / 1e-3)


@pytest.mark.parametrize("tones", [(10e6, 11e6), (11e6, 10e6)])
def test_iip3_of_a_cubic_in_both_tone_orders(tones):
    k3 = -1 / 0.1**2
    levels = [-48.0, -38.0]
    runs = two_tone_runs(levels, tones, {"i": (k3, 7.0 * cmath.exp(0.4j))}, 200e-9, 1.2e-6)
    assert measure.iip3(levels, runs, tones, 200e-9, 1.2e-6) == pytest.approx(iip3_dbm(0.1**2), abs=0.1)


@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_iip3_takes_the_worse_path(order):
    tones = (10e6, 11e6)
    levels = [-52.0, -42.0]
    strong, weak = (-1 / 0.1**2, 3.0), (-2 / 0.1**2, 3.0)
    runs = two_tone_runs(levels, tones, dict(zip(order, (strong, weak))), 200e-9, 1.2e-6)
    assert measure.iip3(levels, runs, tones, 200e-9, 1.2e-6) == pytest.approx(iip3_dbm(0.1**2 / 2), abs=0.1)


@pytest.mark.parametrize("lower, upper", [(1.0, 4.0), (4.0, 1.0)])
def test_iip3_takes_the_worse_product(lower, upper):
    tones = (10e6, 11e6)
    levels = [-48.0, -38.0]
    time = samples(200e-9, 1.2e-6)
    runs = []
    for level in levels:
        drive = measure.amplitude(level)
        wave = (cosine(time, drive, tones[0]) + cosine(time, drive, tones[1])
                + cosine(time, lower * drive**3, 2 * tones[0] - tones[1], 40)
                + cosine(time, upper * drive**3, 2 * tones[1] - tones[0], -70))
        runs.append((time, {"i": wave}))
    assert measure.iip3(levels, runs, tones, 200e-9, 1.2e-6) == pytest.approx(iip3_dbm(1 / 4.0), abs=1e-6)


def test_intercept_of_straight_lines():
    assert measure.intercept_point([-40, -30], [-20, -10], [-80, -50]) == pytest.approx(-10)


@pytest.mark.parametrize("levels, fundamental, product", [
    ([-40, -30], [-20, -10], [-80, -60]),    # a product rising 2 dB/dB
    ([-40, -30], [-20, -15], [-80, -50]),    # a compressed fundamental
    ([-40], [-20], [-80]),
    ([-40, -40], [-20, -10], [-80, -50]),
    ([-40, -30], [-20], [-80, -50]),
    ([-40, -30], [-20, float("inf")], [-80, -50]),
])
def test_intercept_refuses_bad_lines(levels, fundamental, product):
    with pytest.raises(measure.MeasureError):
        measure.intercept_point(levels, fundamental, product)


def test_iip3_refuses_runs_that_do_not_match():
    tones = (10e6, 11e6)
    runs = two_tone_runs([-48.0, -38.0], tones, {"i": (-100.0, 1.0)}, 200e-9, 1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.iip3([-48.0], runs, tones, 200e-9, 1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.iip3([-48.0, -38.0], [runs[0], (runs[1][0], {"q": runs[1][1]["i"]})], tones, 200e-9, 1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.iip3([-48.0, -38.0], runs, tones, 200e-9, 0.7e-6)


# supply rejection

@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_rejection_takes_the_worst_wave_and_tone(order):
    time = samples(200e-9, 1.2e-6)
    quiet = cosine(time, 8e-5, 1e6) + cosine(time, 4e-5, 20e6, 30)
    loud = cosine(time, 4e-5, 1e6, -10) + cosine(time, 8e-4, 20e6)
    waves = dict(zip(order, (quiet, loud)))
    assert measure.rejection(8e-3, time, waves, (1e6, 20e6), 200e-9, 1.2e-6) == pytest.approx(20, abs=1e-6)


def test_rejection_refuses_a_silent_output():
    time = samples(200e-9, 1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.rejection(8e-3, time, {"i": np.zeros_like(time)}, (1e6,), 200e-9, 1.2e-6)
    with pytest.raises(measure.MeasureError):
        measure.rejection(8e-3, time, {}, (1e6,), 200e-9, 1.2e-6)


# settling

def test_settling_waits_for_the_slowest_corner():
    params = {"FP_HI": 40e6, "HDI_F1": 1e6, "HDQ_F1": 0.2e6}
    assert measure.settling(params, ["FP_HI"]) == pytest.approx(200e-9)
    assert measure.settling(params, ["FP_HI", "HDI_F1"]) == pytest.approx(2.0e-6)
    assert measure.settling(params, ["HDI_F1", "HDQ_F1"]) == pytest.approx(9.6e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling({"FP_HI": 0.0}, ["FP_HI"])


# params.svh as read by the measurements

def test_read_params_refuses_a_garbled_file(tmp_path):
    lines = [f"localparam real {name} = 1.0;" for name in simulate.PARAMETERS]
    path = tmp_path / "params.svh"
    path.write_text("// generated\n" + "\n".join(lines) + "\n")
    assert simulate.read_params(path)["HDQ_F1"] == 1.0
    for broken in (lines[:-1], lines + [lines[0]], lines + ["localparam real EXTRA = 1.0;"],
                   lines[:4] + ["localparam real G_RE = nan;"] + lines[5:], lines + ["wire x;"]):
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(simulate.SimulationError):
            simulate.read_params(path)
