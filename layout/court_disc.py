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

cuts = {1: [], 2: [], 3: []}


def cut(level, x, y):
    """Two stubs or a stub and a stack of one net can meet on a track at nearly the same place. Their pads then
    touch, so the second cut is left out rather than drawn overlapping the first (V2.a, V3.a)."""
    if any(abs(x - a) < 0.41 and abs(y - b) < 0.41 for a, b in cuts[level]):
        return
    cuts[level].append((x, y))
    rect(f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(level, x, y):
    below, above = {1: ("Metal1", "Metal2"), 2: ("Metal2", "Metal3"), 3: ("Metal3", "Metal4")}[level]
    cut(level, x, y)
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
        self.rail = set()   # strip nets strapped on Metal1 down to the tap ring instead of a track
        self.pieces = {}    # bare gate net: bar pieces as (x low, x high, [(x of a tap, "below", "above" or None)])
        self.straps = set() # strip nets joined on Metal1 to their own net's bar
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
                  for island in self.islands for x, net in island.strips if net not in self.rail | self.straps]
        for net, side in self.side.items():
            if net in self.pieces:
                wanted += [(net, x, zone, "bar") for _, _, taps in self.pieces[net] for x, zone in taps if zone]
            elif net in self.ends:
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
            if net in self.pieces:
                # The drains of this net are strapped on Metal1 to the bar, so the bar carries them as well and
                # the row needs no tracks for them.
                straps = [(x, island) for island in self.islands for x, strip in island.strips
                          if strip == net and net in self.straps]
                for first, last, taps in self.pieces[net]:
                    joined = [(x, island) for x, island in straps if first <= x <= last]
                    inside = [g for g in xs if first <= g <= last] + [x for x, _ in taps + joined]
                    rect("GatPoly", min(inside) - half, y, max(inside) + half, y + 0.3)
                    for x, _ in taps:
                        rect("Cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)
                        rect("Metal1", x - 0.15, y, x + 0.15, y + 0.3)
                    for x, island in joined:
                        rect("Metal1", x - 0.08, min(y, island.y + 0.15), x + 0.08, max(y + 0.3, island.y + 0.15))
                        # Two rows can share a bar, and their straps can land closer than the contact space.
                        # The second strap then joins the first one's contact on Metal1.
                        near = [a for a, b in bar_contacts if abs(b - y) < 0.01 and abs(a - x) < 0.6]
                        if near:
                            rect("Metal1", min(x, near[0]) - 0.08, y, max(x, near[0]) + 0.08, y + 0.3)
                            continue
                        bar_contacts.append((x, y))
                        rect("Cont", x - 0.08, y + 0.07, x + 0.08, y + 0.23)
                assert all(any(first <= g <= last for first, last, _ in self.pieces[net]) for g in xs)
                assert all(any(first <= x <= last for first, last, _ in self.pieces[net]) for x, _ in straps)
                continue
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
bar_contacts = []


def row(name):
    rows.append(Row(name))
    return rows[-1]


resistors = []
JOINED = {"g2top"}


def resistor(this, width, length, x_left, height, left, right):
    """An rppd bar lying along the row, its left contact centred at x_left. Its ends go to the zone below (left) and
    the zone above (right), except nets in JOINED, which are wired on Metal1."""
    cell = pcell("rppd", {"w": size(width), "l": size(length), "b": "0"})
    resistors.append((this, cell, x_left, height, width, length, left, right))
    return x_left + length + 0.56


# comparator tail
tail = row("tail")
tail.island("nmos", 3.0, 1.0, [(38, ["vss", "ctail"] * 19 + ["vss"], ["nl"] * 38)], 1.0)
tail.side = {"nl": "bottom"}
tail.taps = {"nl": [min(tail.gates_of("nl"), key=lambda x: abs(x - 34.5))]}

# gain-stage tails and bias mirrors
mirrors = row("mirrors")
mirrors.island("nmos", 2.0, 1.0, [(10, ["vss", "gtail"] * 5 + ["vss"], ["nb"] * 10)], 4.0)
mirrors.island("nmos", 2.0, 1.0, [(6, ["vss", "g2tail"] * 3 + ["vss"], ["nb"] * 6)], 18.8)
mirrors.island("nmos", 1.0, 1.0, [(1, ["pl", "vss"], ["nb"])], 28.0)
mirrors.island("nmos", 1.0, 1.0, [(5, ["vss", "nl"] * 3, ["nl"] * 5)], 31.0)
mirrors.side = {"nb": "bottom", "nl": "bottom"}
mirrors.taps = {"nb": mirrors.gates_of("nb")[::4]}

# first gain pair: pairs of fingers in ABBA order, dummies at the ends tied to the tail
gain = row("gain")
A = (2, ["gtail", "gn", "gtail"], ["sig", "sig"])
B = (2, ["gtail", "gp", "gtail"], ["thr", "thr"])
DUMMY = (1, ["gtail", "gtail"], [None])
pair = gain.island("nmos", 2.0, 0.5, [DUMMY] + [A, B, B, A] * 6 + [DUMMY], 1.0)
gain.side = {"thr": "bottom", "sig": "top"}
gain.ties = [(pair, 0, 0, "bottom"), (pair, len(pair.gates) - 1, len(pair.strips) - 1, "bottom")]
gain.taps = {"thr": gain.gates_of("thr")[::4]}
gain.ends = {"sig": (pair.left - 0.6, "below")}
grid = [x for x, _ in pair.gates]


def on_grid(x, side):
    """The gain pair's gate position nearest x on the given side. Stubs that cross the gn and gp tracks sit there,
    0.44 um from the gain pair's own stubs."""
    return min(grid, key=lambda g: abs(g - x) + (100 if (g - x) * side < 0 else 0))


# second gain pair, centred under the comparator, its gate straps leaving at opposite ends
x0 = 16.0
stage2 = row("stage2")
A2 = (2, ["g2tail", "g2p", "g2tail"], ["gn", "gn"])
B2 = (2, ["g2tail", "g2n", "g2tail"], ["gp", "gp"])
DUMMY2 = (1, ["g2tail", "g2tail"], [None])
pair2 = stage2.island("nmos", 2.0, 0.25, [DUMMY2] + [A2, B2, B2, A2] * 2 + [DUMMY2], x0 - 3.03)
stage2.side = {"gp": "bottom", "gn": "top"}
stage2.down = {"g2tail"}
stage2.ties = [(pair2, 0, 0, "bottom"), (pair2, len(pair2.gates) - 1, len(pair2.strips) - 1, "top")]
stage2.ends = {"gn": (on_grid(pair2.left - 0.5, -1), "below"), "gp": (on_grid(pair2.right + 0.5, 1), "below")}

# first-stage loads, side by side, their gn and gp ends on gate positions of the gain pair
load_x = grid[grid.index(stage2.ends["gp"][0]) + 1]
resistor(stage2, 1.0, 16.0, load_x, 0.0, "gn", "vdd")
resistor(stage2, 1.0, 16.0, load_x + 0.88, 1.9, "gp", "vdd")

# comparator pair, its dummies tied to vss
comparator = row("comparator")
cpair = comparator.island("nmos", 2.0, 0.5, [(1, ["cn", "ctail"], ["g2p"]), (2, ["ctail", "cp", "ctail"], ["g2n", "g2n"]),
                                             (2, ["ctail", "cn", "ctail"], ["g2p", "g2p"]), (1, ["ctail", "cp"], ["g2n"])], x0)
left_dummy = comparator.island("nmos", 2.0, 0.5, [(1, ["vss", "vss"], [None])], x0 - 2.06)
right_dummy = comparator.island("nmos", 2.0, 0.5, [(1, ["vss", "vss"], [None])], cpair.right + 0.88)
comparator.ties = [(left_dummy, 0, 0, "bottom"), (right_dummy, 0, 1, "bottom")]
comparator.side = {"g2p": "bottom", "g2n": "top"}
comparator.ends = {"g2n": (x0 + 0.15 - 0.44, "below")}
comparator.taps = {"g2p": [x for x, net in cpair.gates if net == "g2p"]}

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

# second-stage loads side by side, joined at g2top, with the common resistor beside them
x = right_dummy.right + 1.0
g2top = [resistor(comparator, 1.0, 16.0, x, 0.0, "g2n", "g2top"),
         resistor(comparator, 1.0, 16.0, x + 0.88, 1.9, "g2p", "g2top")]
common_x = g2top[1] + 1.6
resistor(comparator, 2.0, 11.0, common_x, 0.45, "g2top", "vdd")

# comparator loads: diode (D) and cross-coupled (X) units in pairs of fingers, blocks gated by cn and cp in ABBA
# order, dummies tied to vdd
loads = row("loads")
D_N = (2, ["vdd", "cn", "vdd"], ["cn", "cn"])
D_P = (2, ["vdd", "cp", "vdd"], ["cp", "cp"])
X_N = (2, ["vdd", "cn", "vdd"], ["cp", "cp"])
X_P = (2, ["vdd", "cp", "vdd"], ["cn", "cn"])
DUMMY_P = (1, ["vdd", "vdd"], [None])
GATED_N = [D_N, X_P] * 4
GATED_P = [D_P, X_N] * 4
array = loads.island("pmos", 0.15, 0.13, [DUMMY_P] + GATED_N + GATED_P + GATED_P[::-1] + GATED_N[::-1] + [DUMMY_P], 3.0)
loads.side = {"cn": "bottom", "cp": "top"}
LINK = array.left - 0.45


def nearest(net, x):
    return min((strip for strip, name in array.strips if name == net), key=lambda strip: abs(strip - x))


loads.pieces = {"cn": [(array.left, array.right, [(nearest("cn", 18.3), "below"), (LINK, None)])],
                "cp": [(array.left, array.right, [(nearest("cp", 20.3), "below")])]}
loads.ties = [(array, 0, 0, "top"), (array, len(array.gates) - 1, len(array.strips) - 1, "top")]
loads.bare = {"cn", "cp"}
loads.rail = {"vdd"}
loads.straps = {"cn", "cp"}

# switched cross-coupled pairs and the single-ended stage, all gated by cn and cp
switched = row("switched")
S0N = (["s0n", "cn", "s0n"], "cp")
S0P = (["s0p", "cp", "s0p"], "cn")
S1N = (["s1n", "cn", "s1n"], "cp")
S1P = (["s1p", "cp", "s1p"], "cn")
stage = switched.island("pmos", 0.15, 0.13, [(14, ["vdd", "so"] * 7 + ["vdd"], ["cn"] * 14)], 3.0)
x = stage.right + 0.6
for strips, gate in [S0N, S0P, (["cn", "s0n"], "cp"), (["cp", "s0p"], "cn"), S0P, S0N] + [S1N, S1P, S1P, S1N] * 2:
    count = len(strips) - 1
    island = switched.island("pmos", 0.15, 0.13, [(count, strips, [gate] * count)], x)
    x = island.right + 0.6
switched.side = {"cp": "bottom", "cn": "top"}
switched.pieces = {"cp": [(stage.left, island.right, [])], "cn": [(stage.left, island.right, [(LINK, None)])]}
switched.bare = {"cn", "cp"}
switched.straps = {"cn", "cp"}

# hysteresis switches, comparator bias mirror and the logic devices
top_row = row("switches")
top_row.island("pmos", 1.0, 0.13, [(6, ["vdd", "s0n"] * 3 + ["vdd"], ["h0b"] * 6),
                                   (6, ["vdd", "s0p"] * 3 + ["vdd"], ["h0b"] * 6)], 14.6)
top_row.island("pmos", 1.0, 0.13, [(8, ["vdd", "s1n"] * 4 + ["vdd"], ["h1b"] * 8),
                                   (8, ["vdd", "s1p"] * 4 + ["vdd"], ["h1b"] * 8)], 21.8)
top_row.island("pmos", 2.0, 1.0, [(4, ["vdd", "pl", "vdd", "nl", "vdd"], ["pl"] * 4)], 31.5)
top_row.island("pmos", 1.0, 0.13, [(1, ["h0b", "vdd"], ["hyst0"])], logic_x + 5.4)
top_row.island("pmos", 1.0, 0.13, [(1, ["h1b", "vdd"], ["hyst1"])], logic_x + 7.1)
top_row.island("pmos", 2.0, 0.13, [(1, ["sb", "vdd"], ["so"])], logic_x + 8.8)
top_row.island("pmos", 1.5, 0.13, [(2, ["vdd", "out", "vdd"], ["sb"] * 2)], logic_x + 10.5)
top_row.side = {net: "bottom" for net in ["h0b", "h1b", "pl", "hyst0", "hyst1", "so", "sb"]}


# Metal4 columns between the zones: net, x, zones it joins
COLUMNS = [("nl", 34.5, [0, 1, 2, 8]), ("pl", 32.6, [2, 7, 8]), ("gtail", 10.0, [2, 3]), ("g2tail", 22.0, [2, 3]),
           ("ctail", 19.1, [1, 5]), ("vss", 1.64, [1, 2, 5]), ("vss", 23.0, [1, 2, 5]), ("nb", 6.84, [1, 5]),
           ("so", 11.64, [5, 7]), ("sb", 12.64, [5, 7, 8]),
           ("out", 13.64, [5, 8]), ("h0b", 7.64, [5, 7, 8]), ("hyst0", 8.24, [5, 7]), ("h1b", 9.14, [5, 7, 8]),
           ("hyst1", 10.04, [5, 7]), ("s0n", 14.3, [7, 8]), ("s0p", 15.0, [7, 8]), ("s1n", 23.0, [7, 8]),
           ("s1p", 27.0, [7, 8]), ("vdd", 4.64, [7, 8]), ("vdd", 41.0, [4, 5, 7, 8])]

zones = [Zone() for _ in range(len(rows) + 1)]
zones[7].split = {"so"}
for index in (3, 4, 5, 6, 7):
    zones[index].wide = {"cn", "cp", "gn", "gp", "g2n", "g2p"}
for index, this in enumerate(rows):
    for net, x, zone, _ in this.requests():
        if zone == "below":
            zones[index].need(net, x, "above")
        else:
            zones[index + 1].need(net, x, "below")
for this, cell, x, height, width, length, left, right in resistors:
    index = rows.index(this)
    if left not in JOINED:
        zones[index].need(left, x, "above")
    if right not in JOINED:
        zones[index + 1].need(right, x + length + 0.56, "below")
for net, x, joined in COLUMNS:
    for index in joined:
        zone = zones[index]
        for key in [key for key in zone.spans if key.split("@")[0] == net]:
            low, high = zone.spans[key]
            zone.spans[key] = (min(low, x), max(high, x))
        assert any(key.split("@")[0] == net for key in zone.spans), (net, index)
zones[3].assign(order=["gtail", "gp", "gn"])
zones[4].assign(order=["vdd", "g2n", "g2p"])
zones[5].assign(order=["cn", "ctail", "cp"])
assert not zones[6].spans
zones[6].assign()
zones[7].assign(order=["cn", "cp", "s0n", "s1n", "s0p", "s1p"])
for zone in zones[:3] + zones[8:]:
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
        cut(level, x, y)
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
    if this is switched:
        # The switched pairs share the cp bar on top of the load array.
        y = loads.top_bar - 0.2
    y = this.place(y)
    this.draw_gates()
    if this.islands[0].kind == "pmos":
        boxes = [box for island in this.islands for cell, _ in island.cells for box in shapes_of(cell, "pSD")]
        rect("pSD", min(i.left for i in this.islands) - 0.18, this.y + min(b.bottom for b in boxes),
             max(i.right for i in this.islands) + 0.18, this.y + max(b.top for b in boxes))
    for owner, cell, x, height, width, length, left, right in resistors:
        if owner is this:
            place(cell, x + length + 0.28, this.y + height, 1)
y = zones[-1].place(y)
pmos = extent(["Activ", "GatPoly", "Metal1"], ntap_bottom + 1.0).enlarged(0.8, 0.8)
pmos.bottom = ntap_bottom + 1.0
ntap = ring("ntap1", pmos, 1.0)
rect("NWell", ntap.left - 0.24, ntap.bottom - 0.24, ntap.right + 0.24, ntap.top + 0.24)

# vdd rails of the load array
for this in rows:
    for island in this.islands:
        for x, net in island.strips:
            if net in this.rail:
                rect("Metal1", x - 0.08, ntap.bottom + 0.5, x + 0.08, island.y + 0.15)

# gates, stubs and columns
for index, this in enumerate(rows):
    for net, x, zone, what in this.requests():
        target = zones[index] if zone == "below" else zones[index + 1]
        key = target.key(net, "above" if zone == "below" else "below")
        if what == "bar":
            stub(net, x, this.bar_y(net), target.y(key))
        else:
            stub(net, x, what.via_height(zone == "above"), target.y(key))
for this, cell, x, height, width, length, left, right in resistors:
    index, middle = rows.index(this), this.y + height + width / 2
    if left not in JOINED:
        stub(left, x, middle, zones[index].y(left))
    if right not in JOINED:
        stub(right, x + length + 0.56, middle, zones[index + 1].y(right))

# cn link between the two cn bars, left of both rows
low, high = loads.bar_y("cn"), switched.bar_y("cn")
rect("Metal2", LINK - 0.1, low - 0.145, LINK + 0.1, high + 0.145)
drawn_m2.append((LINK - 0.1, low - 0.145, LINK + 0.1, high + 0.145, "cn"))
via(1, LINK, low)
via(1, LINK, high)

# g2top: the right heads of the second-stage loads and the left head of the common resistor
low, high = comparator.y + 0.35, comparator.y + 2.88
rect("Metal1", g2top[0] - 0.15, low, g2top[1] + 0.15, low + 0.3)
rect("Metal1", g2top[1] - 0.15, low, g2top[1] + 0.15, high)
rect("Metal1", g2top[1] - 0.15, comparator.y + 1.3, common_x + 0.15, comparator.y + 1.6)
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
