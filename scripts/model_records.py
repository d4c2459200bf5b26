#!/usr/bin/env python3
"""Calibration records of the real-number model with the logic, at four corners.

    python3 scripts/model_records.py cases --out DIR
    python3 scripts/model_records.py run --out DIR [--jobs N]
    python3 scripts/model_records.py table --out DIR --output FILE

DIR holds the model bench's run of each corner, as signoff writes it with
--out DIR/CORNER, and the records in DIR/records/CORNER. cases writes there
the model's parameters at the records' step and the case files, chunks of
raw offsets across the corner's trim range with drawn comparator offsets and
one sine. run compiles model/records_tb.sv once a corner and runs every
chunk as its own vvp, --jobs at a time. table reads the records and writes a
reStructuredText table of the calibrated offsets and the sine's linearity.

Every case of every corner must be there: a missing corner, file or record,
a line that does not read, a case short of its cycles, records of other
parameters or a bench source that changed since the run fail with a message
and a non-zero exit. A case that ran out of clocks before cal_done is a
record, counted as failed.
"""

import argparse
import hashlib
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH = ["model/records_tb.sv", "model/vetfold_int.sv", "rtl/vetfold_cal.sv"]
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
CORNERS = ["tt_27C_1v20", "ss_85C_1v08", "ss_m40C_1v08", "ff_m40C_1v32"]

# cases
OFFSETS_PER_CORNER = 1001
# The trim reaches 31.5 steps of two units either side, so 1001 offsets lie
# 0.126 units apart and hold zero and both ends.
TRIM_RANGE_UNITS = 63.0
# 5 mV is a third of the comparator offset that the README estimates at 3 sigma.
COMPARATOR_SIGMA = 5e-3
COMPARATOR_DRAW_SEED = 5150
CASES_PER_CHUNK = 50
# 83 periods in 1024 cycles, harmonics 2 to 9 in bins of their own
SINE_PERIODS = 83
SINE_CYCLES = 1024
HARMONICS = range(2, 10)

# The model bench steps at 5 ps for its settling figure. The records step at
# the model's own 0.1 ns, twenty times fewer steps, whose steady cycles agree.
RECORD_DT_NS = 0.1

# measures
MEAN_STEP_CYCLES = 8
FULL_SCALE = 1.0
LIMITS_MV = (0.5, 1.0)


class RecordError(Exception):
    pass


# parameters

def params_file(out, corner):
    return Path(out) / corner / "spec" / "model" / corner / "model_params.svh"


def records_folder(out, corner):
    return Path(out) / "records" / corner


