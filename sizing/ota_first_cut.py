#!/usr/bin/env python3
"""First-cut widths of the OTA core from the gm/ID tables, with gm, gm/gds and VGS at each corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# name, device, L (um), drain class, gm/ID, current (uA), width in spice/ota_core.spice (um)
# The drain class picks the table's VDS: "low" is its 0.15 V curve, "mid" its vdd/2 curve.
DEVICES = (
    ("T0", "nmos", 1.0, "low", 16, 825, 560),
    ("Tin", "nmos", 0.5, "low", 13, 412.5, 88),
    ("T6", "nmos", 1.0, "low", 15, 175, 112),
    ("T5", "nmos", 0.35, "low", 15, 175, 40),
    ("T7", "pmos", 2.0, "mid", 8, 175, 156),
    ("T8", "nmos", 0.35, "mid", 15, 175, 40),
    ("T2a", "pmos", 0.5, "low", 13, 105, 80),
    ("T2b", "pmos", 1.0, "low", 9, 210, 176),
    ("T4", "pmos", 0.5, "mid", 12, 150, 88),
    ("T3", "nmos", 2.0, "mid", 12, 150, 100),
    ("T1", "nmos", 2.0, "low", 12, 150, 96),
)


def table_vds(corner, drain_class):
    """VDS of the table's curve for a drain class."""
    vdd = gmid.CORNERS[corner][2]
    if drain_class == "low":
        return gmid.LOW_VDS
    if drain_class == "mid":
        return round(vdd / 2, 4)
    raise ValueError(f"drain class {drain_class!r} is neither low nor mid")


def width_um(rows, length_um, vds, gm_id, current_ua):
    """Width that carries current_ua at gm_id, and the table's row there."""
    if current_ua <= 0:
        raise ValueError(f"current {current_ua} uA is not positive")
    point = gmid.at_gm_id(rows, length_um, vds, gm_id)
    return current_ua * 1e-6 / point["id_w"], point


def gm_id_at_density(rows, length_um, vds, density_a_per_um):
    """gm/ID where a device of the table carries density_a_per_um, on the falling side of gm/ID."""
    falling = gmid.falling_curve(rows, length_um, vds)
    for low, high in zip(falling, falling[1:]):
        if low["id_w"] <= density_a_per_um <= high["id_w"]:
            share = (density_a_per_um - low["id_w"]) / (high["id_w"] - low["id_w"])
            return low["gm_id"] + share * (high["gm_id"] - low["gm_id"])
    raise ValueError(f"density {density_a_per_um:.3g} A/um outside the curve at L={length_um} um")


def report(corner, folder=gmid.TABLES):
    tables = {device: gmid.load(device, corner, folder) for device in gmid.DEVICES}
    lines = [f"{corner}: name, L, width from table, width used, gm/ID at width used, gm (mS), gm/gds, VGS"]
    for name, device, length, drain_class, gm_id, current, used in DEVICES:
        vds = table_vds(corner, drain_class)
        rows = tables[device]
        width, point = width_um(rows, length, vds, gm_id, current)
        actual = gm_id_at_density(rows, length, vds, current * 1e-6 / used)
        lines.append(
            f"  {name:4s} L {length:4.2f}  W {width:6.1f}  used {used:5.0f}  gm/ID {actual:5.1f}"
            f"  gm {actual * current * 1e-3:5.2f}  gm/gds {point['gm_gds']:5.1f}  VGS {point['vgs']:.3f}"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(gmid.CORNERS))
    args = parser.parse_args(argv)
    for corner in args.corner or ["tt_27C_1v20"]:
        print(report(corner))


if __name__ == "__main__":
    main()
