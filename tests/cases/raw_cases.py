#!/usr/bin/env python3
"""Small binary rawfiles for tests/test_transitions.py, written at test time: raw_cases.py FOLDER"""

import struct
import sys
from pathlib import Path

VDD = 1.2
STEP = 0.01e-9
STOP = 60e-9


def write_raw(path, vectors):
    """A real binary rawfile as ngspice writes it, node voltages named v(net)."""
    names = list(vectors)
    points = len(vectors["time"])
    lines = [
        "Title: * test case",
        "Date: Sat Dec 26 00:00:00  2026",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        shown = name if name == "time" or name.startswith("i(") else f"v({name})"
        lines.append(f"\t{index}\t{shown}\t{kind}")
    body = b"".join(struct.pack(f"<{len(names)}d", *(vectors[n][k] for n in names)) for k in range(points))
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def ramp(time, start, full, low=0.0, high=VDD):
    """A linear edge from low to high that takes full seconds, 0 to 100%."""
    if time <= start:
        return low
    if time >= start + full:
        return high
    return low + (high - low) * (time - start) / full


def pulse(time, rise_at, rise_full, fall_at, fall_full):
    """Low, a linear rise, high, a linear fall."""
    if time < fall_at:
        return ramp(time, rise_at, rise_full)
    return ramp(time, fall_at, fall_full, VDD, 0.0)


def base():
    times = [k * STEP for k in range(int(round(STOP / STEP)) + 1)]
    return {"time": times, "vdd": [VDD] * len(times)}


def known():
    """xdut.a rises over 1 ns (0.8 ns from 10 to 90%), the slowest. phi1 rises over 0.5 ns."""
    vectors = base()
    times = vectors["time"]
    vectors["xdut.a"] = [pulse(t, 10e-9, 1e-9, 30e-9, 0.25e-9) for t in times]
    vectors["xdut.b"] = [pulse(t, 12e-9, 0.25e-9, 32e-9, 0.5e-9) for t in times]
    vectors["phi1"] = [pulse(t, 14e-9, 0.5e-9, 34e-9, 0.25e-9) for t in times]
    # a stack node that never leaves the lower half
    vectors["xdut.x1.net1"] = [0.4 * pulse(t, 16e-9, 1e-9, 36e-9, 1e-9) for t in times]
    # a device model's own node, slow, which is not a net of the block
    vectors["n.xdut.x1.xn0.nsg13_lv_nmos#gp"] = [pulse(t, 10e-9, 5e-9, 40e-9, 5e-9) for t in times]
    # a bench net outside the block, slow
    vectors["clk_src"] = [pulse(t, 10e-9, 8e-9, 40e-9, 8e-9) for t in times]
    return vectors


def swapped():
    """The same edges with the slow one on xdut.b, and a slow fall of phi1 after 50 ns."""
    vectors = base()
    times = vectors["time"]
    vectors["xdut.a"] = [pulse(t, 12e-9, 0.25e-9, 32e-9, 0.5e-9) for t in times]
    vectors["xdut.b"] = [pulse(t, 10e-9, 0.25e-9, 30e-9, 1.5e-9) for t in times]
    vectors["phi1"] = [pulse(t, 14e-9, 0.5e-9, 52e-9, 4e-9) for t in times]
    return vectors


def abandoned():
    """xdut.a climbs halfway over 3 ns, falls back, then rises over 0.5 ns."""
    vectors = base()
    times = vectors["time"]

    def shape(t):
        if t < 20e-9:
            return ramp(t, 10e-9, 3e-9, 0.0, 0.6) if t < 15e-9 else ramp(t, 15e-9, 1e-9, 0.6, 0.0)
        return ramp(t, 20e-9, 0.5e-9)

    vectors["xdut.a"] = [shape(t) for t in times]
    vectors["phi1"] = [VDD] * len(times)
    return vectors


CASES = {"known.raw": known, "swapped.raw": swapped, "abandoned.raw": abandoned}


def main(folder):
    folder = Path(folder)
    for name, make in CASES.items():
        write_raw(folder / name, make())
    # a file cut short inside its data
    whole = (folder / "known.raw").read_bytes()
    (folder / "truncated.raw").write_bytes(whole[:-100])
    # a header with no data marker
    (folder / "garbled.raw").write_text("Title: * test case\nFlags: real\nNo. Variables: 2\n")


if __name__ == "__main__":
    main(sys.argv[1])
