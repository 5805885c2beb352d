"""Drawn chirp core on SKY130: divider, injection driver, capacitor bank and ring oscillator."""

import os

import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "hvtp": (78, 44), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# cut size, cut space, and the square pads that a lone cut gets below and above
CUT = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17),
    "via2": (0.20, 0.20), "via3": (0.20, 0.20),
}
STACK = [("li", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
PAD = {"li": 0.35, "met1": 0.32, "met2": 0.37, "met3": 0.50, "met4": 0.50}

DEVICE = {
    "nfet_01v8": ("n", None), "nfet_01v8_lvt": ("n", "lvtn"),
    "pfet_01v8": ("p", None), "pfet_01v8_hvt": ("p", "hvtp"), "pfet_01v8_lvt": ("p", "lvtn"),
}

GRID = 0.005
END = 0.48          # single-finger source and drain length, clears a gate stub beside a drain stub
INNER = 0.28        # shared diffusion between fingers
STUB = 0.26         # met1 stub width, encloses a via by 0.055
GATE_GAP = 0.20     # poly contact to n diffusion
GATE_GAP_P = 0.235  # poly contact to p diffusion, whose psdm must clear the contact too


def gate_gap(device):
    return GATE_GAP if DEVICE[device][0] == "n" else GATE_GAP_P


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYER[layer])
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(index).insert(shape)
    return shape


def cuts(cell, cut, x1, y1, x2, y2):
    """Fill a rectangle with as many cuts as fit, centred; one cut at least."""
    size, space = CUT[cut]
    count_x = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
    start_x = snap((x1 + x2) / 2 - ((count_x - 1) * (size + space) + size) / 2)
    start_y = snap((y1 + y2) / 2 - ((count_y - 1) * (size + space) + size) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            box(cell, cut, x, y, x + size, y + size)
    return count_x * count_y


def via_stack(cell, x, y, bottom, top, pad=None):
    """Cuts and square pads from layer bottom up to layer top, centred on (x, y)."""
    names = [level[0] for level in STACK] + ["met4"]
    first, last = names.index(bottom), names.index(top)
    for lower, cut, upper in STACK[first:last]:
        size = CUT[cut][0]
        box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for layer in (lower, upper):
            half = (pad or PAD[layer]) / 2 if layer != "li" else PAD[layer] / 2
            if layer == "li":
                box(cell, "li", x - 0.085, y - half, x + 0.085, y + half)
            else:
                box(cell, layer, x - half, y - half, x + half, y + half)


def strap(cell, bottom, top, x1, y1, x2, y2):
    """Two overlapping plates joined by an array of cuts, layer by layer."""
    names = [level[0] for level in STACK] + ["met4"]
    first, last = names.index(bottom), names.index(top)
    for lower, cut, upper in STACK[first:last]:
        box(cell, lower, x1, y1, x2, y2)
        box(cell, upper, x1, y1, x2, y2)
        margin = 0.09 if cut in ("via", "mcon") else 0.1
        cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin)


def label(cell, layer, x1, y1, x2, y2, text):
    """Port label and pin shape on metal, in the cell given (the top cell)."""
    layout = cell.layout()
    shape = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    cell.shapes(layout.layer(*PIN[layer])).insert(shape)
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(shape.center().x, shape.center().y)))


class Mos:
    """Geometry of a drawn transistor: met1 of each source/drain strip and of the gate, in um."""

    def __init__(self):
        self.sd = []
        self.gate = None
        self.diff = None
        self.gates_x = []
        self.extent = None


def mos(cell, x, y, device, w, l=0.15, fingers=1, gate="top", end=None):
    """A MOS with its lower-left diffusion corner at (x, y) and gates running in y.

    Each finger is w / fingers wide. A single finger gets its gate contact as a pad
    on the gate side and source/drain strips of length end (0.48 by default). Several
    fingers get a poly bar with a met1 strip along the gate side, and shared strips
    of 0.28 um. Junctions: single finger ad = as = end * w, pd = ps = 2 (w + end).
    """
    polarity, threshold = DEVICE[device]
    finger_w = snap(w / fingers)
    if end is None:
        end = END if fingers == 1 else 0.29
    result = Mos()

    length = 2 * end + fingers * l + (fingers - 1) * INNER
    result.diff = box(cell, "diff", x, y, x + length, y + finger_w)
    top = y + finger_w

    # implants and wells
    implant = "nsdm" if polarity == "n" else "psdm"
    box(cell, implant, x - 0.125, y - 0.125, x + length + 0.125, top + 0.125)
    if polarity == "p":
        box(cell, "nwell", x - 0.18, y - 0.18, x + length + 0.18, top + 0.18)
    if threshold:
        box(cell, threshold, x - 0.18, y - 0.18, x + length + 0.18, top + 0.18)

    # source and drain strips
    edges = [x]
    position = x + end
    for finger in range(fingers):
        result.gates_x.append(position + l / 2)
        position += l
        edges.append(position)
        position += INNER if finger < fingers - 1 else end
    for index in range(fingers + 1):
        if index == 0:
            centre = x + end - 0.055 - 0.085 if fingers > 1 else x + 0.06 + 0.085
        elif index == fingers:
            centre = edges[-1] + 0.055 + 0.085 if fingers > 1 else x + length - 0.06 - 0.085
        else:
            centre = edges[index] + INNER / 2
        low, high = y + 0.06, top - 0.06
        cuts(cell, "licon", centre - 0.085, low, centre + 0.085, high)
        count = int((high - low - 0.17) / 0.34 + 1e-6) + 1
        span = (count - 1) * 0.34 + 0.17
        middle = (low + high) / 2
        li_low, li_high = middle - span / 2 - 0.08, middle + span / 2 + 0.08
        box(cell, "li", centre - 0.085, li_low, centre + 0.085, li_high)
        cuts(cell, "mcon", centre - 0.085, li_low, centre + 0.085, li_high)

        # met1 ends 0.06 past the outer mcon, since the strip's sides leave only 0.045
        count = int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1
        half = max(((count - 1) * 0.36 + 0.17) / 2 + 0.06, span / 2 + 0.1)
        result.sd.append(box(cell, "met1", centre - STUB / 2, middle - half, centre + STUB / 2, middle + half))

    # gates and their contact
    sign = 1 if gate == "top" else -1
    edge = top if gate == "top" else y
    contact = edge + sign * (gate_gap(device) + 0.085)
    for gate_x in result.gates_x:
        box(cell, "poly", gate_x - l / 2, y - 0.13 if gate == "top" else contact, gate_x + l / 2,
            contact if gate == "top" else top + 0.13)
    if fingers == 1:
        gate_x = result.gates_x[0]
        box(cell, "poly", gate_x - 0.135, contact - 0.165, gate_x + 0.135, contact + 0.165)
        box(cell, "licon", gate_x - 0.085, contact - 0.085, gate_x + 0.085, contact + 0.085)
        box(cell, "npc", gate_x - 0.185, contact - 0.185, gate_x + 0.185, contact + 0.185)
        box(cell, "li", gate_x - 0.085, contact - 0.175, gate_x + 0.085, contact + 0.175)
        box(cell, "mcon", gate_x - 0.085, contact - 0.085, gate_x + 0.085, contact + 0.085)
        result.gate = box(cell, "met1", gate_x - STUB / 2, contact - 0.145, gate_x + STUB / 2, contact + 0.145)
    else:
        left, right = result.gates_x[0] - l / 2, result.gates_x[-1] + l / 2
        box(cell, "poly", left, contact - 0.135, right, contact + 0.135)
        box(cell, "npc", left - 0.1, contact - 0.185, right + 0.1, contact + 0.185)
        cuts(cell, "licon", left + 0.08, contact - 0.085, right - 0.08, contact + 0.085)
        box(cell, "li", left, contact - 0.085, right, contact + 0.085)
        cuts(cell, "mcon", left + 0.08, contact - 0.085, right - 0.08, contact + 0.085)
        result.gate = box(cell, "met1", left, contact - 0.145, right, contact + 0.145)

    low = min(y - 0.18, contact - 0.2)
    high = max(top + 0.18, contact + 0.2)
    result.extent = db.DBox(x - 0.18, low, x + length + 0.18, high)
    return result


