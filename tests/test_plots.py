import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from ifmeasure import MeasureError  # noqa: E402
from test_ifmeasure import CHAIN_RUN, COMPRESSION_RUN, PSRR_RUN, cosine, uneven_time, write_run  # noqa: E402


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def split(prefix, difference, common=0.9):
    return {f"v(if_{prefix}p)": common + difference / 2, f"v(if_{prefix}n)": common - difference / 2}


# gain at the compression bench's two levels

def write_compression(folder, gains_i, gains_q):
    time = uneven_time(49e-9, 300e-9, 5e-12, seed=5)
    late = time >= 150e-9
    amplitude = np.where(late, 25.18e-3, 316e-6)
    # the input loses 0.2 dB more at the large level, which the plot's gain against rf_in leaves out
    emf = 2 * amplitude * np.where(late, 10 ** (0.4 / 20), 10 ** (0.2 / 20))
    columns = {"time": time, "v(source)": emf * np.sin(2 * math.pi * 2.44e9 * time + 0.2),
               "v(rf_in)": amplitude * np.sin(2 * math.pi * 2.44e9 * time)}
    for side, (small, large) in (("i", gains_i), ("q", gains_q)):
        gain = np.where(late, 10 ** (large / 20), 10 ** (small / 20))
        columns.update(split(side, gain * amplitude * np.cos(2 * math.pi * 10e6 * time + 0.7)))
    write_table(folder / "compression.dat", columns)
    write_run(folder / "compression_run.txt", COMPRESSION_RUN)


def test_gain_points_in_level_order(tmp_path):
    write_compression(tmp_path, (24.0, 23.0), (25.0, 24.5))
    points = plots.gain_points(tmp_path)
    assert points["i"] == pytest.approx([24.0, 23.0], abs=0.03)
    assert points["q"] == pytest.approx([25.0, 24.5], abs=0.03)


def test_gain_points_follow_the_rising_gain_too(tmp_path):
    write_compression(tmp_path, (22.0, 22.6), (21.0, 20.2))
    points = plots.gain_points(tmp_path)
    assert points["i"] == pytest.approx([22.0, 22.6], abs=0.03)
    assert points["q"] == pytest.approx([21.0, 20.2], abs=0.03)


