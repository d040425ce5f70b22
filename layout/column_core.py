import os
import sys

import pya

OUT = os.environ.get("COLUMN_CORE_GDS", "build/layout/column_core.gds")

# DEVICE SIZES
# w is the total width in um, l the length, fingers as in the schematic, since
# the finger width sets the mirror ratios. The pairs are drawn as single-finger
# instances and PreAmp2's tail as two halves; LVS adds the widths back up.
SIZE = {
    # column bias
    "bias_ref": (1.0, 2.0, 1),
    "bias_copy": (1.0, 2.0, 1),
    "bias_diode": (2.0, 2.0, 1),
    "bias_cap_n": (4.0, 4.0, 1),
    "bias_cap_p": (4.0, 4.0, 1),
    # level shifter
    "ls_inv_p": (0.6, 0.13, 1),
    "ls_inv_n": (0.3, 0.13, 1),
    "ls_pull": (2.0, 0.45, 1),
    "ls_load": (0.3, 0.8, 1),
    "ls_buf_p": (1.0, 0.45, 1),
    "ls_buf_n": (0.5, 0.45, 1),
    # sampling, auto-zero and bandwidth switches
    "s_s_n": (1.0, 0.45, 1),
    "s_s_p": (2.0, 0.45, 1),
    "s_c": (4.0, 0.45, 1),
    "s_c_dummy": (11.4, 0.45, 2),
    "s_h_n": (1.0, 0.45, 1),
    "s_h_p": (2.0, 0.45, 1),
    "s_r": (1.0, 0.45, 1),
    "s_a": (0.3, 0.8, 1),
    "s_bw": (1.0, 0.45, 1),
    "s_bw_hold": (0.3, 0.45, 1),
    "c_bw2": (12.0, 5.0, 2),
    "c_bw3": (6.0, 5.0, 2),
    # PreAmp1
    "pa1_tail": (8.0, 2.0, 1),
    "pa1_pair": (32.0, 0.5, 4),
    "pa1_load": (4.0, 0.5, 2),
    "pa1_clamp": (0.3, 2.0, 1),
    # PreAmp2
    "pa2_tail": (32.0, 2.0, 16),
    "pa2_pair": (8.0, 1.2, 2),
    # PreAmp3
    "pa3_tail": (16.0, 2.0, 8),
    "pa3_pair": (3.0, 0.5, 1),
    # output stage
    "co_tail": (6.0, 2.0, 3),
    "co_pair": (2.0, 0.5, 1),
    "co_keep": (0.5, 2.0, 1),
    "co_diode": (0.5, 0.4, 1),
    "co_mirror_p": (1.0, 0.4, 1),
    "co_mirror_n": (0.5, 0.4, 1),
    "co_inv1_p": (0.3, 0.26, 1),
    "co_inv1_n": (1.0, 0.13, 1),
    "co_inv2_p": (0.6, 0.13, 1),
    "co_inv2_n": (0.3, 0.13, 1),
}

# rppd loads: total l, drawn as straight series segments of equal length
RESISTOR = {
    "pa2_load": (0.5, 76.9, 2),
    "pa3_load": (0.5, 153.8, 4),
}

# cap_cmim w and l, as in spice/column_core.spice
CAPACITOR = {
    "c_s": (17.25, 17.25),
    "c_h": (18.2, 18.2),
    "c_d": (9.3, 49.82),
}

# GRID
DEVICE_WIDTH = 22.5  # rows are right-aligned to this edge
TRACK_START = DEVICE_WIDTH + 1.0  # first track; the others lie over the devices
TRACK_PITCH = 0.5
SLOT_PITCH = 0.45
DEVICE_GAP = 0.6
RING_GAP = 0.8
BAND_GAP = 0.8
RING = 1.1  # guard ring's outer edge beyond the active area

