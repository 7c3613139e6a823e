"""Layout of court_disc: kit PCells in rows, wired on Metal1 to Metal4, written to build/gds/court_disc.gds."""

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/court_disc.gds"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("court_disc")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "pSD": (14, 0), "NWell": (31, 0)}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
TRACK = 0.6
drawn_m2 = []   # (x1, y1, x2, y2, net) of every Metal2 stub, checked for spacing at the end
drawn_m4 = []


def nm(value):
    return int(round(value * 1000))


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def size(value):
    return f"{round(value, 3):g}u"


# vias with their landing pads; every pad gives the 0.05 um end cap on all sides

def via(level, x, y):
    cut, below, above = {1: ("Via1", "Metal1", "Metal2"), 2: ("Via2", "Metal2", "Metal3"),
                         3: ("Via3", "Metal3", "Metal4")}[level]
    rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # Stubs run vertically, so the Metal2 pads are only 0.2 um wide.
    for layer in (below, above):
        half = {"Metal1": 0.105, "Metal2": 0.1}.get(layer, 0.145)
        tall = 0.22 if layer == "Metal1" else 0.145
        rect(layer, x - half, y - tall, x + half, y + tall)


def stub(net, x, y1, y2):
    """Metal2 from a Via1 at y1 up or down to a Via2 at y2."""
    low, high = min(y1, y2) - 0.145, max(y1, y2) + 0.145
    if high - low < 0.75:
        high = low + 0.75 if y2 >= y1 else high
        low = high - 0.75 if y2 < y1 else low
    rect("Metal2", x - 0.1, low, x + 0.1, high)
    drawn_m2.append((x - 0.1, low, x + 0.1, high, net))
    via(1, x, y1)
    via(2, x, y2)


def label(net, x, y, layer="Metal3"):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.Text(net, nm(x), nm(y)))
    rect_pin = db.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1))
    top.shapes(layout.layer(number, 2)).insert(rect_pin)


# PCells

def pcell(name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, rotation=0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(x, y))))


def shapes_of(cell, name):
    boxes = []
    iterator = cell.begin_shapes_rec(LAYER[name])
    while not iterator.at_end():
        if iterator.shape().is_box() or iterator.shape().is_polygon():
            boxes.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return boxes


class Island:
    """Units of one finger width in a line, each unit a PCell, neighbours sharing a source or drain strip."""

    def __init__(self, kind, finger, length, units, x):
        self.kind, self.finger, self.length, self.x = kind, finger, length, x
        self.cells, self.strips, self.gates = [], [], []
        offset = 0.0
        for count, strips, gates in units:
            cell = pcell(kind, {"w": size(finger * count), "l": size(length), "ng": count})
            contacts = sorted({round(box.center().x, 3) for box in shapes_of(cell, "Cont")})
            polys = sorted({round(box.center().x, 3) for box in shapes_of(cell, "GatPoly")})
            assert len(contacts) == count + 1 and len(polys) == count and len(strips) == count + 1
            if self.strips:
                assert self.strips[-1][1] == strips[0], f"unit {strips} does not share its first strip"
                self.strips.pop()
            self.cells.append((cell, x + offset))
            self.strips += [(x + offset + cx, net) for cx, net in zip(contacts, strips)]
            self.gates += [(x + offset + gx, net) for gx, net in zip(polys, gates)]
            pitch = contacts[1] - contacts[0]
            offset += count * pitch
        activ = shapes_of(self.cells[0][0], "Activ")
        self.height = max(box.top for box in activ)
        self.dogbone = self.height < 0.3 + 1e-6 and finger < 0.3
        poly = shapes_of(self.cells[0][0], "GatPoly")
        self.gate_top, self.gate_bottom = max(b.top for b in poly), min(b.bottom for b in poly)
        self.left = x
        self.right = self.strips[-1][0] + 0.15

    def draw(self, y):
        self.y = y
        for cell, x in self.cells:
            place(cell, x, y)

    def via_height(self, up):
        if self.dogbone:
            return self.y + 0.15
        return self.y + self.height - 0.145 if up else self.y + 0.145


