import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import derive  # noqa: E402

FRF = 2.44e9
FLO = 2.43e9

# what the synthetic block runs are built from
SHORT_CIRCUIT = -0.03 - 0.06j
LOADED_RF_IN = 0.47 - 0.12j
HELD_RF_IN = 0.56 - 0.16j
LOAD_HI = (400.0, 34e6)
LOAD_LO = (200.0, 69e6)
B_I = 0.065 + 0.338j
B_Q = -0.339 + 0.066j
CORE_OHMS = 30.0
TANK = 1.2e-5 + 3e-6j
IF_LEVEL = 0.9
K3, K5 = -14.0, -3600.0
SUPPLY = {"HCM": (0.84, 0.94, 3.5e6), "HDI": (-2.4e-6, -5.9e-4, 41e6), "HDQ": (2.7e-6, -3.1e-4, 34e6)}


def write_table(path, scale, columns):
    names, data = [scale[0]], [scale[1]]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")


def one_pole(resistance, pole, frequency):
    return resistance / (1 + 1j * frequency / pole)


def first_order(k0, k1, corner, frequency):
    s = 1j * frequency / corner
    return (k0 + k1 * s) / (1 + s)


def cosine(phasor, frequency, time):
    return abs(phasor) * np.cos(2 * math.pi * frequency * time + np.angle(phasor))


def write_mixer(folder, ratio_i, ratio_q):
    """Mixer run at -60 dBm worth of current, then 39.81 times as much between the windows, whose I and Q gains change by the ratios."""
    time = np.arange(0, 300e-9 + 1e-15, 5e-12)
    large = time > 175e-9
    small_current = 40e-6 * np.exp(0.3j)
    current = np.where(large, 39.81, 1.0) * small_current
    node = 1 / (1 / CORE_OHMS + 0.02j)
    pole = 1 / (1 + 1j * 10e6 / LOAD_HI[1])
    if_i = B_I * current * LOAD_HI[0] * pole * np.where(large, ratio_i, 1.0)
    if_q = B_Q * current * LOAD_HI[0] * pole * np.where(large, ratio_q, 1.0)

    def wave(phasor, frequency):
        return abs(phasor) * np.cos(2 * math.pi * frequency * time + np.angle(phasor))

    write_table(folder / "model_mixer.dat", ("time", time), {
        "v(x)": 0.3 + wave((current - TANK) * node, FRF), "i(vinject)": wave(current, FRF), "i(vtank)": cosine(TANK, FRF, time),
        "v(if_ip)": IF_LEVEL + wave(if_i / 2, 10e6) + 1e-3 * np.cos(2 * math.pi * 4 * FLO * time),
        "v(if_in)": IF_LEVEL - wave(if_i / 2, 10e6),
        "v(if_qp)": IF_LEVEL + wave(if_q / 2, 10e6), "v(if_qn)": IF_LEVEL - wave(if_q / 2, 10e6),
        "v(vgn)": time * 0 + 0.536})