def read_params(path):
    """{name: value} of a file of defparam lines."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist (run the model bench of its corner)")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        match = re.fullmatch(r"\s*defparam\s+dut\.(\w+)\s*=\s*(\S+)\s*;\s*", line)
        if not match:
            raise RecordError(f"{path} line {number} does not read: {line}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path} line {number} is not a number: {line}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number} is not finite: {line}")
        values[match.group(1)] = value
    if values.get("v_unit", 0) <= 0:
        raise RecordError(f"{path} gives no positive v_unit")
    return values


def write_record_params(params, path, source):
    lines = [f"// model parameters from {source}, at the records' step"]
    lines += [f"defparam dut.{name} = {value:.6e};" for name, value in params.items() if name != "dt"]
    lines.append(f"defparam dut.dt = {RECORD_DT_NS};")
    Path(path).write_text("\n".join(lines) + "\n")


# cases

def raw_offsets(v_unit, count=OFFSETS_PER_CORNER):
    return np.linspace(-TRIM_RANGE_UNITS, TRIM_RANGE_UNITS, count) * v_unit


def comparator_offsets(count=OFFSETS_PER_CORNER):
    """The same draw at every corner."""
    return np.random.default_rng(COMPARATOR_DRAW_SEED).normal(0.0, COMPARATOR_SIGMA, count)


def cases(args):
    for corner in CORNERS:
        source = params_file(args.out, corner)
        params = read_params(source)
        folder = records_folder(args.out, corner)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        write_record_params(params, folder / "params.svh", source)
        raw = raw_offsets(params["v_unit"], args.count)
        comparator = comparator_offsets(args.count)
        chunks = np.array_split(np.arange(args.count), math.ceil(args.count / args.chunk))
        for number, chunk in enumerate(chunks):
            lines = [f"offset {raw[k]:.9e} {comparator[k]:.9e}" for k in chunk]
            (folder / f"cases_{number:03d}.txt").write_text("\n".join(lines) + "\n")
        (folder / "cases_sine.txt").write_text(f"sine {SINE_PERIODS} {SINE_CYCLES}\n")
        print(f"{corner}: {args.count} offsets in {len(chunks)} chunks and a sine, "
              f"unit {params['v_unit'] * 1e3:.4f} mV")


# run

def sources(folder):
    """sha256 lines of the bench's sources and the corner's parameters, as they are now."""
    files = [(name, ROOT / name) for name in BENCH] + [("params.svh", Path(folder) / "params.svh")]
    lines = []
    for name, path in files:
        if not path.is_file():
            raise RecordError(f"{path} does not exist")
        lines.append(f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {name}")
    return "\n".join(lines) + "\n"


def check_sources(folder):
    """The records must come from the sources in the tree, which may have moved since the run."""
    record = folder / "sources.txt"
    if not record.is_file():
        raise RecordError(f"{record} does not exist (not run yet)")
    ran = {}
    for line in record.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"{record} does not read: {line}")
        ran[words[1]] = words[0]
    now = dict(reversed(line.split()) for line in sources(folder).splitlines())
    changed = [name for name in now if ran.get(name) != now[name]]
    if changed:
        raise RecordError(f"{', '.join(changed)} changed since the records in {folder} ran, "
                          "run them again")


def compile_bench(folder):
    image = folder / "records.vvp"
    # taken before the compile, so a file that moves during the run fails the table
    (folder / "sources.txt").write_text(sources(folder))
    define = f'-DMODEL_PARAMS="{(folder / "params.svh").resolve()}"'
    command = ["iverilog", *IVERILOG_FLAGS, define, "-s", "records_tb", "-o", str(image)]
    command += [str(ROOT / name) for name in BENCH]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"iverilog exited {result.returncode} in {folder} (see compile.log)\n"
                          + result.stderr)
    if result.stdout.strip() or result.stderr.strip():
        print(f"{folder / 'compile.log'}:\n{result.stdout}{result.stderr}", end="")
    return image


def output_of(case_file):
    return case_file.with_name(case_file.name.replace("cases_", "out_", 1))


def run(args):
    jobs = []
    for corner in CORNERS:
        folder = records_folder(args.out, corner)
        chunk_files = sorted(folder.glob("cases_*.txt"))
        if not chunk_files or not (folder / "params.svh").is_file():
            raise RecordError(f"{folder} holds no cases (run cases first)")
        image = compile_bench(folder)
        for case_file in chunk_files:
            output_of(case_file).unlink(missing_ok=True)
            jobs.append((corner, image, case_file))
    # the long chunks first, then the sines
    jobs.sort(key=lambda job: job[2].name == "cases_sine.txt")
    waiting, running, finished = list(jobs), [], 0
    start = time.monotonic()
    failed = None
    while waiting or running:
        while waiting and len(running) < args.jobs and failed is None:
            corner, image, case_file = waiting.pop(0)
            log = open(case_file.with_suffix(".log"), "w")
            command = ["vvp", "-n", str(image), f"+cases={case_file}", f"+out={output_of(case_file)}"]
            running.append((subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT),
                            log, corner, case_file))
        if failed is not None and not running:
            break
        time.sleep(0.5)
        for entry in list(running):
            process, log, corner, case_file = entry
            if process.poll() is None:
                continue
            running.remove(entry)
            log.close()
            finished += 1
            if process.returncode != 0 and failed is None:
                failed = f"vvp exited {process.returncode} on {case_file} (see {log.name})"
                for other, _, _, _ in running:
                    other.terminate()
            print(f"{corner} {case_file.stem}: {finished} of {len(jobs)} "
                  f"at {time.monotonic() - start:.0f} s", flush=True)
    if failed:
        raise RecordError(failed)


# measures

def mean_step_mv(held, cycles=MEAN_STEP_CYCLES):
    """|mean step| of the first cycles of held values, in mV."""
    held = np.asarray(held, dtype=float)
    if len(held) < cycles + 1:
        raise RecordError(f"{len(held)} held values, {cycles + 1} needed for {cycles} cycles")
    return abs(np.mean(np.diff(held[:cycles + 1]))) * 1e3


def worst(values, offsets):
    """(value, offset) of the largest value."""
    index = int(np.argmax(values))
    return values[index], offsets[index]


def sine_ideal(periods, cycles, amplitude):
    n = np.arange(cycles)
    f = periods / cycles
    return amplitude * np.sin(2 * math.pi * f * (n + 1)) / (2 * math.sin(math.pi * f))


def sine_figures(output, periods, cycles, amplitude):
    """(error in % of full scale after a fitted gain and offset, gain, dBc, order).

    The harmonic is the largest of HARMONICS against the fundamental, from an
    FFT over the record's cycles.
    """
    output = np.asarray(output, dtype=float)
    if len(output) != cycles:
        raise RecordError(f"a sine of {len(output)} cycles, {cycles} expected")
    ideal = sine_ideal(periods, cycles, amplitude)
    basis = np.column_stack([ideal, np.ones(cycles)])
    (gain, offset), *_ = np.linalg.lstsq(basis, output, rcond=None)
    error = output - gain * ideal - offset
    error_pct = np.max(np.abs(error)) / FULL_SCALE * 100
    spectrum = np.abs(np.fft.rfft(output))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise RecordError("the sine's record holds no fundamental")
    best = None
    for order in HARMONICS:
        folded = order * periods % cycles
        folded = min(folded, cycles - folded)
        if folded in (0, periods):
            raise RecordError(f"harmonic {order} falls on bin {folded}, choose another frequency")
        level = 20 * math.log10(max(spectrum[folded], 1e-300) / fundamental)
        if best is None or level > best[0]:
            best = (level, order)
    return error_pct, gain, best[0], best[1]


# records

def numbers(fields, path, number):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise RecordError(f"{path} line {number} does not read") from None
    if not all(math.isfinite(value) for value in values):
        raise RecordError(f"{path} line {number} is not finite")
    return values


def read_cases(path):
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) == 3 and words[0] == "offset":
            found.append(("offset", numbers(words[1:], path, number)))
        elif len(words) == 3 and words[0] == "sine":
            found.append(("sine", numbers(words[1:], path, number)))
        else:
            raise RecordError(f"{path} line {number} does not read: {line}")
    if not found:
        raise RecordError(f"{path} holds no case")
    return found


def same(a, b):
    return abs(a - b) <= 1e-8 * max(abs(a), abs(b)) + 1e-15


def read_records(path, wanted, v_unit):
    """Records of one output file, checked against its cases and the corner's unit."""
    if not path.is_file():
        raise RecordError(f"{path} does not exist (not run yet)")
    lines = [line.split() for line in path.read_text().splitlines()]
    if not lines or len(lines[0]) != 9 or lines[0][0] != "model" or \
            lines[0][1::2] != ["v_unit", "dt", "v_cmp_offset", "bound"]:
        raise RecordError(f"{path} has no model line first")
    unit, dt, _, bound = numbers(lines[0][2::2], path, 1)
    if abs(unit / v_unit - 1) > 1e-5:
        raise RecordError(f"{path} ran with v_unit {unit:.6e}, the corner's file gives {v_unit:.6e}")
    if abs(dt - RECORD_DT_NS) > 1e-9:
        raise RecordError(f"{path} ran at dt {dt:g} ns, not {RECORD_DT_NS} ns")
    if len(lines) < 2 or lines[-1][:1] != ["end"] or len(lines[-1]) != 2 or \
            lines[-1][1] != str(len(wanted)):
        raise RecordError(f"{path} is short: no end line for its {len(wanted)} cases")
    records, row = [], 1
    for kind, values in wanted:
        if row >= len(lines) - 1:
            raise RecordError(f"{path} is short of its cases")
        words, number = lines[row], row + 1
        row += 1
        if not words or words[0] != kind:
            raise RecordError(f"{path} line {number} is not the {kind} case expected")
        if kind == "offset":
            record = offset_record(words, path, number, values)
        else:
            record = sine_record(words, path, number, values)
            if record["status"] == "ok":
                held = lines[row:row + record["cycles"] + 1]
                if len(held) != record["cycles"] + 1 or any(len(w) != 2 or w[0] != "held" for w in held):
                    raise RecordError(f"{path} line {number}: the sine is short of its "
                                      f"{record['cycles']} cycles")
                record["held"] = numbers([w[1] for w in held], path, number)
                row += record["cycles"] + 1
        record["bound"] = int(bound)
        records.append(record)
    if row != len(lines) - 1:
        raise RecordError(f"{path} line {row + 1} is left over")
    return records


