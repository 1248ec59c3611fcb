"""Figures of the real-number model from its own runs."""

import math
from pathlib import Path

import numpy as np

try:
    from . import simulate
except ImportError:
    import simulate

SOURCE_OHMS = 50.0

# one tone at 2.44 GHz with the LO at 2.43 GHz
LEVEL_DBM = -60.0
IF = 10e6
WINDOW = 100e-9
SETTLE = 200e-9

# sweep for P1dB and the curve
SWEEP_DBM = tuple(range(-60, -9, 2))
EXTRA_DBM = (-8.0, -6.0, -5.0)
CHANGE_DBM = -28.0

# two tones at 2.440 and 2.441 GHz, taken 20 and 30 dB below P1dB
TONES = (10e6, 11e6)
TWO_TONE_BACKOFF_DB = (30.0, 20.0)
SPACING_WINDOW = 1e-6
FUNDAMENTAL_SLOPE = (0.9, 1.1)
PRODUCT_SLOPE = (2.7, 3.3)

RIPPLE = 8e-3
RIPPLE_TONES = (1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 14e6, 20e6)

# a start transient decays below 1e-5 of its size after 12 time constants
TIME_CONSTANTS = 12


class MeasureError(Exception):
    pass


def amplitude(dbm):
    """Peak volts at a matched input for an available power in dBm."""
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10))


def decibels(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"{ratio} has no decibel value")
    return 20 * math.log10(ratio)


def worst_signed(values):
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of one tone in uniform samples, over the samples from start up to stop.

    A cosine A*cos(2*pi*f*t + phase) gives A*exp(j*phase), exactly when the window holds whole periods.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be two rows of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the samples hold a value that is not finite")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0 or np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise MeasureError("the samples are not evenly spaced")
    if not 0 < frequency < 0.5 / step:
        raise MeasureError(f"{frequency:.6g} Hz is not between zero and half the sample rate")

    periods = frequency * (stop - start)
    if periods < 0.5 or abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds {periods:.6g} periods of {frequency:.6g} Hz")
    first = (start - time[0]) / step
    count = (stop - start) / step
    if abs(first - round(first)) > 1e-6 or abs(count - round(count)) > 1e-6:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s does not fall on the samples")
    first, count = round(first), round(count)
    if first < 0 or first + count > len(time):
        raise MeasureError(f"the data ({time[0]:.4g} to {time[-1]:.4g} s) does not cover the window {start:.4g} to {stop:.4g} s")

    window = slice(first, first + count)
    return 2 * np.sum(values[window] * np.exp(-2j * math.pi * frequency * time[window])) / count


def differential(table):
    return {"i": table["if_ip"] - table["if_in"], "q": table["if_qp"] - table["if_qn"]}


def settling(params, names):
    """Start of the first window, 200 ns or 12 time constants of the named corners, on a 100 ns grid."""
    if not all(params[name] > 0 for name in names):
        raise MeasureError(f"a corner frequency of {' '.join(names)} is not positive")
    slowest = max(1 / (2 * math.pi * params[name]) for name in names)
    return max(SETTLE, math.ceil(TIME_CONSTANTS * slowest / 100e-9) * 100e-9)


def conversion(params_file, folder, level_dbm, gain=1):
    """Complex gain of I and of Q, differential IF over the RF amplitude, for one tone at +10 MHz."""
    params = simulate.read_params(params_file)
    start = settling(params, ["FP_HI" if gain else "FP_LO"])
    drive = amplitude(level_dbm)
    table = simulate.run(params_file, {"a1": drive, "f1": IF, "gain": gain, "tstart": start,
                                       "tstop": start + WINDOW}, folder)
    return {path: tone(table["time"], wave, IF, start, start + WINDOW) / drive
            for path, wave in differential(table).items()}


def quadrature(gains):
    """I/Q gain and phase error; the phase is positive when I and Q lie more than 90 degrees apart."""
    separation = abs((math.degrees(np.angle(gains["q"]) - np.angle(gains["i"])) + 180) % 360 - 180)
    return decibels(abs(gains["i"])) - decibels(abs(gains["q"])), separation - 90


def small_signal(params_file, folder):
    high = conversion(params_file, folder, LEVEL_DBM, gain=1)
    low = conversion(params_file, folder, LEVEL_DBM, gain=0)
    iq_gain, iq_phase = quadrature(high)
    return {"cg_i_db": decibels(abs(high["i"])), "cg_q_db": decibels(abs(high["q"])),
            "cg_low_i_db": decibels(abs(low["i"])), "cg_low_q_db": decibels(abs(low["q"])),
            "iq_gain_db": iq_gain, "iq_phase_deg": iq_phase}