LEVEL_SHIFTERS = [("s_s", "ss"), ("s_r", "sr"), ("s_c", "sc"), ("s_h", "sh"), ("s_a", "sa"), ("s_bw", "bw")]
# Signal nets are kept a slot and a track clear of every other net, and the
# two halves of a differential pair further apart, to keep coupling (doubled
# for a pair by its opposite swing) off the chain's high-impedance nodes.
QUIET = {"p1", "p2", "p3", "o1p", "o1n", "i2p", "i2n", "o2p", "o2n", "o3p", "o3n",
         "pa1_tail", "co_dp", "co_dn", "co_nm", "co_x", "co_xb", "comp"}
PAIRS = [("o1p", "o1n"), ("i2p", "i2n"), ("o2p", "o2n"), ("o3p", "o3n"), ("co_dp", "co_dn"), ("co_x", "co_xb")]
PARTNER = {a: b for pair in PAIRS for a, b in (pair, pair[::-1])}
# Nets after PreAmp2 by the delay that a femtofarad costs them at ss_cold, most
# costly first (x about 0.22 ns/fF, o3 0.05, o2 0.03). They take the nearest
# slots and the tracks nearest their pins, in this order.
SENSITIVE = ["co_x", "o3p", "o3n", "co_xb", "comp", "co_dp", "co_dn", "o2p", "o2n", "co_nm"]
WIDE = {"o2p", "o2n", "o3p", "o3n"}  # two free tracks either side
OFF_PATH = {"pa2_tail", "pa3_tail", "bwp", "bwn", "bw3p", "bw3n"}  # rows above the output stage
PORTS = "pix vrc vrf vcm1 vcm2 ibias s_s s_r s_c s_h s_a s_bw comp vdda vdd vss".split()

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "m3_pin": (30, 2), "m3_label": (30, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("column_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    x, y = snap(x), snap(y)
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def um(value):
    return f"{value:.3f}u"


def fail(message):
    # KLayout exits with status 0 on sys.exit("text"), so the status is given apart.
    print(f"column_core: {message}", file=sys.stderr)
    sys.exit(1)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(f"PCell {name} is not available: set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return cell


def shapes_of(cell, name):
    return sorted((shape.dbox for shape in cell.each_shape(layer[name]) if shape.is_box()), key=lambda box: box.left)


# DEVICE ITEMS
# An item is drawn with its active area from y = 0 up to its height. Its pins
# are (net, x, y, side, layer): a pin on side "up" is joined by a vertical stub
# upwards to a slot of its row, one on side "down" by a stub downwards.
class Mos:
    def __init__(self, kind, nets, size, fingers=None, split=1):
        self.kind = kind
        self.drain, self.gate, self.source, self.bulk = nets
        width, self.length, drawn = SIZE[size]
        self.fingers = fingers or drawn
        self.cell = pcell(kind, {"w": um(width / split), "l": um(self.length), "ng": self.fingers})
        self.activ = max(shapes_of(self.cell, "activ"), key=lambda box: box.area())
        self.strips = []
        for box in shapes_of(self.cell, "m1"):
            # some variants carry each strip twice
            if box.height() > 0.1 and not any(box.overlaps(strip) for strip in self.strips):
                self.strips.append(box)
        self.gates = shapes_of(self.cell, "gatpoly")
        self.size = self.activ.width()
        self.height = self.activ.height()
        self.top, self.bottom = self.height + 0.18, -0.58
        self.pmos = kind.startswith("pmos")
        self.hv = kind.endswith("HV")

    def gate_span(self, x):
        shift = x - self.activ.left
        left, right = self.gates[0].left + shift, self.gates[-1].right + shift
        middle = (left + right) / 2
        return min(left, middle - 0.2), middle, max(right, middle + 0.2)

    def pins(self, x, y):
        shift = x - self.activ.left
        found = [(self.source if index % 2 == 0 else self.drain, strip.center().x + shift, y + self.height - 0.2, "up", "m1")
                 for index, strip in enumerate(self.strips)]
        return found + [(self.gate, self.gate_span(x)[1], y - 0.3, "down", "m1")]

    def draw(self, x, y):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x - self.activ.left, y))))
        left, middle, right = self.gate_span(x)
        rect("gatpoly", left, y - 0.58, right, y - 0.14)
        square("cont", middle, y - 0.37, 0.16)
        rect("m1", middle - 0.2, y - 0.5, middle + 0.2, y - 0.24)


