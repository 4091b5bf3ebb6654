import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# DEVICES
# name: PCell, total w (um), l (um), drawn fingers, drain, gate, source, as in circuit/ricsel_driver.sp.
# LVS adds parallel widths and ignores ng, so the drawn fingers may differ from the schematic's ng: the tail and its
# diode are drawn at 20 um a finger to fit three rows, and small devices in short fingers to fit the side column.
DEVICES = {
    "modref": ("nmosHV", 120, 2.0, 6, "modref_d", "imod", "vss"),
    "tail": ("nmosHV", 2060, 2.0, 103, "tail", "imod", "vss"),
    "modpark": ("nmos", 2, 0.13, 1, "imod", "pdl", "vss"),
    "switch_n": ("nmos", 240, 0.13, 24, "drain_n", "sn", "tail"),
    "switch_p": ("nmos", 240, 0.13, 24, "drain_p", "sp", "tail"),
    "casc_n": ("nmosHV", 200, 0.45, 20, "out", "vcn", "drain_n"),
    "casc_p": ("nmosHV", 200, 0.45, 20, "dummy", "vcn", "drain_p"),
    "vcn_source": ("pmosHV", 6.5, 0.6, 2, "vcn_s", "ibias", "vddh"),
    "vcn_casc": ("pmosHV", 3.4, 0.4, 2, "vcn", "vcp", "vcn_s"),
    "vcn_replica": ("nmosHV", 3, 0.45, 1, "vcn_r", "vcn_r", "vcn_f"),
    "vcn_foot": ("nmosHV", 6, 0.45, 2, "vcn_f", "pdhb", "vss"),
    "vcn_park": ("nmosHV", 2, 0.45, 1, "vdda", "pdh", "vcn"),
    "source": ("pmosHV", 604.5, 0.6, 93, "vx", "ibias", "vddh"),
    "source_ref": ("pmosHV", 26, 0.6, 4, "vx_ref", "ibias", "vddh"),
    "casc_source": ("pmosHV", 316.2, 0.4, 93, "out", "vcp", "vx"),
    "casc_ref": ("pmosHV", 13.6, 0.4, 4, "ref_drain", "vcp", "vx_ref"),
    "vgp_park": ("pmosHV", 4, 0.4, 2, "ibias", "pdhb", "vddh"),
    "vcp_switch": ("pmosHV", 12, 0.4, 4, "vcp_s", "pdh", "vddh"),
    "vcp_replica": ("pmosHV", 3.4, 0.4, 2, "vcp", "vcp", "vcp_t"),
    "vcp_casc": ("nmosHV", 2, 0.45, 1, "vcp", "vcn", "vcp_d"),
    "vcp_sink": ("nmosHV", 30, 2.0, 3, "vcp_d", "imod", "vss"),
    "vcp_park": ("nmosHV", 1, 2.0, 1, "vdda", "pdh", "vcp"),
}
# name: w, l (um), first terminal, second terminal
RESISTORS = {
    "dummy": (20, 3.6, "vddh", "dummy"),
    "vcn_r": (1, 67, "vcn", "vcn_r"),
    "ref_shift": (2, 13.8, "ref_drain", "ibias"),
    "vcp_top": (1, 23, "vcp_s", "vcp_t"),
    "modshift": (1, 8, "imod", "modref_d"),
}
# name: w, l (um), top plate, bottom plate
CAPACITORS = {
    "vcp_cap": (64, 64, "vcp", "vddh"),
    "vcn_cap": (26, 26, "vcn", "vss"),
    "dummy_cap": (24, 24, "vddh", "dummy"),
    "source_cap": (26, 26, "ibias", "vddh"),
}
PORTS = ["sp", "sn", "out", "imod", "ibias", "pdl", "pdlb", "pdh", "pdhb", "vdda", "vddh", "vss"]

