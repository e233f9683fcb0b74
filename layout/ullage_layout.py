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
HEAD_MARGIN = 700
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

    def __init__(self, name, devices, fixed=None, drops=None, pinned=None, pairs=(), trim=None, clear=(), axis=None,
                 raised=None, links=None, margin=MARGIN):
        self.name = name
        self.margin = margin
        self.elements = [Mos(d) for d in devices]
        self.fixed = dict(fixed or {})
        self.drops = dict(drops or {})
        self.pinned = dict(pinned or {})
        self.pairs = list(pairs)
        self.trim = dict(trim or {})
        self.clear = list(clear)
        self.axis = axis  # (elements left of the mirror axis, elements that mirror on each side), or None
        self.raised = dict(raised or {})  # net: its track, with an overlapping partner on the track above
        self.links = dict(links or {})  # device: (net, second net that its column of net also joins)
        self.place()
        self.route()

    def place(self):
        x, previous = self.margin, None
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
            link = self.links.get(element.source["name"])
            for x, net, low, high in element.terminals():
                found.append((x0 + x, net, low, high))
                if link and net == link[0]:
                    found.append((x0 + x, link[1], low, high))
        return found

    def route(self):
        spans = {}
        for x, net, _, _ in self.columns():
            if net in ("vdd", "vss"):
                continue
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        if self.axis is not None:
            self.mirror_spans(spans)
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
            used.setdefault(-1 - index, []).append((*self.segments[net], net))
        # a pinned track leaves the block on the right at the height of the chain it feeds
        for net, y in self.pinned.items():
            for index in range(64):
                if abs(DEVICE_Y + index * TRACK_PITCH + 100 - y) < 2 * TRACK_PITCH:
                    used.setdefault(index, []).append((*self.segments[net], net))

        # guards keep nets off a track but may share it with other guards
        guards = {}

        def overlaps(entries, span, ignore=()):
            low, high = span
            return any(not (high + 210 <= a or b + 210 <= low) for a, b, net in entries if net not in ignore)

        def open_(index, span, ignore=()):
            return index >= 0 and not overlaps(used.get(index, []), span, ignore)

        def free(index, span):
            return open_(index, span) and not overlaps(guards.get(index, []), span)

        def take(index, net):
            self.track[net] = index
            used.setdefault(index, []).append((*self.segments[net], net))

        def guard(index, span):
            guards.setdefault(index, []).append((*span, None))

        # the two nets of a mirrored pair take one track, or two neighbouring ones where they overlap; these
        # keep the tracks either side clear along their span, so that both nets have the same neighbours
        partner = {}
        for a, b in self.pairs:
            partner[a], partner[b] = b, a
        # raised nets take the tracks given; an overlapping pair's guards may lie on the nets that its own
        # nets are linked to, which are the same two signals
        base = {joined: net for net, joined in self.links.values()}
        for net, index in self.raised.items():
            other = partner.get(net)
            if other is None or self.segments[net][1] + 210 <= self.segments[other][0] \
                    or self.segments[other][1] + 210 <= self.segments[net][0]:
                if not all(free(index, self.segments[n]) for n in (net, other) if n):
                    raise ValueError(f"{self.name}: {net} cannot take track {index}")
                for n in (net, other):
                    if n:
                        take(index, n)
                continue
            kin = {net, other, base.get(net), base.get(other)}
            union = (min(self.segments[net][0], self.segments[other][0]),
                     max(self.segments[net][1], self.segments[other][1]))
            if not (free(index, self.segments[net]) and free(index + 1, self.segments[other])
                    and (index == 0 or open_(index - 1, union, kin)) and open_(index + 2, union, kin)):
                raise ValueError(f"{self.name}: {net} and {other} cannot take tracks {index} and {index + 1}")
            take(index, net)
            take(index + 1, other)
            for position in (index - 1, index + 2):
                guard(position, union)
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
                while not (free(index, span) and (not alone or open_(index + 1, span)
                                                  and (index == 0 or open_(index - 1, span)))):
                    index += 1
                take(index, net)
                if alone:
                    for position in (index - 1, index + 1):
                        guard(position, span)
                continue
            (a, b), (c, d) = span, self.segments[other]
            union = (min(a, c), max(b, d))
            if b + 210 <= c or d + 210 <= a:
                # a clear pair keeps the tracks either side of both nets free
                alone = net in self.clear or other in self.clear
                while not (free(index, span) and free(index, (c, d)) and (
                        not alone or all(open_(index + 1, s) and (index == 0 or open_(index - 1, s))
                                         for s in (span, (c, d))))):
                    index += 1
                take(index, net)
                take(index, other)
                if alone:
                    for position in (index - 1, index + 1):
                        guard(position, span)
                        guard(position, (c, d))
                continue
            while not (free(index, span) and free(index + 1, (c, d)) and open_(index + 2, union)
                       and (index == 0 or open_(index - 1, union))):
                index += 1
            take(index, net)
            take(index + 1, other)
            for position in (index - 1, index + 2):
                guard(position, union)

        # fixed tracks sit two clear tracks above the packed ones
        self.tracks = max((i for i in self.track.values() if i >= 0), default=-1) + 1 \
            + (max(self.fixed.values()) + 3 if self.fixed else 0)

    def mirror_spans(self, spans):
        """Check that the two halves mirror, then give each net of a pair the mirror image of its partner's span
        as well, so that a pair whose loads do not mirror still runs two mirrored tracks."""
        middle, count = self.axis
        double = self.offsets[middle - 1] + self.elements[middle - 1].right - 150 + self.offsets[middle]
        for k in range(count):
            i, j = middle - 1 - k, middle + k
            a, b = self.elements[i], self.elements[j]
            mine = sorted(self.offsets[i] + x for x, *_ in a.terminals())
            theirs = sorted(double - self.offsets[j] - x for x, *_ in b.terminals())
            if a.kind != b.kind or a.mirror == b.mirror or mine != theirs:
                raise ValueError(f"{self.name}: {a.source['name']} and {b.source['name']} do not mirror")
        extended = {}
        for a, b in self.pairs:
            for net, other in ((a, b), (b, a)):
                low, high = spans[net]
                other_low, other_high = spans[other]
                extended[net] = (min(low, double - other_high), max(high, double - other_low))
        spans.update(extended)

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

    def __init__(self, name, placed, trim=None, levels=None, flipped=()):
        self.name = name
        self.levels = dict(levels or {})  # net: the channel track whose height its Metal4 run takes, or a rail
        self.trim = dict(trim or {})  # nm added to the ends of a net's Metal4 run
        self.placed = placed  # (block, {local net: top net}) from left to right
        self.flipped = set(flipped)  # places whose block is drawn mirrored left to right

    def draw(self, layout, ports):
        blocks = list({id(b): b for b, _ in self.placed}.values())
        plan = Plan(blocks)
        cells = {id(b): b.draw(layout, plan) for b in blocks}
        top = layout.create_cell(self.name)
        x = 0
        drops, labels = {}, {}
        for place, (block, nets) in enumerate(self.placed):
            flip = place in self.flipped
            trans = db.Trans(db.Trans.M90, x + block.width, 0) if flip else db.Trans(x, 0)
            top.insert(db.CellInstArray(cells[id(block)].cell_index(), trans))

            def at(dx):
                return x + block.width - dx if flip else x + dx

            for local, (dx, dy) in block.label_points(plan).items():
                labels.setdefault(nets.get(local, local), (at(dx), dy))
            for local, (dx, dy) in block.drop_points(plan).items():
                drops.setdefault(nets.get(local, local), []).append((at(dx), dy))
            x += block.width
        self.width = x
        self.ties(layout, top, plan)
        self.overlay(layout, top, plan, {n: p for n, p in drops.items() if len(p) > 1})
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
        for net, (left, right) in self.trim.items():
            low, high = runs[net]
            runs[net] = (low - left, high + right)
        def level_y(level):
            return {"vss": heights[0], "vdd": heights[1]}.get(level) or plan.track_y(level) + TRACK_PITCH // 2

        for net, level in self.levels.items():
            y = level_y(level)
            if y not in heights:
                heights.append(y)
            used.setdefault(heights.index(y), []).append(runs[net])
        for net in sorted(drops, key=lambda n: (n not in self.levels, runs[n][0])):
            points = drops[net]
            low, high = runs[net]
            if net in self.levels:
                index = heights.index(level_y(self.levels[net]))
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