@pytest.fixture
def runs(tmp_path):
    """A run folder whose tables hold the values above."""
    one = np.array([FRF])
    (tmp_path / "model_lna_op.txt").write_text("lna_dc_amps 0.00309\nvgn_v 0.536\nx_v 0.3195\nxrep_v 0.3195\n")
    # the holding source carries the current that the LNA pulls out of x
    write_table(tmp_path / "model_lna_g.dat", ("frequency", one),
                {"v(source_ac)": one * 0 + 1 + 0j, "v(source)": one * 0j, "v(rf_in)": one * 0 + HELD_RF_IN, "i(vhold)": one * 0 - SHORT_CIRCUIT})
    write_table(tmp_path / "model_lna_loaded.dat", ("frequency", one),
                {"v(source_ac)": one * 0 + 1 + 0j, "v(source)": one * 0j, "v(rf_in)": one * 0 + LOADED_RF_IN})

    frequency = np.logspace(6, math.log10(200e6), 47)
    write_table(tmp_path / "model_tia_hi.dat", ("frequency", frequency), {"v(if_ip)": one_pole(*LOAD_HI, frequency)})
    write_table(tmp_path / "model_tia_lo.dat", ("frequency", frequency), {"v(if_ip)": one_pole(*LOAD_LO, frequency)})

    write_mixer(tmp_path, 1.0, 1.0)

    # compression, 21 levels of 8 periods from -50 dBm in 2 dB steps
    (tmp_path / "model_compression_levels.txt").write_text("frf 2.44E+09\nlevels 21\nsettle_periods 4\nwindow_periods 4\n")
    time = np.arange(0, 22 * 8 / FRF, 2e-12)
    level = np.minimum(np.floor(time * FRF / 8), 20)
    amplitude = math.sqrt(0.1) * 10 ** ((-50 + 2 * level) / 20)
    gain = 0.12 * (1 + K3 * amplitude**2 + K5 * amplitude**4)
    rf_in = 0.97 * amplitude * np.sin(2 * math.pi * FRF * time)
    write_table(tmp_path / "model_compression.dat", ("time", time), {
        "v(source)": 2 * amplitude * np.sin(2 * math.pi * FRF * time), "v(rf_in)": rf_in,
        "i(vhold)": -0.4 * gain * rf_in, "i(vtank)": 0.6 * gain * rf_in, "v(vgn)": time * 0 + 0.536})

    frequency = np.logspace(6, 8, 21)
    (tmp_path / "model_supply_op.txt").write_text("x_v 0.3194\nxrep_v 0.3195\nvgn_v 0.536\nlo_v 0.90\nsupply_amps 0.0035\n")
    common, i_side, q_side = (first_order(*SUPPLY[name], frequency) for name in ("HCM", "HDI", "HDQ"))
    write_table(tmp_path / "model_supply.dat", ("frequency", frequency), {
        "v(if_ip)": common + i_side / 2 + 1e-7, "v(if_in)": common - i_side / 2 + 1e-7,
        "v(if_qp)": common + q_side / 2 - 1e-7, "v(if_qn)": common - q_side / 2 - 1e-7})
    return tmp_path


def test_one_pole_fit():
    frequency = np.logspace(6, 8, 31)
    for resistance, pole in (LOAD_HI, LOAD_LO):
        found_r, found_pole, residual = derive.one_pole(frequency, one_pole(resistance, pole, frequency))
        assert found_r == pytest.approx(resistance, rel=1e-6)
        assert found_pole == pytest.approx(pole, rel=1e-6)
        assert residual < 1e-9


def test_one_pole_fit_rejects_a_second_pole():
    frequency = np.logspace(6, 8, 31)
    impedance = one_pole(400, 34e6, frequency) / (1 + 1j * frequency / 60e6)
    assert derive.one_pole(frequency, impedance)[2] > derive.POLE_RESIDUAL


def test_first_order_fit():
    frequency = np.logspace(6, 8, 21)
    for k0, k1, corner in SUPPLY.values():
        found = derive.first_order(frequency, first_order(k0, k1, corner, frequency))
        assert found[0] == pytest.approx(k0, rel=1e-4)
        assert found[1] == pytest.approx(k1, rel=1e-4)
        assert found[2] == pytest.approx(corner, rel=1e-4)


def test_compression_fit():
    amplitude = math.sqrt(0.1) * 10 ** (np.arange(-50, -13, 2) / 20)
    gain = 0.12 * (1 + K3 * amplitude**2 + K5 * amplitude**4)
    k3, k5, error = derive.compression_fit(amplitude, gain)
    assert k3 == pytest.approx(K3, rel=1e-6)
    assert k5 == pytest.approx(K5, rel=1e-6)
    assert error < 1e-9


def test_compressed_range_stops_at_one_db():
    gain = 10 ** (-np.array([0, 0.1, 0.5, 0.99, 1.01, 2.0, 3.0]) / 20)
    assert derive.compressed_range(gain) == 5
    assert derive.compressed_range(gain[:4]) == 4


