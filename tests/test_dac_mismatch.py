"""Trim DAC mismatch statistics and the reading of ngspice's currents."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import dac_mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases" / "dac_mismatch"


def test_currents_out_of_the_source_are_positive():
    currents = dac_mismatch.read_currents((CASES / "good.log").read_text(), ["vw1_0", "vu1_0", "vw2_0"])
    assert currents == {"vw1_0": pytest.approx(1.875e-6), "vu1_0": pytest.approx(1.9e-6),
                        "vw2_0": pytest.approx(3.75e-6)}


def test_missing_current_fails():
    with pytest.raises(dac_mismatch.MismatchError, match="missing"):
        dac_mismatch.read_currents((CASES / "good.log").read_text(), ["vw1_0", "vu1_1"])


def test_garbled_current_fails():
    with pytest.raises(dac_mismatch.MismatchError):
        dac_mismatch.read_currents((CASES / "garbled.log").read_text(), ["vw1_0", "vu1_0", "vw2_0"])


def test_spread_known_answer():
    # 9, 10 and 11 uA: sigma 1 uA on a mean of 10 uA
    assert dac_mismatch.spread([9e-6, 10e-6, 11e-6]) == pytest.approx(10.0)
    assert dac_mismatch.spread([2e-6, 2.2e-6, 1.8e-6]) == pytest.approx(10.0)


def test_spread_of_wrong_sign_or_too_few_fails():
    with pytest.raises(dac_mismatch.MismatchError):
        dac_mismatch.spread([-9e-6, -10e-6, -11e-6])
    with pytest.raises(dac_mismatch.MismatchError):
        dac_mismatch.spread([9e-6, 10e-6])


def test_ratio_interval_narrows_with_samples():
    low, high = dac_mismatch.ratio_interval(1.0, 101)
    assert low == pytest.approx(0.822, abs=1e-3)
    assert high == pytest.approx(1.216, abs=1e-3)
    low, high = dac_mismatch.ratio_interval(2.0, 401)
    assert low == pytest.approx(1.813, abs=1e-3)
    assert high == pytest.approx(2.206, abs=1e-3)
