import sys

import klayout.db as db

# SKY130 LAYERS
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Cut size, spacing, and the enclosure of the metal below and above, in nm.
CUTS = {
    "mcon": (170, 190, 0, 60, "li", "met1"),
    "via1": (150, 170, 85, 85, "met1", "met2"),
    "via2": (200, 200, 85, 85, "met2", "met3"),
    "via3": (200, 200, 90, 90, "met3", "met4"),
    "via4": (800, 800, 190, 310, "met4", "met5"),
}


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.flip = 1
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: layout.layer(*number) for name, number in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = y1 * self.flip, y2 * self.flip
        self.cell.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(x, y * self.flip)))

    def cuts(self, cut, x1, y1, x2, y2, metals=True):
        """An array of cuts centred in the box, with the metals on both sides covering it."""
        size, space, below, above, lower, upper = CUTS[cut]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        pitch = size + space
        columns = max(1, (x2 - x1 - size) // pitch + 1)
        rows = max(1, (y2 - y1 - size) // pitch + 1)
        x0 = (x1 + x2 - (columns - 1) * pitch - size) // 2
        y0 = (y1 + y2 - (rows - 1) * pitch - size) // 2
        x0, y0 = x0 - x0 % 5, y0 - y0 % 5
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.box(cut, x, y, x + size, y + size)
        if metals:
            left, right = x0, x0 + (columns - 1) * pitch + size
            bottom, top = y0, y0 + (rows - 1) * pitch + size
            self.box(lower, min(x1, left - below), min(y1, bottom - below), max(x2, right + below), max(y2, top + below))
            self.box(upper, min(x1, left - above), min(y1, bottom - above), max(x2, right + above), max(y2, top + above))

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Cuts from one metal up to another over the same box."""
        order = ["li", "met1", "met2", "met3", "met4", "met5"]
        names = ["mcon", "via1", "via2", "via3", "via4"]
        for step in range(order.index(lower), order.index(upper)):
            self.cuts(names[step], x1, y1, x2, y2)

    # DEVICES
    def nfet(self, x, y, width):
        """An nfet_01v8 of one finger and L = 0.15 um, gate vertical and centred on x, diffusion from y to y + width.

        The diffusion reaches 0.29 um past the gate, as ad and as in the schematic assume. Returns the
        boxes of the left and right source/drain met1 strips and of the met1 on the gate pad above."""
        half_gate, reach = 75, 365
        top = y + width
        self.box("diff", x - reach, y, x + reach, top)
        self.box("nsdm", x - reach - 125, y - 125, x + reach + 125, top + 125)
        self.box("poly", x - half_gate, y - 130, x + half_gate, top + 110)
        pad = (x - 165, top + 110, x + 165, top + 440)
        self.box("poly", *pad)
        contact = (pad[0] + 80, pad[1] + 80, pad[2] - 80, pad[3] - 80)
        self.box("licon", *contact)
        self.box("npc", pad[0] - 20, pad[1] - 20, pad[2] + 20, pad[3] + 20)
        self.box("li", pad[0], contact[1], pad[2], contact[3])
        self.box("mcon", *contact)
        gate_metal = (pad[0] + 20, contact[1] - 30, pad[2] - 20, contact[3] + 30)
        self.box("met1", *gate_metal)
        strips = []
        for side in (-1, 1):
            inner, outer = x + side * 135, x + side * 305
            left, right = min(inner, outer), max(inner, outer)
            count = (width - 130 - 170) // 340 + 1
            first = y + (width - (count - 1) * 340 - 170) // 2
            first -= first % 5
            for k in range(count):
                self.box("licon", left, first + k * 340, right, first + k * 340 + 170)
            self.box("li", left, first - 85, right, first + (count - 1) * 340 + 255)
            low, high = max(first - 85, y + 60), min(first + (count - 1) * 340 + 255, top - 60)
            count = (high - low - 170) // 360 + 1
            first = low + (high - low - (count - 1) * 360 - 170) // 2
            first += -first % 5
            for k in range(count):
                self.box("mcon", left, first + k * 360, right, first + k * 360 + 170)
            strip = (left - 30, y, right + 30, top)
            self.box("met1", *strip)
            strips.append(strip)
        return strips[0], strips[1], gate_metal

    def res_high_po(self, x, y, length):
        """A res_high_po of W = 0.35 um with its two contact heads, body from y to y + length, centred on x.

        Returns the met1 boxes of the lower and upper heads."""
        head, half = 2080, 175
        y1, y2 = y - head, y + length + head
        self.box("poly", x - half, y1, x + half, y2)
        self.box("polyres", x - half, y, x + half, y + length)
        self.box("psdm", x - half - 110, y1 - 110, x + half + 110, y2 + 110)
        self.box("npc", x - half - 95, y1 - 95, x + half + 95, y2 + 95)
        self.box("rpm", x - 635, y1 - 200, x + 635, y2 + 200)
        heads = []
        for lower, (start, end) in ((True, (y1, y)), (False, (y + length, y2))):
            if lower:
                self.box("licon", x - 95, start + 80, x + 95, end)
                self.box("li", x - half, start, x + half, end + 80)
                tops = [end - 15 - k * 360 for k in range(6)]
                metal = (x - 125, start + 30, x + 125, end + 55)
            else:
                self.box("licon", x - 95, start, x + 95, end - 80)
                self.box("li", x - half, start - 80, x + half, end)
                tops = [start + 15 + 170 + k * 360 for k in range(6)]
                metal = (x - 125, start - 55, x + 125, end - 30)
            for cut_top in tops:
                self.box("mcon", x - 85, cut_top - 170, x + 85, cut_top)
            self.box("met1", *metal)
            heads.append(metal)
        return heads

    def mim(self, x, y, side, strip=700):
        """A cap_mim_m3_1 capm with its lower-left corner at (x, y) on its met3 bottom plate.

        The plate runs on past the capm's lower edge by strip, for cuts down to met2 or up to met4."""
        self.box("capm", x, y, x + side, y + side)
        self.box("met3", x - 140, y - strip, x + side + 140, y + side + 140)

    def ptap(self, x1, y1, x2, y2, metal=True):
        """A substrate tap strip with li over it, and met1 unless told otherwise."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        horizontal = x2 - x1 > y2 - y1
        if horizontal:
            count = (x2 - x1 - 410) // 340 + 1
            cy = (y1 + y2) // 2 - 85
            for k in range(count):
                self.box("licon", x1 + 120 + k * 340, cy, x1 + 290 + k * 340, cy + 170)
        else:
            count = (y2 - y1 - 410) // 340 + 1
            cx = (x1 + x2) // 2 - 85
            for k in range(count):
                self.box("licon", cx, y1 + 120 + k * 340, cx + 170, y1 + 290 + k * 340)
        self.box("li", x1, y1, x2, y2)
        if metal:
            self.cuts("mcon", x1, y1, x2, y2)


# CAPACITOR ARRAY
# A and B are the units of Cs_p and Cs_n, D the dummies tied to vss. Top row first.
PATTERN = [
    "DDDDDD",
    "DBAABD",
    "DABBAD",
    "DBAABD",
    "DABBAD",
    "DDDDDD",
]
UNIT = 15640  # capm side: eight units match one 44.55 um square within 0.1 % at tt, perimeter included
PITCH = 18000
SIG_LANE = 3000  # met2 lane under each column, right of centre for p and left for n
CM_LANE = 4000  # met5 lane over each column, the same way round
GRID = 3 * PITCH  # half the width of the array

# HEIGHTS ABOVE THE ARRAY (the p side; the n side is mirrored)
BAND = (55000, 57000)  # met3 frame that ties the dummies to vss
SIG_SPINE = (58000, 59500)  # met2
CM_SPINE = (61000, 64000)  # met5
CM_STACK = 62500
VCM_RAIL = (66000, 67500)  # met3
R1_RUN = 68000  # met2 from S2S to R1
PORT_STACK = 68600
JOG = (69000, 69500)
DEVICE_BOTTOM = 71000
TAP_STRIP = (82000, 82500)
GATE_RAILS = [83000, 84500, 86000, 87500]  # g_s4, g_s2f, g_s2s, g_s3
GATE_PORT = 89000
RING = (91000, 91500)
EDGE_X = 70000

# SWITCHES
# x, width, (left net, right net), gate rail (None: S1's own gate port)
SWITCHES = {
    "s4": (-12000, 8000, ("vcm", "sig"), 0),
    "s1": (-6000, 10000, ("sig", "out"), None),
    "s3": (0, 8000, ("cm", "hold"), 3),
    "s2f": (6000, 10000, ("cm", "vcm"), 1),
    "s2s": (12000, 2000, ("vcm", "r1"), 2),
}
DROP = 1500  # each source/drain strip jogs this far out before it drops to the array
RAIL_NAMES = ["g_s4", "g_s2f", "g_s2s", "g_s3"]
BUS_X = [-59000, -60500, -62000, -63500]  # each rail's bus down the left side, inner one lowest
VCM_BUS = (-66500, -65000)

# R1 STRIPS
# Strip k sits at R1_X + k * 1000. A is R1_p, B is R1_n, each of two series segments.
R1_ORDER = "DABBAD"
R1_X = 60000
R1_LENGTH = 665
R1_BODY = -330
R1_REACH = {"p": 1700, "n": 2950}  # where each side's risers meet R1's heads
R1_RISERS = (R1_X + 1000, R1_X + 4000)  # cm and r1 of both sides, over R1_p's two strips


def unit_origin(row, column):
    """Lower-left corner of the capm of the unit in grid row (from the bottom) and column."""
    cx, cy = (column - 2.5) * PITCH, (row - 2.5) * PITCH
    return int(cx) - UNIT // 2, int(cy) - 7540


def draw_array(d):
    for index, line in enumerate(PATTERN):
        row = len(PATTERN) - 1 - index
        for column, kind in enumerate(line):
            cx, cy = int((column - 2.5) * PITCH), int((row - 2.5) * PITCH)
            x, y = unit_origin(row, column)
            d.mim(x, y, UNIT)
            strip = (y - 520, y - 320)

            # Top plates are contacted by a 1.6 um met4 bar rather than a full cover, because Magic
            # counts met4 over the capm as plate-to-plate capacitance beside the device: a full
            # cover added 21 fF to a 0.5 pF unit in a single-unit proof.
            if kind == "D":
                d.box("met4", cx - 800, strip[0] - 100, cx + 800, y + UNIT - 200)
                d.cuts("via3", cx - 600, y + 400, cx + 600, y + UNIT - 400, metals=False)
                d.cuts("via3", cx - 600, strip[0], cx + 600, strip[1], metals=False)
                tabs(d, row, column, cx, cy)
                continue
            sign = 1 if kind == "A" else -1
            lane = cx + sign * CM_LANE
            d.box("met4", lane - 800, y + 200, lane + 800, y + UNIT - 200)
            d.cuts("via3", lane - 600, y + 400, lane + 600, y + UNIT - 400, metals=False)
            d.cuts("via4", lane - 400, y + 2000, lane + 400, y + UNIT - 2000, metals=False)
            lane = cx + sign * SIG_LANE
            d.cuts("via2", lane - 400, strip[0], lane + 400, strip[1], metals=False)


def tabs(d, row, column, cx, cy):
    """met3 from a ring dummy's plate to the vss band, on each side that faces out."""
    half = 1500
    plate = (cx - UNIT // 2 - 140, cy - 8240, cx + UNIT // 2 + 140, cy + 8240)
    if row == len(PATTERN) - 1:
        d.box("met3", cx - half, plate[3] - 100, cx + half, BAND[0] + 100)
    if row == 0:
        d.box("met3", cx - half, plate[1] + 100, cx + half, -BAND[0] - 100)
    if column == 0:
        d.box("met3", plate[0] + 100, cy - half, -BAND[0] - 100, cy + half)
    if column == len(PATTERN[0]) - 1:
        d.box("met3", plate[2] - 100, cy - half, BAND[0] + 100, cy + half)


def draw_lanes(d):
    top, bottom = GRID, -GRID
    for column in range(6):
        cx = int((column - 2.5) * PITCH)
        d.box("met2", cx + SIG_LANE - 500, bottom, cx + SIG_LANE + 500, SIG_SPINE[1])
        d.box("met2", cx - SIG_LANE - 500, -SIG_SPINE[1], cx - SIG_LANE + 500, top)
        d.box("met5", cx + CM_LANE - 800, bottom, cx + CM_LANE + 800, CM_SPINE[1])
        d.box("met5", cx - CM_LANE - 800, -CM_SPINE[1], cx - CM_LANE + 800, top)
    sig_span = (-GRID + PITCH // 2 - SIG_LANE - 500, GRID - PITCH // 2 + SIG_LANE + 500)
    cm_span = (-GRID + PITCH // 2 - CM_LANE - 800, R1_X + 1800)
    for sign, side in ((1, "p"), (-1, "n")):
        d.flip = sign
        d.box("met2", sig_span[0], SIG_SPINE[0], sig_span[1], SIG_SPINE[1])
        d.box("met5", cm_span[0], CM_SPINE[0], cm_span[1], CM_SPINE[1])
        d.label("met2", f"sig_{side}", 0, sum(SIG_SPINE) // 2)
        d.label("met5", f"cm_{side}", 0, sum(CM_SPINE) // 2)
    d.flip = 1

    # vss band
    outer, inner = BAND[1], BAND[0]
    d.box("met3", -outer, inner, outer, outer)
    d.box("met3", -outer, -outer, outer, -inner)
    d.box("met3", -outer, -outer, -inner, outer)
    d.box("met3", inner, -outer, outer, outer)


def draw_side(d, side):
    """One side's switches, drops, rails and ports, drawn for p above the array and mirrored for n."""
    for x, width, nets, rail in SWITCHES.values():
        left, right, pad = d.nfet(x, DEVICE_BOTTOM, width)

        # gate up to its rail, or to a port for S1
        riser = (x - 200, pad[1], x + 200, GATE_PORT + 500 if rail is None else GATE_RAILS[rail] + 600)
        d.box("met1", *riser)
        if rail is None:
            d.stack("met1", "met3", x - 500, GATE_PORT - 500, x + 500, GATE_PORT + 500)
            d.box("met3", x - 500, GATE_PORT, x + 500, RING[1] + 1000)
            d.label("met3", f"g1_{side}", x, RING[1] + 500)
        else:
            d.cuts("via1", x - 200, GATE_RAILS[rail] - 200, x + 200, GATE_RAILS[rail] + 200, metals=False)

        # source and drain drops toward the array
        for strip, net, offset in ((left, nets[0], -DROP), (right, nets[1], DROP)):
            drop = x + offset
            d.box("met1", strip[0], JOG[0], strip[2], strip[1])
            d.box("met1", min(strip[0], drop - 500), JOG[0], max(strip[2], drop + 500), JOG[1])
            if net == "sig":
                d.box("met1", drop - 500, SIG_SPINE[0] + 100, drop + 500, JOG[1])
                d.cuts("via1", drop - 400, SIG_SPINE[0] + 200, drop + 400, SIG_SPINE[1] - 200, metals=False)
            elif net == "cm":
                d.box("met1", drop - 500, CM_STACK - 500, drop + 500, JOG[1])
                d.stack("met1", "met5", drop - 500, CM_STACK - 500, drop + 500, CM_STACK + 500)
            elif net == "vcm":
                middle = sum(VCM_RAIL) // 2
                d.box("met1", drop - 500, middle - 500, drop + 500, JOG[1])
                d.stack("met1", "met3", drop - 500, middle - 500, drop + 500, middle + 500)
            elif net in ("out", "hold"):
                d.box("met1", drop - 500, PORT_STACK - 400, drop + 500, JOG[1])
                d.stack("met1", "met3", drop - 500, PORT_STACK - 400, drop + 500, PORT_STACK + 400)
                d.box("met3", drop - 500, PORT_STACK - 400, drop + 500, RING[1] + 1000)
                d.label("met3", f"{net}_{side}", drop, RING[1] + 500)
            elif net == "r1":
                d.box("met1", drop - 500, R1_RUN - 400, drop + 500, JOG[1])
                d.cuts("via1", drop - 400, R1_RUN - 400, drop + 400, R1_RUN + 400)
                d.box("met2", drop - 400, R1_RUN - 400, R1_RISERS[1] + 400, R1_RUN + 400)
                d.box("met2", R1_RISERS[1] - 400, R1_RUN + 400, R1_RISERS[1] + 400, R1_REACH[side])
                d.label("met2", f"r1_{side}", R1_RISERS[1], R1_RUN)

    # gate rails, vcm rail and the li tap strip over the row
    for rail, y in enumerate(GATE_RAILS):
        end = max(x for x, _, _, used in SWITCHES.values() if used == rail)
        d.box("met2", BUS_X[rail] - 400, y - 400, end + 400, y + 400)
    end = max(x + (DROP if nets[1] == "vcm" else -DROP) for x, _, nets, _ in SWITCHES.values() if "vcm" in nets)
    d.box("met3", VCM_BUS[0], VCM_RAIL[0], end + 500, VCM_RAIL[1])
    reach = EDGE_X - (RING[1] - RING[0]) - 300
    d.ptap(-reach, TAP_STRIP[0], reach, TAP_STRIP[1], metal=False)
    for layer in ("tap", "li"):
        d.box(layer, -EDGE_X, TAP_STRIP[0], EDGE_X, TAP_STRIP[1])
    d.box("psdm", -EDGE_X, TAP_STRIP[0] - 125, EDGE_X, TAP_STRIP[1] + 125)

    # cm to the first R1 strip of this side
    column = R1_RISERS[0]
    d.stack("met2", "met5", column - 400, CM_STACK - 500, column + 400, CM_STACK + 500)
    d.box("met2", column - 400, R1_REACH[side], column + 400, CM_STACK)


def draw_shared(d):
    """Gate and vcm buses down the left side, joining both sides' rails, with their port labels."""
    for name, x, y in zip(RAIL_NAMES, BUS_X, GATE_RAILS):
        d.box("met2", x - 400, -y - 400, x + 400, y + 400)
        d.label("met2", name, x, 0)
    d.box("met3", VCM_BUS[0], -VCM_RAIL[1], VCM_BUS[1], VCM_RAIL[1])
    d.label("met3", "vcm", sum(VCM_BUS) // 2, 0)


def draw_r1(d):
    """R1 of both sides between dummy strips, with the joins between the two segments of each."""
    heads = [d.res_high_po(R1_X + 1000 * k, R1_BODY, R1_LENGTH) for k in range(len(R1_ORDER))]
    a = [k for k, kind in enumerate(R1_ORDER) if kind == "A"]
    b = [k for k, kind in enumerate(R1_ORDER) if kind == "B"]

    # lower heads of R1_p joined on met2, upper heads of R1_n on met1
    for k in a:
        x = R1_X + 1000 * k
        d.box("met1", x - 250, -2300, x + 250, -1700)
        d.cuts("via1", x - 200, -2250, x + 200, -1750, metals=False)
    d.box("met2", R1_X + 1000 * a[0] - 300, -2300, R1_X + 1000 * a[1] + 300, -1700)
    d.label("met2", "r1m_p", R1_X + 1000 * (a[0] + 1) + 500, -2000)
    d.box("met1", R1_X + 1000 * b[0] - 125, 1900, R1_X + 1000 * b[1] + 125, 2385)
    d.label("met1", "r1m_n", R1_X + 1000 * b[0] + 500, 2150)

    # R1_p runs up from its upper heads, R1_n down from its lower heads, jogged out under R1_p's strips
    # so that both sides' risers are the same
    for k in a:
        x = R1_X + 1000 * k
        d.box("met1", x - 250, 1700, x + 250, 2300)
        d.cuts("via1", x - 200, 1750, x + 200, 2250, metals=False)
    for k in b:
        x = R1_X + 1000 * k
        d.box("met1", x - 125, -2900, x + 125, -2300)
        d.box("met1", x - 250, -3500, x + 250, -2900)
        d.cuts("via1", x - 200, -3400, x + 200, -3000, metals=False)
        riser = R1_RISERS[0] if k == b[0] else R1_RISERS[1]
        d.box("met2", min(x, riser) - 400, -3500, max(x, riser) + 400, -2900)

    # dummies: the left one to the vss band, the right one to the ring
    for head in heads[0]:
        middle = (head[1] + head[3]) // 20 * 10
        d.box("met1", BAND[0] + 500, middle - 300, head[2], middle + 300)
        d.stack("met1", "met3", BAND[0] + 500, middle - 300, BAND[1] + 800, middle + 300)
    for head in heads[-1]:
        middle = (head[1] + head[3]) // 20 * 10
        d.box("met1", head[0], middle - 300, EDGE_X, middle + 300)


def draw_ring(d):
    """Substrate tap ring tied to vss, and the vss band's ties to it."""
    x, y = EDGE_X, RING[1]
    width = RING[1] - RING[0]
    d.ptap(-x, y - width, x, y)
    d.ptap(-x, -y, x, -y + width)
    for side in (-x, x - width):
        d.ptap(side, -y + width + 300, side + width, y - width - 300)
        for layer in ("tap", "li", "met1"):
            d.box(layer, side, -y, side + width, y)
        d.box("psdm", side - 125, -y - 125, side + width + 125, y + 125)
    d.label("met1", "vss", 0, y - width // 2)
    for sign in (1, -1):
        d.box("met3", BAND[0], sign * 30000 - 750, x, sign * 30000 + 750)
        d.stack("met1", "met3", x - width, sign * 30000 - 750, x, sign * 30000 + 750)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sampler")
    d = Drawing(layout, cell)
    draw_array(d)
    draw_lanes(d)
    for sign, side in ((1, "p"), (-1, "n")):
        d.flip = sign
        draw_side(d, side)
    d.flip = 1
    draw_shared(d)
    draw_r1(d)
    draw_ring(d)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sampler.gds")