class Row:
    """Islands on one baseline. Poly bars with Metal1 straps join the gates below or above the fingers, and Metal2
    stubs take strips and straps to the Metal3 tracks of the zones below and above the row."""

    def __init__(self, name):
        self.name, self.islands = name, []
        self.side = {}      # gate net: "bottom" or "top" bar
        self.down = set()   # strip nets whose stubs go to the zone below
        self.ends = {}      # gate net: (x of a Via1 on the extended strap, "below" or "above")
        self.taps = {}      # gate net on a bottom bar: x positions of its stubs (default: its first gate)
        self.ties = []      # dummy gates tied to an outer strip: (island, gate index, strip index, side)
        self.bare = set()   # gate nets joined on poly alone, with contacts only where their stubs leave
        self.height = 0.0

    def island(self, kind, finger, length, units, x):
        island = Island(kind, finger, length, units, x)
        self.islands.append(island)
        self.height = max(self.height, island.height)
        return island

    def gates_of(self, net):
        return [x for island in self.islands for x, gate in island.gates if gate == net]

    def requests(self):
        wanted = [(net, x, "below" if net in self.down else "above", island)
                  for island in self.islands for x, net in island.strips]
        for net, side in self.side.items():
            if net in self.ends:
                wanted.append((net, self.ends[net][0], self.ends[net][1], "bar"))
            else:
                for x in self.taps.get(net) or self.gates_of(net)[:1]:
                    wanted.append((net, x, "below" if side == "bottom" else "above", "bar"))
        return wanted

    def place(self, y_base):
        self.bottom_bar = y_base + 0.2
        self.y = self.bottom_bar + 0.66
        self.top_bar = self.y + self.height + 0.36
        for island in self.islands:
            island.draw(self.y)
        return self.top_bar + 0.3 if "top" in self.side.values() or self.ties else self.y + self.height

    def bar_y(self, net):
        return (self.bottom_bar if self.side[net] == "bottom" else self.top_bar) + 0.15

    def draw_gates(self):
        for net, side in self.side.items():
            xs, half = [], 0.15
            y = self.bottom_bar if side == "bottom" else self.top_bar
            for island in self.islands:
                for x, gate in island.gates:
                    if gate == net:
                        xs.append(x)
                        half = max(half, island.length / 2)
                        ends = (y + 0.3, island.y + island.gate_bottom) if side == "bottom" else \
                            (island.y + island.gate_top, y)
                        rect("GatPoly", x - island.length / 2, ends[0], x + island.length / 2, ends[1])
            low, high = min(xs) - half, max(xs) + half
            if net in self.ends:
                low, high = min(low, self.ends[net][0] - 0.15), max(high, self.ends[net][0] + 0.15)
            if net in self.bare:
                # Metal1 along these bars would add about 4 fF to cn and cp for nothing but a lower gate resistance.
                taps = [self.ends[net][0]] if net in self.ends else self.taps.get(net) or xs[:1]
                rect("GatPoly", low, y, high, y + 0.3)
                for x in taps:
                    rect("Cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)
                    rect("Metal1", x - 0.15, y, x + 0.15, y + 0.3)
                continue
            for x in xs:
                rect("Cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)
            rect("GatPoly", min(xs) - half, y, max(xs) + half, y + 0.3)
            if net in self.ends:
                low, high = min(min(xs) - half, self.ends[net][0] - 0.145), max(max(xs) + half, self.ends[net][0] + 0.145)
            rect("Metal1", low, y, high, y + 0.3)
        for island, gate, strip, side in self.ties:
            x_gate, x_strip = island.gates[gate][0], island.strips[strip][0]
            half = max(island.length / 2, 0.15)
            if side == "bottom":
                y = island.y + island.gate_bottom - 0.48
                rect("GatPoly", x_gate - island.length / 2, y, x_gate + island.length / 2, island.y + island.gate_bottom)
                rect("Metal1", x_strip - 0.08, y, x_strip + 0.08, island.y + 0.2)
            else:
                y = island.y + island.gate_top + 0.18
                rect("GatPoly", x_gate - island.length / 2, island.y + island.gate_top, x_gate + island.length / 2, y)
                rect("Metal1", x_strip - 0.08, island.y + island.height - 0.2, x_strip + 0.08, y + 0.3)
            rect("GatPoly", x_gate - half, y, x_gate + half, y + 0.3)
            rect("Cont", x_gate - 0.08, y + 0.07, x_gate + 0.08, y + 0.23)
            rect("Metal1", min(x_gate - half, x_strip - 0.08), y, max(x_gate + half, x_strip + 0.08), y + 0.3)


class Zone:
    """Metal3 tracks between two rows: nets of the row below on the lower tracks, of the row above on the upper ones,
    and nets that both rows reach in the middle. A net in split gets a track for each side."""

    def __init__(self, split=()):
        self.spans, self.sides, self.split = {}, {}, set(split)
        self.wide = set()   # nets kept 0.7 um from their neighbours rather than 0.3 um

    def key(self, net, side):
        return f"{net}@{side}" if net in self.split else net

    def need(self, net, x, side):
        key = self.key(net, side)
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))
        self.sides.setdefault(key, set()).add(side)

    def assign(self, order=()):
        order = list(order)
        groups = [[], [], []]
        for key, sides in self.sides.items():
            groups[0 if sides == {"below"} else 2 if sides == {"above"} else 1].append(key)
        self.track, tracks = {}, []
        for group in groups:
            start = len(tracks)
            for key in sorted(group, key=lambda k: (order.index(k) if k in order else len(order), k)):
                low, high = self.spans[key][0] - 0.3, self.spans[key][1] + 0.3
                for k in range(start, len(tracks)):
                    if all(high + 0.45 < a or low - 0.45 > b for a, b in tracks[k]):
                        tracks[k].append((low, high))
                        self.track[key] = k
                        break
                else:
                    tracks.append([(low, high)])
                    self.track[key] = len(tracks) - 1
        self.count = len(tracks)
        wide = [any(key.split("@")[0] in self.wide for key, k in self.track.items() if k == index)
                for index in range(self.count)]
        self.offsets = [0.0]
        for index in range(1, self.count):
            self.offsets.append(self.offsets[-1] + (1.0 if wide[index] or wide[index - 1] else TRACK))
        self.height = self.offsets[-1] + TRACK + 0.4 if self.count else 0.4
        return self.height

    def place(self, y_base):
        self.y_base = y_base
        for key in self.track:
            low, high = self.spans[key]
            rect("Metal3", low - 0.3, self.y(key) - 0.15, high + 0.3, self.y(key) + 0.15)
        return y_base + self.height

    def y(self, key):
        return self.y_base + 0.35 + self.offsets[self.track[key]]

    def keys(self, net):
        return [key for key in self.track if key.split("@")[0] == net]


