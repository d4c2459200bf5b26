#!/usr/bin/env python3
"""Figures of the top, cal_range, integrator and startup benches, read from their wrdata files."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

import run_folder

MIN_ROWS = 4
OFFSET_CYCLES = 8


class FigureError(Exception):
    pass


# wrdata files

def resolve(name):
    return run_folder.resolve(name, FigureError)


def load(name, columns, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    scale, one of the columns, must not run backwards.
    """
    path = resolve(name)
    if not path.is_file():
        raise FigureError(f"{path} does not exist")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise FigureError(f"{path} is empty")
    header = lines[0]
    missing = [column for column in columns if column not in header]
    if missing:
        raise FigureError(f"{path} has no column {', '.join(missing)} (it has {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FigureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"{path} line {number} is not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)

    if len(rows) < MIN_ROWS:
        raise FigureError(f"{path} has {len(rows)} rows of data, too few to measure")
    data = np.array(rows)
    table = {column: data[:, header.index(column)] for column in columns}
    if np.any(np.diff(table[scale]) < 0):
        raise FigureError(f"{path} has {scale} running backwards")
    return table


# edges

def crossings(time, values, level, rising):
    """(row, time) of each crossing of level. The row is the first one past it."""
    above = values >= level
    if rising:
        rows = np.nonzero(~above[:-1] & above[1:])[0] + 1
    else:
        rows = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    edges = []
    for row in rows:
        t0, t1 = time[row - 1], time[row]
        v0, v1 = values[row - 1], values[row]
        edges.append((row, t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return edges


def row_before(time, moment, lead):
    """Last row at least lead seconds before moment."""
    row = int(np.searchsorted(time, moment - lead, side="right")) - 1
    if row < 0:
        raise FigureError(f"no row {lead * 1e9:g} ns before {moment:.6g} s")
    return row


def half_level(table, column):
    peak = table[column].max()
    if peak <= 0:
        raise FigureError(f"{column} never rises")
    return 0.5 * peak


def first_rise(table, column):
    edges = crossings(table["time"], table[column], half_level(table, column), rising=True)
    if not edges:
        raise FigureError(f"{column} never rises")
    return edges[0][1]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# top, top_long and cal_range

def offset_cycles(table, args):
    """Raw steps, calibrated steps, the later cycles and a reader of each cycle's input.

    Cycles end at phi2's falling edges, vod held on the row before each edge.
    """
    time = table["time"]
    t_en = first_rise(table, "cal_en")
    t_done = first_rise(table, "cal_done")
    if t_done <= t_en:
        raise FigureError("cal_done rises before cal_en")

    transfers = crossings(time, table["phi2"], half_level(table, "phi2"), rising=False)
    samplings = crossings(time, table["phi1"], half_level(table, "phi1"), rising=False)
    ends = [t for _, t in transfers]
    held = [table["vod"][row - 1] for row, _ in transfers]

    # cycle k runs from transfer k-1 to transfer k
    cycles = [{"start": ends[k - 1], "end": ends[k], "step": held[k] - held[k - 1]}
              for k in range(1, len(ends))]

    before = [cycle["step"] for cycle in cycles if cycle["end"] < t_en]
    # The logic releases int_reset and cal_en on the clock edge that raises
    # cal_done, which is also a phi2 edge, so the first held value can fall in
    # that transient. Calibrated cycles start one clock after cal_done.
    after = [cycle for cycle in cycles if cycle["start"] > t_done + args.release_ns * 1e-9]
    if len(before) < OFFSET_CYCLES:
        raise FigureError(f"{len(before)} complete cycles before cal_en, {OFFSET_CYCLES} needed")
    if len(after) < OFFSET_CYCLES:
        raise FigureError(f"{len(after)} complete cycles after cal_done, {OFFSET_CYCLES} needed")

    # Cs equals Ci, so the ideal step is vid sampled at the end of phi1
    # The switches kick vid in the last nanosecond before the edge, so it is
    # read --lead-ns earlier.
    def sampled_input(cycle):
        inside = [t for _, t in samplings if cycle["start"] < t < cycle["end"]]
        if not inside:
            raise FigureError(f"no phi1 falling edge in the cycle ending at {cycle['end']:.6g} s")
        return table["vid"][row_before(time, inside[-1], args.lead_ns * 1e-9)]

    raw_cycles = [cycle for cycle in cycles if cycle["end"] < t_en][-OFFSET_CYCLES:]
    for cycle in raw_cycles + after[:OFFSET_CYCLES]:
        if abs(sampled_input(cycle)) > args.zero_level:
            raise FigureError(f"the input is not zero in the offset cycle ending at {cycle['end']:.6g} s")
    raw = before[-OFFSET_CYCLES:]
    calibrated = [cycle["step"] for cycle in after[:OFFSET_CYCLES]]
    return raw, calibrated, after[OFFSET_CYCLES:], sampled_input


def top(args):
    table = load(args.file, ["time", "vod", "vid", "cal_en", "cal_done", "phi1", "phi2"])
    raw, calibrated, later, sampled_input = offset_cycles(table, args)

    errors = []
    for cycle in later:
        vid = sampled_input(cycle)
        if abs(vid) > args.zero_level:
            errors.append(cycle["step"] - vid)
    if not errors:
        raise FigureError("no signal cycle after the calibrated offset cycles")

    print_figures({
        "offset_raw_mv": abs(np.mean(raw)) * 1e3,
        "offset_mv": abs(np.mean(calibrated)) * 1e3,
        "offset_raw_signed_mv": np.mean(raw) * 1e3,
        "offset_signed_mv": np.mean(calibrated) * 1e3,
        "step_error_pct": max(abs(error) for error in errors) / args.full_scale * 100,
        "cycles_used": len(raw) + len(calibrated) + len(errors),
        "signal_cycles": len(errors),
    })


def constant_column(table, column):
    values = table[column]
    if np.ptp(values) > 1e-9 * max(1.0, np.max(np.abs(values))):
        raise FigureError(f"{column} is not constant over the record")
    return float(values[0])


def cal_range(args):
    table = load(args.file, ["time", "vod", "vid", "cal_en", "cal_done", "phi1", "phi2",
                             "target_mv", "bound_mv"])
    target = constant_column(table, "target_mv")
    bound = constant_column(table, "bound_mv")
    if target == 0 or bound <= 0:
        raise FigureError(f"target_mv {target:g} and bound_mv {bound:g}: a case needs a target and a positive bound")
    raw, calibrated, _, _ = offset_cycles(table, args)
    raw_mv = np.mean(raw) * 1e3
    calibrated_mv = np.mean(calibrated) * 1e3
    print_figures({
        "case_target_mv": target,
        "case_bound_mv": bound,
        "case_raw_mv": raw_mv,
        "case_calibrated_mv": calibrated_mv,
        "raw_of_target": raw_mv / target,
        "calibrated_of_bound": abs(calibrated_mv) / bound,
    })


# the search's own view of the offset

TRIM_BITS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
SEARCH_BITS = len(TRIM_BITS)

# DAC unit current over gm_in at each corner, from blk_dac.dac_unit_ua and
# ota_ac.gm_in_ms on the schematic
UNIT_MV = {
    "tt_27C_1v20": 1.8794 / 5.1769,
    "ss_85C_1v08": 1.8669 / 4.2876,
    "ss_m40C_1v08": 1.8594 / 5.8868,
    "ff_m40C_1v32": 1.8925 / 6.3721,
}


def trim_units(table):
    """DAC difference in units, 2 code - 63 - trim_half, on every row."""
    level = half_level(table, "trim_half")
    code = sum((table[bit] > level).astype(int) << (5 - index) for index, bit in enumerate(TRIM_BITS))
    return 2 * code - 63 - (table["trim_half"] > level).astype(int)


def settled_changes(time, units, hold):
    """(time, units) of every change of units that then holds for at least hold seconds."""
    rows = list(np.nonzero(np.diff(units))[0] + 1) + [len(units)]
    changes = []
    for row, next_row in zip(rows[:-1], rows[1:]):
        end = time[next_row] if next_row < len(time) else time[-1]
        if end - time[row] >= hold:
            changes.append((time[row], int(units[row])))
    return changes


def search(args):
    table = load(args.file, ["time", "vod", "cal_en", "cal_done", "phi2", *TRIM_BITS, "trim_half"])
    time, vod = table["time"], table["vod"]
    t_en = first_rise(table, "cal_en")
    t_done = first_rise(table, "cal_done")
    if t_done <= t_en:
        raise FigureError("cal_done rises before cal_en")

    unit_mv = args.unit_mv
    if unit_mv is None:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in UNIT_MV:
            raise FigureError(f"no DAC unit known for corner '{corner}', give --unit-mv")
        unit_mv = UNIT_MV[corner]

    # the clock is half the phase period
    falls = [t for _, t in crossings(time, table["phi2"], half_level(table, "phi2"), rising=False)]
    if len(falls) < 2:
        raise FigureError("too few phi2 edges to find the clock")
    clock = float(np.median(np.diff(falls))) / 2

    # Every trial but the first opens with a new code, and the last change,
    # to the final code with trim_half low, ends the last trial.
    units = trim_units(table)
    changes = [change for change in settled_changes(time, units, args.hold_ns * 1e-9)
               if t_en < change[0] <= t_done]
    if len(changes) < 3:
        raise FigureError(f"{len(changes)} code changes during calibration, too few for a search")
    length = float(np.median(np.diff([t for t, _ in changes])))
    first = changes[0][0] - length
    before = units[np.searchsorted(time, first + length / 2)]
    starts = [(first, int(before))] + changes[:-1]
    final_units = changes[-1][1]

    # slope over the second half of each development, where the release has passed
    develop = length - 2 * clock
    slopes = []
    for start, trial_units in starts:
        strobe = start + length - clock
        window = (time > strobe - develop / 2) & (time < strobe - 2e-9)
        if np.count_nonzero(window) < 3:
            raise FigureError(f"too few rows in the trial starting at {start:.6g} s")
        if np.max(np.abs(vod[window])) > args.linear_v:
            continue
        slope = np.polyfit(time[window], vod[window], 1)[0]
        slopes.append((trial_units, slope))

    if len({trial_units for trial_units, _ in slopes}) < 2:
        raise FigureError("fewer than two trials stay within --linear-v, so no slope per unit")
    fit_units = np.array([trial_units for trial_units, _ in slopes], dtype=float)
    fit_slopes = np.array([slope for _, slope in slopes])
    per_unit, at_zero = np.polyfit(fit_units, fit_slopes, 1)
    if per_unit >= 0:
        raise FigureError("the trial slopes do not fall as the code rises")

    # the offset that the search sees, in units, is where the slope crosses zero
    balance = -at_zero / per_unit

    # A trial keeps its bit where the next code still holds it. It was right
    # where it kept the bit below the balance or dropped it above. A trial
    # within --band-units of the balance is not judged, since either answer
    # leaves the result within half a step and the band.
    if len(starts) != SEARCH_BITS:
        raise FigureError(f"{len(starts)} trials found, not {SEARCH_BITS}")
    codes = [(trial_units + 64) // 2 for _, trial_units in starts]
    following = codes[1:] + [(final_units + 63) // 2]
    wrong = 0
    for index, (code, after) in enumerate(zip(codes, following)):
        trial_bit = 1 << (SEARCH_BITS - 1 - index)
        kept = bool(after & trial_bit)
        if abs(balance - (2 * code - 64)) > args.band_units and kept != (balance > 2 * code - 64):
            wrong += 1

    print_figures({
        "search_residual_mv": (balance - final_units) * unit_mv,
        "search_raw_mv": balance * unit_mv,
        "search_trials_used": len(slopes),
        "search_wrong_decisions": wrong,
    })


# integrator settling

def settle(table, step_after, tolerance, hold_ns):
    """(settling time in s from the transfer's rising edge, step in V) of vod in one transfer phase.

    The rules are those of the integrator command's description.
    """
    time, vod = table["time"], table["vod"]
    level = half_level(table, "phi2")
    rises = crossings(time, table["phi2"], level, rising=True)
    falls = crossings(time, table["phi2"], level, rising=False)

    phases = []
    for rise_row, rise_time in rises:
        later = [row for row, t in falls if t > rise_time]
        if later:
            phases.append((rise_row, rise_time, later[0] - 1))
    if step_after > 0:
        chosen = [phase for phase in phases if phase[1] > step_after]
    else:
        chosen = [phase for phase in phases if abs(vod[phase[2]] - vod[phase[0] - 1]) > 0.5]
    if not chosen:
        raise FigureError("no complete transfer phase matches the step rule")
    rise_row, rise_time, final_row = chosen[0]

    final = vod[final_row]
    step = abs(final - vod[rise_row - 1])
    if step == 0:
        raise FigureError("vod does not move in the chosen transfer phase")
    band = tolerance * step

    error = np.abs(vod[rise_row:final_row + 1] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        settled = rise_time
    else:
        row = rise_row + outside[-1]
        e0, e1 = abs(vod[row] - final), abs(vod[row + 1] - final)
        settled = time[row] + (e0 - band) * (time[row + 1] - time[row]) / (e0 - e1)
    if time[final_row] - settled < hold_ns * 1e-9:
        raise FigureError("vod does not settle within the transfer phase")
    return settled - rise_time, step


def integrator(args):
    table = load(args.file, ["time", "vod", "phi1", "phi2"])
    settled, step = settle(table, args.step_after, args.tolerance, args.hold_ns)
    print_figures({"settle_ns": settled * 1e9, "step_v": step})


# start-up settling

def startup(args):
    table = load(args.file, ["time", "vcm_err", "phi1", "phi2"])
    time, error = table["time"], table["vcm_err"]

    # The common mode is taken where the next stage samples it, at the end of
    # each phi1 and phi2. Each transfer disturbs it on the way, and the
    # switches kick it in the last nanosecond, so it is read --lead-ns before
    # each falling edge.
    rows = sorted(row_before(time, t, args.lead_ns * 1e-9) for column in ("phi1", "phi2")
                  for _, t in crossings(time, table[column], half_level(table, column), rising=False)
                  if t >= args.ramp_end)
    if len(rows) < MIN_ROWS:
        raise FigureError("too few phase ends after the end of the supply ramp")

    # The final level goes out first, so a run that never settles still tells where it went.
    last = [error[row] for row in rows if time[row] > time[rows[-1]] - args.hold_us * 1e-6]
    print_figures({"cm_final_mv": float(np.mean(last)) * 1e3})

    outside = [index for index, row in enumerate(rows) if abs(error[row]) > args.band]
    if not outside:
        settled = args.ramp_end
    elif outside[-1] == len(rows) - 1:
        raise FigureError("the output common mode does not settle within the record")
    else:
        settled = time[rows[outside[-1] + 1]]
    if time[rows[-1]] - settled < args.hold_us * 1e-6:
        raise FigureError("the output common mode settles too close to the end of the record")
    print_figures({"settle_us": (settled - args.ramp_end) * 1e6})


def offset_options(parser, default_file):
    """Options of the offset cycles, shared by top and cal_range."""
    parser.add_argument("--file", default=default_file,
                        help=f"wrdata file, relative to $SIGNOFF_DIR (default {default_file})")
    # The switches' charge pulls vid by about 0.5 mV at the phi1 edge with
    # mismatch, and the smallest signal sample of the benches is 34 mV.
    parser.add_argument("--zero-level", type=float, default=5e-3,
                        help="largest |vid| of a zero-input cycle, V (default 5e-3)")
    parser.add_argument("--release-ns", type=float, default=100.0,
                        help="least time from cal_done to the first calibrated cycle, ns (default 100)")
    parser.add_argument("--lead-ns", type=float, default=1.0,
                        help="vid is read on the last row this long before each phi1 falling edge, ns (default 1)")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print figures as 'name = number' from a wrdata file in $SIGNOFF_DIR "
                    "(first line the column names, one time column). Any missing or "
                    "unreadable input exits non-zero.")
    commands = parser.add_subparsers(dest="command", required=True)

    top_parser = commands.add_parser(
        "top", help="offset before and after calibration, and step error (top, top_long)",
        description="Cycles end at the falling edges of phi2, at half its largest value. vod is "
                    "taken on the row before each edge and step_k = vod_k - vod_(k-1). "
                    "offset_raw_mv is |mean step| of the last 8 cycles ending before cal_en "
                    "rises, offset_mv that of the first 8 cycles starting --release-ns after cal_done rises, "
                    "and offset_raw_signed_mv and offset_signed_mv the same means with their signs, "
                    "and every one of those 16 cycles must have |vid| within --zero-level. "
                    "Each later cycle whose vid, taken on the row before the last phi1 falling "
                    "edge inside it, exceeds --zero-level is a signal cycle, and step_error_pct "
                    "is the largest |step_k - vid_k| over them, in percent of --full-scale. "
                    "cycles_used counts the cycles behind the figures.")
    offset_options(top_parser, "top.txt")
    top_parser.add_argument("--full-scale", type=float, default=1.0,
                            help="differential full scale, V (default 1)")
    top_parser.set_defaults(run=top)

    range_parser = commands.add_parser(
        "cal_range", help="one case of known offset before and after calibration (cal_range)",
        description="The offset cycles of top, without signal cycles. The file also holds the "
                    "case's target_mv and bound_mv as constant columns. case_raw_mv and "
                    "case_calibrated_mv are the signed mean steps before cal_en and after "
                    "cal_done, raw_of_target is case_raw_mv / target_mv (below 0 for the wrong "
                    "sign) and calibrated_of_bound is |case_calibrated_mv| / bound_mv.")
    offset_options(range_parser, "cal_range.txt")
    range_parser.set_defaults(run=cal_range)

    search_parser = commands.add_parser(
        "search", help="offset that the calibration search itself sees (top, top_long)",
        description="The trim code is read as DAC units u = 2 code - 63 - trim_half. Each change "
                    "of u between cal_en and cal_done that holds for --hold-ns opens a trial, the "
                    "first trial starts one trial length (the median spacing) before the first "
                    "change, and the last change sets the final code. The clock is half the period "
                    "of phi2. In each trial vod is fitted by a line over the second half of the "
                    "development, from the strobe (one clock before the trial ends) back by half "
                    "of the trial less two clocks. Trials whose |vod| there exceeds --linear-v are "
                    "left out. A line through slope against u over the rest gives the balance u0 "
                    "where the slope is zero. search_residual_mv is (u0 - u_final) times "
                    "--unit-mv, search_raw_mv is u0 times --unit-mv, both positive where vod "
                    "rises, as offset_signed_mv of top is. A trial kept its bit if the next code "
                    "(the final one for the last) still holds it, and search_wrong_decisions "
                    "counts the trials more than --band-units from u0 that kept it with u above "
                    "u0 or dropped it below. Fewer "
                    "than two distinct u left, a slope that rises with u, or other than six "
                    "trials exits non-zero.")
    search_parser.add_argument("--file", default="top.txt",
                               help="wrdata file, relative to $SIGNOFF_DIR (default top.txt)")
    search_parser.add_argument("--unit-mv", type=float, default=None,
                               help="DAC unit referred to the input, mV (default from $SIGNOFF_CORNER)")
    search_parser.add_argument("--hold-ns", type=float, default=20.0,
                               help="least time a new code holds to count as a change, ns (default 20)")
    # At ss_85C_1v08 with no offset, a trial of two units crossed 0.5 V just
    # before its strobe and only one trial stayed below it.
    search_parser.add_argument("--linear-v", type=float, default=0.6,
                               help="largest |vod| in a fitted window, V (default 0.6)")
    search_parser.add_argument("--band-units", type=float, default=0.1,
                               help="trials this close to the balance are not judged, DAC units (default 0.1)")
    search_parser.set_defaults(run=search)

    integrator_parser = commands.add_parser(
        "integrator", help="settling time of the large integrator step",
        description="The transfer is the phase from a rising to the next falling edge of phi2, at "
                    "half its largest value. With --step-after 0 it is the first phase whose vod "
                    "moves by more than 0.5 V, vod taken on the rows before the two edges, else "
                    "the first one rising after --step-after seconds. settle_ns runs from the "
                    "rising edge until |vod - vod_final| stays within --tolerance of the step, "
                    "where vod_final is vod on the row before phi2 falls. Settling must hold for "
                    "--hold-ns before that row, or the script exits non-zero.")
    integrator_parser.add_argument("--file", default="integrator.txt",
                                   help="wrdata file, relative to $SIGNOFF_DIR (default integrator.txt)")
    integrator_parser.add_argument("--step-after", type=float, default=0.0,
                                   help="time after which the transfer starts, s (default 0: by step size)")
    integrator_parser.add_argument("--tolerance", type=float, default=1e-3,
                                   help="settling band as a share of the step (default 1e-3)")
    integrator_parser.add_argument("--hold-ns", type=float, default=5.0,
                                   help="least settled time before the phase ends, ns (default 5)")
    integrator_parser.set_defaults(run=integrator)

    startup_parser = commands.add_parser(
        "startup", help="settling of the output common mode after the supply ramp",
        description="vcm_err is taken on the last row --lead-ns before each falling edge of phi1 and phi2. "
                    "settle_us runs from --ramp-end to the first such phase end from which "
                    "|vcm_err| stays within --band to the end of the record, which must go on "
                    "for --hold-us after that, or the script exits non-zero. cm_final_mv is the "
                    "mean vcm_err of the phase ends in the last --hold-us.")
    startup_parser.add_argument("--file", default="startup.txt",
                                help="wrdata file, relative to $SIGNOFF_DIR (default startup.txt)")
    startup_parser.add_argument("--ramp-end", type=float, default=1e-6,
                                help="end of the supply ramp, s (default 1e-6)")
    startup_parser.add_argument("--band", type=float, default=0.01,
                                help="settling band, V (default 0.01)")
    startup_parser.add_argument("--hold-us", type=float, default=0.5,
                                help="least settled time before the record ends, us (default 0.5)")
    startup_parser.add_argument("--lead-ns", type=float, default=1.0,
                                help="time before each falling edge at which vcm_err is read, ns (default 1)")
    startup_parser.set_defaults(run=startup)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except FigureError as error:
        print(f"figures.py {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