def check_status(words, position, path, number, fields):
    status = words[position]
    if status == "failed" and len(words) == position + 2:
        return status
    if status != "ok" or len(words) < position + fields:
        raise RecordError(f"{path} line {number} does not read")
    return status


def offset_record(words, path, number, case):
    vos, vcmp = numbers(words[1:3], path, number)
    if not (same(vos, case[0]) and same(vcmp, case[1])):
        raise RecordError(f"{path} line {number} is not the offset case expected")
    status = check_status(words, 3, path, number, 7)
    record = {"kind": "offset", "vos": vos, "vcmp": vcmp, "status": status}
    if status == "failed":
        record["clocks"] = int(numbers(words[4:5], path, number)[0])
        return record
    clocks, code, half, residual, disagree = numbers(words[4:9], path, number)
    held = numbers(words[9:], path, number)
    if len(held) < MEAN_STEP_CYCLES + 1:
        raise RecordError(f"{path} line {number}: {len(held)} held values, "
                          f"{MEAN_STEP_CYCLES + 1} needed for {MEAN_STEP_CYCLES} cycles")
    if disagree:
        raise RecordError(f"{path} line {number}: the bench's comparator disagreed with the "
                          f"model's {disagree:g} times")
    record.update(clocks=int(clocks), code=int(code), half=int(half), residual=residual,
                  held=held)
    return record


