#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the tables of one sign-off run folder."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from ifmeasure import MeasureError, chain_run, column, compression_gains, paths, psrr_rejections, read_table, segments, tone  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}

# available input power of the compression bench's two windows, in its order
COMPRESSION_LEVELS_DBM = (-60.0, -28.0)
MODEL_CURVE = "model_curve.dat"
MODEL_HEADER = ["p_in_dbm", "gain_i_db", "gain_q_db"]

SPECTRUM_RUN = "tt_ripple_vpp_0.02"
SPECTRUM_STEP = 10e6
SPECTRUM_TOP = 200e6

S11_BAND = (2.40e9, 2.48e9)
S11_LIMIT_DB = -9.0
PSRR_LIMIT_DB = 35.0
GAIN_LIMIT_DB = 20.0

PLOTS = ("gain", "s11", "psrr", "spectrum")


def run_folder(run, bench, name):
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    return folder


# transistor gain at the compression bench's two levels

def gain_points(folder):
    """Gain on I and on Q against rf_in in each window of compression.dat, in dB, in the order of COMPRESSION_LEVELS_DBM."""
    # the model takes the voltage at rf_in, so its curve is drawn against the same reference
    return compression_gains(Path(folder))["rf_in"]


def model_curve(path):
    """Input level and the model's gain on I and Q from model_curve.dat."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != MODEL_HEADER:
        raise MeasureError(f"{path} must start with the line '{' '.join(MODEL_HEADER)}'")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise MeasureError(f"{path} must hold at least two rows of three numbers")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the input levels do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


# supply rejection at each tone

def rejection_per_tone(folder):
    """Tones of psrr.dat and the rejection on I and on Q at each, in dB, as benches/ifmeasure.py psrr defines it."""
    run = psrr_rejections(Path(folder))
    tones, rejections = run["tones"], run["rejections"]
    return (np.array(tones), *(np.array([rejections[side, frequency] for frequency in tones]) for side in ("i", "q")))


# spectrum of the IF output

def window_mean(time, values, start, stop):
    """Mean over [start, stop] of a piecewise-linear waveform."""
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the data ({time[0]:.4g} to {time[-1]:.4g} s) does not cover the window {start:.4g} to {stop:.4g} s")
    t, v = segments(time, values, start, stop)
    return float(np.sum(np.diff(t) * (v[:-1] + v[1:]) / 2) / (stop - start))


def spectrum(time, values, start, stop, step=SPECTRUM_STEP, top=SPECTRUM_TOP):
    """Frequencies from DC to top in steps of step, and the magnitude at each (the mean at DC, the peak elsewhere)."""
    count = int(round(top / step))
    frequencies = step * np.arange(count + 1)
    magnitudes = [abs(window_mean(time, values, start, stop))]
    magnitudes += [abs(tone(time, values, frequency, start, stop)) for frequency in frequencies[1:]]
    return frequencies, np.array(magnitudes)


def if_spectrum(folder):
    run = chain_run(Path(folder))
    return spectrum(run["time"], paths(run["table"], run["path"])["i"], *run["window"])


# input reflection

def s11_curve(folder):
    """Frequency and S11 in dB from the s11 bench's table of the reflected wave."""
    path = Path(folder) / "s11.dat"
    table = read_table(path)
    frequency = column(table, "frequency", path)
    reflected = column(table, "v(reflected)", path) + 1j * column(table, "v(reflected)#2", path)
    if np.any(reflected == 0):
        raise MeasureError(f"{path}: the reflected wave is zero")
    if frequency[0] > S11_BAND[0] or frequency[-1] < S11_BAND[1]:
        raise MeasureError(f"{path} does not cover {S11_BAND[0] / 1e9:.2f} to {S11_BAND[1] / 1e9:.2f} GHz")
    return frequency, 20 * np.log10(abs(reflected))


# drawing

def pyplot():
    # imported here, so that the tests of the computations run without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def figure():
    return pyplot().subplots(figsize=(6.4, 3.9), dpi=100)


def finish(chart, axes, path, origin, columns=1):
    axes.grid(True, which="both", color="0.88", linewidth=0.6)
    axes.legend(fontsize=7, loc="best", ncol=columns)
    chart.text(0.01, 0.01, f"generated by doc/plots.py from {origin}", fontsize=6.5, color="0.35")
    chart.tight_layout(rect=(0, 0.04, 1, 1))
    chart.savefig(path)
    pyplot().close(chart)


