#!/usr/bin/env python3
"""Parameters of the real-number model from the block runs of one corner, written to params.svh."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from ifmeasure import MeasureError, column, read_table, tone  # noqa: E402

SMALL_AMPLITUDE = 316.2e-6
FRF = 2.44e9
FIF = 10e6
WINDOW = (50e-9, 150e-9)
# the mixer run's second window, with the current of -28 dBm
LARGE_WINDOW = (200e-9, 300e-9)
POLE_FIT = (1e6, 40e6)
T_STEP = 0.5e-9

# a block whose bias has not started carries microamperes
LEAST_LNA_AMPS = 1e-3
VGN_RANGE = (0.3, 0.9)
X_HOLD_VOLTS = 2e-3

# fit limits
POLE_RESIDUAL = 0.02
COMPRESSION_RESIDUAL_DB = 0.1
# The bias loops put a dip and a peak into the common mode between 2 and 7 MHz,
# which one pole can't follow, so the fit is allowed 15 % of the largest response.
# An error under -80 dB of the ripple passes whatever its relative size, since the
# differential couplings sit there.
SUPPLY_RESIDUAL = 0.15
SUPPLY_FLOOR = 1e-4

ORDER = ("T_STEP", "VDD_DC", "VIF_HI", "VIF_LO", "G_RE", "G_IM", "K3", "K5", "A2_MAX", "B_I_RE", "B_I_IM", "B_Q_RE", "B_Q_IM",
         "RL_HI", "FP_HI", "RL_LO", "FP_LO", "HCM_K0", "HCM_K1", "HCM_F1", "HDI_K0", "HDI_K1", "HDI_F1", "HDQ_K0", "HDQ_K1", "HDQ_F1")


class DeriveError(Exception):
    pass


def table(path):
    try:
        return read_table(path)
    except MeasureError as error:
        raise DeriveError(str(error)) from None


def values(path, names):
    """Name and number pairs that a deck echoes, one a line."""
    path = Path(path)
    if not path.is_file():
        raise DeriveError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) != 2:
            raise DeriveError(f"{path}: the line '{line}' is not a name and a number")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise DeriveError(f"{path}: {words[1]} is not a number") from None
    if missing := [name for name in names if name not in found]:
        raise DeriveError(f"{path} has no {' '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in names):
        raise DeriveError(f"{path} holds a value that is not finite")
    return found


def phasor(data, name, path):
    return column(data, name, path) + 1j * column(data, name + "#2", path)


def check_bias(vgn, where):
    if not VGN_RANGE[0] <= vgn <= VGN_RANGE[1]:
        raise DeriveError(f"{where}: v_gn is {vgn:.3f} V, outside {VGN_RANGE[0]} to {VGN_RANGE[1]} V, so the bias has not started")


def emf_phasors(path, names):
    """Phasors at FRF of an ac table, per volt of the source's EMF."""
    data = table(path)
    row = nearest(column(data, "frequency", path), FRF, path)
    emf = phasor(data, "v(source_ac)", path)[row] - phasor(data, "v(source)", path)[row]
    if emf == 0:
        raise DeriveError(f"{path}: the source has no ac EMF")
    return [complex(phasor(data, name, path)[row] / emf) for name in names]


def short_circuit_current(folder):
    """LNA current into node x per volt of source EMF, with x held."""
    folder = Path(folder)
    operating = values(folder / "model_lna_op.txt", ("lna_dc_amps", "vgn_v", "x_v", "xrep_v"))
    check_bias(operating["vgn_v"], "model_lna_op.txt")
    if operating["lna_dc_amps"] < LEAST_LNA_AMPS:
        raise DeriveError(f"the LNA carries {operating['lna_dc_amps'] * 1e3:.3f} mA, so the bias has not started")
    # the holding source feeds the current that the LNA's drain pulls out of x
    current, = emf_phasors(folder / "model_lna_g.dat", ["i(vhold)"])
    return -current


def transconductance(folder):
    """Short-circuit current into x per volt at rf_in, where rf_in is taken with x loaded as in the chain.

    With x held, the LNA's gate-drain feedback is gone and rf_in sits about 20 % higher for the same EMF,
    which would put the model's gain near 1.5 dB low.
    """
    voltage, = emf_phasors(Path(folder) / "model_lna_loaded.dat", ["v(rf_in)"])
    if voltage == 0:
        raise DeriveError("model_lna_loaded.dat: v(rf_in) is zero")
    return short_circuit_current(folder) / voltage