def sine_record(words, path, number, case):
    periods, cycles = int(case[0]), int(case[1])
    if words[1:3] != [str(periods), str(cycles)]:
        raise RecordError(f"{path} line {number} is not the sine case expected")
    amplitude, vos, vcmp = numbers(words[3:6], path, number)
    status = check_status(words, 6, path, number, 6)
    record = {"kind": "sine", "periods": periods, "cycles": cycles, "amplitude": amplitude, "vos": vos,
              "status": status}
    if status == "failed":
        return record
    clocks, code, half, residual, disagree = numbers(words[7:12], path, number)
    if len(words) != 12:
        raise RecordError(f"{path} line {number} does not read")
    if disagree:
        raise RecordError(f"{path} line {number}: the bench's comparator disagreed with the "
                          f"model's {disagree:g} times")
    record.update(clocks=int(clocks), code=int(code), half=int(half), residual=residual)
    return record


def corner_records(out, corner, min_cases, min_cycles):
    """(v_unit, offset records, sine record) of one corner."""
    source = params_file(out, corner)
    v_unit = read_params(source)["v_unit"]
    folder = records_folder(out, corner)
    if not folder.is_dir():
        raise RecordError(f"{folder} does not exist (corner {corner} missing)")
    check_sources(folder)
    offsets, sines = [], []
    case_files = sorted(folder.glob("cases_*.txt"))
    if not case_files:
        raise RecordError(f"{folder} holds no cases")
    for case_file in case_files:
        for record in read_records(output_of(case_file), read_cases(case_file), v_unit):
            (sines if record["kind"] == "sine" else offsets).append(record)
    if len(offsets) < min_cases:
        raise RecordError(f"{corner}: {len(offsets)} offset cases, at least {min_cases} needed")
    if len(sines) != 1:
        raise RecordError(f"{corner}: {len(sines)} sine cases, one needed")
    sine = sines[0]
    if sine["status"] != "ok":
        raise RecordError(f"{corner}: the sine's calibration never reached cal_done")
    if sine["cycles"] < min_cycles:
        raise RecordError(f"{corner}: a sine of {sine['cycles']} cycles, at least {min_cycles} needed")
    return v_unit, offsets, sine