def test_gain_points_need_the_table(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        plots.gain_points(tmp_path)


def test_gain_points_refuse_a_table_without_q(tmp_path):
    time = uneven_time(49e-9, 300e-9)
    write_table(tmp_path / "compression.dat", {"time": time, "v(source)": cosine(time, 1e-3, 2.44e9), "v(rf_in)": time, **split("i", time)})
    write_run(tmp_path / "compression_run.txt", COMPRESSION_RUN)
    with pytest.raises(MeasureError, match="if_qp"):
        plots.gain_points(tmp_path)


# the model's curve

def write_curve(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_model_curve_reads_its_columns(tmp_path):
    path = tmp_path / "model_curve.dat"
    write_curve(path, "p_in_dbm gain_i_db gain_q_db\n-60 24.9 24.8\n-58 24.9 24.8\n-10 21.0 20.5\n")
    level, gain_i, gain_q = plots.model_curve(path)
    assert list(level) == [-60, -58, -10]
    assert list(gain_i) == [24.9, 24.9, 21.0]
    assert list(gain_q) == [24.8, 24.8, 20.5]


@pytest.mark.parametrize("text", [
    "",
    "p_in_dbm gain_q_db gain_i_db\n-60 24.9 24.8\n-58 24.9 24.8\n",
    "p_in_dbm gain_i_db gain_q_db\n-60 24.9 24.8\n",
    "p_in_dbm gain_i_db gain_q_db\n-60 24.9 24.8\n-58 24.9\n",
    "p_in_dbm gain_i_db gain_q_db\n-60 24.9 24.8\n-58 nan 24.8\n",
    "p_in_dbm gain_i_db gain_q_db\n-60 24.9 24.8\n-58 24.9 x\n",
    "p_in_dbm gain_i_db gain_q_db\n-58 24.9 24.8\n-60 24.9 24.8\n",
])
def test_model_curve_refuses_a_garbled_table(tmp_path, text):
    path = tmp_path / "model_curve.dat"
    write_curve(path, text)
    with pytest.raises(MeasureError):
        plots.model_curve(path)


def test_gain_plot_fails_without_the_model(tmp_path, capsys):
    write_compression(tmp_path / "spec" / "compression" / "tt", (24.0, 23.0), (25.0, 24.5))
    assert plots.main(["plots.py", str(tmp_path), "--only", "gain", "--out", str(tmp_path)]) == 1
    assert "model has not run" in capsys.readouterr().err
    assert not (tmp_path / "gain.png").exists()


def test_gain_plot_fails_on_a_missing_corner_of_the_model(tmp_path, capsys):
    for corner in ("tt", "slow"):
        write_curve(tmp_path / "spec" / "model" / corner / "model_curve.dat",
                    "p_in_dbm gain_i_db gain_q_db\n-60 24.9 24.8\n-58 24.9 24.8\n")
    assert plots.main(["plots.py", str(tmp_path), "--only", "gain", "--out", str(tmp_path)]) == 1
    assert "model/fast is missing" in capsys.readouterr().err


# supply rejection at each tone

TONES = (1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 14e6, 20e6)
REJECTION_I = (50.0, 62.0, 45.0, 58.0, 70.0, 55.0, 48.0, 66.0)
REJECTION_Q = (53.0, 57.0, 49.0, 61.0, 44.0, 52.0, 59.0, 47.0)


def write_psrr(folder, peak=8e-3, rejection_i=REJECTION_I, rejection_q=REJECTION_Q, offset=400e-9):
    time = np.arange(0, 1.0e-6 + 1e-13, 0.1e-9) + offset
    supply = np.full_like(time, 1.2)
    waves = {"i": 0.0, "q": 0.0}
    for index, frequency in enumerate(TONES):
        phase = 40.0 * index
        supply = supply + cosine(time, peak, frequency, phase)
        waves["i"] = waves["i"] + cosine(time, peak * 10 ** (-rejection_i[index] / 20), frequency, phase + 25)
        waves["q"] = waves["q"] - cosine(time, peak * 10 ** (-rejection_q[index] / 20), frequency, phase)
    columns = {"time": time, "v(vdd)": supply, **split("i", waves["i"]), **split("q", waves["q"])}
    columns["v(xdut.vlo)"] = np.full_like(time, 0.7)
    columns["v(xdut.vcg)"] = np.full_like(time, 0.9)
    write_table(folder / "psrr.dat", columns)
    write_run(folder / "psrr_run.txt", PSRR_RUN | {"window_start": offset, "window_stop": offset + 1e-6}
              | {f"tone{index}": frequency for index, frequency in enumerate(TONES, 1)})


def test_rejection_at_each_tone(tmp_path):
    write_psrr(tmp_path)
    tones, rejection_i, rejection_q = plots.rejection_per_tone(tmp_path)
    assert list(tones) == list(TONES)
    assert rejection_i == pytest.approx(REJECTION_I, abs=0.05)
    assert rejection_q == pytest.approx(REJECTION_Q, abs=0.05)


def test_rejection_with_i_and_q_swapped(tmp_path):
    write_psrr(tmp_path, rejection_i=REJECTION_Q, rejection_q=REJECTION_I)
    _, rejection_i, rejection_q = plots.rejection_per_tone(tmp_path)
    assert rejection_i == pytest.approx(REJECTION_Q, abs=0.05)
    assert rejection_q == pytest.approx(REJECTION_I, abs=0.05)


def test_rejection_does_not_depend_on_the_ripple_level(tmp_path):
    write_psrr(tmp_path, peak=2e-3)
    _, rejection_i, _ = plots.rejection_per_tone(tmp_path)
    assert rejection_i == pytest.approx(REJECTION_I, abs=0.05)


def test_rejection_needs_ripple(tmp_path):
    write_psrr(tmp_path, peak=1e-5)
    with pytest.raises(MeasureError, match="no supply ripple"):
        plots.rejection_per_tone(tmp_path)


def test_rejection_reads_the_tones_of_the_run(tmp_path):
    # the run file names the last two tones in the other order
    write_psrr(tmp_path)
    write_run(tmp_path / "psrr_run.txt", PSRR_RUN | {"window_start": 400e-9, "window_stop": 1400e-9}
              | {f"tone{index}": frequency for index, frequency in enumerate(TONES[:6] + (20e6, 14e6), 1)})
    tones, rejection_i, _ = plots.rejection_per_tone(tmp_path)
    assert list(tones) == list(TONES[:6] + (20e6, 14e6))
    assert rejection_i == pytest.approx(REJECTION_I[:6] + (REJECTION_I[7], REJECTION_I[6]), abs=0.05)


def test_spectrum_needs_the_run_file(tmp_path):
    time = uneven_time(0, 150e-9, 10e-12, seed=5)
    write_table(tmp_path / "chain.dat", {"time": time, **split("i", cosine(time, 5e-3, 10e6)), **split("q", time)})
    with pytest.raises(MeasureError, match="chain_run.txt is missing"):
        plots.if_spectrum(tmp_path)


def test_rejection_needs_a_whole_window(tmp_path):
    write_psrr(tmp_path)
    path = tmp_path / "psrr.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="does not cover"):
        plots.rejection_per_tone(tmp_path)


# spectrum of the IF output

def test_spectrum_of_known_tones():
    time = uneven_time(40e-9, 160e-9, 10e-12, seed=5)
    wave = (-0.02 + cosine(time, 0.1, 10e6, 30) + cosine(time, 1e-3, 50e6, -80)
            + cosine(time, 2e-4, 120e6, 10) + cosine(time, 1e-4, 200e6))
    frequencies, magnitudes = plots.spectrum(time, wave, 50e-9, 150e-9)
    assert list(frequencies) == pytest.approx([10e6 * k for k in range(21)])
    expected = np.zeros(21)
    expected[[0, 1, 5, 12, 20]] = [0.02, 0.1, 1e-3, 2e-4, 1e-4]
    assert magnitudes == pytest.approx(expected, abs=2e-6)


def test_spectrum_refuses_a_window_outside_the_data():
    time = np.linspace(60e-9, 160e-9, 5000)
    with pytest.raises(MeasureError):
        plots.spectrum(time, cosine(time, 1, 10e6), 50e-9, 150e-9)


def test_window_mean_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 6.0, 8.0])
    assert plots.window_mean(time, values, 1.0, 3.0) == pytest.approx(4.0)
    assert plots.window_mean(time, values, 0.5, 2.0) == pytest.approx(2.5)