def tap(cell, kind, x1, y1, x2, y2, metal=True):
    """A substrate (kind "p") or n-well (kind "n") tap strip with contacts up to met1."""
    box(cell, "tap", x1, y1, x2, y2)
    if kind == "p":
        box(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    else:
        box(cell, "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        box(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    box(cell, "li", x1, y1, x2, y2)
    if metal:
        cuts(cell, "mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        return box(cell, "met1", x1, y1, x2, y2)
    return None


def guard_ring(cell, kind, x1, y1, x2, y2, width=0.41):
    """A closed tap ring whose outer edge is the box given; an n ring sits in n-well that fills it."""
    sides = [
        (x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
        (x1, y1 + width, x1 + width, y2 - width), (x2 - width, y1 + width, x2, y2 - width),
    ]
    box(cell, "tap", x1, y1, x2, y1 + width)
    box(cell, "tap", x1, y2 - width, x2, y2)
    box(cell, "tap", x1, y1, x1 + width, y2)
    box(cell, "tap", x2 - width, y1, x2, y2)
    for layer in ("li", "met1"):
        box(cell, layer, x1, y1, x2, y1 + width)
        box(cell, layer, x1, y2 - width, x2, y2)
        box(cell, layer, x1, y1, x1 + width, y2)
        box(cell, layer, x2 - width, y1, x2, y2)
    for sx1, sy1, sx2, sy2 in sides:
        cuts(cell, "licon", sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)
        cuts(cell, "mcon", sx1 + 0.06, sy1 + 0.06, sx2 - 0.06, sy2 - 0.06)
    implant = "psdm" if kind == "p" else "nsdm"
    grow = 0.125
    box(cell, implant, x1 - grow, y1 - grow, x2 + grow, y1 + width + grow)
    box(cell, implant, x1 - grow, y2 - width - grow, x2 + grow, y2 + grow)
    box(cell, implant, x1 - grow, y1 - grow, x1 + width + grow, y2 + grow)
    box(cell, implant, x2 - width - grow, y1 - grow, x2 + grow, y2 + grow)
    if kind == "n":
        box(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    return db.DBox(x1, y1, x2, y2)


class Rows:
    """Two rows of single-finger devices on a channel of met2 tracks, one track a net.

    n devices sit above a substrate tap rail with their gates toward the channel,
    p devices below an n-well tap rail, likewise. Every terminal rises or falls on a
    met1 stub to its rail or to its net's track. Stubs of two nets that share a
    column fix the order of their tracks; a cycle there is an error to be mended
    by moving a device.
    """

    # An n stub ends 0.16 past its track and a p stub starts 0.16 short of its own,
    # so two tracks whose stubs share a column need 0.46 between them.
    PITCH = 0.46

    def __init__(self, cell, low="vss", high="vddc", x0=0.0, y0=0.0):
        self.cell = cell
        self.low, self.high = low, high
        self.x0, self.y0 = x0, y0
        self.devices = []
        self.tracks = {}
        self.extent = None

    def add(self, name, device, w, row, x, left, gate, right):
        self.devices.append(dict(name=name, device=device, w=w, row=row, x=x, nets=(left, gate, right)))

    def add_columns(self, columns, pitch, devices=("nfet_01v8", "pfet_01v8_hvt")):
        """Columns of (n, p) entries (name, w, left, gate, right), or None for an empty place."""
        for index, pair in enumerate(columns):
            for row, entry, device in zip("np", pair, devices):
                if entry:
                    name, w, left, gate, right = entry
                    self.add(name, device, w, row, index * pitch, left, gate, right)

    def _columns(self, entry, base):
        x = self.x0 + entry["x"]
        length = 2 * END + 0.15
        return [x + 0.06 + 0.085, x + END + 0.075, x + length - 0.06 - 0.085]

    def order(self, preferred=()):
        below = {}
        stubs = {"n": [], "p": []}
        for entry in self.devices:
            for column, net in zip(self._columns(entry, 0), entry["nets"]):
                if net not in (self.low, self.high):
                    stubs[entry["row"]].append((column, net))
        nets = []
        for entry in self.devices:
            for net in entry["nets"]:
                if net not in (self.low, self.high) and net not in nets:
                    nets.append(net)
        for x_n, net_n in stubs["n"]:
            for x_p, net_p in stubs["p"]:
                if net_n != net_p and abs(x_n - x_p) < STUB + 0.14:
                    below.setdefault(net_p, set()).add(net_n)
        rank = {}
        for index, net in enumerate(list(preferred) + nets):
            rank.setdefault(net, index)
        ordered, left = [], sorted(nets, key=lambda net: rank[net])
        while left:
            ready = [net for net in left if not (below.get(net, set()) & set(left))]
            if not ready:
                raise ValueError("stub cycle among " + " ".join(left))
            ordered.append(ready[0])
            left.remove(ready[0])
        return ordered

    def build(self, preferred=()):
        cell = self.cell
        nets = self.order(preferred)
        height_n = max([d["w"] for d in self.devices if d["row"] == "n"] + [0.42])
        height_p = max([d["w"] for d in self.devices if d["row"] == "p"] + [0.42])
        width = max(d["x"] + 2 * END + 0.15 for d in self.devices) + 0.3
        x0, y0 = self.x0, self.y0
        x1, x2 = x0 - 0.3, x0 + width

        rail_low = (y0, y0 + 0.41)
        bottom_n = rail_low[1] + 0.30
        first = bottom_n + height_n + GATE_GAP + 0.085 + 0.145 + 0.30
        self.tracks = {net: first + index * self.PITCH for index, net in enumerate(nets)}
        last = first + (len(nets) - 1) * self.PITCH
        top_p = last + 0.30 + 0.145 + 0.085 + GATE_GAP_P + height_p
        rail_high = (top_p + 0.34, top_p + 0.75)

        # rails and wells
        tap(cell, "p", x1, rail_low[0], x2, rail_low[1])
        tap(cell, "n", x1, rail_high[0], x2, rail_high[1])
        box(cell, "nwell", x1 - 0.18, top_p - height_p - 0.18, x2 + 0.18, rail_high[1] + 0.18)
        box(cell, "nsdm", x1, bottom_n - 0.125, x2, bottom_n + height_n + 0.125)
        box(cell, "psdm", x1, top_p - height_p - 0.125, x2, top_p + 0.125)
        if any(DEVICE[d["device"]][1] == "hvtp" for d in self.devices):
            box(cell, "hvtp", x1, top_p - height_p - 0.18, x2, top_p + 0.18)

        # devices and stubs
        for entry in self.devices:
            x = x0 + entry["x"]
            if entry["row"] == "n":
                drawn = mos(cell, x, bottom_n, entry["device"], entry["w"], gate="top")
            else:
                drawn = mos(cell, x, top_p - entry["w"], entry["device"], entry["w"], gate="bottom")
            entry["drawn"] = drawn
            shapes = [drawn.sd[0], drawn.gate, drawn.sd[1]]
            for shape, net in zip(shapes, entry["nets"]):
                centre = shape.center().x
                if net == self.low and entry["row"] == "n" and shape is not drawn.gate:
                    box(cell, "met1", centre - STUB / 2, rail_low[0], centre + STUB / 2, shape.top)
                elif net == self.high and entry["row"] == "p" and shape is not drawn.gate:
                    box(cell, "met1", centre - STUB / 2, shape.bottom, centre + STUB / 2, rail_high[1])
                elif net in (self.low, self.high):
                    raise ValueError(entry["name"] + " has a terminal on the far rail")
                else:
                    track = self.tracks[net]
                    if entry["row"] == "n":
                        box(cell, "met1", centre - STUB / 2, shape.bottom, centre + STUB / 2, track + 0.16)
                    else:
                        box(cell, "met1", centre - STUB / 2, track - 0.16, centre + STUB / 2, shape.top)
                    box(cell, "via", centre - 0.075, track - 0.075, centre + 0.075, track + 0.075)
                    entry.setdefault("vias", []).append((net, centre))

        # tracks
        for net, track in self.tracks.items():
            columns = [centre for entry in self.devices for name, centre in entry.get("vias", []) if name == net]
            box(cell, "met2", min(columns) - 0.16, track - 0.13, max(columns) + 0.16, track + 0.13)
        self.rail_low, self.rail_high = rail_low, rail_high
        self.extent = db.DBox(x1, rail_low[0], x2, rail_high[1])
        return self

    def track_box(self, net):
        """The met2 of a net's track, for labels and connections."""
        index = self.cell.layout().layer(*LAYER["met2"])
        track = self.tracks[net]
        for shape in self.cell.shapes(index).each():
            found = shape.dbox
            if abs(found.center().y - track) < 1e-6 and abs(found.height() - 0.26) < 1e-6:
                return found
        raise KeyError(net)


# MIM and resistor

UNIT = 2.0          # MIM unit side
SAME = 0.84         # capm space inside one bottom plate
APART = 1.48        # capm space between plates: plates 1.2 apart, met3 1.34 from foreign capm
BELOW = 1.76        # dummy row to a group, room for the via2 tab under its plate
RIM = 0.14          # met3 around capm
STRIP = 0.415       # via2 tab below the plate's capm
PAD_INSET = 0.535   # node met4 on an active unit: a pad over a 2 x 2 via3 field


def dbox(x1, y1, x2, y2, dbu=0.001):
    return db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))


def mim(cell, x, y, inset=0.0, width=UNIT, length=UNIT):
    """One cap_mim_m3_1 unit, 2 x 2 um unless given: capm, via3, met3 rim, and met4 over its centre.

    Magic counts met4 over capm as met4-to-met3 overlap on top of the model's own
    capacitance, about 0.7 fF a unit under a full cover and 0.34 fF under a pad inset
    by 0.535 um, so active units get the pad. A larger unit keeps the pad of a 2 x 2 one,
    so that its overlap stays the same. Returns the met4 as x1, y1, x2, y2.
    """
    margin_x = inset + (width - UNIT) / 2
    margin_y = inset + (length - UNIT) / 2
    field_x, field_y = max(0.14, margin_x + 0.065), max(0.14, margin_y + 0.065)
    box(cell, "capm", x, y, x + width, y + length)
    cuts(cell, "via3", x + field_x, y + field_y, x + width - field_x, y + length - field_y)
    box(cell, "met3", x - RIM, y - RIM, x + width + RIM, y + length + RIM)
    pad = (snap(x + margin_x), snap(y + margin_y), snap(x + width - margin_x), snap(y + length - margin_y))
    box(cell, "met4", *pad)
    return pad


def plate(cell, x, y, width, length):
    """A cap_mim_m3_1 of width x length, taken up at a unit-sized met4 pad in its lower right corner.

    Magic counts met4 over capm on top of the model's capacitance, so the met4 stays a
    pad over a 2 x 2 via3 field, as on a bank unit. Returns the pad as x1, y1, x2, y2.
    """
    box(cell, "capm", x, y, x + width, y + length)
    box(cell, "met3", x - RIM, y - RIM, x + width + RIM, y + length + RIM)
    pad = (x + width - UNIT + PAD_INSET, y + PAD_INSET, x + width - PAD_INSET, y + UNIT - PAD_INSET)
    cuts(cell, "via3", pad[0] + 0.065, pad[1] + 0.065, pad[2] - 0.065, pad[3] - 0.065)
    box(cell, "met4", *pad)
    return pad


def res_high_po(cell, x, y, length):
    """sky130_fd_pr__res_high_po_0p69 running right from (x, y), the lower-left poly corner.

    length is the schematic's l, the poly between the inner edges of the two contact
    slots (Magic reads l back from the poly.res marker). Returns the met1 pads of the
    left and right heads.
    """
    width = 0.69
    head = 2.16
    total = length + 2 * head - 0.16
    box(cell, "poly", x, y, x + total, y + width)
    box(cell, "polyres", x + head - 0.08, y, x + total - head + 0.08, y + width)
    box(cell, "rpm", x - 0.2, y + width / 2 - 0.635, x + total + 0.2, y + width / 2 + 0.635)
    box(cell, "psdm", x - 0.11, y - 0.11, x + total + 0.11, y + width + 0.11)
    box(cell, "npc", x - 0.095, y - 0.095, x + total + 0.095, y + width + 0.095)
    centre = y + width / 2
    pads = []
    for low in (x + 0.08, x + total - 0.08 - 2.0):
        box(cell, "licon", low, centre - 0.095, low + 2.0, centre + 0.095)
        box(cell, "li", low - 0.08, centre - 0.175, low + 2.08, centre + 0.175)
        cuts(cell, "mcon", low + 0.1, centre - 0.175, low + 1.9, centre + 0.175)
        pads.append(box(cell, "met1", low - 0.05, centre - 0.175, low + 2.05, centre + 0.175))
    return pads


def finger_count(w, widest):
    """One finger up to widest, else the fewest whose contact column stays inside the diffusion.

    mos() centres its licon column on the finger and runs li and met1 0.1 um past the end
    cuts, which on a multi-finger device would come within 0.14 um of the gate strip.
    """
    if w <= widest + 1e-6:
        return 1
    fingers = max(2, -int(-round(w / widest, 6) // 1))
    while True:
        finger_w = w / fingers
        count = int((finger_w - 0.29) / 0.34 + 1e-6) + 1
        if finger_w >= 2 * ((count - 1) * 0.17 + 0.185):
            return fingers
        fingers += 1


def divider(layout):
    cell = layout.create_cell("divider")
    rows = Rows(cell)
    pitch = 2 * END + 0.15 + 0.27
    columns = [
        (("Nk1", 0.5, "ckb", "ck", "vss"), ("Pk1", 1, "ckb", "ck", "vddc")),
        (("Nk2", 1, "ckp", "ckb", "vss"), ("Pk2", 2, "ckp", "ckb", "vddc")),
        (("Nm1", 0.5, "q", "ckb", "ma"), ("Ps1", 0.5, "mb", "ckb", "sa")),
        (("Nm5", 0.42, "mf", "ckp", "ma"), None),
        (None, ("Pm1", 0.5, "q", "ckp", "ma")),
        (("Ns5", 0.42, "sf", "ckb", "sa"), ("Pm5", 0.42, "ma", "ckb", "mf")),
        (("Nm2", 1, "mb", "ma", "mx"), ("Pm2", 1, "mb", "ma", "vddc")),
        (("Nm3", 1, "mx", "ring_en", "vss"), ("Pm3", 1, "vddc", "ring_en", "mb")),
        (("Nm4", 0.42, "mf", "mb", "vss"), ("Pm4", 0.5, "mf", "mb", "vddc")),
        (("Ns1", 0.5, "mb", "ckp", "sa"), ("Ps5", 0.42, "sf", "ckp", "sa")),
        (("Ns2", 1, "sb", "sa", "sx"), ("Ps2", 1, "sb", "sa", "vddc")),
        (("Ns3", 1, "sx", "ring_en", "vss"), ("Ps3", 1, "vddc", "ring_en", "sb")),
        (("Ns4", 0.42, "sf", "sb", "vss"), ("Ps4", 0.5, "sf", "sb", "vddc")),
        (("Nq", 2, "q", "sb", "vss"), ("Pq", 4, "q", "sb", "vddc")),
        (("Nqb", 1, "qb", "q", "vss"), ("Pqb", 2, "qb", "q", "vddc")),
    ]
    rows.add_columns(columns, pitch)
    rows.build(preferred=["ck", "ckb", "q", "mb", "sf", "ma", "sa", "mf", "ckp"])

    for net in ("ck", "ring_en", "q", "qb"):
        track = rows.track_box(net)
        label(cell, "met2", track.left, track.bottom, track.left + 0.3, track.top, net)
    extent = rows.extent
    label(cell, "met1", extent.left, rows.rail_low[0], extent.left + 0.5, rows.rail_low[1], "vss")
    label(cell, "met1", extent.left, rows.rail_high[0], extent.left + 0.5, rows.rail_high[1], "vddc")
    return cell


def output_device(cell, device, w, fingers, x, y, gate, kind, from_top=False, margin=0.35, width=0.41):
    """A multi-finger device in its own guard ring, whose lower-left corner is (x, y).

    With from_top, y is the ring's top edge instead. Sources sit on the even strips and
    run on met1 into the ring side away from the gate bar, so the ring is also the source
    bus. Drains sit on the odd strips and join on a met2 plate. The gate bar gets a row
    of vias and a met2 strap. Returns the ring, the drain plate and the gate strap.
    """
    scratch = db.Layout()
    probe = mos(scratch.create_cell("probe"), 0, 0, device, w, fingers=fingers, gate=gate)
    size_x = probe.extent.width() + 2 * (width + margin)
    size_y = probe.extent.height() + 2 * (width + margin)
    if from_top:
        y -= size_y
    drawn = mos(cell, x + width + margin - probe.extent.left, y + width + margin - probe.extent.bottom,
                device, w, fingers=fingers, gate=gate)
    ring = guard_ring(cell, kind, x, y, x + size_x, y + size_y, width)

    # sources into the ring
    for strip in drawn.sd[0::2]:
        if gate == "bottom":
            box(cell, "met1", strip.left, strip.top, strip.right, ring.top - width / 2)
        else:
            box(cell, "met1", strip.left, ring.bottom + width / 2, strip.right, strip.bottom)

    # drains onto one met2 plate
    drains = drawn.sd[1::2]
    for strip in drains:
        centre = strip.center().x
        cuts(cell, "via", centre - 0.075, strip.bottom + 0.085, centre + 0.075, strip.top - 0.085)
    plate = box(cell, "met2", drains[0].left - 0.03, drains[0].bottom + 0.03,
                drains[-1].right + 0.03, drains[0].top - 0.03)

    # gate bar up to met2
    bar = drawn.gate
    middle = bar.center().y
    cuts(cell, "via", bar.left + 0.1, middle - 0.075, bar.right - 0.1, middle + 0.075)
    strap = box(cell, "met2", bar.left, middle - 0.15, bar.right, middle + 0.15)
    return ring, plate, strap


def inj_driver(layout):
    cell = layout.create_cell("inj_driver")
    rows = Rows(cell)
    pitch = 2 * END + 0.15 + 0.27
    split = ("Pu4", 4, "vddc", "pm", "pgate")
    columns = [
        (("Ne", 0.5, "en_b", "drive_en", "vss"), ("Pe", 1, "en_b", "drive_en", "vddc")),
        (("Nu2", 1, "vss", "drive_en", "pu"), ("Pu2", 1, "vddc", "drive_en", "pg")),
        (("Nu1", 1, "pu", "in", "pg"), ("Pu1", 1, "vddc", "in", "pg")),
        (("Nu3", 2, "vss", "pg", "pm"), ("Pu3", 4, "vddc", "pg", "pm")),
        (("Nu4", 4, "vss", "pm", "pgate"), split),
        (None, split), (None, split), (None, split), (None, split), (None, split),
        (("Nd1", 0.5, "vss", "in", "ng"), ("Pd1", 2, "vddc", "in", "nd")),
        (("Nd2", 0.5, "ng", "en_b", "vss"), ("Pd2", 2, "nd", "en_b", "ng")),
        (("Nd3", 1.5, "vss", "ng", "nm"), ("Pd3", 3, "vddc", "ng", "nm")),
        (("Nd4", 4, "vss", "nm", "ngate"), ("Pd4", 3, "vddc", "nm", "ngate")),
        (("Nd4", 4, "vss", "nm", "ngate"), ("Pd4", 3, "vddc", "nm", "ngate")),
    ]
    rows.add_columns(columns, pitch)

    # ngate lowest and pgate highest, so that each leaves the channel without a crossing
    order = ["ngate", "nm", "ng", "nd", "in", "en_b", "drive_en", "pu", "pg", "pm", "pgate"]
    rows.build(preferred=order)
    if rows.tracks["ngate"] != min(rows.tracks.values()) or rows.tracks["pgate"] != max(rows.tracks.values()):
        raise ValueError("gate tracks out of order")
    extent = rows.extent

    # output devices, each in its own ring, beyond the well spacing from the predriver
    x = extent.right + 1.8
    n_ring, n_plate, n_gate = output_device(cell, "nfet_01v8", 40, 8, x, extent.bottom, "bottom", "p")
    p_ring, p_plate, p_gate = output_device(cell, "pfet_01v8_hvt", 240, 48, x, extent.top, "top", "n", from_top=True)
    if p_ring.bottom < n_ring.top + 0.8:
        raise ValueError("output rings too close")

    # rails onto the rings
    box(cell, "met1", extent.right - 0.5, rows.rail_low[0], x + 0.41, rows.rail_low[1])
    box(cell, "met1", extent.right - 0.5, rows.rail_high[0], x + 0.41, rows.rail_high[1])

    # gate wires from the channel
    column = extent.right + 0.8
    for net, strap in (("ngate", n_gate), ("pgate", p_gate)):
        track = rows.track_box(net)
        start, end = track.center().y, strap.center().y
        box(cell, "met2", track.right - 0.3, track.bottom, column + 0.15, track.top)
        box(cell, "met2", column - 0.15, min(start, end) - 0.15, column + 0.15, max(start, end) + 0.15)
        box(cell, "met2", column - 0.15, strap.bottom, strap.left + 0.3, strap.top)

    # xout between the drain plates
    box(cell, "met2", n_plate.left, n_plate.bottom, n_plate.right, p_plate.top)
    gap = (n_ring.top + p_ring.bottom) / 2
    label(cell, "met2", n_plate.left, gap - 0.2, n_plate.right, gap + 0.2, "xout")

    for net in ("drive_en", "in"):
        track = rows.track_box(net)
        label(cell, "met2", track.left, track.bottom, track.left + 0.3, track.top, net)
    label(cell, "met1", extent.left, rows.rail_low[0], extent.left + 0.5, rows.rail_low[1], "vss")
    label(cell, "met1", extent.left, rows.rail_high[0], extent.left + 0.5, rows.rail_high[1], "vddc")
    return cell


# bank

BANK_BITS = 6
GROUP_COLUMNS = [8, 4, 2, 1, 1, 1]      # bit 5 down to bit 0, four rows high at most
GROUP_ROWS = 4
BANK_SCHEMATIC = "design/cap_bank.spice"
SWITCH_FINGER = 0.84
TRACK_PITCH = 0.56


def bank_columns(x0, sides):
    """x of every column of one node's array, ring columns included, and each column's group.

    A column is as wide as its group's unit (sides holds w and l by bit), so the gaps stay
    those of 2 x 2 units.
    """
    owners = ["ring"]
    for bit, count in zip(range(BANK_BITS - 1, -1, -1), GROUP_COLUMNS):
        owners += [bit] * count
    owners.append("ring")
    xs = [x0]
    for index in range(1, len(owners)):
        before = owners[index - 1]
        gap = SAME if owners[index] == before and before != "ring" else APART
        xs.append(xs[-1] + (UNIT if before == "ring" else sides[before][0]) + gap)
    return xs, owners


def bank_rows(y0):
    ys = [y0, y0 + UNIT + BELOW]
    for _ in range(GROUP_ROWS - 1):
        ys.append(ys[-1] + UNIT + SAME)
    ys.append(ys[-1] + UNIT + APART)
    return ys


def switch(cell, x_centre, y, w):
    """A bank switch centred on x_centre, gate contact below; returns the drawn Mos."""
    fingers = finger_count(w, SWITCH_FINGER)
    end = 0.48 if fingers == 1 else 0.29
    length = 2 * end + fingers * 0.15 + (fingers - 1) * 0.28
    return mos(cell, x_centre - length / 2, y, "nfet_01v8", w, fingers=fingers, gate="bottom")


def bank_sizes(path=BANK_SCHEMATIC):
    """Switch width and unit w and l of each bit at node 1, and a check that every node has the binary units."""
    widths, units, sides = {}, {}, {}
    for line in open(path):
        words = line.split(";")[0].split()
        if not words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        name = words[0]
        if name.startswith("XM") and "_" in name:
            widths[name[2:]] = float(values["w"])
        elif name.startswith("XC") and "_" in name:
            units[name[2:]] = int(values.get("m", 1))
            sides[name[2:]] = (snap(float(values["w"])), snap(float(values["l"])))
    for key, count in units.items():
        if count != 2 ** int(key.split("_")[1]):
            raise ValueError("XC" + key + " is not the binary unit count the array is drawn for")
    for key, w in widths.items():
        if w != widths["1_" + key.split("_")[1]]:
            raise ValueError("XM" + key + " differs from node 1; the five nodes are drawn alike")
    for key, side in sides.items():
        if side != sides["1_" + key.split("_")[1]]:
            raise ValueError("XC" + key + " differs from node 1; the five nodes are drawn alike")
    return ([widths["1_{}".format(bit)] for bit in range(BANK_BITS)],
            [sides["1_{}".format(bit)] for bit in range(BANK_BITS)])


def cap_bank(layout, schematic=BANK_SCHEMATIC):
    cell = layout.create_cell("cap_bank")
    switch_width, sides = bank_sizes(schematic)

    # switch row and bit tracks
    tracks = [0.35 + TRACK_PITCH * index for index in range(BANK_BITS)]
    y_device = tracks[-1] + 0.6
    y_rail = y_device + SWITCH_FINGER + 0.55
    y_array = y_rail + 0.41 + 0.6
    rows = bank_rows(y_array)
    y_group = rows[1]

    node_pitch = None
    groups, dummies = [], []
    x0 = 0.0
    for node in range(1, 6):
        xs, owners = bank_columns(x0, sides)
        for x, owner in zip(xs, owners):
            for row, y in enumerate(rows):
                if owner == "ring" or row in (0, len(rows) - 1):
                    dummies.append((x, y))
        for bit in range(BANK_BITS):
            width, length = sides[bit]
            columns = [x for x, owner in zip(xs, owners) if owner == bit]
            count = 2 ** bit
            used = min(GROUP_ROWS, count // len(columns))
            ys = [y_group + row * (length + SAME) for row in range(used)]
            placed = []
            for x in columns:
                for y in ys:
                    pad = mim(cell, x, y, inset=PAD_INSET, width=width, length=length)
                    placed.append(dict(x=x, y=y, pad=pad))

            # dummies above a short group, clear of its plate
            top = ys[-1] + length
            for row in range(used + 1, GROUP_ROWS):
                if rows[1 + row] < top + APART:
                    raise ValueError("bit {} units reach the dummies above them".format(bit))
                for x in columns:
                    dummies.append((x, rows[1 + row]))
            left, right = columns[0], columns[-1] + width
            groups.append(dict(node=node, bit=bit, left=left, right=right, top=top, units=placed))
        if node_pitch is None:
            node_pitch = xs[-1] + UNIT + SAME - x0
        x0 += node_pitch
    for x, y in dummies:
        mim(cell, x, y)

    # bottom plates, one per group; each gets its via2 tab with the switch
    for group in groups:
        left, right, top = group["left"], group["right"], group["top"]
        box(cell, "met3", left - RIM, y_group - RIM, right + RIM, top + RIM)
        group["plate"] = (left, y_group, right, top)

    # dummy plates: one met3 sheet and one met4 sheet, both on vss
    left_edge = min(x for x, _ in dummies)
    right_edge = max(x for x, _ in dummies) + UNIT
    outer = db.Region(dbox(left_edge - RIM, y_array - RIM, right_edge + RIM, rows[-1] + UNIT + RIM))
    keep3 = db.Region()
    keep4 = db.Region()
    for group in groups:
        left, bottom, right, top = group["plate"]
        keep3.insert(dbox(left - 1.34, bottom - 1.34, right + 1.34, top + 1.34))
        keep4.insert(dbox(left - APART / 2 - 0.45, bottom - 0.45, right + APART / 2 + 0.45, top + 0.45))
        if group["bit"] < 3:
            # The small bits' fixed plate overhead breaks the binary steps, so the met4 sheet
            # keeps clear of their plate and riser down to the lower dummy row.
            ceiling = rows[min(len(group["units"]) + 2, len(rows) - 1)]
            keep4.insert(dbox(left - APART + 0.15, rows[0] + UNIT + 0.15, right + APART - 0.15, ceiling - 0.15))
    m3 = cell.layout().layer(*LAYER["met3"])
    m4 = cell.layout().layer(*LAYER["met4"])
    cell.shapes(m3).insert(outer - keep3)
    cell.shapes(m4).insert(outer - keep4)

    # node tops: pads joined along every row and up the first column of each group
    for node in range(1, 6):
        own = [group for group in groups if group["node"] == node]
        units = sorted((unit for group in own for unit in group["units"]), key=lambda unit: (unit["x"], unit["y"]))
        for unit in units:
            after = [other for other in units if abs(other["y"] - unit["y"]) < 1e-6 and other["x"] > unit["x"]]
            if after:
                y = unit["y"]
                box(cell, "met4", unit["pad"][2], y + 0.75, after[0]["pad"][0], y + 1.25)
        for group in own:
            column = [unit for unit in group["units"] if abs(unit["x"] - group["left"]) < 1e-6]
            for lower, upper in zip(column, column[1:]):
                centre = (lower["pad"][0] + lower["pad"][2]) / 2
                box(cell, "met4", centre - 0.25, lower["pad"][3], centre + 0.25, upper["pad"][1])

    # tie the dummies to the rail at both ends
    for x_tie, x_sheet in ((left_edge - RIM - 1.6, left_edge), (right_edge + RIM + 0.4, right_edge)):
        for layer in ("met3", "met4"):
            box(cell, layer, min(x_tie, x_sheet), y_rail, max(x_tie + 1.2, x_sheet), y_array + UNIT)
        strap(cell, "met1", "met4", x_tie, y_rail, x_tie + 1.2, y_rail + 1.2)

    # substrate rail
    x_left = left_edge - RIM - 1.6
    x_right = right_edge + RIM + 1.6
    tap(cell, "p", x_left, y_rail, x_right, y_rail + 0.41)

    # switches: gate to its track, sources to the rail, drains up to the plate
    for group in groups:
        bit = group["bit"]
        left, bottom, right, top = group["plate"]
        centre = (left + right) / 2
        drawn = switch(cell, centre, y_device, switch_width[bit])
        gate = drawn.gate
        track = tracks[bit]
        gate_x = gate.center().x
        box(cell, "met1", gate_x - 0.13, track - 0.16, gate_x + 0.13, gate.top)
        box(cell, "via", gate_x - 0.075, track - 0.075, gate_x + 0.075, track + 0.075)
        sources = drawn.sd[0::2]
        drains = drawn.sd[1::2]
        for strip in sources:
            x = strip.center().x
            box(cell, "met1", x - 0.13, strip.bottom, x + 0.13, y_rail + 0.2)
        bar_y = snap(drawn.diff.center().y)
        for strip in drains:
            x = strip.center().x
            box(cell, "via", x - 0.075, bar_y - 0.075, x + 0.075, bar_y + 0.075)
        xs = [strip.center().x for strip in drains]
        riser = xs[len(xs) // 2]
        box(cell, "met2", min(xs) - 0.16, bar_y - 0.13, max(xs) + 0.16, bar_y + 0.13)
        # riser at minimum width, since every um of it adds to the open bit's plate
        box(cell, "met2", riser - 0.07, bar_y - 0.13, riser + 0.07, y_group - 0.065)
        box(cell, "met2", riser - 0.14, y_group - 0.435, riser + 0.14, y_group - 0.065)
        box(cell, "via2", riser - 0.1, y_group - 0.35, riser + 0.1, y_group - 0.15)
        box(cell, "met3", riser - 0.4, y_group - STRIP, riser + 0.4, y_group - RIM)

    # bit tracks under every node
    for track in tracks:
        box(cell, "met2", x_left, track - 0.13, x_right, track + 0.13)

    # ports
    for bit, track in enumerate(tracks):
        label(cell, "met2", x_left, track - 0.13, x_left + 0.4, track + 0.13, "b{}".format(bit))
    label(cell, "met1", x_left + 1.3, y_rail, x_left + 1.8, y_rail + 0.41, "vss")
    for group in groups:
        if group["bit"] == BANK_BITS - 1:
            label(cell, "met4", *group["units"][0]["pad"], "n{}".format(group["node"]))
    return cell


# ring

RING_SCHEMATIC = "design/ring_osc.spice"
RING_STAGE = 20.84          # stage pitch: devices, resistor and node plate, and one exit gap
EXIT = 1.8                  # gap between node plates at a stage edge, where the node straps come down
N_FINGER = 1.0              # widest finger of the n row
P_FINGER = 2.0              # widest finger of the p row
N_TOP = 2.0                 # n diffusions hang from here
P_BOTTOM = 5.85             # p diffusions stand on here, room for a wider p gate gap
TRACKS = {"ring_en": 2.82, "f": 3.24, "y1": 3.24, "a": 3.66, "c": 4.08, "h": 4.50, "en_b": 4.92}
ORDER = [(3, False), (2, True), (4, False), (1, True), (5, False)]   # stage at each pitch, and mirrored
LANE = {1: -0.8, 2: -0.8, 5: -0.8, 3: 9.0, 4: 9.0}  # node met3, by stage: under the vss rail or over the p rail
STRAP = 0.55                # node strap centre to the stage edge, two straps to one exit gap
RAIL_N = (0.0, 0.41)
RAIL_P = (8.40, 8.81)
RES_Y = 9.7                 # lower edge of the stage resistor
ARRAY_Y = 11.7              # node plates, 1.34 um over the node head's met3


def ring_sizes(path=RING_SCHEMATIC):
    """Device sizes of stage 1, the enable inverter and the output buffer, from the schematic."""
    sizes = {}
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or not words[0][0] in "Xx":
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if word.startswith("sky130_fd_pr__")][0]
        sizes[words[0]] = dict(
            model=model.replace("sky130_fd_pr__", ""),
            w=float(values.get("w", 0)), l=float(values.get("l", 0)), m=int(values.get("m", 1)))
    shape = lambda size: (size["w"], size["l"], size["m"])
    for name, size in sizes.items():
        first = sizes.get(name[:2] + "1" + name[3:])
        if name[1:2] in "PNRC" and name[2:3] in "2345" and first and shape(first) != shape(size):
            raise ValueError(name + " differs from stage 1; the stages are drawn alike")
    return sizes


class Part:
    """A transistor of the ring drawn in one of the two rows, with its terminals' nets."""

    def __init__(self, cell, row, x, size, source, gate, drain):
        fingers = finger_count(size["w"], N_FINGER if row == "n" else P_FINGER)
        finger_w = snap(size["w"] / fingers)
        y = N_TOP - finger_w if row == "n" else P_BOTTOM
        side = "top" if row == "n" else "bottom"
        self.row = row
        self.mos = mos(cell, x, y, size["model"], size["w"], l=size["l"], fingers=fingers, gate=side)
        self.nets = dict(source=source, gate=gate, drain=drain)
        self.cell = cell
        if fingers > 1:
            # gate strip reaches left, so its via clears the drain strips
            strip = self.mos.gate
            box(cell, "met1", strip.left - 0.35, strip.bottom, strip.right, strip.top)
            self.gate_x = snap(strip.left - 0.35 + 0.16)
            self.gate_y = snap(strip.center().y)
        else:
            # gate pad lengthened toward the channel, so its via1 has 0.085 at two edges
            pad = self.mos.gate
            if row == "n":
                box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top + 0.12)
            else:
                box(cell, "met1", pad.left, pad.bottom - 0.12, pad.right, pad.top)
            self.gate_x = snap(pad.center().x)
            self.gate_y = snap(pad.center().y + (0.105 if row == "n" else -0.105))

    def strips(self, terminal):
        return self.mos.sd[0::2] if terminal == "source" else self.mos.sd[1::2]

    def rail(self, terminal):
        """met1 from every strip of a terminal out to the row's rail."""
        for strip in self.strips(terminal):
            x = strip.center().x
            if self.row == "n":
                box(self.cell, "met1", x - 0.13, RAIL_N[1] - 0.1, x + 0.13, strip.top)
            else:
                box(self.cell, "met1", x - 0.13, strip.bottom, x + 0.13, RAIL_P[0] + 0.1)

    def point(self, terminal, pick=-1):
        """A met2 point of a terminal: the strip itself, or a bar over the strips."""
        strips = self.strips(terminal)
        y = snap(self.mos.diff.center().y)
        for strip in strips:
            x = strip.center().x
            box(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        xs = [strip.center().x for strip in strips]
        box(self.cell, "met2", min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)
        return xs[pick], y

    def gate_point(self):
        x, y = self.gate_x, self.gate_y
        box(self.cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        return x, y


def riser(cell, x, y1, y2):
    """met2 from y1 to y2 at x, running on 0.16 um past each end to enclose a via1 there."""
    low, high = min(y1, y2), max(y1, y2)
    box(cell, "met2", x - 0.13, low - 0.16, x + 0.13, high + 0.16)


def to_track(cell, x, y, net):
    track = TRACKS[net]
    riser(cell, x, y, track)
    box(cell, "via", x - 0.075, track - 0.075, x + 0.075, track + 0.075)
    return x


def ring_stage(cell, x0, sizes, stage, spans):
    """One stage between x0 and x0 + RING_STAGE: devices, their local tracks and the resistor."""
    park_p = stage % 2 == 1
    x = x0 + 0.3
    na = Part(cell, "n", x, sizes["XN1a"], "f", "in", "a")
    pa = Part(cell, "p", x - 0.1, sizes["XP1a"], "h", "in", "a")
    x = max(na.mos.diff.right, pa.mos.diff.right) + 0.8
    nx = Part(cell, "n", x, sizes["XN1x"], "vss", "c", "x")
    px = Part(cell, "p", x, sizes["XP1x"], "vddc", "c", "x")
    x = max(nx.mos.diff.right, px.mos.diff.right) + 0.8
    nf = Part(cell, "n", x, sizes["XN1f"], "vss", "ring_en", "f")
    ph = Part(cell, "p", x, sizes["XP1h"], "vddc", "en_b", "h")
    x = max(nf.mos.diff.right, ph.mos.diff.right) + 0.8
    if park_p:
        park = Part(cell, "p", x, sizes["XP1s"], "vddc", "ring_en", "a")
    else:
        park = Part(cell, "n", x, sizes["XN2s"], "vss", "en_b", "a")
    x = park.mos.diff.right + 0.8
    nc = Part(cell, "n", x, sizes["XN1c"], "vss", "a", "c")
    pc = Part(cell, "p", x, sizes["XP1c"], "vddc", "a", "c")
    right = max(nc.mos.diff.right, pc.mos.diff.right)
    if right > x0 + RING_STAGE - 1.2:
        raise ValueError("stage devices overrun the stage pitch")

    def use(net, x):
        spans.setdefault(net, []).append(x)

    # rails
    for part in (nx, px, nf, ph, park, nc, pc):
        part.rail("source")

    # input pair: sources and drains straight up or down, gates joined across the channel
    for part in (na, pa):
        strip_s = part.mos.sd[0]
        strip_d = part.mos.sd[1]
        for strip, net in ((strip_s, part.nets["source"]), (strip_d, "a")):
            x, y = snap(strip.center().x), snap(strip.center().y)
            box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            if part is pa and net == "a":
                # lands on the n drain's riser, 0.1 um over, which carries the via
                riser(cell, x, y, TRACKS["a"])
            else:
                use(net, to_track(cell, x, y, net))
    gate_x, low = na.gate_point()
    _, high = pa.gate_point()
    riser(cell, gate_x, low, high)
    input_x, input_top = gate_x, high

    # output pair: the drains joined by one riser that goes on to the resistor
    x_n, y_n = nx.point("drain", pick=0)
    px.point("drain", pick=0)
    head_y = RES_Y + 0.345
    riser(cell, x_n, y_n, head_y)
    for part in (nx, px):
        x, y = part.gate_point()
        use("c", to_track(cell, x, y, "c"))

    # footer, header, park, middle inverter
    for part in (nf, ph, park, nc, pc):
        x, y = part.point("drain")
        use(part.nets["drain"], to_track(cell, x, y, part.nets["drain"]))
        x, y = part.gate_point()
        net = part.nets["gate"]
        to_track(cell, x, y, net)
        if net in ("a", "c"):
            use(net, x)

    # resistor, x head on the left, node head on the right
    if sizes["XR1"]["l"] + 4.16 + 0.4 + 0.84 > RING_STAGE:
        raise ValueError("the stage resistor no longer fits one stage pitch and must be folded")
    pads = res_high_po(cell, x0 + 1.0, RES_Y, sizes["XR1"]["l"])
    box(cell, "via", x_n - 0.075, head_y - 0.075, x_n + 0.075, head_y + 0.075)
    if not pads[0].left + 0.16 <= x_n <= pads[0].right - 0.16:
        raise ValueError("output riser misses the resistor head")
    node_x = pads[1].center().x
    via_stack(cell, node_x, head_y, "met1", "met4")
    return dict(input_x=input_x, input_top=input_top, input_bottom=low, node_x=node_x, head_y=head_y,
                inputs=[(na.mos.diff, sizes["XN1a"]["model"]), (pa.mos.diff, sizes["XP1a"]["model"])])


def ring_osc(layout, schematic=RING_SCHEMATIC):
    cell = layout.create_cell("ring_osc")
    # sizes are read from stage 1 of the schematic, so the drawing follows it
    sizes = ring_sizes(schematic)
    plate_w, plate_l = snap(sizes["XC1"]["w"]), snap(sizes["XC1"]["l"])
    if sizes["XC1"]["m"] != 1:
        raise ValueError("XC1 must be one plate a stage, without m")
    if plate_w + UNIT > RING_STAGE - EXIT:
        raise ValueError("the node plate no longer fits one stage pitch")

    # Stages 3, 4 and 5 face right and 1 and 2, mirrored, face left between them, so that
    # every node runs about one pitch to the next input and none returns along the row.
    spans = []
    placed = {}
    for position, (stage, mirrored) in enumerate(ORDER):
        part = layout.create_cell("stage{}".format(stage))
        local = {}
        info = ring_stage(part, 0, sizes, stage, local)
        for net, xs in local.items():
            if net in ("f", "h", "a", "c"):
                box(part, "met1", min(xs) - 0.2, TRACKS[net] - 0.13, max(xs) + 0.2, TRACKS[net] + 0.13)

        # node plate, its strap down the exit gap past the resistor head to the node's lane
        pad = plate(part, RING_STAGE - EXIT / 2 - plate_w, ARRAY_Y, plate_w, plate_l)
        middle = (pad[1] + pad[3]) / 2
        x, y = RING_STAGE - STRAP, LANE[stage]
        box(part, "met4", x - 0.2, min(y, info["head_y"]) - 0.25, x + 0.2, middle + 0.25)
        box(part, "met4", pad[0], middle - 0.25, x + 0.2, middle + 0.25)
        box(part, "met4", info["node_x"] - 0.25, info["head_y"] - 0.25, x + 0.2, info["head_y"] + 0.25)
        box(part, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

        if mirrored:
            trans = db.DTrans(db.DTrans.M90, db.DVector((position + 1) * RING_STAGE, 0))
        else:
            trans = db.DTrans(db.DVector(position * RING_STAGE, 0))
        cell.insert(db.DCellInstArray(part.cell_index(), trans))
        placed[stage] = dict(trans=trans, info=info, pad=trans * db.DBox(*pad), local=local)
    stages = len(ORDER)

    # Where two input gates face across a stage edge, their implants are joined over the
    # gap, since apart they would sit closer than the implant spacing.
    for (left, mirrored), (right, turned) in zip(ORDER, ORDER[1:]):
        if mirrored and not turned:
            pairs = zip(placed[left]["info"]["inputs"], placed[right]["info"]["inputs"])
            for (first, model), (second, _) in pairs:
                first = placed[left]["trans"] * first
                second = placed[right]["trans"] * second
                polarity, threshold = DEVICE[model]
                x1, x2 = first.right, second.left
                y1, y2 = first.bottom, first.top
                box(cell, "nsdm" if polarity == "n" else "psdm", x1, y1 - 0.125, x2, y2 + 0.125)
                if threshold:
                    box(cell, threshold, x1, y1 - 0.18, x2, y2 + 0.18)

    # the output buffer takes c from the last stage, which must face right
    stage, mirrored = ORDER[-1]
    if mirrored:
        raise ValueError("the stage at the right end must face right")
    offset = (stages - 1) * RING_STAGE
    tapped = placed[stage]["local"]["c"]
    spans.append(("c", offset + min(tapped), offset + max(tapped), stage))

    # enable inverter on the left, output buffer on the right
    x_end = stages * RING_STAGE
    ne = Part(cell, "n", -1.9, sizes["XNe"], "vss", "ring_en", "en_b")
    pe = Part(cell, "p", -1.9, sizes["XPe"], "vddc", "ring_en", "en_b")
    for part in (ne, pe):
        part.rail("source")
    x_g, y_low = ne.gate_point()
    _, y_high = pe.gate_point()
    riser(cell, x_g, y_low, y_high)
    box(cell, "via", x_g - 0.075, TRACKS["ring_en"] - 0.075, x_g + 0.075, TRACKS["ring_en"] + 0.075)
    x_d, y_low = ne.point("drain")
    _, y_high = pe.point("drain")
    riser(cell, x_d, y_low, y_high)
    box(cell, "via", x_d - 0.075, TRACKS["en_b"] - 0.075, x_d + 0.075, TRACKS["en_b"] + 0.075)
    en_b_left = x_d

    no1 = Part(cell, "n", x_end + 0.3, sizes["XNo1"], "vss", "c", "y1")
    po1 = Part(cell, "p", x_end + 0.3, sizes["XPo1"], "vddc", "c", "y1")
    x_next = max(no1.mos.diff.right, po1.mos.diff.right) + 0.8
    no2 = Part(cell, "n", x_next, sizes["XNo2"], "vss", "y1", "out")
    po2 = Part(cell, "p", x_next, sizes["XPo2"], "vddc", "y1", "out")
    for part in (no1, po1, no2, po2):
        part.rail("source")
    x_g, y_low = no1.gate_point()
    _, y_high = po1.gate_point()
    riser(cell, x_g, y_low, y_high)
    box(cell, "via", x_g - 0.075, TRACKS["c"] - 0.075, x_g + 0.075, TRACKS["c"] + 0.075)
    spans.append(("c", x_g, x_g, 5))
    x_d, y_low = no1.point("drain")
    _, y_high = po1.point("drain")
    riser(cell, x_d, y_low, y_high)
    box(cell, "via", x_d - 0.075, TRACKS["y1"] - 0.075, x_d + 0.075, TRACKS["y1"] + 0.075)
    y1 = [x_d]
    for part in (no2, po2):
        x, y = part.gate_point()
        y1.append(to_track(cell, x, y, "y1"))
    spans.append(("y1", min(y1), max(y1), 6))
    x_out, y_low = no2.point("drain", pick=0)
    _, y_high = po2.point("drain", pick=0)
    riser(cell, x_out, y_low, y_high)
    x_right = max(no2.mos.diff.right, po2.mos.diff.right) + 1.0

    # c and y1 on to the output buffer
    merged = {}
    for net, low, high, stage in spans:
        key = (net, stage)
        old = merged.get(key)
        merged[key] = (min(low, old[0]), max(high, old[1])) if old else (low, high)
    for (net, stage), (low, high) in merged.items():
        track = TRACKS[net]
        box(cell, "met1", low - 0.2, track - 0.13, high + 0.2, track + 0.13)

    # global tracks and rails
    x_left = -5.8
    box(cell, "met1", x_left, TRACKS["ring_en"] - 0.13, x_right, TRACKS["ring_en"] + 0.13)
    box(cell, "met1", en_b_left - 0.2, TRACKS["en_b"] - 0.13, x_end - 1.0, TRACKS["en_b"] + 0.13)
    tap(cell, "p", x_left, RAIL_N[0], x_right, RAIL_N[1])
    tap(cell, "n", x_left, RAIL_P[0], x_right, RAIL_P[1])
    box(cell, "nwell", x_left - 0.18, P_BOTTOM - 0.4, x_right + 0.18, RAIL_P[1] + 0.18)

    # one vss bottom sheet under the node plates
    sheet_right = stages * RING_STAGE - EXIT / 2 + RIM
    box(cell, "met3", x_left, ARRAY_Y - RIM, sheet_right, ARRAY_Y + plate_l + RIM)
    box(cell, "met3", x_left, RAIL_N[0], x_left + 1.2, ARRAY_Y)
    strap(cell, "met1", "met3", x_left, RAIL_N[0], x_left + 1.2, RAIL_N[0] + 1.2)

    # each node along its lane to the next stage's input
    for stage, here in placed.items():
        there = placed[stage % stages + 1]
        y = LANE[stage]
        start = (here["trans"] * db.DPoint(RING_STAGE - STRAP, y)).x
        target = (there["trans"] * db.DPoint(there["info"]["input_x"], y)).x
        box(cell, "met3", min(start, target) - 0.2, y - 0.2, max(start, target) + 0.2, y + 0.2)
        box(cell, "via2", target - 0.1, y - 0.1, target + 0.1, y + 0.1)
        box(cell, "met2", target - 0.14, y - 0.185, target + 0.14, y + 0.185)
        if y > there["info"]["input_top"]:
            riser(cell, target, there["info"]["input_top"], y)
        else:
            riser(cell, target, y, there["info"]["input_bottom"])
        label(cell, "met4", here["pad"].left, here["pad"].bottom, here["pad"].right, here["pad"].top,
              "n{}".format(stage))

    # ports
    label(cell, "met1", x_left + 1.5, RAIL_N[0], x_left + 2.0, RAIL_N[1], "vss")
    label(cell, "met1", x_left + 1.5, RAIL_P[0], x_left + 2.0, RAIL_P[1], "vddc")
    label(cell, "met1", x_left + 1.5, TRACKS["ring_en"] - 0.13, x_left + 2.0, TRACKS["ring_en"] + 0.13, "ring_en")
    label(cell, "met2", x_out - 0.13, TRACKS["c"] - 0.13, x_out + 0.13, TRACKS["c"] + 0.13, "out")
    cell.flatten(True)
    return cell


def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(path, options)


def main():
    cells = (("divider", divider), ("inj_driver", inj_driver), ("cap_bank", cap_bank), ("ring_osc", ring_osc))
    for name, draw in cells:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        write(cell, "build/gds/{}.gds".format(name))
        print("wrote build/gds/{}.gds".format(name))


if __name__ == "__main__":
    main()