def corner_figures(offsets, sine):
    ok = [record for record in offsets if record["status"] == "ok"]
    if not ok:
        raise RecordError("no case reached cal_done")
    steps = np.array([mean_step_mv(record["held"]) for record in ok])
    raw = np.array([record["vos"] * 1e3 for record in ok])
    worst_mv, worst_raw = worst(steps, raw)
    median, p95, p99 = np.percentile(steps, [50, 95, 99])
    error_pct, gain, harmonic_dbc, order = sine_figures(
        sine["held"][1:], sine["periods"], sine["cycles"], sine["amplitude"])
    return {
        "cases": len(offsets),
        "failed": len(offsets) - len(ok),
        "median_mv": median,
        "p95_mv": p95,
        "p99_mv": p99,
        "worst_mv": worst_mv,
        "worst_raw_mv": worst_raw,
        "over_0p5": int(np.sum(steps > LIMITS_MV[0])),
        "over_1": int(np.sum(steps > LIMITS_MV[1])),
        "step_less_residual_mv": float(np.max(np.abs(
            np.array([np.mean(np.diff(r["held"][:MEAN_STEP_CYCLES + 1])) - r["residual"] for r in ok])
        ))) * 1e3,
        "sine_error_pct": error_pct,
        "sine_gain": gain,
        "sine_harmonic_dbc": harmonic_dbc,
        "sine_harmonic_order": order,
    }


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {arguments[0]} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def commit():
    """HEAD, and the bench's sources that differ from it."""
    revision = git("rev-parse", "--short", "HEAD")
    if not revision:
        raise RecordError("git rev-parse gave no commit")
    return revision, [line[3:] for line in git("status", "--porcelain", "--", *BENCH).splitlines()]


def paragraph(text):
    return textwrap.fill(text, width=88, break_on_hyphens=False, break_long_words=False)


