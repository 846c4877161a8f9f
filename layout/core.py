#!/usr/bin/env python3
"""Draws the leaf cells of the regulator core (err, ota_t, ota_b, dynbias) into build/gds."""

import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Placement, bottom row first. A row is "n" (substrate) or "p" (n-well); each group of a "p" row
# gets its own well, tied to the group's body net. A name listed k times is drawn as k parallel
# units of 1/k of its width. "dummy" copies the nearest device of its group, with every
# terminal on the group's body net. A row's optional third entry orders the tracks of its
# channel from the row up; other nets follow in the order their straps appear.
PLACEMENT = {
    # MD3's diode node is kept short and away from vdyn: Xcg sits under the p row, and vin
    # runs between the diode and vdyn tracks.
    "dynbias": [
        ("n", [["Xcg"], ["Xmd1"], ["Xmd4_1", "Xmd4_2", "Xmd4_3", "Xmd4_4"],
               ["dummy", "Xsink1", "Xsink2", "Xref1", "Xsink3", "Xsink4", "Xref2", "Xsink5",
                "Xsink6", "dummy"]],
         ["ibn", "vop", "vdyn", "vss", "kick", "diode"]),
        ("p", [["dummy", "Xmd2_1", "Xmd3", "Xmd2_2", "Xmd2_3", "dummy"]],
         ["diode", "vin", "vdyn"]),
    ],
    "ota_t": [
        ("n", [["dummy", "Xtail1", "Xpull1", "Xtail2", "Xref", "Xtail3", "Xpull2", "Xtail4", "dummy"]]),
        ("n", [["dummy", "Xpair_p", "Xpair_n", "Xpair_n", "Xpair_p",
                "Xpair_n", "Xpair_p", "Xpair_p", "Xpair_n", "dummy"]]),
        ("p", [["dummy", "Xload_o1", "Xload_o2", "Xload_d1", "Xload_o3", "Xload_o4", "Xload_d2",
                "Xload_o5", "Xload_o6", "Xload_o7", "Xload_d3", "Xload_o8", "Xload_o9", "Xload_d4",
                "Xload_o10", "Xload_o11", "dummy", "Xdiode"]]),
        ("p", [["Xhold1", "Xhold2", "Xhold3", "Xhold4", "Xhold5", "Xhold6"]]),
        ("p", [["Xhold7", "Xhold8", "Xhold9", "Xhold10", "Xhold11", "Xhold12"]]),
    ],
    "ota_b": [
        ("n", [["dummy", "Xload_o1", "Xload_d1", "Xload_o2", "Xload_o3", "Xload_d2", "Xload_o4",
                "dummy", "Xdiode"]]),
        ("p", [["dummy", "Xpair_p", "Xpair_n", "Xpair_n", "Xpair_p",
                "Xpair_n", "Xpair_p", "Xpair_p", "Xpair_n", "dummy"]]),
        ("p", [["dummy", "Xtail1", "Xtail2", "Xref", "Xtail3", "Xtail4", "dummy"]]),
    ],
    "err": [
        ("n", [["dummy", "XM3_0", "XML7_0", "XM3_1", "XM3_2", "XML7_1", "XM3_3", "XDN",
                "XM3_4", "XML7_2", "XM3_5", "XM3_6", "XML7_3", "XM3_7", "dummy"]]),
        ("n", [["dummy", "XMBL_0", "XMBL_1", "XMBL_2", "XMBL_3", "XMBL_4", "XMBL_5",
                "XMBL_6", "XMBL_7", "XMBL_8", "XMBL_9", "XMBL_10", "XMBL_11", "dummy"]]),
        ("n", [["XMCD"], ["XMC7"], ["XM2", "XM3B"]]),
        ("p", [["dummy", "XM4_0", "XM4_1", "XM4_2", "XM4_3", "XDP",
                "XM4_4", "XM4_5", "XM4_6", "XM4_7", "dummy", "XM4B"]]),
        ("p", [["dummy", "XM1"], ["XML6", "XML6"], ["XM1", "dummy"]]),
        ("p", [["XMS", "XMS", "XMS"]]),
    ],
}