# MAIN ROWS
# From the bottom. Each entry is a device, a part of one ("tail:2/6", the second of six nearly equal parts) or a
# pair of dummy fingers. The lower band of every instance takes the role (source or drain) given for its row, so
# facing bands of neighbouring rows are joined by Metal3.
ROWS = [
    ("tail1", "S", ["dummy", "tail:1/6", "modref:1/3", "tail:2/6", "dummy"]),
    ("tail2", "D", ["dummy", "tail:3/6", "modref:2/3", "tail:4/6", "dummy"]),
    ("tail3", "S", ["dummy", "tail:5/6", "modref:3/3", "tail:6/6", "dummy"]),
    ("pair", "S", ["switch_n", "switch_p"]),
    ("cascode", "S", ["casc_n", "casc_p"]),
    ("pcascode", "D", ["dummy", "casc_source:1/2", "casc_ref", "casc_source:2/2", "dummy"]),
    ("psource", "D", ["dummy", "source:1/2", "source_ref", "source:2/2", "dummy"]),
]
SIDE = ["modpark", "vcn_foot", "vcp_sink", "vcn_replica", "vcp_casc", "vcn_park", "vcp_park",
        "vcp_replica", "vcn_casc", "vcn_source", "vcp_switch", "vgp_park"]
TRACKS = ["vcn", "vcp", "vss", "vcn_f", "pdhb", "vcp_d", "imod", "pdl", "pdlb", "vcn_r", "vdda", "pdh", "vcp_t",
          "vcn_s", "vcp_s", "ibias", "vddh"]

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
GAP = {"tail1": 0, "tail2": 4.0, "tail3": 4.0, "pair": 4.0, "cascode": 4.0, "pcascode": 3.4, "psource": 2.2}
y = BUS + 1.5
rows = {}
for row, lower, entries in ROWS:
    y += GAP[row]
    parts = []
    for entry in entries:
        name, _, part = entry.partition(":")
        if name == "dummy":
            continue
        kind, w, l, ng = DEVICES[name][:4]
        if part:
            index, count = (int(n) for n in part.split("/"))
            own = ng // count + (1 if index <= ng % count else 0)
            parts.append((entry, kind, w / ng * own, l, own))
        else:
            parts.append((entry, kind, w, l, ng))
    dummy = (parts[1][1], parts[1][2] / parts[1][4] * 2, parts[1][3], 2) if entries[0] == "dummy" else None
    items = ([("dummy",) + dummy] if dummy else []) + parts + ([("dummy",) + dummy] if dummy else [])
    widths = [ng * (l + 0.38) + 0.3 for _, _, _, l, ng in items]
    space = 1.6 if row in ("pair", "cascode") else 0.8
    x = -(sum(widths) + space * (len(items) - 1)) / 2
    placed = []
    for entry, kind, w, l, ng in items:
        mos = Mos(kind, round(w, 3), l, ng, x, y)
        placed.append((entry, mos))
        x = mos.x2 + space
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
            sheets.setdefault((upper_row, net), []).append((left, right, a2, b2))

# Halves of a device split by its reference fingers are bridged on Metal4 over their upper row's band.
for (row, net), parts in sheets.items():
    if (row, net) == ("psource", "vx"):
        a, b = parts[0][2:4]
        box("m4", parts[0][0], a, parts[-1][1], b)
        for left, right, a, b in parts:
            cuts("v3", left, a, right, b)

# EDGES OF THE MAIN ROWS
x_min = min(m.x1 for r in rows.values() for _, m in r[1])
x_max = max(m.x2 for r in rows.values() for _, m in r[1])
span = {row: (min(m.x1 for _, m in r[1]), max(m.x2 for _, m in r[1])) for row, r in rows.items()}
tail1, tail2, tail3, pair, cascode, pcascode, psource = (rows[r] for r in order)

# TAIL BLOCK RAILS
# Left of the tail rows: the vss rail that feeds the source bus shared by the upper two rows, then the rail that
# takes the left drains of the lower rows up. Right of them: the rail for the right drains, the gate rail and the
# diode's level-shift resistor.
tail_rows = ("tail1", "tail2", "tail3")
tail_left = min(span[row][0] for row in tail_rows)
tail_right = max(span[row][1] for row in tail_rows)
vss_rail = tail_left - 2.5
drain_left = tail_left - 4.5
drain_right = tail_right + 1.5
imod_rail = tail_right + 3.5
shift_x = tail_right + 5.5

# CHANNEL AND SIDE COLUMN
# From the right: the side column, its well and substrate taps, then the tracks, with room for the capacitors'
# via stacks beside the vcn, vcp and ibias tracks. The two long resistors lie under the tracks.
side_right = min(x_min, drain_left) - 2.5
tap_x = side_right - 9.5
rail_x = tap_x - 2.5
track_widths = {net: 2.0 if net in ("vss", "vddh") else 0.3 for net in TRACKS}
after = {net: {"vcn": 1.2, "vcp": 2.6, "vcp_s": 1.2, "ibias": 2.6}.get(net, 0.3) for net in TRACKS}
x = rail_x - 1.5 - sum(track_widths.values()) - sum(after[net] for net in TRACKS[:-1])
track_x = {}
for net in TRACKS:
    track_x[net] = (x, x + track_widths[net])
    x += track_widths[net] + after[net]
