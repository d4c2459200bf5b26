#!/usr/bin/env python3
"""Drawn ota_core: the kit's PCells placed and strapped by gdstk, sizes read from the schematic."""
import argparse
import json
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# layers, from the kit's sg13g2.map
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN_M3 = (30, 2)
TEXT_M3 = (30, 25)

# floorplan, bottom row first
# pair: one row, ABBA interdigitated. centroid: two rows, ABBA over BAAB.
# single: one row. Every row has a dummy at each end.
FLOORPLAN = [
    ("pair", "XT1p", "XT1n"),
    ("pair", "XT3p", "XT3n"),
    ("single", "XT0"),
    ("centroid", "XTinp", "XTinn"),
    ("pair", "XT6p", "XT6n"),
    ("pair", "XT5p", "XT5n"),
    ("pair", "XT8p", "XT8n"),
    ("pair", "XT4p", "XT4n"),
    ("centroid", "XT2bp", "XT2bn"),
    ("centroid", "XT2ap", "XT2an"),
    ("pair", "XT7p", "XT7n"),
]
# CA of each side in two MIMs, since one holds at most 8 pF
CAPACITORS = ["XCcp", "XCcn", "XCcp2", "XCcn2"]

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
RAIL = {"nmos": "vss", "pmos": "vdd"}

# wiring
GRID = 0.005
TRACK = 0.38
TRACK_PITCH = 1.0
SPINE = 0.7
SPINE_PITCH = 1.7
# Nets that set the phase margin get the spines nearest the rows. The two sides
# sit apart with the tail between them, since a capacitance across a pair counts twice.
SHORT_NETS = ["folding_p", "mid_p", "trim_p", "tail", "trim_n", "mid_n", "folding_n"]
UNIT_GAP = 0.6
# gate bar above the Activ, and the gap from the gate channel to the tie
GATE_BAR = 0.56
TIE_GAP = 0.5
# LU.a and LU.b allow 20 um from any Activ to a tie; we keep 1 um of it
TIE_REACH = 19.0
CUT = 0.19
CUT_SPACE = 0.22
STUB = 0.28


class LayoutError(Exception):
    pass


# schematic

def microns(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n)?", text.lower())
    if not match:
        raise LayoutError(f"{where}: cannot read the size {text!r}")
    value = float(match.group(1))
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    return value * scale


def read_schematic(path, subckt="ota_core"):
    """Ports and devices of one subcircuit. Any line that is not understood stops the build."""
    ports = None
    devices = {}
    inside = False
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or words[1] != subckt:
                raise LayoutError(f"{where}: unexpected subcircuit {words[1]}")
            ports = words[2:]
            inside = True
            continue
        if keyword == ".ends":
            if not inside:
                raise LayoutError(f"{where}: .ends outside {subckt}")
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            raise LayoutError(f"{where}: cannot draw {line!r}")

        nets = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        model = nets.pop() if nets else None
        if model in MOS_MODELS:
            if len(nets) != 4 or not {"w", "l"} <= set(params) or set(params) - {"w", "l", "ng"}:
                raise LayoutError(f"{where}: a MOS needs d g s b, w, l and ng only: {line!r}")
            fingers = params.get("ng", "1")
            if not fingers.isdigit() or int(fingers) < 1:
                raise LayoutError(f"{where}: ng must be a whole number: {line!r}")
            device = {"kind": MOS_MODELS[model], "model": model,
                      "nets": dict(zip("dgsb", nets)),
                      "w": microns(params["w"], where), "l": microns(params["l"], where),
                      "ng": int(fingers)}
            if device["nets"]["b"] != RAIL[device["kind"]]:
                raise LayoutError(f"{where}: bulk must be {RAIL[device['kind']]}")
        elif model == "cap_cmim":
            if len(nets) != 2 or set(params) != {"w", "l"}:
                raise LayoutError(f"{where}: a cap_cmim needs two nets, w and l only: {line!r}")
            device = {"kind": "cmim", "model": model, "nets": {"top": nets[0], "bottom": nets[1]},
                      "w": microns(params["w"], where), "l": microns(params["l"], where)}
        else:
            raise LayoutError(f"{where}: unknown device {model!r}")
        if words[0] in devices:
            raise LayoutError(f"{where}: {words[0]} twice")
        devices[words[0]] = device
    if ports is None or inside:
        raise LayoutError(f"{path}: no complete subcircuit {subckt}")
    return ports, devices


