#!/usr/bin/env python3
"""Writes the synthetic records in good/: python3 tests/cases/model_records/make_cases.py

Four corners of five offset cases in two chunks and a sine of 64 cycles. At
every corner the mean steps are 0.4, 0.6, 0.1 and 1.2 mV and one case failed.
The worst, 1.2 mV, comes first at tt_27C_1v20 and last elsewhere. The
sources.txt of a run, which names the bench's sources as they were, is
written by the tests on their copies.
"""

import math
import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent
GOOD = HERE / "good"
CORNERS = ["tt_27C_1v20", "ss_85C_1v08", "ss_m40C_1v08", "ff_m40C_1v32"]
V_UNIT = 0.4e-3
HELD_VALUES = 10
SINE_PERIODS = 5
SINE_CYCLES = 64

# (raw offset in units, comparator offset, steps in mV over the first 8 cycles, or None for failed)
CASES = [
    (-20.0, 1e-3, [0.4] * 8),
    (-3.0, -2e-3, [-0.6] * 8),
    (4.5, 0.0, [0.3, -0.1] * 4),
    (10.0, 4e-3, None),
]
WORST = (30.0, -1e-3, [1.2] * 8)


def offset_line(raw, comparator, steps):
    vos = raw * V_UNIT
    if steps is None:
        return f"offset {vos:.9e} {comparator:.9e} failed 160"
    # a ninth cycle that the mean must leave out
    held = [0.01]
    for step in steps + [50.0]:
        held.append(held[-1] + step * 1e-3)
    values = " ".join(f"{value:.9e}" for value in held)
    return f"offset {vos:.9e} {comparator:.9e} ok 105 40 0 {steps[0] * 1e-3:.9e} 0 {values}"


def write_chunk(folder, name, cases):
    (folder / f"cases_{name}.txt").write_text(
        "".join(f"offset {raw * V_UNIT:.9e} {comparator:.9e}\n" for raw, comparator, _ in cases))
    lines = [f"model v_unit {V_UNIT:.9e} dt 1.000000000e-01 v_cmp_offset 0.000000000e+00 bound 160"]
    lines += [offset_line(*case) for case in cases]
    lines.append(f"end {len(cases)}")
    (folder / f"out_{name}.txt").write_text("\n".join(lines) + "\n")


def write_sine(folder):
    f = SINE_PERIODS / SINE_CYCLES
    amplitude = math.sin(math.pi * f)
    (folder / "cases_sine.txt").write_text(f"sine {SINE_PERIODS} {SINE_CYCLES}\n")
    lines = [f"model v_unit {V_UNIT:.9e} dt 1.000000000e-01 v_cmp_offset 0.000000000e+00 bound 160",
             f"sine {SINE_PERIODS} {SINE_CYCLES} {amplitude:.9e} {V_UNIT:.9e} 0.000000000e+00 ok 105 "
             "32 0 0.000000000e+00 0",
             "held 0.000000000e+00"]
    # 0.5 V with a third harmonic of 1 % of it
    for n in range(SINE_CYCLES):
        phase = 2 * math.pi * f * (n + 1)
        lines.append(f"held {0.5 * math.sin(phase) + 0.005 * math.sin(3 * phase):.9e}")
    lines.append("end 1")
    (folder / "out_sine.txt").write_text("\n".join(lines) + "\n")


def main():
    if GOOD.exists():
        shutil.rmtree(GOOD)
    for number, corner in enumerate(CORNERS):
        params = GOOD / corner / "spec" / "model" / corner
        params.mkdir(parents=True)
        (params / "model_params.svh").write_text(
            f"// model parameters at {corner}\ndefparam dut.gm_in = 4.7e-03;\n"
            f"defparam dut.v_unit = {V_UNIT:.6e};\ndefparam dut.dt = 0.005;\n")
        folder = GOOD / "records" / corner
        folder.mkdir(parents=True)
        (folder / "params.svh").write_text(
            f"defparam dut.gm_in = 4.7e-03;\ndefparam dut.v_unit = {V_UNIT:.6e};\ndefparam dut.dt = 0.1;\n")
        cases = [WORST] + CASES if number == 0 else CASES + [WORST]
        write_chunk(folder, "000", cases[:3])
        write_chunk(folder, "001", cases[3:])
        write_sine(folder)


if __name__ == "__main__":
    main()