def draw_gain(run, output, origin):
    if not (run / "spec" / "model").is_dir():
        raise MeasureError(f"the model has not run in {run} (spec/model is missing)")
    curves = {corner: model_curve(run_folder(run, "model", corner) / MODEL_CURVE) for corner in CORNERS}
    points = {corner: gain_points(run_folder(run, "compression", corner)) for corner in CORNERS}
    chart, axes = figure()
    for corner in CORNERS:
        level, gain_i, gain_q = curves[corner]
        colour = COLOURS[corner]
        axes.plot(level, gain_i, color=colour, label=f"model {corner}, I")
        axes.plot(level, gain_q, color=colour, linestyle="--", label=f"model {corner}, Q")
        axes.plot(COMPRESSION_LEVELS_DBM, points[corner]["i"], "o", color=colour, label=f"transistors {corner}, I")
        axes.plot(COMPRESSION_LEVELS_DBM, points[corner]["q"], "s", color=colour, fillstyle="none",
                  label=f"transistors {corner}, Q")
    axes.axhline(GAIN_LIMIT_DB, color="0.3", linewidth=0.8, linestyle=":", label="limit")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    finish(chart, axes, output / "gain.png", origin, columns=2)


def draw_s11(run, output, origin):
    curves = {corner: s11_curve(run_folder(run, "s11", corner)) for corner in CORNERS}
    chart, axes = figure()
    for corner, (frequency, s11) in curves.items():
        axes.plot(frequency / 1e9, s11, color=COLOURS[corner], label=corner)
    axes.axvspan(S11_BAND[0] / 1e9, S11_BAND[1] / 1e9, color="0.93")
    axes.axhline(S11_LIMIT_DB, color="0.3", linewidth=0.8, linestyle=":", label="limit")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    finish(chart, axes, output / "s11.png", origin)


def draw_psrr(run, output, origin):
    rejections = {corner: rejection_per_tone(run_folder(run, "psrr", corner)) for corner in CORNERS}
    chart, axes = figure()
    for corner, (tones, rejection_i, rejection_q) in rejections.items():
        axes.semilogx(tones / 1e6, rejection_i, "o-", color=COLOURS[corner], label=f"{corner}, I")
        axes.semilogx(tones / 1e6, rejection_q, "s--", color=COLOURS[corner], fillstyle="none", label=f"{corner}, Q")
    axes.axhline(PSRR_LIMIT_DB, color="0.3", linewidth=0.8, linestyle=":", label="limit")
    axes.set_xticks([1, 2, 3, 5, 7, 10, 14, 20], ["1", "2", "3", "5", "7", "10", "14", "20"])
    axes.set_xlabel("ripple frequency (MHz)")
    axes.set_ylabel("supply to differential IF rejection (dB)")
    finish(chart, axes, output / "psrr.png", origin)


def draw_spectrum(run, output, origin):
    frequencies, magnitudes = if_spectrum(run_folder(run, "chain", SPECTRUM_RUN))
    # a bin with nothing in it is drawn at the bottom of the axis
    levels = 20 * np.log10(np.maximum(magnitudes, 1e-9))
    bottom = math.floor(min(levels.min(), -120.0) / 10) * 10
    chart, axes = figure()
    axes.vlines(frequencies / 1e6, bottom, levels, color=COLOURS["tt"], linewidth=2, label="if_ip - if_in, tt")
    axes.plot(frequencies / 1e6, levels, "o", color=COLOURS["tt"], markersize=3)
    axes.set_ylim(bottom, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBV, peak; DC as mean)")
    finish(chart, axes, output / "if_spectrum.png", origin)


DRAW = {"gain": draw_gain, "s11": draw_s11, "psrr": draw_psrr, "spectrum": draw_spectrum}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("run", nargs="?", default="build/signoff/rx", help="sign-off run folder")
    parser.add_argument("--only", default=",".join(PLOTS), help="plots to draw, with commas between them")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent), help="folder for the PNGs")
    arguments = parser.parse_args(argv[1:])
    wanted = [name for name in arguments.only.split(",") if name]
    if not wanted or any(name not in DRAW for name in wanted):
        parser.error(f"--only takes some of {','.join(PLOTS)}")
    run = Path(arguments.run)
    if not (run / "spec").is_dir():
        print(f"plots.py: {run} is not a sign-off run folder (no spec/ in it)", file=sys.stderr)
        return 1

    # every plot is tried, so one missing table does not hide the others
    failed = 0
    for name in wanted:
        try:
            DRAW[name](run, Path(arguments.out), arguments.run)
        except MeasureError as error:
            print(f"plots.py: {name} failed: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
