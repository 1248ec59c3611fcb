import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ifmeasure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "ifmeasure.py"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(path, values):
    # as ngspice prints a vector with numdgt=12
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def uneven_time(start, stop, step=10e-12, seed=3):
    # a transient's own time points: uneven, at most one step apart
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.0, int(2 * (stop - start) / step))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def cosine(time, amplitude, frequency, degrees=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + math.radians(degrees))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# single-bin amplitude

def test_tone_amplitude_and_phase_on_uneven_points():
    time = uneven_time(99e-9, 300e-9)
    wave = cosine(time, 0.3, 2.44e9, 30) + cosine(time, 0.2, 10e6, -60) + 0.05
    rf = ifmeasure.tone(time, wave, 2.44e9, 100e-9, 300e-9)
    intermediate = ifmeasure.tone(time, wave, 10e6, 100e-9, 300e-9)
    assert abs(rf) == pytest.approx(0.3, rel=3e-3)
    assert math.degrees(np.angle(rf)) == pytest.approx(30, abs=0.2)
    assert abs(intermediate) == pytest.approx(0.2, rel=1e-4)
    assert math.degrees(np.angle(intermediate)) == pytest.approx(-60, abs=0.01)


def test_tone_refuses_a_window_outside_the_data():
    time = uneven_time(150e-9, 300e-9)
    with pytest.raises(ifmeasure.MeasureError):
        ifmeasure.tone(time, cosine(time, 1, 10e6), 10e6, 100e-9, 300e-9)


def test_tone_refuses_a_window_of_broken_periods():
    time = uneven_time(99e-9, 300e-9)
    with pytest.raises(ifmeasure.MeasureError):
        ifmeasure.tone(time, cosine(time, 1, 10e6), 10e6, 100e-9, 250e-9)



# tones fitted with a level and a ramp

@pytest.mark.parametrize("ramp", [0.35e-3, -0.35e-3])
@pytest.mark.parametrize("start", [50e-9, 250e-9])
def test_fit_of_a_tone_on_a_ramp(ramp, start):
    # 4.6 mV at 10 MHz on 0.9 V, with a spur and a line that changes by ramp across the window
    stop = start + 100e-9
    time = uneven_time(start - 1e-9, stop + 1e-9)
    wave = 0.9 + ramp * ((time - start) / 100e-9 - 0.5) + cosine(time, 4.6e-3, 10e6, 37) + cosine(time, 0.1e-3, 50e6, -120)
    found = ifmeasure.fit(time, wave, (10e6, 40e6, 50e6, 60e6), start, stop)
    assert found["level"] == pytest.approx(0.9, abs=1e-9)
    assert found["ramp"] == pytest.approx(ramp, rel=1e-6)
    assert abs(found["tones"][0]) == pytest.approx(4.6e-3, rel=1e-4)
    assert math.degrees(np.angle(found["tones"][0])) == pytest.approx(37, abs=0.01)
    assert abs(found["tones"][2]) == pytest.approx(0.1e-3, rel=1e-3)
    assert math.degrees(np.angle(found["tones"][2])) == pytest.approx(-120, abs=0.1)
    assert max(abs(found["tones"][1]), abs(found["tones"][3])) < 1e-9
    # the plain single-bin amplitude takes part of the ramp for the tone
    assert abs(abs(ifmeasure.tone(time, wave, 10e6, start, stop)) - 4.6e-3) > 0.03e-3


def test_fit_of_a_tone_with_dc_alone():
    time = uneven_time(49e-9, 151e-9)
    wave = -0.25 + cosine(time, 2e-3, 10e6, -150)
    found = ifmeasure.fit(time, wave, (10e6,), 50e-9, 150e-9)
    assert found["level"] == pytest.approx(-0.25, abs=1e-9)
    assert abs(found["ramp"]) < 1e-9
    assert abs(found["tones"][0]) == pytest.approx(2e-3, rel=1e-4)
    assert math.degrees(np.angle(found["tones"][0])) == pytest.approx(-150, abs=0.01)


def test_drift_is_the_ramp_of_the_fit():
    time = uneven_time(49e-9, 151e-9)
    wave = 0.7 + 2e4 * time + cosine(time, 1e-3, 10e6, 80)
    assert ifmeasure.drift(time, wave, (10e6,), 50e-9, 150e-9) == pytest.approx(2e-3, rel=1e-6)
    assert ifmeasure.drift(time, 1.4 - wave, (10e6,), 50e-9, 150e-9) == pytest.approx(-2e-3, rel=1e-6)


@pytest.mark.parametrize("frequencies, window, message", [
    ((10e6, 10e6), (50e-9, 150e-9), "twice"), ((10e6, 10e6 + 1e-3), (50e-9, 150e-9), "told apart"), ((-10e6,), (50e-9, 150e-9), "no period"),
    ((0.0,), (50e-9, 150e-9), "no period"), ((10e6,), (150e-9, 50e-9), "window"), ((10e6,), (100e-9, 100e-9), "window"),
    ((10e6,), (40e-9, 140e-9), "does not cover"), ((15e6,), (50e-9, 150e-9), "periods")])
def test_fit_fails_off_its_window_or_tones(frequencies, window, message):
    time = uneven_time(49e-9, 151e-9)
    with pytest.raises(ifmeasure.MeasureError, match=message):
        ifmeasure.fit(time, 0.9 + cosine(time, 1e-3, 10e6), frequencies, *window)