rows = []


def row(name):
    rows.append(Row(name))
    return rows[-1]


# comparator tail
tail = row("tail")
tail.island("nmos", 3.0, 1.0, [(25, ["vss", "ctail"] * 13, ["nl"] * 25)], 4.0)
tail.side = {"nl": "bottom"}

# gain-stage tail and bias mirrors
mirrors = row("mirrors")
mirrors.island("nmos", 2.0, 1.0, [(10, ["vss", "gtail"] * 5 + ["vss"], ["nb"] * 10)], 4.0)
mirrors.island("nmos", 1.0, 1.0, [(1, ["pl", "vss"], ["nb"])], 19.0)
mirrors.island("nmos", 1.0, 1.0, [(5, ["vss", "nl"] * 3, ["nl"] * 5)], 22.0)
mirrors.side = {"nb": "bottom", "nl": "bottom"}
mirrors.taps = {"nb": mirrors.gates_of("nb")[::4]}

# gain pair: pairs of fingers in ABBA order, dummies at the ends tied to the tail
gain = row("gain")
A = (2, ["gtail", "gn", "gtail"], ["sig", "sig"])
B = (2, ["gtail", "gp", "gtail"], ["thr", "thr"])
DUMMY = (1, ["gtail", "gtail"], [None])
pair = gain.island("nmos", 2.0, 0.5, [DUMMY] + [A, B, B, A] * 6 + [DUMMY], 1.0)
gain.side = {"thr": "bottom", "sig": "top"}
gain.ties = [(pair, 0, 0, "bottom"), (pair, len(pair.gates) - 1, len(pair.strips) - 1, "bottom")]
gain.taps = {"thr": gain.gates_of("thr")[::4]}
gain.ends = {"sig": (pair.left - 0.6, "below")}

