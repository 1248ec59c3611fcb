import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_command", ROOT / "benches" / "model.py")
command = importlib.util.module_from_spec(spec)
spec.loader.exec_module(command)


@pytest.mark.parametrize("model, chain", [
    ({"cg_i_db": 24.0, "cg_q_db": 24.0}, {"cg_i_db": 24.5, "cg_q_db": 25.0}),
    ({"cg_i_db": 24.0, "cg_q_db": 24.0}, {"cg_i_db": 25.0, "cg_q_db": 24.5}),
    ({"cg_i_db": 25.0, "cg_q_db": 24.5}, {"cg_i_db": 24.0, "cg_q_db": 24.0}),
])
def test_gain_error_takes_the_worse_path(model, chain):
    assert command.gain_error(model, chain) == pytest.approx(1.0)


def test_assemble_order(tmp_path):
    env = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_NETLIST": "/corner/cells.spice"}
    deck = command.assemble("model_lna.sp", tmp_path, env, {"stage": 2, "x_ohms": 30.5}, name="compression.sp")
    lines = deck.read_text().splitlines()
    assert lines[0] == (ROOT / "benches" / "model_lna.sp").read_text().splitlines()[0]
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert not [line for line in lines[3:] if line.lower().startswith(".include")]
    assert lines.index(".subckt rx_frontend vdd vss rf_in lo_ip lo_qp lo_in lo_qn if_ip if_in if_qp if_qn gain lob1 lob0") < lines.index(".param stage=1 x_ohms=1m")
    # the overrides follow the deck's own defaults and precede its end
    assert lines[-3:] == [".param stage=2", ".param x_ohms=30.5", ".end"]


def test_assemble_adds_the_lo_driver_when_asked(tmp_path):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    with_driver = command.assemble("model_mixer.sp", tmp_path, env, driver=True).read_text()
    without = command.assemble("model_supply.sp", tmp_path, env).read_text()
    assert ".subckt lo_driver" in with_driver
    assert ".subckt lo_driver" not in without


def test_assemble_needs_an_end_line(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "broken.sp").write_text("title\nr1 a 0 1\n")
    monkeypatch.setattr(command, "ROOT", tmp_path)
    monkeypatch.setattr(command, "PARTS", ())
    with pytest.raises(command.RunError):
        command.assemble("broken.sp", tmp_path, {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"})


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(command.RunError, match="SIGNOFF_HEADER"):
        command.environment()


def test_a_log_with_an_error_fails(tmp_path):
    (tmp_path / "deck.log").write_text("Doing analysis at TEMP = 27\nError: no such vector v(x)\nngspice-45 done\n")
    assert command.finished(tmp_path / "deck.sp", tmp_path)
    (tmp_path / "deck.log").write_text("Warning: singular matrix:  check node x\nNo. of Data Rows : 47\nngspice-45 done\n")
    assert command.finished(tmp_path / "deck.sp", tmp_path) == []
