import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import simulate  # noqa: E402

# a hand-set corner: 40 mS into x, ideal quadrature, 400 ohm and 40 MHz at high gain
KNOWN = {"T_STEP": 0.5e-9, "VDD_DC": 1.2, "VIF_HI": 0.6, "VIF_LO": 0.7,
         "G_RE": 0.04, "G_IM": 0.0, "K3": 0.0, "K5": 0.0, "A2_MAX": 1e30,
         "B_I_RE": 0.45, "B_I_IM": 0.0, "B_Q_RE": 0.0, "B_Q_IM": -0.45,
         "RL_HI": 400.0, "FP_HI": 40e6, "RL_LO": 100.0, "FP_LO": 80e6,
         "HCM_K0": 0.0, "HCM_K1": 0.0, "HCM_F1": 1e6, "HDI_K0": 0.0, "HDI_K1": 0.0, "HDI_F1": 1e6,
         "HDQ_K0": 0.0, "HDQ_K1": 0.0, "HDQ_F1": 1e6}


def write_params(folder, **changes):
    values = {**KNOWN, **changes}
    lines = ["// written by tests/test_model.py"]
    lines += [f"localparam real {name} = {values[name]!r};" for name in simulate.PARAMETERS]
    path = folder / "params.svh"
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_db(g, b, rl, fp, frequency=10e6):
    return 20 * math.log10(abs(g * b * rl / (1 + 1j * frequency / fp)))


def quadrature_b(magnitude, error_degrees):
    # Q lags I by 90 degrees plus the error
    return magnitude * cmath.exp(-1j * math.radians(90 + error_degrees))


# small signal

def test_gain_follows_the_equations_at_both_settings(tmp_path):
    results = measure.small_signal(write_params(tmp_path), tmp_path / "run")
    high = expected_db(0.04, 0.45, 400, 40e6)
    low = expected_db(0.04, 0.45, 100, 80e6)
    assert results["cg_i_db"] == pytest.approx(high, abs=0.02)
    assert results["cg_q_db"] == pytest.approx(high, abs=0.02)
    assert results["cg_low_i_db"] == pytest.approx(low, abs=0.02)
    assert results["cg_low_q_db"] == pytest.approx(low, abs=0.02)
    assert results["iq_gain_db"] == pytest.approx(0, abs=0.01)
    assert results["iq_phase_deg"] == pytest.approx(0, abs=0.05)


