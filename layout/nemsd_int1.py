# First integrator layout

import argparse
import math
import os
import re
import subprocess

import gdstk

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK}/sky130A/libs.tech/magic/sky130A.magicrc"
STD_GDS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"

# GDS layers
DIFF, MET1, MET2, MET3, MET4 = (65, 20), (68, 20), (69, 20), (70, 20), (71, 20)
MCON, VIA1, VIA2, VIA3 = (67, 44), (68, 44), (69, 44), (70, 44)
NWELL = (64, 20)
MET3_LABEL = (70, 5)

# wiring rules used below
M2_WIDTH = 0.28
TRACK_WIDTH = 0.34
TRACK_PITCH = 0.7
LEAD_WIDTH = 0.4
FINGER_MAX = 7.0

# MIM unit pitch and row pitch
MIM_PITCH_X = 11.2
MIM_PITCH_Y = 10.0


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


# Schematic

def read_lines(path):
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def evaluate(text, params):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    return float(eval(text, {"__builtins__": {}}, params))


class Schematic:
    def __init__(self, paths):
        self.params = {}
        self.subckts = {}
        for path in paths:
            self.read(path)

    def read(self, path):
        current = None
        for line in read_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".include":
                self.read(os.path.join(os.path.dirname(path), words[1]))
            elif key == ".param":
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    self.params[name.lower()] = evaluate(value, self.params)
            elif key == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.lower().split("=") for w in words[2:] if "=" in w)
                current = {"ports": ports, "defaults": defaults, "items": []}
                self.subckts[words[1].lower()] = current
            elif key == ".ends":
                current = None
            elif current is not None and key[0] == "x":
                nodes = [w for w in words[1:] if "=" not in w]
                values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line))
                current["items"].append((words[0], nodes[:-1], nodes[-1].lower(), values))
            elif current is not None and key[0] in "crlvie":
                raise ValueError(f"{path}: ideal element {words[0]} has no layout")

    def flatten(self, top):
        devices = []
        ports = self.subckts[top]["ports"]
        self._flatten(top, "", {p.lower(): p for p in ports}, {}, devices)
        return ports, devices

    def _flatten(self, cell, prefix, netmap, overrides, devices):
        sub = self.subckts[cell]
        scope = dict(self.params)
        for name, value in sub["defaults"].items():
            scope[name] = evaluate(value, scope)
        scope.update(overrides)

        def net(name):
            if name.lower() in netmap:
                return netmap[name.lower()]
            if name.upper() in ("VSS", "0"):
                return "VSS"
            return prefix + name.lower()

        for name, nodes, model, values in sub["items"]:
            path = prefix + name.lower()
            nets = [net(n) for n in nodes]
            if model in self.subckts:
                child = self.subckts[model]
                inner = {p.lower(): n for p, n in zip(child["ports"], nets)}
                scope_values = {k.lower(): evaluate(v, scope) for k, v in values.items()}
                self._flatten(model, path + "/", inner, scope_values, devices)
            else:
                params = {k.lower(): evaluate(v, scope) for k, v in values.items()}
                devices.append({"name": path, "model": model, "nets": nets, "params": params})


# Devices from Magic

def mos_layout(device):
    w, l = device["params"]["w"], device["params"]["l"]
    if "finger_w" in device:
        return device["finger_w"], snap(l), device["fingers"]
    fingers = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    return snap(w / fingers), snap(l), fingers


def common_fingers(group):
    """Give devices of one current ratio the same finger width, as the models bin by width."""
    unit = min(d["params"]["w"] for d in group)
    counts = [d["params"]["w"] / unit for d in group]
    if any(abs(c - round(c)) > 1e-3 for c in counts):
        raise RuntimeError(f"{', '.join(d['name'] for d in group)} are not whole multiples of one unit")
    per_unit = max(1, math.ceil(unit / FINGER_MAX - 1e-9))
    finger_w = snap(unit / per_unit)
    for device, count in zip(group, counts):
        device["finger_w"], device["fingers"] = finger_w, per_unit * round(count)


def magic_cell_name(model, w, l, fingers):
    short = model.replace("sky130_fd_pr__", "")
    return f"{short}_w{w:g}_l{l:g}_nf{fingers}".replace(".", "p")


