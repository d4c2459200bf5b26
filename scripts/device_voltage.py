#!/usr/bin/env python3
"""Largest voltage across each device of a cell over a transient, from a wrdata file of its nodes."""

import argparse
import math
import sys
from pathlib import Path

import run_folder

# terminal names of the kit devices we use, in netlist order
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
}
# gate oxide and channel, against the junctions to the body
OXIDE_PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))
BODY_PAIRS = (("g", "b"), ("d", "b"), ("s", "b"))


class VoltageError(Exception):
    pass


def devices(netlist, cell):
    """(name, model, {terminal: net}) of every device line of one subcircuit."""
    found, inside, result = False, False, []
    for number, raw in enumerate(Path(netlist).read_text().splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("+"):
            raise VoltageError(f"{netlist} line {number}: continuation lines are not read")
        model = next((word for word in words[1:] if word in TERMINALS), None)
        if not words[0].upper().startswith("X") or model is None:
            raise VoltageError(f"{netlist} line {number}: not a device we know: {line}")
        nets = words[1:words.index(model)]
        if len(nets) != len(TERMINALS[model]):
            raise VoltageError(f"{netlist} line {number}: {model} needs {len(TERMINALS[model])} nets")
        result.append((words[0].lower(), model, dict(zip(TERMINALS[model], (net.lower() for net in nets)))))
    if not found:
        raise VoltageError(f"{netlist} has no subcircuit {cell}")
    if not result:
        raise VoltageError(f"{cell} in {netlist} has no device")
    return result


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise VoltageError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise VoltageError(f"{path} has too few rows")
    header = [name.lower() for name in lines[0]]
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise VoltageError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise VoltageError(f"{path} line {number} is not numeric") from None
            if not math.isfinite(value):
                raise VoltageError(f"{path} line {number} holds a value that is not finite")
            columns[name].append(value)
    return columns


def node_values(columns, instance, ports, net):
    """Voltage of a cell's net, a port mapped to the bench's net, an inner net as instance.net."""
    name = ports.get(net, f"{instance}.{net}")
    if name in ("0", "gnd"):
        return None
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise VoltageError(f"no column for {net} of {instance} (looked for {name})")


def worst(columns, instance, ports, cell_devices, pairs):
    """(volts, device, pair) of the largest magnitude across any of the pairs."""
    best = (-1.0, "", "")
    for name, _, terminals in cell_devices:
        for first, second in pairs:
            if first not in terminals or second not in terminals:
                continue
            a = node_values(columns, instance, ports, terminals[first])
            b = node_values(columns, instance, ports, terminals[second])
            length = len(columns["time"])
            a = a if a is not None else [0.0] * length
            b = b if b is not None else [0.0] * length
            peak = max(abs(x - y) for x, y in zip(a, b))
            if peak > best[0]:
                best = (peak, name, f"{first}{second}")
    return best


def parse_instance(text):
    """instance:cell:port=net,port=net from the command line."""
    try:
        instance, cell, mapping = text.split(":", 2)
        ports = dict(item.split("=", 1) for item in mapping.split(","))
    except ValueError:
        raise VoltageError(f"instance {text!r} is not instance:cell:port=net,...") from None
    return instance.lower(), cell, {port.lower(): net.lower() for port, net in ports.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", required=True, help="wrdata file, relative to SIGNOFF_DIR")
    parser.add_argument("--netlist", action="append", required=True, help="spice file of a cell")
    parser.add_argument("--instance", action="append", required=True, help="instance:cell:port=net,...")
    args = parser.parse_args(argv)

    try:
        data = run_folder.resolve(args.data, VoltageError)
        columns = load(data)
        if "time" not in columns:
            raise VoltageError(f"{data} has no time column")

        oxide, body = (-1.0, "", ""), (-1.0, "", "")
        for text in args.instance:
            instance, cell, ports = parse_instance(text)
            netlist = next((path for path in args.netlist if f".subckt {cell} " in Path(path).read_text()), None)
            if netlist is None:
                raise VoltageError(f"no netlist holds {cell}")
            cell_devices = devices(netlist, cell)
            oxide = max(oxide, worst(columns, instance, ports, cell_devices, OXIDE_PAIRS))
            body = max(body, worst(columns, instance, ports, cell_devices, BODY_PAIRS))
    except (VoltageError, OSError) as error:
        print(f"device_voltage.py: {error}", file=sys.stderr)
        return 1

    print(f"* largest across gate and channel: {oxide[0]:.4f} V, {oxide[2]} of {oxide[1]}")
    print(f"* largest to the body: {body[0]:.4f} V, {body[2]} of {body[1]}")
    print(f"device_v_max = {oxide[0]:.6g}")
    print(f"device_body_v_max = {body[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