def compression_point(levels_dbm, curves):
    """Lowest input level at which any curve has fallen 1 dB below its first point.

    Between sweep points the gain ratio is taken as linear in input power, which is exact for a cubic.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("the sweep needs at least two rising levels")
    points = []
    for name, gains in curves.items():
        gains = np.asarray(gains, dtype=float)
        if gains.shape != levels.shape or not np.all(np.isfinite(gains)):
            raise MeasureError(f"the {name} curve does not match the levels")
        ratio = 10 ** ((gains - gains[0]) / 20)
        target = 10 ** (-1 / 20)
        below = np.nonzero(ratio <= target)[0]
        if len(below) == 0:
            raise MeasureError(f"the {name} gain falls {gains[0] - min(gains):.2f} dB up to {levels[-1]:g} dBm, short of 1 dB")
        k = below[0]
        power = 10 ** (levels[k - 1:k + 1] / 10)
        fraction = (ratio[k - 1] - target) / (ratio[k - 1] - ratio[k])
        points.append(10 * math.log10(power[0] + fraction * (power[1] - power[0])))
    if not points:
        raise MeasureError("no curve to search")
    return min(points)


def compression(params_file, folder):
    """P1dB, the gain change at -28 dBm, and model_curve.dat in the folder."""
    levels = list(SWEEP_DBM)
    gains = {"i": [], "q": []}

    def measure(level):
        result = conversion(params_file, folder, level)
        for path in gains:
            gains[path].append(decibels(abs(result[path])))

    for level in levels:
        measure(level)
    curve = ["p_in_dbm gain_i_db gain_q_db"]
    curve += [f"{level:.1f} {gain_i:.4f} {gain_q:.4f}" for level, gain_i, gain_q in zip(levels, gains["i"], gains["q"])]
    (Path(folder) / "model_curve.dat").write_text("\n".join(curve) + "\n")

    # beyond the curve only while the gain has not yet fallen 1 dB
    for level in EXTRA_DBM:
        if any(values[0] - min(values) >= 1 for values in gains.values()):
            break
        levels.append(level)
        measure(level)

    index = {level: k for k, level in enumerate(levels)}
    change = worst_signed([values[index[CHANGE_DBM]] - values[index[LEVEL_DBM]] for values in gains.values()])
    return {"gain_change_28_db": change, "p1db_dbm": compression_point(levels, gains)}


def intercept_point(levels_dbm, fundamental_db, product_db):
    """Input level where the fundamental's line meets the IM3 line, fitted over the levels."""
    levels = np.asarray(levels_dbm, dtype=float)
    fundamental = np.asarray(fundamental_db, dtype=float)
    product = np.asarray(product_db, dtype=float)
    if len(levels) < 2 or fundamental.shape != levels.shape or product.shape != levels.shape:
        raise MeasureError("the intercept needs two or more levels, each with a fundamental and a product")
    if np.ptp(levels) <= 0 or not (np.all(np.isfinite(fundamental)) and np.all(np.isfinite(product))):
        raise MeasureError("the intercept needs distinct levels and finite outputs")
    fundamental_slope, fundamental_offset = np.polyfit(levels, fundamental, 1)
    product_slope, product_offset = np.polyfit(levels, product, 1)
    if not FUNDAMENTAL_SLOPE[0] <= fundamental_slope <= FUNDAMENTAL_SLOPE[1]:
        raise MeasureError(f"the fundamental rises {fundamental_slope:.3f} dB/dB, so the levels are not small-signal")
    if not PRODUCT_SLOPE[0] <= product_slope <= PRODUCT_SLOPE[1]:
        raise MeasureError(f"IM3 rises {product_slope:.3f} dB/dB, so it is not a third-order product")
    return (fundamental_offset - product_offset) / (product_slope - fundamental_slope)


def iip3(levels_dbm, runs, tones, start, stop):
    """Worst intercept over both IM3 products and every path.

    Each run is a time row and a dict of waves by path, at a per-tone level in levels_dbm. The
    product 2*f1 - f2 is paired with f1 and 2*f2 - f1 with f2.
    """
    if len(runs) != len(levels_dbm):
        raise MeasureError("one run is needed for each level")
    paths = set(runs[0][1]) if runs else set()
    if not paths or any(set(waves) != paths for _, waves in runs):
        raise MeasureError("every run must hold the same paths")
    near, far = tones
    intercepts = []
    for path in sorted(paths):
        for fundamental, other in ((near, far), (far, near)):
            product = 2 * fundamental - other
            outputs = [[decibels(abs(tone(time, waves[path], frequency, start, stop))) for time, waves in runs]
                       for frequency in (fundamental, product)]
            intercepts.append(intercept_point(levels_dbm, *outputs))
    return min(intercepts)


def intermodulation(params_file, folder, p1db_dbm):
    params = simulate.read_params(params_file)
    start = settling(params, ["FP_HI"])
    stop = start + SPACING_WINDOW
    levels = [p1db_dbm - backoff for backoff in TWO_TONE_BACKOFF_DB]
    runs = []
    for level in levels:
        drive = amplitude(level)
        table = simulate.run(params_file, {"a1": drive, "f1": TONES[0], "a2": drive, "f2": TONES[1], "gain": 1,
                                           "tstart": start, "tstop": stop}, folder)
        runs.append((table["time"], differential(table)))
    return {"iip3_dbm": iip3(levels, runs, TONES, start, stop)}


def rejection(ripple, time, waves, tones, start, stop):
    """Lowest ratio of ripple to output tone in dB, over every wave and tone."""
    if not ripple > 0:
        raise MeasureError("the ripple must be positive")
    if not waves or not tones:
        raise MeasureError("no wave or no tone to measure")
    return min(-decibels(abs(tone(time, wave, frequency, start, stop)) / ripple)
               for wave in waves.values() for frequency in tones)


def supply_rejection(params_file, folder):
    params = simulate.read_params(params_file)
    start = settling(params, ["HCM_F1", "HDI_F1", "HDQ_F1"])
    stop = start + SPACING_WINDOW
    table = simulate.run(params_file, {"gain": 1, "ripple": RIPPLE, "fripple": RIPPLE_TONES,
                                       "tstart": start, "tstop": stop}, folder)
    common = (table["if_ip"] + table["if_in"] + table["if_qp"] + table["if_qn"]) / 4
    return {"psrr_db": rejection(RIPPLE, table["time"], differential(table), RIPPLE_TONES, start, stop),
            "psrr_cm_db": rejection(RIPPLE, table["time"], {"cm": common}, RIPPLE_TONES, start, stop)}


def figures(params_file, folder):
    results = small_signal(params_file, folder)
    results.update(compression(params_file, folder))
    results.update(intermodulation(params_file, folder, results["p1db_dbm"]))
    results.update(supply_rejection(params_file, folder))
    return results