def rst_table(heads, rows):
    widths = [max(len(head), *(len(row[k]) for row in rows)) for k, head in enumerate(heads)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def table(args):
    figures, units, sines, bounds = {}, {}, {}, set()
    for corner in CORNERS:
        try:
            units[corner], offsets, sines[corner] = corner_records(
                args.out, corner, args.min_cases, args.min_cycles)
            figures[corner] = corner_figures(offsets, sines[corner])
        except RecordError as error:
            raise RecordError(str(error) if str(error).startswith(corner) else f"{corner}: {error}")
        bounds |= {record["bound"] for record in offsets}
    bounds = sorted(bounds)
    revision, changed = (args.commit, []) if args.commit else commit()
    provenance = f"commit {revision}"
    if changed:
        provenance += f", with {' and '.join(changed)} as in the work tree"
    counts = sorted({figures[corner]["cases"] for corner in CORNERS})
    count_text = " or ".join(str(count) for count in counts)
    sine = sines[CORNERS[0]]
    title = f"Calibration and linearity on the model, {count_text} offsets a corner, commit {revision}"
    lines = [".. generated by scripts/model_records.py, do not edit", "", title, "-" * len(title), "",
             paragraph(
                 f"This table is generated by scripts/model_records.py from the runs of "
                 f"{provenance}: the model parameters of each corner in "
                 f"{args.out}/CORNER/spec/model/CORNER/model_params.svh from scripts/model_bench.py, "
                 f"and comparator offsets of the draw COMPARATOR_DRAW_SEED ({COMPARATOR_DRAW_SEED}). "
                 "Every figure comes from the real-number model model/vetfold_int.sv, run with the "
                 f"logic rtl/vetfold_cal.sv in model/records_tb.sv at a step of {RECORD_DT_NS} ns, "
                 "and none from the transistors."), "",
             paragraph(
                 "Each case calibrates from reset. The raw offsets lie evenly over the trim range of "
                 f"the corner, {TRIM_RANGE_UNITS:g} units either side, and each case takes a "
                 "comparator offset at the outputs drawn from a normal of "
                 f"{COMPARATOR_SIGMA * 1e3:g} mV sigma, the same draw at each corner. The calibrated "
                 f"offset is the mean step of the first {MEAN_STEP_CYCLES} cycles with zero input "
                 "from one clock after cal_done, as a magnitude. A failed case never reached "
                 f"cal_done within {' or '.join(map(str, bounds))} clocks of reset."), ""]
    heads = ["Corner", "unit (mV)", "cases", "failed", "median (mV)", "95th (mV)", "99th (mV)",
             "worst (mV)", "its raw offset (mV)", "over 0.5 mV", "over 1 mV"]
    rows = []
    for corner in CORNERS:
        f = figures[corner]
        rows.append([corner, f"{units[corner] * 1e3:.4f}", str(f["cases"]), str(f["failed"]),
                     f"{f['median_mv']:.4f}", f"{f['p95_mv']:.4f}", f"{f['p99_mv']:.4f}",
                     f"{f['worst_mv']:.4f}", f"{f['worst_raw_mv']:+.3f}", str(f["over_0p5"]),
                     str(f["over_1"])])
    lines += rst_table(heads, rows)
    lines += ["", paragraph(
        f"The sine runs {sine['cycles']} cycles of {sine['periods']} periods after one "
        "calibration with the raw offset at one unit, which code 32 cancels once trim_half drops. "
        "Its input changes mid phi1 and the ideal output has an amplitude of 0.5 V. The error is "
        "the largest against the ideal after a fitted gain and offset, in % of "
        f"{FULL_SCALE:g} V, and the harmonic the largest of orders {HARMONICS.start} to "
        f"{HARMONICS.stop - 1} from an FFT over the {sine['cycles']} cycles."), ""]
    heads = ["Corner", "fitted gain", "error (%)", "largest harmonic (dBc)", "its order"]
    rows = [[corner, f"{figures[corner]['sine_gain']:.5f}", f"{figures[corner]['sine_error_pct']:.4f}",
             f"{figures[corner]['sine_harmonic_dbc']:.1f}", str(figures[corner]["sine_harmonic_order"])]
            for corner in CORNERS]
    lines += rst_table(heads, rows) + [""]
    Path(args.output).write_text("\n".join(lines))
    for corner in CORNERS:
        for name, value in figures[corner].items():
            print(f"{corner}_{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    cases_parser = commands.add_parser("cases", help="case files of every corner")
    cases_parser.add_argument("--out", required=True, help="folder of the corners' model runs")
    cases_parser.add_argument("--count", type=int, default=OFFSETS_PER_CORNER,
                              help=f"offsets a corner (default {OFFSETS_PER_CORNER})")
    cases_parser.add_argument("--chunk", type=int, default=CASES_PER_CHUNK,
                              help=f"offsets a vvp (default {CASES_PER_CHUNK})")
    cases_parser.set_defaults(run=cases)
    run_parser = commands.add_parser("run", help="compile and run every chunk")
    run_parser.add_argument("--out", required=True, help="folder of the corners' model runs")
    run_parser.add_argument("--jobs", type=int, default=3, help="vvp at a time (default 3)")
    run_parser.set_defaults(run=run)
    table_parser = commands.add_parser("table", help="table of the records")
    table_parser.add_argument("--out", required=True, help="folder of the corners' model runs")
    table_parser.add_argument("--output", required=True, help="reStructuredText file to write")
    table_parser.add_argument("--commit", help="commit to name (default git rev-parse --short HEAD)")
    table_parser.add_argument("--min-cases", type=int, default=1000,
                              help="offset cases a corner needs (default 1000)")
    table_parser.add_argument("--min-cycles", type=int, default=1024,
                              help="cycles the sine needs (default 1024)")
    table_parser.set_defaults(run=table)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (RecordError, OSError) as error:
        print(f"model_records.py {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
