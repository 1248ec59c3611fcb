#!/usr/bin/env python3
"""Figures of the Sumstack benches from the tables that their decks write with wrdata."""

import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0

# tables and run files of each deck, whose run file gives the frequencies and windows
CHAIN = {"file": "chain.dat", "run": "chain_run.txt", "values": ("frf", "flo", "ripple_period", "window_start", "window_stop")}
COMPRESSION = {"file": "compression.dat", "run": "compression_run.txt",
               "values": ("frf", "flo", "small_start", "small_stop", "large_start", "large_stop")}
PSRR = {"file": "psrr.dat", "run": "psrr_run.txt", "values": ("flo", "window_start", "window_stop"), "vlo_drift": 0.3e-3}
NOISE = {"run": "noise_run.txt", "values": ("frf", "flo"), "states": ("ip", "qp", "in", "qn")}


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = []
    for name in _header(lines[0].split()):
        # a complex vector comes as two columns of one name, its real and its imaginary part
        names.append(name + "#2" if name in names else name)
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def _header(words):
    # noise source names of the kit's resistors contain spaces ("nr1_body thermal noise")
    names = []
    for word in words:
        if names and not word.startswith(("onoise_", "inoise_", "v(", "i(", "frequency", "time")) and names[-1].startswith(("onoise_", "inoise_")):
            names[-1] += " " + word
        else:
            names.append(word)
    return names


def column(table, name, path=""):
    if name not in table:
        raise MeasureError(f"{path} has no column {name}")
    return table[name]


def read_run(path, names, numbered=None):
    """Values that a deck printed for its measure, one line "name = value" each, by name.

    With numbered, the values named numbered1, numbered2 and on are also given as one tuple under that name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 3 or words[1] != "=":
                raise ValueError
            value = float(words[2])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: '{line.strip()}' is not a line 'name = value'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {words[0]} is not finite")
        if words[0] in values:
            raise MeasureError(f"{path} gives {words[0]} twice")
        values[words[0]] = value
    if missing := [name for name in names if name not in values]:
        raise MeasureError(f"{path} gives no {' '.join(missing)}")
    if numbered:
        found = sorted(int(name[len(numbered):]) for name in values if name[len(numbered):].isdigit() and name.startswith(numbered))
        if not found or found != list(range(1, len(found) + 1)):
            raise MeasureError(f"{path} must give {numbered}1 to {numbered}N, one each")
        values[numbered] = tuple(values[f"{numbered}{index}"] for index in found)
    return values


def window(run, name, path=""):
    start, stop = run[f"{name}_start"], run[f"{name}_stop"]
    if not 0 <= start < stop:
        raise MeasureError(f"{path}: the window {name} runs from {start:.4g} to {stop:.4g} s")
    return start, stop


def intermediate(run, path=""):
    """The IF of a run, |frf - flo|."""
    if not (run["frf"] > 0 and run["flo"] > 0 and run["frf"] != run["flo"]):
        raise MeasureError(f"{path}: frf {run['frf']:.6g} Hz and flo {run['flo']:.6g} Hz give no IF")
    return abs(run["frf"] - run["flo"])


def whole_periods(frequency, start, stop, name="a tone"):
    if not frequency > 0:
        raise MeasureError(f"{name} at {frequency:.6g} Hz has no period")
    periods = frequency * (stop - start)
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s holds {periods:.6g} periods of {name} at {frequency:.6g} Hz")


def segments(time, values, start, stop):
    """Points of a piecewise-linear waveform over [start, stop], its ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of one tone over [start, stop], exact for a piecewise-linear waveform.

    A cosine A*cos(2*pi*f*t + phase) gives A*exp(j*phase).
    """
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the data ({time[0]:.4g} to {time[-1]:.4g} s) does not cover the window {start:.4g} to {stop:.4g} s")
    whole_periods(frequency, start, stop)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    t, v = segments(time, values, start, stop)
    keep = np.diff(t) > 0
    a, h = t[:-1][keep], np.diff(t)[keep]
    va, vb = v[:-1][keep], v[1:][keep]
    omega = 2 * math.pi * frequency
    theta = omega * h
    rotation = np.exp(-1j * theta)
    flat = (1 - rotation) / (1j * omega)
    ramp = (rotation * (1 + 1j * theta) - 1) / omega**2
    total = np.sum(np.exp(-1j * omega * a) * (va * flat + (vb - va) / h * ramp))
    return 2 * total / (stop - start)


def companions(fif, flo, read):
    """Tones that the IF outputs carry beside those that a measure reads, to be fitted with them.

    The LO's feedthrough at the differential outputs is about twice the IF tone, and the IF's second and
    third harmonics reach about 1 % of it. A line fitted over the window is not orthogonal to any of
    them, so each would leak into the ramp and from there into the tones that are read.
    """
    found = [n * fif for n in (2, 3)] + [k * flo for k in range(1, 5)]
    return tuple(frequency for frequency in found if all(abs(frequency - other) > 1e-9 * frequency for other in read))


def source_tone(time, values, frequency, start, stop, name):
    """The tone of a source that must be a sine at frequency over the window, which shows that the run's frequency is right."""
    found = tone(time, values, frequency, start, stop)
    t, v = segments(time, values, start, stop)
    h = np.diff(t)
    mean = np.sum(h * (v[:-1] + v[1:]) / 2) / (stop - start)
    square = np.sum(h * (v[:-1] ** 2 + v[:-1] * v[1:] + v[1:] ** 2) / 3) / (stop - start)
    if not abs(found) ** 2 / 2 > 0.9 * (square - mean**2):
        raise MeasureError(f"{name} is not a tone at {frequency:.6g} Hz from {start:.4g} to {stop:.4g} s")
    return found


