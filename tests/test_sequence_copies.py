"""The benches that copy the calibration sequence agree with the logic."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def param(path, pattern):
    match = re.search(pattern, (ROOT / path).read_text(), re.M)
    assert match, f"{pattern} not found in {path}"
    return int(match.group(1))


def test_copies_follow_the_logic():
    wait = param("rtl/vetfold_cal.sv", r"WaitClocks\s*=\s*(\d+);")
    develop = param("rtl/vetfold_cal.sv", r"DevelopClocks\s*=\s*(\d+);")
    assert param("bench/cal_decision.sp", r"^\.param wait = (\d+)$") == wait
    assert param("bench/cal_decision.sp", r"^\.param develop = (\d+)$") == develop
    assert param("tests/sequence_tb.sv", r"WaitClocks\s*=\s*(\d+);") == wait
    assert param("tests/sequence_tb.sv", r"DevelopClocks\s*=\s*(\d+);") == develop


def test_a_changed_copy_is_found(tmp_path):
    text = (ROOT / "bench/cal_decision.sp").read_text().replace(".param wait = ", ".param wait = 1")
    assert int(re.search(r"^\.param wait = (\d+)$", text, re.M).group(1)) != param(
        "rtl/vetfold_cal.sv", r"WaitClocks\s*=\s*(\d+);")