# comparator pair on the strip grid of the gain pair, so its stubs down to gn and gp clear the gain pair's
comparator = row("comparator")
x0 = pair.strips[22][0] - 0.15
cpair = comparator.island("nmos", 2.0, 0.5, [(1, ["cn", "ctail"], ["gp"]), (2, ["ctail", "cp", "ctail"], ["gn", "gn"]),
                                             (2, ["ctail", "cn", "ctail"], ["gp", "gp"]), (1, ["ctail", "cp"], ["gn"])], x0)
left_dummy = comparator.island("nmos", 2.0, 0.5, [(1, ["vss", "vss"], [None])], x0 - 2.06)
right_dummy = comparator.island("nmos", 2.0, 0.5, [(1, ["vss", "vss"], [None])], cpair.right + 0.88)
comparator.ties = [(left_dummy, 0, 0, "bottom"), (right_dummy, 0, 1, "bottom")]
comparator.side = {"gn": "bottom", "gp": "top"}
comparator.ends = {"gp": (x0 + 0.15 - 0.44, "below")}
comparator.taps = {"gn": [x for x, net in cpair.gates if net == "gn"]}

# single-ended stage sink and the small logic devices
logic_x = x0 - 14.3
comparator.island("nmos", 1.0, 1.0, [(3, ["vss", "so", "vss", "so"], ["nb"] * 3)], logic_x)
comparator.island("nmos", 0.5, 0.13, [(1, ["h0b", "vss"], ["hyst0"])], logic_x + 5.4)
comparator.island("nmos", 0.5, 0.13, [(1, ["h1b", "vss"], ["hyst1"])], logic_x + 7.1)
comparator.island("nmos", 1.0, 0.13, [(1, ["sb", "vss"], ["so"])], logic_x + 8.8)
comparator.island("nmos", 1.5, 0.13, [(1, ["out", "vss"], ["sb"])], logic_x + 10.5)
for net in ["nb", "hyst0", "hyst1", "so", "sb"]:
    island = next(i for i in comparator.islands if any(g == net for _, g in i.gates))
    comparator.side[net] = "top"
    comparator.ends[net] = (island.right + 0.45, "above")

# resistor loads, side by side, their gn and gp ends on gate positions of the gain pair
first = next(k for k, (x, _) in enumerate(pair.gates) if x > right_dummy.right + 1.0)
resistor_cell = pcell("rppd", {"w": "1u", "l": "16u", "b": "0"})
resistors = [(pair.gates[first][0] + 16.28, "gn"), (pair.gates[first + 1][0] + 16.28, "gp")]

