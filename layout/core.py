# Drawn core of EUCOS, placed and wired in its own coordinates (um); run by make layout

import os

import pya

PR_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# one length for every load unit, as in the cell, so a change moves all eight
LOAD_LENGTH = 41.7
LOAD_WIDTH = 4.0
SHUNT_LENGTH = 18.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "thickox": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4"}

# npn13G2 cells abut so that neighbours share their substrate ring
NPN_PITCH = 5.8
LOAD_PITCH = 5.2
# The load row keeps its height whatever the unit length, so a shorter unit hangs from the vcc
# bus and only its strap to the output bus grows.
LOAD_ROW = 41.7
PMOS_FINGERS = 20
PMOS_PITCH = 0.88


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit in the box, centred."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
        ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        # arrays larger than 3 x 3 need the wider spacing (V1.b1 and the like)
        if nx > 3 and ny > 3:
            space = 0.29
            nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
            ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
        pitch = size + space
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                cx = snap(x0 + i * pitch)
                cy = snap(y0 + j * pitch)
                self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def via(self, lower, x, y):
        self.box(CUTS[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Via arrays from metal lower to metal upper over one box, with every metal between."""
        first = METALS.index(lower)
        last = METALS.index(upper)
        for level in range(first, last):
            self.cuts(CUTS[METALS[level]], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.19, 0.22)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)

    def label(self, layer, name, x1, y1, x2, y2):
        pin = self.layout.layer(LAYERS[layer][0], 2)
        self.cell.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
        self.cell.shapes(pin).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        if mirror_x:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x, y))
        elif mirror_y:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x, y))
        else:
            trans = pya.DTrans(pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))


def snap(value):
    return round(value / 0.005) * 0.005


class Kit:
    """The kit's fixed npn13G2 cell and its PCells, each variant made once."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}
        # The npn13G2 PCell draws a device that the DRC deck refuses, so the fixed cell is read instead.
        self.layout.read(PR_GDS)
        self.npn = self.layout.cell("npn13G2")
        for cell in list(self.layout.top_cells()):
            if cell.cell_index() != self.npn.cell_index():
                self.layout.prune_cell(cell.cell_index(), -1)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]


class Bus:
    """A horizontal Metal4 line (or Metal2, under Metal3 stubs only) that vertical stubs land on."""

    def __init__(self, canvas, net, y, width, metal="m4"):
        self.canvas = canvas
        self.net = net
        self.y = y
        self.width = width
        self.metal = metal
        self.x_min = None
        self.x_max = None

    def reach(self, x):
        self.x_min = x if self.x_min is None else min(self.x_min, x)
        self.x_max = x if self.x_max is None else max(self.x_max, x)

    def land(self, metal, x, from_y, half=0.145):
        """Vertical stub on Metal3 (from below) or Metal5 (from above), from from_y onto this bus."""
        far = self.y + self.width / 2 if from_y < self.y else self.y - self.width / 2
        self.canvas.box(metal, x - half, from_y, x + half, far)
        self.canvas.cuts(self.cut(metal), x - half, self.y - self.width / 2 + 0.005,
                         x + half, self.y + self.width / 2 - 0.005, 0.19, 0.22)
        self.reach(x - half - 0.3)
        self.reach(x + half + 0.3)

    def cut(self, metal):
        if metal == "m3":
            return "v2" if self.metal == "m2" else "v3"
        return "v4"

    def draw(self):
        self.canvas.box(self.metal, self.x_min, self.y - self.width / 2, self.x_max, self.y + self.width / 2)


def ptap_ring(canvas, x1, y1, x2, y2, width=0.5):
    for (a, b, c, d) in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                         (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]:
        canvas.box("activ", a, b, c, d)
        canvas.box("m1", a, b, c, d)
    for (a, b, c, d) in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                         (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]:
        canvas.box("psd", a - 0.2, b - 0.2, c + 0.2, d + 0.2)
    inset = width / 2
    canvas.cuts("cont", x1 + 1.0, y1 + inset - 0.08, x2 - 1.0, y1 + inset + 0.08, 0.16, 0.2)
    canvas.cuts("cont", x1 + 1.0, y2 - inset - 0.08, x2 - 1.0, y2 - inset + 0.08, 0.16, 0.2)
    canvas.cuts("cont", x1 + inset - 0.08, y1 + 1.0, x1 + inset + 0.08, y2 - 1.0, 0.16, 0.2)
    canvas.cuts("cont", x2 - inset - 0.08, y1 + 1.0, x2 - inset + 0.08, y2 - 1.0, 0.16, 0.2)


# npn13G2 fixed cell, local frame: collector strip on Metal1 above, base strip below, emitter on Metal2.
# Each terminal leaves on its own track so that stubs of one device never meet.
C_TRACK = -0.75
B_TRACK = -0.25
E_TRACK = 0.75
C_Y = 1.14
B_Y = -1.13


class Npn:
    def __init__(self, canvas, kit, x, y, flip):
        self.canvas = canvas
        self.x = x
        self.y = y
        self.sign = -1 if flip else 1
        canvas.place(kit.npn, x, y, mirror_y=flip)

    def at(self, dx, dy):
        return self.x + dx, self.y + self.sign * dy

    def rect(self, layer, x1, y1, x2, y2):
        ax, ay = self.at(x1, y1)
        bx, by = self.at(x2, y2)
        self.canvas.box(layer, ax, ay, bx, by)

    def collector(self, bus, metal):
        self.rect("m2", -0.975, 1.02, -0.30, 1.26)
        x, y = self.at(C_TRACK, C_Y)
        self.canvas.via("m1", x, y)
        self.terminal(bus, metal, x, y)

    def wide_collector(self, bus):
        """Quad collector, 2 mA: four cuts a level and a Metal3 stub as wide as the strip."""
        self.rect("m2", -0.975, 1.02, 0.975, 1.26)
        for dx in (-0.615, -0.205, 0.205, 0.615):
            x, y = self.at(dx, C_Y)
            self.canvas.via("m1", x, y)
            self.canvas.via("m2", x, y)
        x, y = self.at(0.0, C_Y)
        toward = 1 if bus.y > y else -1
        bus.land("m3", x, y - toward * 0.1, half=0.76)

    def base(self, bus, metal):
        self.rect("m2", -0.70, -1.25, 0.10, -1.01)
        x, y = self.at(B_TRACK, B_Y)
        self.canvas.via("m1", x, y)
        self.terminal(bus, metal, x, y)

    def emitter(self, bus, metal):
        x, y = self.at(E_TRACK, 0.0)
        self.terminal(bus, metal, x, y)

    def wide_emitter(self, bus):
        """Quad emitter, 2 mA: six cuts a level up to a Metal5 stub."""
        self.rect("m3", 0.25, -0.56, 0.95, 0.56)
        self.rect("m4", 0.25, -0.56, 0.95, 0.56)
        for dx in (0.395, 0.805):
            for dy in (-0.41, 0.0, 0.41):
                x, y = self.at(dx, dy)
                for lower in ("m2", "m3", "m4"):
                    self.canvas.via(lower, x, y)
        x, y = self.at(0.6, 0.0)
        toward = 1 if bus.y > y else -1
        bus.land("m5", x, y - toward * 0.51, half=0.35)

    def terminal(self, bus, metal, x, y):
        self.canvas.via("m2", x, y)
        toward = 1 if bus.y > y else -1
        if metal == "m5":
            self.canvas.box("m3", x - 0.145, y - 0.26, x + 0.145, y + 0.26)
            self.canvas.box("m4", x - 0.145, y - 0.26, x + 0.145, y + 0.26)
            self.canvas.via("m3", x, y)
            self.canvas.via("m4", x, y)
        bus.land(metal, x, y - toward * 0.1)

    def tie_off(self, ring_x):
        """Dummy: collector, base and emitter shorted to the substrate ring so that LVS drops it."""
        self.rect("m1", -0.975, -1.25, 0.975, 1.26)
        x, y = self.at(0, 0)
        self.canvas.box("m1", x, y - 0.25, ring_x, y + 0.25)


def mirrored_rows(c, kit, columns, rows, side, top, middle, bottom, ring):
    """Npn13G2 rows of one common-centroid group. A flipped row meets its unflipped neighbour on the
    middle buses (bases and emitters), and each row's collectors leave on the outside."""
    for row_y, flip, pattern in rows:
        for x, kind in zip(columns, pattern):
            device = Npn(c, kit, x, row_y, flip)
            if kind == "D":
                device.tie_off(ring[0] if x == columns[0] else ring[2])
                continue
            collector, base, emitter = side[kind]
            if flip:
                device.collector(bottom[collector], "m5")
                device.base(middle[base], "m3")
                device.emitter(middle[emitter], "m3")
            else:
                device.collector(top[collector], "m3")
                device.base(middle[base], "m5")
                device.emitter(middle[emitter], "m5")
    ptap_ring(c, *ring)


def draw_gilbert(canvas, kit, x0, y0):
    """Draws the Gilbert half with its lower left corner near (x0, y0); returns its port boxes."""
    ports = []
    c = canvas

    # floorplan, bottom to top
    x_npn = x0 + 10.0
    y_cap = y0 + 0.6
    y_rb = y0 + 65.0
    y_row2 = y0 + 76.0
    y_row1 = y_row2 + 10.0
    y_quad = y_row1 + 12.0
    y_load = y_quad + 8.0
    x_left = x0 + 0.5

    columns = [x_npn + i * NPN_PITCH for i in range(10)]
    x_right_npn = columns[-1] + 3.35

    # buses
    middle = {
        "e1": Bus(c, "e1", y_row2 + 3.0, 1.0),
        "e2": Bus(c, "e2", y_row2 + 4.6, 1.0),
        "rfb": Bus(c, "rfb", y_row2 + 6.0, 0.6),
        "b2": Bus(c, "b2", y_row2 + 7.2, 0.6),
    }
    bottom = {
        "qe2": Bus(c, "qe2", y_row2 - 2.5, 1.0),
        "qe1": Bus(c, "qe1", y_row2 - 4.1, 1.0),
    }
    top = {
        "qe1": Bus(c, "qe1", y_row1 + 3.0, 1.0),
        "qe2": Bus(c, "qe2", y_row1 + 4.6, 1.0),
        "lo_p": Bus(c, "lo_p", y_row1 + 6.0, 0.6),
        "lo_n": Bus(c, "lo_n", y_row1 + 7.2, 0.6),
    }
    out = {
        "outp": Bus(c, "outp", y_quad + 3.0, 1.0),
        "outn": Bus(c, "outn", y_quad + 4.6, 1.0),
    }

    # input pair
    # Two ABBA rows with a dummy at each end. Row 2 is row 1 mirrored in y, so bases and emitters of
    # both rows meet on the middle buses and the collectors leave on the outside.
    side = {"A": ("qe1", "rfb", "e1"), "B": ("qe2", "b2", "e2")}
    ring_ip = (x_npn - 5.35, y_row2 - 5.8, x_right_npn + 2.0, y_row1 + 5.8)
    mirrored_rows(c, kit, columns, [(y_row1, False, "DABBAABBAD"), (y_row2, True, "DBAABBAABD")],
                  side, top, middle, bottom, ring_ip)

    # qe risers right of the pair
    for net, x in [("qe1", x_right_npn + 3.5), ("qe2", x_right_npn + 5.5)]:
        low = bottom[net]
        high = top[net]
        c.box("m3", x - 0.5, low.y - 0.5, x + 0.5, high.y + 0.5)
        c.cuts("v3", x - 0.5, low.y - 0.5, x + 0.5, low.y + 0.5, 0.19, 0.22)
        c.cuts("v3", x - 0.5, high.y - 0.5, x + 0.5, high.y + 0.5, 0.19, 0.22)
        low.reach(x + 0.6)
        high.reach(x + 0.6)

    # switching quad
    # Q3 Q5 Q6 Q4 in the middle columns: the left half mirrors onto the right with outp and lo_p
    # exchanged for outn and lo_n.
    quad = [("outp", "lo_p", "qe1"), ("outp", "lo_n", "qe2"), ("outn", "lo_p", "qe2"), ("outn", "lo_n", "qe1")]
    for x, (collector, base, emitter) in zip(columns[3:7], quad):
        device = Npn(c, kit, x, y_quad, False)
        device.wide_collector(out[collector])
        device.base(top[base], "m5")
        device.wide_emitter(top[emitter])
    ring_quad = (columns[3] - 5.35, y_quad - 5.3, columns[6] + 5.35, y_quad + 5.8)
    ptap_ring(c, *ring_quad)

    # loads, ABBA with end dummies
    load = kit.pcell("rppd", w=f"{LOAD_WIDTH}u", l=f"{LOAD_LENGTH}u", b=0)
    shunt = kit.pcell("rppd", w=f"{LOAD_WIDTH}u", l=f"{SHUNT_LENGTH}u", b=0)
    centre = (columns[0] + columns[-1]) / 2
    load_x = [snap(centre - (10 * LOAD_PITCH - 1.2) / 2 + k * LOAD_PITCH) for k in range(10)]
    vcc = Bus(c, "vcc", y_load + LOAD_ROW + 1.3, 4.0)
    for x, kind in zip(load_x, "DABBAABBAD"):
        resistor(c, load, x, y_load + LOAD_ROW - LOAD_LENGTH, LOAD_LENGTH, vcc, None if kind == "D" else out["outp" if kind == "A" else "outn"])

    # shunt pair and its degeneration
    x_pmos = load_x[-1] + LOAD_WIDTH + 4.5
    y_pmos = y_load + 1.0
    axis = x_pmos + 17.9 + 2.12
    y_shunt = y_load + LOAD_ROW - SHUNT_LENGTH
    shunt_x = [snap(axis - (4 * LOAD_PITCH - 1.2) / 2 + k * LOAD_PITCH) for k in range(4)]
    for x in (shunt_x[0], shunt_x[3]):
        resistor(c, shunt, x, y_shunt, SHUNT_LENGTH, vcc, None)
    x_edge = axis + 23.0
    gate_y = []
    for x, mirror, net, rs_x in [(x_pmos, False, "outp", shunt_x[1]), (2 * axis - x_pmos, True, "outn", shunt_x[2])]:
        source = resistor(c, shunt, rs_x, y_shunt, SHUNT_LENGTH, vcc, None, bottom_free=True)
        gate_y.append(shunt_pmos(c, kit, x, y_pmos, mirror, out[net], source))
    (gp_x, gp_y), (gn_x, gn_y) = gate_y
    c.box("m4", gp_x - 0.4, gp_y + 0.1, gp_x + 0.4, y_pmos - 2.0)
    c.box("m4", gp_x - 0.4, y_pmos - 2.0, x_edge, y_pmos - 1.6)
    c.box("m4", gn_x - 0.4, gn_y - 0.17, x_edge, gn_y + 0.17)
    ports.append(("m4", "shp", x_edge - 1.0, y_pmos - 2.0, x_edge, y_pmos - 1.6))
    ports.append(("m4", "shn", x_edge - 1.0, gn_y - 0.17, x_edge, gn_y + 0.17))
    vcc.reach(x_left)
    vcc.reach(shunt_x[3] + LOAD_WIDTH + 0.3)
    ports.append(("m4", "vcc", x_left, vcc.y - 1.0, x_left + 2.0, vcc.y + 1.0))
    for bus in out.values():
        ports.append(("m4", bus.net, bus.x_max - 1.0, bus.y - bus.width / 2, bus.x_max, bus.y + bus.width / 2))

    # base resistors
    base = kit.pcell("rppd", w="10u", l="3.6u", b=0)
    rb1_x = x0 + 3.0
    rb2_x = x0 + 15.5
    for x in (rb1_x, rb2_x):
        c.place(base, x, y_rb)
        c.stack("m1", "m3", x + 2.0, y_rb + 3.73, x + 8.0, y_rb + 4.03)
        c.stack("m1", "m2", x + 0.5, y_rb - 0.43, x + 9.5, y_rb - 0.13)
    # both risers pass over the dummy column, which has no Metal3 of its own
    middle["rfb"].land("m3", rb1_x + 5.0, y_rb + 3.73, half=0.5)
    c.box("m3", columns[0] + 1.5, y_rb + 3.73, rb2_x + 2.0, y_rb + 4.03)
    middle["b2"].land("m3", columns[0] + 2.0, y_rb + 3.73, half=0.5)

    # capacitors, bottom plates joined as ground
    cap_vib = kit.pcell("cmim", w="58u", l="58u")
    cap_b2 = kit.pcell("cmim", w="43u", l="43u")
    cap_x = x0 + 66.0
    y_cap2 = y_cap + 47.4
    c.place(cap_vib, x0 + 4.0, y_cap)
    c.place(cap_b2, cap_x, y_cap)
    c.place(cap_b2, cap_x + 8.0, y_cap2)
    c.box("m5", x0 + 60.0, y_cap + 5.0, cap_x + 4.0, y_cap + 11.0)
    c.box("m5", cap_x + 34.0, y_cap + 43.0, cap_x + 40.0, y_cap2 + 1.0)

    # vib strap
    vib_x = x0 + 12.0
    top_plate(c, vib_x, y_cap + 57.92, 4.0, y_rb - 3.6, y_rb - 1.6)
    c.stack("m2", "m5", vib_x, y_rb - 3.6, vib_x + 4.0, y_rb - 1.6)
    c.box("m2", x_left, y_rb - 3.6, rb2_x + 9.5, y_rb - 0.13)
    ports.append(("m2", "vib", x_left, y_rb - 3.6, x_left + 1.0, y_rb - 1.6))

    # b2 top plates and riser
    riser_x = cap_x + 20.0
    island = (riser_x - 2.0, y_cap + 44.4, riser_x + 2.0, y_cap2 - 1.4)
    c.box("tm1", island[0], y_cap + 40.92, island[2], y_cap2 + 2.68)
    c.box("m5", *island)
    c.cuts("tv1", island[0] + 0.42, island[1] + 0.42, island[2] - 0.42, island[3] - 0.42, 0.42, 0.42)
    c.stack("m3", "m5", *island)
    middle["b2"].land("m3", riser_x, island[1] + 0.8, half=0.5)

    # ground
    c.box("m1", columns[3] - 5.35, ring_ip[3] - 0.5, columns[3] - 4.35, ring_quad[1] + 0.5)
    gnd_x = x0 + 40.0
    c.stack("m1", "m5", gnd_x, ring_ip[1], gnd_x + 6.0, ring_ip[1] + 0.5)
    c.box("m5", gnd_x, y_cap + 58.0, gnd_x + 6.0, ring_ip[1] + 0.5)
    ports.append(("m5", "gnd", gnd_x, y_cap + 60.0, gnd_x + 6.0, y_cap + 62.0))

    # ports
    for bus in [middle["e1"], middle["e2"], middle["rfb"], top["lo_p"], top["lo_n"]]:
        bus.reach(x_left)
        ports.append(("m4", bus.net, x_left, bus.y - bus.width / 2, x_left + 1.0, bus.y + bus.width / 2))
    for bus in [top["qe1"], top["qe2"]]:
        ports.append(("m4", bus.net, bus.x_max - 1.0, bus.y - bus.width / 2, bus.x_max, bus.y + bus.width / 2))

    buses = list(middle.values()) + list(bottom.values()) + list(top.values()) + list(out.values()) + [vcc]
    for bus in buses:
        bus.draw()
    return ports


def resistor(c, cell, x, y, length, vcc, bus, bottom_free=False):
    """rppd unit with its top end on vcc; with no bus it is a dummy, both ends on vcc, which LVS drops."""
    c.place(cell, x, y)
    top = (x + 0.3, y + length + 0.13, x + LOAD_WIDTH - 0.3, y + length + 0.43)
    c.stack("m1", "m4", *top)
    vcc.reach(x - 0.3)
    vcc.reach(x + LOAD_WIDTH + 0.3)
    bottom = (x + 0.3, y - 0.43, x + LOAD_WIDTH - 0.3, y - 0.13)
    if bottom_free:
        c.stack("m1", "m3", *bottom)
        return bottom
    if bus is None:
        c.stack("m1", "m2", *bottom)
        c.box("m2", x + 1.5, y - 0.43, x + 2.5, y + length + 0.43)
        return None
    c.stack("m1", "m4", *bottom)
    c.box("m5", x + 1.5, y - 0.43, x + 2.5, y - 0.13)
    c.cuts("v4", x + 1.5, y - 0.43, x + 2.5, y - 0.13, 0.19, 0.22)
    bus.land("m5", x + 2.0, y - 0.13, half=0.5)
    return None


def top_plate(c, x, plate_y, width, y1, y2):
    """TopMetal1 from a capacitor's top plate to a Metal5 island clear of its bottom plate."""
    c.box("tm1", x, plate_y - 2.0, x + width, y2)
    c.box("m5", x, y1, x + width, y2)
    c.cuts("tv1", x + 0.42, y1 + 0.42, x + width - 0.42, y2 - 0.42, 0.42, 0.42)


def shunt_pmos(c, kit, x, y, mirror, drain_bus, source_pad):
    """sg13_hv_pmos, w=200u l=0.5u ng=20, with its gate bar, straps and source-tied well."""
    device = kit.pcell("pmosHV", w="200u", l="0.5u", ng=PMOS_FINGERS)
    tap = kit.pcell("ntap1", w="17.9u", l="1u")
    sign = -1 if mirror else 1
    c.place(device, x, y, mirror_x=mirror)
    c.place(tap, x + sign * 17.9 if mirror else x, y + 11.2)

    def box(layer, x1, y1, x2, y2):
        c.box(layer, x + sign * x1, y + y1, x + sign * x2, y + y2)

    # own well, widened over the gate bar and the tap
    box("nwell", -0.62, -1.3, 18.52, 12.9)
    box("thickox", -0.62, -1.3, 18.52, 12.9)

    # gate bar
    for j in range(PMOS_FINGERS):
        gx = 0.34 + PMOS_PITCH * j
        box("poly", gx, -0.5, gx + 0.5, -0.18)
        box("cont", gx + 0.17, -0.76, gx + 0.33, -0.60)
    box("poly", 0.34, -0.86, 17.56, -0.5)
    box("m1", 0.3, -0.85, 17.6, -0.51)

    # source and well strap, drain strap
    for k in range(11):
        cx = 0.15 + 2 * PMOS_PITCH * k
        box("m1", cx - 0.145, 8.855, cx + 0.145, 9.145)
        box("v1", cx - 0.095, 8.905, cx + 0.095, 9.095)
    for k in range(10):
        cx = 1.03 + 2 * PMOS_PITCH * k
        box("m1", cx - 0.145, 0.855, cx + 0.145, 1.145)
        box("v1", cx - 0.095, 0.905, cx + 0.095, 1.095)
    box("m2", 0.0, 8.75, 17.9, 12.1)
    box("m2", 0.0, 0.75, 17.9, 1.25)
    tap_x1, tap_x2 = sorted((x + sign * 0.4, x + sign * 17.5))
    c.cuts("v1", tap_x1, y + 11.45, tap_x2, y + 11.95, 0.19, 0.22)

    # source riser
    sx1, sx2 = sorted((x + sign * 16.0, x + sign * 17.0))
    c.cuts("v2", sx1 + 0.06, y + 9.0, sx2 - 0.06, y + 12.0, 0.19, 0.22)
    c.box("m3", sx1, y + 8.8, sx2, source_pad[3])

    # drain stub
    dx1, dx2 = sorted((x + sign * 8.45, x + sign * 9.45))
    c.stack("m2", "m4", dx1, y + 0.75, dx2, y + 1.25)
    c.box("m5", dx1, y + 0.75, dx2, y + 1.25)
    c.cuts("v4", dx1 + 0.06, y + 0.75, dx2 - 0.06, y + 1.25, 0.19, 0.22)
    drain_bus.land("m5", (dx1 + dx2) / 2, y + 1.25, half=0.5)

    # The gate leaves at the right end of either device, so the two gate lines run to the right
    # edge without crossing.
    gx1, gx2 = sorted((x + sign * 16.4, x + sign * 17.4)) if not mirror else sorted((x + sign * 0.4, x + sign * 1.4))
    c.stack("m1", "m4", gx1, y - 0.85, gx2, y - 0.51)
    return (gx1 + gx2) / 2, y - 0.68


# offset loop, drawn in rows
# Every device pin rises on Metal3 into the channel above or below its row, where each net has one
# Metal4 bus. A net that lives in more than one place, or leaves the loop, gets a Metal3 riser in the
# field between the capacitors and the devices.
BUS_WIDTH = 0.5
BUS_PITCH = 1.2
RISER_PITCH = 1.2
PART_GAP = 1.2
FIELD_WIDTH = 52.0


class Loop:
    def __init__(self, canvas, kit, x_field):
        self.canvas = canvas
        self.kit = kit
        self.x_field = x_field
        self.buses = {}

    def bus(self, net, y, width=BUS_WIDTH, metal="m4"):
        bus = Bus(self.canvas, net, snap(y), width, metal)
        self.buses.setdefault(net, []).append(bus)
        return bus

    def risers(self, order, widths):
        """Draws one riser for each net in order (0.5 um wide unless widths says), joins its buses.

        Returns the x and the lower end of every riser."""
        c = self.canvas
        xs = {}
        ends = {}
        x = self.x_field
        for net in order:
            half = widths.get(net, 0.5) / 2
            x += half
            xs[net] = x
            ys = [bus.y for bus in self.buses[net]]
            ends[net] = min(ys)
            c.box("m3", x - half, min(ys) - 0.25, x + half, max(ys) + 0.25)
            for bus in self.buses[net]:
                bus.reach(x - half - 0.3)
                bus.reach(x + half + 0.3)
                c.cuts(bus.cut("m3"), x - half, bus.y - 0.25, x + half, bus.y + 0.25, 0.19, 0.22)
            x += half + RISER_PITCH - 0.5
        if x > self.x_field + FIELD_WIDTH - 1.0:
            raise ValueError(f"{len(order)} risers do not fit in the field")
        for buses in self.buses.values():
            for bus in buses:
                bus.draw()
        return xs, ends


class Mos:
    """sg13_hv MOS PCell with the sources strapped along the top, the drains along the bottom, a gate bar below."""

    def __init__(self, kind, w, l, ng, drain, gate, source):
        self.kind = kind
        self.w = w
        self.l = l
        self.ng = ng
        self.finger = snap(w / ng)
        self.pitch = l + 0.38
        self.nets = (drain, gate, source)
        margin = 0.62 if kind == "p" else 0.27
        self.x_low = -margin
        self.x_high = ng * self.pitch + 0.3 + margin
        self.y_low = -0.86
        self.y_high = self.finger + margin

    def pins(self):
        drain, gate, source = self.nets
        return [(source, 0.15, self.finger - 0.17, True),
                (drain, 0.15 + self.pitch, 0.17, True),
                (gate, 0.34 + self.l / 2, -0.68, False)]

    def draw(self, c, kit, x, y):
        cell = kit.pcell("pmosHV" if self.kind == "p" else "nmosHV", w=f"{self.w:g}u", l=f"{self.l:g}u", ng=self.ng)
        c.place(cell, x, y)
        top = y + self.finger - 0.17
        bottom = y + 0.17
        strips = [x + 0.15 + k * self.pitch for k in range(self.ng + 1)]
        for k, sx in enumerate(strips):
            sy = top if k % 2 == 0 else bottom
            c.box("m1", sx - 0.145, sy - 0.145, sx + 0.145, sy + 0.145)
            c.via("m1", sx, sy)
        sources = strips[0::2]
        drains = strips[1::2]
        c.box("m2", sources[0] - 0.25, top - 0.17, sources[-1] + 0.25, top + 0.17)
        c.box("m2", drains[0] - 0.25, bottom - 0.17, drains[-1] + 0.25, bottom + 0.17)
        c.via("m2", sources[0], top)
        c.via("m2", drains[0], bottom)

        # gate bar
        gates = [x + 0.34 + k * self.pitch for k in range(self.ng)]
        for gx in gates:
            c.box("poly", gx, y - 0.5, gx + self.l, y - 0.18)
            c.box("cont", gx + self.l / 2 - 0.08, y - 0.76, gx + self.l / 2 + 0.08, y - 0.60)
        c.box("poly", gates[0], y - 0.86, gates[-1] + self.l, y - 0.5)
        c.box("m1", gates[0], y - 0.85, gates[-1] + self.l, y - 0.51)
        xg = gates[0] + self.l / 2
        c.stack("m1", "m3", xg - 0.25, y - 0.85, xg + 0.25, y - 0.51)


class Resistors:
    """Resistors as straight segments side by side, joined by Metal2 jumpers below and above.

    Each entry is (kind, w, l, segments, end_a, end_b); order lists which entry each segment
    belongs to, left to right. With an even count both ends of a resistor are at the top."""

    def __init__(self, entries, order):
        self.entries = entries
        self.order = order
        self.xs = []
        x = 0.0
        for index in order:
            self.xs.append(x)
            x += entries[index][1] + PART_GAP
        self.x_low = -0.2
        self.x_high = x - PART_GAP + 0.2
        self.length = max(snap(e[2] / e[3]) for e in entries)
        # jumper levels, none shared where two jumpers would overlap
        self.jumpers = []
        for index, entry in enumerate(entries):
            positions = [k for k, i in enumerate(order) if i == index]
            for n in range(len(positions) - 1):
                self.jumpers.append((n % 2 == 1, positions[n], positions[n + 1]))
        self.levels = {}
        for upper in (False, True):
            taken = []
            for jumper in sorted((j for j in self.jumpers if j[0] == upper), key=lambda j: self.center(j[1])):
                x1, x2 = self.center(jumper[1]), self.center(jumper[2])
                level = 0
                while any(lv == level and a < x2 + 0.8 and x1 < b + 0.8 for lv, a, b in taken):
                    level += 1
                taken.append((level, x1, x2))
                self.levels[jumper] = level
        depth = 1 + max(self.levels.values(), default=0)
        self.y_low = -1.0 - 0.6 * depth
        self.y_high = self.length + 1.0 + 0.6 * depth

    def center(self, k):
        return self.xs[k] + self.entries[self.order[k]][1] / 2

    def segment_length(self, index):
        kind, w, l, segments, a, b = self.entries[index]
        return snap(l / segments)

    def ends(self):
        """(net, segment, at the top) for both ends of every resistor."""
        ends = []
        for index, (kind, w, l, segments, a, b) in enumerate(self.entries):
            positions = [k for k, i in enumerate(self.order) if i == index]
            ends.append((a, positions[0], True))
            ends.append((b, positions[-1], segments % 2 == 0))
        return ends

    def head(self, k, upper):
        return self.segment_length(self.order[k]) + 0.28 if upper else -0.28

    def pins(self):
        return [(net, self.center(k), self.head(k, upper), upper) for net, k, upper in self.ends()]

    def draw(self, c, kit, x, y):
        for k, index in enumerate(self.order):
            kind, w, l, segments, a, b = self.entries[index]
            length = self.segment_length(index)
            c.place(kit.pcell(kind, w=f"{w:g}u", l=f"{length:g}u", b=0), x + self.xs[k], y)

        # ends up to Metal3
        for net, k, upper in self.ends():
            w = self.entries[self.order[k]][1]
            cx = x + self.center(k)
            hy = y + self.head(k, upper)
            half = max(w / 2, 0.25)
            c.box("m1", cx - w / 2 + 0.02, hy - 0.15, cx + w / 2 - 0.02, hy + 0.15)
            c.cuts("v1", cx - w / 2 + 0.1, hy - 0.1, cx + w / 2 - 0.1, hy + 0.1, 0.19, 0.22)
            c.box("m2", cx - half, hy - 0.22, cx + half, hy + 0.22)
            c.cuts("v2", cx - w / 2 + 0.1, hy - 0.1, cx + w / 2 - 0.1, hy + 0.1, 0.19, 0.22)
            c.box("m3", cx - half, hy - 0.22, cx + half, hy + 0.22)

        # jumpers
        for jumper in self.jumpers:
            upper, k1, k2 = jumper
            head = y + self.head(k1, upper)
            sign = 1 if upper else -1
            level = head + sign * (0.8 + 0.6 * self.levels[jumper])
            x1, x2 = x + self.center(k1), x + self.center(k2)
            for sx in (x1, x2):
                c.box("m1", sx - 0.15, min(head, level) - 0.15, sx + 0.15, max(head, level) + 0.15)
                c.via("m1", sx, level)
            c.box("m2", x1 - 0.15, level - 0.15, x2 + 0.15, level + 0.15)


class Cap:
    """cap_cmim unit, top plate out through TopMetal1 to an island above, bottom plate through a tab below."""

    def __init__(self, size, top, bottom):
        self.size = size
        self.nets = (top, bottom)
        self.x_low = -0.6
        self.x_high = size + 0.6
        self.y_low = -3.8
        self.y_high = size + 4.4

    def pins(self):
        top, bottom = self.nets
        middle = self.size / 2
        return [(top, middle, self.size + 4.2, True), (bottom, middle, -3.6, False)]

    def draw(self, c, kit, x, y):
        s = self.size
        c.place(kit.pcell("cmim", w=f"{s:g}u", l=f"{s:g}u"), x, y)
        middle = x + s / 2
        island = (middle - 2.0, y + s + 1.4, middle + 2.0, y + s + 4.4)
        c.box("tm1", middle - 2.0, y + s - 3.0, middle + 2.0, island[3])
        c.cuts("tv1", island[0] + 0.42, island[1] + 0.42, island[2] - 0.42, island[3] - 0.42, 0.42, 0.42)
        c.stack("m3", "m5", *island)
        c.box("m5", middle - 2.0, y - 3.8, middle + 2.0, y)
        c.stack("m3", "m5", middle - 2.0, y - 3.8, middle + 2.0, y - 1.2)


class Row:
    """Parts left to right on one base line, with a channel of buses above and below."""

    def __init__(self, parts, tap=None, metal="m4"):
        self.parts = parts
        self.tap = tap
        self.metal = metal
        self.offsets = []
        x = 2.5 if tap else 0.0
        for part in parts:
            x -= part.x_low
            self.offsets.append(x)
            x += part.x_high + PART_GAP
        self.width = x - PART_GAP + (1.5 if tap else 0.0)
        self.y_low = min(p.y_low for p in parts)
        if tap:
            self.y_low = -3.6
        self.y_high = max(p.y_high for p in parts)
        self.pins = []
        for part, dx in zip(parts, self.offsets):
            for net, px, py, up in part.pins():
                self.pins.append((net, dx + px, py, up))
        if tap:
            self.pins.append(("vcc" if tap == "n" else "gnd", 0.9, -2.5, False))
        self.up = list(dict.fromkeys(net for net, px, py, up in self.pins if up))
        self.down = list(dict.fromkeys(net for net, px, py, up in self.pins if not up))
        self.check()

    def check(self):
        pins = sorted(self.pins, key=lambda p: p[1])
        for a, b in zip(pins, pins[1:]):
            if b[1] - a[1] < 0.7 and a[3] == b[3]:
                raise ValueError(f"stubs of {a[0]} and {b[0]} meet near x = {a[1]:.2f}")

    def below(self):
        return len(self.down) * BUS_PITCH + 0.6 - self.y_low

    def above(self):
        return len(self.up) * BUS_PITCH + 0.6 + self.y_high

    def draw(self, loop, x, y):
        c = loop.canvas
        for part, dx in zip(self.parts, self.offsets):
            part.draw(c, loop.kit, x + dx, y)
        if self.tap:
            self.draw_tap(c, loop.kit, x, y)
        buses = {}
        for k, net in enumerate(self.up):
            buses[(net, True)] = loop.bus(net, y + self.y_high + 0.6 + k * BUS_PITCH + BUS_WIDTH / 2, metal=self.metal)
        for k, net in enumerate(self.down):
            buses[(net, False)] = loop.bus(net, y + self.y_low - 0.6 - k * BUS_PITCH - BUS_WIDTH / 2, metal=self.metal)
        for net, px, py, up in self.pins:
            buses[(net, up)].land("m3", x + px, y + py + (-0.15 if up else 0.15))

    def draw_tap(self, c, kit, x, y):
        length = snap(self.width)
        cell = kit.pcell("ntap1" if self.tap == "n" else "ptap1", w=f"{length:g}u", l="1u")
        c.place(cell, x, y - 3.0)
        c.stack("m1", "m3", x + 0.4, y - 2.85, x + 1.4, y - 2.15)
        c.box("thickox", x - 1.0, y - 4.0, x + length + 1.0, y + self.y_high + 0.3)
        if self.tap == "n":
            c.box("nwell", x - 1.0, y - 4.0, x + length + 1.0, y + self.y_high + 0.3)


def npn_pairs(loop, x0, y0, patterns):
    """Stage-1 input array: two pairs of rows, each pair like the Gilbert input pair, in one grid."""
    c = loop.canvas
    kit = loop.kit
    columns = [x0 + 5.35 + i * NPN_PITCH for i in range(len(patterns[0][0]))]
    side = {"A": ("c1p", "sensep", "e1p"), "B": ("c1n", "sensen", "e1n")}
    y = y0
    for upper, lower in patterns:
        y_row2 = y + 5.8
        y_row1 = y_row2 + 10.0
        middle = {"e1p": loop.bus("e1p", y_row2 + 3.0, 1.0), "e1n": loop.bus("e1n", y_row2 + 4.6, 1.0),
                  "sensep": loop.bus("sensep", y_row2 + 6.0, 0.6), "sensen": loop.bus("sensen", y_row2 + 7.2, 0.6)}
        bottom = {"c1n": loop.bus("c1n", y_row2 - 2.5, 1.0), "c1p": loop.bus("c1p", y_row2 - 4.1, 1.0)}
        top = {"c1p": loop.bus("c1p", y_row1 + 3.0, 1.0), "c1n": loop.bus("c1n", y_row1 + 4.6, 1.0)}
        ring = (columns[0] - 5.35, y_row2 - 5.8, columns[-1] + 5.35, y_row1 + 5.8)
        mirrored_rows(c, kit, columns, [(y_row1, False, upper), (y_row2, True, lower)],
                      side, top, middle, bottom, ring)
        # ring to ground, level with the lower row where no bus runs
        c.stack("m1", "m4", ring[0], y_row2 - 0.25, ring[0] + 0.5, y_row2 + 0.25)
        loop.bus("gnd", y_row2, BUS_WIDTH).reach(ring[0] + 0.5)
        y = ring[3] + 0.4
    return y


def draw_offset_loop(canvas, kit, x_field, y_rows, x_caps, y_caps, x_small, y_small):
    """Draws offset_loop: devices right of the riser field at x_field, capacitors left of it.

    The Miller capacitors start at (x_caps, y_caps), the smaller ones at (x_small, y_small).

    Returns the loop, whose risers are drawn last."""

    # sizes, as in the cell (um)
    # A resistor is drawn as segments whose lengths add up to its own. Wide MOS are cut into fingers
    # of 10 um or less, so some finger counts here differ from the cell's ng, which LVS does not compare.
    buffer_n = (1.0, 2.0, 2.0, 1.0, 1.0)
    buffer_p = (2.0, 4.0, 4.0, 2.0, 2.0)
    buffer_l = 0.45
    re_w, re_l = 1.0, 387.0
    swe_w, swe_l, swe_ng = 32.0, 0.5, 4
    ref_w, ref_l = 10.0, 2.0
    rref_w, rref_l = 2.0, 193.0
    tail_w, tail_l = 10.0, 5.0  # each sink is two of these in series
    rtail_w, rtail_l = 1.0, 484.0
    rag_w, rag_l = 1.0, 388.0
    sink_w, sink_l, sink_ng = 78.0, 2.0, 8  # ng=6 in the cell
    rsink_w, rsink_l = 4.0, 49.3
    steer_n_w, steer_n_l = 10.0, 0.5
    load_w, load_l = 10.0, 5.0
    rload_w, rload_l = 1.0, 484.0
    rc_w, rc_l = 0.5, 1691.0
    cf_size = 36.5
    rsource_w, rsource_l = 4.0, 61.0
    source_w, source_l, source_ng = 40.0, 0.5, 4  # ng=2 in the cell
    steer_p_w, steer_p_l = 10.0, 0.45
    m2_w, m2_l, m2_ng = 320.0, 1.0, 16  # ng of each half of a side
    ml2_w, ml2_l, ml2_ng = 60.0, 0.6, 4  # ng of each half of a side
    rl2_w, rl2_l = 4.0, 5.0
    rz_w, rz_l = 4.0, 5.1
    miller_w = 129.1
    reset_w, reset_l = 2.0, 0.45
    cs_size = 31.5

    # The deck allows 5625 um2 a MIM, so each Miller capacitor is four units of half its side.
    # The capacitor buses are on Metal2, so that in the field they never meet the device buses.
    miller = {"A": Cap(miller_w / 2, "zp", "c1p"), "B": Cap(miller_w / 2, "zn", "c1n")}
    caps = [
        Row([miller[k] for k in "ABBA"], metal="m2"),
        Row([miller[k] for k in "BAAB"], metal="m2"),
    ]
    small_caps = [
        Row([Cap(cf_size, "c1p", "load_cm"), Cap(cf_size, "c1n", "load_cm")], metal="m2"),
        Row([Cap(cs_size, "shp", "vcc"), Cap(cs_size, "shn", "vcc")], metal="m2"),
    ]
    rows = [
        "npn",
        # buffers, tails, switches
        Row([Mos("n", buffer_n[0], buffer_l, 1, "acq_n", "acq", "gnd"),
             Mos("n", buffer_n[1], buffer_l, 1, "acq_d", "acq_n", "gnd"),
             Mos("n", buffer_n[2], buffer_l, 1, "acq_b", "acq_d", "gnd"),
             Mos("n", buffer_n[3], buffer_l, 1, "en_b", "en", "gnd"),
             Mos("n", buffer_n[4], buffer_l, 1, "en_d", "en_b", "gnd"),
             Mos("n", reset_w, reset_l, 1, "zp", "en_b", "c1p"),
             Mos("n", reset_w, reset_l, 1, "zn", "en_b", "c1n"),
             Mos("n", ref_w, ref_l, 1, "ib1", "ib1", "sref"),
             Mos("n", tail_w, tail_l, 1, "e1p", "ib1", "tail_mid_p"),
             Mos("n", tail_w, tail_l, 1, "tail_mid_p", "ib1", "stp"),
             Mos("n", tail_w, tail_l, 1, "tail_mid_n", "ib1", "stn"),
             Mos("n", tail_w, tail_l, 1, "e1n", "ib1", "tail_mid_n"),
             Mos("n", swe_w, swe_l, swe_ng, "e1p", "acq_d", "e1n"),
             Mos("n", steer_n_w, steer_n_l, 1, "e1p", "acq_d", "dtp"),
             Mos("n", steer_n_w, steer_n_l, 1, "vcc", "acq_b", "dtp"),
             Mos("n", steer_n_w, steer_n_l, 1, "vcc", "acq_b", "dtn"),
             Mos("n", steer_n_w, steer_n_l, 1, "e1n", "acq_d", "dtn")], tap="p"),
        # acquire sinks, stage 2 pair interdigitated in quarters
        Row([Mos("n", sink_w, sink_l, sink_ng, "dtp", "acq_gate", "satp"),
             Mos("n", sink_w, sink_l, sink_ng, "dtn", "acq_gate", "satn")]
            + [Mos("n", m2_w / 2, m2_l, m2_ng, "shp" if k == "A" else "shn", "c1p" if k == "A" else "c1n", "is2")
               for k in "ABBA"], tap="p"),
        # PMOS buffers, resets, loads, acquire loads, stage 2 loads interdigitated in halves
        Row([Mos("p", buffer_p[0], buffer_l, 1, "acq_n", "acq", "vcc"),
             Mos("p", buffer_p[1], buffer_l, 1, "acq_d", "acq_n", "vcc"),
             Mos("p", buffer_p[2], buffer_l, 1, "acq_b", "acq_d", "vcc"),
             Mos("p", buffer_p[3], buffer_l, 1, "en_b", "en", "vcc"),
             Mos("p", buffer_p[4], buffer_l, 1, "en_d", "en_b", "vcc"),
             Mos("p", reset_w, reset_l, 1, "zp", "en_d", "c1p"),
             Mos("p", reset_w, reset_l, 1, "zn", "en_d", "c1n"),
             Mos("p", load_w, load_l, 1, "c1p", "load_gate", "slp"),
             Mos("p", load_w, load_l, 1, "c1n", "load_gate", "sln"),
             Mos("p", source_w, source_l, source_ng, "dlp", "load_gate", "salp"),
             Mos("p", source_w, source_l, source_ng, "dln", "load_gate", "saln"),
             Mos("p", steer_p_w, steer_p_l, 1, "c1p", "acq_b", "dlp"),
             Mos("p", steer_p_w, steer_p_l, 1, "gnd", "acq_d", "dlp"),
             Mos("p", steer_p_w, steer_p_l, 1, "gnd", "acq_d", "dln"),
             Mos("p", steer_p_w, steer_p_l, 1, "c1n", "acq_b", "dln")]
            + [Mos("p", ml2_w / 2, ml2_l, ml2_ng, "shp" if k == "A" else "shn", "cm_ctl", "s2p" if k == "A" else "s2n")
               for k in "ABBA"], tap="n"),
        # short rppd in two segments each, then R_E, reference and isolation
        Row([Resistors([("rppd", rsink_w, rsink_l, 2, "satp", "gnd"), ("rppd", rsink_w, rsink_l, 2, "satn", "gnd"),
                        ("rppd", rsource_w, rsource_l, 2, "vcc", "salp"), ("rppd", rsource_w, rsource_l, 2, "vcc", "saln"),
                        ("rppd", rl2_w, rl2_l, 2, "vcc", "s2p"), ("rppd", rl2_w, rl2_l, 2, "vcc", "s2n"),
                        ("rppd", rz_w, rz_l, 2, "shp", "zp"), ("rppd", rz_w, rz_l, 2, "shn", "zn")],
                       [0, 0, 1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 7, 7]),
             Resistors([("rppd", re_w, re_l, 8, "e1p", "e1n"), ("rppd", rag_w, rag_l, 8, "ib1", "acq_gate"),
                        ("rppd", rref_w, rref_l, 4, "sref", "gnd")],
                       [0] * 8 + [1] * 8 + [2] * 4)]),
        # stage-1 tails and loads interleaved, then the collector pair interleaved
        Row([Resistors([("rppd", rtail_w, rtail_l, 8, "stp", "gnd"), ("rppd", rtail_w, rtail_l, 8, "stn", "gnd"),
                        ("rppd", rload_w, rload_l, 8, "vcc", "slp"), ("rppd", rload_w, rload_l, 8, "vcc", "sln")],
                       [0, 1, 2, 3, 3, 2, 1, 0] * 4),
             Resistors([("rhigh", rc_w, rc_l, 28, "c1p", "load_cm"), ("rhigh", rc_w, rc_l, 28, "c1n", "load_cm")],
                       [0, 1, 1, 0] * 14)]),
    ]

    loop = Loop(canvas, kit, x_field)
    x_rows = x_field + FIELD_WIDTH
    y = y_rows
    for row in rows:
        if row == "npn":
            y = npn_pairs(loop, x_rows, y + 1.0, [("DABBAABBAABBAABBAD", "DBAABBAABBAABBAABD"),
                                                  ("DBAABBAABBAABBAABD", "DABBAABBAABBAABBAD")]) + 1.0
            continue
        base = snap(y + row.below())
        row.draw(loop, x_rows, base)
        y = snap(base + row.above())
    for x, y, stack in [(x_caps, y_caps, caps), (x_small, y_small, small_caps)]:
        for row in stack:
            base = snap(y + row.below())
            row.draw(loop, x, base)
            y = snap(base + row.above())
    return loop


def draw_core(canvas, kit):
    """eucos_core: the Gilbert half at the lower left, the offset loop to its right, the Miller capacitors above it."""
    c = canvas
    gilbert = draw_gilbert(canvas, kit, 0.0, 0.0)
    ports = [p for p in gilbert if p[1] not in ("shp", "shn")]
    edge = {p[1]: p for p in gilbert}
    y_vcc = (edge["vcc"][3] + edge["vcc"][5]) / 2
    loop = draw_offset_loop(canvas, kit, 272.0, 6.0, 0.5, y_vcc + 4.0, 124.0, 6.0)

    # joins to the Gilbert half, along the bottom of the loop
    # The vcc bus of the Gilbert half ends over its shunt resistors, near x = 96.
    joins = {"shp": (edge["shp"][2], edge["shp"][3], edge["shp"][5], 119.0, 1.0, 0.5),
             "shn": (edge["shn"][2], edge["shn"][3], edge["shn"][5], 120.2, 2.0, 0.5),
             "vcc": (95.0, y_vcc - 1.0, y_vcc + 1.0, 121.4, 3.3, 1.0)}
    for net, (x1, y1, y2, x, y_join, width) in joins.items():
        half = width / 2
        c.box("m4", x1, y1, x + half, y2)
        c.box("m3", x - half, y_join - half, x + half, (y1 + y2) / 2 + 0.25)
        c.cuts("v3", x - half, (y1 + y2) / 2 - 0.17, x + half, (y1 + y2) / 2 + 0.17, 0.19, 0.22)
        loop.bus(net, y_join, width).reach(x - half)
        c.cuts("v3", x - half, y_join - half, x + half, y_join + half, 0.19, 0.22)
    # ground from the bottom plate of the lower b2 capacitor
    c.box("m5", 109.0, 4.4, 123.1, 5.4)
    c.stack("m4", "m5", 122.1, 4.4, 123.1, 5.4)
    loop.bus("gnd", 4.9, 1.0).reach(122.1)

    # Each port of the loop is labelled at the lower end of its riser. That keeps the sense lines
    # short, because they rise from the stage-1 array at the bottom of the loop.
    outside = ["sensep", "sensen", "acq", "en", "cm_ctl", "ib1", "is2", "c1p", "c1n", "e1p", "e1n", "load_cm", "load_gate"]
    order = list(outside)
    for net, buses in loop.buses.items():
        if net not in order and len(buses) > 1:
            order.append(net)
    xs, ends = loop.risers(order, {"vcc": 2.0, "gnd": 2.0})
    for net in outside:
        ports.append(("m3", net, xs[net] - 0.25, ends[net] - 0.25, xs[net] + 0.25, ends[net] + 0.25))
    return ports


def main():
    output = globals().get("output", "build/gds/eucos_core.gds")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    name = os.path.splitext(os.path.basename(output))[0]
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)

    if name == "gilbert":
        ports = draw_gilbert(canvas, kit, 0.0, 0.0)
    else:
        ports = draw_core(canvas, kit)
    for layer, net, x1, y1, x2, y2 in ports:
        canvas.label(layer, net, x1, y1, x2, y2)

    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)


main()
