#!/usr/bin/env python3
"""Current mismatch of a trim DAC bit drawn as one wide device against the same bit as separate units."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

SAMPLES = 100
RUNS = 2
BITS = [1, 2, 4, 8, 16, 32]
LENGTH = "2u"
CURRENT = re.compile(r"\s*i\((v\S+)\)\s*=\s*(\S+)\s*$")


class MismatchError(Exception):
    pass


def deck(samples, models):
    """Netlist of every bit both ways, SAMPLES times, and the names of the sources that read them."""
    lines = ["* trim DAC bits, one device against separate units, with mismatch",
             f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
             "vsup vdd 0 1.2",
             "iref ib 0 15u",
             # the diode carries no mismatch, so every copy sees the same gate
             f"xdiode ib ib vdd vdd sg13_lv_pmos w=8u l={LENGTH} ng=8 mm_ok=0",
             # source node of the DAC's bits, 0.6 V below the supply
             "vnode node 0 0.6"]
    sources = []
    for units in BITS:
        for sample in range(samples):
            name = f"w{units}_{sample}"
            lines.append(f"v{name} node d{name} 0")
            lines.append(f"x{name} d{name} ib vdd vdd sg13_lv_pmos w={units}u l={LENGTH} ng={units}")
            sources.append(("wide", units, f"v{name}"))

            name = f"u{units}_{sample}"
            lines.append(f"v{name} node d{name} 0")
            for unit in range(units):
                lines.append(f"x{name}_{unit} d{name} ib vdd vdd sg13_lv_pmos w=1u l={LENGTH} ng=1")
            sources.append(("units", units, f"v{name}"))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i({source})" for _, _, source in sources]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", sources


def read_currents(text, names):
    """Bit currents by source name from ngspice's printout. Every name must be there once."""
    currents = {}
    for line in text.splitlines():
        match = CURRENT.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MismatchError(f"unreadable current: {line.strip()}") from None
        if not math.isfinite(value):
            raise MismatchError(f"current is not finite: {line.strip()}")
        currents[match.group(1)] = -value
    missing = [name for name in names if name not in currents]
    if missing:
        raise MismatchError(f"{len(missing)} of {len(names)} currents missing, first {missing[0]}")
    return currents


def spread(currents):
    """Relative standard deviation of the currents, in percent."""
    currents = np.asarray(currents, dtype=float)
    if len(currents) < 3:
        raise MismatchError("at least three samples are needed")
    mean = currents.mean()
    if mean <= 0:
        raise MismatchError("the bit current does not flow out of the source")
    return currents.std(ddof=1) / mean * 100


def ratio_interval(ratio, samples):
    """95 % interval of a ratio of two standard deviations, each from SAMPLES samples.

    The log of the ratio has a standard deviation of 1/sqrt(samples - 1) for normal samples.
    """
    width = 1.96 / math.sqrt(samples - 1)
    return ratio * math.exp(-width), ratio * math.exp(width)


def simulate(text, pdk, seed):
    """ngspice's printout of one run."""
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "dac_mismatch.sp"
        path.write_text(text.replace("\n.control\n", f"\n.option seed={seed}\n.control\n", 1))
        (Path(folder) / ".spiceinit").write_text(
            "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "mosvar")))
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                             capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        raise MismatchError("ngspice failed:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Relative sigma of each trim DAC bit drawn as one device of n fingers and as n "
                    "separate 1 um units, with the kit's typical mismatch models at 1.2 V and 27 C, "
                    "at the DAC's bias (15 uA into an eight-unit diode, bit sources 0.6 V below vdd). "
                    "Each run draws SAMPLES copies of every bit both ways with its own seed.")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"copies a run (default {SAMPLES})")
    parser.add_argument("--runs", type=int, default=RUNS, help=f"runs (default {RUNS})")
    parser.add_argument("--seed", type=int, default=1, help="seed of the first run (default 1)")
    args = parser.parse_args(argv)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("PDK_ROOT is not set", file=sys.stderr)
        return 1
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    text, sources = deck(args.samples, models)
    names = [source for _, _, source in sources]

    values = {(kind, units): [] for kind, units, _ in sources}
    try:
        for seed in range(args.seed, args.seed + args.runs):
            currents = read_currents(simulate(text, pdk, seed), names)
            for kind, units, source in sources:
                values[(kind, units)].append(currents[source])

        count = args.samples * args.runs
        print(f"{'units':>5} {'mean uA':>9} {'one device %':>13} {'units %':>9} {'ratio':>6} {'95 % interval':>14}")
        for units in BITS:
            wide = spread(values[("wide", units)])
            separate = spread(values[("units", units)])
            low, high = ratio_interval(wide / separate, count)
            mean = np.mean(values[("wide", units)]) * 1e6
            print(f"{units:5d} {mean:9.3f} {wide:13.3f} {separate:9.3f} {wide / separate:6.2f} "
                  f"{low:6.2f} to {high:4.2f}")
    except MismatchError as error:
        print(f"dac_mismatch.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