def decibels(ratio):
    if not ratio > 0:
        raise MeasureError("a zero amplitude has no decibel value")
    return 20 * math.log10(ratio)


def worst_signed(values):
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


def paths(table, path):
    return {"i": column(table, "v(if_ip)", path) - column(table, "v(if_in)", path),
            "q": column(table, "v(if_qp)", path) - column(table, "v(if_qn)", path)}


def chain_run(folder):
    """The chain's table, time, window, RF, IF and spur frequencies, from its own run file."""
    run_path = folder / CHAIN["run"]
    run = read_run(run_path, CHAIN["values"])
    start, stop = window(run, "window", run_path)
    fif = intermediate(run, run_path)
    whole_periods(run["flo"], start, stop, "the LO")
    if not run["ripple_period"] > 0:
        raise MeasureError(f"{run_path}: the ripple period {run['ripple_period']:.4g} s is not positive")
    # the supply ripple and its products with the IF
    ripple = 1 / run["ripple_period"]
    spurs = (abs(ripple - fif), ripple, ripple + fif)
    if min(spurs) == 0:
        raise MeasureError(f"{run_path}: a ripple of {ripple:.6g} Hz puts a spur at DC")
    path = folder / CHAIN["file"]
    table = read_table(path)
    return {"table": table, "path": path, "time": column(table, "time", path), "window": (start, stop),
            "rf": run["frf"], "lo": run["flo"], "if": fif, "spurs": spurs}


def chain(folder):
    run = chain_run(folder)
    table, path, time, (start, stop) = run["table"], run["path"], run["time"], run["window"]
    # Over one period of the IF the fitted line takes up the IF's own harmonics, and at the slow corner
    # that moved the I/Q gain by up to 0.1 dB with the window's start.
    if run["if"] * (stop - start) < 2 - 1e-6:
        raise MeasureError(f"{path.parent / CHAIN['run']}: the window holds {run['if'] * (stop - start):.4g} periods of the IF, "
                           "and a line fitted with the tones needs at least two")
    rf = tone(time, column(table, "v(rf_in)", path), run["rf"], start, stop)
    # a matched input sees half the source EMF
    matched = source_tone(time, column(table, "v(source)", path), run["rf"], start, stop, "v(source)") / 2
    # the IF outputs still drift as the window opens, so a line is fitted together with the tones
    read = (run["if"], *run["spurs"])
    tones = read + companions(run["if"], run["lo"], read)
    fits = {name: fit(time, wave, tones, start, stop) for name, wave in paths(table, path).items()}
    wanted = {name: found["tones"][0] for name, found in fits.items()}
    gains = {name: decibels(abs(value) / abs(rf)) for name, value in wanted.items()}
    gains_emf = {name: decibels(abs(value) / abs(matched)) for name, value in wanted.items()}
    # positive when I and Q lie more than 90 degrees apart, whichever of them leads
    separation = abs((math.degrees(np.angle(wanted["q"]) - np.angle(wanted["i"])) + 180) % 360 - 180)
    spurs = [decibels(abs(spur) / abs(wanted[name])) for name, found in fits.items() for spur in found["tones"][1:len(read)]]
    return {"cg_i_db": gains["i"], "cg_q_db": gains["q"], "cg_min_db": min(gains.values()),
            "cg_i_emf_db": gains_emf["i"], "cg_q_emf_db": gains_emf["q"],
            "iq_gain_db": gains["i"] - gains["q"], "iq_phase_deg": separation - 90, "spur_dbc": max(spurs),
            "if_ramp_i_mv": fits["i"]["ramp"] * 1e3, "if_ramp_q_mv": fits["q"]["ramp"] * 1e3}


