#!/usr/bin/env python3
"""Small layouts for tests/test_rule_check.py, written at test time: rule_layouts.py FOLDER"""
import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def substrate_tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 0.78, y + 0.78)
    box(cell, PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
    box(cell, CONT, x + 0.31, y + 0.31, x + 0.47, y + 0.47)


def n_plus_at(gap):
    """An N+ Activ whose far corner lies gap um from a tie's corner, along x."""
    cell = gdstk.Cell("top")
    substrate_tie(cell, 0, 0)
    box(cell, ACTIV, 0.78 + gap - 2.0, 0, 0.78 + gap, 0.78)
    return cell


def n_plus_in_well():
    cell = n_plus_at(30.0)
    box(cell, NWELL, 25.0, -1.0, 32.0, 2.0)
    return cell


def tie_without_contact():
    cell = gdstk.Cell("top")
    box(cell, ACTIV, 0, 0, 0.78, 0.78)
    box(cell, PSD, -0.03, -0.03, 0.81, 0.81)
    box(cell, ACTIV, 5.0, 0, 6.0, 0.78)
    return cell


def lines(layer, wide, narrow, space, run, offset=0.0):
    """A wide line and a narrow one beside it, the narrow one shifted along by offset."""
    cell = gdstk.Cell("top")
    box(cell, layer, 0, 0, run, wide)
    box(cell, layer, offset, wide + space, offset + run, wide + space + narrow)
    return cell


def notch(width, space, run):
    """One U-shaped Metal2 polygon whose arms face each other across space."""
    cell = gdstk.Cell("top")
    box(cell, METAL2, 0, 0, run, width)
    box(cell, METAL2, 0, width + space, run, 2 * width + space)
    box(cell, METAL2, run, 0, run + 1.0, 2 * width + space)
    return cell


CASES = {
    # LU.b: 20 um from a substrate tie
    "lub_inside": lambda: n_plus_at(19.9),
    "lub_outside": lambda: n_plus_at(20.1),
    "lub_in_well": n_plus_in_well,
    "lub_no_contact": tie_without_contact,
    # M1.e: 0.22 um beside a line wider than 0.3 um over a run above 1 um
    "m1e_inside": lambda: lines(METAL1, 0.31, 0.16, 0.22, 1.2),
    "m1e_outside": lambda: lines(METAL1, 0.31, 0.16, 0.21, 1.2),
    "m1e_narrow": lambda: lines(METAL1, 0.30, 0.16, 0.19, 1.2),
    "m1e_short_run": lambda: lines(METAL1, 0.31, 0.16, 0.19, 1.2, offset=0.2),
    "m1e_long_run": lambda: lines(METAL1, 0.31, 0.16, 0.19, 1.2, offset=0.18),
    # M1.f: 0.6 um beside a line wider than 10 um over a run above 10 um
    "m1f_inside": lambda: lines(METAL1, 10.1, 0.2, 0.60, 10.5),
    "m1f_outside": lambda: lines(METAL1, 10.1, 0.2, 0.59, 10.5),
    "m1f_short_run": lambda: lines(METAL1, 10.1, 0.2, 0.30, 9.9),
    # Mn.e and Mn.f on Metal2 and Metal4
    "m2e_inside": lambda: lines(METAL2, 0.40, 0.2, 0.24, 1.1),
    "m2e_outside": lambda: lines(METAL2, 0.40, 0.2, 0.23, 1.1),
    "m2e_narrow": lambda: lines(METAL2, 0.39, 0.2, 0.22, 1.1),
    "m2e_notch_outside": lambda: notch(0.40, 0.23, 1.5),
    "m4f_inside": lambda: lines(METAL4, 10.5, 0.3, 0.60, 11.0),
    "m4f_outside": lambda: lines(METAL4, 10.5, 0.3, 0.55, 11.0),
    # TM2.bR: 5 um beside a line wider than 5 um over a run above 50 um
    "tm2_inside": lambda: lines(TOPMETAL2, 5.1, 2.0, 5.0, 51.0),
    "tm2_outside": lambda: lines(TOPMETAL2, 5.1, 2.0, 4.9, 51.0),
    "tm2_short_run": lambda: lines(TOPMETAL2, 5.1, 2.0, 4.9, 49.0),
    "tm2_narrow": lambda: lines(TOPMETAL2, 5.0, 2.0, 4.9, 51.0),
}


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        library = gdstk.Library("cases", unit=1e-6, precision=1e-9)
        library.add(make())
        library.write_gds(str(folder / f"{name}.gds"))
    (folder / "garbled.gds").write_bytes(b"this is not a GDS stream\n" * 4)
    return folder


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else ".")