REPLICA = "xreplica_"


# the set and reset joins of both heads take the same heights, over the rails
HEAD_LEVELS = {"set_n": "vss", "reset_n": "vdd", "replica_set_n": "vss", "replica_reset_n": "vdd"}


def head_blocks(prefix, control, latch, source, cell):
    """The clock and launch gates of one head of the line, and its launch latch, whose output leaves on the
    chain's height."""
    joins = {prefix + "set_n": "right", prefix + "reset_n": "right"}
    # the wider margin keeps the first pmos implant clear of the end dummy's, which reaches past its side
    return (Block(f"delay_line_{prefix}control", control, drops=joins, margin=HEAD_MARGIN),
            Block(f"delay_line_{prefix}latch", latch, drops={net: "left" for net in joins}, pinned={source: cell.chain_y}))


def delay_line(subckts):
    """The line's head, its 32 stages, the load stage and an end dummy, then the replica's head drawn mirrored,
    so that the two end dummies abut and rclk leaves next to tap32. Each head holds the clock gates and the set
    and reset gates, then the launch latch, then a dummy stage that passes the latch output to its lead-in. The
    replica's devices are placed in the order found for the line's, so that both heads have one placement, and
    its bias bars join the line's where the end dummies meet."""
    name = "delay_line"
    ports = subckts[name]["ports"]
    devices = flatten(subckts, name, ports)
    stages = chain(subckts, name, "delay_line_stage", "delay_line_buffer")
    in_stage = set().union(*(instances for instances, _ in stages))
    stage, passing, end = stage_cells(name, subckts, "delay_line_stage", "delay_line_buffer")
    replica_stages = [s for s in stages if all(i.startswith(REPLICA) for i in s[0])]
    line_stages = [s for s in stages if s not in replica_stages]
    own = [d for d in devices if not d["group"].startswith(REPLICA)]
    copies = {d["name"]: d for d in devices if d["group"].startswith(REPLICA)}

    latch = latch_order([d for d in own if d["group"] in ("xlatch_q", "xlatch_qb")], "xlatch_q", "xlatch_qb")
    control = grouped([d for d in own if d["group"] not in in_stage and d not in latch],
                      {"set_n": "right", "reset_n": "right"})
    try:
        replica = [copies.pop(REPLICA + d["name"][1:]) for d in control + latch]
    except KeyError as missing:
        raise ValueError(f"{name}: the replica head has no copy of {missing}") from None
    stray = sorted(n for n, d in copies.items() if d["group"] not in in_stage)
    if stray:
        raise ValueError(f"{name}: replica devices without a place in the line's head: {', '.join(stray)}")

    heads = []
    for prefix, gates, latches, chained in (("", control, latch, line_stages),
                                            ("replica_", replica[:len(control)], replica[len(control):], replica_stages)):
        source = chained[0][1]["in"]
        control_block, latch_block = head_blocks(prefix, gates, latches, source, stage)
        heads.append([(control_block, {}), (latch_block, {}), (passing, {"in": source})]
                     + [(stage, nets) for _, nets in chained] + [(end, {"in": chained[-1][1]["out"]})])
    line, replica_head = heads
    placed = line + replica_head[::-1]
    return Row(name, placed, levels=HEAD_LEVELS, flipped=range(len(line), len(placed))), ports