def nearest(frequency, wanted, path):
    row = int(np.argmin(abs(frequency - wanted)))
    if abs(frequency[row] - wanted) > 1e-6 * wanted:
        raise DeriveError(f"{path} has no point at {wanted:.6g} Hz")
    return row


def one_pole(frequency, impedance, low=POLE_FIT[0], high=POLE_FIT[1]):
    """R and pole frequency of R in parallel with C, fitted to the admittance from low to high."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise DeriveError(f"fewer than three points from {low:.3g} to {high:.3g} Hz")
    omega = 2 * math.pi * frequency[inside]
    admittance = 1 / impedance[inside]
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega**2))
    if not conductance > 0 or not capacitance > 0:
        raise DeriveError(f"the load is not a resistor with a capacitor ({1 / conductance:.4g} ohm, {capacitance:.4g} F)")
    fitted = 1 / (conductance + 1j * omega * capacitance)
    residual = float(np.max(abs(fitted - impedance[inside]) / abs(impedance[inside])))
    return 1 / conductance, conductance / (2 * math.pi * capacitance), residual


def tia_load(folder, name):
    path = Path(folder) / name
    data = table(path)
    # the deck drives 1 A into the port
    resistance, pole, residual = one_pole(column(data, "frequency", path), phasor(data, "v(if_ip)", path))
    if residual > POLE_RESIDUAL:
        raise DeriveError(f"{path}: the one-pole fit is off by {residual:.1%}, more than {POLE_RESIDUAL:.0%}")
    return resistance, pole


def first_order(frequency, response):
    """K0, K1 and F1 of (K0 + K1 s/w1) / (1 + s/w1) fitted to a complex response, and the rms error."""
    s = 2j * math.pi * frequency

    def solve(corner):
        pole = 1 / (1 + s / (2 * math.pi * corner))
        basis = np.array([pole, 1 - pole])
        matrix = np.concatenate([basis.real, basis.imag], axis=1).T
        target = np.concatenate([response.real, response.imag])
        weights, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        error = float(np.sqrt(np.mean(abs(weights @ basis - response) ** 2)))
        return error, weights

    # the pole is searched on a log grid and refined by golden section, so it is never negative
    grid = np.logspace(3, 11, 161)
    errors = [solve(corner)[0] for corner in grid]
    best = int(np.argmin(errors))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    corner = math.exp((low + high) / 2)
    error, (k0, k1) = solve(corner)
    return float(k0), float(k1), corner, error


def supply(folder):
    folder = Path(folder)
    operating = values(folder / "model_supply_op.txt", ("x_v", "xrep_v", "vgn_v", "lo_v", "supply_amps"))
    check_bias(operating["vgn_v"], "model_supply_op.txt")
    if abs(operating["x_v"] - operating["xrep_v"]) > X_HOLD_VOLTS:
        raise DeriveError(f"model_supply_op.txt: x sits {abs(operating['x_v'] - operating['xrep_v']) * 1e3:.2f} mV from the replica's x")
    path = folder / "model_supply.dat"
    data = table(path)
    frequency = column(data, "frequency", path)
    ports = {port: phasor(data, f"v(if_{port})", path) for port in ("ip", "in", "qp", "qn")}
    # vdd carries 1 V of ac
    responses = {"HCM": sum(ports.values()) / 4, "HDI": ports["ip"] - ports["in"], "HDQ": ports["qp"] - ports["qn"]}
    found = {}
    for name, response in responses.items():
        k0, k1, corner, error = first_order(frequency, response)
        if error > max(SUPPLY_RESIDUAL * float(np.max(abs(response))), SUPPLY_FLOOR):
            raise DeriveError(f"{path}: the fit of {name} is off by {error:.3g} rms")
        found |= {f"{name}_K0": k0, f"{name}_K1": k1, f"{name}_F1": corner}
    return found


def window_mean(time, wave, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def conversion(if_tone, rf_tone, load_ohms, pole_hz, frequency=FIF):
    """Differential IF current per RF current, with the load and its pole at the IF divided out."""
    return complex(if_tone / rf_tone / (load_ohms / (1 + 1j * frequency / pole_hz)))


def mixer_table(folder, window=WINDOW):
    path = Path(folder) / "model_mixer.dat"
    data = table(path)
    time = column(data, "time", path)
    start, stop = window
    try:
        check_bias(window_mean(time, column(data, "v(vgn)", path), start, stop), "model_mixer.dat")
        injected = tone(time, column(data, "i(vinject)", path), FRF, start, stop)
        if abs(injected) == 0:
            raise DeriveError(f"{path}: no RF current is injected")
        tones = {"x": tone(time, column(data, "v(x)", path), FRF, start, stop),
                 "tank": tone(time, column(data, "i(vtank)", path), FRF, start, stop),
                 "i": tone(time, column(data, "v(if_ip)", path) - column(data, "v(if_in)", path), FIF, start, stop),
                 "q": tone(time, column(data, "v(if_qp)", path) - column(data, "v(if_qn)", path), FIF, start, stop)}
    except MeasureError as error:
        raise DeriveError(f"{path}: {error}") from None
    level = np.mean([window_mean(time, column(data, f"v(if_{port})", path), start, stop) for port in ("ip", "in", "qp", "qn")])
    return injected, tones, float(level)


def mixer_compression(folder):
    """K of the mixer's gain 1 + K |i|^2 against the RF current into x, from its two windows, and the gain ratio.

    The ratio is the geometric mean of I and Q. One large level fixes a cubic term only.
    """
    small_current, small, _ = mixer_table(folder, WINDOW)
    large_current, large, _ = mixer_table(folder, LARGE_WINDOW)
    if not abs(large_current) > abs(small_current):
        raise DeriveError("the mixer run's second window has no larger current than its first")
    ratios = [abs(large[name] / large_current) / abs(small[name] / small_current) for name in ("i", "q")]
    ratio = math.sqrt(ratios[0] * ratios[1])
    return (ratio - 1) / abs(large_current) ** 2, ratio


def combined_gain(amplitude, gain, transfer, mixer_k):
    """The LNA's gain curve times the mixer's, at the current that the LNA puts into x at each level."""
    current = abs(transfer) * amplitude * gain / gain[0]
    return gain * (1 + mixer_k * current**2)


def x_load_ohms(folder):
    """Resistance that stands for the running switches at node x: the real part of what the core takes there."""
    injected, tones, _ = mixer_table(folder)
    admittance = (injected - tones["tank"]) / tones["x"]
    if not admittance.real > 0:
        raise DeriveError(f"the core's admittance at x has a real part of {admittance.real:.4g} S")
    return float(1 / admittance.real)


def compression_points(folder):
    """Available amplitude and the magnitude of the load current per volt at rf_in, at each level."""
    folder = Path(folder)
    schedule = values(folder / "model_compression_levels.txt", ("frf", "levels", "settle_periods", "window_periods"))
    path = folder / "model_compression.dat"
    data = table(path)
    time = column(data, "time", path)
    period = 1 / schedule["frf"]
    length = (schedule["settle_periods"] + schedule["window_periods"]) * period
    check_bias(float(np.mean(column(data, "v(vgn)", path))), "model_compression.dat")
    current = column(data, "i(vtank)", path) - column(data, "i(vhold)", path)
    amplitudes, gains = [], []
    try:
        for level in range(int(round(schedule["levels"]))):
            start, stop = level * length + schedule["settle_periods"] * period, (level + 1) * length
            # the source's EMF is twice the available amplitude at a matched input
            amplitudes.append(abs(tone(time, column(data, "v(source)", path), schedule["frf"], start, stop)) / 2)
            voltage = tone(time, column(data, "v(rf_in)", path), schedule["frf"], start, stop)
            gains.append(abs(tone(time, current, schedule["frf"], start, stop) / voltage))
    except (MeasureError, ZeroDivisionError) as error:
        raise DeriveError(f"{path}: {error}") from None
    return np.array(amplitudes), np.array(gains)


def compression_fit(amplitude, gain):
    """K3 and K5 of gain = g0 (1 + K3 A^2 + K5 A^4), least squares in relative terms, and the worst error in dB."""
    a2 = amplitude**2
    matrix = np.array([np.ones_like(a2), a2, a2**2]).T / gain[:, None]
    (g0, g1, g2), *_ = np.linalg.lstsq(matrix, np.ones_like(a2), rcond=None)
    fitted = g0 + g1 * a2 + g2 * a2**2
    if not np.all(fitted > 0):
        raise DeriveError("the compression fit crosses zero gain")
    return g1 / g0, g2 / g0, float(np.max(abs(20 * np.log10(fitted / gain))))


def compressed_range(gain, depth_db=1.0):
    """Number of levels up to and including the first that has lost depth_db against the lowest."""
    lost = np.flatnonzero(20 * np.log10(gain / gain[0]) <= -depth_db)
    return int(lost[0]) + 1 if len(lost) else len(gain)


def a2_max(k3, k5, highest):
    """The a2 where A (1 + K3 a2 + K5 a2^2) stops rising, or the highest a2 swept when it rises throughout."""
    roots = np.roots([5 * k5, 3 * k3, 1]) if k5 != 0 else (np.array([-1 / (3 * k3)]) if k3 != 0 else np.array([]))
    rising_until = [root.real for root in np.atleast_1d(roots) if abs(root.imag) < 1e-12 * abs(root) and root.real > 0]
    return min(rising_until) if rising_until else highest


def injected_amps(folder):
    """Peak RF current for the mixer run, the LNA's short-circuit current at -60 dBm available."""
    return abs(short_circuit_current(folder)) * 2 * SMALL_AMPLITUDE


