import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402

SCRIPT = ROOT / "layout" / "reduce.py"

NETLIST = """* test extraction
.subckt core a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=4p ps=10u w=10u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=5p pd=12u as=6p ps=14u w=5u l=0.13u pre_layout=0
X3 a b g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.26u pre_layout=0
X5 a b vss rsil l=10u w=0.5u
C0 a b 1f
C1 b a 2f
C2 a float 1f
C3 b float 1f
C4 float vss 2f
Rfloat0 float 0 1e15
.ends core
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13"):
            found[words[0]] = (words[1:5], dict(word.split("=", 1) for word in words[6:]))
    return found


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[tuple(sorted(words[1:3]))] = reduce.number(words[3])
    return found


def test_parallel_fingers_merge_with_their_junctions_on_the_right_terminal():
    text, fingers, merged = reduce.reduce(NETLIST)[:3]
    assert (fingers, merged) == (5, 3)
    nets, parameters = devices(text)["X0"]
    assert nets == ["a", "g", "b", "vss"]
    assert float(parameters["w"]) == pytest.approx(25e-6)
    assert parameters["ng"] == "3"
    # X1 is turned over, so its source area belongs to a and its drain area to b
    assert float(parameters["ad"]) == pytest.approx((1 + 4 + 5) * 1e-12)
    assert float(parameters["as"]) == pytest.approx((2 + 3 + 6) * 1e-12)
    assert float(parameters["pd"]) == pytest.approx((4 + 10 + 12) * 1e-6)
    assert float(parameters["ps"]) == pytest.approx((6 + 8 + 14) * 1e-6)


def test_other_gate_or_length_stays_its_own_device():
    found = devices(reduce.reduce(NETLIST)[0])
    assert found["X3"][0] == ["a", "b", "g", "vss"] and found["X3"][1]["ng"] == "1"
    assert found["X4"][1]["l"] == "0.26u" and found["X4"][1]["ng"] == "1"


def test_floating_net_and_parallel_capacitors():
    text = reduce.reduce(NETLIST)[0]
    found = capacitors(text)
    # 1 + 2 fF in parallel, and 1 fF * 1 fF / 4 fF through the floating net
    assert found[("a", "b")] == pytest.approx(3.25e-15)
    assert found[("a", "vss")] == pytest.approx(0.5e-15)
    assert found[("b", "vss")] == pytest.approx(0.5e-15)
    assert "float" not in text
    assert "X5 a b vss rsil l=10u w=0.5u" in text


STACK = """* test extraction
.subckt stack d g1 g2 vss
X0 d g1 mid vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.13u pre_layout=0
X1 mid g2 vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.13u pre_layout=0
X2 d tap vss rsil l=10u w=0.5u
C0 mid vss 3f
C1 d mid 1f
C2 g1 mid 0.5f
C3 d vss 2f
C4 tap vss 0.3f
C5 d g1 0.2f
.ends stack
"""


def net_totals(pairs):
    totals = {}
    for (a, b), value in pairs.items():
        totals[a] = totals.get(a, 0.0) + value
        totals[b] = totals.get(b, 0.0) + value
    return totals


def test_net_that_only_transistors_reach_keeps_its_capacitors():
    result = reduce.reduce(STACK)
    found = capacitors(result.text)
    assert found[("mid", "vss")] == pytest.approx(3e-15)
    assert found[("d", "mid")] == pytest.approx(1e-15)
    assert found[("g1", "mid")] == pytest.approx(0.5e-15)
    assert found[("d", "vss")] == pytest.approx(2e-15)
    assert ("d", "g1") in found and ("tap", "vss") in found
    assert result.floating == []


def test_every_net_keeps_its_total_capacitance():
    before = net_totals(capacitors(STACK))
    after = net_totals(capacitors(reduce.reduce(STACK).text))
    assert set(after) == set(before)
    for net, total in before.items():
        assert after[net] == pytest.approx(total), net


def test_charge_sharing_through_a_floating_net_is_exact():
    # f is reached only by capacitors: 2f to a, 1f to b and 1f to vss, 4f in all
    text = STACK.replace("C5 d g1 0.2f", "C5 d f 2f\nC6 g1 f 1f\nC7 f vss 1f\nRfloat0 f 0 1e15")
    result = reduce.reduce(text)
    found = capacitors(result.text)
    assert result.floating == ["f"]
    assert found[("d", "g1")] == pytest.approx(2 * 1 / 4 * 1e-15)
    assert found[("d", "vss")] == pytest.approx((2 + 2 * 1 / 4) * 1e-15)
    assert found[("g1", "vss")] == pytest.approx(1 * 1 / 4 * 1e-15)
    assert not any("f" in pair for pair in found)
    assert "Rfloat0" not in result.text


def test_kept_and_extracted_capacitance():
    result = reduce.reduce(NETLIST)
    assert result.extracted == pytest.approx(8e-15)
    # 3 fF between a and b, and 0.25 + 0.5 + 0.5 fF through the floating net
    assert result.kept == pytest.approx(4.25e-15)
    assert result.floating == ["float"]


def test_float_resistor_on_a_reached_net_stays():
    text = STACK.replace("C4 tap vss 0.3f", "C4 tap vss 0.3f\nRfloat0 tap 0 1e15")
    assert "Rfloat0 tap 0 1e15" in reduce.reduce(text).text


def test_unknown_element_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(STACK.replace("C5 d g1 0.2f", "K1 l1 l2 0.5"))


def test_capacitor_with_a_parameter_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(STACK.replace("C5 d g1 0.2f", "C5 d g1 0.2f m=2"))


def test_order_of_the_fingers_does_not_matter():
    lines = NETLIST.splitlines()
    turned = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    first, second = devices(reduce.reduce(NETLIST)[0]), devices(reduce.reduce(turned)[0])
    assert float(first["X0"][1]["w"]) == pytest.approx(float(second["X1"][1]["w"]))
    assert float(first["X0"][1]["ad"]) + float(first["X0"][1]["as"]) == pytest.approx(
        float(second["X1"][1]["ad"]) + float(second["X1"][1]["as"]))


def test_merged_devices_take_the_schematic_names_and_orientation(tmp_path):
    (tmp_path / "pair.sp").write_text(".subckt pair a b g vss\nxm b g a vss sg13_lv_nmos w=25u l=0.13u ng=3  $ turned over\n.ends\n")
    (tmp_path / "core.sp").write_text(".include pair.sp\n.subckt core a b g vss\nxp a b g vss pair\n.ends\n")
    names = reduce.schematic_devices(tmp_path / "core.sp", "core")
    found = devices(reduce.reduce(NETLIST, names)[0])
    nets, parameters = found["xp.xm"]
    assert nets == ["b", "g", "a", "vss"]
    assert float(parameters["ad"]) == pytest.approx((2 + 3 + 6) * 1e-12)
    assert "X3" in found


def test_schematic_without_the_cell_fails(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt other a\n.ends\n")
    with pytest.raises(reduce.ReduceError):
        reduce.schematic_devices(tmp_path / "core.sp", "core")


def test_garbled_value_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce(NETLIST.replace("w=5u", "w=5q"))


def test_no_subcircuit_fails():
    with pytest.raises(reduce.ReduceError):
        reduce.reduce("* nothing here\n")


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(ROOT / "spice" / "rx_core.sp"),
                           str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_reports_what_it_kept(tmp_path):
    (tmp_path / "stack.spice").write_text(STACK.replace("C5 d g1 0.2f", "C5 d f 2f\nC6 f vss 2f\nRfloat0 f 0 1e15"))
    (tmp_path / "stack.sp").write_text(".subckt stack d g1 g2 vss\nxm d g1 mid vss sg13_lv_nmos w=10u l=0.13u\n.ends\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "stack.spice"), str(tmp_path / "stack.sp"),
                           str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["reduce: 2 fingers into 2 devices, 7.8 of 10.8 fF kept",
                                        "reduce: 1 floating nets removed: f"]


def test_every_merged_device_takes_the_layout_allowance():
    found = devices(reduce.reduce(NETLIST)[0])
    assert len(found) == 3
    assert {parameters["pre_layout"] for _, parameters in found.values()} == {"1"}


def test_layout_allowance_is_added_where_magic_wrote_none():
    text = NETLIST.replace(" pre_layout=0", "")
    found = devices(reduce.reduce(text)[0])
    assert all(parameters["pre_layout"] == "1" for _, parameters in found.values())