# track length added at the left and right end (nm) to bring matched pairs to equal extracted loads; these
# were set from the extraction and must be set again after any change to the sense block
TRIM_SENSE = {"sa_b_x": (10000, 0), "clk": (900, 0), "early": (0, 3000)}

TRIM_ROW = {"reset": (3500, 0)}


def mirrored(devices):
    return [dict(d, mirror=not d.get("mirror", False)) for d in reversed(devices)]


def halves(device):
    """A two-finger device as one finger in each half of a mirrored block, which LVS merges back."""
    if device["ng"] != 2:
        raise ValueError(f"{device['name']}: drawn with one finger in each half of the block")
    return [dict(device, name=device["name"] + side, w=device["w"] / 2, ng=1) for side in ("_a", "_b")]


def strongarm(found, prefix, load):
    """The two halves of a strongarm, outa's and outb's, from the input device inwards to the cross-coupled
    pair, each behind half of the dummy clock load."""
    tail, dummy = halves(found[prefix + "xtail"]), halves(found[load + "xtail"])
    outa = [found[load + "xrp"], found[load + "xra"], dummy[0], found[prefix + "xm1"], tail[0]] \
        + [found[prefix + n] for n in ("xrp", "xra", "xn1", "xp1")]
    outb = [found[load + "xrq"], found[load + "xrb"], dummy[1], found[prefix + "xm2"], tail[1]] \
        + [found[prefix + n] for n in ("xrq", "xrb", "xn2", "xp2")]
    return outa, outb