def snap(value, step=GRID):
    return round(value / step) * step


def units_of(device, groups):
    """Fingers per unit and the number of units for one device of a group."""
    fingers = device["ng"]
    if groups == 1:
        return fingers, 1
    for per_unit in (2, 1):
        count, rest = divmod(fingers, per_unit)
        if rest == 0 and count % groups == 0:
            return per_unit, count
    raise LayoutError(f"ng={fingers} cannot be split into {groups} equal rows")


def abba(count):
    return [("ABBA"[index % 4]) for index in range(count)]


# device cells

def pcell_name(kind, width, length, fingers):
    text = f"{kind}_w{width:.3f}_l{length:.3f}_f{fingers}"
    return text.replace(".", "p")


def make_pcells(requests, path):
    """One KLayout PCell at a time, flattened into a plain cell of our own name."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    layout = db.Layout()
    layout.dbu = 0.001
    for name, (pcell, params) in requests.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise LayoutError(f"the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        if cell.bbox().empty():
            raise LayoutError(f"PCell {pcell} {params} drew nothing")
    layout.write(str(path))


def boxes(cell, layer):
    """Bounding boxes of the merged shapes on one layer."""
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1], depth=None)
    merged = gdstk.boolean(polygons, [], "or", layer=layer[0], datatype=layer[1])
    found = []
    for polygon in merged:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((x0, y0, x1, y1))
    return sorted(found)


# drawing helpers

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size=CUT):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def cuts(self, layer, x0, y0, x1, y1, size=CUT, space=CUT_SPACE, margin=0.05):
        """Cuts filling a box, centred, at least one."""
        pitch = size + space
        across = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-9) + 1)
        up = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1)
        xs = (x0 + x1) / 2 - (across - 1) * pitch / 2
        ys = (y0 + y1) / 2 - (up - 1) * pitch / 2
        for i in range(across):
            for j in range(up):
                self.cut(layer, xs + i * pitch, ys + j * pitch, size)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))


class Wiring:
    """Horizontal Metal2 tracks that end on a vertical Metal3 spine of their net."""

    def __init__(self):
        self.tracks = []   # (net, x_left, y0, y1)
        self.stubs = []    # (net, y0, y1), Metal4 straps ending on a spine

    def track(self, net, x_left, y0):
        self.tracks.append((net, x_left, y0, y0 + TRACK))

    def order(self):
        nets = [net for net in SHORT_NETS if any(track[0] == net for track in self.tracks)]
        for net, *_ in self.tracks + self.stubs:
            if net not in nets:
                nets.append(net)
        return nets


# rows of transistor units

def row_units(kind, slots, devices, requests):
    """Units of one row as (cell name, nets, device name or None for a dummy)."""
    units = []
    for name, fingers in slots:
        device = devices[name]
        width = snap(device["w"] / device["ng"], 0.01)
        cell = pcell_name(kind, width, device["l"], fingers)
        requests.setdefault(cell, (kind, {"model": device["model"], "w": f"{width * fingers:.3f}u",
                                          "l": f"{device['l']:.3f}u", "ng": str(fingers)}))
        units.append((cell, device["nets"], name))
    first = devices[slots[0][0]]
    width = snap(first["w"] / first["ng"], 0.01)
    dummy = pcell_name(kind, width, first["l"], 1)
    requests.setdefault(dummy, (kind, {"model": first["model"], "w": f"{width:.3f}u",
                                       "l": f"{first['l']:.3f}u", "ng": "1"}))
    rail = RAIL[kind]
    dummy_unit = (dummy, {"d": rail, "g": rail, "s": rail, "b": rail}, None)
    return [dummy_unit] + units + [dummy_unit]


def plan_rows(devices):
    """Rows of the floorplan as (kind, group label, units), plus the cells to make."""
    requests = {}
    rows = []
    placed = set()
    for entry in FLOORPLAN:
        style, names = entry[0], entry[1:]
        for name in names:
            if name not in devices:
                raise LayoutError(f"the floorplan names {name}, which the schematic lacks")
            placed.add(name)
        kinds = {devices[name]["kind"] for name in names}
        if len(kinds) != 1:
            raise LayoutError(f"{names} mix nmos and pmos")
        kind = kinds.pop()
        if style == "single":
            (name,) = names
            slots = [(name, devices[name]["ng"])]
            rows.append((kind, name, row_units(kind, slots, devices, requests)))
            continue

        first, second = (devices[name] for name in names)
        if (first["w"], first["l"], first["ng"]) != (second["w"], second["l"], second["ng"]):
            raise LayoutError(f"{names} are a matched pair of unequal sizes")
        if style == "pair":
            per_unit = 2 if first["ng"] % 2 == 0 else 1
            count = first["ng"] // per_unit
            pattern = abba(2 * count)
            slots = [(names[0] if letter == "A" else names[1], per_unit) for letter in pattern]
            rows.append((kind, "/".join(names), row_units(kind, slots, devices, requests)))
        elif style == "centroid":
            per_unit, count = units_of(first, 2)
            # two rows of count units, each row holding count/2 of each device
            if count % 2:
                raise LayoutError(f"{names}: {count} units a device cannot fill two balanced rows")
            upper = abba(count)
            lower = ["B" if letter == "A" else "A" for letter in upper]
            for pattern in (lower, upper):
                slots = [(names[0] if letter == "A" else names[1], per_unit) for letter in pattern]
                rows.append((kind, "/".join(names), row_units(kind, slots, devices, requests)))
        else:
            raise LayoutError(f"unknown row style {style}")

    missing = set(devices) - placed - set(CAPACITORS)
    if missing:
        raise LayoutError(f"the floorplan does not place {sorted(missing)}")
    return rows, requests


def unit_geometry(cell):
    activ = boxes(cell, ACTIV)
    if not activ:
        raise LayoutError(f"{cell.name}: no Activ")
    x0, y0 = min(b[0] for b in activ), min(b[1] for b in activ)
    x1, y1 = max(b[2] for b in activ), max(b[3] for b in activ)
    strips = [b for b in boxes(cell, METAL[1]) if b[1] <= y0 + 1e-6 and b[3] >= y1 - 1e-6]
    fingers = boxes(cell, GATPOLY)
    if len(strips) != len(fingers) + 1:
        raise LayoutError(f"{cell.name}: {len(strips)} source/drain strips for {len(fingers)} fingers")
    return {"activ": (x0, y0, x1, y1), "strips": strips, "fingers": fingers}


def row_width(library, units):
    widths = [unit_geometry(library[cell])["activ"] for cell, _, _ in units]
    return sum(box[2] - box[0] for box in widths) + UNIT_GAP * (len(units) - 1)


def draw_row(draw, wiring, library, kind, units, x_start, y0, tie_cells, requests):
    """One row of units: source/drain channel below, gate channel and tie above. Returns its top and marks."""
    geometry = [unit_geometry(library[cell]) for cell, _, _ in units]
    height = geometry[0]["activ"][3] - geometry[0]["activ"][1]

    strip_nets, gate_nets = [], []
    for (cell, nets, _), shape in zip(units, geometry):
        for index in range(len(shape["strips"])):
            net = nets["s"] if index % 2 == 0 else nets["d"]
            if net not in strip_nets:
                strip_nets.append(net)
        if nets["g"] not in gate_nets:
            gate_nets.append(nets["g"])

    # p-side tracks, then the rail and shared nets, then the n side
    side = {"p": 0, "n": 2}
    strip_nets.sort(key=lambda net: side.get(net.rsplit("_", 1)[-1], 1) if "_" in net else 1)
    gate_nets.sort(key=lambda net: side.get(net.rsplit("_", 1)[-1], 1) if "_" in net else 1)

    # A row whose Activ reaches too far below its tie gets a second tie under
    # its tracks, for LU.a and LU.b.
    if needs_lower_tie(height, len(gate_nets)):
        tie_cells.append(row_tie(kind, x_start, y0 + 0.2, x_start + row_width(library, units), requests))
        y0 += tie_cells[-1][3] + 0.8

    # source and drain channel
    channel_top = y0 + 0.4 + len(strip_nets) * TRACK_PITCH
    y_activ = channel_top + 0.6
    track_y = {net: channel_top - (index + 1) * TRACK_PITCH for index, net in enumerate(strip_nets)}

    # gate channel
    bar_top = y_activ + height + GATE_BAR
    gate_y = {net: bar_top + 0.5 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    gate_top = bar_top + 0.5 + len(gate_nets) * TRACK_PITCH

    x = x_start
    left = {}
    marks = []
    for (cell, nets, name), shape in zip(units, geometry):
        ax0, ay0, ax1, _ = shape["activ"]
        dx, dy = x - ax0, y_activ - ay0
        draw.place(library[cell], dx, dy)
        marks.append((name, x, y_activ, x + ax1 - ax0, y_activ + height))

        for index, (sx0, _, sx1, _) in enumerate(shape["strips"]):
            net = nets["s"] if index % 2 == 0 else nets["d"]
            centre = dx + (sx0 + sx1) / 2
            draw.rect(METAL[1], centre - STUB / 2, track_y[net], centre + STUB / 2, y_activ + 0.1)
            draw.cut(VIA[1], centre, track_y[net] + TRACK / 2)
            left[net] = min(left.get(net, centre), centre)

        # gate contact across every finger, above the channel
        poly_x0 = dx + min(f[0] for f in shape["fingers"])
        poly_x1 = dx + max(f[2] for f in shape["fingers"])
        draw.rect(GATPOLY, poly_x0, y_activ + height + 0.10, poly_x1, bar_top)
        count = max(1, int((poly_x1 - poly_x0 - 0.14 - 0.16) / 0.36) + 1)
        first = (poly_x0 + poly_x1) / 2 - (count - 1) * 0.18 - 0.08
        for index in range(count):
            cx = first + index * 0.36
            draw.rect(CONT, cx, y_activ + height + 0.25, cx + 0.16, y_activ + height + 0.41)
        draw.rect(METAL[1], first - 0.05, y_activ + height + 0.20,
                  first + (count - 1) * 0.36 + 0.21, y_activ + height + 0.46)
        centre = (poly_x0 + poly_x1) / 2
        net = nets["g"]
        draw.rect(METAL[1], centre - STUB / 2, y_activ + height + 0.20, centre + STUB / 2, gate_y[net] + TRACK)
        draw.cut(VIA[1], centre, gate_y[net] + TRACK / 2)
        left[net] = min(left.get(net, centre), centre)

        if kind == "pmos":
            draw.rect(PSD, x - 0.3, y_activ - 0.3, x + ax1 - ax0 + 0.3, bar_top + 0.1)
        x += ax1 - ax0 + UNIT_GAP
    right = x - UNIT_GAP

    for net, y in list(track_y.items()) + list(gate_y.items()):
        wiring.track(net, left[net] - 0.3, y)

    # substrate or well tie along the row
    tie_cells.append(row_tie(kind, x_start, gate_top + TIE_GAP, right, requests))
    top = gate_top + TIE_GAP + tie_cells[-1][3] + 0.6
    return top, right, marks


def tie_reach(height, gate_count):
    """Distance from the bottom of a row's Activ to the tie above its gate channel, um."""
    return height + GATE_BAR + 0.5 + gate_count * TRACK_PITCH + TIE_GAP


