#!/usr/bin/env python3
"""Delay and slew tables of the kit's inverter, NAND, NOR and buffer cells, one ngspice run per corner."""

import argparse
import csv
import re
import shlex
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import CORNERS, MODELS, OSDI, PDK_ROOT, TABLES  # noqa: E402

STDCELLS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# ports in order, and whether the output inverts; A switches, B is held non-controlling
CELLS = {
    "sg13g2_inv_1": ("Y A VDD VSS", True),
    "sg13g2_inv_2": ("Y A VDD VSS", True),
    "sg13g2_inv_4": ("Y A VDD VSS", True),
    "sg13g2_nand2_1": ("Y A B VDD VSS", True),
    "sg13g2_nand2_2": ("Y A B VDD VSS", True),
    "sg13g2_nor2_1": ("Y A B VDD VSS", True),
    "sg13g2_buf_1": ("X A VDD VSS", False),
    "sg13g2_buf_4": ("X A VDD VSS", False),
    # four inverters each, the inner two at L 0.13 um (sd1) and 0.5 um (sd3)
    "sg13g2_dlygate4sd1_1": ("X A VDD VSS", False),
    "sg13g2_dlygate4sd3_1": ("X A VDD VSS", False),
}
LOADS_FF = (2, 5, 10, 20, 50, 100, 200, 400)
INPUT_SLEWS_PS = (50, 300, 1000)
COLUMNS = ("cell", "input_slew_ps", "load_ff", "rise_ps", "fall_ps", "rise_slew_ps", "fall_slew_ps")
FIGURES = ("rise", "fall", "rslew", "fslew")
EDGE_NS = 2.0
PERIOD_NS = 20.0


def instance_name(cell, slew, load):
    return f"{cell.removeprefix('sg13g2_')}_s{slew}_c{load}"


def deck(corner):
    """ngspice deck with every cell, input slew and load, each on its own output node."""
    lib, temp, vdd = CORNERS[corner]
    lines = [
        f"* delay tables of the kit's cells, {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {lib}",
        f".include {STDCELLS}",
        f".temp {temp}",
        f"vsup vdd 0 {vdd}",
    ]
    for slew in INPUT_SLEWS_PS:
        # 0 to 100% ramp of 1.25 times the 10-90% slew
        ramp = slew * 1.25e-3
        lines.append(
            f"vin{slew} in{slew} 0 pulse(0 {vdd} {EDGE_NS}n {ramp:.4f}n {ramp:.4f}n {PERIOD_NS / 2 - ramp:.4f}n {PERIOD_NS}n)"
        )
    measures = []
    for cell, (ports, inverting) in CELLS.items():
        for slew in INPUT_SLEWS_PS:
            for load in LOADS_FF:
                name = instance_name(cell, slew, load)
                nodes = {"Y": f"out_{name}", "X": f"out_{name}", "A": f"in{slew}", "B": "vdd", "VDD": "vdd", "VSS": "0"}
                if cell.startswith("sg13g2_nor2"):
                    nodes["B"] = "0"
                lines.append(f"x{name} {' '.join(nodes[p] for p in ports.split())} {cell}")
                lines.append(f"c{name} out_{name} 0 {load}f")
                out = f"v(out_{name})"
                # output rises on the input's falling edge when the cell inverts
                rise_in, fall_in = ("fall", "rise") if inverting else ("rise", "fall")
                half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
                measures += [
                    f".meas tran rise_{name} trig v(in{slew}) val={half} {rise_in}=1 targ {out} val={half} rise=1",
                    f".meas tran fall_{name} trig v(in{slew}) val={half} {fall_in}=1 targ {out} val={half} fall=1",
                    f".meas tran rslew_{name} trig {out} val={low} rise=1 targ {out} val={high} rise=1",
                    f".meas tran fslew_{name} trig {out} val={high} fall=1 targ {out} val={low} fall=1",
                ]
    lines += measures
    lines += [".control", f"tran 1p {EDGE_NS + PERIOD_NS}n", ".endc", ".end"]
    return "\n".join(lines) + "\n"


MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s+targ=")


def parse_measures(text):
    """Every 'name = value targ= ...' line of an ngspice log, by lower-case name."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def rows_from_measures(values):
    """Table rows in ps from measured seconds; a missing or non-positive figure is an error."""
    rows = []
    for cell in CELLS:
        for slew in INPUT_SLEWS_PS:
            for load in LOADS_FF:
                name = instance_name(cell, slew, load)
                figures = {}
                for figure in FIGURES:
                    key = f"{figure}_{name}".lower()
                    if key not in values:
                        raise ValueError(f"measure {key} missing")
                    if values[key] <= 0:
                        raise ValueError(f"measure {key} is {values[key]}")
                    figures[figure] = values[key] * 1e12
                rows.append({
                    "cell": cell,
                    "input_slew_ps": slew,
                    "load_ff": load,
                    "rise_ps": figures["rise"],
                    "fall_ps": figures["fall"],
                    "rise_slew_ps": figures["rslew"],
                    "fall_slew_ps": figures["fslew"],
                })
    return rows


def run_one(corner, command):
    with tempfile.TemporaryDirectory(prefix="delay_") as work:
        Path(work, ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\n"
            + "".join(f"osdi {OSDI}/{lib}.osdi\n" for lib in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
        )
        Path(work, "delay.sp").write_text(deck(corner))
        result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=work, capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        rows = rows_from_measures(parse_measures(result.stdout))
    path = TABLES / f"delay_{corner}.csv"
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by: {command}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[c] if c in ("cell", "input_slew_ps", "load_ff") else f"{row[c]:.4g}" for c in COLUMNS])
    return path


def load(corner, folder=TABLES):
    """Rows of one delay table, numbers as floats."""
    path = Path(folder) / f"delay_{corner}.csv"
    with open(path) as handle:
        if not handle.readline().startswith("# made by:"):
            raise ValueError(f"{path}: first line does not name its command")
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}")
        rows = [{k: (v if k == "cell" else float(v)) for k, v in row.items()} for row in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def delay_ps(rows, cell, load_ff, edge, input_slew_ps=INPUT_SLEWS_PS[0]):
    """Delay of one edge ('rise' or 'fall' of the output), linear in load between grid points."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r}")
    curve = sorted(
        (r["load_ff"], r[f"{edge}_ps"])
        for r in rows
        if r["cell"] == cell and r["input_slew_ps"] == input_slew_ps
    )
    if not curve:
        raise ValueError(f"no rows for {cell} at input slew {input_slew_ps} ps")
    if not curve[0][0] <= load_ff <= curve[-1][0]:
        raise ValueError(f"load {load_ff} fF outside {curve[0][0]:g} to {curve[-1][0]:g} fF")
    for (low_load, low_delay), (high_load, high_delay) in zip(curve, curve[1:]):
        if low_load <= load_ff <= high_load:
            share = (load_ff - low_load) / (high_load - low_load)
            return low_delay + share * (high_delay - low_delay)
    return curve[-1][1]


def spread(corner_rows, cell, load_ff, edge):
    """Slowest and fastest delay of one edge over the corners given, with their corner names."""
    if not corner_rows:
        raise ValueError("no corners")
    delays = {corner: delay_ps(rows, cell, load_ff, edge) for corner, rows in corner_rows.items()}
    slow = max(delays, key=delays.get)
    fast = min(delays, key=delays.get)
    return (slow, delays[slow]), (fast, delays[fast])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    command = "python3 sizing/delay.py" + "".join(f" {shlex.quote(a)}" for a in (argv if argv is not None else sys.argv[1:]))
    TABLES.mkdir(exist_ok=True)
    # Two ngspice runs at a time, each on one thread.
    with ThreadPoolExecutor(max_workers=2) as pool:
        for path in pool.map(lambda corner: run_one(corner, command), args.corner or CORNERS):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