def write_magic_cells(requests, folder):
    os.makedirs(folder, exist_ok=True)
    missing = {n: r for n, r in requests.items() if not os.path.exists(f"{folder}/{n}.gds")}
    if not missing:
        return
    script = []
    for name, (model, w, l, fingers) in missing.items():
        script += [f"load {name} -silent", f"set p [sky130::{model}_defaults]"]
        if model.endswith("cap_mim_m3_1"):
            script += [f"dict set p w {w}", f"dict set p l {l}"]
        else:
            script += [f"dict set p w {w}", f"dict set p l {l}", f"dict set p nf {fingers}",
                       "dict set p botc 0", "dict set p viagr 100"]
        script += [f"sky130::{model}_draw $p", f"save {name}", f"gds write {name}.gds"]
    script.append("quit -noprompt")
    with open(f"{folder}/draw.tcl", "w") as handle:
        handle.write("\n".join(script) + "\n")
    print(f"layout: drawing {len(missing)} devices in Magic")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "draw.tcl"],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    for name in missing:
        if not os.path.exists(f"{folder}/{name}.gds"):
            raise RuntimeError(f"Magic wrote no {name}.gds")


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


class MosCell:
    """Terminals of one Magic transistor: strips, gate pads and the right ring side."""

    def __init__(self, cell):
        self.cell = cell
        (self.x0, self.y0), (self.x1, self.y1) = cell.bounding_box()
        diff = boxes(cell, DIFF)
        if len(diff) != 1:
            raise RuntimeError(f"{cell.name}: expected one diffusion box")
        self.diff = diff[0]
        dx0, dy0, dx1, dy1 = self.diff
        metal = boxes(cell, MET1)
        self.strips = sorted([b for b in metal if b[1] >= dy0 - 1e-3 and b[3] <= dy1 + 1e-3
                              and b[0] >= dx0 - 0.05 and b[2] <= dx1 + 0.05], key=lambda b: b[0])
        self.gates = sorted([b for b in metal if b[1] > dy1 and b[2] <= dx1 + 0.05], key=lambda b: b[0])
        self.gates_below = sorted([b for b in metal if b[3] < dy0 and b[2] <= dx1 + 0.05], key=lambda b: b[0])
        self.ring = [b for b in metal if b[0] > dx1]
        fingers = len(self.gates) + len(self.gates_below)
        if len(self.ring) != 1 or not self.gates or len(self.strips) != fingers + 1:
            raise RuntimeError(f"{cell.name}: terminals not recognised")
        self.is_p = bool(boxes(cell, NWELL))


# Drawing helpers