class Tap:
    def __init__(self, kind, net, height):
        self.kind, self.net = kind, net
        self.cell = pcell(kind, {"w": "1u", "l": um(height)})
        self.size, self.height = 1.0, height
        self.top, self.bottom = height + 0.24, -0.24
        self.pmos = self.hv = False

    def pins(self, x, y):
        return [(self.net, x + 0.5, y + self.height - 0.2, "up", "m1")]

    def draw(self, x, y):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


class Resistors:
    """Two loads as interleaved straight segments, chained at alternate ends."""

    def __init__(self, name, pattern, chains):
        width, length, segments = RESISTOR[name]
        self.name, self.pattern, self.chains = name, pattern, chains
        self.body = length / segments
        self.cell = pcell("rppd", {"w": um(width), "l": um(self.body)})
        self.pitch = 1.5
        self.size = self.pitch * (len(pattern) - 1) + width
        self.height = self.body
        self.top, self.bottom = self.body + 0.61, -0.61
        self.pmos = self.hv = False

    def pins(self, x, y):
        found, count = [], {side: 0 for side in self.chains}
        for index, side in enumerate(self.pattern):
            start, end = self.chains[side]
            k, last = count[side], self.pattern.count(side) - 1
            count[side] += 1
            # segment k joins segment k + 1 at the top for even k, at the bottom for odd k
            below = start if k == 0 else end if k == last else f"{self.name}_{side}{k - 1 if k % 2 == 0 else k}"
            above = f"{self.name}_{side}{k if k % 2 == 0 else k - 1}"
            left = x + index * self.pitch
            found.append((below, left + 0.25, y - 0.28, "down", "m1"))
            found.append((above, left + 0.25, y + self.body + 0.28, "up", "m1"))
        return found

    def draw(self, x, y):
        for index in range(len(self.pattern)):
            top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x + index * self.pitch, y))))


class Capacitor:
    """A MIM whose plates are brought out below it (or above it), each by a Metal4 stub."""

    def __init__(self, name, top_net, bottom_net, mirror=False, above=False, apart=0.0):
        self.w, self.l = CAPACITOR[name]
        self.top_net, self.bottom_net, self.mirror, self.above = top_net, bottom_net, mirror, above
        self.cell = pcell("cmim", {"w": um(self.w), "l": um(self.l)})
        # apart: extra space on the side that faces the pair's other plate
        # (right of a plain one, left of a mirrored one)
        self.shift = apart if mirror else 0.0
        self.size = self.w + 1.2 + apart
        self.height = self.l
        self.top, self.bottom = (self.l + 3.6, -0.6) if above else (self.l + 0.6, -3.6)
        self.pmos = self.hv = False

    def out(self, y, depth):
        """A height depth um beyond the plate edge that carries the tabs."""
        return y + self.l + depth if self.above else y - depth

    def plates(self, x):
        bottom_x, top_x = snap(0.25 * self.w), snap(0.75 * self.w)
        if self.mirror:
            bottom_x, top_x = self.w - bottom_x, self.w - top_x
        return x + self.shift + 0.6 + bottom_x, x + self.shift + 0.6 + top_x

    def pins(self, x, y):
        bottom_x, top_x = self.plates(x)
        side = "up" if self.above else "down"
        return [(self.bottom_net, bottom_x, self.out(y, 1.3), side, "m4"), (self.top_net, top_x, self.out(y, 3.3), side, "m4")]

    def draw(self, x, y):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(pya.DVector(x + self.shift + 0.6, y))))
        bottom_x, top_x = self.plates(x)
        out = lambda depth: self.out(y, depth)
        rect("m5", bottom_x - 0.4, out(1.6), bottom_x + 0.4, out(0.5))
        square("via4", bottom_x, out(1.3), 0.19)
        rect("tm1", top_x - 0.82, out(3.3), top_x + 0.82, out(-0.5))
        square("topvia1", top_x, out(2.6), 0.42)
        rect("m5", top_x - 0.5, out(3.6), top_x + 0.5, out(2.1))
        square("via4", top_x, out(3.3), 0.19)