# comparator loads: diode (D) and cross-coupled (X) units in pairs of fingers, mirrored order, dummies tied to vdd
loads = row("loads")
D_N = (2, ["vdd", "cn", "vdd"], ["cn", "cn"])
D_P = (2, ["vdd", "cp", "vdd"], ["cp", "cp"])
X_N = (2, ["vdd", "cn", "vdd"], ["cp", "cp"])
X_P = (2, ["vdd", "cp", "vdd"], ["cn", "cn"])
DUMMY_P = (1, ["vdd", "vdd"], [None])
array = loads.island("pmos", 0.15, 0.13, [DUMMY_P] + [D_N, D_P, X_N, X_P, X_P, X_N, D_P, D_N] * 4 + [DUMMY_P], 3.0)
loads.side = {"cn": "bottom", "cp": "top"}
loads.ends = {"cn": (array.left - 0.45, "above"), "cp": (array.right + 0.45, "above")}
loads.ties = [(array, 0, 0, "top"), (array, len(array.gates) - 1, len(array.strips) - 1, "bottom")]
loads.bare = {"cn", "cp"}

# switched cross-coupled pairs and the single-ended stage, all gated by cn and cp
switched = row("switched")
x = 3.0
for strips, gates, count, length in [(["s0n", "cn", "s0n"], "cp", 2, 0.13), (["s0p", "cp", "s0p"], "cn", 2, 0.13),
                                     (["s0p", "cp", "s0p"], "cn", 2, 0.13), (["s0n", "cn", "s0n"], "cp", 2, 0.13),
                                     (["s1n", "cn", "s1n"], "cp", 2, 0.15), (["s1p", "cp", "s1p"], "cn", 2, 0.15),
                                     (["cn", "s1n"], "cp", 1, 0.15), (["cp", "s1p"], "cn", 1, 0.15),
                                     (["s1p", "cp", "s1p"], "cn", 2, 0.15), (["s1n", "cn", "s1n"], "cp", 2, 0.15)]:
    island = switched.island("pmos", 0.15, length, [(count, strips, [gates] * count)], x)
    x = island.right + 0.6
stage = switched.island("pmos", 0.15, 0.13, [(14, ["vdd", "so"] * 7 + ["vdd"], ["cn"] * 14)], x + 0.4)
switched.side = {"cn": "bottom", "cp": "top"}
switched.ends = {"cn": (3.0 - 0.45, "above"), "cp": (stage.right + 0.45, "above")}
switched.bare = {"cn", "cp"}

# hysteresis switches, comparator bias mirror and the logic devices
top_row = row("switches")
top_row.island("pmos", 1.0, 0.13, [(2, ["vdd", "s0n", "vdd"], ["h0b"] * 2), (2, ["vdd", "s0p", "vdd"], ["h0b"] * 2)], 24.0)
top_row.island("pmos", 1.0, 0.13, [(3, ["s1n", "vdd", "s1n", "vdd"], ["h1b"] * 3),
                                   (3, ["vdd", "s1p", "vdd", "s1p"], ["h1b"] * 3)], 27.6)
top_row.island("pmos", 2.0, 1.0, [(4, ["vdd", "pl", "vdd", "nl", "vdd"], ["pl"] * 4)], 32.8)
top_row.island("pmos", 1.0, 0.13, [(1, ["h0b", "vdd"], ["hyst0"])], logic_x + 5.4)
top_row.island("pmos", 1.0, 0.13, [(1, ["h1b", "vdd"], ["hyst1"])], logic_x + 7.1)
top_row.island("pmos", 2.0, 0.13, [(1, ["sb", "vdd"], ["so"])], logic_x + 8.8)
top_row.island("pmos", 1.5, 0.13, [(2, ["vdd", "out", "vdd"], ["sb"] * 2)], logic_x + 10.5)
top_row.side = {net: "bottom" for net in ["h0b", "h1b", "pl", "hyst0", "hyst1", "so", "sb"]}