def test_a2_max():
    # A (1 + K3 a2) stops rising at a2 = -1 / (3 K3)
    assert derive.a2_max(-10.0, 0.0, 1.0) == pytest.approx(1 / 30)
    root = derive.a2_max(K3, K5, 1.0)
    assert 1 + 3 * K3 * root + 5 * K5 * root**2 == pytest.approx(0, abs=1e-12)
    assert 0 < root < 0.01
    # an expanding curve is held at the top of the sweep
    assert derive.a2_max(5.0, 10.0, 0.01) == 0.01


def test_conversion_divides_out_the_load_and_its_pole():
    current = 40e-6 * np.exp(0.3j)
    voltage = B_I * current * 400 / (1 + 1j * 10e6 / 34e6)
    assert derive.conversion(voltage, current, 400, 34e6) == pytest.approx(B_I, rel=1e-12)
    assert derive.conversion(-voltage, current, 400, 34e6) == pytest.approx(-B_I, rel=1e-12)


def test_derive_recovers_every_parameter(runs):
    found = derive.derive(runs, "tt", 1.2)
    expected_g = SHORT_CIRCUIT / LOADED_RF_IN
    assert found["G_RE"] == pytest.approx(expected_g.real, rel=1e-9)
    assert found["G_IM"] == pytest.approx(expected_g.imag, rel=1e-9)
    assert (found["RL_HI"], found["FP_HI"]) == pytest.approx(LOAD_HI, rel=1e-6)
    assert (found["RL_LO"], found["FP_LO"]) == pytest.approx(LOAD_LO, rel=1e-6)
    for name, value in (("I", B_I), ("Q", B_Q)):
        assert complex(found[f"B_{name}_RE"], found[f"B_{name}_IM"]) == pytest.approx(value, rel=2e-3)
    assert found["VIF_HI"] == pytest.approx(IF_LEVEL, abs=1e-5)
    assert found["VIF_LO"] == pytest.approx(1.2 - 0.3 * 200 / 400, abs=1e-5)
    assert found["K3"] == pytest.approx(K3, rel=1e-2)
    assert found["K5"] == pytest.approx(K5, rel=2e-2)
    for name, (k0, k1, corner) in SUPPLY.items():
        assert found[f"{name}_K0"] == pytest.approx(k0, rel=1e-3, abs=2e-7)
        assert found[f"{name}_K1"] == pytest.approx(k1, rel=1e-3)
        assert found[f"{name}_F1"] == pytest.approx(corner, rel=1e-3)
    assert found["VDD_DC"] == 1.2
    assert derive.x_load_ohms(runs) == pytest.approx(CORE_OHMS, rel=2e-3)
    assert derive.injected_amps(runs) == pytest.approx(abs(SHORT_CIRCUIT) * 2 * 316.2e-6, rel=1e-9)


def test_params_file(runs):
    path = derive.write_params(runs, "slow", 1.08)
    lines = path.read_text().splitlines()
    assert "corner slow" in lines[0]
    names = [re.match(r"localparam real (\w+) = (\S+);$", line).group(1) for line in lines[1:]]
    assert names == list(derive.ORDER)
    assert "localparam real VDD_DC = 1.080000000e+00;" in lines


@pytest.mark.parametrize("name", ["model_lna_g.dat", "model_lna_loaded.dat", "model_tia_lo.dat", "model_mixer.dat",
                                  "model_compression.dat", "model_compression_levels.txt", "model_supply.dat", "model_lna_op.txt"])
def test_missing_table_fails(runs, name):
    (runs / name).unlink()
    with pytest.raises(derive.DeriveError):
        derive.derive(runs, "tt", 1.2)


