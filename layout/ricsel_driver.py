import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICES
# name: PCell, total w (um), l (um), drawn fingers, drain, gate, source, as in circuit/ricsel_driver.sp.
# LVS adds parallel widths and ignores ng, but the extracted netlist is simulated finger by finger, so every device
# that sets a bias keeps the schematic's finger width. The footers are drawn in fingers of 2.50 to 2.53 um, one under
# each tail, sink or diode finger, and the switches in shorter fingers. A finger's width is rounded to 10 nm.
DEVICES = {
    "modref": ("nmos", 50, 0.8, 5, "imod", "imod", "modref_s"),
    "modref_foot": ("nmosHV", 12.66, 0.45, 5, "modref_s", "pdhb", "vss"),
    "tail": ("nmos", 792, 0.8, 80, "tail", "imod", "tail_s"),
    "tail_foot": ("nmosHV", 200, 0.45, 80, "tail_s", "pdhb", "vss"),
    "ff_sink": ("nmos", 50, 0.8, 5, "ff_sink_d", "imod", "ff_sink_s"),
    "ff_sink_foot": ("nmosHV", 12.66, 0.45, 5, "ff_sink_s", "pdhb", "vss"),
    "ff_shield": ("nmosHV", 10, 0.45, 1, "ff_bias", "vpark", "ff_sink_d"),
    "modpark": ("nmos", 2, 0.13, 2, "imod", "pdl", "vss"),
    "switch_n": ("nmos", 180, 0.13, 18, "drain_n", "sn", "tail"),
    "switch_p": ("nmos", 180, 0.13, 18, "drain_p", "sp", "tail"),
    "casc_n": ("nmosHV", 100, 0.45, 10, "out", "vcn", "drain_n"),
    "casc_p": ("nmosHV", 100, 0.45, 10, "dummy", "vcn", "drain_p"),
    "cross_p": ("nmos", 24, 0.13, 2, "sn", "sp", "cross"),
    "cross_n": ("nmos", 24, 0.13, 2, "sp", "sn", "cross"),
    "cross_tail": ("nmos", 300, 0.8, 30, "cross", "imod", "cross_s"),
    "cross_foot": ("nmosHV", 75.9, 0.45, 30, "cross_s", "pdhb", "vss"),
    "vcn_source": ("pmosHV", 6.5, 0.6, 1, "vcn_s", "ibias", "vddh"),
    "vcn_casc": ("pmosHV", 5.1, 0.4, 1, "vcn", "vcp", "vcn_s"),
    "vcn_replica": ("nmosHV", 1.5, 0.45, 1, "vcn_r", "vcn_r", "vcn_f"),
    "vcn_foot": ("nmosHV", 6, 0.45, 2, "vcn_f", "pdhb", "vss"),
    "vcn_park": ("nmosHV", 2, 0.45, 2, "vpark", "pdh", "vcn"),
    "source": ("pmosHV", 520, 0.6, 80, "vx", "ibias", "vddh"),
    "source_ref": ("pmosHV", 26, 0.6, 4, "vx_ref", "ibias", "vddh"),
    "ff_source": ("pmosHV", 78, 0.6, 12, "out", "ff_gate", "vddh"),
    "ff_ref": ("pmosHV", 26, 0.6, 4, "ff_bias", "ff_bias", "vddh"),
    "ff_park": ("pmosHV", 2, 0.4, 1, "ff_bias", "pdhb", "vddh"),
    "casc_source": ("pmosHV", 408, 0.4, 80, "out", "vcp", "vx"),
    "casc_ref": ("pmosHV", 20.4, 0.4, 4, "ref_drain", "vcp", "vx_ref"),
    "vgp_park": ("pmosHV", 4, 0.4, 2, "ibias", "pdhb", "vddh"),
    "vcp_switch": ("pmosHV", 12, 0.4, 2, "vcp_s", "pdh", "vddh"),
    "vcp_replica": ("pmosHV", 5.1, 0.4, 1, "vcp", "vcp", "vcp_t"),
    "vcp_casc": ("nmosHV", 2, 0.45, 1, "vcp", "vcn", "vcp_d"),
    "vcp_sink": ("nmos", 12.5, 0.8, 2, "vcp_d", "imod", "vcp_f"),
    "vcp_foot": ("nmosHV", 3.16, 0.45, 1, "vcp_f", "pdhb", "vss"),
    "vcp_park": ("nmosHV", 1, 2.0, 1, "vpark", "pdh", "vcp"),
}
# name: w, l (um), first terminal, second terminal
RESISTORS = {
    "dummy": (20, 3.6, "vddh", "dummy"),
    "vcn_r": (1, 67, "vcn", "vcn_r"),
    "ref_shift": (2, 13.8, "ref_drain", "ibias"),
    "vcp_top": (1, 23, "vcp_s", "vcp_t"),
    "ff_r": (1, 5, "ff_gate", "ff_bias"),
}
# name: w, l (um), top plate, bottom plate
CAPACITORS = {
    "vcp_cap": (64, 64, "vcp", "vddh"),
    "vcn_cap": (26, 26, "vcn", "vss"),
    "dummy_cap": (24, 24, "vddh", "dummy"),
    "source_cap": (26, 26, "ibias", "vddh"),
    "ff_cap": (11, 11, "drain_p", "ff_gate"),
    "ff_dec": (50, 50, "ff_bias", "vddh"),
}
PORTS = ["sp", "sn", "out", "imod", "ibias", "pdl", "pdlb", "pdh", "pdhb", "vpark", "vdda", "vddh", "vss"]

# MAIN ROWS
# From the bottom. Each entry is a device, a part of one ("tail:2/2", the second of two nearly equal parts) or a
# pair of dummy fingers. The lower band of every instance takes the role (source or drain) given for its row, so
# facing bands of neighbouring rows are joined by Metal3. Each footer stands under the tail or diode part it feeds.
ROWS = [
    ("footer", "S", ["dummy", "cross_foot:1/2", "tail_foot:1/2", "ff_sink_foot", "modref_foot", "tail_foot:2/2",
                     "cross_foot:2/2", "dummy"]),
    ("tail", "S", ["dummy", "cross_tail:1/2", "tail:1/2", "ff_sink", "modref", "tail:2/2", "cross_tail:2/2",
                   "dummy"]),
    ("pair", "S", ["cross_n", "switch_n", "switch_p", "cross_p"]),
    ("cascode", "S", ["casc_n", "casc_p"]),
    ("pcascode", "D", ["dummy", "casc_source:1/2", "casc_ref", "casc_source:2/2", "dummy"]),
    ("psource", "D", ["dummy", "ff_source:1/2", "ff_ref:1/2", "source:1/2", "source_ref", "source:2/2", "ff_ref:2/2",
                      "ff_source:2/2", "dummy"]),
]
# Uneven halves put the diode on the centroid of the tail's fingers, with the feed-forward sink beside it.
HALVES = {"tail": (38, 42), "tail_foot": (38, 42)}
UNDER = {"footer": "tail"}
SIDE = ["modpark", "vcp_sink", "vcn_foot", "vcp_foot", "vcn_replica", "vcp_casc", "vcn_park", "vcp_park"]
WELLS = [["vcp_replica", "vcn_casc", "vcn_source"], ["vcp_switch", "vgp_park", "ff_park"]]
TRACKS = ["vcn", "vcp", "vss", "vcn_f", "vcp_f", "pdhb", "vcp_d", "imod", "pdl", "pdlb", "vcn_r", "vdda", "vpark",
          "pdh", "vcp_t", "vcn_s", "vcp_s", "ff_bias", "ibias", "vddh"]

