#!/usr/bin/env python3
"""Blocks' shortest benches at the crossings of the specification's ranges, and their table."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"
# the shortest bench of each block, and every row of the OTA, since its benches take seconds
BENCHES = ["ota_ac", "ota_loop", "ota_cm", "ota_noise", "blk_boot", "blk_switch_stress",
           "blk_cal_switch", "blk_phase", "blk_dac", "blk_comparator", "logic_seq",
           "integrator", "startup"]
JOBS = 2

FIGURES = re.compile(r"^(\w+) (\S+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
ROW = re.compile(r"^row (\w+), (.+?): (\S+) (.*?) ?\((.+)\) at (\S+)$")
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$")


class CrossingError(Exception):
    pass


def corner_table(config):
    """The corners that the configuration declares itself, in its order."""
    path = Path(config)
    if not path.is_file():
        raise CrossingError(f"{config} does not exist")
    corners = tomllib.loads(path.read_text()).get("corner", [])
    if not corners or not all(corner.get("name") for corner in corners):
        raise CrossingError(f"{config} declares no named corner")
    return corners


def crossings(config):
    return [corner["name"] for corner in corner_table(config)]


def simple_table(header, lines):
    widths = [max(len(cell(line[index])) for line in lines + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(name.ljust(width) for name, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(cell(field).ljust(width) for field, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def run_one(config, bench, corner, out):
    folder = out / bench / corner
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / bench).mkdir(parents=True, exist_ok=True)
    (out / bench / f"{corner}.log").write_text(result.stdout + result.stderr
                                               + f"\nexit status {result.returncode}\n")
    return bench, corner, result.returncode


def run(args):
    out = Path(args.out)
    jobs = [(args.config, bench, corner, out) for corner in crossings(args.config) for bench in args.benches]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench, corner, status in pool.map(lambda job: run_one(*job), jobs):
            print(f"{bench} {corner}: exit status {status}", flush=True)
    return 0


def read_log(text, bench, corner):
    """Figures, rows and the failure, if any, of one signoff sim log.

    The log must end with the exit status that run_one appends. Figures come from the line
    'BENCH CORNER: name=value, ...', rows from 'row NAME, STATUS: VALUE UNIT (LIMIT) at CORNER'.
    """
    lines = text.strip().splitlines()
    if not lines or not lines[-1].startswith("exit status "):
        raise CrossingError(f"{bench} at {corner}: the log has no exit status")
    try:
        status = int(lines[-1].split()[-1])
    except ValueError:
        raise CrossingError(f"{bench} at {corner}: unreadable exit status '{lines[-1]}'") from None

    figures, rows, failure = {}, [], None
    for line in lines[:-1]:
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            parts = match.group(3).split(", ")
            pairs = [FIGURE.match(part) for part in parts]
            if all(pairs):
                for pair in pairs:
                    # a measure repeated in a loop prints its least and greatest value, as a..b
                    try:
                        [float(value) for value in pair.group(2).split("..")]
                    except ValueError:
                        raise CrossingError(f"{bench} at {corner}: unreadable figure '{pair.group(0)}'") from None
                    figures[pair.group(1)] = pair.group(2)
            else:
                failure = match.group(3)
            continue
        if not line.startswith("row "):
            continue
        match = UNMEASURED.match(line)
        if match:
            rows.append({"row": match.group(1), "verdict": "not measured", "value": "",
                         "unit": "", "limit": ""})
            continue
        match = ROW.match(line)
        if not match:
            raise CrossingError(f"{bench} at {corner}: unreadable row line '{line}'")
        if match.group(6) != corner:
            raise CrossingError(f"{bench} at {corner}: row {match.group(1)} judged at {match.group(6)}")
        rows.append({"row": match.group(1), "verdict": match.group(2), "value": match.group(3),
                     "unit": match.group(4), "limit": match.group(5)})
    # signoff sim also exits non-zero when a row is missed, which is not a failed run
    if status != 0 and failure is None and all(row["verdict"].startswith("met") for row in rows):
        failure = f"signoff sim exited with status {status}"
    if failure is not None:
        failure = failure.split("; see ")[0]
    if failure is None and not figures:
        raise CrossingError(f"{bench} at {corner}: no figures and no failure in the log")
    return {"figures": figures, "rows": rows, "failure": failure}


def printed_figures(text):
    """'name = number' lines of a bench's script."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def specification(config):
    """Rows of a configuration and of the files it includes: name -> figure, stretch, corners."""
    rows, pending = {}, [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise CrossingError(f"{path} does not exist")
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        for spec in data.get("spec", []):
            rows[spec["name"]] = {"figure": spec["figure"], "stretch": spec.get("stretch", False),
                                  "corners": spec.get("corners")}
    return rows


def cell(text):
    return str(text).replace("|", "/")


def verdict_note(spec, corner):
    if spec is None:
        return ""
    if spec["stretch"]:
        return " (stretch)"
    if spec["corners"] and corner not in spec["corners"]:
        return f" (held at {', '.join(spec['corners'])} only)"
    return ""


def table_lines(results, corners, benches, rows_by_name):
    """The reStructuredText table and the list of misses."""
    header = ["Bench", "Crossing", "Figure", "Value", "Row", "Limit", "Verdict"]
    lines, misses = [], []
    for bench in benches:
        for corner in corners:
            result = results[(bench, corner)]
            if result["failure"] is not None:
                # figures that the bench's script printed before it stopped
                for name, value in result.get("partial", {}).items():
                    lines.append([bench, corner, name, value, "", "", "printed before the failure"])
                lines.append([bench, corner, "", "", "", "", f"failed: {result['failure']}"])
                partial = ", ".join(f"{name} {value}" for name, value in result.get("partial", {}).items())
                misses.append(f"{bench} at {corner} failed: {result['failure']}"
                              + (f" ({partial})" if partial else ""))
                continue
            judged = {}
            for row in result["rows"]:
                spec = rows_by_name.get(row["row"])
                figure = spec["figure"].split(".", 1)[1] if spec else None
                judged.setdefault(figure, []).append((row, spec))
            # a row whose figure the bench did not print stays in, with signoff's verdict
            names = list(result["figures"]) + [name for name in judged if name not in result["figures"]]
            for name in names:
                value = result["figures"].get(name, "")
                if name not in judged:
                    lines.append([bench, corner, name, value, "", "", "no row"])
                    continue
                for row, spec in judged[name]:
                    note = verdict_note(spec, corner)
                    lines.append([bench, corner, name or "", value, row["row"], row["limit"], row["verdict"] + note])
                    if not row["verdict"].startswith("met") and not (spec and spec["stretch"]):
                        misses.append(f"{bench} at {corner}: {row['row']} {row['verdict']}{note}, "
                                      f"{row['value']} {row['unit']} against {row['limit']}")
    return simple_table(header, lines), misses


def table(args):
    out = Path(args.out)
    corners = crossings(args.config)
    results = {}
    for bench in args.benches:
        for corner in corners:
            log = out / bench / f"{corner}.log"
            if not log.is_file():
                raise CrossingError(f"{log} does not exist; run the crossings first")
            result = read_log(log.read_text(), bench, corner)
            post = out / bench / corner / "spec" / bench / corner / "post.log"
            if result["failure"] is not None and post.is_file():
                result["partial"] = printed_figures(post.read_text())
            results[(bench, corner)] = result
    lines, misses = table_lines(results, corners, args.benches, specification(args.config))

    text = [".. Generated by scripts/crossings.py from the runs of `make crossings`; do not edit.",
            "",
            "Crossings",
            "=========",
            "",
            "The blocks' shortest benches ran once, nominal and without mismatch, at the crossings of the "
            "specification's ranges that the locked corners leave out. Each figure that a row judges "
            "carries that row's verdict at the crossing. Figures without a row are shown for reference, "
            "and a stretch row gates nothing, so it is no miss.",
            "",
            ".. table:: Crossings",
            "",
            *["   " + line for line in simple_table(
                ["Crossing", "Process", "Supply (V)", "Temperature (C)", "MIM, resistors"],
                [[corner["name"], corner.get("process", ""), corner.get("vdd", ""), corner.get("temp", ""),
                  corner.get("cap", "")] for corner in corner_table(args.config)])],
            "",
            ".. table:: Figures at the crossings",
            "",
            *["   " + line if line else "" for line in lines],
            "",
            "Misses",
            "------",
            ""]
    text += [f"- {miss}" for miss in misses] or ["None."]
    Path(args.output).write_text("\n".join(text) + "\n")
    print(f"wrote {args.output}: {len(misses)} misses")
    return 0


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--config", default=CONFIG, help=f"configuration with the crossings (default {CONFIG})")
    common.add_argument("--benches", nargs="+", default=BENCHES, help="benches (default: each block's shortest)")
    common.add_argument("--out", default="build/crossings", help="folder of the runs (default build/crossings)")
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run_parser = commands.add_parser("run", parents=[common], help="run every bench once at every crossing")
    run_parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at a time (default {JOBS})")
    run_parser.set_defaults(run=run)
    table_parser = commands.add_parser("table", parents=[common], help="write the table of the runs")
    table_parser.add_argument("--output", default="doc/crossings.rst")
    table_parser.set_defaults(run=table)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except CrossingError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