def test_complex_lna_gain_keeps_its_magnitude(tmp_path):
    g = 0.03 - 0.02j
    results = measure.small_signal(write_params(tmp_path, G_RE=g.real, G_IM=g.imag), tmp_path / "run")
    assert results["cg_i_db"] == pytest.approx(expected_db(abs(g), 0.45, 400, 40e6), abs=0.02)
    assert results["iq_phase_deg"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("g_degrees, b_degrees", [(30, 0), (0, 40), (-25, -50)])
def test_phase_follows_the_lna_and_the_mixer(tmp_path, g_degrees, b_degrees):
    g = 0.04 * cmath.exp(1j * math.radians(g_degrees))
    b = 0.45 * cmath.exp(1j * math.radians(b_degrees))
    params = write_params(tmp_path, G_RE=g.real, G_IM=g.imag, B_I_RE=b.real, B_I_IM=b.imag)
    found = measure.conversion(params, tmp_path / "run", -60)["i"]

    # the pole, and one step of latency because the model reads its inputs at the step
    expected = g_degrees + b_degrees - math.degrees(math.atan(10e6 / 40e6)) - 360 * 10e6 * 0.5e-9
    assert math.degrees(cmath.phase(found)) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("b_i, b_q", [(0.45, 0.5), (0.5, 0.45)])
def test_iq_gain_takes_the_sign_of_the_larger_path(tmp_path, b_i, b_q):
    params = write_params(tmp_path, B_I_RE=b_i, B_Q_IM=-b_q)
    results = measure.small_signal(params, tmp_path / "run")
    assert results["iq_gain_db"] == pytest.approx(20 * math.log10(b_i / b_q), abs=0.01)


@pytest.mark.parametrize("error", [2.0, -2.0])
def test_iq_phase_takes_the_sign_of_the_error(tmp_path, error):
    b_q = quadrature_b(0.45, error)
    results = measure.small_signal(write_params(tmp_path, B_Q_RE=b_q.real, B_Q_IM=b_q.imag), tmp_path / "run")
    assert results["iq_phase_deg"] == pytest.approx(error, abs=0.05)
    assert results["iq_gain_db"] == pytest.approx(0, abs=0.01)


def test_outputs_sit_at_the_setting_common_level(tmp_path):
    params = write_params(tmp_path)
    for gain, level in ((1, 0.6), (0, 0.7)):
        table = simulate.run(params, {"a1": 1e-3, "f1": 10e6, "gain": gain, "tstart": 200e-9, "tstop": 300e-9},
                             tmp_path / "run")
        common = (table["if_ip"] + table["if_in"] + table["if_qp"] + table["if_qn"]) / 4
        assert np.allclose(common, level, atol=1e-9)
        assert len(table["time"]) == 201
        assert table["time"][0] == pytest.approx(200e-9)


def test_a_changed_params_file_is_compiled_again(tmp_path):
    folder = tmp_path / "run"
    first = measure.small_signal(write_params(tmp_path), folder)
    second = measure.small_signal(write_params(tmp_path, G_RE=0.02), folder)
    assert first["cg_i_db"] - second["cg_i_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


# the equations' own compression and supply coupling

def test_figures_give_the_cubic_intercept_and_the_coupling(tmp_path):
    a_iip3 = 0.1
    coupling = {"HDI_K0": 0.002, "HDI_K1": 0.05, "HDI_F1": 5e6,
                "HDQ_K0": 0.001, "HDQ_K1": 0.1, "HDQ_F1": 8e6,
                "HCM_K0": 0.01, "HCM_K1": 0.02, "HCM_F1": 3e6}
    params = write_params(tmp_path, K3=-1 / a_iip3**2, A2_MAX=a_iip3**2 / 3, **coupling)
    results = measure.figures(params, tmp_path / "run")

    iip3 = 10 * math.log10(a_iip3**2 / (2 * 50) / 1e-3)
    assert results["iip3_dbm"] == pytest.approx(iip3, abs=0.3)
    assert results["p1db_dbm"] == pytest.approx(iip3 + 10 * math.log10(1 - 10 ** (-1 / 20)), abs=0.1)
    assert iip3 - results["p1db_dbm"] == pytest.approx(9.64, abs=0.1)
    drive = measure.amplitude(-28) ** 2
    assert results["gain_change_28_db"] == pytest.approx(20 * math.log10(1 - drive / a_iip3**2), abs=0.01)

    def response(name, frequency):
        s = 1j * frequency / coupling[f"{name}_F1"]
        return abs((coupling[f"{name}_K0"] + coupling[f"{name}_K1"] * s) / (1 + s))

    tones = measure.RIPPLE_TONES
    psrr = min(-20 * math.log10(response(name, f)) for name in ("HDI", "HDQ") for f in tones)
    psrr_cm = min(-20 * math.log10(response("HCM", f)) for f in tones)
    assert results["psrr_db"] == pytest.approx(psrr, abs=0.05)
    assert results["psrr_cm_db"] == pytest.approx(psrr_cm, abs=0.05)

    curve = (tmp_path / "run" / "model_curve.dat").read_text().splitlines()
    assert curve[0] == "p_in_dbm gain_i_db gain_q_db"
    assert [float(line.split()[0]) for line in curve[1:]] == list(range(-60, -9, 2))
    assert float(curve[1].split()[1]) == pytest.approx(results["cg_i_db"], abs=1e-3)


def test_the_clamp_holds_the_envelope_at_its_peak(tmp_path):
    a_iip3 = 0.1
    params = write_params(tmp_path, K3=-1 / a_iip3**2, A2_MAX=a_iip3**2 / 3)
    peak = math.sqrt(a_iip3**2 / 3) * (2 / 3)
    for drive in (0.1, 0.3):
        table = simulate.run(params, {"a1": drive, "f1": 10e6, "tstart": 200e-9, "tstop": 300e-9}, tmp_path / "run")
        wave = table["if_ip"] - table["if_in"]
        found = abs(measure.tone(table["time"], wave, 10e6, 200e-9, 300e-9))
        assert found == pytest.approx(10 ** (expected_db(0.04 * peak, 0.45, 400, 40e6) / 20), rel=1e-3)


# failures

def test_a_params_file_without_a_parameter_fails(tmp_path):
    params = write_params(tmp_path)
    params.write_text("\n".join(line for line in params.read_text().splitlines() if " K5 " not in line) + "\n")
    with pytest.raises(simulate.SimulationError):
        simulate.run(params, {"tstop": 10e-9}, tmp_path / "run")
    with pytest.raises(simulate.SimulationError):
        simulate.read_params(params)


def test_a_garbled_params_file_fails(tmp_path):
    params = write_params(tmp_path)
    params.write_text(params.read_text().replace("= 0.04;", "= 0.0x4;"))
    with pytest.raises(simulate.SimulationError):
        simulate.run(params, {"tstop": 10e-9}, tmp_path / "run")
    with pytest.raises(simulate.SimulationError):
        simulate.read_params(params)


def test_a_missing_params_file_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run(tmp_path / "params.svh", {"tstop": 10e-9}, tmp_path / "run")
    with pytest.raises(simulate.SimulationError):
        measure.figures(tmp_path / "params.svh", tmp_path / "run")


def test_an_output_out_of_range_fails(tmp_path):
    params = write_params(tmp_path, G_RE=1e300, RL_HI=1e300)
    with pytest.raises(simulate.SimulationError):
        simulate.run(params, {"a1": 1.0, "f1": 10e6, "tstop": 10e-9}, tmp_path / "run")


def test_an_unknown_gain_pin_gives_nan(tmp_path):
    bench = tmp_path / "tb_unknown_gain.sv"
    bench.write_text("""`timescale 1ns/1fs
module tb_unknown_gain;
    real if_ip, if_in, if_qp, if_qn;
    rx_frontend #(.G_RE(0.04), .B_I_RE(0.45), .RL_HI(400.0)) dut (
        .rf_re(1.0e-3), .rf_im(0.0), .vdd(1.2), .gain(1'bx), .lob(2'b00),
        .if_ip(if_ip), .if_in(if_in), .if_qp(if_qp), .if_qn(if_qn));
    initial begin
        #10 $display("%e %e %e %e", if_ip, if_in, if_qp, if_qn);
        $finish(0);
    end
endmodule
""")
    program = tmp_path / "unknown_gain.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program), str(ROOT / "model" / "rx_frontend.sv"),
                               str(bench)], capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stderr, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    words = result.stdout.split()
    assert len(words) == 4 and all("nan" in word for word in words), result.stdout


def test_a_testbench_that_stops_fails(tmp_path):
    # ripple without its tones stops the testbench with $fatal
    with pytest.raises(simulate.SimulationError):
        simulate.run(write_params(tmp_path), {"ripple": 8e-3, "tstop": 10e-9}, tmp_path / "run")


@pytest.mark.parametrize("stimulus", [{"a1": 1e-3}, {"tstop": 1e-8, "level": 1}, {"tstop": 1e-8, "gain": 2},
                                      {"tstop": 1e-8, "a1": float("nan")}, {"tstop": 1e-8, "fripple": []}])
def test_a_bad_stimulus_fails(tmp_path, stimulus):
    with pytest.raises(simulate.SimulationError):
        simulate.run(write_params(tmp_path), stimulus, tmp_path / "run")


def test_without_iverilog_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(simulate.SimulationError):
        simulate.run(write_params(tmp_path), {"tstop": 10e-9}, tmp_path / "run")


GOOD = "1.000000000000e-09 6.0e-01 6.0e-01 6.0e-01 6.0e-01\n1.500000000000e-09 6.1e-01 5.9e-01 6.0e-01 6.0e-01\n"


@pytest.mark.parametrize("text", [
    GOOD,
    GOOD + "en\n",
    GOOD.replace("6.1e-01", "x") + "end\n",
    GOOD.replace("6.1e-01", "z") + "end\n",
    GOOD.replace("6.1e-01", "nan") + "end\n",
    GOOD.replace("6.1e-01", "-nan") + "end\n",
    GOOD.replace("6.1e-01", "inf") + "end\n",
    GOOD.replace("6.1e-01", "1e999") + "end\n",
    GOOD.replace("6.1e-01 ", "") + "end\n",
    GOOD + "2.0e-09 6.0e-01 6.0e-01 6.0e-01 6.0e-01 6.0e-01\nend\n",
    GOOD + "VCD info: dumpfile opened\nend\n",
    GOOD.replace("1.500000000000e-09", "1.000000000000e-09") + "end\n",
    "end\n",
    "",
])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.dat"
    path.write_text(text)
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(path)


def test_a_clean_table_reads(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(GOOD + "end\n")
    table = simulate.read_table(path)
    assert list(table) == ["time", "if_ip", "if_in", "if_qp", "if_qn"]
    assert table["if_ip"][1] == pytest.approx(0.61)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.read_table(tmp_path / "table.dat")
