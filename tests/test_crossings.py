"""Reading of the crossing runs' logs and the table of scripts/crossings.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"
CORNER = "ss_m40C_1v32"
SPEC = {
    "dc_gain": {"figure": "ota_ac.dc_gain_db", "stretch": False, "corners": None},
    "dc_gain_stretch": {"figure": "ota_ac.dc_gain_db", "stretch": True, "corners": ["tt_27C_1v20"]},
    "unity_gain_frequency": {"figure": "ota_ac.ugf_mhz", "stretch": False, "corners": None},
    "phase_margin": {"figure": "ota_ac.pm_deg", "stretch": False, "corners": None},
    "boot_on_resistance": {"figure": "blk_boot.boot_ron_ohm", "stretch": False, "corners": ["tt_27C_1v20"]},
}


def read(name, bench):
    return crossings.read_log((CASES / name).read_text(), bench, CORNER)


def test_figures_and_rows():
    result = read("ota_ac_met.log", "ota_ac")
    assert result["failure"] is None
    assert result["figures"]["dc_gain_db"] == "87.415"
    assert result["figures"]["pm_deg"] == "62.518"
    verdicts = {row["row"]: row["verdict"] for row in result["rows"]}
    assert verdicts["dc_gain"] == "met on the schematic"
    assert verdicts["phase_margin"] == "missed on the schematic"
    margin = [row for row in result["rows"] if row["row"] == "phase_margin"][0]
    assert (margin["value"], margin["unit"], margin["limit"]) == ("52.5179", "deg", "at least 55")


def test_range_of_a_repeated_measure():
    result = read("blk_boot_range.log", "blk_boot")
    assert result["figures"]["vdrop"] == "0.00095135..0.0014394"
    assert result["figures"]["boot_ron_ohm"] == "74.104"


def test_failed_run_is_a_failure():
    result = read("integrator_failed.log", "integrator")
    assert "Timestep too small" in result["failure"]
    assert "see build" not in result["failure"]
    lines, misses = crossings.table_lines({("integrator", CORNER): result}, [CORNER], ["integrator"], SPEC)
    assert len(misses) == 1 and misses[0].startswith("integrator at ss_m40C_1v32 failed")
    assert any("failed: ngspice" in line for line in lines)


@pytest.mark.parametrize("name", ["garbled_figure.log", "no_status.log", "silent.log", "other_corner.log"])
def test_bad_logs_fail(name):
    with pytest.raises(crossings.CrossingError):
        read(name, "blk_boot")


def test_misses_in_both_orders():
    ota = read("ota_ac_met.log", "ota_ac")
    boot = read("blk_boot_range.log", "blk_boot")
    results = {("ota_ac", CORNER): ota, ("blk_boot", CORNER): boot}
    for benches in (["ota_ac", "blk_boot"], ["blk_boot", "ota_ac"]):
        lines, misses = crossings.table_lines(results, [CORNER], benches, SPEC)
        # a stretch row gates nothing, so its miss is only in the table
        assert misses == [
            "ota_ac at ss_m40C_1v32: phase_margin missed on the schematic, 52.5179 deg against at least 55",
        ]
        assert any("missed on the schematic (stretch)" in line for line in lines)
        # the boot row holds at typical alone, so its verdict says so
        assert any("met on the schematic (held at tt_27C_1v20 only)" in line for line in lines)
        # both rows on the gain figure get a line each
        assert sum(" dc_gain_db " in line for line in lines) == 2


def test_row_without_its_figure_stays_a_miss():
    result = read("ota_ac_met.log", "ota_ac")
    del result["figures"]["pm_deg"]
    lines, misses = crossings.table_lines({("ota_ac", CORNER): result}, [CORNER], ["ota_ac"], SPEC)
    assert any(" pm_deg " in line and "phase_margin" in line for line in lines)
    assert any("phase_margin missed" in miss for miss in misses)


def test_crossings_come_from_the_configuration():
    assert crossings.crossings(ROOT / "crossings" / "crossings.toml")[:2] == ["ss_m40C_1v32", "ff_85C_1v08"]
    with pytest.raises(crossings.CrossingError):
        crossings.crossings(CASES / "missing.toml")


def test_unreadable_row_fails():
    text = (CASES / "blk_boot_range.log").read_text().replace("(at most 200)", "at most 200")
    with pytest.raises(crossings.CrossingError, match="unreadable row"):
        crossings.read_log(text, "blk_boot", CORNER)


def test_missed_row_is_no_failed_run():
    result = read("ota_loop_missed.log", "ota_loop")
    assert result["failure"] is None
    spec = {"cross_loop_gain": {"figure": "ota_loop.loop_gain", "stretch": False, "corners": None}}
    lines, misses = crossings.table_lines({("ota_loop", CORNER): result}, [CORNER], ["ota_loop"], spec)
    assert misses == ["ota_loop at ss_m40C_1v32: cross_loop_gain missed on the schematic, "
                      "0.810335 V/V against at most 0.8"]


def test_figures_printed_before_a_failure_are_kept():
    result = read("integrator_failed.log", "integrator")
    result["partial"] = crossings.printed_figures((CASES / "startup_post.log").read_text())
    assert result["partial"] == {"cm_final_mv": "-6.0228"}
    lines, misses = crossings.table_lines({("integrator", CORNER): result}, [CORNER], ["integrator"], SPEC)
    assert misses[0].endswith("(cm_final_mv -6.0228)")