def compression_gains(folder, ramps=None):
    """Gain of I and of Q in the small and the large window, in dB, against half the source EMF and against rf_in.

    With ramps, a dictionary, the change of each path's fitted line across each window is put in it, in V, by (path, window).
    """
    run_path = folder / COMPRESSION["run"]
    run = read_run(run_path, COMPRESSION["values"])
    fif = intermediate(run, run_path)
    windows = [window(run, name, run_path) for name in ("small", "large")]
    for start, stop in windows:
        whole_periods(run["flo"], start, stop, "the LO")
    path = folder / COMPRESSION["file"]
    table = read_table(path)
    time = column(table, "time", path)
    source = column(table, "v(source)", path)
    rf_in = column(table, "v(rf_in)", path)
    # a matched input sees half the source EMF
    inputs = {"source": [abs(source_tone(time, source, run["frf"], start, stop, "v(source)")) / 2 for start, stop in windows],
              "rf_in": [abs(tone(time, rf_in, run["frf"], start, stop)) for start, stop in windows]}
    gains = {reference: {} for reference in inputs}
    for name, wave in paths(table, path).items():
        fits = [fit(time, wave, (fif, *companions(fif, run["flo"], (fif,))), start, stop) for start, stop in windows]
        output = [abs(found["tones"][0]) for found in fits]
        if ramps is not None:
            ramps |= {(name, side): found["ramp"] for side, found in zip(("small", "large"), fits)}
        for reference, levels in inputs.items():
            gains[reference][name] = [decibels(out / level) for out, level in zip(output, levels)]
    return gains


def compression(folder):
    ramps = {}
    gains = compression_gains(folder, ramps)
    changes = {reference: {name: large - small for name, (small, large) in sides.items()} for reference, sides in gains.items()}
    # the specification gives the input as a level, so the source's EMF is the reference
    return {"gain_change_db": worst_signed(changes["source"].values()),
            "gain_change_i_db": changes["source"]["i"], "gain_change_q_db": changes["source"]["q"],
            "gain_change_rf_in_db": worst_signed(changes["rf_in"].values())} | {
            f"if_ramp_{name}_{side}_mv": ramp * 1e3 for (name, side), ramp in sorted(ramps.items())}


def _exponential(omega, start, stop):
    """Integral of exp(j omega t) and of exp(j omega t) (t - middle) / length over [start, stop]."""
    length, middle = stop - start, (start + stop) / 2
    if omega == 0:
        return complex(length), 0j
    ends = [cmath.exp(1j * omega * t) for t in (start, stop)]
    plain = (ends[1] - ends[0]) / (1j * omega)
    sloped = ((stop - middle) * ends[1] - (start - middle) * ends[0]) / (1j * omega) + (ends[1] - ends[0]) / omega**2
    return plain, sloped / length


def fit(time, values, frequencies, start, stop):
    """Level, ramp and tones that best fit a waveform over [start, stop], in continuous time.

    The waveform is taken as piecewise-linear between its points, so that the LO's ripple, however
    coarsely sampled, moves the fit by no more than about 100 / (2 pi f_LO T) of its amplitude. The
    level is the line's mean, the ramp its change across the window, and each tone a complex peak
    amplitude as tone() gives it.
    """
    if not 0 <= start < stop:
        raise MeasureError(f"the window runs from {start:.4g} to {stop:.4g} s")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the data ({time[0]:.4g} to {time[-1]:.4g} s) does not cover the window {start:.4g} to {stop:.4g} s")
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError(f"a tone is fitted twice among {', '.join(f'{frequency:.6g}' for frequency in frequencies)} Hz")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the waveform holds a value that is not finite")
    length = stop - start
    middle = (start + stop) / 2

    # projections of the waveform on the line and on each tone, exact for straight segments
    t, v = segments(time, values, start, stop)
    r = (t - middle) / length
    h = np.diff(t)
    projections = [np.sum(h * (v[:-1] + v[1:]) / 2),
                   np.sum(h * (2 * v[:-1] * r[:-1] + v[:-1] * r[1:] + v[1:] * r[:-1] + 2 * v[1:] * r[1:]) / 6)]
    for frequency in frequencies:
        amplitude = tone(time, values, frequency, start, stop) * length / 2
        projections += [amplitude.real, -amplitude.imag]

    # products of the basis functions 1, r, cos and sin of each tone, in closed form
    omegas = [2 * math.pi * frequency for frequency in frequencies]
    size = 2 + 2 * len(omegas)
    gram = np.zeros((size, size))
    gram[0, 0], gram[1, 1] = length, length / 12
    for k, a in enumerate(omegas):
        plain, sloped = _exponential(a, start, stop)
        gram[0, 2 + 2 * k], gram[0, 3 + 2 * k] = plain.real, plain.imag
        gram[1, 2 + 2 * k], gram[1, 3 + 2 * k] = sloped.real, sloped.imag
        for m, b in enumerate(omegas[k:], k):
            difference, total = _exponential(a - b, start, stop)[0], _exponential(a + b, start, stop)[0]
            gram[2 + 2 * k, 2 + 2 * m] = (difference + total).real / 2
            gram[3 + 2 * k, 3 + 2 * m] = (difference - total).real / 2
            gram[2 + 2 * k, 3 + 2 * m] = (total - difference).imag / 2
            gram[3 + 2 * k, 2 + 2 * m] = (total + difference).imag / 2
    gram = np.triu(gram) + np.triu(gram, 1).T
    if np.linalg.cond(gram) > 1e9:
        raise MeasureError(f"the tones {', '.join(f'{frequency:.6g}' for frequency in frequencies)} Hz and a line "
                           f"can't be told apart from {start:.4g} to {stop:.4g} s")
    solution = np.linalg.solve(gram, np.array(projections))
    return {"level": float(solution[0]), "ramp": float(solution[1]),
            "tones": [complex(solution[2 + 2 * k], -solution[3 + 2 * k]) for k in range(len(omegas))]}