track_y = {net: [] for net in TRACKS}
used = []
reserved = []


def stub(net, x1, y1, y2, layer="m3"):
    """A horizontal wire at y1..y2 from x1 to its net's track, with vias onto the track."""
    t1, t2 = track_x[net]
    box(layer, min(x1, t1), y1, max(x1, t2), y2)
    via(layer, "m4", t1, y1, t2, y2)
    track_y[net] += [y1, y2]
    used.append((y1, y2))


# SUPPLY BUSES
ref_x = x_max + 2.0
ibias_x = ref_x + 2.0
x_left, x_right = track_x[TRACKS[0]][0] - 2.0, max(shift_x + 1.0, ibias_x + 0.8) + 3.4
for layer in ("m2", "m3", "m4"):
    box(layer, x_left, 0, x_right, BUS)
cuts("v2", x_left, 0, x_right, BUS)
cuts("v3", x_left, 0, x_right, BUS)
pcell("ptap1", {"w": f"{round(x_right - x_left - 2, 2)}u", "l": "1u"}, x_left + 1, BUS - 1.5)
cuts("v1", x_left + 1.2, BUS - 1.4, x_right - 1.2, BUS - 0.6)
top_y = psource[3] + 3.0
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
for lower_row, upper_row in zip(order[:4], order[1:5]):
    y1 = rows[lower_row][3] + 1.0
    x1 = min(span[lower_row][0], span[upper_row][0])
    x2 = max(span[lower_row][1], span[upper_row][1])
    pcell("ptap1", {"w": f"{round(x2 - x1, 2)}u", "l": "1u"}, x1, y1)
    if upper_row in ("tail2", "tail3"):
        box("m1", vss_rail, y1 + 0.2, x1 + 1.0, y1 + 0.8)
        via("m1", "m4", vss_rail, y1 + 0.2, vss_rail + 1.0, y1 + 0.8)
        continue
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
        if row in tail_rows:
            mos.shorted(y1 - 2.2 if row != "tail1" else BUS - 1.0)
        elif row == "psource":
            mos.shorted(ntap_y + 0.5)
        else:
            mos.shorted(None)
            a, b = mos.strips[0], mos.strips[-1]
            box("m1", a - 0.08, y2 - 0.8, b + 0.08, y2)
            via("m1", "m3", a - 0.08, y2 - 0.8, b + 0.08, y2)
            box("m3", a - 0.08, y2 - 0.8, b + 0.08, psource[3] - 0.3)

# SOURCE BUSES
# The lowest tail row's sources sit on the vss bus over their whole length, and so do the PMOS source's on the
# vddh bus. The upper two tail rows share the bus between them, fed from the left. In every row the diode's or
# the reference's own sources join that row's bus at its centre.
x1, x2, a, b, net = bands["tail1"]["low"][0]
box("m3", x1 + 0.4, BUS - 1.0, x2 - 0.4, b)
cuts("v2", x1 + 0.4, a, x2 - 0.4, b)
for row, side in (("tail2", "high"), ("tail3", "low")):
    x1, x2, a, b, net = bands[row][side][0]
    box("m2", vss_rail, a, x1, b)
    via("m2", "m4", vss_rail, a, vss_rail + 1.0, b)
box("m4", vss_rail - 2.0, BUS - 1.0, vss_rail + 1.0, b)
for x1, x2, a, b, net in bands["psource"]["high"]:
    via("m2", "m4", x1, a, x2, b)
    for layer in ("m3", "m4"):
        box(layer, x1 + 0.4, a, x2 - 0.4, top_y + BUS - 1.0)

# TAIL DRAINS
for row, side in (("tail2", "low"), ("tail3", "high")):
    left, right = bands[row][side][0], bands[row][side][-1]
    box("m2", drain_left, left[2], left[0], left[3])
    via("m2", "m3", drain_left, left[2], drain_left + 1.0, left[3])
    box("m2", right[1], right[2], drain_right + 1.0, right[3])
    via("m2", "m3", drain_right, right[2], drain_right + 1.0, right[3])
low, high = bands["tail2"]["low"][0], bands["tail3"]["high"][0]
box("m3", drain_left, low[2], drain_left + 1.0, high[3])
box("m3", drain_right, low[2], drain_right + 1.0, high[3])