# NETLIST
def level_shifter(inp, out):
    inb, x, xb = f"ls_{out}_inb", f"ls_{out}_x", f"ls_{out}_xb"
    return {
        "inv_p": Mos("pmos", (inb, inp, "vdd", "vdd"), "ls_inv_p"),
        "inv_n": Mos("nmos", (inb, inp, "vss", "vss"), "ls_inv_n"),
        "pull_1": Mos("nmosHV", (xb, inp, "vss", "vss"), "ls_pull"),
        "pull_2": Mos("nmosHV", (x, inb, "vss", "vss"), "ls_pull"),
        "load_1": Mos("pmosHV", (xb, x, "vdda", "vdda"), "ls_load"),
        "load_2": Mos("pmosHV", (x, xb, "vdda", "vdda"), "ls_load"),
        "buf_bp": Mos("pmosHV", (f"{out}_hvb", x, "vdda", "vdda"), "ls_buf_p"),
        "buf_bn": Mos("nmosHV", (f"{out}_hvb", x, "vss", "vss"), "ls_buf_n"),
        "buf_p": Mos("pmosHV", (f"{out}_hv", xb, "vdda", "vdda"), "ls_buf_p"),
        "buf_n": Mos("nmosHV", (f"{out}_hv", xb, "vss", "vss"), "ls_buf_n"),
    }


