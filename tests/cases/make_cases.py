#!/usr/bin/env python3
"""Writes the synthetic wrdata files in this folder: python3 tests/cases/make_cases.py"""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
PERIOD = 200e-9
VDD = 1.2

# rows of a cycle, in ns from its start: phi1 is high from 3 to 96, phi2 from 103 to 196
CYCLE_ROWS = [0, 1, 3, 50, 96, 98, 100, 101, 103, 108, 110, 112, 150, 196, 198, 199]
TOP_COLUMNS = ["time", "vod", "vid", "cal_en", "cal_done", "phi1", "phi2"]


def write(name, columns, rows):
    lines = [" ".join(f"{column:>14}" for column in columns)]
    lines += [" ".join(f"{value:14.7e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def phase(offset, rise, fall):
    if offset <= rise - 2 or offset >= fall + 2:
        return 0.0
    if rise <= offset <= fall:
        return VDD
    return VDD / 2


def top_rows(raw_steps, calibrated_step, signal, done_ns=50, release_step=None, calibrated_cycles=8):
    """Zero input up to cal_en, calibration, 8 calibrated cycles, then the signal cycles.

    cal_en rises 50 ns into the cycle after the raw steps and cal_done six cycles
    later, so the seventh calibration cycle straddles cal_done and counts nowhere.

    vod moves 110 ns into a cycle, and vid holds its sample only while phi1 is high,
    so a sample taken at the wrong row reads 0.777 V.
    """
    steps, inputs = [], []
    steps += raw_steps
    inputs += [0.0] * len(raw_steps)
    steps += [0.3, -0.3, 0.02, -0.02, 0.01, 0.0, 0.004]
    inputs += [0.0] * 7
    if release_step is not None:
        steps.append(release_step)
        inputs.append(0.0)
    steps += [calibrated_step] * calibrated_cycles
    inputs += [0.0] * calibrated_cycles
    for vid, error in signal:
        steps.append(vid + error)
        inputs.append(vid)
    steps.append(0.25)
    inputs.append(0.0)

    en_cycle = len(raw_steps)
    done_cycle = en_cycle + 6
    rows, vod = [], 0.0
    for cycle, (step, vid) in enumerate(zip(steps, inputs)):
        for offset in CYCLE_ROWS:
            if cycle == len(steps) - 1 and offset > 150:
                break
            t = cycle * PERIOD + offset * 1e-9
            held = vod + step if offset >= 110 else vod
            sampled = vid if 3 <= offset <= 96 else 0.777
            t_done = done_cycle * PERIOD + done_ns * 1e-9
            cal_en = VDD if en_cycle * PERIOD + 50e-9 <= t < t_done else 0.0
            cal_done = VDD if t >= t_done else 0.0
            rows.append([t, held, sampled, cal_en, cal_done,
                         phase(offset, 3, 96), phase(offset, 103, 196)])
        vod += step
    return rows


def integrator_rows(tau, start, size, glitch=None, cycles=3):
    """A small transfer in cycle 0, the large one in cycle 1 and a slower small one in cycle 2."""
    rows = []
    for cycle in range(cycles):
        begin = cycle * PERIOD
        offsets = sorted(set(CYCLE_ROWS + [102 + 0.25 * n for n in range(321)] + list(range(183, 196))))
        for offset in offsets:
            t = begin + offset * 1e-9
            after = max(0.0, offset - 102) * 1e-9
            if cycle == 0:
                vod = start - 0.01 + 0.01 * (1 - math.exp(-after / tau))
            elif cycle == 1:
                vod = start + size * (1 - math.exp(-after / tau))
                if glitch and glitch[0] <= offset - 102 <= glitch[1]:
                    vod += glitch[2]
            else:
                vod = start + size + 0.002 * (1 - math.exp(-after / (2 * tau)))
            rows.append([t, vod, phase(offset, 3, 96), phase(offset, 103, 196)])
    return rows


def startup_rows(start, tau, bump=None, end=8e-6):
    """Common-mode error on a 10 ns grid with the phases of a 200 ns cycle.

    Each transfer adds 50 mV early in phi2, which the phase ends never see.
    """
    rows = []
    for n in range(int(round(end / 10e-9)) + 1):
        t = n * 10e-9
        offset = (n % 20) * 10
        if t < 1e-6:
            error = start * t / 1e-6
        else:
            error = start * math.exp(-(t - 1e-6) / tau)
            if 110 <= offset <= 130:
                error += 0.05
        if bump and bump[0] <= t <= bump[1]:
            error += bump[2]
        rows.append([t, error, VDD * min(1.0, t / 1e-6), phase(offset, 3, 96), phase(offset, 103, 196)])
    return rows


SEARCH_COLUMNS = ["time", "vod", "cal_en", "cal_done", "phi2",
                  "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "trim_half"]


def search_rows(balance, per_unit, jump=0.0, rail=1.0, sign=1.0, wrong=()):
    """A 6-bit search against a balance in DAC units, 100 ns clocks, on a 5 ns grid.

    cal_en rises at 150 ns and the first trial (code 32) opens 8 clocks later.
    Each trial is one reset clock, eight develop clocks and a strobe clock,
    where vod runs at per_unit (V/s) for each unit of balance - u, clipped at
    rail. After a trial that ends past rail/2 vod starts the next one with a
    step of jump towards the old sign. The bits change 2 ns apart, so every
    change passes through a wrong code for a moment. sign -1 flips vod. The
    trials numbered in wrong (from 0) take the wrong decision.
    """
    clock = 100e-9
    t_en = 150e-9
    starts, codes = [], []
    code, trial_bit = 32, 32
    start = t_en + 8 * clock
    while True:
        starts.append(start)
        codes.append(code)
        keep = (balance - (2 * code - 64) > 0) != (len(starts) - 1 in wrong)
        decided = code if keep else code & ~trial_bit
        start += 10 * clock
        if trial_bit == 1:
            final = decided
            break
        trial_bit >>= 1
        code = decided | trial_bit
    t_final = start
    t_done = t_final + clock
    end = t_done + 4 * clock

    # code and vod per row
    rows = []
    count = int(round(end / 5e-9))
    for n in range(count + 1):
        t = n * 5e-9
        vod, trim, half = 0.0, 32, 1
        for index, (begin, trial_code) in enumerate(zip(starts, codes)):
            if begin <= t < begin + 10 * clock:
                trim = trial_code
                developed = t - begin - clock
                if developed > 0:
                    units = 2 * trial_code - 64
                    vod = per_unit * (balance - units) * developed
                    if index > 0:
                        previous = 2 * codes[index - 1] - 64
                        if abs(per_unit * (balance - previous) * 9 * clock) > rail / 2:
                            vod += jump * math.copysign(1.0, balance - previous)
                    vod = max(-rail, min(rail, vod))
        if t >= t_final:
            trim, half = final, 0
        cal_en = VDD if t_en <= t < t_done else 0.0
        cal_done = VDD if t >= t_done else 0.0
        offset = (t % PERIOD) * 1e9
        rows.append([t, sign * vod, cal_en, cal_done, phase(round(offset), 103, 196)]
                    + [VDD * ((trim >> bit) & 1) for bit in range(5, -1, -1)] + [VDD * half])

    # a wrong code for 2 ns at each change, from the bits that have moved first
    changes = [begin for begin in starts[1:]] + [t_final]
    glitches = []
    for moment in changes:
        before = next(row for row in reversed(rows) if row[0] < moment)
        after = next(row for row in rows if row[0] >= moment)
        mixed = list(after)
        mixed[0] = moment - 2e-9
        mixed[5:8] = before[5:8]
        glitches.append(mixed)
    return sorted(rows + glitches, key=lambda row: row[0])


def main():
    # offset before trim +2.5 mV, after -0.4 mV, worst error -7 mV early
    write("top_a.txt", TOP_COLUMNS, top_rows(
        [0.01] * 4 + [2.5e-3] * 8, -0.4e-3,
        [(0.3, 0.002), (0.0, 0.05), (-0.2, -0.007), (0.45, 0.004), (-0.1, -0.001)]))

    # offset before trim -1.5 mV, after +0.2 mV, worst error +9 mV late
    write("top_b.txt", TOP_COLUMNS, top_rows(
        [-0.01] * 4 + [-1.5e-3] * 8, 0.2e-3,
        [(0.25, -0.003), (-0.35, 0.001), (0.1, -0.002), (-0.45, 0.009)]))

    # cal_done 3 ns before a phi2 fall, then a 60 mV release transient that
    # the calibrated offset of -0.5 mV must not take in
    write("top_release.txt", TOP_COLUMNS, top_rows(
        [0.01] * 4 + [1e-3] * 8, -0.5e-3, [(0.3, 0.001)], done_ns=193, release_step=0.06))

    # the signal starts after seven calibrated cycles, inside the offset window
    write("top_signal_early.txt", TOP_COLUMNS, top_rows(
        [0.01] * 4 + [1e-3] * 8, -0.5e-3, [(-0.25, 0.001), (0.5, 0.001)], calibrated_cycles=7))

    # too few cycles after cal_done
    rows = top_rows([0.01] * 12, 0.0, [])
    write("top_short.txt", TOP_COLUMNS, [row for row in rows if row[0] < 22 * PERIOD])

    # search balance +4.3 units ends at code 34, -0.7 units left, jumps after railed trials
    write("search_positive.txt", SEARCH_COLUMNS, search_rows(4.3, 90e3, jump=0.15))
    # balance -2.6 units ends at code 30, +0.4 units left
    write("search_negative.txt", SEARCH_COLUMNS, search_rows(-2.6, 60e3))
    # balance +4.3 units with trials 3 and 5 read wrong, ends at code 37
    write("search_wrong.txt", SEARCH_COLUMNS, search_rows(4.3, 90e3, wrong=(3, 5)))
    # balance +0.05 units, the first trial at u = 0 reads wrong and the search ends at code 31
    write("search_tie.txt", SEARCH_COLUMNS, search_rows(0.05, 90e3, wrong=(0,)))
    # vod with the wrong sign, so the slopes rise with the code
    write("search_flipped.txt", SEARCH_COLUMNS, search_rows(-2.6, 60e3, sign=-1.0))

    # cal_range cases: offset cycles only, with the case's target and bound
    range_columns = TOP_COLUMNS + ["target_mv", "bound_mv"]
    # +3 mV case, +2.5 mV raw, -0.4 mV after
    write("cal_range_a.txt", range_columns, [row + [3.0, 0.5] for row in top_rows(
        [0.01] * 4 + [2.5e-3] * 8, -0.4e-3, [])])
    # -15 mV case, -12 mV raw, +0.7 mV after
    write("cal_range_b.txt", range_columns, [row + [-15.0, 1.0] for row in top_rows(
        [-0.01] * 4 + [-12e-3] * 8, 0.7e-3, [])])
    # a target column that changes halfway
    rows = top_rows([0.01] * 4 + [2.5e-3] * 8, -0.4e-3, [])
    write("cal_range_moving.txt", range_columns,
          [row + [3.0 if index < len(rows) // 2 else 2.0, 0.5] for index, row in enumerate(rows)])

    integrator_columns = ["time", "vod", "phi1", "phi2"]
    write("integrator_rise.txt", integrator_columns, integrator_rows(5e-9, -0.5, 1.0))
    write("integrator_fall.txt", integrator_columns, integrator_rows(8e-9, 0.5, -1.0))
    write("integrator_glitch.txt", integrator_columns,
          integrator_rows(5e-9, -0.5, 1.0, glitch=(60.0, 61.0, 0.005)))
    write("integrator_slow.txt", integrator_columns, integrator_rows(40e-9, -0.5, 1.0))

    startup_columns = ["time", "vcm_err", "vdd", "phi1", "phi2"]
    write("startup_low.txt", startup_columns, startup_rows(-0.3, 0.8e-6))
    write("startup_high_bump.txt", startup_columns,
          startup_rows(0.3, 0.8e-6, bump=(4e-6, 4.1e-6, 0.015)))
    write("startup_stuck.txt", startup_columns, startup_rows(0.3, 100e-6))


if __name__ == "__main__":
    main()