# Rules in nm (sky130 periphery, with a little margin where it costs nothing)
GRID = 5
CUT = 170               # licon and mcon
CUT_PITCH = 360         # stacked licon and mcon, held by the mcon spacing
CUT_TO_GATE = 55
DIFF_ENCLOSURE = 60
END = 290               # diffusion beyond the outer gates
FINGER_GAP = 2 * CUT_TO_GATE + CUT
POLY_END = 150
BAR_GAP = 120           # diffusion to the gate bar
BAR_HEIGHT = 200
PAD = 330               # poly pad around the gate contact
PAD_OFFSET = 320        # diffusion edge to pad centre
LI_END = 85
M1_END = 60
STRAP = 260             # met1 strap, encloses via by 55
VIA = 150
VIA_END = 85
TRACK = 300
TRACK_PITCH = 600
VIA2 = 200
VIA2_END = 100
COLUMN = 340            # met3, encloses via2 by 70
COLUMN_PITCH = 700
COLUMN_STEP = 50
COLUMN_TO_VIA = 300
DEVICE_GAP = 400        # pad to the next device's diffusion
TAP = 290
TAP_GAP = 400           # tap strip to the device diffusion
TAP_CUT_END = 130       # tap beyond its end contacts
WELL_ENCLOSURE = 300
WELL_GAP = 1400
IMPLANT = 130
LVT_ENCLOSURE = 180
CHANNEL_MARGIN = 500


def snap(value):
    return int(round(value / GRID)) * GRID


def read_layers():
    layers = {}
    text = LYP.read_text()
    for name, layer, datatype in re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", text):
        layers.setdefault(name, (int(layer), int(datatype)))
    return layers


def read_cell(cell):
    """Ports and MOS instances of cells/{cell}.spice, continuation lines joined."""
    path = ROOT / "cells" / f"{cell}.spice"
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes[-1].lower()
            match = re.fullmatch(r"sky130_fd_pr__([np])fet_01v8(_lvt)?", model)
            if not match or len(nodes) != 5:
                sys.exit(f"core.py: {cell}: {words[0]} is {model}, which this script cannot draw")
            devices[words[0].lower()] = {
                "name": words[0],
                "kind": match.group(1),
                "lvt": bool(match.group(2)),
                "nets": dict(zip("dgsb", nodes[:4])),
                "w": float(params["w"]),
                "l": float(params["l"]),
                "nf": int(params.get("nf", 1)),
            }
    if ports is None:
        sys.exit(f"core.py: no .subckt {cell} in {path}")
    return ports, devices


