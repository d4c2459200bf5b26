"""Merge the fingers of each device in an extracted netlist.

Magic writes one device a finger. Fingers with the same model, gate, bulk,
length and finger width whose drain and source join the same two nets become
one device of ng fingers, with the summed width and the summed junction areas
and perimeters. That is the form of the schematic, and the kit's model takes
it finger by finger, so the circuit is the same with a tenth of the devices to
evaluate. A device whose four terminals share one net carries no current and
no charge, and is dropped. Every other line, the capacitors among them, is
kept as it is.

With --names, each merged device whose model, gate, bulk, drain and source
nets, length and total width match exactly one device of the schematic takes
that device's name, so that a bench can reach it (alter, probes) by the name
that the schematic gives. The others keep Magic's name.

    python3 scripts/merge_fingers.py IN.spice OUT.spice [--names SCHEMATIC.spice]
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def value(text):
    """SPICE number with its scale letter."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        return float(number) * SCALE["meg"]
    if suffix and suffix[0] in SCALE:
        return float(number) * SCALE[suffix[0]]
    if suffix:
        raise NetlistError(f"unknown scale in {text!r}")
    return float(number)


def joined_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def mos_device(line):
    """(name, nets, model, params) of a MOS line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    plain = [t for t in tokens if "=" not in t]
    if len(plain) != 6 or plain[5] not in MOS_MODELS:
        return None
    params = {}
    for token in tokens:
        if "=" in token:
            key, text = token.split("=", 1)
            params[key.lower()] = text
    return plain[0], plain[1:5], plain[5], params


def merge(text):
    """Merged netlist text, and counts (devices in, devices out, dropped)."""
    lines = joined_lines(text)
    out = []
    groups = {}
    devices_in = dropped = 0
    for line in lines:
        device = mos_device(line)
        if device is None:
            out.append(line)
            continue
        devices_in += 1
        name, (d, g, s, b), model, params = device
        if d == g == s == b:
            dropped += 1
            continue
        for key in SUMMED:
            if key not in params:
                raise NetlistError(f"{name} has no {key}")
        ng = value(params.get("ng", "1"))
        if ng != int(ng) or ng < 1:
            raise NetlistError(f"{name} has ng={params.get('ng')}")
        finger_w = value(params["w"]) / ng
        others = tuple(sorted((k, v) for k, v in params.items()
                              if k not in SUMMED and k != "ng"))
        key = (model, g, b, tuple(sorted((d, s))), round(finger_w * 1e12), others)
        sums = {k: value(params[k]) for k in SUMMED}
        if key in groups:
            group = groups[key]
            if (d, s) != (group["d"], group["s"]):
                sums["as"], sums["ad"] = sums["ad"], sums["as"]
                sums["ps"], sums["pd"] = sums["pd"], sums["ps"]
            for k in SUMMED:
                group["sums"][k] += sums[k]
            group["ng"] += int(ng)
            continue
        group = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
                 "sums": sums, "ng": int(ng), "others": others}
        groups[key] = group
        out.append(group)
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        fields = [item["name"], item["d"], item["g"], item["s"], item["b"], item["model"]]
        fields += [f"{k}={item['sums'][k]:.6g}" for k in SUMMED]
        fields.append(f"ng={item['ng']}")
        fields += [f"{k}={v}" for k, v in item["others"]]
        text_out.append(" ".join(fields))
    return "\n".join(text_out) + "\n", (devices_in, len(groups), dropped)


def schematic_devices(text):
    """(name, nets, model, w, l) of every MOS device in a schematic netlist."""
    found = []
    for line in joined_lines(text):
        device = mos_device(line)
        if device is None:
            continue
        name, nets, model, params = device
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{name} has no {key} in the schematic")
        found.append((name, nets, model, value(params["w"]), value(params["l"])))
    return found


def close(a, b):
    return abs(a - b) <= 1e-3 * max(abs(a), abs(b))


def name_after(text, schematic):
    """The merged text with devices renamed after their schematic twins, and the count."""
    devices = schematic_devices(schematic)
    lines = text.splitlines()
    taken = {mos_device(line)[0].lower() for line in lines if mos_device(line)}
    renamed = 0
    out = []
    for line in lines:
        device = mos_device(line)
        if device is None:
            out.append(line)
            continue
        name, (d, g, s, b), model, params = device
        twins = [twin for twin in devices
                 if twin[2] == model and twin[1][1] == g and twin[1][3] == b
                 and sorted((twin[1][0], twin[1][2])) == sorted((d, s))
                 and close(twin[3], value(params["w"])) and close(twin[4], value(params["l"]))]
        if len(twins) == 1 and twins[0][0].lower() not in taken:
            taken.discard(name.lower())
            taken.add(twins[0][0].lower())
            line = twins[0][0] + line[len(name):]
            renamed += 1
        out.append(line)
    return "\n".join(out) + "\n", renamed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--names", help="schematic whose device names the merged devices take")
    args = parser.parse_args(argv)
    renamed = None
    try:
        with open(args.source) as handle:
            text = handle.read()
        merged, (devices_in, devices_out, dropped) = merge(text)
        if args.names:
            with open(args.names) as handle:
                merged, renamed = name_after(merged, handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if devices_in == 0:
        print(f"merge_fingers: no MOS device in {args.source}", file=sys.stderr)
        return 1
    header = (f"* generated by scripts/merge_fingers.py from {args.source}: "
              f"{devices_in} devices in, {dropped} with all terminals on one net dropped, "
              f"{devices_out} out")
    if renamed is not None:
        header += f", {renamed} named after {args.names}"
    header += "\n"
    with open(args.target, "w") as handle:
        handle.write(header + merged)
    named = "" if renamed is None else f", {renamed} named after the schematic"
    print(f"merge_fingers: {devices_in} devices, {dropped} dropped, {devices_out} written{named}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
