"""scripts/rule_check.py on small layouts just inside and just outside each limit."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/rule_check.py"
sys.path.insert(0, str(ROOT / "tests/cases"))

import rule_layouts  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return rule_layouts.write(tmp_path_factory.mktemp("rule_cases"))


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def violations(cases, name):
    result = run(cases / f"{name}.gds")
    assert result.returncode in (0, 1), result.stderr
    found = [line.split(":")[0] for line in result.stdout.splitlines()[:-1]]
    assert (result.returncode == 1) == bool(found)
    return found


@pytest.mark.parametrize("name, rules", [
    ("lub_inside", []),
    ("lub_outside", ["LU.b"]),
    ("lub_in_well", []),
    ("lub_no_contact", ["LU.b"]),
    ("m1e_inside", []),
    ("m1e_outside", ["M1.e"]),
    ("m1e_narrow", []),
    ("m1e_short_run", []),
    ("m1e_long_run", ["M1.e"]),
    ("m1f_inside", []),
    ("m1f_outside", ["M1.f"]),
    ("m1f_short_run", []),
    ("m2e_inside", []),
    ("m2e_outside", ["Mn.e"]),
    ("m2e_narrow", []),
    ("m2e_notch_outside", ["Mn.e"]),
    ("m4f_inside", []),
    ("m4f_outside", ["Mn.f"]),
    ("tm2_inside", []),
    ("tm2_outside", ["TM2.bR"]),
    ("tm2_short_run", []),
    ("tm2_narrow", []),
])
def test_limits(cases, name, rules):
    assert sorted(set(violations(cases, name))) == rules


def test_reports_the_space_and_run(cases):
    result = run(cases / "m2e_outside.gds")
    assert "Mn.e: Metal2 space 0.230 um over a run of 1.100 um" in result.stdout


def test_wide_line_on_either_side(tmp_path):
    # the narrow line above the wide one, then below it
    for name, narrow_first in (("above", False), ("below", True)):
        cell = rule_layouts.gdstk.Cell("top")
        wide, narrow = (0.0, 0.5), (0.73, 0.93)
        if narrow_first:
            wide, narrow = (0.43, 0.93), (0.0, 0.2)
        rule_layouts.box(cell, rule_layouts.METAL2, 0, wide[0], 2.0, wide[1])
        rule_layouts.box(cell, rule_layouts.METAL2, 0, narrow[0], 2.0, narrow[1])
        library = rule_layouts.gdstk.Library("cases", unit=1e-6, precision=1e-9)
        library.add(cell)
        path = tmp_path / f"{name}.gds"
        library.write_gds(str(path))
        result = run(path)
        assert result.returncode == 1, (name, result.stdout)
        assert "space 0.230 um" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(cases):
    result = run(cases / "garbled.gds")
    assert result.returncode == 2
    assert "not a readable GDS" in result.stderr


def test_empty_cell_fails(tmp_path):
    library = rule_layouts.gdstk.Library("cases", unit=1e-6, precision=1e-9)
    library.add(rule_layouts.gdstk.Cell("top"))
    library.write_gds(str(tmp_path / "empty.gds"))
    assert run(tmp_path / "empty.gds").returncode == 2
