"""The layout script's reading of the schematic and its split into units."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ota_core_layout", ROOT / "layout/ota_core.py")
layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layout)

HEADER = ".subckt ota_core vdd vss a b\n"


def read(tmp_path, body):
    path = tmp_path / "core.spice"
    path.write_text(HEADER + body + ".ends ota_core\n")
    return layout.read_schematic(path)


def test_reads_the_core():
    ports, devices = layout.read_schematic(ROOT / "spice/ota_core.spice")
    assert ports[:4] == ["vdd", "vss", "inp", "inn"]
    tin = devices["XTinp"]
    assert (tin["kind"], tin["nets"]["g"], tin["nets"]["s"]) == ("nmos", "inp", "tail")
    assert devices["XCcp"]["nets"] == {"top": "int_p", "bottom": "vdd"}
    placed = {name for entry in layout.FLOORPLAN for name in entry[1:]} | set(layout.CAPACITORS)
    assert placed == set(devices)


def test_sizes_in_microns(tmp_path):
    _, devices = read(tmp_path, "X1 a b vss vss sg13_lv_nmos w=2.5e-6 l=350n ng=2\n")
    assert devices["X1"]["w"] == pytest.approx(2.5)
    assert devices["X1"]["l"] == pytest.approx(0.35)
    assert devices["X1"]["ng"] == 2


@pytest.mark.parametrize("line", [
    "X1 a b vss vss sg13_lv_nmos w=2u l=1u m=2",
    "X1 a b vss vss sg13_lv_nmos w=2u",
    "X1 a b vss sg13_lv_nmos w=2u l=1u",
    "X1 a b vss vss sg13_lv_nmos w=2u l=1u ng=1.5",
    "X1 a b vss vss sg13_hv_nmos w=2u l=1u",
    "X1 a b vdd vdd sg13_lv_nmos w=2u l=1u",
    "X1 a b vss vss sg13_lv_nmos w=2q l=1u",
    "R1 a b 1k",
    "X1 a b cap_cmim w=10u l=10u m=2",
])
def test_refuses_what_it_cannot_draw(tmp_path, line):
    with pytest.raises(layout.LayoutError):
        read(tmp_path, line + "\n")


def test_units_of_a_centroid():
    # eight fingers make four units of two, six make six units of one
    assert layout.units_of({"ng": 8}, 2) == (2, 4)
    assert layout.units_of({"ng": 6}, 2) == (1, 6)
    with pytest.raises(layout.LayoutError):
        layout.units_of({"ng": 7}, 2)


def test_centroid_rows_balance():
    for count in (2, 4, 6, 8, 10):
        upper = layout.abba(count)
        assert upper.count("A") == upper.count("B") == count // 2


def test_tie_reach():
    # 28 um fingers of T0 with one gate net: 28 + 0.56 + 0.5 + 1 + 0.5 = 30.56 um
    assert layout.tie_reach(28.0, 1) == pytest.approx(30.56)
    assert layout.needs_lower_tie(28.0, 1)
    # 12 um fingers with two gate nets reach 15.56 um, within the 19 um kept
    assert not layout.needs_lower_tie(12.0, 2)
    # just inside and just outside the 19 um
    assert not layout.needs_lower_tie(19.0 - 2.56 - 0.01, 1)
    assert layout.needs_lower_tie(19.0 - 2.56 + 0.01, 1)