def side_load(found, prefix):
    """From the far inverter inwards past the devices on the loaded node to the inverter."""
    return [found[prefix + n] for n in ("xfar_xn", "xfar_xp", "xpass_p", "xpass_n", "xinv_xp", "xinv_xn")]


def enable_gate(found, gate):
    """The enable gate on one tap, from the outer end inwards, with its tap input outermost."""
    def pick(*names, mirror=()):
        return [dict(found[gate + n], mirror=n in mirror) for n in names]

    return pick("xpa", "xna", mirror=["xpa"]) + pick("xnb", "xpb", mirror=["xnb"])


def tap_drivers(found, clock, ramp):
    return [found[clock + n] for n in ("xn", "xp")] + [found[ramp + n] for n in ("xp", "xn")]


def renamed(devices, old, new):
    return [dict(d, **{t: new for t in "dgs" if d[t] == old}) for d in devices]


def mirror_pairs(left, right):
    """The pairs of nets that two device lists, matched one for one, put on mirrored terminals."""
    partner = {}
    for a, b in zip(left, right, strict=True):
        if a["kind"] != b["kind"] or a["w"] != b["w"] or a["l"] != b["l"]:
            raise ValueError(f"{a['name']} and {b['name']} are not alike")
        for t in "dgs":
            x, y = a[t], b[t]
            if x != y and (partner.setdefault(x, y) != y or partner.setdefault(y, x) != x):
                raise ValueError(f"{a['name']} and {b['name']} do not match net for net")
    return sorted({tuple(sorted(pair)) for pair in partner.items()})