def matched_pair(kind, a_nets, b_nets, dummy, bulk, size):
    """Single-finger halves in A B B A order, a shorted dummy at each end."""
    fingers = SIZE[size][2]
    halves = {"A": a_nets, "B": b_nets}
    ends = (dummy, dummy, dummy, bulk)
    order = "ABBA" * (fingers // 2)
    return ([Mos(kind, ends, size, fingers=1, split=fingers)]
            + [Mos(kind, halves[side], size, fingers=1, split=fingers) for side in order]
            + [Mos(kind, ends, size, fingers=1, split=fingers)])


class Ringed(list):
    """Items whose rows get a guard ring; the other rows have a tap at each end."""


shifters = [level_shifter(inp, out) for inp, out in LEVEL_SHIFTERS]
pa1_pair = matched_pair("pmosHV", ("o1n", "p1", "pa1_tail", "pa1_tail"), ("o1p", "vcm1", "pa1_tail", "pa1_tail"),
                        "pa1_tail", "pa1_tail", "pa1_pair")

# ROWS
# Each entry is drawn as one or more rows of items sharing a well, an implant
# and an oxide: (well net or None, items).
ROWS = [
    # level shifters and bias
    ("vdd", [s["inv_p"] for s in shifters]),
    (None, [s["inv_n"] for s in shifters]
     + [Mos("nmos", ("vbn", "vbn", "vss", "vss"), "bias_diode"),
        Mos("nmos", ("vss", "vbn", "vss", "vss"), "bias_cap_n")]),
    (None, [s[k] for s in shifters for k in ("pull_1", "pull_2", "buf_bn", "buf_n")]),
    ("vdda", [s[k] for s in shifters for k in ("load_1", "load_2", "buf_bp", "buf_p")]),
    ("vdda", [Mos("pmosHV", ("ibias", "ibias", "vdda", "vdda"), "bias_ref"),
              Mos("pmosHV", ("vbn", "ibias", "vdda", "vdda"), "bias_copy"),
              Mos("pmosHV", ("vdda", "ibias", "vdda", "vdda"), "bias_cap_p"),
              Mos("pmosHV", ("pix", "ss_hvb", "p2", "vdda"), "s_s_p"),
              Mos("pmosHV", ("vrf", "sh_hvb", "p3", "vdda"), "s_h_p")]),

    # sampling switches, C_H and C_S
    (None, [Mos("nmosHV", ("pix", "ss_hv", "p2", "vss"), "s_s_n"),
            Mos("nmosHV", ("vrc", "sc_hv", "p2", "vss"), "s_c"),
            Mos("nmosHV", ("p2", "sc_hvb", "p2", "vss"), "s_c_dummy"),
            Mos("nmosHV", ("vrf", "sh_hv", "p3", "vss"), "s_h_n")]),
    (None, [Capacitor("c_h", "p2", "p3")]),
    (None, [Capacitor("c_s", "p1", "p2", above=True)]),

    # PreAmp1, reset switch and C_D
    ("vdda", [Mos("pmosHV", ("pa1_tail", "ibias", "vdda", "vdda"), "pa1_tail")]),
    ("pa1_tail", Ringed(pa1_pair)),
    (None, [Mos("nmosHV", ("p1", "sr_hv", "vcm1", "vss"), "s_r"),
            Mos("nmosHV", ("o1n", "o1n", "vss", "vss"), "pa1_load"),
            Mos("nmosHV", ("o1p", "o1p", "vss", "vss"), "pa1_load")]),
    (None, [Mos("nmosHV", ("o1p", "vcm1", "o1n", "vss"), "pa1_clamp")]),
    # C_D's bottom plates (o1n, o1p) 1.8 um apart, as far as the row allows: at 0.6 um
    # they coupled 6.1 fF across PreAmp1's outputs, and now 3.4 fF with the wiring
    (None, [Capacitor("c_d", "i2p", "o1n", above=True, apart=0.6),
            Capacitor("c_d", "i2n", "o1p", mirror=True, above=True, apart=0.6)]),
    (None, [Mos("nmosHV", ("i2p", "sa_hv", "vcm2", "vss"), "s_a"),
            Mos("nmosHV", ("i2n", "sa_hv", "vcm2", "vss"), "s_a")]),

    # PreAmp2 and its bandwidth limit
    (None, Ringed(matched_pair("nmos", ("o2n", "i2p", "pa2_tail", "vss"), ("o2p", "i2n", "pa2_tail", "vss"), "vss", "vss", "pa2_pair"))),
    (None, [Resistors("pa2_load", "ABBA", {"A": ("vdd", "o2n"), "B": ("vdd", "o2p")})]),
    (None, [Mos("nmosHV", ("o2p", "bw_hv", "bwp", "vss"), "s_bw"),
            Mos("nmosHV", ("o2n", "bw_hv", "bwn", "vss"), "s_bw"),
            Mos("nmosHV", ("bwp", "bw_hvb", "vcm2", "vss"), "s_bw_hold"),
            Mos("nmosHV", ("bwn", "bw_hvb", "vcm2", "vss"), "s_bw_hold")]),

    # PreAmp3 and its bandwidth limit
    (None, Ringed([Mos("nmos", ("o3n", "o2p", "pa3_tail", "vss"), "pa3_pair"),
                   Mos("nmos", ("o3p", "o2n", "pa3_tail", "vss"), "pa3_pair")])),
    (None, [Resistors("pa3_load", "ABBAABBA", {"A": ("vdd", "o3n"), "B": ("vdd", "o3p")})]),
    (None, [Mos("nmosHV", ("o3p", "bw_hv", "bw3p", "vss"), "s_bw"),
            Mos("nmosHV", ("o3n", "bw_hv", "bw3n", "vss"), "s_bw"),
            Mos("nmosHV", ("bw3p", "bw_hvb", "vcm2", "vss"), "s_bw_hold"),
            Mos("nmosHV", ("bw3n", "bw_hvb", "vcm2", "vss"), "s_bw_hold")]),

    # output stage
    (None, [Mos("nmos", ("co_tail", "vbn", "vss", "vss"), "co_tail"),
            Mos("nmos", ("co_dp", "o3p", "co_tail", "vss"), "co_pair"),
            Mos("nmos", ("co_dn", "o3n", "co_tail", "vss"), "co_pair"),
            Mos("nmos", ("co_dp", "vbn", "vss", "vss"), "co_keep"),
            Mos("nmos", ("co_dn", "vbn", "vss", "vss"), "co_keep"),
            Mos("nmos", ("co_nm", "co_nm", "vss", "vss"), "co_mirror_n"),
            Mos("nmos", ("co_x", "co_nm", "vss", "vss"), "co_mirror_n"),
            Mos("nmos", ("co_xb", "co_x", "vss", "vss"), "co_inv1_n"),
            Mos("nmos", ("comp", "co_xb", "vss", "vss"), "co_inv2_n")]),
    ("vdd", [Mos("pmos", ("co_dp", "co_dp", "vdd", "vdd"), "co_diode"),
             Mos("pmos", ("co_dn", "co_dn", "vdd", "vdd"), "co_diode"),
             Mos("pmos", ("co_x", "co_dp", "vdd", "vdd"), "co_mirror_p"),
             Mos("pmos", ("co_nm", "co_dn", "vdd", "vdd"), "co_mirror_p"),
             Mos("pmos", ("co_xb", "co_x", "vdd", "vdd"), "co_inv1_p"),
             Mos("pmos", ("comp", "co_xb", "vdd", "vdd"), "co_inv2_p")]),

    # tails and bandwidth capacitors
    # They sit beyond the output stage so that o2 and o3 do not run past them.
    (None, [Mos("nmos", ("pa3_tail", "vbn", "vss", "vss"), "pa3_tail")]),
    (None, [Mos("nmos", ("pa2_tail", "vbn", "vss", "vss"), "pa2_tail", fingers=8, split=2),
            Mos("nmos", ("pa2_tail", "vbn", "vss", "vss"), "pa2_tail", fingers=8, split=2)]),
    (None, [Mos("nmos", ("vss", "bw3p", "vss", "vss"), "c_bw3"),
            Mos("nmos", ("vss", "bw3n", "vss", "vss"), "c_bw3")]),
    (None, [Mos("nmos", ("vss", "bwp", "vss", "vss"), "c_bw2"),
            Mos("nmos", ("vss", "bwn", "vss", "vss"), "c_bw2")]),
]


# PLACEMENT
def split(items, gap):
    """Rows of transistors no wider than the device field, with room for a tap at each end."""
    if not all(isinstance(item, Mos) for item in items):
        return [items]
    rows, row, width = [], [], 2 * (1.0 + gap)
    for item in items:
        if row and width + item.size > DEVICE_WIDTH:
            rows.append(row)
            row, width = [], 2 * (1.0 + gap)
        row.append(item)
        width += item.size + gap
    return rows + [row]


def guard_ring(left, base, height, well, hv, stubs):
    """A tap ring round a row of transistors, its wells and implants.

    The ring is wired only in the end taps, so the stubs of the row cross its
    top and bottom sides on Metal1. Contacts with their own Metal1 pads sit
    between the stubs, to keep every part of the ring near a contact (LU.d)."""
    right, low, high = DEVICE_WIDTH, base - RING, base + height + RING
    sides = [(left, low, right, low + 0.3), (left, high - 0.3, right, high),
             (left, low, left + 1.0, high), (right - 1.0, low, right, high)]
    for side in sides:
        rect("activ", *side)
        if not well:
            rect("psd", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    for edge in (low + 0.15, high - 0.15):
        blocked = [x for x, y1, y2 in stubs if y1 - 0.35 < edge < y2 + 0.35]
        last = left + 1.0
        for target in [left + 1.0 + 3.0 * k for k in range(1, int((right - left) / 3.0) + 1)] + [right - 1.0]:
            candidates = [last + 0.05 * k for k in range(int((min(target, right - 1.3) - last) / 0.05) + 1)]
            free = [x for x in candidates if x > left + 1.3 and all(abs(x - stub) > 0.45 for stub in blocked)]
            if free and target - last > 2.5:
                last = free[-1]
                square("cont", last, edge, 0.16)
                square("m1", last, edge, 0.3)
    if well:
        rect("nwell", left - 0.62, low - 0.62, right + 0.62, high + 0.62)
        rect("psd", left + 1.62, base - 0.62, right - 1.62, base + height + 0.4)
    if hv:
        rect("tgo", left - 0.62, low - 0.62, right + 0.62, high + 0.62)


def rank(net):
    return SENSITIVE.index(net) if net in SENSITIVE else len(SENSITIVE)


def stack(nets):
    """Slot numbers from the devices outwards, with a free slot either side of
    a quiet net and the halves of a pair at least three slots apart."""
    at, count, previous = {}, 0, False
    for net in sorted(nets, key=rank):
        if count and (net in QUIET or previous):
            count += 1
        partner = PARTNER.get(net)
        if partner in at:
            count = max(count, at[partner] + 2)
        count += 1
        at[net], previous = count, net in QUIET
    return at, count


slots = []  # net, y, first pin, last pin
jogs = []  # Metal3 pieces of the capacitor stubs: net, left, right, y
y = 0.0
for well, items in ROWS:
    ring = isinstance(items, Ringed)
    # a ring needs room between the stubs for its contacts
    gap = RING_GAP if ring else DEVICE_GAP
    for row in split(items, gap):
        transistors = all(isinstance(item, Mos) for item in row)
        if transistors:
            assert all(item.pmos == bool(well) for item in row)
            assert not well or all(item.bulk == well for item in row)
            height = max(1.0, max(item.height for item in row))
            tap = ("ntap1", well) if well else ("ptap1", "vss")
            row = [Tap(*tap, height)] + row + [Tap(*tap, height)]
        # rows sit against the right edge, where the first tracks run
        x = sum(item.size for item in row) + gap * (len(row) - 1)
        offsets, start = [], DEVICE_WIDTH - x
        for item in row:
            offsets.append(start)
            start += item.size + gap
        pins = [pin for item, offset in zip(row, offsets) for pin in item.pins(offset, 0.0)]
        up = list(dict.fromkeys(net for net, _, _, side, _ in pins if side == "up"))
        down = list(dict.fromkeys(net for net, _, _, side, _ in pins if side == "down"))
        hv = any(getattr(item, "hv", False) for item in row)
        ceiling = max(item.top for item in row)
        floor = min(item.bottom for item in row)
        if ring:
            margin = 0.62 if well or hv else 0.2  # the well or the oxide reaches past the ring
            ceiling, floor = height + RING + margin, -RING - margin
        up_at, up_count = stack(up)
        down_at, down_count = stack(down)
        base = y - floor + SLOT_PITCH * down_count + 0.4
        slot_y = {("up", net): base + ceiling + SLOT_PITCH * at for net, at in up_at.items()}
        slot_y |= {("down", net): base + floor - SLOT_PITCH * at for net, at in down_at.items()}

        for item, offset in zip(row, offsets):
            item.draw(offset, base)
        if ring:
            stubs = [(px, min(base + py, slot_y[side, net]), max(base + py, slot_y[side, net])) for net, px, py, side, _ in pins]
            guard_ring(offsets[0], base, height, well, hv, stubs)
        elif transistors:
            if well:
                rect("nwell", offsets[0] - 0.62, base - 0.62, DEVICE_WIDTH + 0.62, base + height + 0.62)
                rect("psd", offsets[1] - 0.18, base - 0.62, offsets[-1] - gap + 0.18, base + height + 0.4)
            if hv:
                rect("tgo", offsets[0] - 0.62, base - 1.0, DEVICE_WIDTH + 0.62, base + height + 0.62)

        # stubs from each pin to its slot
        lines = {}
        for net, px, py, side, kind in pins:
            sy = slot_y[side, net]
            py += base
            if kind == "m1":
                if side == "up":
                    rect("m1", px - 0.105, py, px + 0.105, sy + 0.145)
                else:
                    rect("m1", px - 0.105, sy - 0.145, px + 0.105, py)
                square("via1", px, sy, 0.19)
                lines.setdefault((side, net), []).append(px)
            else:
                rect("m4", px - 0.1, min(sy, py) - 0.145, px + 0.1, max(sy, py) + 0.145)
                square("via3", px, sy, 0.19)
                rect("m3", px - 0.145, sy - 0.1, px + 0.745, sy + 0.1)
                jogs.append((net, px - 0.145, px + 0.745, sy))
                square("via2", px + 0.6, sy, 0.19)
                lines.setdefault((side, net), []).append(px + 0.6)
        for (side, net), xs in lines.items():
            slots.append((net, slot_y[side, net], min(xs), max(xs)))
        y = base + ceiling + SLOT_PITCH * up_count + 0.4 + BAND_GAP


# TRACKS
# Every net that leaves its slot gets a vertical Metal3 track, from the right
# edge leftwards over the devices (the chain's later nets start near their
# pins instead); nets whose spans do not overlap share a track, and no track
# runs through a capacitor stub's Metal3.
spans = {}
for net, sy, _, _ in slots:
    low, high = spans.get(net, (sy, sy))
    spans[net] = (min(low, sy), max(high, sy))
counts = {}
for net, *_ in slots:
    counts[net] = counts.get(net, 0) + 1
routed = {net for net in spans if counts[net] > 1 or net in PORTS}
missing = set(PORTS) - set(spans)
if missing:
    fail(f"ports without pins: {sorted(missing)}")

track_of, busy = {}, []


def track_x(track):
    return TRACK_START - TRACK_PITCH * track


def free(track, low, high):
    return track < 0 or track >= len(busy) or all(high + 0.8 < start or end + 0.8 < low for start, end, _ in busy[track])


def apart(net, track, low, high):
    """No partner within three tracks."""
    partner = PARTNER.get(net)
    return all(other != partner or high + 0.8 < start or end + 0.8 < low
               for k in range(max(0, track - 3), min(len(busy), track + 4)) for start, end, other in busy[k])


def clear(net, track, low, high):
    x = track_x(track)
    return all(other == net or not (low - 0.4 < y < high + 0.4 and left - 0.31 < x < right + 0.31)
               for other, left, right, y in jogs)


def tracks_to_try(net):
    """From the right edge leftwards, or for a sensitive net outwards from the track nearest its pins."""
    if net not in SENSITIVE:
        return range(1000)
    xs = [x for other, _, first, last in slots if other == net for x in (first, last)]
    near = max(0, round((TRACK_START - sum(xs) / len(xs)) / TRACK_PITCH))
    steps = [near + (k + 1) // 2 * (1 if k % 2 else -1) for k in range(1000)]
    return [track for track in steps if track >= 0]


def track_order(net):
    # Nets that start at or below PreAmp2's inputs go first in span order,
    # which keeps the front end's routing (and the balance of S_A's injection)
    # as it was. The chain's later nets follow by cost, then the rest, and the
    # long nets of the rows above the output stage go last.
    later = net in SENSITIVE or spans[net][0] > spans["i2n"][1]
    return net in OFF_PATH, later, rank(net), spans[net]


for net in sorted(routed, key=track_order):
    low, high = spans[net]
    high = max(high, low + 1.0)
    reach = 2 if net in WIDE else 1 if net in QUIET or net in OFF_PATH else 0
    track = next(track for track in tracks_to_try(net)
                 if clear(net, track, low, high) and apart(net, track, low, high)
                 and all(free(track + k, low, high) for k in range(-reach, reach + 1)))
    while len(busy) <= track + reach:
        busy.append([])
    for k in range(-reach, reach + 1):
        if track + k >= 0:
            busy[track + k].append((low, high, net))
    track_of[net] = track
track_end = busy

for net in routed:
    x = track_x(track_of[net])
    low, high = spans[net]
    high = max(high, low + 1.0)
    rect("m3", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    if net in PORTS:
        rect("m3_pin", x - 0.1, low - 0.145, x + 0.1, high + 0.145)
        top.shapes(layer["m3_label"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, (low + high) / 2))))

for net, sy, first, last in slots:
    if net in routed:
        x = track_x(track_of[net])
        left, right = min(first, x), max(last, x)
        rect("m2", left - 0.145, sy - 0.1, max(right, left + 0.6) + 0.145, sy + 0.1)
        square("via2", x, sy, 0.19)
    else:
        last = max(last, first + 0.6)
        rect("m2", first - 0.145, sy - 0.1, last + 0.145, sy + 0.1)

box = top.dbbox()
print(f"column_core: {len(track_end)} tracks, {box.width():.1f} x {box.height():.1f} um")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
