#!/usr/bin/env python3
"""Slowest 10-90% transition of a block's nets, from ngspice's binary rawfile of a transient.

The nets are those under an instance prefix (its inner nets and those of the
kit cells inside it) and the output ports named on the command line. The
device models' own inner nodes (n.*) are not nets of the block. A net that
never swings from 10% to 90% of the supply, such as a NAND's stack node, has
no such transition, and the script says how many it passed over.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import run_folder


class TransitionError(Exception):
    pass


def read_raw(path):
    """Vectors of a real binary rawfile, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise TransitionError(f"{path} does not exist")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TransitionError(f"{path} is not a binary rawfile")
    header = data[:marker].decode("latin-1").splitlines()
    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit():
                raise TransitionError(f"{path}: variable line {line!r} is not read")
            name = words[1].lower()
            # node voltages are written as v(net)
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise TransitionError(f"{path}: flags {fields.get('Flags')!r}, only real data is read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TransitionError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2 or points < 3:
        raise TransitionError(f"{path}: {len(names)} variables listed against {count}, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise TransitionError(f"{path}: {len(body)} bytes of data, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise TransitionError(f"{path} holds a value that is not finite")
    return {name: values[:, index] for index, name in enumerate(names)}


def crossing(time, value, index, level):
    """Time at which the segment from row index-1 to index crosses level."""
    t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def transitions(time, value, low, high):
    """(seconds, 'rising' or 'falling', start) of every full swing between low and high."""
    found = []
    start, direction = None, None
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        # leaving a rail starts a transition, coming back to it abandons one
        if before <= low < after:
            start, direction = crossing(time, value, index, low), "rising"
        elif before >= high > after:
            start, direction = crossing(time, value, index, high), "falling"
        if direction == "rising" and before < high <= after:
            found.append((crossing(time, value, index, high) - start, "rising", start))
            direction = None
        elif direction == "falling" and before > low >= after:
            found.append((crossing(time, value, index, low) - start, "falling", start))
            direction = None
    return found


def block_nets(vectors, prefix, ports):
    """The block's nets in the data: every vector under prefix, and the named ports."""
    nets = sorted(name for name in vectors if name.startswith(prefix))
    for port in ports:
        if port not in vectors:
            raise TransitionError(f"no vector for port {port}")
        nets.append(port)
    if not any(name.startswith(prefix) for name in nets):
        raise TransitionError(f"no vector under {prefix}")
    return nets


def slowest(vectors, nets, supply, start=None, stop=None):
    """(seconds, net, direction) of the slowest transition, and the nets with none."""
    time = vectors["time"]
    window = np.ones(len(time), dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    if window.sum() < 3:
        raise TransitionError("fewer than three rows in the window")
    level = float(np.mean(vectors[supply][window]))
    if not level > 0:
        raise TransitionError(f"supply {supply} at {level} V")
    worst, without = None, []
    for net in nets:
        found = transitions(time[window], vectors[net][window], 0.1 * level, 0.9 * level)
        if not found:
            without.append(net)
            continue
        seconds, direction, _ = max(found)
        if worst is None or seconds > worst[0]:
            worst = (seconds, net, direction)
    if worst is None:
        raise TransitionError("no net swings from 10% to 90% of the supply")
    return worst, without


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--raw", required=True, help="binary rawfile, relative to $SIGNOFF_DIR")
    parser.add_argument("--prefix", required=True, help="instance of the block, as xdut")
    parser.add_argument("--port", action="append", default=[], help="an output port's net in the bench")
    parser.add_argument("--supply", default="vdd", help="supply net")
    parser.add_argument("--from", dest="start", type=float, help="window start, s")
    parser.add_argument("--to", dest="stop", type=float, help="window end, s")
    parser.add_argument("--name", required=True, help="figure name, printed in ns")
    args = parser.parse_args(argv)
    try:
        path = run_folder.resolve(args.raw, TransitionError)
        vectors = read_raw(path)
        for needed in ("time", args.supply.lower()):
            if needed not in vectors:
                raise TransitionError(f"{path} has no vector {needed}")
        nets = block_nets(vectors, args.prefix.lower().rstrip(".") + ".", [p.lower() for p in args.port])
        (seconds, net, direction), without = slowest(vectors, nets, args.supply.lower(), args.start, args.stop)
    except (TransitionError, OSError) as error:
        print(f"transitions.py: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(seconds) or seconds <= 0:
        print(f"transitions.py: slowest transition {seconds} s", file=sys.stderr)
        return 1
    print(f"* slowest 10-90% transition of {len(nets) - len(without)} nets: {seconds * 1e9:.4f} ns, {direction}, {net}")
    print(f"* {len(without)} nets without a full swing: {' '.join(without) or 'none'}")
    print(f"{args.name} = {seconds * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