def phase_detector(subckts):
    """The sense block, mirrored about the strongarm's cross-coupled pair. From each end inwards it holds the
    enable gate, one gate of the output latch, the clock and ramp inverters, the side load and one half of the
    strongarm behind half of the dummy clock load. The replica clock's side is on the left and the tap32 side
    on the right."""
    name = "phase_detector"
    ports = subckts[name]["ports"]
    devices = flatten(subckts, name, ports)
    tap = "rclk"
    found = {d["name"]: d for d in devices}

    # the cross-coupled gates take the far output from a short pair of tracks of their own, joined at that
    # output's innermost drain, so that only this short pair has to be stacked
    outa, outb = strongarm(found, "xsa_", "xdt_load_")
    outa = outa[:-2] + renamed(outa[-2:], "sa_b", "sa_b_x")
    outb = outb[:-2] + renamed(outb[-2:], "sa_a", "sa_a_x")
    links = {found["xsa_xp2"]["name"]: ("sa_b", "sa_b_x"), found["xsa_xp1"]["name"]: ("sa_a", "sa_a_x")}

    # each enable gate takes en from Metal4 over its own drop, so that no en track crosses the amplifier
    reference_load = renamed(enable_gate(found, "xck1_"), "en", "en_" + tap)
    data_load = renamed(enable_gate(found, "xdt1_"), "en", "en_tap32")
    reference = tap_drivers(found, "xck2_", "xck_ramp_") + side_load(found, "xsa_b_") + outb
    data = tap_drivers(found, "xdt2_", "xdt_ramp_") + side_load(found, "xsa_a_") + outa

    # the enable gates take the two ends, where rclk and tap32 enter. The output latch is split
    # inside them, its reset gate on the left and its set gate with the output inverter on the right, which are
    # both six devices wide, so that the enable outputs cross equal widths. Set and reset reach the two gates,
    # and the gates cross-couple, over Metal4
    reset_gate = [found["xhold_" + n] for n in ("xpc", "xnc", "xpb", "xnb", "xpa", "xna")]
    reset_gate = renamed(reset_gate, "reset", "reset_hold")
    set_gate = [found["xout_" + n] for n in ("xp", "xn")] \
        + [found["xhold_n_" + n] for n in ("xpb", "xnb", "xpa", "xna")]
    for old, new in (("hold_n", "hold_n_set"), ("early_int", "early_int_set"), ("set", "set_hold")):
        set_gate = renamed(set_gate, old, new)
    left = reference_load + reset_gate + reference
    right = data_load + set_gate + data
    drops = {tap: "left", "tap32": "right", "en_" + tap: "left", "en_tap32": "right", "reset": "left", "set": "right",
             "reset_hold": "right", "set_hold": "left", "hold_n": "left", "early_int": "left", "hold_n_set": "right",
             "early_int_set": "right"}

    # the two overlapping pairs, clk and dt and the cross-coupled tracks, go to the bottom and the top, with the
    # nets that set the offset between them, so that both nets of every pair see the same neighbours
    raised = {"clk": 0, "xsa_tail": 3, "xsa_q": 4, "ck1_n": 5, "ref_ramp": 6, "sa_b": 8, "sa_b_x": 9}
    # the tap tracks run above the gate contacts of their own devices, clear of the receiver outputs below. The
    # latch output runs under dt1_n at the height of the reset gate's internal node under ck1_n, so that dt1_n
    # takes the same load from a quiet net, with no trim beside tap32
    raised.update({tap: 3, "early": 3})
    pairs = mirror_pairs(reference_load + reference, data_load + data)
    sense = Block("phase_detector_sense", left + mirrored(right), drops=drops, pairs=pairs, clear=[tap, "tap32"],
                  trim=TRIM_SENSE, axis=(len(left), len(left)), raised=raised, links=links)

    drawn = {element.source["name"] for element in sense.elements}
    split = {found[n]["name"] + side for n in ("xsa_xtail", "xdt_load_xtail") for side in ("_a", "_b")}
    missing = [d["name"] for d in devices if d["name"] not in drawn and not {d["name"] + "_a", d["name"] + "_b"} <= split]
    if missing:
        raise ValueError(f"{name}: no place for {', '.join(missing)}")

    placed = [(sense, {"en_" + tap: "en", "en_tap32": "en", "hold_n_set": "hold_n", "early_int_set": "early_int",
                       "reset_hold": "reset", "set_hold": "set"})]
    # hold_n and early_int cross the block midway between the two nets of a stacked pair
    levels = {"hold_n": 9, "early_int": 0, "reset": 3, "set": 3}
    return Row(name, placed, levels=levels, trim=TRIM_ROW), ports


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