def test_if_spectrum_reads_the_differential_i_output(tmp_path):
    time = uneven_time(0, 250e-9, 10e-12, seed=5)
    columns = {"time": time, "v(source)": cosine(time, 632e-6, 2.44e9), "v(rf_in)": cosine(time, 316e-6, 2.44e9)}
    columns.update(split("i", cosine(time, 5e-3, 10e6) + cosine(time, 2e-5, 50e6)))
    columns.update(split("q", cosine(time, 0.3, 40e6)))
    write_table(tmp_path / "chain.dat", columns)
    write_run(tmp_path / "chain_run.txt", CHAIN_RUN)
    frequencies, magnitudes = plots.if_spectrum(tmp_path)
    assert magnitudes[1] == pytest.approx(5e-3, rel=1e-3)
    assert magnitudes[5] == pytest.approx(2e-5, abs=1e-7)
    assert magnitudes[4] < 1e-7


# input reflection

def write_s11(folder, start=2.38e9, stop=2.50e9):
    frequency = np.linspace(start, stop, 121)
    reflected = 0.1 * np.exp(1j * frequency / 1e8) * (frequency / 2.44e9) ** 2
    # wrdata writes a complex vector as two columns of one name
    lines = ["frequency v(reflected) v(reflected)"]
    lines += [f"{f:.10e} {r.real:.10e} {r.imag:.10e}" for f, r in zip(frequency, reflected)]
    (folder / "s11.dat").write_text("\n".join(lines) + "\n")


def test_s11_in_decibels(tmp_path):
    write_s11(tmp_path)
    frequency, s11 = plots.s11_curve(tmp_path)
    assert frequency[60] == pytest.approx(2.44e9)
    assert s11[60] == pytest.approx(-20.0, abs=1e-6)
    assert s11[0] == pytest.approx(-20.0 + 40 * math.log10(2.38 / 2.44), abs=1e-6)


def test_s11_must_cover_the_band(tmp_path):
    write_s11(tmp_path, start=2.41e9)
    with pytest.raises(MeasureError, match="does not cover"):
        plots.s11_curve(tmp_path)


# run folders

def test_a_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main(["plots.py", str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1
    assert "not a sign-off run folder" in capsys.readouterr().err


def test_a_missing_bench_folder_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert plots.main(["plots.py", str(tmp_path), "--only", "psrr,spectrum,s11", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "psrr failed" in error and "spectrum failed" in error and "s11 failed" in error


def test_a_missing_table_fails(tmp_path, capsys):
    for corner in plots.CORNERS:
        (tmp_path / "spec" / "s11" / corner).mkdir(parents=True)
    assert plots.main(["plots.py", str(tmp_path), "--only", "s11", "--out", str(tmp_path)]) == 1
    assert "s11.dat is missing" in capsys.readouterr().err