def drift(time, values, frequencies, start, stop):
    """Change over [start, stop] of the straight line that best fits a waveform together with the given tones."""
    return fit(time, values, frequencies, start, stop)["ramp"]


def psrr_rejections(folder):
    """The psrr table, its window and tones, and the rejection of each path at each tone in dB, by (path, tone)."""
    run_path = folder / PSRR["run"]
    run = read_run(run_path, PSRR["values"], numbered="tone")
    start, stop = window(run, "window", run_path)
    whole_periods(run["flo"], start, stop, "the LO")
    path = folder / PSRR["file"]
    table = read_table(path)
    time = column(table, "time", path)
    tones = run["tone"]
    if len(set(tones)) != len(tones):
        raise MeasureError(f"{run_path} gives a tone twice")
    ripples = {}
    for frequency in tones:
        ripples[frequency] = abs(tone(time, column(table, "v(vdd)", path), frequency, start, stop))
        if ripples[frequency] < 1e-4:
            raise MeasureError(f"{path}: no supply ripple at {frequency:.4g} Hz")
    rejections = {(name, frequency): decibels(ripples[frequency] / abs(tone(time, wave, frequency, start, stop)))
                  for name, wave in paths(table, path).items() for frequency in tones}
    return {"table": table, "path": path, "time": time, "window": (start, stop), "tones": tones, "rejections": rejections}


def psrr(folder):
    run = psrr_rejections(folder)
    table, path, time, (start, stop), tones = run["table"], run["path"], run["time"], run["window"], run["tones"]
    rejections = run["rejections"]
    worst = min(rejections, key=rejections.get)

    # settling
    # v_lo settles last after the LO starts. On the first mismatch sample the differential offsets
    # moved about 0.15 uV for each uV of v_lo, so a 0.3 mV drift reads as about 14 uV at the lowest
    # tone, 20 dB under the response that the limit allows with 8 mV of ripple.
    vlo_drift = drift(time, column(table, "v(xdut.vlo)", path), tones, start, stop)
    if abs(vlo_drift) > PSRR["vlo_drift"]:
        raise MeasureError(f"the bias has not settled: v_lo moves {vlo_drift * 1e3:.3f} mV over the window, "
                           f"against {PSRR['vlo_drift'] * 1e3:.3f} mV")
    common = sum(column(table, f"v(if_{port})", path) for port in ("ip", "in", "qp", "qn")) / 4
    return {"psrr_db": rejections[worst], "psrr_worst_mhz": worst[1] / 1e6,
            "vlo_drift_mv": vlo_drift * 1e3,
            "vcg_drift_mv": drift(time, column(table, "v(xdut.vcg)", path), tones, start, stop) * 1e3,
            "if_cm_drift_mv": drift(time, common, tones, start, stop) * 1e3}