# DIODE DRAINS
# The lower two diode drains meet between their rows; the upper one comes down on Metal4 over the diode, and the
# level shift to the gates sits at the right end.
x1, x2, a, b, net = [band for band in bands["tail3"]["high"] if band[4] == "modref_d"][0]
via("m2", "m4", -0.6, a, 0.6, b)
low = [band for band in bands["tail2"]["low"] if band[4] == "modref_d"][0]
box("m4", -0.6, low[2], 0.6, b)
cuts("v3", -0.6, low[2], 0.6, low[3])
box("m4", -0.6, a, shift_x + 1.0, b)
shift = RESISTORS["modshift"]
cell = pcell("rppd", {"w": f"{shift[0]}u", "l": f"{shift[1]}u", "b": 0}, shift_x, b - 0.5 - shift[1])
heads = sorted(shapes(cell, 8), key=lambda h: h[1])
low_h, high_h = [(h[0] + shift_x, h[1] + b - 0.5 - shift[1], h[2] + shift_x, h[3] + b - 0.5 - shift[1])
                 for h in (heads[0], heads[-1])]
via("m1", "m4", high_h[0], high_h[1], high_h[2], high_h[3])
box("m4", high_h[0], high_h[1], high_h[2], b)
via("m1", "m3", low_h[0], low_h[1], low_h[2], low_h[3])
box("m3", imod_rail, low_h[1], low_h[2], low_h[3])

# TAIL GATES
# Every tail row's gate reaches the rail at the right; the lowest also leaves left for the imod track.
gate_ys = []
for row in tail_rows:
    last = [m for e, m in rows[row][1] if e != "dummy"][-1]
    gate_y = rows[row][2] - 0.8
    box("m2", last.fingers[-1][0], gate_y, imod_rail + 1.0, gate_y + 0.55)
    cuts("v2", imod_rail, gate_y, imod_rail + 1.0, gate_y + 0.55)
    gate_ys.append(gate_y)
box("m3", imod_rail, gate_ys[0], imod_rail + 1.0, low_h[3])

# HV AND WELL MARKERS
for row in tail_rows + ("cascode",):
    box("tgo", span[row][0] - 0.6, rows[row][2] - 1.2, span[row][1] + 0.6, rows[row][3] + 0.52)
box("tgo", span["psource"][0] - 1.0, pcascode[2] - 1.4, span["psource"][1] + 1.0, psource[3] + 0.52)
box("nwell", span["psource"][0] - 1.7, pcascode[2] - 2.0, span["psource"][1] + 1.7, ntap_y + 1.5)

# GATE ESCAPES OF THE MAIN ROWS
for net, runs in escapes.items():
    for first, last in runs:
        a, b = first.y1 - 0.8, first.y1 - 0.25
        if net == "sp":
            box("m2", last.fingers[-1][0], a, last.x2 + 2.0, b)
            via("m2", "m3", last.x2 + 1.2, a, last.x2 + 2.0, b)
            box("m3", last.x2 + 1.2, a, last.x2 + 4.0, b)
            box("m3pin", last.x2 + 3.0, a, last.x2 + 4.0, b)
            top.shapes(L["m3pin"]).insert(db.Text("sp", um(last.x2 + 3.5), um((a + b) / 2)))
            continue
        if net == "imod" and first.y1 != tail1[2]:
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
out_band = [band for band in bands["cascode"]["high"] if band[4] == "out"][0]
dummy_band = [band for band in bands["cascode"]["high"] if band[4] == "dummy"][0]
p_band = [band for band in bands["pcascode"]["low"] if band[4] == "out"]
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

# REFERENCE DRAIN
x1, x2, a, b, net = [band for band in bands["pcascode"]["low"] if band[4] == "ref_drain"][0]
ref_y = cascode[3] + 1.0
box("m3", -0.5, ref_y, 0.5, b)
cuts("v2", -0.5, a, 0.5, b)
box("m4", -0.5, ref_y, ref_x + 1.0, ref_y + 0.8)
cuts("v3", -0.5, ref_y, 0.5, ref_y + 0.8)