class Drawing:
    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                     (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y, horizontal=False):
        self.centred(VIA1, x, y, 0.15, 0.15)
        if horizontal:
            self.centred(MET1, x, y, 0.32, 0.26)
        else:
            self.centred(MET1, x, y, 0.26, 0.32)
        self.centred(MET2, x, y, M2_WIDTH, 0.32)

    def mcon(self, x, y):
        self.centred(MCON, x, y, 0.17, 0.17)

    def label(self, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


class Pins:
    """Vertical met2 pins that rise into the channel and met4 leads that drop into it."""

    def __init__(self):
        self.rising = []
        self.dropping = []

    def rise(self, net, x, y):
        self.rising.append((net, snap(x), snap(y)))

    def drop(self, net, x, y):
        self.dropping.append((net, snap(x), snap(y)))

    def check(self):
        for pins, width, layer in ((self.rising, M2_WIDTH, "met2"), (self.dropping, LEAD_WIDTH, "met4")):
            xs = sorted((x, net) for net, x, _ in pins)
            for (xa, na), (xb, nb) in zip(xs, xs[1:]):
                if xb - xa < width + 0.14 - 1e-6 and not (na == nb and xb - xa < 1e-6):
                    raise RuntimeError(f"{layer} pins of {na} and {nb} at x={xa} and {xb} are too close")


# Placement of transistors and standard cells

STD_PINS = {
    "sky130_fd_sc_hd__inv_1": {"A": (0.45, 1.195), "Y": (0.935, 1.195)},
    "sky130_fd_sc_hd__inv_2": {"A": (0.27, 1.195), "Y": (0.73, 1.195)},
    "sky130_fd_sc_hd__inv_4": {"A": (0.3, 1.195), "Y": (2.04, 1.195)},
    "sky130_fd_sc_hd__nand2_1": {"B": (0.26, 1.19), "Y": (0.685, 1.19), "A": (1.11, 1.19)},
}
STD_ORDER = {
    "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__inv_2": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__inv_4": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
}
STD_WIDTH = {"sky130_fd_sc_hd__inv_1": 1.38, "sky130_fd_sc_hd__inv_2": 1.38, "sky130_fd_sc_hd__inv_4": 2.3,
             "sky130_fd_sc_hd__nand2_1": 1.38, "sky130_fd_sc_hd__tapvpwrvgnd_1": 0.46}
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ROW_HEIGHT = 2.72


class Row:
    def __init__(self, library, drawing, pins, magic):
        self.library = library
        self.drawing = drawing
        self.pins = pins
        self.magic = magic
        self.x = 0.0
        self.last_kind = None
        self.last_pin_x = -10.0
        self.nwell_runs = []
        self.top_y = 0.0
        std = gdstk.read_gds(STD_GDS)
        self.std = {cell.name: cell for cell in std.cells}
        self.std_used = set()

    def gap_for(self, kind):
        if self.last_kind is None:
            return 0.0
        if kind == self.last_kind and kind in ("n", "p"):
            return 0.45
        return 1.6

    def place_mos(self, device, net_s, net_d, net_g, bulk):
        model = device["model"]
        w, l, fingers = mos_layout(device)
        return self.place_fingers(model, w, l, fingers, net_s, net_d, net_g, bulk)

    def place_fingers(self, model, w, l, fingers, net_s, net_d, net_g, bulk):
        name = magic_cell_name(model, w, l, fingers)
        mos = self.magic[name]
        kind = "p" if mos.is_p else "n"
        gate_x = mos.strips[0][0] + 0.115 - 0.5
        left_pin = gate_x
        x = self.x + self.gap_for(kind) - mos.x0
        x = max(x, self.last_pin_x + 0.6 - left_pin)
        y = -mos.y0
        self.library_ref(mos.cell, x, y)
        draw = self.drawing
        dy0, dy1 = mos.diff[1] + y, mos.diff[3] + y
        mid = (dy0 + dy1) / 2

        # strips to the channel
        for index, strip in enumerate(mos.strips):
            sx = (strip[0] + strip[2]) / 2 + x
            draw.via1(sx, mid)
            self.pins.rise(net_s if index % 2 == 0 else net_d, sx, mid)

        # gate bar and exit
        gy0, gy1 = mos.gates[0][1] + y, mos.gates[0][3] + y
        gy = (gy0 + gy1) / 2
        gx = gate_x + x
        draw.rect(MET1, gx - 0.16, gy0, mos.gates[-1][2] + x, gy1)
        draw.via1(gx, gy, horizontal=True)

        # Narrow fingers alternate their gate contacts, so the lower ones get a bar of their own.
        if mos.gates_below:
            by0, by1 = mos.gates_below[0][1] + y, mos.gates_below[0][3] + y
            draw.rect(MET1, gx - 0.13, by0, mos.gates_below[-1][2] + x, by1)
            draw.rect(MET1, gx - 0.13, by0, gx + 0.13, gy1)
        self.pins.rise(net_g, gx, gy)

        # bulk ring
        ring = mos.ring[0]
        rx = (ring[0] + ring[2]) / 2 + x
        draw.via1(rx, mid)
        self.pins.rise(bulk, rx, mid)

        if kind == "p":
            box = (x + mos.x0, y + mos.y0, x + mos.x1, y + mos.y1)
            if self.last_kind == "p" and self.nwell_runs:
                run = self.nwell_runs[-1]
                self.nwell_runs[-1] = (run[0], min(run[1], box[1]), box[2], max(run[3], box[3]))
            else:
                self.nwell_runs.append(box)
        self.x = x + mos.x1
        self.last_kind = kind
        self.last_pin_x = rx
        self.top_y = max(self.top_y, y + mos.y1)
        return x

    def library_ref(self, cell, x, y):
        self.drawing.top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def place_std_group(self, cells):
        x0 = self.x + self.gap_for("std") + 1.0
        draw = self.drawing
        x = x0
        self.place_std(TAP, x)
        x += 0.46
        for model, nets in cells:
            order = STD_ORDER[model]
            for pin, (px, py) in STD_PINS[model].items():
                net = nets[order.index(pin)]
                draw.mcon(x + px, py)
                draw.via1(x + px, py)
                self.pins.rise(net, x + px, py)
            self.place_std(model, x)
            x += STD_WIDTH[model]

        # rails out to the channel
        draw.rect(MET1, x0 - 1.0, -0.24, x0, 0.24)
        draw.via1(x0 - 0.6, 0.0)
        self.pins.rise("VSS", x0 - 0.6, 0.0)
        draw.rect(MET1, x, ROW_HEIGHT - 0.24, x + 1.0, ROW_HEIGHT + 0.24)
        draw.via1(x + 0.6, ROW_HEIGHT)
        self.pins.rise("VDDA", x + 0.6, ROW_HEIGHT)
        self.x = x + 1.0
        self.last_kind = "std"
        self.last_pin_x = x + 0.6
        self.top_y = max(self.top_y, ROW_HEIGHT + 0.3)

    def place_std(self, model, x):
        cell = self.std[model]
        if model not in self.std_used:
            self.std_used.add(model)
            for dependency in [cell] + cell.dependencies(True):
                if dependency.name not in {c.name for c in self.library.cells}:
                    self.library.add(dependency)
        self.drawing.top.add(gdstk.Reference(cell, (snap(x), 0)))

    def finish(self):
        for x0, y0, x1, y1 in self.nwell_runs:
            self.drawing.rect(NWELL, x0, y0, x1, y1)


# MIM array

class MimCell:
    def __init__(self, cell):
        self.cell = cell
        metal4 = sorted(boxes(cell, MET4), key=lambda b: b[0])
        if len(metal4) != 2:
            raise RuntimeError(f"{cell.name}: expected two met4 boxes")
        self.top_plate, self.bottom_strip = metal4
        self.plate = boxes(cell, MET3)[0]


def common_centroid(count):
    """Four kinds in blocks of eight, ABCD DCBA, so each kind centres on the array."""
    block = [0, 1, 2, 3, 3, 2, 1, 0]
    return [block[i % 8] for i in range(count)]


def draw_mim(drawing, pins, mim, caps, y_base):
    """caps: list of (top net, bottom net) in row order. Returns the top of the array."""
    draw = drawing
    columns = len(caps) + 2
    px, py = MIM_PITCH_X, MIM_PITCH_Y
    _, cy0, _, cy1 = mim.plate
    height = cy1 - cy0
    tp, bs = mim.top_plate, mim.bottom_strip
    rows = []
    for row in range(3):
        rows.append(y_base + row * py - cy0)

    def place(cx, cy):
        draw.top.add(gdstk.Reference(mim.cell, (snap(cx), snap(cy))))

    def short(cx, cy):
        draw.rect(MET4, cx + tp[2] - 0.2, cy - 1.0, cx + bs[0] + 0.2, cy + 1.0)

    stub_x = -1.0
    for column in range(columns):
        cx = column * px + 6.0
        is_dummy = column in (0, columns - 1)

        # bottom ring of dummies, each tied down to VSS
        place(cx, rows[0])
        short(cx, rows[0])
        pins.drop("VSS", cx + stub_x, rows[0] + tp[1])

        # top ring of dummies, joined along the row
        place(cx, rows[2])
        short(cx, rows[2])
        if column < columns - 1:
            draw.rect(MET4, cx + bs[2] - 0.1, rows[2] - 0.5, cx + px + tp[0] + 0.1, rows[2] + 0.5)

        place(cx, rows[1])
        if is_dummy:
            short(cx, rows[1])
            for other in (0, 2):
                low, high = sorted((rows[1], rows[other]))
                draw.rect(MET4, cx + stub_x - LEAD_WIDTH / 2, low + tp[3] - 0.1,
                          cx + stub_x + LEAD_WIDTH / 2, high + tp[1] + 0.1)
            continue

        # active unit: two leads jog into the gap on its right and drop to the channel
        top_net, bottom_net = caps[column - 1]
        cy = rows[1]
        lane_top = cx + bs[2] + 0.5
        lane_bottom = lane_top + 0.7
        jog_bottom = cy + cy0 - 0.5
        jog_top = jog_bottom - 0.7
        bx = (bs[0] + bs[2]) / 2 + cx
        half = LEAD_WIDTH / 2
        draw.rect(MET4, bx - half, cy + bs[1] + 0.1, bx + half, jog_bottom - half)
        draw.rect(MET4, bx - half, jog_bottom - half, lane_bottom + half, jog_bottom + half)
        pins.drop(bottom_net, lane_bottom, jog_bottom)
        tx = cx + 1.5
        draw.rect(MET4, tx - half, cy + tp[1] + 0.1, tx + half, jog_top - half)
        draw.rect(MET4, tx - half, jog_top - half, lane_top + half, jog_top + half)
        pins.drop(top_net, lane_top, jog_top)
    return rows[2] + cy1, columns * px + 6.0


# Channel

# The summing nodes and C1 top plates take the top tracks, each between VSS shields, so
# that no gate drive or DAC line runs beside them. The CMFB gate runs between the two outputs,
# so it senses both alike, and the output source drains, which swing about 0.8 V as OTA1 wakes,
# are shielded from the CMFB sampling capacitors and the bias lines. None marks a shield.
SHIELDED = [None, "xcore/topp", None, "sump", None, "sumn", None, "xcore/topn", None, "OUTP", "cmfb", "OUTN", None,
            "xcore/xota/ua", None, "xcore/xota/ub", None]


def assign_tracks(pins):
    spans = {}
    for net, x, _ in pins.rising + pins.dropping:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # keep a short track above the met3 minimum area
    for net, (low, high) in spans.items():
        if high - low < 0.4:
            spans[net] = (low - 0.2, high + 0.2)

    # pack the other nets below, left edge first
    tracks = []
    assignment = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        if net in SHIELDED:
            continue
        for index, end in enumerate(tracks):
            if end < low - 0.6:
                tracks[index] = high + 0.3
                assignment[net] = index
                break
        else:
            tracks.append(high + 0.3)
            assignment[net] = len(tracks) - 1
    count = len(tracks)
    for index, net in enumerate(SHIELDED):
        if net is not None:
            assignment[net] = count + index
    return spans, assignment, count + len(SHIELDED)


def draw_channel(drawing, pins, y0, ports):
    spans, assignment, count = assign_tracks(pins)
    draw = drawing
    pitch = TRACK_PITCH
    track_y = {net: y0 + 0.5 + index * pitch for net, index in assignment.items()}
    for net, (low, high) in spans.items():
        ty = track_y[net]
        draw.rect(MET3, low - 0.3, ty - TRACK_WIDTH / 2, high + 0.3, ty + TRACK_WIDTH / 2)
        if net in ports:
            draw.label(net, low, ty)

    # draw the shields over the span of the shielded nets
    shield_low = min(spans[n][0] for n in SHIELDED if n) - 1.0
    shield_high = max(spans[n][1] for n in SHIELDED if n) + 1.0
    first = count - len(SHIELDED)
    shields = [y0 + 0.5 + (first + i) * pitch for i, n in enumerate(SHIELDED) if n is None]
    for ty in shields:
        draw.rect(MET3, shield_low, ty - TRACK_WIDTH / 2, shield_high, ty + TRACK_WIDTH / 2)

    for net, x, y in pins.rising:
        ty = track_y[net]
        draw.rect(MET2, x - M2_WIDTH / 2, y - 0.16, x + M2_WIDTH / 2, ty + 0.185)
        draw.centred(VIA2, x, ty, 0.2, 0.2)

    # The dummy leads tie every shield they cross to VSS.
    tied = 0
    for net, x, y in pins.dropping:
        ty = track_y[net]
        draw.rect(MET4, x - LEAD_WIDTH / 2, ty - 0.2, x + LEAD_WIDTH / 2, y + LEAD_WIDTH / 2)
        draw.centred(VIA3, x, ty, 0.2, 0.2)
        if net == "VSS" and shield_low + 0.3 < x < shield_high - 0.3:
            for sy in shields:
                draw.centred(VIA3, x, sy, 0.2, 0.2)
            tied += 1
    if not tied:
        raise RuntimeError("no VSS lead crosses the shields")
    missing = [p for p in ports if p not in spans]
    if missing:
        raise RuntimeError(f"ports without a track: {missing}")
    return y0 + 1.0 + count * pitch, count


# The cell

def build(args):
    schematic = Schematic([args.schematic])
    ports, devices = schematic.flatten("nemsd_int1")
    by_name = {d["name"]: d for d in devices}
    mos = [d for d in devices if "fet" in d["model"]]

    # current sources and cascodes in whole fingers of one width
    ota = "xcore/xota/"
    common_fingers([by_name[ota + n] for n in ("xmtail", "xmfixp", "xmfixn", "xmcmp", "xmcmn")])
    common_fingers([by_name[ota + n] for n in ("xmcasda", "xmcasdb", "xmcasp", "xmcasn")])
    common_fingers([by_name[ota + n] for n in ("xmdioa", "xmdiob", "xmsinkp", "xmsinkn")])
    caps = [d for d in devices if d["model"].endswith("cap_mim_m3_1")]
    stds = [d for d in devices if d["model"].startswith("sky130_fd_sc_hd__")]
    print(f"layout: {len(mos)} transistors, {len(caps)} MIM units, {len(stds)} standard cells")

    # draw every distinct device once in Magic
    requests = {}
    for d in mos:
        w, l, fingers = mos_layout(d)
        requests[magic_cell_name(d["model"], w, l, fingers)] = (d["model"], w, l, fingers)
    pair = by_name["xcore/xota/xminp"]
    pair_w, pair_l, pair_fingers = mos_layout(pair)
    if pair_fingers % 2:
        pair_fingers += 1
        pair_w = snap(pair["params"]["w"] / pair_fingers)
    pair_unit = pair_fingers // 2
    requests[magic_cell_name(pair["model"], pair_w, pair_l, pair_unit)] = (pair["model"], pair_w, pair_l, pair_unit)
    cap_w = {(d["params"]["w"], d["params"]["l"]) for d in caps}
    if len(cap_w) != 1:
        raise RuntimeError("MIM units differ in size")
    cap_w, cap_l = cap_w.pop()
    mim_name = f"cap_mim_w{cap_w:g}_l{cap_l:g}".replace(".", "p")
    requests[mim_name] = ("sky130_fd_pr__cap_mim_m3_1", cap_w, cap_l, 1)
    write_magic_cells(requests, args.work)

    library = gdstk.Library("nemsd_int1")
    top = gdstk.Cell("nemsd_int1")
    magic = {}
    for name in requests:
        cell = [c for c in gdstk.read_gds(f"{args.work}/{name}.gds").cells if c.name == name][0]
        cell.name = "nemsd_int1_" + name
        library.add(cell)
        magic[name] = MimCell(cell) if name == mim_name else MosCell(cell)
    library.add(top)
    drawing = Drawing(top)
    pins = Pins()
    row = Row(library, drawing, pins, magic)

    placed = set()

    def place(name):
        d = by_name[name]
        drain, gate, source, bulk = d["nets"]
        row.place_mos(d, source, drain, gate, bulk)
        placed.add(name)

    def std_group(names):
        row.place_std_group([(by_name[n]["model"], by_name[n]["nets"]) for n in names])
        placed.update(names)

    # phase logic
    std_group([f"xcore/{n}" for n in ("xdp1", "xdr", "xdp2g", "xdp2h", "xdp2", "xdon", "xdte", "xdtei", "xdd1", "xdd2")])

    # DAC units: gating, then their nMOS and pMOS switches
    for k in range(8):
        unit = f"xcore/xu{k}/"
        std_group([unit + n for n in ("xds", "xda", "xdb", "xdai", "xdbi")])
        for name in ("xinp/xn", "xmrnp", "xinn/xn", "xmrnn"):
            place(unit + name)
        for name in ("xinp/xp", "xmrpp", "xinn/xp", "xmrpn"):
            place(unit + name)

    # top-plate and summing-node reset switches
    for name in ("xmtrp", "xmtsp", "xmrsp", "xmrsn", "xmtsn", "xmtrn"):
        place("xcore/" + name)

    # OTA1 pMOS, input pair interdigitated ABBA between dummies
    for name in ("xmtail", "xmtailsw"):
        place(ota + name)
    inp, inn = by_name[ota + "xminp"], by_name[ota + "xminn"]
    dummy = ("VDDA", "VDDA", "VDDA", "VDDA")
    for device in (None, inp, inn, inn, inp, None):
        if device is None:
            row.place_fingers(pair["model"], pair_w, pair_l, pair_unit, *dummy)
        else:
            drain, gate, source, bulk = device["nets"]
            row.place_fingers(device["model"], pair_w, pair_l, pair_unit, source, drain, gate, bulk)
            placed.add(device["name"])

    # input chopper beside the pair, the straight switches outside the crossed ones
    for name in ("xmchia", "xmchxb", "xmchxa", "xmchib"):
        place(ota + name)

    for name in ("xmfixp", "xmcmp", "xmswup", "xmfixn", "xmcmn", "xmswun"):
        place(ota + name)

    # OTA1 nMOS
    for side in "ab":
        for name in (f"xmcasd{side}", f"xmdio{side}", f"xmswd{side}"):
            place(ota + name)
    for name in ("xmcasp", "xmsinkp", "xmswsp"):
        place(ota + name)

    # output chopper between the two sinks, mirrored like the input chopper
    for name in ("xmcoa", "xmcoxb", "xmcoxa", "xmcob"):
        place(ota + name)
    for name in ("xmswsn", "xmsinkn", "xmcasn"):
        place(ota + name)

    # CMFB, idle and reset switches
    gates = ["xcore/xcmfb/" + g for g in ("xtop", "xton", "xtgp", "xtgn", "xtrop", "xtron", "xtrgp", "xtrgn")]
    gates += ["xcore/xidp", "xcore/xidn", "xcore/xrstg"]
    for half in ("xn", "xp"):
        for g in gates:
            place(f"{g}/{half}")

    row.finish()

    # check that the row holds every transistor and gate of the schematic
    left_out = sorted(d["name"] for d in mos + stds if d["name"] not in placed)
    if left_out:
        raise RuntimeError(f"not placed: {', '.join(left_out)}")

    # MIM array over the channel
    c1 = {"p": [], "n": []}
    ci = {"p": [], "n": []}
    cmfb, loads = [], []
    for d in caps:
        top_net, bottom_net = d["nets"]
        if "/xu" in d["name"]:
            c1["p" if d["name"].endswith("xc1p") else "n"].append((top_net, bottom_net))
        elif "/xci" in d["name"]:
            ci["p" if "/xcip" in d["name"] else "n"].append((top_net, bottom_net))
        elif "/xcl" in d["name"]:
            loads.append((top_net, bottom_net))
        else:
            cmfb.append((top_net, bottom_net))
    kinds = [c1["p"], c1["n"], ci["p"], ci["n"]]
    if any(len(k) != 8 for k in kinds) or len(cmfb) != 4 or len(loads) != 2 or len(caps) != 38:
        raise RuntimeError("expected 8 + 8 C1 units, 8 + 8 Ci1 units, 4 CMFB units and 2 output loads")
    order = []
    taken = [0, 0, 0, 0]
    for kind in common_centroid(32):
        order.append(kinds[kind][taken[kind]])
        taken[kind] += 1
    order += sorted(cmfb) + sorted(loads)

    # channel height depends on the MIM leads, so lay the array out once to count tracks
    trial = Pins()
    trial.rising = list(pins.rising)
    draw_mim(Drawing(gdstk.Cell("trial")), trial, magic[mim_name], order, 0.0)
    _, _, count = assign_tracks(trial)
    channel_y = row.top_y + 1.0
    mim_y = channel_y + 1.5 + count * TRACK_PITCH
    top_y, mim_x = draw_mim(drawing, pins, magic[mim_name], order, mim_y)
    pins.check()
    end_y, count = draw_channel(drawing, pins, channel_y, ports)
    if end_y > mim_y - 0.5:
        raise RuntimeError("channel runs into the MIM array")

    # drop device cells that nothing placed
    used = {c.name for c in top.dependencies(True)}
    for cell in [c for c in library.cells if c is not top and c.name not in used]:
        library.remove(cell)

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: {count} channel tracks")
    print(f"layout: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    library.write_gds(args.out)
    print(f"layout: wrote {args.out}")


def main():
    parser = argparse.ArgumentParser(description="Draw the first integrator")
    parser.add_argument("--schematic", default="cells/nemsd_int1.spice")
    parser.add_argument("--work", default="build/layout-work/devices")
    parser.add_argument("--out", default="build/layout/nemsd_int1.gds")
    build(parser.parse_args())


if __name__ == "__main__":
    main()