def read_parts(path):
    """The deck's source resistor, its temperature in Celsius, and the instance paths of the IF part."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    parts = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words:
            parts[words[0]] = words[1:]
    if len(parts.get("source", [])) != 1 or len(parts.get("temperature", [])) != 1 or not parts.get("if_part"):
        raise MeasureError(f"{path} must name one source, one temperature and at least one if_part path")
    try:
        kelvin = float(parts["temperature"][0]) + 273.15
    except ValueError:
        raise MeasureError(f"{path}: the temperature {parts['temperature'][0]} is not a number") from None
    return parts["source"][0].lower(), kelvin, [prefix.lower().rstrip(".") + "." for prefix in parts["if_part"]]


def device_noise(path, frequency):
    """Output noise power density of each device at one frequency, checked against the total."""
    table = read_table(path)
    scale = column(table, "frequency", path)
    row = int(np.argmin(abs(scale - frequency)))
    if abs(scale[row] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path} has no point at {frequency:.6g} Hz")
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's total is the name that its own sources extend with "_"
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    found = {name[len("onoise_"):].lower(): float(table[name][row]) for name in devices}
    total = float(column(table, "onoise_spectrum", path)[row])
    if not total > 0 or abs(sum(found.values()) - total) > 0.01 * total:
        raise MeasureError(f"{path}: the devices' noise does not add up to onoise_spectrum (run with sqrnoise set)")
    return found


def instance_path(device):
    # kit devices are named like n.xdut.xcore.xm1.nsg13_lv_nmos, the deck's own like rsource
    return device.split(".", 1)[1] + "." if "." in device else device + "."


def noise_parts(folder, states=NOISE["states"]):
    """The RF and the IF part of the noise factor in each held state, by state.

    The RF part holds every device before node x at frf, the source included, and the IF part the
    devices after x at the IF, each against the source's noise at 290 K.
    """
    run_path = folder / NOISE["run"]
    run = read_run(run_path, NOISE["values"])
    frf, fif = run["frf"], intermediate(run, run_path)
    source, kelvin, if_part = read_parts(folder / "noise_parts.txt")

    def after_x(device):
        return instance_path(device).startswith(tuple(if_part))

    parts = {}
    for state in states:
        at_rf = device_noise(folder / f"noise_{state}_rf.dat", frf)
        if source not in at_rf:
            raise MeasureError(f"noise_{state}_rf.dat has no noise of the source {source}")
        # the source made its noise at the simulated temperature, the noise figure wants it at 290 K
        added = sum(power for device, power in at_rf.items() if not after_x(device)) - at_rf[source]
        rf_factor = 1 + added / (at_rf[source] * T0 / kelvin)
        at_if = device_noise(folder / f"noise_{state}_if_{state[0]}.dat", fif)
        # a renamed instance must not drop out of the IF part unseen
        if absent := [prefix for prefix in if_part if not any(instance_path(device).startswith(prefix) for device in at_if)]:
            raise MeasureError(f"noise_{state}_if_{state[0]}.dat has no noisy device under {' '.join(absent)}")
        if_noise = sum(power for device, power in at_if.items() if after_x(device))
        drive = read_table(folder / f"noise_{state}_drive.dat")
        load = read_table(folder / f"noise_{state}_load.dat")
        node = f"if_{state}"
        # RF current in the on TIA per volt of source EMF, from its voltage across the on side's load
        rf_current = _phasor(drive, node, frf) / _phasor(drive, "source", frf) / _phasor(load, node, frf)
        # a 25 % LO turns an RF current into sqrt(2)/pi of it as differential IF current
        conversion = math.sqrt(2) / math.pi * abs(rf_current) * abs(_phasor(load, node, fif))
        source_at_if = 2 * conversion**2 * 4 * BOLTZMANN * T0 * SOURCE_OHMS
        parts[state] = {"rf": rf_factor, "if": if_noise / source_at_if}
    return parts


def noise(folder):
    parts = noise_parts(folder)
    return {"nf_dsb_db": 10 * math.log10(max(part["rf"] + part["if"] for part in parts.values()))}


def _phasor(table, node, frequency):
    scale = column(table, "frequency", "an ac table")
    row = int(np.argmin(abs(scale - frequency)))
    if abs(scale[row] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"no ac point at {frequency:.6g} Hz")
    # wrdata writes a complex vector as its real and imaginary columns under one name
    real, imaginary = column(table, f"v({node})", "an ac table")[row], column(table, f"v({node})#2", "an ac table")[row]
    value = complex(real, imaginary)
    if value == 0:
        raise MeasureError(f"v({node}) is zero at {frequency:.6g} Hz")
    return value


BENCHES = {"chain": chain, "compression": compression, "psrr": psrr, "noise": noise}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: ifmeasure.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"ifmeasure {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"ifmeasure {argv[1]} failed: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    if argv[1] == "noise":
        print("nf_dsb_db is an estimate from .noise with the LO held in each of its four states.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