def cut_spread(start, end):
    """As many cuts at the cut pitch as fit between start and end, centred: first, span, count."""
    count = max(1, (end - start - CUT) // CUT_PITCH + 1)
    span = CUT + (count - 1) * CUT_PITCH
    return snap(start + (end - start - span) // 2), span, count


class Drawing:
    def __init__(self, name, layers):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = layers

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*self.layers[layer])
        self.cell.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*self.layers[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    def cut_column(self, x, y1, y2):
        """Licons and mcons centred on x between y1 and y2; returns the cut span."""
        bottom, span, count = cut_spread(y1, y2)
        for index in range(count):
            y = bottom + index * CUT_PITCH
            self.box("licon1.drawing", x - CUT // 2, y, x + CUT // 2, y + CUT)
            self.box("mcon.drawing", x - CUT // 2, y, x + CUT // 2, y + CUT)
        self.box("li1.drawing", x - CUT // 2, bottom - LI_END, x + CUT // 2, bottom + span + LI_END)
        return bottom, bottom + span

    def cut_row(self, y, x1, x2):
        """Licons and mcons along a tap strip centred on y; returns the cut span in x."""
        left, span, count = cut_spread(x1, x2)
        for index in range(count):
            x = left + index * CUT_PITCH
            self.box("licon1.drawing", x, y - CUT // 2, x + CUT, y + CUT // 2)
            self.box("mcon.drawing", x, y - CUT // 2, x + CUT, y + CUT // 2)
        self.box("li1.drawing", left - LI_END, y - CUT // 2, left + span + LI_END, y + CUT // 2)
        self.box("met1.drawing", left - M1_END, y - CUT // 2 - M1_END,
                 left + span + M1_END, y + CUT // 2 + M1_END)
        return left, left + span


def unit_of(device, count):
    nf = device["nf"]
    if nf % count == 0:
        nf //= count
    elif nf != 1:
        sys.exit(f"core.py: {device['name']} has nf={nf}, which cannot be split into {count} units")
    finger = snap(device["w"] * 1000 / count / nf)
    return {"finger": finger, "l": snap(device["l"] * 1000), "nf": nf}


def draw_mos(drawing, x0, y0, unit, nets):
    """One unit with its diffusion's lower left corner at (x0, y0). Returns its straps and extent."""
    finger, length, nf = unit["finger"], unit["l"], unit["nf"]
    right = x0 + 2 * END + nf * length + (nf - 1) * FINGER_GAP
    top = y0 + finger
    drawing.box("diff.drawing", x0, y0, right, top)

    bar_bottom = top + BAR_GAP
    pad_x = right + PAD_OFFSET
    for index in range(nf):
        gate = x0 + END + index * (length + FINGER_GAP)
        drawing.box("poly.drawing", gate, y0 - POLY_END, gate + length, bar_bottom + BAR_HEIGHT)
    drawing.box("poly.drawing", x0 + END, bar_bottom, pad_x + PAD // 2, bar_bottom + BAR_HEIGHT)
    drawing.box("poly.drawing", pad_x - PAD // 2, bar_bottom, pad_x + PAD // 2, bar_bottom + PAD)

    straps = []
    for index in range(nf + 1):
        if index == 0:
            x = x0 + END - CUT_TO_GATE - CUT // 2
        else:
            x = x0 + END + index * length + (index - 1) * FINGER_GAP + CUT_TO_GATE + CUT // 2
        low, _ = drawing.cut_column(x, y0 + DIFF_ENCLOSURE, top - DIFF_ENCLOSURE)
        straps.append((x, nets["s"] if index % 2 == 0 else nets["d"], low - M1_END))

    pad_y = bar_bottom + PAD // 2
    drawing.box("licon1.drawing", pad_x - CUT // 2, pad_y - CUT // 2, pad_x + CUT // 2, pad_y + CUT // 2)
    drawing.box("npc.drawing", pad_x - CUT // 2 - 100, pad_y - CUT // 2 - 100,
                pad_x + CUT // 2 + 100, pad_y + CUT // 2 + 100)
    drawing.box("li1.drawing", pad_x - CUT // 2, pad_y - CUT // 2 - LI_END,
                pad_x + CUT // 2, pad_y + CUT // 2 + LI_END)
    drawing.box("mcon.drawing", pad_x - CUT // 2, pad_y - CUT // 2, pad_x + CUT // 2, pad_y + CUT // 2)
    straps.append((pad_x, nets["g"], pad_y - CUT // 2 - M1_END))
    return straps, pad_x + PAD // 2, bar_bottom + PAD, right


def nearest_device(group, position, devices):
    """The device a dummy copies: its nearest neighbour, looking toward the group's middle first."""
    inward = 1 if 2 * position < len(group) - 1 else -1
    for step in range(1, len(group)):
        for index in (position + inward * step, position - inward * step):
            if 0 <= index < len(group) and group[index].lower() != "dummy":
                return devices[group[index].lower()]
    sys.exit(f"core.py: a dummy stands in a group with no device: {group}")


def draw_cell(name, layers):
    ports, devices = read_cell(name)
    rows = PLACEMENT[name]

    # every instance placed, nothing else
    placed = {}
    for _, groups, *_ in rows:
        for group in groups:
            for entry in group:
                if entry.lower() != "dummy":
                    placed[entry.lower()] = placed.get(entry.lower(), 0) + 1
    missing = sorted(devices[key]["name"] for key in devices if key not in placed)
    unknown = sorted(key for key in placed if key not in devices)
    if missing or unknown:
        sys.exit(f"core.py: {name}: PLACEMENT misses {missing} and names unknown {unknown}")

    drawing = Drawing(name, layers)
    substrate = None
    channels = []
    y = 0
    for kind, groups, *order in rows:
        tap_top = y + TAP
        y_row = tap_top + TAP_GAP
        x = 0
        row_straps = []
        row_top = y_row
        for group in groups:
            members = [devices[e.lower()] for e in group if e.lower() != "dummy"]
            bodies = {d["nets"]["b"] for d in members}
            if len(bodies) != 1 or any(d["kind"] != kind for d in members):
                sys.exit(f"core.py: {name}: group {group} mixes device kinds or body nets")
            body = bodies.pop()
            if kind == "n":
                if substrate not in (None, body):
                    sys.exit(f"core.py: {name}: nfets on two body nets, {substrate} and {body}")
                substrate = body

            group_left = x
            diff_top = y_row
            diff_right = x
            lvt = False
            for position, entry in enumerate(group):
                if entry.lower() == "dummy":
                    device = nearest_device(group, position, devices)
                    nets = {terminal: body for terminal in "dgs"}
                else:
                    device = devices[entry.lower()]
                    nets = device["nets"]
                lvt = lvt or device["lvt"]
                unit = unit_of(device, placed[device["name"].lower()])
                straps, x_end, y_end, right = draw_mos(drawing, x, y_row, unit, nets)
                row_straps += straps
                diff_top = max(diff_top, y_row + unit["finger"])
                diff_right = right
                row_top = max(row_top, y_end)
                x = x_end + DEVICE_GAP

            # tap strip under the group and its strap up to the channel
            tap_x = x + STRAP // 2
            tap_left, tap_right = group_left, tap_x + STRAP // 2 + 100
            drawing.box("tap.drawing", tap_left, y, tap_right, tap_top)
            drawing.cut_row(y + TAP // 2, tap_left + TAP_CUT_END, tap_right - TAP_CUT_END)
            row_straps.append((tap_x, body, y + TAP // 2 - CUT // 2 - M1_END))

            device_implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
            middle = tap_top + TAP_GAP // 2
            drawing.box(f"{device_implant}.drawing", group_left - IMPLANT, middle,
                        diff_right + IMPLANT, diff_top + IMPLANT)
            drawing.box(f"{tap_implant}.drawing", tap_left - IMPLANT, y - IMPLANT,
                        tap_right + IMPLANT, middle)
            if kind == "p":
                drawing.box("nwell.drawing", group_left - WELL_ENCLOSURE, y - WELL_ENCLOSURE,
                            tap_right + WELL_ENCLOSURE, diff_top + WELL_ENCLOSURE)
            if lvt:
                drawing.box("lvtn.drawing", group_left - LVT_ENCLOSURE, y_row - LVT_ENCLOSURE,
                            diff_right + LVT_ENCLOSURE, diff_top + LVT_ENCLOSURE)
            x = tap_right + WELL_GAP + 2 * WELL_ENCLOSURE

        nets = list(order[0]) if order else []
        for _, net, _ in row_straps:
            if net not in nets:
                nets.append(net)
        if len(nets) != len({net for _, net, _ in row_straps}):
            sys.exit(f"core.py: {name}: the track order {order[0]} names a net that the row does not use")
        base = row_top + CHANNEL_MARGIN
        tracks = {net: base + index * TRACK_PITCH for index, net in enumerate(nets)}
        channels.append((row_straps, tracks))
        y = base + len(nets) * TRACK_PITCH + CHANNEL_MARGIN

    # straps and their vias down to each track
    spans = []
    for straps, tracks in channels:
        span = {}
        for strap_x, net, strap_bottom in straps:
            track_y = tracks[net]
            drawing.box("met1.drawing", strap_x - STRAP // 2, strap_bottom,
                        strap_x + STRAP // 2, track_y + VIA // 2 + VIA_END)
            drawing.box("via.drawing", strap_x - VIA // 2, track_y - VIA // 2,
                        strap_x + VIA // 2, track_y + VIA // 2)
            low, high = span.get(net, (strap_x, strap_x))
            span[net] = (min(low, strap_x), max(high, strap_x))
        spans.append(span)

    # A net in several channels is joined by a met3 column, placed where its tracks overlap so
    # that no track runs further than its own straps need. Columns keep clear of each other
    # and of the net's own via1s.
    columns = {}
    for net in sorted({net for _, tracks in channels for net in tracks}):
        own = [span[net] for span in spans if net in span]
        if len(own) < 2:
            continue
        low, high = max(s[0] for s in own), min(s[1] for s in own)
        x = snap((low + high) // 2)
        vias = [sx for straps, tracks in channels for sx, n, _ in straps if n == net]
        taken = list(columns.values())
        for step in range(400):
            candidate = x + (step + 1) // 2 * COLUMN_STEP * (1 if step % 2 else -1)
            if all(abs(candidate - c) >= COLUMN_PITCH for c in taken) and \
                    all(abs(candidate - v) >= COLUMN_TO_VIA for v in vias):
                columns[net] = candidate
                break
        else:
            sys.exit(f"core.py: {name}: no room for the column of {net}")

    labelled = set()
    for (straps, tracks), span in zip(channels, spans):
        for net, track_y in tracks.items():
            low, high = span[net]
            left, right = low - VIA // 2 - VIA_END, high + VIA // 2 + VIA_END
            if net in columns:
                x = columns[net]
                left = min(left, x - VIA2 // 2 - VIA2_END)
                right = max(right, x + VIA2 // 2 + VIA2_END)
                drawing.box("via2.drawing", x - VIA2 // 2, track_y - VIA2 // 2,
                            x + VIA2 // 2, track_y + VIA2 // 2)
            drawing.box("met2.drawing", left, track_y - TRACK // 2, right, track_y + TRACK // 2)
            if net in ports and net not in labelled:
                drawing.label("met2.label", net, (left + right) // 2, track_y)
                drawing.box("met2.pin", left, track_y - TRACK // 2, right, track_y + TRACK // 2)
                labelled.add(net)

    for net, x in columns.items():
        ys = [tracks[net] for _, tracks in channels if net in tracks]
        drawing.box("met3.drawing", x - COLUMN // 2, min(ys) - VIA2 // 2 - VIA2_END,
                    x + COLUMN // 2, max(ys) + VIA2 // 2 + VIA2_END)

    unlabelled = [port for port in ports if port not in labelled]
    if unlabelled:
        sys.exit(f"core.py: {name}: ports {unlabelled} reach no device")
    return drawing


def main():
    layers = read_layers()
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    cells = sys.argv[1:] or list(PLACEMENT)
    for name in cells:
        drawing = draw_cell(name, layers)
        path = out / f"{name}.gds"
        drawing.layout.write(str(path))
        box = drawing.cell.dbbox()
        print(f"{path.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