# RESISTORS ON THE RIGHT
dummy_r = RESISTORS["dummy"]
r_x = dummy_right
r_y = dummy_band[2] - 0.2
cell = pcell("rppd", {"w": f"{dummy_r[0]}u", "l": f"{dummy_r[1]}u", "b": 0}, r_x, r_y - dummy_r[1])
heads = sorted(shapes(cell, 8), key=lambda h: h[1])
lower_head, upper_head = [(h[0] + r_x, h[1] + r_y - dummy_r[1], h[2] + r_x, h[3] + r_y - dummy_r[1])
                          for h in (heads[0], heads[-1])]
box("m2", r_x, upper_head[1], upper_head[2], dummy_band[3])
cuts("v1", upper_head[0], upper_head[1], upper_head[2], upper_head[3])
box("m2", lower_head[0], lower_head[1], x_right, lower_head[3])
cuts("v1", lower_head[0], lower_head[1], lower_head[2], lower_head[3])
feed_x = x_right - 2.5
box("m2", lower_head[0], lower_head[1] - 3.0, x_right, lower_head[3])
via("m2", "m4", feed_x, lower_head[1] - 3.0, x_right, lower_head[3])
box("m4", feed_x, lower_head[1] - 3.0, x_right, top_y + 1.0)

shift = RESISTORS["ref_shift"]
s_x, s_y = ref_x + 1.0 - shift[0] / 2 - 3.0, lower_head[1] - 6.0 - shift[1]
cell = pcell("rppd", {"w": f"{shift[0]}u", "l": f"{shift[1]}u", "b": 0}, s_x, s_y)
heads = sorted(shapes(cell, 8), key=lambda h: h[1])
low_h, high_h = [(h[0] + s_x, h[1] + s_y, h[2] + s_x, h[3] + s_y) for h in (heads[0], heads[-1])]
via("m1", "m2", low_h[0], low_h[1], low_h[2], low_h[3])
box("m2", low_h[0], low_h[1], ref_x + 1.0, low_h[3])
via("m2", "m4", ref_x, low_h[1], ref_x + 1.0, low_h[3])
box("m4", ref_x, low_h[1], ref_x + 1.0, ref_y + 0.8)
via("m1", "m3", high_h[0], high_h[1], high_h[2], high_h[3])
box("m3", high_h[0], high_h[1], ibias_x + 0.8, high_h[3])
gate = psource[2] - 0.8
box("m3", ibias_x, high_h[1], ibias_x + 0.8, gate + 0.55)
last = [m for e, m in psource[1] if e != "dummy"][-1]
box("m2", last.fingers[-1][0], gate, ibias_x + 0.8, gate + 0.55)
cuts("v2", ibias_x, gate, ibias_x + 0.8, gate + 0.55)

# SIDE COLUMN
# Small devices stack in one column; each terminal leaves on its own Metal3 wire to its track, so a device's place
# avoids the heights where the main rows' gates and taps leave.
windows = sorted((a - 0.4, b + 0.4) for a, b in reserved)


def free(y1, y2):
    return all(y2 <= a or y1 >= b for a, b in windows)


def fit(height, start):
    y = start
    while not free(y, y + height):
        y = round(y + 0.1, 2)
    return y


def side_device(name, y):
    kind, w, l, ng, drain, gate, source = DEVICES[name]
    width = ng * (l + 0.38) + 0.3
    mos = Mos(kind, w, l, ng, side_right - width, y + 0.9)
    for role, side, net in (("S", "low", source), ("D", "high", drain)):
        a, b = mos.strap(role, side, extend=(1.0, 0))
        via("m2", "m3", mos.x1 - 1.0, a, mos.x1 - 0.2, b)
        stub(net, mos.x1 - 1.0, a, b)
    mos.gate()
    box("m2", mos.x1 - 1.0, mos.y1 - 0.8, (mos.x1 + mos.x2) / 2, mos.y1 - 0.25)
    via("m2", "m3", mos.x1 - 1.0, mos.y1 - 0.8, mos.x1 - 0.2, mos.y1 - 0.25)
    stub(gate, mos.x1 - 1.0, mos.y1 - 0.8, mos.y1 - 0.25)
    return mos


def height(name):
    kind, w, l, ng = DEVICES[name][:4]
    return round(w / ng, 3) + 0.9 + 0.45


pmos = [name for name in SIDE if DEVICES[name][0] == "pmosHV"]
nmos = [name for name in SIDE if DEVICES[name][0] != "pmosHV"]
group = sum(height(name) + 0.4 for name in pmos) + 2.0
well_y = fit(group, BUS + 1.6)
y = well_y + 1.0
side = {}
for name in pmos:
    y = fit(height(name) + 0.4, y)
    side[name] = side_device(name, y)
    y += height(name) + 0.4
    if DEVICES[name][6] == "vddh":
        a, b = side[name].band["low"]
        box("m2", tap_x, a, side[name].x1 - 1.0, b)
        cuts("v1", tap_x + 0.1, a, tap_x + 0.9, b)