@pytest.mark.parametrize("name", ["model_tia_hi.dat", "model_mixer.dat", "model_supply.dat"])
def test_garbled_table_fails(runs, name):
    path = runs / name
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(derive.DeriveError):
        derive.derive(runs, "tt", 1.2)


def test_short_table_fails(runs):
    path = runs / "model_mixer.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(derive.DeriveError, match="does not cover"):
        derive.derive(runs, "tt", 1.2)


def test_bias_not_started_fails(runs):
    (runs / "model_lna_op.txt").write_text("lna_dc_amps 2e-6\nvgn_v 0.02\nx_v 0.0\nxrep_v 0.0\n")
    with pytest.raises(derive.DeriveError, match="bias has not started"):
        derive.derive(runs, "tt", 1.2)


def test_x_off_the_replica_fails(runs):
    (runs / "model_supply_op.txt").write_text("x_v 0.25\nxrep_v 0.3195\nvgn_v 0.536\nlo_v 0.90\nsupply_amps 0.0035\n")
    with pytest.raises(derive.DeriveError, match="replica"):
        derive.derive(runs, "tt", 1.2)


def test_large_supply_residual_fails(runs):
    frequency = np.logspace(6, 8, 21)
    # a resonance at 5 MHz that one pole can't follow
    common = 1 + 0.8 / (1 + 2j * 0.05 * (frequency / 5e6) - (frequency / 5e6) ** 2)
    write_table(runs / "model_supply.dat", ("frequency", frequency),
                {"v(if_ip)": common, "v(if_in)": common, "v(if_qp)": common, "v(if_qn)": common})
    with pytest.raises(derive.DeriveError, match="HCM"):
        derive.derive(runs, "tt", 1.2)


def test_non_finite_value_fails(runs):
    (runs / "model_lna_op.txt").write_text("lna_dc_amps nan\nvgn_v 0.536\nx_v 0.3195\nxrep_v 0.3195\n")
    with pytest.raises(derive.DeriveError):
        derive.derive(runs, "tt", 1.2)


@pytest.mark.parametrize("ratio_i, ratio_q", [(0.94, 0.90), (0.90, 0.94)])
def test_mixer_compression(runs, ratio_i, ratio_q):
    write_mixer(runs, ratio_i, ratio_q)
    k, ratio = derive.mixer_compression(runs)
    assert ratio == pytest.approx(math.sqrt(ratio_i * ratio_q), rel=1e-4)
    assert k == pytest.approx((ratio - 1) / (39.81 * 40e-6) ** 2, rel=2e-3)
    assert k < 0


def test_mixer_compression_needs_a_larger_second_window(runs):
    text = (runs / "model_mixer.dat").read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    column = header.split().index("i(vinject)")
    for row in rows:
        if float(row[0]) > 175e-9:
            row[column] = f"{float(row[column]) / 39.81 / 2:.12e}"
    (runs / "model_mixer.dat").write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(derive.DeriveError):
        derive.mixer_compression(runs)


def test_combined_gain():
    amplitude = np.array([1e-3, 1e-2])
    gain = np.array([0.12, 0.108])
    # at 1e-2 V the LNA gives 0.9 of its small gain, so x carries 0.1 * 1e-2 * 0.9 A
    combined = derive.combined_gain(amplitude, gain, 0.1 - 0.0j, -100.0)
    assert combined[1] == pytest.approx(0.108 * (1 - 100 * (0.1 * 1e-2 * 0.9) ** 2), rel=1e-12)
    assert combined[0] == pytest.approx(0.12 * (1 - 100 * (0.1 * 1e-3) ** 2), rel=1e-12)
    # a gain that grows after x raises the curve
    assert derive.combined_gain(amplitude, gain, 0.1j, 100.0)[1] > 0.108


def test_derive_folds_in_the_mixer_compression(runs):
    plain = derive.derive(runs, "tt", 1.2)
    write_mixer(runs, 0.93, 0.93)
    folded = derive.derive(runs, "tt", 1.2)
    assert folded["K3"] < plain["K3"] - 1
