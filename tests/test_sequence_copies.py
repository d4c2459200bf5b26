"""The benches that copy the calibration sequence agree with the logic."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the benches' one copy of the sequence's clocks, and the benches that include it
CLOCKS = "tests/calibration_clocks.svh"
BENCHES = ["tests/sequence_tb.sv", "tests/logic_tb.sv"]
COPIES = ["WaitClocks", "SettleClocks", "DevelopClocks", "CalClocks"]


def param(path, pattern):
    match = re.search(pattern, (ROOT / path).read_text(), re.M)
    assert match, f"{pattern} not found in {path}"
    return int(match.group(1))


def localparam(text, name):
    """The value of 'localparam int name = N;' in a bench's text, or None."""
    match = re.search(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+);", text, re.M)
    return int(match.group(1)) if match else None


def logic_clocks():
    """The sequence's clocks as rtl/vetfold_cal.sv sets them."""
    rtl = "rtl/vetfold_cal.sv"
    clocks = {name: param(rtl, rf"{name}\s*=\s*(\d+);")
              for name in ("WaitClocks", "SettleClocks", "DevelopClocks")}
    bits = param(rtl, r"output\s+logic\s+\[(\d+):0\]\s+trim\b") + 1
    # settling, then per bit one reset clock, the develop clocks and the strobe,
    # then the final reset clock
    clocks["CalClocks"] = clocks["SettleClocks"] + bits * (clocks["DevelopClocks"] + 2) + 1
    return clocks


def stale_copies(text, clocks):
    """The copies in a bench's text that differ from the logic's values."""
    return {name: value for name in COPIES
            if (value := localparam(text, name)) is not None and value != clocks[name]}


def test_copies_follow_the_logic():
    wait = param("rtl/vetfold_cal.sv", r"WaitClocks\s*=\s*(\d+);")
    develop = param("rtl/vetfold_cal.sv", r"DevelopClocks\s*=\s*(\d+);")
    assert param("bench/cal_decision.sp", r"^\.param wait = (\d+)$") == wait
    assert param("bench/cal_decision.sp", r"^\.param develop = (\d+)$") == develop


def test_cal_clocks_of_the_logic():
    # tests/test_sequence.py sees 45 clocks from cal_en to cal_done in simulation
    assert logic_clocks()["CalClocks"] == 45


def test_bench_copies_follow_the_logic():
    text = (ROOT / CLOCKS).read_text()
    # the shared monitor reads these
    assert [name for name in COPIES if localparam(text, name) is None] == []
    assert stale_copies(text, logic_clocks()) == {}


@pytest.mark.parametrize("bench", BENCHES)
def test_benches_take_the_one_copy(bench):
    text = (ROOT / bench).read_text()
    assert '`include "calibration_clocks.svh"' in text, bench
    assert [name for name in COPIES if localparam(text, name) is not None] == [], bench


def test_a_changed_copy_is_found(tmp_path):
    text = (ROOT / "bench/cal_decision.sp").read_text().replace(".param wait = ", ".param wait = 1")
    assert int(re.search(r"^\.param wait = (\d+)$", text, re.M).group(1)) != param(
        "rtl/vetfold_cal.sv", r"WaitClocks\s*=\s*(\d+);")


@pytest.mark.parametrize("name", COPIES)
def test_a_changed_bench_copy_is_found(name):
    text = (ROOT / CLOCKS).read_text()
    changed, count = re.subn(rf"(localparam\s+int\s+{name}\s*=\s*)(\d+);",
                             lambda m: f"{m.group(1)}{int(m.group(2)) + 1};", text)
    assert count == 1
    assert list(stale_copies(changed, logic_clocks())) == [name]