windows.append((well_y, well_y + group))
box("nwell", tap_x - 0.8, well_y, side_right + 1.0, well_y + group)
pcell("ntap1", {"w": "1u", "l": f"{round(group - 1.6, 2)}u"}, tap_x, well_y + 0.8)
box("tgo", tap_x - 0.6, well_y + 0.5, side_right + 0.8, well_y + group - 0.5)
y = BUS + 1.6
for name in nmos:
    y = fit(height(name) + 0.6, y)
    side[name] = side_device(name, y)
    y += height(name) + 0.6
hv = [side[name] for name in nmos if DEVICES[name][0] == "nmosHV"]
box("tgo", side_right - 8.0, min(m.y1 for m in hv) - 1.2, side_right + 0.8, max(m.y2 for m in hv) + 1.0)
box("m1", rail_x, BUS - 1.0, rail_x + 0.8, y)
top_side = y
y = BUS + 1.6
while y < top_side - 3.0:
    if y > well_y + group + 1.0 or y + 3.0 < well_y - 1.0:
        pcell("ptap1", {"w": "0.8u", "l": "3u"}, rail_x, y)
    y += 6.0

# RESISTORS ON THE LEFT
# Their heads reach the tracks on Metal2, under the devices' Metal3 wires.
res_x = track_x["vss"][1] + 1.0
for index, name in enumerate(("vcn_r", "vcp_top")):
    w, l, first, second = RESISTORS[name]
    x = res_x + index * 2.4
    y0 = 10.0
    while any(not (y0 + end + 0.45 < a - 0.3 or y0 + end - 0.45 > b + 0.3) for a, b in used for end in (0, l)):
        y0 = round(y0 + 0.1, 2)
    cell = pcell("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y0)
    heads = sorted(shapes(cell, 8), key=lambda h: h[1])
    for head, net in zip((heads[0], heads[-1]), (first, second)):
        x1, y1, x2, y2 = head[0] + x, head[1] + y0, head[2] + x, head[3] + y0
        cuts("v1", x1, y1, x2, y2)
        t1, t2 = track_x[net]
        box("m2", min(x1, t1), y1, max(x2, t2), y2)
        via("m2", "m4", t1, y1 - 0.15, t2, y2 + 0.15)
        track_y[net] += [y1, y2]
        used.append((y1, y2))

# CAPACITORS
# Each bottom plate lands on its own net's Metal4 under it (bus, track or dummy stack); each top plate reaches its
# net's track or feed through a via stack beside the plate.
vss_x, vddh_x = track_x["vss"][0], track_x["vddh"][0]
dummy_stack = (dummy_band[1] + 1.0, dummy_band[2], dummy_band[1] + 3.0, dummy_band[3])
places = {
    "vcn_cap": (vss_x + 0.2, 1.0, (vss_x, 1.0, vss_x + 2.0, 27.0)),
    "source_cap": (vddh_x + 0.2, 30.0, (vddh_x, 30.0, vddh_x + 2.0, 56.0)),
    "vcp_cap": (vss_x + 0.2, top_y + BUS - 1.0 - CAPACITORS["vcp_cap"][1],
                (vss_x + 0.2, top_y + 0.5, vss_x + 64, top_y + BUS - 1.0)),
    "dummy_cap": (dummy_band[1] - 2.0, dummy_band[3] + 0.5 - CAPACITORS["dummy_cap"][1], dummy_stack),
}
track_y["vddh"] += [30.0, 56.0]
for name, (w, l, top_net, bottom_net) in CAPACITORS.items():
    x, y, landing = places[name]
    pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
    cuts("v4", *landing)
    if name == "dummy_cap":
        cx, cy = feed_x + 1.25, dummy_band[2]
        box("tm1", x + w - 1.0, cy - 1.05, cx, cy + 1.05)
    else:
        t1, t2 = track_x[top_net]
        cx, cy = (t1 + t2) / 2, y + l / 2
        box("tm1", cx, cy - 1.05, x + 1.0, cy + 1.05)
        track_y[top_net] += [cy - 1.0, cy + 1.0]
    pcell("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 2, "vt1_rows": 2}, cx, cy)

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