# Metal4 columns between the zones: net, x, zones it joins
COLUMNS = [("nl", 28.5, [0, 1, 2, 7]), ("pl", 34.0, [2, 6, 7]), ("gtail", 10.0, [2, 3]), ("ctail", 24.5, [1, 4]),
           ("vss", 6.0, [1, 2, 4]), ("vss", 27.0, [1, 2, 4]), ("nb", 11.2, [1, 4]),
           ("cn", 21.0, [4, 5, 6]), ("cp", 22.0, [4, 5, 6]), ("so", 16.0, [4, 6]), ("sb", 17.0, [4, 6, 7]),
           ("out", 18.0, [4, 7]), ("h0b", 12.0, [4, 6, 7]), ("hyst0", 12.6, [4, 6]), ("h1b", 13.5, [4, 6, 7]),
           ("hyst1", 14.4, [4, 6]), ("s0n", 24.6, [6, 7]), ("s0p", 25.6, [6, 7]), ("s1n", 27.0, [6, 7]),
           ("s1p", 29.5, [6, 7]), ("vdd", 9.0, [5, 6, 7]), ("vdd", 40.0, [4, 5, 6, 7])]

zones = [Zone() for _ in range(len(rows) + 1)]
zones[6].split = {"so"}
for index in (3, 4, 5, 6):
    zones[index].wide = {"cn", "cp", "gn", "gp"}
for index, this in enumerate(rows):
    for net, x, zone, _ in this.requests():
        if zone == "below":
            zones[index].need(net, x, "above")
        else:
            zones[index + 1].need(net, x, "below")
for x, net in resistors:
    zones[3].need(net, x - 16.28, "above")
    zones[4].need("vdd", x + 0.28, "below")
for net, x, joined in COLUMNS:
    for index in joined:
        zone = zones[index]
        for key in [key for key in zone.spans if key.split("@")[0] == net]:
            low, high = zone.spans[key]
            zone.spans[key] = (min(low, x), max(high, x))
        assert any(key.split("@")[0] == net for key in zone.spans), (net, index)
zones[3].assign(order=["gtail", "gp", "gn"])
zones[4].assign(order=["cn", "ctail", "cp"])
zones[5].assign(order=["cn", "cp", "vdd"])
zones[6].assign(order=["cn", "cp", "s0n", "s1n", "s0p", "s1p"])
for zone in zones[:3] + zones[7:]:
    zone.assign()


def extent(layers, y_low=-1000.0, y_high=1000.0):
    region = db.Region()
    for name in layers:
        region += db.Region(top.begin_shapes_rec(LAYER[name]))
    region &= db.Region(db.Box(nm(-1000), nm(y_low), nm(1000), nm(y_high)))
    return region.bbox().to_dtype(layout.dbu)


def tap_bar(kind, x1, y1, x2, y2):
    cell = pcell(kind, {"w": size(x2 - x1), "l": size(y2 - y1)})
    place(cell, x1, y1)