# LAYERS
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ricsel_driver")
L = {name: layout.layer(num, dt) for name, (num, dt) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "nwell": (31, 0), "tgo": (44, 0), "psd": (14, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2), "m4pin": (50, 2)}.items()}
METAL = ["m1", "m2", "m3", "m4", "m5"]
CUT = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}


def um(value):
    return int(round(value * 200)) * 5  # 5 nm grid


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def cuts(cut, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.06):
    nx = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
    ny = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
    x0 = round((x1 + x2 - nx * size - (nx - 1) * space) / 2 / 0.005) * 0.005
    y0 = round((y1 + y2 - ny * size - (ny - 1) * space) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            box(cut, x0 + i * (size + space), y0 + j * (size + space),
                x0 + i * (size + space) + size, y0 + j * (size + space) + size)


def via(lower, upper, x1, y1, x2, y2):
    """Metal from lower to upper over one rectangle, with cut arrays between."""
    order = METAL.index(lower), METAL.index(upper)
    for index in range(order[0], order[1] + 1):
        box(METAL[index], x1, y1, x2, y2)
        if index < order[1]:
            cuts(CUT[METAL[index]], x1, y1, x2, y2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
    return cell


def shapes(cell, num, dt=0):
    boxes = []
    it = cell.begin_shapes_rec(layout.layer(num, dt))
    while not it.at_end():
        b = it.shape().bbox().transformed(it.trans())
        boxes.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        it.next()
    return boxes


# TRANSISTORS
class Mos:
    """One PCell instance: its strips, fingers and bands, placed with its active area's lower left at x, y."""

    def __init__(self, kind, w, l, ng, x, y):
        x, y = um(x) / 1000, um(y) / 1000
        self.kind, self.w = kind, round(w / ng, 3)
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        active = max(shapes(cell, 1), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x - active[0]), um(y - active[1]))))
        dx, dy = x - active[0], y - active[1]
        self.x1, self.x2 = x, x + active[2] - active[0]
        self.y1, self.y2 = y, y + self.w
        strips = [b for b in shapes(cell, 8) if b[3] - b[1] > self.w - 0.01]
        self.strips = sorted({round((b[0] + b[2]) / 2 + dx, 3) for b in strips})
        fingers = [b for b in shapes(cell, 5) if b[3] - b[1] > self.w]
        self.fingers = sorted({(round(b[0] + dx, 3), round(b[2] + dx, 3)) for b in fingers})
        margin = 0.05 if self.w < 2 else 0.3
        height = min(3.0, max(0.29, (self.w - 2 * margin - 0.7) / 2))
        self.band = {"low": (y + margin, y + margin + height), "high": (self.y2 - margin - height, self.y2 - margin)}

    def strap(self, role, side, extend=(0, 0)):
        """Metal2 band over the instance, with Via1 on the strips of one role (S even, D odd)."""
        y1, y2 = self.band[side]
        for index, x in enumerate(self.strips):
            if index % 2 == (0 if role == "S" else 1):
                box("m1", x - 0.105, y1, x + 0.105, y2)
                cuts("v1", x - 0.095, y1, x + 0.095, y2, margin=0.05)
        box("m2", self.x1 - extend[0], y1, self.x2 + extend[1], y2)
        return y1, y2

    def gate(self, x1=None, x2=None):
        """Poly bar under the fingers, contacted to Metal1 and Metal2, from x1 to x2."""
        x1 = self.fingers[0][0] if x1 is None else x1
        x2 = self.fingers[-1][1] if x2 is None else x2
        if x2 - x1 < 0.7:
            x1, x2 = (x1 + x2) / 2 - 0.35, (x1 + x2) / 2 + 0.35
        box("poly", x1, self.y1 - 0.8, x2, self.y1 - 0.17)
        box("m1", x1, self.y1 - 0.8, x2, self.y1 - 0.2)
        count = int((x2 - x1 - 0.2) // 0.4)
        for i in range(count):
            cx = x1 + 0.2 + i * 0.4 + (x2 - x1 - 0.2 - count * 0.4 + 0.24) / 2
            box("cont", cx, self.y1 - 0.565, cx + 0.16, self.y1 - 0.405)
        cuts("v1", x1, self.y1 - 0.8, x2, self.y1 - 0.25)
        box("m2", x1, self.y1 - 0.8, x2, self.y1 - 0.25)

    def shorted(self, down):
        """A dummy: strips and gate joined on Metal1, reaching down (or up) to a tap."""
        box("poly", self.fingers[0][0], self.y1 - 0.8, self.fingers[-1][1], self.y1 - 0.17)
        for i, (a, b) in enumerate(self.fingers):
            box("cont", (a + b) / 2 - 0.08, self.y1 - 0.565, (a + b) / 2 + 0.08, self.y1 - 0.405)
        box("m1", self.strips[0] - 0.08, self.y1 - 0.8, self.strips[-1] + 0.08, self.y1 - 0.2)
        for x in self.strips:
            box("m1", x - 0.08, self.y1 - 0.8, x + 0.08, self.y2)
        if down is not None:
            box("m1", self.strips[0] - 0.08, min(down, self.y1 - 0.8), self.strips[-1] + 0.08, max(down, self.y2))


# PLACEMENT OF THE MAIN ROWS
BUS = 5.0  # supply bus height, 10 mA a layer at the kit's 2 mA/um
GAP = {"footer": 0, "tail": 4.0, "pair": 4.0, "cascode": 4.0, "pcascode": 3.4, "psource": 2.2}


def items_of(entries):
    """(entry, PCell, total w, l, fingers) of every instance of a row, dummies included."""
    parts = []
    for entry in entries:
        name, _, part = entry.partition(":")
        if name == "dummy":
            continue
        kind, w, l, ng = DEVICES[name][:4]
        finger = round(w / ng, 2)
        own = ng
        if part:
            index, count = (int(n) for n in part.split("/"))
            own = HALVES[name][index - 1] if name in HALVES else ng // count + (1 if index <= ng % count else 0)
        parts.append((entry, kind, round(finger * own, 3), l, own))
    dummy = (parts[1][1], round(parts[1][2] / parts[1][4] * 2, 3), parts[1][3], 2) if entries[0] == "dummy" else None
    return ([("dummy",) + dummy] if dummy else []) + parts + ([("dummy",) + dummy] if dummy else [])


def width(item):
    return item[4] * (item[3] + 0.38) + 0.3


def starts(row, items):
    """Left edges of a row's instances, centred on the axis."""
    space = 1.6 if row in ("pair", "cascode") else 0.8
    x = -(sum(width(item) for item in items) + space * (len(items) - 1)) / 2
    edges = []
    for item in items:
        edges.append(x)
        x += width(item) + space
    return edges


row_items = {row: items_of(entries) for row, _, entries in ROWS}
y = BUS + 1.5
rows = {}
for row, lower, entries in ROWS:
    y += GAP[row]
    items = row_items[row]
    edges = starts(row, items)
    if row in UNDER:
        above = row_items[UNDER[row]]
        centres = [x + width(item) / 2 for x, item in zip(starts(UNDER[row], above), above)]
        edges = [c - width(item) / 2 for c, item in zip(centres, items)]
    placed = []
    for (entry, kind, w, l, ng), x in zip(items, edges):
        mos = Mos(kind, w, l, ng, x, y)
        if row == "psource":  # narrower bands leave a Metal2 lane between them
            mos.band = {"low": (y + 0.3, y + 2.3), "high": (mos.y2 - 2.3, mos.y2 - 0.3)}
        if row == "footer":  # taller bands take two Via1 cuts a strip
            mos.band = {"low": (y + 0.05, y + 0.915), "high": (mos.y2 - 0.915, mos.y2 - 0.05)}
        placed.append((entry, mos))
    rows[row] = (lower, placed, y, max(m.y2 for _, m in placed))
    y = rows[row][3]


def nets(entry, role):
    drain, gate, source = DEVICES[entry.partition(":")[0]][4:7]
    return {"S": source, "D": drain, "G": gate}[role]


def groups(items, key):
    """Runs of neighbouring items with the same key."""
    runs = []
    for item in items:
        if runs and key(runs[-1][-1]) == key(item):
            runs[-1].append(item)
        else:
            runs.append([item])
    return runs


# BANDS AND GATES OF THE MAIN ROWS
bands = {}  # row: {"low"/"high": [(x1, x2, y1, y2, net)]}
escapes = {}  # net: (x, y) of a gate strip's left or right end
other = {"S": "D", "D": "S"}
for row, (lower, placed, y1, y2) in rows.items():
    bands[row] = {"low": [], "high": []}
    devices = [(e, m) for e, m in placed if e != "dummy"]
    for side, role in (("low", lower), ("high", other[lower])):
        for run in groups(devices, lambda item: nets(item[0], role)):
            for entry, mos in run:
                mos.strap(role, side)
            a, b = mos.band[side]
            x1, x2 = run[0][1].x1, run[-1][1].x2
            box("m2", x1, a, x2, b)
            bands[row][side].append((x1, x2, a, b, nets(run[0][0], role)))
    for run in groups(devices, lambda item: nets(item[0], "G")):
        first, last = run[0][1], run[-1][1]
        first.gate(first.fingers[0][0], last.fingers[-1][1])
        escapes.setdefault(nets(run[0][0], "G"), []).append((first, last))

# INTER-ROW LINKS
# Facing bands on the same net are joined by Metal3 over the whole overlap, with Via2 arrays on both bands.
order = list(rows)
sheets = {}
for lower_row, upper_row in zip(order, order[1:]):
    if lower_row == "cascode":
        continue
    for x1, x2, a1, b1, net in bands[lower_row]["high"]:
        for u1, u2, a2, b2, other_net in bands[upper_row]["low"]:
            if net != other_net:
                continue
            left, right = max(x1, u1) + 0.4, min(x2, u2) - 0.4
            if right - left < 0.6:
                continue
            box("m3", left, a1, right, b2)
            cuts("v2", left, a1, right, b1)
            cuts("v2", left, a2, right, b2)
            sheets.setdefault((upper_row, net), []).append((left, right, a1, b1, a2, b2))

# Halves of a device split by the diode or the reference are bridged on Metal4, the tail's sources over the footer
# drains and the cross tail's over its own sources, so the two bridges do not meet.
BRIDGES = {("psource", "vx"): "upper", ("tail", "tail_s"): "lower", ("tail", "cross_s"): "upper"}
for (row, net), parts in sheets.items():
    if (row, net) in BRIDGES:
        index = 2 if BRIDGES[row, net] == "lower" else 4
        a, b = parts[0][index:index + 2]
        box("m4", parts[0][0], a, parts[-1][1], b)
        for part in parts:
            cuts("v3", part[0], a, part[1], b)

# EDGES OF THE MAIN ROWS
x_min = min(m.x1 for r in rows.values() for _, m in r[1])
x_max = max(m.x2 for r in rows.values() for _, m in r[1])
span = {row: (min(m.x1 for _, m in r[1]), max(m.x2 for _, m in r[1])) for row, r in rows.items()}
footer, tail, pair, cascode, pcascode, psource = (rows[r] for r in order)


def device(row, entry):
    return [m for e, m in rows[row][1] if e == entry][0]


def band(row, side, net):
    return [b for b in bands[row][side] if b[4] == net]


# CHANNEL AND SIDE COLUMN
# From the right: the side column, its well and substrate taps, then the tracks, with room for the capacitors'
# via stacks beside the vcn and vcp tracks. The two long resistors lie under the tracks.
side_right = x_min - 2.5
tap_x = side_right - 9.5
rail_x = tap_x - 2.5
track_widths = {net: 2.0 if net in ("vss", "vddh") else 0.3 for net in TRACKS}
after = {net: {"vcn": 1.2, "vcp": 2.6}.get(net, 0.3) for net in TRACKS}
x = rail_x - 1.5 - sum(track_widths.values()) - sum(after[net] for net in TRACKS[:-1])
track_x = {}
for net in TRACKS:
    track_x[net] = (x, x + track_widths[net])
    x += track_widths[net] + after[net]
track_y = {net: [] for net in TRACKS}
reserved = []  # heights of the wires that cross the channel to the tracks


def stub(net, x1, y1, y2, layer="m3"):
    """A horizontal wire at y1..y2 from x1 to its net's track, with vias onto the track."""
    t1, t2 = track_x[net]
    box(layer, min(x1, t1), y1, max(x1, t2), y2)
    via(layer, "m4", t1, y1, t2, y2)
    track_y[net] += [y1, y2]


def resistor(name, x, y):
    """A poly resistor with its body's lower left at x, y; returns its lower and upper heads."""
    w, l = RESISTORS[name][:2]
    cell = pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
    heads = sorted(shapes(cell, 8), key=lambda h: h[1])
    return [(h[0] + x, h[1] + y, h[2] + x, h[3] + y) for h in (heads[0], heads[-1])]


# FLOORPLAN OF THE RIGHT SIDE AND THE CAPACITORS
# The vcp plate hangs from the vddh bus along the top, the source gate's stands on the source row's vddh sheet beside
# its gate line and the dummy's over the cascodes. The vcn plate stands on the vss bus over
# the tail, and the small feed-forward plate beside the steering pair. The feed-forward bias plate hangs from the
# vddh bus right of the dummy's, over the source row's right half, its top plate reached from the bias rail below.
LEFT_Y = BUS + 2.6  # lower end of the resistors under the tracks
SIDE_TOP = 95.0  # the side column's height, checked where it is placed
top_y = max(psource[3] + 3.0, LEFT_Y + RESISTORS["vcn_r"][1] + 1.0, SIDE_TOP)
plate_top = top_y + BUS - 1.0
vss_x = track_x["vss"][0]
plates = {"vcp_cap": (vss_x + 0.2, plate_top - 64)}
plates["source_cap"] = (plates["vcp_cap"][0] + 67.0, psource[2] - 13.5)  # beside the source gate line
source_stack = plates["source_cap"][0] + 28.2
plates["dummy_cap"] = (source_stack + 3.0, cascode[3] - 0.5)
dummy_stack = plates["dummy_cap"][0] + 26.2
cross_p = device("pair", "cross_p")
plates["ff_cap"] = (cross_p.x2 + 4.5, pair[2] - 0.5)
plates["vcn_cap"] = (plates["source_cap"][0], 0.7)
plates["ff_dec"] = (dummy_stack + 3.0, plate_top - 50)  # over the source row's right half
gate_left = span["psource"][0] - 2.0  # feed-forward gate escapes
gate_right = span["psource"][1] + 1.2
ff_r_x = gate_right + 9.0
imod_x = x_max + 1.5
x_right = max(imod_x + 3.0, ff_r_x + 7.0, dummy_stack + 2.5)
x_left = track_x[TRACKS[0]][0] - 2.0

# SUPPLY BUSES
for layer in ("m2", "m3", "m4"):
    box(layer, x_left, 0, x_right, BUS)
cuts("v2", x_left, 0, x_right, BUS)
cuts("v3", x_left, 0, x_right, BUS)
pcell("ptap1", {"w": f"{round(x_right - x_left - 2, 2)}u", "l": "1u"}, x_left + 1, BUS - 1.5)
cuts("v1", x_left + 1.2, BUS - 1.4, x_right - 1.2, BUS - 0.6)
for layer in ("m2", "m3", "m4"):
    box(layer, x_left, top_y, x_right, top_y + BUS)
cuts("v2", x_left, top_y, x_right, top_y + BUS)
cuts("v3", x_left, top_y, x_right, top_y + BUS)
ntap_y = psource[3] + 1.0
pcell("ntap1", {"w": f"{round(span['psource'][1] - span['psource'][0] + 2, 2)}u", "l": "1u"},
      span["psource"][0] - 1.0, ntap_y)
box("m1", span["psource"][0] - 0.8, ntap_y + 0.2, span["psource"][0] + 1.0, top_y + 1.0)
cuts("v1", span["psource"][0] - 0.8, top_y, span["psource"][0] + 1.0, top_y + 1.0)
box("m2", span["psource"][0] - 0.8, top_y, span["psource"][0] + 1.0, top_y + 1.0)
track_y["vss"] += [0.0]
track_y["vddh"] += [top_y]

# SUBSTRATE TAPS BETWEEN NMOS ROWS
for lower_row, upper_row in zip(order[:3], order[1:4]):
    y1 = rows[lower_row][3] + 1.0
    x1 = min(span[lower_row][0], span[upper_row][0])
    x2 = max(span[lower_row][1], span[upper_row][1])
    pcell("ptap1", {"w": f"{round(x2 - x1, 2)}u", "l": "1u"}, x1, y1)
    box("m1", x1 - 1.5, y1 + 0.2, x1 + 1.0, y1 + 0.8)
    cuts("v1", x1 - 1.5, y1 + 0.2, x1 - 0.7, y1 + 0.8)
    via("m2", "m3", x1 - 1.5, y1 + 0.2, x1 - 0.7, y1 + 0.8)
    stub("vss", x1 - 1.5, y1 + 0.2, y1 + 0.8)
    reserved.append((y1, y1 + 1.0))

# DUMMIES
for row, (lower, placed, y1, y2) in rows.items():
    for entry, mos in placed:
        if entry != "dummy":
            continue
        if row == "footer":
            mos.shorted(BUS - 1.0)
        elif row == "tail":
            mos.shorted(y1 - 2.2)
        elif row == "psource":
            mos.shorted(ntap_y + 0.5)
        else:
            mos.shorted(None)
            a, b = mos.strips[0], mos.strips[-1]
            box("m1", a - 0.08, y2 - 0.8, b + 0.08, y2)
            via("m1", "m3", a - 0.08, y2 - 0.8, b + 0.08, y2)
            box("m3", a - 0.08, y2 - 0.8, b + 0.08, psource[3] - 0.3)

# SOURCE BUSES
# Every footer's source sits on the vss bus along the whole row, the diode's footer in the middle, so the tail's
# source bus carries no current but the footers' own. The PMOS source sits on the vddh bus the same way.
x1, x2, a, b, net = bands["footer"]["low"][0]
box("m3", x1 + 0.4, BUS - 1.0, x2 - 0.4, b)
cuts("v2", x1 + 0.4, a, x2 - 0.4, b)
# Its Metal3 and Metal4 sheet up to the bus is slit into columns under the kit's 30 um width, each slit clear of the
# plates' landings and the dummy plate's via stack.
keep = [(plates["source_cap"][0] - 0.5, plates["source_cap"][0] + 26.5), (dummy_stack - 2.0, dummy_stack + 2.0)]
for x1, x2, a, b, net in bands["psource"]["high"]:
    via("m2", "m4", x1, a, x2, b)
    columns, start = [], x1 + 0.4
    while x2 - 0.4 - start > 28.0:
        end = start + 28.0
        for k1, k2 in keep:
            if k1 < end + 1.5 and end < k2:
                end = k1 - 1.5
        columns.append((start, end))
        start = end + 1.5
    columns.append((start, x2 - 0.4))
    for left, right in columns:
        for layer in ("m3", "m4"):
            box(layer, left, b, right, top_y + BUS - 1.0)

# DIODE DRAIN
# The diode's drain leaves on Metal4 along the tail's drain band to a rail right of the row, which comes down to
# the gate.
x1, x2, a, b, net = band("tail", "high", "imod")[0]
via("m2", "m4", x1 + 0.3, a, x2 - 0.3, b)
box("m4", x1 + 0.3, a, imod_x + 0.8, b)
gate_y = tail[2] - 0.8
last = [m for e, m in tail[1] if e != "dummy"][-1]
box("m2", last.fingers[-1][0], gate_y, imod_x + 0.8, gate_y + 0.55)
via("m2", "m4", imod_x, gate_y, imod_x + 0.8, gate_y + 0.55)
box("m4", imod_x, gate_y, imod_x + 0.8, b)

# LEFT TAIL DRAINS
# The left half of the tail ends under the steering pair's edge, beside the sink, so a Metal3 sheet of its own joins
# its drain band to the pair's tail band there, clear of the sn pin.
x1, x2, a, b, net = [t for t in band("tail", "high", "tail") if t[0] < 0][0]
p1, p2, pa, pb, net = band("pair", "low", "tail")[0]
left, right = p1 - 2.7, x2 + 0.65
box("m3", left, a, right, pb)
cuts("v2", left, a, x2 - 0.4, b)
cuts("v2", p1 + 0.2, pa, right, pb)

# FEED-FORWARD SINK AND SHIELD
# The sink's drain leaves on Metal4 along the tail's drain band to the left, away from the diode's drain, and rises
# into the shield's source. The shield stands over the tail row's left end, its drain and gate wired to their tracks.
shield_y = tail[3] + 3.5
kind, w, l, ng, drain, gate, source = DEVICES["ff_shield"]
shield = Mos(kind, w, l, ng, x_min + 0.5, shield_y)
x1, x2, a, b, net = band("tail", "high", "ff_sink_d")[0]
sink_y = a + 0.8, b - 0.8
via("m2", "m4", x1 + 0.3, a, x2 - 0.3, b)
box("m4", shield.x1, sink_y[0], x2 - 0.3, sink_y[1])
a, b = shield.strap("S", "low", extend=(0.3, 0))
via("m2", "m4", shield.x1 - 0.3, a, shield.x1 + 0.5, b)
box("m4", shield.x1 - 0.3, sink_y[0], shield.x1 + 0.5, b)
a, b = shield.strap("D", "high", extend=(1.8, 0))
via("m2", "m3", shield.x1 - 1.8, a, shield.x1 - 1.0, a + 0.8)
stub(drain, shield.x1 - 1.8, a, a + 0.8)
reserved.append((a, a + 0.8))
shield.gate()
a, b = shield.y1 - 0.8, shield.y1 - 0.25
box("m2", shield.x1 - 1.8, a, shield.fingers[0][1], b)
via("m2", "m3", shield.x1 - 1.8, a, shield.x1 - 1.0, b)
stub(gate, shield.x1 - 1.8, a, b)
reserved.append((a, b))
box("tgo", shield.x1 - 2.4, shield.y1 - 1.2, shield.x2 + 0.8, shield.y2 + 0.8)

# CROSS PAIR
# The cross tail's drains reach the cross pair's sources on Metal2 beside the steering pair and Metal3 down to the
# tail row. Each cross device's drain crosses to the other side, one on Metal3 and one on Metal4.
for x1, x2, a, b, net in band("pair", "low", "cross"):
    left = x1 < 0
    half = device("tail", "cross_tail:1/2" if left else "cross_tail:2/2")
    cx = half.x2 - 2.8 if left else half.x1 + 2.0
    box("m2", min(x1, cx), a, max(x2, cx + 0.8), b)
    t1, t2, ta, tb, _ = [t for t in band("tail", "high", "cross") if (t[0] < 0) == left][0]
    box("m3", cx, ta, cx + 0.8, b)
    cuts("v2", cx, a, cx + 0.8, b)
    cuts("v2", cx, ta, cx + 0.8, tb)
# The two halves of the cross node meet on Metal2 through the middle of the tail row, between its bands.
halves = device("tail", "cross_tail:1/2"), device("tail", "cross_tail:2/2")
mid = halves[0].band["low"][1] + 0.9, halves[0].band["high"][0] - 0.9
box("m2", halves[0].x1, mid[0], halves[1].x2, mid[1])
for half in halves:
    box("m2", half.x1, mid[0], half.x2, half.band["high"][1])
switches = [m for e, m in pair[1]]
pair_left, pair_right = switches[0], switches[-1]
gate_a, gate_b = pair[2] - 0.8, pair[2] - 0.25
sn_x = pair_left.x1 - 3.4
sp_x = pair_right.x2 + 2.6
x1, x2, a, b, net = band("pair", "high", "sp")[0]
via("m2", "m3", x1, a, x2, b)
box("m3", x1, pair[2] + 4.0, x2, b)
box("m3", x1, pair[2] + 4.0, sp_x + 0.8, pair[2] + 4.6)
box("m3", sp_x, gate_a, sp_x + 0.8, pair[2] + 4.6)
x1, x2, a, b, net = band("pair", "high", "sn")[0]
via("m2", "m4", x1, a, x2, b)
box("m4", x1, pair[2] + 5.4, x2, b)
box("m4", sn_x, pair[2] + 5.4, x2, pair[2] + 6.0)
box("m4", sn_x, gate_a, sn_x + 0.8, pair[2] + 6.0)
cuts("v3", sn_x, gate_a, sn_x + 0.8, gate_b)

# HV AND WELL MARKERS
for row in ("footer", "cascode"):
    box("tgo", span[row][0] - 0.6, rows[row][2] - 1.2, span[row][1] + 0.6, rows[row][3] + 0.52)
box("tgo", span["psource"][0] - 1.0, pcascode[2] - 1.4, span["psource"][1] + 1.0, psource[3] + 0.52)
box("nwell", span["psource"][0] - 1.7, pcascode[2] - 2.0, span["psource"][1] + 1.7, ntap_y + 1.5)

# GATE ESCAPES OF THE MAIN ROWS
# The PMOS source row's gates are drawn below with the feed-forward and its bias.
for net, runs in escapes.items():
    for first, last in runs:
        a, b = first.y1 - 0.8, first.y1 - 0.25
        if net in ("ibias", "ff_gate", "ff_bias"):
            continue
        if net == "sp":
            box("m2", last.fingers[-1][0], a, last.x2 + 2.0, b)
            via("m2", "m3", last.x2 + 1.2, a, last.x2 + 2.0, b)
            box("m3", last.x2 + 1.2, a, last.x2 + 4.0, b)
            box("m3pin", last.x2 + 3.0, a, last.x2 + 4.0, b)
            top.shapes(L["m3pin"]).insert(db.Text("sp", um(last.x2 + 3.5), um((a + b) / 2)))
            continue
        box("m2", first.x1 - 1.2, a, first.fingers[0][1], b)
        via("m2", "m3", first.x1 - 1.2, a, first.x1 - 0.4, b)
        reserved.append((a, b))
        if net == "sn":
            box("m3", first.x1 - 4.0, a, first.x1 - 0.4, b)
            box("m3pin", first.x1 - 4.0, a, first.x1 - 3.0, b)
            top.shapes(L["m3pin"]).insert(db.Text("sn", um(first.x1 - 3.5), um((a + b) / 2)))
        else:
            stub(net, first.x1 - 1.2, a, b)

# ANODE AND DUMMY
# The cascodes' drains are mirrored; the anode rises straight into the PMOS cascode's drains.
out_band = band("cascode", "high", "out")[0]
dummy_band = band("cascode", "high", "dummy")[0]
p_band = band("pcascode", "low", "out")
left, right = out_band[0] + 0.4, out_band[1] - 0.4
box("m3", left, out_band[2], right, p_band[0][3])
cuts("v2", left, out_band[2], right, out_band[3])
for x1, x2, a, b, net in p_band:
    via("m2", "m3", x1, a, x2, b)
    cuts("v3", x1, a, x2, b)
box("m4", p_band[0][0], p_band[0][2], p_band[-1][1], p_band[0][3])
box("m3pin", left, out_band[3] + 0.5, left + 2.0, out_band[3] + 1.5)
top.shapes(L["m3pin"]).insert(db.Text("out", um(left + 1.0), um(out_band[3] + 1.0)))
box("m2", out_band[0] - 2.0, out_band[2], out_band[0], out_band[3])
dummy_right = dummy_band[1] + 4.0
box("m2", dummy_band[1], dummy_band[2], dummy_right + 2.0, dummy_band[3])
via("m2", "m4", dummy_band[1] + 1.0, dummy_band[2], dummy_band[1] + 3.0, dummy_band[3])
box("m4", dummy_band[1] + 1.0, dummy_band[2], dummy_band[1] + 3.0, plates["dummy_cap"][1] + 1.5)

# FEED-FORWARD DRAINS
# The feed-forward fingers at both ends of the source row reach the anode band of the PMOS cascode row.
pa, pb = p_band[0][2:4]
for x1, x2, a, b, net in band("psource", "low", "out"):
    inner = p_band[0][0] if x1 < 0 else p_band[-1][1]
    box("m2", min(x1 + 0.4, inner), pa, max(x2 - 0.4, inner), pb)
    box("m3", x1 + 0.4, pa, x2 - 0.4, b)
    cuts("v2", x1 + 0.4, pa, x2 - 0.4, pb)
    cuts("v2", x1 + 0.4, a, x2 - 0.4, b)

# PMOS SOURCE GATES
# The source gate leaves through the gap beside the reference on a Metal4 line along the gate bar. The feed-forward
# gates leave at the row ends and meet on Metal2 through the middle of the source row, away from the anode.
gate_a, gate_b = psource[2] - 0.8, psource[2] - 0.25
vx_right = sheets[("psource", "vx")][0][1]
ref_left = sheets[("psource", "vx_ref")][0][0]
island = (vx_right + ref_left) / 2
via("m2", "m4", island - 0.3, gate_a, island + 0.3, gate_b)
lane = psource[2] + 3.4, psource[2] + 3.95
bias_lane = psource[2] + 2.55, psource[2] + 3.0
ref_rx = gate_left - 8.6
ibias_line = (ref_rx, island + 0.3)
box("m4", ibias_line[0], gate_a, ibias_line[1], gate_b)
cuts("v3", ref_rx, gate_a, ref_rx + 0.8, gate_b)
stub("ibias", ref_rx + 0.8, gate_a, gate_b)
reserved.append((gate_a, gate_b))
for mos, x in ((device("psource", "ff_source:1/2"), gate_left), (device("psource", "ff_source:2/2"), gate_right)):
    box("m2", min(x, mos.fingers[0][0]), gate_a, max(x + 0.8, mos.fingers[-1][1]), gate_b)
    via("m2", "m3", x, gate_a, x + 0.8, gate_b)
    box("m3", x, gate_a, x + 0.8, lane[1])
    via("m2", "m3", x, lane[0], x + 0.8, lane[1])
box("m2", gate_left, lane[0], gate_right + 0.8, lane[1])
via("m3", "m4", gate_right, lane[0], gate_right + 0.8, lane[1])
box("m4", gate_right, lane[0], ff_r_x + 1.0, lane[1])

# FEED-FORWARD BIAS
# Each half of the diode joins its gate to its drain on Metal3. The halves meet on a Metal2 lane below the gate
# lane, which reaches the bias track at the left and the gate resistor at the right.
for entry in ("ff_ref:1/2", "ff_ref:2/2"):
    mos = device("psource", entry)
    x1, x2 = mos.fingers[0][0], mos.fingers[-1][1]
    a, b = mos.band["low"]
    box("m3", x1, gate_a, x2, bias_lane[1])
    for y1, y2 in ((gate_a, gate_b), (a, b), bias_lane):
        cuts("v2", x1, y1, x2, y2)
bias_x = ff_r_x + 2.2
box("m2", gate_left - 2.5, bias_lane[0], bias_x + 0.8, bias_lane[1])
via("m2", "m3", gate_left - 2.5, bias_lane[0], gate_left - 1.7, bias_lane[1])
stub("ff_bias", gate_left - 2.5, *bias_lane)
reserved.append(bias_lane)
via("m2", "m4", bias_x, bias_lane[0], bias_x + 0.8, bias_lane[1])

# REFERENCE DRAIN
# It leaves the reference cascode's drain downwards and runs left to the level shift beside the steering pair.
x1, x2, a, b, net = band("pcascode", "low", "ref_drain")[0]
ref_y = cascode[3] + 1.0
box("m3", -0.5, ref_y, 0.5, b)
cuts("v2", -0.5, a, 0.5, b)
ref_vx = ref_rx + 3.0
box("m4", ref_vx, ref_y, 0.5, ref_y + 0.8)
cuts("v3", -0.5, ref_y, 0.5, ref_y + 0.8)
low_h, high_h = resistor("ref_shift", ref_rx, pair[2] + 4.5)
via("m1", "m2", low_h[0], low_h[1], low_h[2], low_h[3])
box("m2", low_h[0], low_h[1], ref_vx + 0.8, low_h[3])
via("m2", "m4", ref_vx, low_h[1], ref_vx + 0.8, low_h[3])
box("m4", ref_vx, low_h[1], ref_vx + 0.8, ref_y + 0.8)
via("m1", "m4", high_h[0], high_h[1], high_h[2], high_h[3])
box("m4", ref_rx, high_h[1], ref_rx + 0.8, gate_b)

# RESISTORS ON THE RIGHT
# The dummy's load beside its band, fed from vddh at the right edge; the feed-forward gate and bias resistors.
dummy_r = RESISTORS["dummy"]
r_x, r_y = dummy_right, dummy_band[2] - 0.2
lower_head, upper_head = resistor("dummy", r_x, r_y - dummy_r[1])
box("m2", r_x, upper_head[1], upper_head[2], dummy_band[3])
cuts("v1", upper_head[0], upper_head[1], upper_head[2], upper_head[3])
cuts("v1", lower_head[0], lower_head[1], lower_head[2], lower_head[3])
feed_x = x_right - 2.5
box("m2", lower_head[0], lower_head[1] - 3.0, x_right, lower_head[3])
via("m2", "m4", feed_x, lower_head[1] - 3.0, x_right, lower_head[3])
box("m4", feed_x, lower_head[1] - 3.0, x_right, top_y + 1.0)

ff_base = pair[2] + 4.5
heads = {"ff_r": resistor("ff_r", ff_r_x, ff_base)}
for name, (low_h, high_h) in heads.items():
    via("m1", "m4", low_h[0], low_h[1], low_h[2], low_h[3])
    via("m1", "m4", high_h[0], high_h[1], high_h[2], high_h[3])
box("m4", ff_r_x, heads["ff_r"][1][1], ff_r_x + 1.0, lane[1])
low_h = heads["ff_r"][0]
box("m4", ff_r_x, low_h[1], bias_x + 0.8, low_h[3])
box("m4", bias_x, low_h[1], bias_x + 0.8, bias_lane[1])

# RESISTORS ON THE LEFT
# Their heads reach the tracks on Metal2, under the devices' Metal3 wires.
res_x = track_x["vss"][1] + 1.0
for index, name in enumerate(("vcn_r", "vcp_top")):
    w, l, first, second = RESISTORS[name]
    x = res_x + index * 2.4
    for head, net in zip(resistor(name, x, LEFT_Y), (first, second)):
        x1, y1, x2, y2 = head
        cuts("v1", x1, y1, x2, y2)
        t1, t2 = track_x[net]
        box("m2", min(x1, t1), y1, max(x2, t2), y2)
        via("m2", "m4", t1, y1 - 0.15, t2, y2 + 0.15)
        track_y[net] += [y1, y2]
        reserved.append((y1 - 0.15, y2 + 0.15))

# SIDE COLUMN
# Small devices stack in one column, the PMOS ones in wells of their own; each terminal leaves on a thin Metal3 wire
# to its track, so a device may stand under the wires of the main rows as long as its own wires clear them.
lines = list(reserved)
bodies = []


def geometry(name, y):
    """Body and the heights of the three wires of a side device placed at y."""
    kind, w, l, ng = DEVICES[name][:4]
    finger = round(w / ng, 2)
    y1 = y + 0.9
    margin = 0.05 if finger < 2 else 0.3
    height = min(3.0, max(0.29, (finger - 2 * margin - 0.7) / 2))
    low, high = y1 + margin, y1 + finger - margin - height
    wires = [(low, min(low + height, low + 0.5)), (high, min(high + height, high + 0.5)), (y1 - 0.8, y1 - 0.25)]
    return (y, y + finger + 1.35), wires


def clear(members, y, block):
    """Whether a block of devices at offsets from y keeps its bodies and wires apart from the placed ones."""
    if block and any(y + block[0] < c2 + 0.4 and y + block[1] > c1 - 0.4 for c1, c2 in bodies):
        return False
    for name, offset in members:
        (b1, b2), wires = geometry(name, y + offset)
        if any(b1 < c2 + 0.4 and b2 > c1 - 0.4 for c1, c2 in bodies):
            return False
        if any(w1 < l2 + 0.3 and w2 > l1 - 0.3 for w1, w2 in wires for l1, l2 in lines):
            return False
    return True


def place(members, start, block=None):
    y = start
    while not clear(members, y, block):
        y = round(y + 0.05, 2)
    for name, offset in members:
        lines.extend(geometry(name, y + offset)[1])
    return y


def side_device(name, y):
    kind, w, l, ng, drain, gate, source = DEVICES[name]
    width = ng * (l + 0.38) + 0.3
    mos = Mos(kind, round(round(w / ng, 2) * ng, 3), l, ng, side_right - width, y + 0.9)
    wires = geometry(name, y)[1]
    for (role, side, net), (a, b) in zip((("S", "low", source), ("D", "high", drain)), wires):
        mos.strap(role, side, extend=(1.0, 0))
        via("m2", "m3", mos.x1 - 1.0, a, mos.x1 - 0.2, b)
        stub(net, mos.x1 - 1.0, a, b)
    mos.gate()
    box("m2", mos.x1 - 1.0, mos.y1 - 0.8, (mos.x1 + mos.x2) / 2, mos.y1 - 0.25)
    via("m2", "m3", mos.x1 - 1.0, mos.y1 - 0.8, mos.x1 - 0.2, mos.y1 - 0.25)
    stub(gate, mos.x1 - 1.0, mos.y1 - 0.8, mos.y1 - 0.25)
    return mos


def height(name):
    return geometry(name, 0)[0][1]


side = {}
wells = []
for names in WELLS:
    offsets, y = [], 1.0
    for name in names:
        offsets.append((name, y))
        y += height(name) + 0.4
    group = y + 1.0
    well_y = place(offsets, BUS + 1.6, (0.0, group))
    bodies.append((well_y, well_y + group))
    wells.append((well_y, well_y + group))
    for name, offset in offsets:
        side[name] = side_device(name, well_y + offset)
        if DEVICES[name][6] == "vddh":
            a, b = side[name].band["low"]
            box("m2", tap_x, a, side[name].x1 - 1.0, b)
            cuts("v1", tap_x + 0.1, a, tap_x + 0.9, b)
    box("nwell", tap_x - 0.8, well_y, side_right + 1.0, well_y + group)
    pcell("ntap1", {"w": "1u", "l": f"{round(group - 1.6, 2)}u"}, tap_x, well_y + 0.8)
    box("tgo", tap_x - 0.6, well_y + 0.5, side_right + 0.8, well_y + group - 0.5)
# The thin-oxide devices go lowest, so one thick-oxide marker covers all the others.
lv_top = BUS + 1.6
for name in SIDE:
    thin = DEVICES[name][0] == "nmos"
    y = place([(name, 0.0)], BUS + 1.6 if thin else lv_top)
    side[name] = side_device(name, y)
    bodies.append((y, y + height(name)))
    if thin:
        lv_top = max(lv_top, y + height(name) + 0.4)
hv = [side[name] for name in SIDE if DEVICES[name][0] == "nmosHV"]
box("tgo", side_right - 8.0, min(m.y1 for m in hv) - 1.2, side_right + 0.8, max(m.y2 for m in hv) + 1.0)
top_side = max(b for a, b in bodies)
assert top_side < top_y - 0.6, f"side column reaches {top_side:.2f}, raise SIDE_TOP"
# The last tap may reach past the column's top, so a device at the top is never left 20 um from one.
y, rail_top = BUS + 1.6, top_side
while y < top_side - 1.0:
    if all(y > b + 1.0 or y + 3.0 < a - 1.0 for a, b in wells):
        pcell("ptap1", {"w": "0.8u", "l": "3u"}, rail_x, y)
        rail_top = max(rail_top, y + 3.0)
    y += 6.0
assert rail_top < top_y - 0.6, f"side taps reach {rail_top:.2f}"
box("m1", rail_x, BUS - 1.0, rail_x + 0.8, rail_top)

# CAPACITORS
# Each bottom plate lands on its own net's Metal4 under it; each top plate reaches its net through a via stack
# beside the plate.
drain_p = sheets[("cascode", "drain_p")][0]
drain_stack = ((drain_p[0] + drain_p[1]) / 2, (drain_p[3] + drain_p[4]) / 2)
box("m4", drain_stack[0] - 0.6, drain_stack[1] - 0.6, drain_stack[0] + 0.6, drain_stack[1] + 0.6)
cuts("v3", drain_stack[0] - 0.6, drain_stack[1] - 0.6, drain_stack[0] + 0.6, drain_stack[1] + 0.6)
ff_x, ff_y0 = plates["ff_cap"]
ff_branch = ff_x + 4.5
ff_head = heads["ff_r"][1]
box("m4", ff_branch, ff_head[1] - 0.3, ff_r_x + 1.0, ff_head[3] + 0.3)
landings = {
    "vcp_cap": (plates["vcp_cap"][0], top_y + 0.5, plates["vcp_cap"][0] + 64, plate_top),
    "source_cap": (plates["source_cap"][0], bands["psource"]["high"][0][2] + 0.3, plates["source_cap"][0] + 26,
                   plates["source_cap"][1] + 25.5),
    "dummy_cap": (dummy_band[1] + 1.0, plates["dummy_cap"][1] + 0.3, dummy_band[1] + 3.0,
                  plates["dummy_cap"][1] + 1.5),
    "vcn_cap": (plates["vcn_cap"][0] + 0.5, 1.0, plates["vcn_cap"][0] + 25.5, BUS - 0.5),
    "ff_cap": (ff_branch, ff_head[1] - 0.3, ff_x + 10.5, ff_head[3] + 0.3),
    "ff_dec": (plates["ff_dec"][0], top_y + 0.5, plates["ff_dec"][0] + 50, plate_top),
}
# top plate: (x, y) of its via stack and the TM1 strap from the plate to it
vcn_y = 8.0
stacks = {
    "vcp_cap": (sum(track_x["vcp"]) / 2, plates["vcp_cap"][1] + 32),
    "vcn_cap": (sum(track_x["vcn"]) / 2, vcn_y),
    "source_cap": (source_stack, (gate_a + gate_b) / 2),
    "dummy_cap": (dummy_stack, plates["dummy_cap"][1] + 21.0),
    "ff_cap": drain_stack,
    "ff_dec": (bias_x + 0.4, plates["ff_dec"][1] - 2.5),
}
for name, (w, l, top_net, bottom_net) in CAPACITORS.items():
    x, y = plates[name]
    pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    cuts("v4", *landings[name])
    cx, cy = stacks[name]
    if name == "ff_dec":
        box("tm1", cx - 1.05, cy - 1.05, cx + 1.05, y + 2.0)
    elif name == "ff_cap":
        box("tm1", x + 1.0, cy - 1.05, x + 3.1, y + l - 1.0)
        box("tm1", cx - 1.05, cy - 1.05, x + 3.1, cy + 1.05)
    elif name == "vcn_cap":
        box("tm1", cx, cy - 1.05, x + 1.0, cy + 1.05)
    else:
        box("tm1", min(cx, x + 1.0), cy - 1.05, max(cx, x + w - 1.0), cy + 1.05)
    if name in ("vcp_cap", "vcn_cap"):
        track_y[top_net] += [cy - 1.0, cy + 1.0]
    pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 2, "vt1_rows": 2}, cx, cy)
box("m4", source_stack - 0.35, gate_a, source_stack + 0.35, gate_b)

# TRACKS AND PINS
for net, (t1, t2) in track_x.items():
    ys = track_y[net] or [50.0, 52.0]
    y1, y2 = min(ys), max(ys)
    if net in PORTS:
        y2 = max(y2, y1 + 3.0)
    box("m4", t1, y1, t2, y2)
    if net in PORTS and net not in ("vss", "vddh"):
        box("m4pin", t1, y2 - 1.0, t2, y2)
        top.shapes(L["m4pin"]).insert(db.Text(net, um((t1 + t2) / 2), um(y2 - 0.5)))
for net, y in (("vss", BUS / 2), ("vddh", top_y + BUS / 2)):
    box("m4pin", x_left, y - 1.0, x_left + 2.0, y + 1.0)
    top.shapes(L["m4pin"]).insert(db.Text(net, um(x_left + 1.0), um(y)))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/ricsel_driver.gds")
bbox = top.bbox()
print(f"ricsel_driver: {bbox.width() / 1000:.1f} x {bbox.height() / 1000:.1f} um")
