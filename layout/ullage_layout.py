import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# vertical plan (nm): vss rail at the bottom, devices, channel, vdd rail at the top
DEVICE_Y = 1400
TRACK_PITCH = 420
COLUMN = 210
VIA = 190
MARGIN = 650
ELEMENT_GAP = 450
WELL_GAP = 350
EXTENSION = 450
SHARED_GAP = 150
SHORT_COLUMN = 2 * 160 + 180


def snap(value, grid=5):
    return int(round(value / grid)) * grid


def number(text, params):
    text = text.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
        if text in params:
            return number(params[text], {})
        raise ValueError(f"cannot evaluate {{{text}}}")
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = SUFFIX.get(match.group(2)[:1].lower(), 1.0) if match.group(2) else 1.0
    return float(match.group(1)) * scale


# netlist

def read_subckts(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    subckts, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = {"name": words[1], "ports": ports, "defaults": defaults, "lines": []}
            subckts[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            current["lines"].append(words)
    return subckts


def flatten(subckts, name, nets, params=None, prefix="", group=None):
    """Devices of subckt name as dicts, nets mapped into the caller's names, each with its top instance as group."""
    cell = subckts[name]
    values = dict(cell["defaults"])
    values.update(params or {})
    mapping = dict(zip(cell["ports"], nets))

    def net(local):
        return mapping.get(local, prefix + local)

    devices = []
    for words in cell["lines"]:
        plain = [w for w in words if "=" not in w]
        settings = dict(w.split("=", 1) for w in words if "=" in w)
        master = plain[-1]
        if master == "cparasitic":
            continue
        if master in MODELS:
            drain, gate, source, bulk = (net(n) for n in plain[1:5])
            ng = int(number(settings.get("ng", "1"), values))
            devices.append({
                "name": prefix + plain[0], "kind": MODELS[master],
                "d": drain, "g": gate, "s": source, "b": bulk,
                "w": number(settings["w"], values) * 1e9, "l": number(settings["l"], values) * 1e9, "ng": ng,
                "group": group or plain[0],
            })
        elif master in subckts:
            devices += flatten(subckts, master, [net(n) for n in plain[1:-1]], settings, prefix + plain[0] + "_",
                               group or plain[0])
        else:
            raise ValueError(f"{name}: unknown master {master}")
    return devices


# devices

class Mos:
    """One transistor as drawn: a gate column at x=0 on its left, then its source and drain columns."""

    def __init__(self, device):
        self.kind = device["kind"]
        self.net = {t: device[t] for t in "dgsb"}
        self.ng = device["ng"]
        self.finger = snap(device["w"] / self.ng)
        if self.net["b"] != {"n": "vss", "p": "vdd"}[self.kind]:
            raise ValueError(f"{device['name']}: body on {self.net['b']}, but the wells are tied to the rails")
        if abs(self.finger * self.ng - device["w"]) > 0.005 * device["w"]:
            print(f"warning: {device['name']} drawn {self.finger * self.ng} nm wide for {device['w']:.0f} nm "
                  "on the 5 nm grid", file=sys.stderr)
        self.length = snap(device["l"])
        self.narrow = self.finger < 300
        self.gap = 140 if self.narrow else 110
        self.pitch = 160 + 2 * self.gap + self.length
        self.columns = [420 + i * self.pitch for i in range(self.ng + 1)]
        self.right = self.columns[-1] + 150
        self.mirror = device.get("mirror", False)
        self.source = device

    def flip(self, left, right):
        """x extent as drawn; a mirrored device has its gate column on the right."""
        if not self.mirror:
            return left, right
        axis = self.right - 150
        return axis - right, axis - left

    def terminals(self):
        """(x, net, bottom, top) of each metal column: the gate first, then the diffusion columns."""
        top_active = DEVICE_Y + self.finger
        bar = top_active + 180
        found = [(self.flip(0, 0)[0], self.net["g"], bar + 20, bar + 280)]
        low, high = self.contact_span()
        for i, x in enumerate(self.columns):
            found.append((self.flip(x, x)[0], self.net["s"] if i % 2 == 0 else self.net["d"], low - 50, high + 50))
        return found

    def contact_span(self):
        if self.narrow:
            center = DEVICE_Y + snap(self.finger / 2)
            return center - 80, center + 80
        count = max(1, (self.finger - 140 + 180) // 340)
        total = count * 160 + (count - 1) * 180
        low = DEVICE_Y + snap((self.finger - total) / 2)
        return low, low + total

    def bar_top(self):
        return DEVICE_Y + self.finger + 180 + 300

    def active_box(self):
        low = DEVICE_Y - (150 - snap(self.finger / 2) if self.narrow else 0)
        left, right = self.flip(self.columns[0] - 150, self.right)
        return db.Box(left, low, right, max(DEVICE_Y + self.finger, low + 300))

    def draw(self, shapes, x0):
        finger, y0 = self.finger, DEVICE_Y

        def box(layer, left, bottom, right, top):
            left, right = self.flip(left, right)
            shapes[layer].insert(db.Box(x0 + left, bottom, x0 + right, top))

        box(ACTIV, self.columns[0] - 150, y0, self.right, y0 + finger)
        low, high = self.contact_span()
        for x in self.columns:
            if self.narrow:
                center = y0 + snap(finger / 2)
                box(ACTIV, x - 150, center - 150, x + 150, center + 150)
            y = low
            while y + 160 <= high:
                box(CONT, x - 80, y, x + 80, y + 160)
                y += 340
        bar = y0 + finger + 180
        for k in range(self.ng):
            left = self.columns[k] + 80 + self.gap
            box(GATPOLY, left, y0 - 180, left + self.length, bar + 300)
        last = self.columns[self.ng - 1] + 80 + self.gap + self.length
        box(GATPOLY, -150, bar, last, bar + 300)
        box(CONT, -80, bar + 70, 80, bar + 230)


# blocks

class Block:
    """A row of transistors with Metal2 tracks running over it; a Metal1 column joins each terminal to its track."""

    def __init__(self, name, devices, fixed=None, drops=None, pinned=None, pairs=(), trim=None, clear=()):
        self.name = name
        self.elements = [Mos(d) for d in devices]
        self.fixed = dict(fixed or {})
        self.drops = dict(drops or {})
        self.pinned = dict(pinned or {})
        self.pairs = list(pairs)
        self.trim = dict(trim or {})
        self.clear = list(clear)
        self.place()
        self.route()

    def place(self):
        x, previous = MARGIN, None
        self.offsets = []
        for element in self.elements:
            if previous is not None:
                x += ELEMENT_GAP + (WELL_GAP if previous.kind != element.kind else 0)
            self.offsets.append(x)
            x += element.right
            previous = element
        self.core_right = x

    def columns(self):
        found = []
        for element, x0 in zip(self.elements, self.offsets):
            for x, net, low, high in element.terminals():
                found.append((x0 + x, net, low, high))
        return found

    def route(self):
        spans = {}
        for x, net, _, _ in self.columns():
            if net in ("vdd", "vss"):
                continue
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        # each drop to Metal3 needs an x of its own: extend the track until it has one
        self.drop_x = {}
        for net, side in self.drops.items():
            low, high = spans[net]
            step = -1 if side == "left" else 1
            x = (low if side == "left" else high) + step * EXTENSION
            if side == "middle":
                x = snap((low + high) / 2)
            while any(abs(x - other) < TRACK_PITCH for other in self.drop_x.values()):
                x += step * TRACK_PITCH
            self.drop_x[net] = x
            spans[net] = (min(low, x), max(high, x))
        self.width = max(self.core_right + MARGIN, max((h for _, h in spans.values()), default=0) + MARGIN)
        self.segments = {}
        for net, (low, high) in spans.items():
            low, high = low - 145, high + 145
            if high - low < 800:
                middle = (low + high) // 2
                low, high = middle - 400, middle + 400
            if net in self.pinned:
                high = self.width
            self.segments[net] = (low, high)

        for net, (left, right) in self.trim.items():
            low, high = self.segments[net]
            self.segments[net] = (low - left, high + right)
        for net, (low, high) in self.segments.items():
            if low < 0 or high > self.width:
                raise ValueError(f"{self.name}: the track of {net} leaves the block")

        # left-edge packing from the bottom; fixed tracks count from the top, so that blocks of one row share them
        used = {}
        self.track = {}
        for net, index in self.fixed.items():
            self.track[net] = -1 - index
            used.setdefault(-1 - index, []).append(self.segments[net])
        # a pinned track leaves the block on the right at the height of the chain it feeds
        for net, y in self.pinned.items():
            for index in range(64):
                if abs(DEVICE_Y + index * TRACK_PITCH + 100 - y) < 2 * TRACK_PITCH:
                    used.setdefault(index, []).append(self.segments[net])

        def free(index, span):
            low, high = span
            return index >= 0 and not any(not (high + 210 <= a or b + 210 <= low) for a, b in used.get(index, []))

        def take(index, net):
            self.track[net] = index
            used.setdefault(index, []).append(self.segments[net])

        # the two nets of a mirrored pair take one track, or two neighbouring ones where they overlap; these
        # keep the tracks either side clear along their span, so that both nets have the same neighbours
        partner = {}
        for a, b in self.pairs:
            partner[a], partner[b] = b, a
        for net in sorted((n for n in self.segments if n not in self.fixed and n not in self.pinned),
                          key=lambda n: (n not in self.clear, self.segments[n][0], n)):
            if net in self.track:
                continue
            other = partner.get(net)
            span = self.segments[net]
            index = 0
            if other is None:
                # a clear net keeps the tracks either side of it free along its span
                alone = net in self.clear
                while not (free(index, span) and (not alone or free(index + 1, span)
                                                  and (index == 0 or free(index - 1, span)))):
                    index += 1
                take(index, net)
                if alone:
                    for guard in (index - 1, index + 1):
                        used.setdefault(guard, []).append(span)
                continue
            (a, b), (c, d) = span, self.segments[other]
            union = (min(a, c), max(b, d))
            if b + 210 <= c or d + 210 <= a:
                while not (free(index, span) and free(index, (c, d))):
                    index += 1
                take(index, net)
                take(index, other)
                continue
            while not (free(index, span) and free(index + 1, (c, d)) and free(index + 2, union)
                       and (index == 0 or free(index - 1, union))):
                index += 1
            take(index, net)
            take(index + 1, other)
            for guard in (index - 1, index + 2):
                used.setdefault(guard, []).append(union)

        # fixed tracks sit two clear tracks above the packed ones
        self.tracks = max((i for i in self.track.values() if i >= 0), default=-1) + 1 \
            + (max(self.fixed.values()) + 3 if self.fixed else 0)

    def min_rail(self):
        return max(DEVICE_Y + self.tracks * TRACK_PITCH + 200, max(e.bar_top() for e in self.elements) + 300)

    def track_y(self, net, plan):
        return self.pinned[net] if net in self.pinned else plan.track_y(self.track[net])

    def drop_points(self, plan):
        return {net: (self.drop_x[net], self.track_y(net, plan)) for net in self.drops}

    def label_points(self, plan):
        return {net: ((low + high) // 2, self.track_y(net, plan)) for net, (low, high) in self.segments.items()}

    def draw(self, layout, plan):
        cell = layout.create_cell(self.name)
        shapes = {key: cell.shapes(layout.layer(*key)) for key in
                  (ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2, NWELL)}
        width = self.width

        # rails; their ties run along the whole row
        top = plan.rail
        shapes[METAL1].insert(db.Box(0, 0, width, 600))
        shapes[METAL1].insert(db.Box(0, top, width, top + 600))

        # devices, with well and implant over each run of pmos
        runs = []
        for element, x0 in zip(self.elements, self.offsets):
            element.draw(shapes, x0)
            if element.kind == "p":
                box = element.active_box().moved(x0, 0)
                if runs and runs[-1][1] is element_before:
                    runs[-1][0].append((x0, box, element))
                    runs[-1][1] = element
                else:
                    runs.append([[(x0, box, element)], element])
            element_before = element
        # a well that ends near the block's side is drawn to it, so that it merges with the neighbour's
        for members, _ in runs:
            left = min(members[0][0] - 300, members[0][1].left - 310)
            right = max(max(box.right, x0 + e.right) for x0, box, e in members)
            bottom = min(box.bottom for _, box, _ in members)
            bar = max(e.bar_top() for _, _, e in members)
            shapes[PSD].insert(db.Box(left, bottom - 300, right + 180, bar + 150))
            shapes[NWELL].insert(db.Box(left, bottom - 310, right + 310, top))
            if members[0][2] is self.elements[0]:
                shapes[NWELL].insert(db.Box(0, plan.well_bottom, left, top))
            if members[-1][2] is self.elements[-1]:
                shapes[NWELL].insert(db.Box(right + 310, plan.well_bottom, width, top))

        # columns
        for x, net, low, high in self.columns():
            if net == "vss":
                low = 300
            elif net == "vdd":
                high = top + 300
            else:
                y = self.track_y(net, plan)
                via = db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
                shapes[VIA1].insert(via)
                low, high = min(low, y - 145), max(high, y + 145)
            if high - low < 440:
                high = low + 440
            shapes[METAL1].insert(db.Box(x - COLUMN // 2, low, x + COLUMN // 2, high))

        # tracks
        for net, (low, high) in self.segments.items():
            y = self.track_y(net, plan)
            shapes[METAL2].insert(db.Box(low, y - 100, high, y + 100))
        return cell


class StageCell:
    """Starved stage and tap buffer in two rows, pmos over nmos. Each starve device shares its inner
    diffusion column with its switch; the tap buffer follows the switches. The output runs on Metal2
    across the channel between the rows to the switch gates of the next cell, which abuts."""

    def __init__(self, name, devices, dummy=None):
        self.name = name
        self.dummy = dummy  # None, "through" (the chain passes over it) or "end" (the chain ends on it)
        self.role = stage_roles(devices)
        self.tracks = 0
        self.drops = {} if dummy else {"tap": "right"}
        self.place()

    def place(self):
        role = self.role
        self.x_bar = 300

        # starve columns from the shared one leftwards
        self.starve_x = {}
        x_shared = 0
        for kind in "pn":
            device = role["starve_" + kind]
            offsets = [0, -(160 + SHARED_GAP + device["gap"] + device["l"])]
            offsets += [offsets[-1] - device["pitch"] * (i + 1) for i in range(device["ng"] - 1)]
            self.starve_x[kind] = offsets
            x_shared = max(x_shared, self.x_bar + 420 - offsets[-1])
        self.x_shared = x_s = x_shared
        length = max(role["switch_p"]["l"], role["switch_n"]["l"])
        self.x_gate = x_s + 80 + SHARED_GAP + length // 2
        self.x_out = x_s + 80 + SHARED_GAP + length + 110 + 80
        self.x_in_pad = x_s + 105
        self.x_out_via = self.x_out + 70
        self.x_rail = self.x_out + 510
        gap = max(role["buffer_p"]["gap"], role["buffer_n"]["gap"])
        length = max(role["buffer_p"]["l"], role["buffer_n"]["l"])
        self.x_buffer_gate = self.x_rail + 80 + gap + length // 2
        self.x_tap = self.x_rail + 160 + 2 * gap + length
        self.x_buffer_pad = self.x_tap - 390
        self.width = self.x_tap + 255

        # heights: vbn bar, nmos row (tops aligned), channel, pmos row (bottoms aligned), vbp bar
        self.bar_n = 780
        n_width = max(role[r]["finger"] for r in ("starve_n", "switch_n", "buffer_n"))
        p_width = max(role[r]["finger"] for r in ("starve_p", "switch_p", "buffer_p"))
        self.n_top = self.bar_n + 300 + 180 + n_width
        starve = role["starve_n"]
        low, high = contact_span(starve["finger"], self.n_top - starve["finger"])
        self.strap_n = high + 50 + 180
        self.chain_y = self.strap_n + 200 + 180 + 150
        self.strap_p = self.chain_y + 150 + 180
        starve = role["starve_p"]
        low, _ = contact_span(starve["finger"], 0)
        self.p_bottom = max(self.n_top + 620, self.strap_p + 200 + 180 + 50 - low)
        self.tap_y = self.chain_y + 570
        self.bar_p = self.p_bottom + p_width + 180

    def min_rail(self):
        return self.bar_p + 300 + 180

    def drop_points(self, plan):
        return {"tap": (self.x_tap, self.tap_y)} if not self.dummy else {}

    def label_points(self, plan):
        points = {"vbn": (self.width // 2, self.bar_n + 150), "vbp": (self.width // 2, self.bar_p + 150)}
        if not self.dummy:
            points["tap"] = (self.x_tap, self.tap_y)
        return points

    def net(self, kind, name):
        return ("vdd" if kind == "p" else "vss") if self.dummy else name

    def draw(self, layout, plan):
        cell = layout.create_cell(self.name)
        shapes = {key: cell.shapes(layout.layer(*key)) for key in
                  (ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2, NWELL)}
        role, width, rail, dummy = self.role, self.width, plan.rail, self.dummy
        x_s = self.x_shared

        def box(layer, left, bottom, right, top):
            shapes[layer].insert(db.Box(left, bottom, right, top))

        def contacts(x, low, high):
            y = low
            while y + 160 <= high:
                box(CONT, x - 80, y, x + 80, y + 160)
                y += 340

        def via(layer, x, y):
            box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

        def landing(x, y):
            box(GATPOLY, x - 150, y - 150, x + 150, y + 150)
            box(CONT, x - 80, y - 80, x + 80, y + 80)

        # rails, well and implant
        box(METAL1, 0, 0, width, 600)
        box(METAL1, 0, rail, width, rail + 600)
        # well and implant reach past the right side for a row that ends here
        box(NWELL, 0, self.p_bottom - 310, width + 210, rail)
        box(PSD, 0, self.p_bottom - 300, width + 80, self.bar_p + 450)

        columns = []  # (x, kind, net, contact low, contact high)
        rows = {"n": self.n_top, "p": self.p_bottom}
        for kind in "pn":
            def bottom_of(device):
                return rows["n"] - device["finger"] if kind == "n" else rows["p"]

            # starve device, its bar on the far side of the row
            starve = role["starve_" + kind]
            offsets = self.starve_x[kind]
            y0 = bottom_of(starve)
            box(ACTIV, x_s + offsets[-1] - 150, y0, x_s + 150, y0 + starve["finger"])
            bar = self.bar_n if kind == "n" else self.bar_p
            for i in range(starve["ng"]):
                right = x_s + offsets[i] - 80 - (SHARED_GAP if i == 0 else starve["gap"])
                if kind == "n":
                    box(GATPOLY, right - starve["l"], bar, right, self.n_top + 180)
                else:
                    box(GATPOLY, right - starve["l"], self.p_bottom - 180, right, bar + 300)
            box(GATPOLY, self.x_bar - 150, bar, x_s + offsets[0] - 80 - SHARED_GAP, bar + 300)
            box(CONT, self.x_bar - 80, bar + 70, self.x_bar + 80, bar + 230)
            inner = starve["inner"]
            for i, offset in enumerate(offsets[1:], 1):
                low, high = contact_span(starve["finger"], y0)
                columns.append((x_s + offset, kind, self.net(kind, inner) if i % 2 == 0 else self.net(kind, "rail"),
                                low, high))

            # switch, sharing the inner column
            switch = role["switch_" + kind]
            y1 = bottom_of(switch)
            box(ACTIV, x_s - 150, y1, self.x_out + 150, y1 + switch["finger"])
            a, b = contact_span(starve["finger"], y0), contact_span(switch["finger"], y1)
            low, high = max(a[0], b[0]), min(a[1], b[1])
            if high - low < 160:
                raise ValueError("the starve device and the switch overlap too little to share a column")
            columns.append((x_s, kind, self.net(kind, inner), low, high))
            low, high = contact_span(switch["finger"], y1)
            columns.append((self.x_out, kind, self.net(kind, "out"), low, high))
            gate = (self.x_gate - switch["l"] // 2, self.x_gate + switch["l"] - switch["l"] // 2)
            if kind == "n":
                top = self.chain_y if not dummy else self.n_top + 450
                box(GATPOLY, gate[0], y1 - 180, gate[1], top)
            else:
                bottom = self.chain_y if not dummy else self.p_bottom - 450
                box(GATPOLY, gate[0], bottom, gate[1], y1 + switch["finger"] + 180)

            # tap buffer
            buffer = role["buffer_" + kind]
            y2 = bottom_of(buffer)
            box(ACTIV, self.x_rail - 150, y2, self.x_tap + 150, y2 + buffer["finger"])
            low, high = contact_span(buffer["finger"], y2)
            for x in (self.x_rail, self.x_tap):
                if buffer["narrow"]:
                    center = y2 + snap(buffer["finger"] / 2)
                    box(ACTIV, x - 150, center - 150, x + 150, center + 150)
            columns.append((self.x_rail, kind, self.net(kind, "rail"), low, high))
            columns.append((self.x_tap, kind, self.net(kind, "tap"), low, high))
            gate = (self.x_buffer_gate - buffer["l"] // 2, self.x_buffer_gate + buffer["l"] - buffer["l"] // 2)
            if kind == "n":
                top = self.chain_y if not dummy else self.n_top + 450
                box(GATPOLY, gate[0], y2 - 180, gate[1], top)
            else:
                bottom = self.chain_y if not dummy else self.p_bottom - 450
                box(GATPOLY, gate[0], bottom, gate[1], y2 + buffer["finger"] + 180)

        # gate landings in the channel; a dummy ties its pmos gates to vdd and its nmos gates to vss
        if not dummy:
            landing(self.x_in_pad, self.chain_y)
            box(GATPOLY, self.x_in_pad, self.chain_y - 65, self.x_gate, self.chain_y + 65)
            landing(self.x_buffer_pad, self.chain_y)
            box(GATPOLY, self.x_buffer_pad, self.chain_y - 65, self.x_buffer_gate, self.chain_y + 65)
        else:
            for x, gate in ((self.x_in_pad, self.x_gate), (self.x_buffer_pad, self.x_buffer_gate)):
                for y in (self.n_top + 300, self.p_bottom - 300):
                    landing(x, y)
                    box(GATPOLY, x, y - 65, gate, y + 65)

        # the source and output columns take their contacts next to the channel only, which keeps their
        # Metal1 short; the starved currents make the extra diffusion resistance negligible
        inners = (role["starve_n"]["inner"], role["starve_p"]["inner"])
        for i, (x, kind, net, low, high) in enumerate(columns):
            if not dummy and (net in inners or net == "out") and high - low > SHORT_COLUMN:
                columns[i] = (x, kind, net, high - SHORT_COLUMN, high) if kind == "n" else (x, kind, net, low, low + SHORT_COLUMN)

        # columns
        tie_n = (self.n_top + 20, self.n_top + 400)
        tie_p = (self.p_bottom - 400, self.p_bottom - 20)
        for x, kind, net, low, high in columns:
            contacts(x, low, high)
            low, high = low - 50, high + 50
            if dummy:
                low, high = (300, tie_n[1]) if kind == "n" else (tie_p[0], rail + 300)
            elif net == "rail":
                low, high = (300, high) if kind == "n" else (low, rail + 300)
            elif net == role["starve_n"]["inner"]:
                high = self.strap_n + 200
            elif net == role["starve_p"]["inner"]:
                low = self.strap_p
            elif net in ("out", "tap") and kind == "n":
                other = next(c for c in columns if c[0] == x and c[1] == "p")
                high = other[4] + 50
            elif net == "tap":
                low = min(low, self.tap_y - 145)
            box(METAL1, x - COLUMN // 2, low, x + COLUMN // 2, high)

        if dummy:
            box(METAL1, self.x_bar - 105, 0, self.x_bar + 105, self.bar_n + 430)
            box(METAL1, self.x_bar - 105, self.bar_p - 130, self.x_bar + 105, rail + 300)
            left = min(x for x, *_ in columns) - COLUMN // 2
            box(METAL1, left, tie_n[0], self.x_tap + COLUMN // 2, tie_n[1])
            box(METAL1, left, tie_p[0], self.x_tap + COLUMN // 2, tie_p[1])
        else:
            box(METAL1, self.x_bar - 105, self.bar_n, self.x_bar + 105, self.bar_n + 430)
            box(METAL1, self.x_bar - 105, self.bar_p - 130, self.x_bar + 105, self.bar_p + 300)
            for bar in (self.bar_n, self.bar_p):
                via(VIA1, self.x_bar, bar + 150)
            for kind, strap in (("n", self.strap_n), ("p", self.strap_p)):
                inner = role["starve_" + kind]["inner"]
                xs = [c[0] for c in columns if c[2] == inner and c[1] == kind]
                box(METAL1, min(xs) - COLUMN // 2, strap, max(xs) + COLUMN // 2, strap + 200)
            y = self.chain_y
            box(METAL1, self.x_in_pad - 150, y - 150, self.x_in_pad + 150, y + 150)
            box(METAL1, self.x_out - COLUMN // 2, y - 150, self.x_buffer_pad + 105, y + 150)
            via(VIA1, self.x_in_pad, y)
            via(VIA1, self.x_out_via, y)
            via(VIA1, self.x_tap, self.tap_y)
            box(METAL2, self.x_tap - 145, self.tap_y - 260, self.x_tap + 145, self.tap_y + 260)

        # through tracks and the chain
        for bar in (self.bar_n, self.bar_p):
            box(METAL2, 0, bar + 50, width, bar + 250)
        y = self.chain_y
        if dummy == "through":
            box(METAL2, 0, y - 100, width, y + 100)
        else:
            box(METAL2, 0, y - 100, self.x_in_pad + 145, y + 100)
        if not dummy:
            box(METAL2, self.x_out_via - 145, y - 100, width, y + 100)
        return cell


def contact_span(finger, bottom):
    if finger < 300:
        center = bottom + snap(finger / 2)
        return center - 80, center + 80
    count = max(1, (finger - 140 + 180) // 340)
    total = count * 160 + (count - 1) * 180
    low = bottom + snap((finger - total) / 2)
    return low, low + total


def stage_roles(devices):
    """The six devices of a stage and its tap buffer by role, checked against the wiring the cell draws."""
    role = {}
    for device in devices:
        kind = device["kind"]
        name = {"vbp": "starve", "vbn": "starve", "in": "switch", "out": "buffer"}.get(device["g"])
        key = f"{name}_{kind}"
        if name is None or key in role:
            raise ValueError(f"{device['name']}: the stage cell has no place for this device")
        ng = device["ng"]
        finger = snap(device["w"] / ng)
        narrow = finger < 300
        gap = 140 if narrow else 110
        length = snap(device["l"])
        role[key] = dict(device, ng=ng, finger=finger, l=length, narrow=narrow, gap=gap,
                         pitch=160 + 2 * gap + length)
    if len(role) != 6:
        raise ValueError("a stage cell needs a starve device, a switch and a buffer device of each kind")
    for kind in "pn":
        rail = "vdd" if kind == "p" else "vss"
        starve, switch, buffer = (role[f"{r}_{kind}"] for r in ("starve", "switch", "buffer"))
        inner = ({starve["d"], starve["s"]} - {rail}).pop()
        if {starve["d"], starve["s"]} != {inner, rail} or {switch["d"], switch["s"]} != {inner, "out"} \
                or {buffer["d"], buffer["s"]} != {"tap", rail}:
            raise ValueError(f"the {kind}mos devices of the stage are not wired as the stage cell draws them")
        if switch["ng"] != 1 or buffer["ng"] != 1:
            raise ValueError("the stage cell draws the switches and the buffer with one finger")
        starve["inner"] = inner
    return role


class Plan:
    """Heights shared by every block of one layout, so that rails and through tracks abut."""

    def __init__(self, blocks):
        self.channel = DEVICE_Y
        self.tracks = max(b.tracks for b in blocks)
        self.rail = max(b.min_rail() for b in blocks)
        self.height = self.rail + 850
        # a block's well reaches its sides above this height, where the stage cells have theirs
        self.well_bottom = min((b.p_bottom - 310 for b in blocks if isinstance(b, StageCell)), default=self.rail - 300)

    def track_y(self, index):
        if index < 0:
            index += self.tracks
        return self.channel + index * TRACK_PITCH + 100


class Row:
    """Blocks side by side; nets shared by blocks that do not abut are joined over Metal3 and Metal4."""

    def __init__(self, name, placed, balance=(), first=(), trim=None, levels=None):
        self.name = name
        self.levels = dict(levels or {})  # net: the channel track whose height its Metal4 run takes
        self.trim = dict(trim or {})  # nm added to the ends of a net's Metal4 run
        self.first = list(first)  # nets whose Metal4 runs take the rails before the others
        self.placed = placed  # (block, {local net: top net}) from left to right
        self.balance = list(balance)  # pairs of nets whose Metal4 runs are drawn equally long

    def draw(self, layout, ports):
        blocks = list({id(b): b for b, _ in self.placed}.values())
        plan = Plan(blocks)
        cells = {id(b): b.draw(layout, plan) for b in blocks}
        top = layout.create_cell(self.name)
        x = 0
        drops, labels = {}, {}
        for block, nets in self.placed:
            top.insert(db.CellInstArray(cells[id(block)].cell_index(), db.Trans(x, 0)))
            for local, (dx, dy) in block.label_points(plan).items():
                labels.setdefault(nets.get(local, local), (x + dx, dy))
            for local, (dx, dy) in block.drop_points(plan).items():
                drops.setdefault(nets.get(local, local), []).append((x + dx, dy))
            x += block.width
        self.width = x
        self.ties(layout, top, plan)
        matched = {n for pair in self.balance for n in pair}
        self.overlay(layout, top, plan, {n: p for n, p in drops.items() if len(p) > 1 or n in matched})
        self.label(layout, top, plan, labels, ports)
        return top

    def ties(self, layout, top, plan):
        shapes = {key: top.shapes(layout.layer(*key)) for key in (ACTIV, PSD, NWELL, CONT)}
        width, rail = self.width, plan.rail
        shapes[ACTIV].insert(db.Box(150, 120, width - 150, 480))
        shapes[PSD].insert(db.Box(100, 50, width - 100, 550))
        shapes[ACTIV].insert(db.Box(150, rail + 120, width - 150, rail + 480))
        shapes[NWELL].insert(db.Box(-150, rail - 300, width + 150, rail + 850))
        x = 250
        while x + 160 <= width - 250:
            shapes[CONT].insert(db.Box(x, 220, x + 160, 380))
            shapes[CONT].insert(db.Box(x, rail + 220, x + 160, rail + 380))
            x += 500

    def overlay(self, layout, top, plan, drops):
        """Metal4 runs over the rails first, where they pass over no signal, then over the channel."""
        shapes = {key: top.shapes(layout.layer(*key)) for key in (VIA2, METAL3, VIA3, METAL4)}
        channel = [plan.track_y(3 * i) + TRACK_PITCH // 2 for i in range(1, 8)]
        channel += [plan.track_y(i) + TRACK_PITCH // 2 for i in range(1, 22) if i % 3]
        heights = [300, plan.rail + 300] + [y for y in channel if y <= plan.rail - 110]
        used = {}
        runs = {net: (min(x for x, _ in points) - 145, max(x for x, _ in points) + 145)
                for net, points in drops.items()}
        # the shorter run of a matched pair goes on as a stub, to the left where there is room
        for a, b in self.balance:
            (a_low, a_high), (b_low, b_high) = runs[a], runs[b]
            extra = (a_high - a_low) - (b_high - b_low)
            short, extra = (b, extra) if extra > 0 else (a, -extra)
            low, high = runs[short]
            runs[short] = (low - extra, high) if low - extra >= 0 else (low, high + extra)
        for net, (left, right) in self.trim.items():
            low, high = runs[net]
            runs[net] = (low - left, high + right)
        for net, level in self.levels.items():
            y = plan.track_y(level) + TRACK_PITCH // 2
            if y not in heights:
                heights.append(y)
            used.setdefault(heights.index(y), []).append(runs[net])
        for net in sorted(drops, key=lambda n: (n not in self.levels, n not in self.first, runs[n][0])):
            points = drops[net]
            low, high = runs[net]
            if net in self.levels:
                index = heights.index(plan.track_y(self.levels[net]) + TRACK_PITCH // 2)
            else:
                index = 0
                while any(not (high + 210 <= a or b + 210 <= low) for a, b in used.get(index, [])):
                    index += 1
                used.setdefault(index, []).append((low, high))
            y4 = heights[index]
            shapes[METAL4].insert(db.Box(low, y4 - 100, high, y4 + 100))
            for x, y in points:
                shapes[VIA2].insert(db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
                shapes[VIA3].insert(db.Box(x - VIA // 2, y4 - VIA // 2, x + VIA // 2, y4 + VIA // 2))
                bottom, upper = min(y, y4) - 145, max(y, y4) + 145
                if upper - bottom < 720:
                    upper = bottom + 720
                shapes[METAL3].insert(db.Box(x - 100, bottom, x + 100, upper))

    def label(self, layout, top, plan, labels, ports):
        for port in ports:
            if port == "vss":
                top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("vss", db.Trans(self.width // 2, 300)))
            elif port == "vdd":
                top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("vdd", db.Trans(self.width // 2, plan.rail + 300)))
            else:
                x, y = labels[port]
                top.shapes(layout.layer(*METAL2_TEXT)).insert(db.Text(port, db.Trans(x, y)))


# cells

def stage_devices(subckts, stage, buffer):
    for name, ports in ((stage, ["in", "out", "vbn", "vbp", "vdd", "vss"]), (buffer, ["in", "out", "vdd", "vss"])):
        if subckts[name]["ports"] != ports:
            raise ValueError(f"{name}: the stage cell is drawn for the ports {' '.join(ports)}")
    devices = flatten(subckts, stage, ["in", "out", "vbn", "vbp", "vdd", "vss"], prefix="stage_")
    devices += flatten(subckts, buffer, ["out", "tap", "vdd", "vss"], prefix="buffer_")
    return devices


def stage_cells(prefix, subckts, stage, buffer):
    devices = stage_devices(subckts, stage, buffer)
    return (StageCell(f"{prefix}_stage_cell", devices), StageCell(f"{prefix}_pass_dummy", devices, "through"),
            StageCell(f"{prefix}_end_dummy", devices, "end"))


def latch_order(devices, first, second):
    """The two nands of a launch latch in one fixed order, so that the line's latch and the detector's copy
    are drawn alike: first drives the stage, second takes its output on input b."""
    order = [(second, "xpa"), (second, "xna"), (second, "xnb"), (second, "xpb"),
             (first, "xpb"), (first, "xpa"), (first, "xnb"), (first, "xna")]
    found = {(d["group"], d["name"][len(d["group"]) + 1:]): d for d in devices}
    if set(found) != set(order):
        raise ValueError(f"launch latch {first}, {second}: not two nand2 gates")
    return [found[key] for key in order]


def grouped(devices, ends=None):
    """Instances ordered for short wires, each with its pmos and nmos together, alternating so that like
    neighbours share a well."""
    groups = {}
    for device in devices:
        groups.setdefault(device["group"], []).append(device)
    names = list(groups)
    width = {n: sum(Mos(d).right + ELEMENT_GAP for d in groups[n]) for n in names}
    nets = {n: {d[t] for d in groups[n] for t in "dgs"} - {"vdd", "vss"} for n in names}

    total = sum(width.values())
    ends = {net: (0 if side == "left" else total) for net, side in (ends or {}).items()}

    def cost(order):
        spans, x = {net: (x, x) for net, x in ends.items()}, 0
        for n in order:
            middle = x + width[n] / 2
            for net in nets[n]:
                low, high = spans.get(net, (middle, middle))
                spans[net] = (min(low, middle), max(high, middle))
            x += width[n]
        return sum(high - low for low, high in spans.values())

    # move single instances while that shortens the total span
    best = cost(names)
    improved = True
    while improved:
        improved = False
        for n in list(names):
            for place in range(len(names)):
                trial = [m for m in names if m != n]
                trial.insert(place, n)
                value = cost(trial)
                if value < best - 1:
                    names, best, improved = trial, value, True
    ordered = []
    for i, n in enumerate(names):
        first = "p" if i % 2 == 0 else "n"
        ordered += [d for d in groups[n] if d["kind"] == first] + [d for d in groups[n] if d["kind"] != first]
    return ordered


def chain(subckts, name, stage, buffer):
    """(instance names, {in, out, tap}) of each stage of name in the order of the file, with the buffer on its output."""
    lines = [[w for w in words if "=" not in w] for words in subckts[name]["lines"]]
    buffers = {w[1]: (w[0], w[2]) for w in lines if w[-1] == buffer}
    found = []
    for words in lines:
        if words[-1] == stage:
            if words[2] not in buffers:
                raise ValueError(f"{name}: stage {words[0]} has no tap buffer on {words[2]}")
            instance, tap = buffers[words[2]]
            found.append(({words[0], instance}, {"in": words[1], "out": words[2], "tap": tap}))
    return found


def delay_line(subckts):
    """Clock gates and the set and reset gates, then the launch latch, whose output leaves on the chain's
    height, then a dummy stage that passes it on to stage 0. The load stage and a dummy end the row."""
    name = "delay_line"
    ports = subckts[name]["ports"]
    devices = flatten(subckts, name, ports)
    stages = chain(subckts, name, "delay_line_stage", "delay_line_buffer")
    line = set().union(*(instances for instances, _ in stages))
    stage, passing, end = stage_cells(name, subckts, "delay_line_stage", "delay_line_buffer")
    source = stages[0][1]["in"]
    latch = latch_order([d for d in devices if d["group"] in ("xlatch_q", "xlatch_qb")], "xlatch_q", "xlatch_qb")
    logic = [d for d in devices if d["group"] not in line and d not in latch]
    joins = {"set_n": "right", "reset_n": "right"}
    control = Block("delay_line_control", grouped(logic, joins), drops=joins)
    launch = Block("delay_line_latch", latch, drops={net: "left" for net in joins}, pinned={source: stage.chain_y})
    placed = [(control, {}), (launch, {}), (passing, {"in": source})]
    placed += [(stage, nets) for _, nets in stages] + [(end, {"in": stages[-1][1]["out"]})]
    return Row(name, placed), ports


# track length added at the left and right end (nm) to bring matched pairs to equal extracted loads; these
# were set from the extraction and must be set again after any change to the sense block
TRIM_SENSE = {"sa_a": (800, 0), "reset": (2000, 0), "data_n": (0, 600)}
TRIM_ROW = {"copy_a": (4000, 0)}


def mirrored(devices):
    return [dict(d, mirror=True) for d in reversed(devices)]


def strongarm(found, prefix):
    """The two halves of a strongarm from the input device inwards to the cross-coupled pair. The two-finger
    tail is drawn as one finger in each half, which LVS merges back."""
    tail = found[prefix + "xtail"]
    if tail["ng"] != 2:
        raise ValueError(f"{tail['name']}: the strongarm is drawn with one tail finger in each half")
    halves = [dict(tail, name=tail["name"] + side, w=tail["w"] / 2, ng=1) for side in ("_a", "_b")]
    left = [found[prefix + "xm1"], halves[0]] + [found[prefix + n] for n in ("xrp", "xra", "xn1", "xp1")]
    right = [found[prefix + "xm2"], halves[1]] + [found[prefix + n] for n in ("xrq", "xrb", "xn2", "xp2")]
    return left, right


def side_load(found, prefix):
    """From the inverter inwards past the devices on the loaded node to the far inverter."""
    return [found[prefix + n] for n in ("xinv_xn", "xinv_xp", "xpass_n", "xpass_p", "xfar_xp", "xfar_xn")]


def clock_load(found, prefix):
    return [found[prefix + n] for n in ("xtail", "xra", "xrb", "xrp", "xrq")]


def tap_load(found, opening, closing, gate):
    """The two receivers and the enable gate on one tap, with the tap's six gates faced in pairs."""
    def pick(prefix, *names, mirror=()):
        return [dict(found[prefix + n], mirror=n in mirror) for n in names]

    return pick(opening, "xn", "xp") + pick(opening, "xrx_p", "xrx_n", mirror=["xrx_p"]) \
        + pick(closing, "xrx_n", "xrx_p", mirror=["xrx_n"]) + pick(gate, "xpa", "xna", mirror=["xpa"]) \
        + pick(gate, "xnb", "xpb") + pick(closing, "xp", "xn")


def renamed(devices, old, new):
    return [dict(d, **{t: new for t in "dgs" if d[t] == old}) for d in devices]


def phase_detector(subckts):
    """The replica stages sit between the launch latch, which feeds them, and the clock driver on their tap.
    The launch latch, the dummy and the lead and next stages are drawn as the line's latch, its first dummy
    and stages 0 and 1. The sense amplifier follows, mirrored about its cross-coupled pair with its side
    loads, true and complement gates and their loads and the two halves of the output latch, then the copy
    strongarm and the data driver on tap32."""
    name = "phase_detector"
    ports = subckts[name]["ports"]
    devices = flatten(subckts, name, ports)
    stages = chain(subckts, name, "phase_detector_stage", "phase_detector_buffer")
    replica = set().union(*(instances for instances, _ in stages))
    stage, passing, end = stage_cells(name, subckts, "phase_detector_stage", "phase_detector_buffer")
    source = stages[0][1]["in"]
    tap = stages[0][1]["tap"]
    latch = latch_order([d for d in devices if d["group"] in ("xlatch", "xlatch_load")], "xlatch", "xlatch_load")
    logic = [d for d in devices if d["group"] in ("xgate", "xgate_inv", "xset", "xreset_load")]
    joins = {"set_n": "right", "en": "right"}
    control = Block("phase_detector_control", grouped(logic, joins), drops=joins)
    launch = Block("phase_detector_latch", latch, drops={"set_n": "left"}, pinned={source: stage.chain_y})

    found = {d["name"]: d for d in devices}
    by_group = {}
    for device in devices:
        by_group.setdefault(device["group"], []).append(device)

    def groups(*names):
        return [d for n in names for d in by_group[n]]

    # clock driver on the replica tap
    ends = {tap: "left", "en": "right", "clk": "right"}
    clock = Block("phase_detector_clock", tap_load(found, "xopen_receiver_", "xclose_receiver_", "xck1_")
                  + grouped(groups("xck2", "xck_load", "xck3", "xck4", "xck_input"), {"ck1_n": "left", "clk": "right"}),
                  drops=ends, clear=[tap])

    # sense amplifier, mirrored about its cross-coupled pair
    # copy_a reaches its true and complement gates at the two ends over Metal4, and copy_b reaches its side load,
    # split in the same way, so that the two copy outputs are routed alike
    copy_load = side_load(found, "xcopy_b_load_")
    true_gate = renamed(copy_load[2:4], "copy_b", "copy_b_true") \
        + renamed([found[n] for n in ("xpass_p", "xpass_n")], "copy_a", "copy_a_true")
    complement_gate = renamed(copy_load[:2], "copy_b", "copy_b_complement") \
        + renamed([found[n] for n in ("xcomp1_xp", "xcomp1_xn")], "copy_a", "copy_a_complement")
    sense_left, sense_right = strongarm(found, "xsa_")

    # the output latch is split, its set gate at the end of the true side and its reset gate at the end of the
    # complement side, each next to the side load that drives it
    set_gate = [found["xhold_n_" + n] for n in ("xpb", "xnb", "xpa", "xna")]
    reset_gate = [found["xout_" + n] for n in ("xp", "xn")] \
        + [found["xhold_" + n] for n in ("xpc", "xnc", "xpb", "xnb", "xpa", "xna")]
    left = copy_load[4:] + set_gate + side_load(found, "xsa_a_") + true_gate + [found["xtrue_xp"], found["xtrue_xn"]] \
        + clock_load(found, "xdata_load_") + sense_left
    right = reset_gate + side_load(found, "xsa_b_") + complement_gate + [found["xcomp2_xp"], found["xcomp2_xn"]] \
        + clock_load(found, "xdata_n_load_") + sense_right
    pairs = [("data", "data_n"), ("sa_a", "sa_b"), ("xsa_p", "xsa_q"), ("pass", "comp_n"), ("set", "reset"),
             ("copy_a_true", "copy_a_complement"), ("copy_b_true", "copy_b_complement"), ("xsa_a_far", "xsa_b_far"),
             ("xsa_a_far_n", "xsa_b_far_n")]
    drops = {"clk": "middle", "copy_a_true": "left", "copy_a_complement": "right", "copy_b_true": "left",
             "copy_b_complement": "right"}
    amplifier = Block("phase_detector_sense", left + mirrored(right), drops=drops, pairs=pairs,
                      fixed={"hold_n": 0, "early_int": 1}, trim=TRIM_SENSE)

    # copy strongarm, clocked by the data driver
    copy_left, copy_right = strongarm(found, "xcopy_")
    drops = {"copy_a": "left", "copy_b": "left", "dt": "right"}
    copy = Block("phase_detector_copy", copy_left + mirrored(copy_right), drops=drops,
                 pairs=[("copy_a", "copy_b"), ("xcopy_p", "xcopy_q")])
    ends = {"dt": "left", "en": "right"}
    data = Block("phase_detector_data", grouped(groups("xdt_load", "xdt2"), {"dt": "left"})
                 + mirrored(tap_load(found, "xdata_open_receiver_", "xdata_close_receiver_", "xdt1_")), drops=ends,
                 clear=["tap32"])

    blocks = [control, launch, clock, amplifier, copy, data]
    drawn = {d["name"] for block in blocks for element in block.elements for d in [element.source]}
    missing = [d["name"] for d in devices if d["group"] not in replica and d["name"] not in drawn
               and d["name"] not in (found["xsa_xtail"]["name"], found["xcopy_xtail"]["name"])]
    if missing:
        raise ValueError(f"{name}: no place for {', '.join(missing)}")

    placed = [(control, {}), (launch, {}), (passing, {"in": source})]
    placed += [(stage, nets) for _, nets in stages] + [(end, {"in": stages[-1][1]["out"]})]
    joined = {local: local.rsplit("_", 1)[0] for local in amplifier.drops if local.startswith("copy_")}
    placed += [(clock, {}), (amplifier, joined), (copy, {}), (data, {})]
    return Row(name, placed, first=["clk"], levels={"copy_a": 3, "copy_b": 6, "rclk": 4},
               balance=[("copy_a", "copy_b")], trim=TRIM_ROW), ports


def build(names, out):
    subckts = {}
    for path in ("circuit/delay_line.spice", "circuit/phase_detector.spice"):
        subckts.update(read_subckts(ROOT / path))
    out.mkdir(parents=True, exist_ok=True)
    rows = {}
    for name in names:
        row, ports = {"delay_line": delay_line, "phase_detector": phase_detector}[name](subckts)
        layout = db.Layout()
        layout.dbu = 0.001
        row.draw(layout, ports)
        layout.write(str(out / f"{name}.gds"))
        print(f"{name}: {row.width / 1000:.2f} um wide, written to {out / (name + '.gds')}")
        rows[name] = row
    return rows


def strip_wire_loads(names, folder):
    """Copies of the schematics without their estimated wire loads, which extraction replaces."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        lines = (ROOT / "circuit" / f"{name}.spice").read_text().splitlines(keepends=True)
        kept = [line for line in lines if not re.match(r"^\s*x\S*\s.*\bcparasitic\b", line, re.I)]
        (folder / f"{name}.spice").write_text("".join(kept))


def save_image(gds, path, left, right):
    """A picture of part of the row, from left to right in um, over the full height."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    colors = [(NWELL, 0xa0d0a0, 5), (ACTIV, 0x30a030, 1), (PSD, 0xd0b000, 9), (GATPOLY, 0xd02020, 1),
              (CONT, 0x000000, 1), (METAL1, 0x2050ff, 1), (VIA1, 0x000060, 1), (METAL2, 0xb030d0, 1),
              (VIA2, 0x400040, 1), (METAL3, 0x10b0b0, 1), (VIA3, 0x004040, 1), (METAL4, 0xff8000, 1)]
    for (layer, datatype), color, pattern in colors:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = properties.frame_color = color
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = box.height() + 1.0
    pixels = 2000
    view.zoom_box(db.DBox(left, box.bottom - 0.5, right, box.bottom - 0.5 + height))
    view.save_image(str(path), pixels, int(pixels * height / (right - left)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*", default=["delay_line", "phase_detector"])
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    parser.add_argument("--schematics", help="also write the schematics without cparasitic lines here, for LVS")
    parser.add_argument("--image", help="also draw the start of the line (launch latch, dummy, stages 0 and 1) to this PNG")
    args = parser.parse_args()
    rows = build(args.cells, Path(args.out))
    if args.schematics:
        strip_wire_loads(args.cells, Path(args.schematics))
    if args.image:
        starts = [0]
        for block, _ in rows["delay_line"].placed:
            starts.append(starts[-1] + block.width)
        save_image(Path(args.out) / "delay_line.gds", Path(args.image), starts[1] / 1000, starts[5] / 1000)


if __name__ == "__main__":
    sys.exit(main())