def derive(folder, corner, vdd):
    folder = Path(folder)
    found = {"T_STEP": T_STEP, "VDD_DC": vdd}
    transfer = transconductance(folder)
    found |= {"G_RE": transfer.real, "G_IM": transfer.imag}

    found["RL_HI"], found["FP_HI"] = tia_load(folder, "model_tia_hi.dat")
    found["RL_LO"], found["FP_LO"] = tia_load(folder, "model_tia_lo.dat")

    injected, tones, level = mixer_table(folder)
    for name in ("i", "q"):
        value = conversion(tones[name], injected, found["RL_HI"], found["FP_HI"])
        found[f"B_{name.upper()}_RE"], found[f"B_{name.upper()}_IM"] = value.real, value.imag
    found["VIF_HI"] = level
    # the same TIA current in the low-gain load
    found["VIF_LO"] = vdd - (vdd - level) * found["RL_LO"] / found["RL_HI"]

    # compression of the LNA with x loaded, and of the switches and TIAs after x
    amplitude, gain = compression_points(folder)
    mixer_k, _ = mixer_compression(folder)
    gain = combined_gain(amplitude, gain, transfer, mixer_k)
    positive = np.flatnonzero(gain <= 0)
    gain = gain[:positive[0]] if len(positive) else gain
    fitted = compressed_range(gain)
    found["K3"], found["K5"], error = compression_fit(amplitude[:fitted], gain[:fitted])
    if error > COMPRESSION_RESIDUAL_DB:
        raise DeriveError(f"the compression fit is off by {error:.3f} dB, more than {COMPRESSION_RESIDUAL_DB} dB")
    found["A2_MAX"] = a2_max(found["K3"], found["K5"], float(np.max(amplitude) ** 2))

    found |= supply(folder)
    if bad := [name for name in ORDER if not math.isfinite(found[name])]:
        raise DeriveError(f"{' '.join(bad)} not finite")
    return found


def write_params(folder, corner, vdd):
    found = derive(folder, corner, vdd)
    path = Path(folder) / "params.svh"
    lines = [f"// generated by model/derive.py from the block runs of corner {corner}; not to be edited"]
    lines += [f"localparam real {name} = {found[name]:.9e};" for name in ORDER]
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv):
    if len(argv) != 2:
        print("usage: derive.py FOLDER (with SIGNOFF_CORNER and SIGNOFF_VDD set)", file=sys.stderr)
        return 2
    try:
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("derive failed: SIGNOFF_CORNER and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        path = write_params(argv[1], corner, vdd)
    except DeriveError as error:
        print(f"derive failed: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