def stack(x, y, levels):
    for level in levels:
        rect({1: "Via1", 2: "Via2", 3: "Via3"}[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for name in ["Metal1", "Metal2", "Metal3", "Metal4"][levels[0] - 1:levels[-1] + 1]:
        rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def ring(kind, box, width):
    """Four tap bars around box, joined on Metal1. The sides stop short of the top and bottom bars, because the
    PCells centre their contacts and two bars that touch can bring contacts closer than 0.18 um."""
    x1, y1, x2, y2 = box.left - width, box.bottom - width, box.right + width, box.top + width
    tap_bar(kind, x1, y1, x2, y1 + width)
    tap_bar(kind, x1, y2 - width, x2, y2)
    tap_bar(kind, x1, y1 + width + 0.4, x1 + width, y2 - width - 0.4)
    tap_bar(kind, x2 - width, y1 + width + 0.4, x2, y2 - width - 0.4)
    for x in (x1, x2 - width):
        rect("Metal1", x + 0.08, y1 + 0.08, x + width - 0.08, y2 - 0.08)
    for y in (y1, y2 - width):
        rect("Metal1", x1 + 0.08, y + 0.08, x2 - 0.08, y + width - 0.08)
    return db.DBox(x1, y1, x2, y2)


# vertical stack: zone, row, zone, ... with the guard rings between the NMOS and PMOS rows
y = 0.0
for index, this in enumerate(rows):
    y = zones[index].place(y)
    if this is loads:
        nmos = extent(["Activ", "GatPoly", "Metal1", "pSD"]).enlarged(0.6, 0.6)
        nmos.bottom -= 0.8
        ptap = ring("ptap1", nmos, 0.8)
        ntap_bottom = ptap.top + 0.9
        y = max(y, ntap_bottom + 1.2)
    y = this.place(y)
    this.draw_gates()
    if this.islands[0].kind == "pmos":
        boxes = [box for island in this.islands for cell, _ in island.cells for box in shapes_of(cell, "pSD")]
        rect("pSD", min(i.left for i in this.islands) - 0.18, this.y + min(b.bottom for b in boxes),
             max(i.right for i in this.islands) + 0.18, this.y + max(b.top for b in boxes))
    if this is comparator:
        for x, net in resistors:
            place(resistor_cell, x, this.y + (0.0 if net == "gn" else 1.9), 1)
y = zones[-1].place(y)
pmos = extent(["Activ", "GatPoly", "Metal1"], ntap_bottom + 1.0).enlarged(0.8, 0.8)
pmos.bottom = ntap_bottom + 1.0
ntap = ring("ntap1", pmos, 1.0)
rect("NWell", ntap.left - 0.24, ntap.bottom - 0.24, ntap.right + 0.24, ntap.top + 0.24)

# gates, stubs and columns
for index, this in enumerate(rows):
    for net, x, zone, what in this.requests():
        target = zones[index] if zone == "below" else zones[index + 1]
        key = target.key(net, "above" if zone == "below" else "below")
        if what == "bar":
            stub(net, x, this.bar_y(net), target.y(key))
        else:
            stub(net, x, what.via_height(zone == "above"), target.y(key))
for x, net in resistors:
    low = comparator.y + (0.0 if net == "gn" else 1.9) + 0.5
    stub(net, x - 16.28, low, zones[3].y(net))
    stub("vdd", x + 0.28, low, zones[4].y("vdd"))
for net, x, joined in COLUMNS:
    heights = [zones[index].y(key) for index in joined for key in zones[index].keys(net)]
    if net == "vss":
        heights.append(ptap.bottom + 0.4)
        stack(x, ptap.bottom + 0.4, [1, 2, 3])
    if net == "vdd":
        heights.append(ntap.top - 0.5)
        stack(x, ntap.top - 0.5, [1, 2, 3])
    for height in heights:
        via(3, x, height)
    rect("Metal4", x - 0.15, min(heights) - 0.145, x + 0.15, max(heights) + 0.145)
    drawn_m4.append((x - 0.15, min(heights) - 0.145, x + 0.15, max(heights) + 0.145, net))

# ports
label("sig", zones[2].spans["sig"][0], zones[2].y("sig"))
label("thr", zones[2].spans["thr"][0], zones[2].y("thr"))
for net in ["hyst0", "hyst1", "nb", "out", "vdd", "vss"]:
    x1, y1, x2, y2, _ = next(column for column in drawn_m4 if column[4] == net)
    label(net, (x1 + x2) / 2, (y1 + y2) / 2, "Metal4")


# Stubs of different nets, or of one net that do not touch, must keep the Metal2 spacing.
def crowded(shapes, space):
    for i, (ax1, ay1, ax2, ay2, anet) in enumerate(shapes):
        for bx1, by1, bx2, by2, bnet in shapes[i + 1:]:
            gap = max(bx1 - ax2, ax1 - bx2, by1 - ay2, ay1 - by2)
            if gap < space and not (anet == bnet and gap <= 0):
                yield f"{anet} and {bnet} at ({ax1:.2f}, {ay1:.2f}) and ({bx1:.2f}, {by1:.2f})"


problems = list(crowded(drawn_m2, 0.21)) + list(crowded(drawn_m4, 0.21))
if problems:
    sys.exit("crowded stubs or columns:\n" + "\n".join(problems[:20]))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUT, options)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