@pytest.mark.parametrize("flaw", ["nan", "backwards"])
def test_fit_fails_on_garbled_points(flaw):
    time = uneven_time(49e-9, 151e-9)
    wave = 0.9 + cosine(time, 1e-3, 10e6)
    if flaw == "nan":
        wave[len(wave) // 2] = math.nan
    else:
        time[[100, 101]] = time[[101, 100]]
    with pytest.raises(ifmeasure.MeasureError):
        ifmeasure.fit(time, wave, (10e6,), 50e-9, 150e-9)


# chain

CHAIN_RUN = {"frf": 2.44e9, "flo": 2.43e9, "ripple_period": 20e-9, "window_start": 50e-9, "window_stop": 250e-9}


def chain_case(folder, gain_i_db, gain_q_db, q_from_i_degrees, spur_i=None, spur_q=None, input_loss_db=0.75,
               frf=2.44e9, fif=10e6, stop=250e-9, run=None, lines=None):
    """lines: the offset and the change across the window of a straight line on each named path, in V."""
    time = uneven_time(49e-9, stop)
    rf = 316e-6
    # the source EMF, whose half lies input_loss_db above the wave at rf_in
    emf = 2 * rf * 10 ** (input_loss_db / 20)
    amplitude_i, amplitude_q = (rf * 10 ** (gain / 20) for gain in (gain_i_db, gain_q_db))
    wave_i = cosine(time, amplitude_i, fif, 20)
    wave_q = cosine(time, amplitude_q, fif, 20 + q_from_i_degrees)
    for spur, wave, amplitude in ((spur_i, wave_i, amplitude_i), (spur_q, wave_q, amplitude_q)):
        if spur:
            wave += cosine(time, amplitude * 10 ** (spur[1] / 20), spur[0], 45)
    window = CHAIN_RUN | (run or {})
    start, length = window["window_start"], window["window_stop"] - window["window_start"]
    for name, (offset, ramp) in (lines or {}).items():
        line = offset + ramp * ((time - start) / length - 0.5)
        if name == "i":
            wave_i = wave_i + line
        else:
            wave_q = wave_q + line
    common = 0.9 + cosine(time, 0.01, 50e6)
    write_table(folder / "chain.dat", {
        "time": time, "v(source)": cosine(time, emf, frf, 40), "v(rf_in)": cosine(time, rf, frf, 10),
        "v(if_ip)": common + wave_i / 2, "v(if_in)": common - wave_i / 2,
        "v(if_qp)": common + wave_q / 2, "v(if_qn)": common - wave_q / 2})
    write_run(folder / "chain_run.txt", CHAIN_RUN | (run or {}))
    return ifmeasure.chain(folder)


def test_chain_gains_and_quadrature(tmp_path):
    figures = chain_case(tmp_path, 22.0, 21.0, 93.0, spur_i=(50e6, -30.0), spur_q=(40e6, -25.0))
    assert figures["cg_i_db"] == pytest.approx(22.0, abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(21.0, abs=0.01)
    assert figures["cg_min_db"] == pytest.approx(21.0, abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx(3.0, abs=0.02)
    assert figures["spur_dbc"] == pytest.approx(-25.0, abs=0.05)


@pytest.mark.parametrize("gains, lines", [
    ((22.0, 21.5), {"i": (5e-3, 0.35e-3), "q": (-7e-3, -0.2e-3)}),
    ((21.5, 22.0), {"i": (-7e-3, -0.2e-3), "q": (5e-3, 0.35e-3)})])
def test_chain_reads_the_tone_under_a_drift(tmp_path, gains, lines):
    # offsets and ramps of the size that the slow corner's samples show, against a tone of about 4 mV
    figures = chain_case(tmp_path, *gains, 92.0, lines=lines)
    plain = chain_case(tmp_path, *gains, 92.0)
    assert figures["cg_i_db"] == pytest.approx(gains[0], abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(gains[1], abs=0.01)
    assert figures["cg_min_db"] == pytest.approx(21.5, abs=0.01)
    for name in ("cg_i_db", "cg_q_db", "cg_min_db"):
        assert figures[name] == pytest.approx(plain[name], abs=0.001)
    assert figures["iq_gain_db"] == pytest.approx(gains[0] - gains[1], abs=0.001)
    assert figures["iq_phase_deg"] == pytest.approx(2.0, abs=0.01)
    assert figures["if_ramp_i_mv"] == pytest.approx(lines["i"][1] * 1e3, abs=1e-4)
    assert figures["if_ramp_q_mv"] == pytest.approx(lines["q"][1] * 1e3, abs=1e-4)
    assert figures["spur_dbc"] < -60


@pytest.mark.parametrize("sign", [1, -1])
def test_chain_under_lo_feedthrough_and_if_harmonics(tmp_path, sign):
    # 10 mV of LO, I and Q a quarter period apart, and 1 % second and third harmonics of the IF, on a ramp
    figures = chain_case(tmp_path, 22.0, 21.7, 91.0, lines={"i": (1e-3, sign * 0.2e-3), "q": (-2e-3, -sign * 0.1e-3)})
    table = ifmeasure.read_table(tmp_path / "chain.dat")
    time = table["time"]
    for path, degrees in (("i", 0), ("q", -90)):
        extra = cosine(time, 10e-3, 2.43e9, degrees) + cosine(time, 40e-6, 20e6, 70 + degrees) + cosine(time, 40e-6, 30e6, -30 + degrees)
        table[f"v(if_{path}p)"] = table[f"v(if_{path}p)"] + extra / 2
        table[f"v(if_{path}n)"] = table[f"v(if_{path}n)"] - extra / 2
    write_table(tmp_path / "chain.dat", table)
    loaded = ifmeasure.chain(tmp_path)
    assert loaded["iq_gain_db"] == pytest.approx(figures["iq_gain_db"], abs=0.005)
    assert loaded["iq_phase_deg"] == pytest.approx(figures["iq_phase_deg"], abs=0.03)
    assert loaded["cg_min_db"] == pytest.approx(figures["cg_min_db"], abs=0.005)
    assert loaded["if_ramp_i_mv"] == pytest.approx(sign * 0.2, abs=0.003)
    assert loaded["if_ramp_q_mv"] == pytest.approx(-sign * 0.1, abs=0.003)


def test_chain_ramps_of_a_later_window(tmp_path):
    # the ramp is the change across the run's own window, whatever its length
    run = {"window_start": 100e-9, "window_stop": 300e-9}
    figures = chain_case(tmp_path, 22.0, 22.0, 90.0, stop=300e-9, run=run, lines={"i": (0, -0.4e-3), "q": (0, 0.1e-3)})
    assert figures["if_ramp_i_mv"] == pytest.approx(-0.4, abs=1e-4)
    assert figures["if_ramp_q_mv"] == pytest.approx(0.1, abs=1e-4)
    assert figures["iq_gain_db"] == pytest.approx(0.0, abs=0.001)


def test_chain_fails_with_a_spur_on_the_if(tmp_path):
    # a 20 MHz ripple puts one of its products at the 10 MHz IF
    with pytest.raises(ifmeasure.MeasureError, match="twice"):
        chain_case(tmp_path, 22.0, 22.0, 90.0, run={"ripple_period": 50e-9})


def test_chain_gain_against_half_the_source_emf(tmp_path):
    figures = chain_case(tmp_path, 22.0, 21.0, 90.0, input_loss_db=0.75)
    assert figures["cg_i_emf_db"] == pytest.approx(21.25, abs=0.01)
    assert figures["cg_q_emf_db"] == pytest.approx(20.25, abs=0.01)
    # an input that reflects upward reads above the matched gain
    figures = chain_case(tmp_path, 22.0, 21.0, 90.0, input_loss_db=-0.5)
    assert figures["cg_i_emf_db"] == pytest.approx(22.5, abs=0.01)
    assert figures["cg_min_db"] == pytest.approx(21.0, abs=0.01)


def test_chain_in_the_other_order(tmp_path):
    figures = chain_case(tmp_path, 21.0, 22.0, -87.0, spur_i=(60e6, -25.0), spur_q=(50e6, -30.0))
    assert figures["cg_min_db"] == pytest.approx(21.0, abs=0.01)
    assert figures["iq_gain_db"] == pytest.approx(-1.0, abs=0.01)
    assert figures["iq_phase_deg"] == pytest.approx(-3.0, abs=0.02)
    assert figures["spur_dbc"] == pytest.approx(-25.0, abs=0.05)


def test_chain_phase_error_keeps_its_sign_on_either_sideband(tmp_path):
    assert chain_case(tmp_path, 20, 20, -93.0)["iq_phase_deg"] == pytest.approx(3.0, abs=0.02)
    assert chain_case(tmp_path, 20, 20, 87.0)["iq_phase_deg"] == pytest.approx(-3.0, abs=0.02)


OTHER_CHANNEL = {"frf": 2.405e9, "flo": 2.395e9, "window_stop": 250e-9}


def test_chain_at_another_channel(tmp_path):
    # 200 ns hold 481 periods of 2.405 GHz and 479 of 2.395 GHz
    figures = chain_case(tmp_path, 23.0, 22.5, 90.0, spur_q=(60e6, -28.0), frf=2.405e9, stop=250e-9, run=OTHER_CHANNEL)
    assert figures["cg_i_db"] == pytest.approx(23.0, abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(22.5, abs=0.01)
    assert figures["cg_i_emf_db"] == pytest.approx(22.25, abs=0.01)
    assert figures["spur_dbc"] == pytest.approx(-28.0, abs=0.05)


def test_chain_reads_no_tone_where_the_run_has_none(tmp_path):
    # the run file says 2.44 GHz over a window of whole periods, while the source is at 2.405 GHz
    with pytest.raises(ifmeasure.MeasureError, match="not a tone"):
        chain_case(tmp_path, 23.0, 23.0, 90.0, frf=2.405e9, stop=250e-9, run={"window_stop": 250e-9})


def test_chain_at_another_if(tmp_path):
    # a 5 MHz IF, read where the old constant 10 MHz would find nothing
    figures = chain_case(tmp_path, 22.0, 21.0, 90.0, frf=2.435e9, fif=5e6, stop=450e-9,
                         run={"frf": 2.435e9, "window_stop": 450e-9})
    assert figures["cg_i_db"] == pytest.approx(22.0, abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(21.0, abs=0.01)


@pytest.mark.parametrize("spur_i, spur_q, expected", [((30e6, -26.0), (40e6, -32.0), -26.0), ((40e6, -32.0), (30e6, -26.0), -26.0)])
def test_chain_spurs_follow_the_ripple_period(tmp_path, spur_i, spur_q, expected):
    # a 25 ns ripple puts the spurs at 30, 40 and 50 MHz, and a 60 MHz tone is none of them
    figures = chain_case(tmp_path, 22.0, 22.0, 90.0, spur_i=spur_i, spur_q=spur_q, run={"ripple_period": 25e-9})
    assert figures["spur_dbc"] == pytest.approx(expected, abs=0.05)
    figures = chain_case(tmp_path, 22.0, 22.0, 90.0, spur_i=(60e6, -20.0), run={"ripple_period": 25e-9})
    assert figures["spur_dbc"] < -60


@pytest.mark.parametrize("run", [{"flo": 2.4305e9, "frf": 2.4405e9}, {"window_start": 50.1e-9}, {"ripple_period": 30e-9},
                                 {"flo": 2.44e9}, {"window_start": 250e-9}])
def test_chain_fails_on_a_window_of_broken_periods(tmp_path, run):
    # broken periods of the LO and the RF, of every tone, of the spurs, no IF, an empty window
    with pytest.raises(ifmeasure.MeasureError):
        chain_case(tmp_path, 22.0, 22.0, 90.0, run=run)


def test_chain_fails_on_a_window_past_the_data(tmp_path):
    with pytest.raises(ifmeasure.MeasureError, match="does not cover"):
        chain_case(tmp_path, 22.0, 22.0, 90.0, run={"window_stop": 350e-9})


@pytest.mark.parametrize("run", [{"window_start": 150e-9}, {"window_stop": 150e-9}])
def test_chain_fails_on_one_period_of_the_if(tmp_path, run):
    with pytest.raises(ifmeasure.MeasureError, match="at least two"):
        chain_case(tmp_path, 22.0, 22.0, 90.0, run=run)


# run files

@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("frf = 2.44e9\nflo = 2.43e9\nwindow_start = 5e-08\nwindow_stop = 1.5e-07\n", "ripple_period"),
    ("frf = 2.44e9\nflo = 2.43e9\nripple_period = 2e-08\nwindow_start = 5e-08\nwindow_stop 1.5e-07\n", "line 5"),
    ("frf = 2.44e9\nflo = 2.43e9\nripple_period = 2e-08\nwindow_start = 5e-08\nwindow_stop = 1.5x-07\n", "line 5"),
    ("frf = 2.44e9\nflo = 2.43e9\nripple_period = 2e-08\nwindow_start = 5e-08\nwindow_stop = nan\n", "not finite"),
    ("frf = 2.44e9\nflo = 2.43e9\nripple_period = 2e-08\nwindow_start = 5e-08\nwindow_stop = 1.5e-07\nfrf = 2.405e9\n", "twice"),
    ("", "gives no"),
])
def test_chain_fails_on_a_missing_or_garbled_run_file(tmp_path, text, message):
    chain_case(tmp_path, 22.0, 22.0, 90.0)
    if text is None:
        (tmp_path / "chain_run.txt").unlink()
    else:
        (tmp_path / "chain_run.txt").write_text(text)
    with pytest.raises(ifmeasure.MeasureError, match=message):
        ifmeasure.chain(tmp_path)
    done = run_script("chain", tmp_path)
    assert done.returncode == 1
    assert "=" not in done.stdout


def test_run_file_as_ngspice_prints_it(tmp_path):
    (tmp_path / "run.txt").write_text("frf = 2.431234567800e+09\ntone2 = 2.000000000000e+06\n\ntone1 = 1.000000000000e+06\n")
    run = ifmeasure.read_run(tmp_path / "run.txt", ("frf",), numbered="tone")
    assert run["frf"] == 2.4312345678e9
    assert run["tone"] == (1e6, 2e6)


@pytest.mark.parametrize("text", ["tone1 = 1e6\ntone3 = 3e6\n", "frf = 1e9\n", "tone0 = 1e6\n"])
def test_run_file_needs_tones_one_to_n(tmp_path, text):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(ifmeasure.MeasureError, match="tone1 to toneN"):
        ifmeasure.read_run(tmp_path / "run.txt", (), numbered="tone")


# compression

COMPRESSION_RUN = {"frf": 2.44e9, "flo": 2.43e9, "small_start": 50e-9, "small_stop": 150e-9, "large_start": 200e-9, "large_stop": 300e-9}


def compression_case(folder, change_i_db, change_q_db, loss_small_db=0.0, loss_large_db=0.0, run=None, ramps=None):
    """Changes of the gain against rf_in, with rf_in loss_small_db and loss_large_db below half the source EMF.

    ramps: the change of a line across the small and across the large window on each named path, in V.
    """
    time = uneven_time(49e-9, 300e-9)
    small, large = 316e-6, 12.6e-3
    late = time >= 150e-9
    rf = np.where(late, large, small)
    emf = 2 * rf * 10 ** (np.where(late, loss_large_db, loss_small_db) / 20)
    gain = 10 ** (21 / 20)
    wave_i = rf * gain * np.where(late, 10 ** (change_i_db / 20), 1) * np.cos(2 * math.pi * 10e6 * time)
    wave_q = rf * gain * np.where(late, 10 ** (change_q_db / 20), 1) * np.sin(2 * math.pi * 10e6 * time)
    waves = {"i": wave_i, "q": wave_q}
    for name, (small_ramp, large_ramp) in (ramps or {}).items():
        waves[name] = waves[name] + np.where(late, large_ramp * ((time - 250e-9) / 100e-9), small_ramp * ((time - 100e-9) / 100e-9))
    wave_i, wave_q = waves["i"], waves["q"]
    write_table(folder / "compression.dat", {
        "time": time, "v(source)": emf * np.sin(2 * math.pi * 2.44e9 * time + 0.3), "v(rf_in)": rf * np.sin(2 * math.pi * 2.44e9 * time),
        "v(if_ip)": 0.9 + wave_i / 2, "v(if_in)": 0.9 - wave_i / 2,
        "v(if_qp)": 0.9 + wave_q / 2, "v(if_qn)": 0.9 - wave_q / 2})
    write_run(folder / "compression_run.txt", COMPRESSION_RUN | (run or {}))
    return ifmeasure.compression(folder)


@pytest.mark.parametrize("change_i, change_q, expected", [
    (-0.7, 0.3, -0.7), (0.3, -0.7, -0.7), (0.9, -0.2, 0.9), (-0.2, 0.9, 0.9)])
def test_compression_keeps_the_worst_signed_change(tmp_path, change_i, change_q, expected):
    figures = compression_case(tmp_path, change_i, change_q)
    assert figures["gain_change_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_change_rf_in_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("change_i, change_q, ramps", [
    (-0.7, -0.3, {"i": (0.3e-3, -0.1e-3), "q": (-0.2e-3, 0.5e-3)}),
    (-0.3, -0.7, {"i": (-0.2e-3, 0.5e-3), "q": (0.3e-3, -0.1e-3)})])
def test_compression_reads_the_tones_under_a_drift(tmp_path, change_i, change_q, ramps):
    figures = compression_case(tmp_path, change_i, change_q, ramps=ramps)
    assert figures["gain_change_i_db"] == pytest.approx(change_i, abs=0.002)
    assert figures["gain_change_q_db"] == pytest.approx(change_q, abs=0.002)
    assert figures["gain_change_db"] == pytest.approx(-0.7, abs=0.002)
    for name, (small, large) in ramps.items():
        assert figures[f"if_ramp_{name}_small_mv"] == pytest.approx(small * 1e3, abs=1e-3)
        assert figures[f"if_ramp_{name}_large_mv"] == pytest.approx(large * 1e3, abs=1e-3)


@pytest.mark.parametrize("change_i, change_q", [(-0.8, -0.6), (-0.6, -0.8)])
def test_compression_is_referred_to_the_source(tmp_path, change_i, change_q):
    # the input itself loses 0.4 dB more at the large level, which the source-referred change keeps
    figures = compression_case(tmp_path, change_i, change_q, loss_small_db=0.2, loss_large_db=0.6)
    assert figures["gain_change_i_db"] == pytest.approx(change_i - 0.4, abs=0.01)
    assert figures["gain_change_q_db"] == pytest.approx(change_q - 0.4, abs=0.01)
    assert figures["gain_change_db"] == pytest.approx(-1.2, abs=0.01)
    assert figures["gain_change_rf_in_db"] == pytest.approx(-0.8, abs=0.01)


def test_compression_source_gain_rising(tmp_path):
    figures = compression_case(tmp_path, 0.1, -0.2, loss_small_db=0.5, loss_large_db=0.1)
    assert figures["gain_change_i_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["gain_change_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["gain_change_rf_in_db"] == pytest.approx(-0.2, abs=0.01)


@pytest.mark.parametrize("run", [{"frf": 2.405e9, "flo": 2.395e9}, {"flo": 2.4305e9, "frf": 2.4405e9},
                                 {"large_start": 200.1e-9}, {"small_stop": 50e-9}])
def test_compression_fails_off_the_run(tmp_path, run):
    # a tone that isn't there, broken periods of the LO, the RF or the IF, an empty window
    with pytest.raises(ifmeasure.MeasureError):
        compression_case(tmp_path, -0.5, -0.5, run=run)


# supply rejection

TONES = (1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 14e6, 20e6)


PSRR_RUN = {"flo": 2.43e9, "window_start": 100e-9, "window_stop": 1100e-9}


def psrr_case(folder, rejections, slopes=None, ripple=8e-3, tones=TONES, run=None):
    """rejections: dB for each (path, tone); slopes: V/s of a slow drift on each named wave."""
    slopes = slopes or {}
    time = uneven_time(99e-9, 1100e-9, step=100e-12)
    supply = 1.2 + sum(cosine(time, ripple, frequency, 30 * index) for index, frequency in enumerate(tones))

    def wave(name, level, gains):
        sines = sum(cosine(time, ripple * gain, frequency, 30 * index + 70) for index, (frequency, gain) in enumerate(zip(tones, gains)))
        return level + sines + slopes.get(name, 0) * (time - 600e-9)

    columns = {"time": time, "v(vdd)": supply}
    for path, level in (("i", 2e-3), ("q", -3e-3)):
        difference = wave(path, level, [10 ** (-rejections.get((path, frequency), 60.0) / 20) for frequency in tones])
        common = wave("cm", 0.9, [1.0] * len(tones))
        columns[f"v(if_{path}p)"], columns[f"v(if_{path}n)"] = common + difference / 2, common - difference / 2
    columns["v(xdut.vlo)"] = wave("vlo", 0.70, [0.2] * len(tones))
    columns["v(xdut.vcg)"] = wave("vcg", 0.78, [0.3] * len(tones))
    write_table(folder / "psrr.dat", columns)
    write_run(folder / "psrr_run.txt", PSRR_RUN | {f"tone{index}": frequency for index, frequency in enumerate(tones, 1)} | (run or {}))
    return ifmeasure.psrr(folder)


@pytest.mark.parametrize("worse, better, tone_mhz", [(("q", 5e6), ("i", 20e6), 5), (("i", 20e6), ("q", 5e6), 20), (("i", 1e6), ("q", 14e6), 1)])
def test_psrr_takes_the_least_rejection_of_either_path(tmp_path, worse, better, tone_mhz):
    figures = psrr_case(tmp_path, {worse: 38.0, better: 41.0})
    assert figures["psrr_db"] == pytest.approx(38.0, abs=0.05)
    assert figures["psrr_worst_mhz"] == tone_mhz


@pytest.mark.parametrize("worse, better, tone_mhz", [(("q", 4e6), ("i", 9e6), 4), (("i", 9e6), ("q", 4e6), 9)])
def test_psrr_reads_the_tones_of_its_run(tmp_path, worse, better, tone_mhz):
    figures = psrr_case(tmp_path, {worse: 37.0, better: 42.0}, tones=(4e6, 6e6, 9e6))
    assert figures["psrr_db"] == pytest.approx(37.0, abs=0.05)
    assert figures["psrr_worst_mhz"] == tone_mhz


@pytest.mark.parametrize("run, message", [({"tone2": 4e6}, "no supply ripple"), ({"tone2": 5e6}, "twice"),
                                          ({"flo": 2.4305e9}, "periods of the LO"), ({"tone3": 2.5e6}, "periods"),
                                          ({"window_start": 200e-9, "window_stop": 1200e-9}, "does not cover"),
                                          ({"tone9": 30e6, "tone11": 40e6}, "tone1 to toneN")])
def test_psrr_fails_off_the_run(tmp_path, run, message):
    with pytest.raises(ifmeasure.MeasureError, match=message):
        psrr_case(tmp_path, {}, run=run)


def test_psrr_fails_without_its_run_file(tmp_path):
    psrr_case(tmp_path, {})
    (tmp_path / "psrr_run.txt").unlink()
    assert run_script("psrr", tmp_path).returncode == 1


def test_psrr_is_referred_to_the_supply_ripple(tmp_path):
    # the same responses against half the ripple read 6 dB less
    full = psrr_case(tmp_path, {("i", 3e6): 45.0})["psrr_db"]
    assert full == pytest.approx(45.0, abs=0.05)
    time = ifmeasure.read_table(tmp_path / "psrr.dat")
    time["v(vdd)"] = 1.2 + (time["v(vdd)"] - 1.2) / 2
    write_table(tmp_path / "psrr.dat", time)
    assert ifmeasure.psrr(tmp_path)["psrr_db"] == pytest.approx(45.0 - 6.02, abs=0.05)


def test_psrr_drift_figures(tmp_path):
    # a ramp of s V/s moves s * 1 us over the window
    figures = psrr_case(tmp_path, {}, slopes={"vlo": -200.0, "vcg": 500.0, "cm": 1e3})
    assert figures["vlo_drift_mv"] == pytest.approx(-0.2, abs=0.002)
    assert figures["vcg_drift_mv"] == pytest.approx(0.5, abs=0.002)
    assert figures["if_cm_drift_mv"] == pytest.approx(1.0, abs=0.002)


@pytest.mark.parametrize("degrees", [0, 40, 90])
def test_drift_of_a_known_ramp_under_the_lo_ripple(degrees):
    # v_lo with 1 mV of LO at 2.43 GHz seen on a 100 ps grid and 1 mV at each tone
    time = np.arange(0, 10001) * 100e-12 + 600e-9
    wave = 0.7 + cosine(time, 1e-3, 2.43e9, degrees) + 200.0 * (time - 1.1e-6)
    wave += sum(cosine(time, 1e-3, frequency, 20 * index) for index, frequency in enumerate(TONES))
    assert ifmeasure.drift(time, wave, TONES, 600e-9, 1600e-9) == pytest.approx(0.2e-3, abs=0.01e-3)


@pytest.mark.parametrize("slope, settled", [(-250.0, True), (-350.0, False), (350.0, False)])
def test_psrr_fails_while_v_lo_settles(tmp_path, slope, settled):
    if settled:
        assert psrr_case(tmp_path, {}, slopes={"vlo": slope})["vlo_drift_mv"] == pytest.approx(-0.25, abs=0.002)
    else:
        with pytest.raises(ifmeasure.MeasureError, match="not settled"):
            psrr_case(tmp_path, {}, slopes={"vlo": slope})


def test_psrr_fails_on_a_short_file(tmp_path):
    psrr_case(tmp_path, {})
    lines = (tmp_path / "psrr.dat").read_text().splitlines()
    (tmp_path / "psrr.dat").write_text("\n".join(lines[: len(lines) * 9 // 10]) + "\n")
    assert run_script("psrr", tmp_path).returncode == 1


# noise

PARTS = "source rsource\ntemperature {celsius}\nif_part xdut.xcore.xmix xdut.xcore.xtia\n"
NOISE_NAMES = {"source": "rsource", "gate": "n.xdut.xcore.xlna.xrg.nr1", "lna": "n.xdut.xcore.xlna.xm1.nsg13_lv_nmos",
               "switch": "n.xdut.xcore.xmix.xm_{state}.nsg13_lv_nmos", "tia": "n.xdut.xcore.xtia.xm_{state}.nsg13_lv_nmos",
               "load": "n.xdut.xcore.xtia.xrl_{state}.nr1"}
SUBSOURCES = {"source": ["thermal", "1overf"], "gate": ["body thermal noise", "body 1/f noise"], "lna": ["idid", "flicker", "flicker"],
              "switch": ["idid"], "tia": ["idid", "igig"], "load": ["body thermal noise"]}


def noise_table(path, frequency, powers, state):
    columns = [("frequency", frequency), ("frequency", frequency), ("inoise_spectrum", 1e-18)]
    for part, power in powers.items():
        name = "onoise_" + NOISE_NAMES[part].format(state=state)
        columns.append((name, power))
        # sources that share the device's power, one name repeated as the kit's MOS models write it
        shares = [1.0] if len(SUBSOURCES[part]) == 1 else [0.75, 0.25] + [0.0] * (len(SUBSOURCES[part]) - 2)
        columns += [(f"{name}_{subsource}", power * share) for subsource, share in zip(SUBSOURCES[part], shares)]
    columns.append(("onoise_spectrum", sum(powers.values())))
    lines = [" ".join(name for name, _ in columns), " ".join(f"{value: .8e}" for _, value in columns)]
    path.write_text("\n".join(lines) + "\n")


def ac_table(path, rows):
    lines = ["frequency " + " ".join(f"{name} {name}" for name in rows[0][1])]
    for frequency, values in rows:
        lines.append(f"{frequency: .8e} " + " ".join(f"{value.real: .8e} {value.imag: .8e}" for value in values.values()))
    path.write_text("\n".join(lines) + "\n")


def source_noise_at_if(rf_current_per_volt, load_ohms):
    conversion = math.sqrt(2) / math.pi * rf_current_per_volt * load_ohms
    return 2 * conversion**2 * 4 * 1.380649e-23 * 290 * 50


def noise_case(folder, factors, gate_noise=0.1e-18, celsius=16.85, frf=2.44e9, fif=10e6, run=None):
    """factors: the noise factor of each held state, which the case gives at 290 K."""
    (folder / "noise_parts.txt").write_text(PARTS.format(celsius=celsius))
    write_run(folder / "noise_run.txt", {"frf": frf, "flo": frf - fif} | (run or {}))
    middle = (frf + fif) / 2
    for state, factor in factors.items():
        node = f"v(if_{state})"
        # 0.1 V at the on load of 5 ohm per volt of EMF is 20 mA/V of RF current, and 400 ohm at the IF
        ac_table(folder / f"noise_{state}_drive.dat", [(fif, {"v(source)": 1, node: 3 - 1j}), (middle, {"v(source)": 1, node: 0.2j}),
                                                       (frf, {"v(source)": 1, node: 0.06 + 0.08j})])
        ac_table(folder / f"noise_{state}_load.dat", [(fif, {node: 240 - 320j}), (middle, {node: 9 - 9j}), (frf, {node: 3 - 4j})])
        rf = {"source": 1e-18, "lna": 0.5e-18, "gate": gate_noise, "switch": 0.05e-18, "tia": 0.2e-18, "load": 0.01e-18}
        rf["lna"] = (factor - 0.4) * rf["source"] - rf["source"] - rf["gate"]
        noise_table(folder / f"noise_{state}_rf.dat", frf, rf, state)
        # the IF part is set to add exactly 0.4 to the noise factor
        after_x = 0.4 * source_noise_at_if(0.02, 400)
        intermediate = {"source": 1e-19, "lna": 1e-18, "gate": 1000 * gate_noise, "switch": 0.2 * after_x,
                        "tia": 0.3 * after_x, "load": 0.5 * after_x}
        noise_table(folder / f"noise_{state}_if_{state[0]}.dat", fif, intermediate, state)
    return ifmeasure.noise(folder)["nf_dsb_db"]


def test_noise_known_answer(tmp_path):
    factors = {"ip": 2.0, "qp": 2.0, "in": 2.0, "qn": 2.0}
    assert noise_case(tmp_path, factors) == pytest.approx(10 * math.log10(2.0), abs=0.01)


def test_noise_source_is_taken_at_290_kelvin(tmp_path):
    factors = {"ip": 2.0, "qp": 2.0, "in": 2.0, "qn": 2.0}
    # the added RF noise, 0.6 of the source's at 85 C, is 0.6 * 358.15 / 290 of it at 290 K
    expected = 1 + 0.6 * 358.15 / 290 + 0.4
    assert noise_case(tmp_path, factors, celsius=85) == pytest.approx(10 * math.log10(expected), abs=0.005)


@pytest.mark.parametrize("worst", ["ip", "qn"])
def test_noise_takes_the_worst_state(tmp_path, worst):
    factors = {state: 2.0 for state in ("ip", "qp", "in", "qn")}
    factors[worst] = 2.5
    assert noise_case(tmp_path, factors) == pytest.approx(10 * math.log10(2.5), abs=0.01)


def test_noisy_gate_resistor_leaves_the_if_part_alone(tmp_path):
    factors = {state: 2.0 for state in ("ip", "qp", "in", "qn")}
    for name, gate_noise in (("quiet", 0.1e-18), ("loud", 0.5e-18)):
        (tmp_path / name).mkdir()
        # R_g's noise near 10 MHz grows 1000 times with it, and must not count
        assert noise_case(tmp_path / name, factors, gate_noise) == pytest.approx(10 * math.log10(2.0), abs=0.01)


def test_noise_parts_of_each_state(tmp_path):
    factors = {"ip": 2.0, "qp": 2.2, "in": 2.4, "qn": 2.6}
    noise_case(tmp_path, factors)
    parts = ifmeasure.noise_parts(tmp_path)
    for state, factor in factors.items():
        assert parts[state]["rf"] == pytest.approx(factor - 0.4, rel=1e-6)
        assert parts[state]["if"] == pytest.approx(0.4, rel=1e-6)


def test_noise_at_another_channel(tmp_path):
    factors = {state: 2.0 for state in ("ip", "qp", "in", "qn")}
    assert noise_case(tmp_path, factors, frf=2.405e9, fif=5e6) == pytest.approx(10 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("run", [{"frf": 2.44e9, "flo": 2.43e9}, {"flo": 2.4e9}, {"flo": 2.405e9}])
def test_noise_fails_where_the_run_has_no_point(tmp_path, run):
    # tables at 2.405 GHz and 10 MHz, against a run file of another RF, another IF, or no IF
    factors = {state: 2.0 for state in ("ip", "qp", "in", "qn")}
    assert noise_case(tmp_path, factors, frf=2.405e9) == pytest.approx(10 * math.log10(2.0), abs=0.01)
    write_run(tmp_path / "noise_run.txt", {"frf": 2.405e9, "flo": 2.395e9} | run)
    with pytest.raises(ifmeasure.MeasureError, match="no point|no ac point|no IF"):
        ifmeasure.noise(tmp_path)


def test_noise_fails_without_its_run_file(tmp_path):
    noise_case(tmp_path, {state: 2.0 for state in ("ip", "qp", "in", "qn")})
    (tmp_path / "noise_run.txt").unlink()
    assert run_script("noise", tmp_path).returncode == 1


def test_noise_fails_when_an_if_part_instance_is_gone(tmp_path):
    noise_case(tmp_path, {state: 2.0 for state in ("ip", "qp", "in", "qn")})
    (tmp_path / "noise_parts.txt").write_text(PARTS.format(celsius=27) + "if_part xdut.xcore.xmix xdut.xrep.xrfc\n")
    with pytest.raises(ifmeasure.MeasureError):
        ifmeasure.noise(tmp_path)


def test_noise_table_from_ngspice_adds_up():
    found = ifmeasure.device_noise(CASES / "noise_table.dat", 10e6)
    resistor = [power for device, power in found.items() if device.endswith(".nr1")]
    assert resistor and resistor[0] > 0
    assert "rs" in found


def test_noise_table_that_does_not_add_up_fails(tmp_path):
    text = (CASES / "noise_table.dat").read_text().splitlines()
    names, values = text[0].split(), text[1].split()
    values[-1] = f"{2 * float(values[-1]):.8e}"
    (tmp_path / "table.dat").write_text(f"{text[0]}\n{' '.join(values)}\n")
    assert len(names) > 2
    with pytest.raises(ifmeasure.MeasureError):
        ifmeasure.device_noise(tmp_path / "table.dat", 10e6)


# inputs that must fail

@pytest.mark.parametrize("bench", ["chain", "compression", "psrr", "noise"])
def test_missing_input_fails_with_no_figure(tmp_path, bench):
    done = run_script(bench, tmp_path)
    assert done.returncode == 1
    assert "=" not in done.stdout


def test_garbled_input_fails_with_no_figure(tmp_path):
    chain_case(tmp_path, 22, 21, 90)
    lines = (tmp_path / "chain.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "chain.dat").write_text("\n".join(lines) + "\n")
    done = run_script("chain", tmp_path)
    assert done.returncode == 1
    assert "=" not in done.stdout


def test_truncated_input_fails_with_no_figure(tmp_path):
    chain_case(tmp_path, 22, 21, 90)
    lines = (tmp_path / "chain.dat").read_text().splitlines()
    (tmp_path / "chain.dat").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    done = run_script("chain", tmp_path)
    assert done.returncode == 1
    assert "=" not in done.stdout


@pytest.mark.parametrize("name", ["v(vdd)", "v(xdut.vlo)"])
def test_missing_column_fails(tmp_path, name):
    psrr_case(tmp_path, {})
    lines = (tmp_path / "psrr.dat").read_text().splitlines()
    lines[0] = lines[0].replace(name, "v(other)")
    (tmp_path / "psrr.dat").write_text("\n".join(lines) + "\n")
    assert run_script("psrr", tmp_path).returncode == 1


def test_chain_without_the_source_fails(tmp_path):
    chain_case(tmp_path, 22, 21, 90)
    lines = (tmp_path / "chain.dat").read_text().splitlines()
    lines[0] = lines[0].replace("v(source)", "v(sauce)")
    (tmp_path / "chain.dat").write_text("\n".join(lines) + "\n")
    assert run_script("chain", tmp_path).returncode == 1


def test_missing_ripple_fails(tmp_path):
    psrr_case(tmp_path, {})
    table = ifmeasure.read_table(tmp_path / "psrr.dat")
    table["v(vdd)"] = 1.2 + cosine(table["time"], 8e-3, 5e6)
    write_table(tmp_path / "psrr.dat", table)
    done = run_script("psrr", tmp_path)
    assert done.returncode == 1
    assert "no supply ripple" in done.stderr


def test_printed_figures(tmp_path):
    chain_case(tmp_path, 22, 21, 90)
    done = run_script("chain", tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(figures) == {"cg_i_db", "cg_q_db", "cg_min_db", "cg_i_emf_db", "cg_q_emf_db", "iq_gain_db", "iq_phase_deg", "spur_dbc",
                            "if_ramp_i_mv", "if_ramp_q_mv"}
    assert float(figures["cg_min_db"]) == pytest.approx(21.0, abs=0.01)