def needs_lower_tie(height, gate_count):
    """True where the row's Activ would lie beyond TIE_REACH of its upper tie."""
    return tie_reach(height, gate_count) > TIE_REACH


def row_tie(kind, x_start, tie_y, right, requests):
    """A substrate or well tie along the whole row, as (cell, x, y, span, net)."""
    tie_length = snap(right - x_start + 1.0, 0.01)
    if kind == "nmos":
        tie = pcell_name("ptap", tie_length, 0.78, 1)
        requests.setdefault(tie, ("ptap1", {"w": f"{tie_length:.3f}u", "l": "0.78u"}))
        span = 0.78
    else:
        tie = pcell_name("ntap", tie_length, 1.0, 1)
        requests.setdefault(tie, ("ntap1", {"w": f"{tie_length:.3f}u", "l": "1u"}))
        span = 1.0
    return (tie, x_start - 0.5, tie_y, span, RAIL[kind])


def build(schematic, gds, devices_gds):
    ports, devices = read_schematic(schematic)
    rows, requests = plan_rows(devices)

    for name in CAPACITORS:
        device = devices.get(name)
        if device is None or device["kind"] != "cmim":
            raise LayoutError(f"{name} is not a cap_cmim in the schematic")
        cell = pcell_name("cmim", device["w"], device["l"], 1)
        requests.setdefault(cell, ("cmim", {"w": f"{device['w']:.3f}u", "l": f"{device['l']:.3f}u"}))

    # The tie lengths follow the rows, so rows are laid out twice: once to size the ties.
    for _ in range(2):
        make_pcells(requests, devices_gds)
        library = {cell.name: cell for cell in gdstk.read_gds(str(devices_gds)).cells}
        top = gdstk.Cell("ota_core")
        draw = Drawing(top)
        wiring = Wiring()
        tie_cells = []
        marks = []
        y = 0.0
        well_rows = []
        before = len(requests)
        previous_kind = None
        # rows flush right, so that every track to the spines is short
        widest = max(row_width(library, units) for _, _, units in rows)
        for kind, label, units in rows:
            if previous_kind == "nmos" and kind == "pmos":
                y += 2.0
            start = y
            x_start = snap(widest - row_width(library, units), 0.01)
            y, right, row_marks = draw_row(draw, wiring, library, kind, units, x_start, y, tie_cells, requests)
            marks.append((label, row_marks))
            if kind == "pmos":
                well_rows.append((start, y, x_start))
            previous_kind = kind
        if len(requests) == before:
            break
    else:
        raise LayoutError("tie cells did not settle")

    column_right = max(mark[3] for _, row in marks for mark in row)

    # ties
    for tie, x, y, span, net in tie_cells:
        draw.place(library[tie], x, y)
        strip = boxes(library[tie], METAL[1])[0]
        y0, y1 = y + (strip[1] + strip[3]) / 2 - TRACK / 2, y + (strip[1] + strip[3]) / 2 + TRACK / 2
        length = strip[2] - strip[0]
        for index in range(int((length - 0.4) / 1.0) + 1):
            draw.cut(VIA[1], x + strip[0] + 0.2 + index * 1.0, (y0 + y1) / 2)
        wiring.track(net, x + strip[0], y0)

    # well over the p rows
    if well_rows:
        bottom = min(r[0] for r in well_rows) - 0.2
        ceiling = max(r[1] for r in well_rows) - 0.2
        draw.rect(NWELL, min(r[2] for r in well_rows) - 1.5, bottom, column_right + 1.5, ceiling)

    # capacitors to the right of the spines
    nets = wiring.order()
    for name in CAPACITORS:
        for net in devices[name]["nets"].values():
            if net not in nets:
                nets.append(net)
    for port in ports:
        if port not in nets:
            raise LayoutError(f"port {port} reaches no device")
    spine_x = {net: column_right + 3.0 + index * SPINE_PITCH for index, net in enumerate(nets)}
    cap_x = column_right + 3.0 + len(nets) * SPINE_PITCH + 8.0
    cap_y = 0.0
    cap_marks = []
    for name in CAPACITORS:
        device = devices[name]
        cell = library[pcell_name("cmim", device["w"], device["l"], 1)]
        draw.place(cell, cap_x, cap_y)
        cap_marks.append((name, cap_x, cap_y, cap_x + device["w"], cap_y + device["l"]))
        top_net, bottom_net = device["nets"]["top"], device["nets"]["bottom"]

        # top plate: TopMetal1 out to a Metal5 island, then down to Metal4
        ty = cap_y + device["l"] / 2
        draw.rect(TOPMETAL1, cap_x - 6.0, ty - 1.5, cap_x + 1.0, ty + 1.5)
        draw.rect(METAL[5], cap_x - 5.5, ty - 1.0, cap_x - 3.5, ty + 1.0)
        draw.cuts(TOPVIA1, cap_x - 5.5, ty - 1.0, cap_x - 3.5, ty + 1.0, size=0.42, space=0.42, margin=0.1)
        # arrays above three by three need the wider V4.b1 space
        draw.cuts(VIA[4], cap_x - 5.5, ty - 1.0, cap_x - 3.5, ty + 1.0, space=0.29)
        draw.rect(METAL[4], spine_x[top_net] - 0.05, ty - 1.0, cap_x - 3.5, ty + 1.0)
        wiring.stubs.append((top_net, ty - 1.0, ty + 1.0))

        # bottom plate: Via4 along the Metal5 margin below the MIM
        by = cap_y - 0.3
        draw.rect(METAL[4], spine_x[bottom_net] - 0.05, by - 0.25, cap_x + device["w"] - 1.0, by + 0.25)
        pitch = CUT + CUT_SPACE
        for index in range(int((device["w"] - 2.0) / pitch)):
            draw.cut(VIA[4], cap_x + 1.0 + index * pitch, by)
        wiring.stubs.append((bottom_net, by - 0.25, by + 0.25))
        cap_y += device["l"] + 6.0

    # tracks and spines
    spans = {}
    for net, x_left, y0, y1 in wiring.tracks:
        sx = spine_x[net]
        draw.rect(METAL[2], x_left, y0, sx + SPINE, y1)
        draw.cut(VIA[2], sx + 0.05 + CUT / 2, (y0 + y1) / 2)
        draw.cut(VIA[2], sx + SPINE - 0.05 - CUT / 2, (y0 + y1) / 2)
        low, high = spans.get(net, (y0, y1))
        spans[net] = (min(low, y0), max(high, y1))
    for net, y0, y1 in wiring.stubs:
        sx = spine_x[net]
        draw.cut(VIA[3], sx + 0.05 + CUT / 2, (y0 + y1) / 2)
        draw.cut(VIA[3], sx + SPINE - 0.05 - CUT / 2, (y0 + y1) / 2)
        low, high = spans.get(net, (y0, y1))
        spans[net] = (min(low, y0), max(high, y1))
    for net, (low, high) in spans.items():
        sx = spine_x[net]
        draw.rect(METAL[3], sx, min(low - 0.05, high - 1.0), sx + SPINE, high + 0.05)

    # port labels on the spines
    for port in ports:
        low, high = spans[port]
        sx = spine_x[port]
        draw.rect(PIN_M3, sx, high - 0.55, sx + SPINE, high + 0.05)
        top.add(gdstk.Label(port, (snap(sx + SPINE / 2), snap(high - 0.25)), layer=TEXT_M3[0], texttype=TEXT_M3[1]))

    groups = {}
    for label, row in marks + [("/".join(CAPACITORS), cap_marks)]:
        for name, x0, y0, x1, y1 in row:
            entry = groups.setdefault(label, {"box": [x0, y0, x1, y1], "units": []})
            box = entry["box"]
            entry["box"] = [min(box[0], x0), min(box[1], y0), max(box[2], x1), max(box[3], y1)]
            entry["units"].append([name or "dummy", x0, y0, x1, y1])
    gds.with_name("ota_core_groups.json").write_text(json.dumps(groups, indent=1))

    out = gdstk.Library("ota_core", unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    gds.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(gds))
    return marks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", type=Path, default=ROOT / "spice/ota_core.spice")
    parser.add_argument("--output", type=Path, default=ROOT / "build/gds/ota_core.gds")
    args = parser.parse_args(argv)
    devices_gds = args.output.with_name("ota_core_devices.gds")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    try:
        build(args.schematic, args.output, devices_gds)
    except LayoutError as error:
        print(f"ota_core layout: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
