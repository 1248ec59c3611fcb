"""The benches that repeat rx_frontend's instances (to open a loop or to cut the chain into
blocks) must carry the same input network and DC blocks as rx_frontend itself."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COPIES = ["stability.sp", "model_lna.sp", "model_mixer.sp", "model_supply.sp"]
# instance name in rx_frontend, then the pattern of its copies' names
PARTS = {"xcin": r"xcin[ab]?", "xlg": r"xlg[ab]?", "xls": r"xls[ab]?", "xlx": r"xlx[ab]?", "xcx": r"xcx[ab]?"}


def sizes(text, name_pattern):
    """Every (device, parameters) of the instances whose name matches, comments dropped."""
    found = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        match = re.match(rf"({name_pattern})\s+\S+\s+\S+\s+(\S+)\s+(.*)$", line)
        if match:
            found.append((match.group(2), tuple(sorted(match.group(3).split()))))
    return found


def frontend():
    text = (ROOT / "spice" / "rx_frontend.sp").read_text()
    values = {}
    for name in PARTS:
        got = sizes(text, name)
        assert len(got) == 1, f"rx_frontend has {len(got)} instances named {name}"
        values[name] = got[0]
    return values


@pytest.mark.parametrize("deck", COPIES)
def test_copy_follows_frontend(deck):
    expected = frontend()
    text = (ROOT / "benches" / deck).read_text()
    for name, pattern in PARTS.items():
        got = sizes(text, pattern)
        if name in ("xcin", "xlg") and not got:
            continue  # a deck that drives the gate directly has no input network
        assert got, f"{deck} has no copy of {name}"
        for one in got:
            assert one == expected[name], f"{deck}: {name} is {one}, rx_frontend has {expected[name]}"


def test_stale_copy_is_caught():
    expected = frontend()
    stale = "xlga rfga gatea ind_q10 l=11.5n\n"
    got = sizes(stale, PARTS["xlg"])
    assert got and got[0] != expected["xlg"]


def test_parameter_order_does_not_matter():
    assert sizes("xcx a b cap_cmim w=1u l=2u", "xcx") == sizes("xcx a b cap_cmim l=2u w=1u", "xcx")
