"""karcv_ca core layout, drawn with plain klayout.db shapes."""
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "hvi": (75, 20),
    "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "poly_res": (66, 13),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16), "met4_pin": (71, 16),
}

GRID = 0.005

# finger row geometry
STRIP = 0.6          # source/drain strip between gates
ENDCAP = 0.13        # poly past the diffusion
BAR_GAP = 0.35       # diffusion to the gate bar
BAR = 0.45           # gate bar height
TAP_GAP = 1.0        # device diffusion to the body tap
TAP_W = 0.6
TRACK_PITCH = 0.7
TRACK_W = 0.32
STRAP_W = 0.32       # met1 strap from a strip to its track
SPINE_PITCH = 1.0
SPINE_W = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 3)



# MIM rules
CAPM_M3_ENCLOSURE = 0.14
CAPM_VIA3_ENCLOSURE = 0.15
# Bottom plates of different nets: Magic wants 1.34 from a capm to unrelated met3, on
# top of the 0.14 enclosure, and the KLayout deck 1.2 between plates.
MIM_GAP = 1.6
VIA2_SIZE = 0.2
VIA3_SIZE = 0.2
VIA_SPACE = 0.2

# Ci row
CI_SIDE = 11.03
CI_ORDER = "DABABBABAD"
CI_BOTTOMS = ["avss", "cira", "cirb", "cifa", "cifb", "cirb", "cira", "cirb", "cira", "avss"]
TAB = 2.0
# Magic counts met4 over met3 under a capm at 84 aF/um2 as if the top plate were not
# there, so the top plate is contacted through a small pad at the tab, not a full cover.
PAD = (2.0, 2.0)
RAIL = 2.0
BUS = 1.0

# CMFB capacitors
CC_SIDE = 7.6
CS_SIDE = 5.33
# ccp and ccn share one ctl plate, so only the capm spacing applies between them
CC_GAP = 1.0


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def rect(layout, cell, name, box):
    box = db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    cell.shapes(layer(layout, name)).insert(box)
    return box


def cut_array(layout, cell, cut, box, size, space):
    """Fill box with square cuts, centred; returns the number placed."""
    pitch = size + space
    columns = int((box.width() + space + 1e-6) // pitch)
    rows = int((box.height() + space + 1e-6) // pitch)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {cut} cut in {box}")
    left = snap(box.center().x - (columns * pitch - space) / 2)
    bottom = snap(box.center().y - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(layout, cell, cut, db.DBox(x, y, x + size, y + size))
    return columns * rows


def via2_stack(layout, cell, box):
    """met2 to met3 through a via2 array filling box, 0.1 of metal around the cuts."""
    rect(layout, cell, "met2", box)
    rect(layout, cell, "met3", box)
    cut_array(layout, cell, "via2", box.enlarged(-0.1, -0.1), VIA2_SIZE, VIA_SPACE)


def mim_unit(layout, cell, origin, side, top, bottom, pad=None, edges=("south",), offset=None):
    """One cap_mim_m3_1 of side x side; origin is the capm's lower-left corner.

    pad=None covers the capm with met4. pad=(width, depth) draws met4 pads of that size
    only, inside the capm against each of edges, starting offset from the capm's left
    side (centred when None). Returns {top: met4 pad (the first one), bottom: met3 plate}.
    """
    x, y = origin.x, origin.y
    capm = rect(layout, cell, "capm", db.DBox(x, y, x + side, y + side))
    plate = rect(layout, cell, "met3", capm.enlarged(CAPM_M3_ENCLOSURE, CAPM_M3_ENCLOSURE))
    inner = capm.enlarged(-CAPM_VIA3_ENCLOSURE, -CAPM_VIA3_ENCLOSURE)

    if pad is None:
        boxes = [capm]
    else:
        width, depth = pad
        left = x + (side - width) / 2 if offset is None else x + offset
        boxes = []
        for edge in edges:
            low, high = (y, y + depth) if edge == "south" else (y + side - depth, y + side)
            boxes.append(db.DBox(left, low, left + width, high))

    pads = []
    for box in boxes:
        pads.append(rect(layout, cell, "met4", box))
        cut_array(layout, cell, "via3", box.enlarged(-0.1, -0.1) & inner, VIA3_SIZE, VIA_SPACE)
    return {top: pads[0], bottom: plate}


def ci_array(layout, cell, origin):
    """The Ci row D A B A B B A B A D; origin is the lower-left corner of the first capm.

    A tops go down to the inp rail and A bottoms down to the cira bus; the B side is the
    same mirrored upwards. Returns met4 rails for inp and inn, and met3 tab ends at the
    row's lower (cira, cifa, avss) and upper (cirb, cifb) edges.
    """
    x0, y0 = origin.x, origin.y
    side = CI_SIDE
    pitch = side + MIM_GAP
    enclosure = CAPM_M3_ENCLOSURE

    # rail and channel levels, measured out from the capm edge
    rail_near = 1.0
    rail_far = rail_near + RAIL
    bus_near = rail_far + 1.0
    bus_far = bus_near + BUS
    avss_near = bus_far + 0.5
    avss_far = avss_near + BUS
    edge = avss_far + 1.5

    terminals = {}

    for index, kind in enumerate(CI_ORDER):
        x = x0 + index * pitch
        net_bottom = CI_BOTTOMS[index]
        net_top = {"A": "inp", "B": "inn", "D": "avss"}[kind]
        edges = {"A": ("south",), "B": ("north",), "D": ("south", "north")}[kind]
        mim_unit(layout, cell, db.DPoint(x, y0), side, net_top, net_bottom, PAD, edges, 1.0)

        # met4 tab on the left third, met3 tab on the right third
        top_left = x + 1.0
        bottom_left = x + side - 1.0 - TAB

        if kind == "D":
            # dummy: a tab each way to the avss lines, top plate tied to it on the way
            for sign in (-1, 1):
                base = y0 if sign < 0 else y0 + side
                near = base + sign * enclosure
                far = base + sign * avss_far
                tab = rect(layout, cell, "met3", db.DBox(bottom_left, min(near, far), bottom_left + TAB,
                                                          max(near, far)))
                tie = db.DBox(bottom_left, min(base + sign * 0.3, base + sign * 1.5), bottom_left + TAB,
                              max(base + sign * 0.3, base + sign * 1.5))
                rect(layout, cell, "met4", db.DBox(top_left, min(base, base + sign * 1.5),
                                                   bottom_left + TAB, max(base, base + sign * 1.5)))
                cut_array(layout, cell, "via3", tie.enlarged(-0.1, -0.1), VIA3_SIZE, VIA_SPACE)
                line = db.DBox(bottom_left, min(base + sign * avss_near, far), bottom_left + TAB,
                               max(base + sign * avss_near, far))
                via2_stack(layout, cell, line)
            if index == 0:
                end = rect(layout, cell, "met3", db.DBox(bottom_left, y0 - edge, bottom_left + TAB,
                                                          y0 - avss_far))
                terminals["avss"] = end
            continue

        sign = -1 if kind == "A" else 1
        base = y0 if sign < 0 else y0 + side

        def span(near, far):
            return min(base + sign * near, base + sign * far), max(base + sign * near, base + sign * far)

        low, high = span(0.0, rail_near + 0.5)
        rect(layout, cell, "met4", db.DBox(top_left, low, top_left + TAB, high))

        fixed = net_bottom in ("cifa", "cifb")
        first = net_bottom in ("cira", "cirb") and net_bottom not in terminals
        reach = edge if (fixed or first) else bus_far
        low, high = span(enclosure, reach)
        rect(layout, cell, "met3", db.DBox(bottom_left, low, bottom_left + TAB, high))
        if not fixed:
            low, high = span(bus_near, bus_far)
            via2_stack(layout, cell, db.DBox(bottom_left, low, bottom_left + TAB, high))
        if fixed or first:
            low, high = span(edge - 1.0, edge)
            terminals[net_bottom] = db.DBox(bottom_left, low, bottom_left + TAB, high)

    # Rails and buses of both sides span units 1 to 8 alike, so each side sees the same
    # fringe from the other side's plates.
    first_x = x0 + pitch + 1.0
    last_x = x0 + (len(CI_ORDER) - 2) * pitch + side - 1.0
    for net, sign in (("inp", -1), ("inn", 1)):
        base = y0 if sign < 0 else y0 + side
        low = min(base + sign * rail_near, base + sign * rail_far)
        high = max(base + sign * rail_near, base + sign * rail_far)
        terminals[net] = rect(layout, cell, "met4", db.DBox(first_x, low, last_x, high))

    # range buses on met2
    for net, sign in (("cira", -1), ("cirb", 1)):
        base = y0 if sign < 0 else y0 + side
        low = min(base + sign * bus_near, base + sign * bus_far)
        high = max(base + sign * bus_near, base + sign * bus_far)
        rect(layout, cell, "met2", db.DBox(first_x, low, last_x, high))

    # avss lines on met2 between the dummies
    last = x0 + (len(CI_ORDER) - 1) * pitch + side - 1.0 - TAB
    for sign in (-1, 1):
        base = y0 if sign < 0 else y0 + side
        low = min(base + sign * avss_near, base + sign * avss_far)
        high = max(base + sign * avss_near, base + sign * avss_far)
        rect(layout, cell, "met2", db.DBox(x0 + side - 1.0 - TAB, low, last + TAB, high))

    return terminals


def cmfb_caps(layout, cell, origin):
    """Cs Cc | Cc Cs, mirrored about the vertical line through origin, centred on origin.y.

    ccp and ccn sit on one shared ctl plate. Tops leave north and bottoms south through
    stubs outside the capm, which are returned: met4 for outp, outn, csop and cson, met3
    for ctl, csip and csin.
    """
    axis, middle = origin.x, origin.y
    enclosure = CAPM_M3_ENCLOSURE
    bottom = middle - CC_SIDE / 2 - enclosure - 2.0
    terminals = {}

    def stub(metal, box, north):
        low, high = (box.top, box.top + 1.0) if north else (box.bottom - 1.0, box.bottom)
        return rect(layout, cell, metal, db.DBox(box.left, low, box.right, high))

    for sign, out, cs_top, cs_bottom in ((-1, "outp", "csop", "csip"), (1, "outn", "cson", "csin")):
        near = axis + sign * CC_GAP / 2
        far = near + sign * CC_SIDE
        left = min(near, far)
        units = mim_unit(layout, cell, db.DPoint(left, middle - CC_SIDE / 2), CC_SIDE, out, "ctl",
                         PAD, ("north",))
        terminals[out] = stub("met4", units[out], True)

        start = far + sign * MIM_GAP
        left = min(start, start + sign * CS_SIDE)
        units = mim_unit(layout, cell, db.DPoint(left, middle - CS_SIDE / 2), CS_SIDE, cs_top, cs_bottom,
                         PAD, ("north",))
        terminals[cs_top] = stub("met4", units[cs_top], True)
        plate = units[cs_bottom]
        tab = rect(layout, cell, "met3", db.DBox(plate.center().x - TAB / 2, bottom,
                                                  plate.center().x + TAB / 2, plate.bottom))
        terminals[cs_bottom] = db.DBox(tab.left, tab.bottom, tab.right, tab.bottom + 1.0)

    # shared ctl plate, tab down on the axis
    half = CC_GAP / 2 + CC_SIDE + enclosure
    plate = rect(layout, cell, "met3", db.DBox(axis - half, middle - CC_SIDE / 2 - enclosure, axis + half,
                                               middle + CC_SIDE / 2 + enclosure))
    tab = rect(layout, cell, "met3", db.DBox(axis - TAB / 2, bottom, axis + TAB / 2, plate.bottom))
    terminals["ctl"] = db.DBox(tab.left, tab.bottom, tab.right, tab.bottom + 1.0)
    return terminals


def res_high_po(layout, cell, origin, nets=("ctl", "ctlg"), width=0.69, length=19.5):
    """Straight res_high_po along x; origin is the lower-left corner of the body.

    The body (poly_res, 66/13) runs exactly between the inner edges of the two end
    contacts, which is the l that Magic extracts. Returns met1 pads {nets[0]: left, nets[1]: right}.
    """
    x, y = origin.x, origin.y
    # Magic reads the head as xpc from 0.08 inside the body, and wants 2.16 of it
    head = 2.08
    contact = 2.0
    poly = rect(layout, cell, "poly", db.DBox(x - head, y, x + length + head, y + width))
    rect(layout, cell, "poly_res", db.DBox(x, y, x + length, y + width))
    rect(layout, cell, "npc", poly.enlarged(0.095, 0.095))
    rect(layout, cell, "psdm", poly.enlarged(0.11, 0.11))
    across = max(width + 0.4, 1.27)
    rect(layout, cell, "rpm", db.DBox(poly.left - 0.2, poly.center().y - across / 2, poly.right + 0.2,
                                      poly.center().y + across / 2))

    terminals = {}
    for net, inner, outer in ((nets[0], x, x - contact), (nets[1], x + length, x + length + contact)):
        low, high = min(inner, outer), max(inner, outer)
        middle = y + width / 2
        rect(layout, cell, "licon", db.DBox(low, middle - 0.095, high, middle + 0.095))
        li = rect(layout, cell, "li", db.DBox(low - 0.08, y, high + 0.08, y + width))
        count = 4
        pitch = 0.36
        start = (low + high) / 2 - (count * pitch - 0.19) / 2
        for index in range(count):
            left = start + index * pitch
            rect(layout, cell, "mcon", db.DBox(left, middle - 0.085, left + 0.17, middle + 0.085))
        terminals[net] = rect(layout, cell, "met1", db.DBox(li.left, y, li.right, y + width))
    return terminals


def substrate_tap(layout, cell, origin, length, net="avss"):
    """A p+ tap 0.5 high and length long along x, up to met1; origin is its lower-left corner."""
    x, y = origin.x, origin.y
    tap = rect(layout, cell, "tap", db.DBox(x, y, x + length, y + 0.5))
    rect(layout, cell, "psdm", tap.enlarged(0.125, 0.125))
    rect(layout, cell, "li", tap)
    count = int((length - 0.12 + 0.17) // 0.36)
    start = tap.center().x - (count * 0.36 - 0.19) / 2
    for index in range(count):
        left = start + index * 0.36
        rect(layout, cell, "licon", db.DBox(left, y + 0.165, left + 0.17, y + 0.335))
        rect(layout, cell, "mcon", db.DBox(left, y + 0.165, left + 0.17, y + 0.335))
    return {net: rect(layout, cell, "met1", tap)}



class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, name, x1, y1, x2, y2):
        rect(self.layout, self.top, name, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        self.top.shapes(self.index[layer + "_label"]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        """A column or array of square cuts centred in a box, at least margin inside it."""
        span_x = x2 - x1 - 2 * margin
        span_y = y2 - y1 - 2 * margin
        count_x = max(1, int((span_x + space) // (size + space)))
        count_y = max(1, int((span_y + space) // (size + space)))
        width_x = count_x * size + (count_x - 1) * space
        width_y = count_y * size + (count_y - 1) * space
        start_x = snap((x1 + x2 - width_x) / 2)
        start_y = snap((y1 + y2 - width_y) / 2)
        for i in range(count_x):
            for j in range(count_y):
                cx = start_x + i * (size + space)
                cy = start_y + j * (size + space)
                self.box(layer, cx, cy, cx + size, cy + size)

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def stack(self, x, y, top, bottom="met1"):
        """Via stack at one point between two metals (met1 to met4)."""
        order = ["met1", "met2", "met3", "met4"]
        low, high = order.index(bottom), order.index(top)
        for level in range(low, high):
            if level == 0:
                self.via1(x, y)
                self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
                self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            elif level == 1:
                self.via2(x, y)
            else:
                self.via3(x, y)

    def write(self, path):
        self.layout.write(path)


class Row:
    """One row of finger islands of one device kind, a body tap beside every island, gate bars
    below and straps up to the source/drain tracks above.

    An island is (w, l, strips, gates): len(strips) == len(gates) + 1, each a net name.
    """

    def __init__(self, kind, body, islands, name="", below=None):
        self.kind = kind
        self.body = body
        self.islands = islands
        self.name = name
        self.below = below

    def island_x(self, index, x0):
        x = x0 + TAP_W + TAP_GAP
        for w, l, strips, gates in self.islands[:index]:
            x += len(strips) * STRIP + len(gates) * l + 2 * TAP_GAP + TAP_W
        return x

    def size(self):
        width = TAP_W + sum(len(strips) * STRIP + len(gates) * l + 2 * TAP_GAP + TAP_W
                            for w, l, strips, gates in self.islands)
        height = max(w for w, l, strips, gates in self.islands)
        return width, height

    def sd_nets(self):
        nets = [self.body]
        for island in self.islands:
            for net in island[2]:
                if net not in nets:
                    nets.append(net)
        return nets

    def gate_nets(self):
        nets = []
        for island in self.islands:
            for net in island[3]:
                if net not in nets:
                    nets.append(net)
        return nets

    def tap(self, canvas, x, y0, height, pins):
        implant = "nsdm" if self.kind == "p" else "psdm"
        canvas.box("tap", x, y0, x + TAP_W, y0 + height)
        canvas.cuts("licon", x, y0, x + TAP_W, y0 + height, 0.17, 0.17, 0.13)
        canvas.box("li", x + 0.13, y0, x + TAP_W - 0.13, y0 + height)
        canvas.cuts("mcon", x + 0.13, y0 + 0.05, x + TAP_W - 0.13, y0 + height - 0.05, 0.17, 0.19, 0.0)
        canvas.box(implant, x - TAP_GAP / 2, y0 - 0.2, x + TAP_W + TAP_GAP / 2, y0 + height + 0.2)
        pins.append((x + TAP_W / 2, self.body, y0))

    def draw(self, canvas, x0, y0, sd_tracks, gate_tracks, spine, extra_gate_pins=()):
        """Diffusion bottom at y0. Tracks are y positions per net; spine is x per net."""
        implant = "psdm" if self.kind == "p" else "nsdm"
        width, height = self.size()
        sd_pins = []
        gate_pins = []

        x = x0
        self.tap(canvas, x, y0, height, sd_pins)
        x += TAP_W + TAP_GAP
        for w, l, strips, gates in self.islands:
            island_x = x
            gate_spans = []
            for k, net in enumerate(strips):
                canvas.box("diff", x, y0, x + STRIP, y0 + w)
                canvas.cuts("licon", x + 0.215, y0, x + 0.385, y0 + w, 0.17, 0.17, 0.06)
                canvas.box("li", x + 0.135, y0, x + 0.465, y0 + w)
                canvas.cuts("mcon", x + 0.215, y0, x + 0.385, y0 + w, 0.17, 0.19, 0.06)
                sd_pins.append((x + STRIP / 2, net, y0))
                x += STRIP
                if k < len(gates):
                    canvas.box("diff", x, y0, x + l, y0 + w)
                    canvas.box("poly", x, y0 - BAR_GAP, x + l, y0 + w + ENDCAP)
                    gate_spans.append((x, x + l, gates[k]))
                    x += l
            if l < 0.5:
                raise ValueError("gate shorter than 0.5 um")
            canvas.box(implant, island_x - TAP_GAP / 2, y0 - 0.2, x + TAP_GAP / 2, y0 + w + 0.2)
            if self.kind == "n":
                canvas.box("hvntm", island_x - 0.185, y0 - 0.185, x + 0.185, y0 + w + 0.185)

            # gate bars, one per run of equal gate nets
            run = []
            for span in gate_spans + [None]:
                if run and (span is None or span[2] != run[-1][2]):
                    by2 = y0 - BAR_GAP
                    by1 = by2 - BAR
                    canvas.box("poly", run[0][0], by1, run[-1][1], by2)
                    middle = run[len(run) // 2]
                    cx = (middle[0] + middle[1]) / 2
                    canvas.box("licon", cx - 0.085, by1 + 0.14, cx + 0.085, by1 + 0.31)
                    canvas.box("li", cx - 0.165, by1 + 0.06, cx + 0.165, by1 + 0.39)
                    canvas.box("mcon", cx - 0.085, by1 + 0.14, cx + 0.085, by1 + 0.31)
                    canvas.box("npc", cx - 0.2, by1 + 0.04, cx + 0.2, by1 + 0.41)
                    gate_pins.append((cx, run[0][2], by1 + 0.39))
                    run = []
                if span is not None:
                    run.append(span)

            x += TAP_GAP
            self.tap(canvas, x, y0, height, sd_pins)
            x += TAP_W + TAP_GAP
        top = y0 + height
        if self.kind == "p":
            canvas.box("nwell", x0 - 0.6, y0 - 0.6, x0 + width + 0.6, top + 0.6)
        canvas.box("hvi", x0 - 1.1, y0 - 1.1, x0 + width + 1.1, top + 1.1)

        # straps up to the source/drain tracks, down to the gate tracks
        for px, net, py in sd_pins:
            ty = sd_tracks[net]
            canvas.box("met1", px - STRAP_W / 2, py, px + STRAP_W / 2, ty + 0.16)
            canvas.via1(px, ty)
        for px, net, py in gate_pins:
            ty = gate_tracks[net]
            canvas.box("met1", px - STRAP_W / 2, ty - 0.16, px + STRAP_W / 2, py)
            canvas.via1(px, ty)
        wire_tracks(canvas, sd_tracks, sd_pins, spine)
        wire_tracks(canvas, gate_tracks, gate_pins + [(x, net, 0.0) for x, net in extra_gate_pins], spine)
        return width, top


def wire_tracks(canvas, tracks, pins, spine):
    """One met2 track per net from its spine column to its last strap; a net with no spine
    column stays local to its row, and a net with no strap is a shield as long as the channel."""
    extent = max(p[0] for p in pins)
    for net, ty in tracks.items():
        xs = [p[0] for p in pins if p[1] == net] or [extent]
        x_left = min(spine[net], min(xs)) if net in spine else min(xs)
        canvas.box("met2", x_left - 0.16, ty - TRACK_W / 2, max(xs) + 0.16, ty + TRACK_W / 2)
        if net in spine:
            canvas.via2(spine[net], ty)


def place_rows(canvas, rows, x0, y0, spine, row_gap=1.5):
    """Stack rows upwards from y0; returns the y span of each net's tracks and the top."""
    y = y0
    reach = {}
    widest = max(row.size()[0] for row in rows)
    for row in rows:
        gate_nets = row.gate_nets()
        band_y = y
        if row.below:
            height, band_nets, draw_band = row.below
            gate_nets = [net for net in band_nets if net not in gate_nets] + gate_nets
            y += height
        gate_nets = strap_order(gate_nets)
        sd_nets = strap_order(row.sd_nets())
        gate_tracks = {}
        ty = y + 0.5
        for net in gate_nets:
            gate_tracks[net] = ty
            ty += TRACK_PITCH
        diff_y = ty + 0.5 + BAR_GAP + BAR
        width, height = row.size()
        sd_tracks = {}
        ty = diff_y + height + 1.0
        for net in sd_nets:
            sd_tracks[net] = ty
            ty += TRACK_PITCH
        row_x = x0 + snap((widest - width) / 2)
        band_pins = []
        if row.below:
            band_pins = draw_band(canvas, row, row_x, band_y)
            for px, net, py in band_pins:
                canvas.box("met1", px - STRAP_W / 2, py, px + STRAP_W / 2, gate_tracks[net] + 0.16)
                canvas.via1(px, gate_tracks[net])
        row.draw(canvas, row_x, diff_y, sd_tracks, gate_tracks, spine, [(px, net) for px, net, py in band_pins])
        for net, track_y in list(sd_tracks.items()) + list(gate_tracks.items()):
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))
        y = ty + row_gap
    return reach, y


def draw_spine(canvas, spine, reach, ports, port_y):
    for net, x in spine.items():
        if net not in reach:
            continue
        low, high = reach[net]
        if net in ports:
            high = max(high, port_y)
        canvas.box("met3", x - SPINE_W / 2, low - 0.5, x + SPINE_W / 2, high + 0.5)
        if net in ports:
            canvas.box("met3_pin", x - SPINE_W / 2, high - 0.2, x + SPINE_W / 2, high + 0.2)
        canvas.label("met3", x, high, net)



def alternate(first, second, gate, count):
    """Strips and gates of count fingers that alternate between two nets, starting on first."""
    strips = [first]
    for k in range(count):
        strips.append(second if k % 2 == 0 else first)
    return strips, [gate] * count


def pair_row(order):
    """One row of the input pair: four 10-finger segments, a dummy finger at each end."""
    islands = []
    for side in order:
        drain, gate = ("da", "inp") if side == "A" else ("db", "inn")
        islands.append((100.0, 1.0, *alternate("tail", drain, gate, 10)))
    first, last = islands[0], islands[-1]
    islands[0] = (100.0, 1.0, ["tail"] + first[2], ["tail"] + first[3])
    islands[-1] = (100.0, 1.0, last[2] + ["tail"], last[3] + ["tail"])
    return Row("p", "tail", islands, "pair_" + "".join(order))


def stacked(unit_count, upper, lower, mid, top_gate, bottom_gate):
    """Series pair drawn finger by finger: upper |top_gate| mid |bottom_gate| lower |bottom_gate| mid ..."""
    strips = [upper]
    gates = []
    for k in range(unit_count):
        strips += [mid, lower, mid, upper]
        gates += [top_gate, bottom_gate, bottom_gate, top_gate]
    return strips, gates


def gate_line(canvas, row, row_x, band_y):
    """The load gate-line resistor under the bias row, its ctlg end below the load gates, so
    ctlg stays a short local net. A long ctlg picked up coupling from the outputs, which the
    load gates' gain turns into a Miller path around the CMFB sense capacitors."""
    loads_x = row.island_x(4, row_x)
    origin = db.DPoint(loads_x - 19.5 - 2.08 + 1.0, band_y + 3.0)
    resistor = res_high_po(canvas.layout, canvas.top, origin)
    tap = substrate_tap(canvas.layout, canvas.top, db.DPoint(origin.x - 6.0, band_y + 0.8), 27.58)
    canvas.label("met1", resistor["ctlg"].center().x, resistor["ctlg"].center().y, "ctlg")
    pins = []
    for net, box in (("ctl", resistor["ctl"]), ("ctlg", resistor["ctlg"])):
        pins.append((box.center().x, net, box.bottom))
    pins.append((tap["avss"].left + 1.0, "avss", tap["avss"].bottom))
    return pins


def core_rows():
    """Every device of spice/karcv_ca.spice with the schematic's finger width, so that the
    extracted fingers fall in the same model bins as the schematic's nf devices."""
    # tail and its cascode, 46 fingers of 10 um each, in islands of three stacked units
    tail_islands = [(10.0, 1.0, *stacked(units, "avdd", "tail", "tailc", "vbp", "vbt")) for units in (3,) * 7 + (2,)]
    replica_strips, replica_gates = stacked(1, "avdd", "tailr", "tailrc", "vbp", "vbt")
    replica_strips += ["tailrc", "tailr"]
    replica_gates += ["vbp", "vbt"]

    # folding sinks, 28 fingers of 2 um a side, two-finger islands in ABBA order over four rows
    folding = [(2.0, 8.0, ["avss", "fa" if side == "A" else "fb", "avss"], ["ib", "ib"]) for side in "ABBA" * 7]
    folding_rows = [Row("n", "avss", folding[k:k + 7], "folding") for k in range(0, 28, 7)]

    cascode_islands = []
    for drain, source in (("fa", "da"), ("fb", "db"), ("fb", "db"), ("fa", "da")):
        cascode_islands.append((100.0, 0.5, *alternate(source, drain, "avss", 10)))
    cascode_islands.append((95.335, 0.5, *alternate("dr", "foldr", "avss", 3)))
    loads = ["pa", "avdd", "pb", "avdd"] * 2
    return folding_rows + [
        Row("n", "avss", [
            (10.0, 2.0, *alternate("fa", "outn", "vcn", 4)),
            (10.0, 2.0, *alternate("fb", "outp", "vcn", 4)),
            (2.0, 8.0, ["ib", "avss", "vbp"], ["ib", "ib"]),
            (2.0, 8.0, ["vcp", "avss", "vbt"], ["ib", "ib"]),
            (2.0, 8.0, ["foldr", "avss", "foldr", "avss", "foldr"], ["ib"] * 4),
            (6.0, 2.0, ["foldr", "vref"], ["vcn"]),
            (0.8, 9.0, ["avss", "vcn"], ["vcn"]),
        ], "nmos_bias"),
        Row("n", "avss", [
            (1.0, 0.5, ["csop", "outp"], ["ph2"]),
            (1.0, 0.5, ["csip", "ctl", "csin"], ["ph2", "ph2"]),
            (1.0, 0.5, ["cson", "outn"], ["ph2"]),
            (1.0, 0.5, ["ctl", "vref"], ["rst"]),
            (2.0, 0.5, ["inp", "vicm", "inn"], ["rst", "rst"]),
            (2.0, 0.5, ["outp", "vocm", "outn"], ["rst", "rst"]),
            (2.0, 0.5, ["cira", "outn", "cira", "outn"], ["rngb"] * 3),
            (2.0, 0.5, ["cifa", "outn"], ["avdd"]),
            (2.0, 0.5, ["cifb", "outp"], ["avdd"]),
            (2.0, 0.5, ["cirb", "outp", "cirb", "outp"], ["rngb"] * 3),
            (2.0, 0.5, ["cira", "vocm", "cirb"], ["rng", "rng"]),
        ], "nmos_switches"),
        Row("p", "avdd", [
            (10.0, 1.0, ["vbp", "avdd", "vcn"], ["vbp", "vbp"]),
            (1.0, 3.7, ["avdd", "vbt"], ["vbt"]),
            (1.0, 3.3, ["avdd", "vcp"], ["vcp"]),
            (2.0, 2.0, ["avdd", "vref"], ["vref"]),
            (2.0, 2.0, loads, ["ctlg"] * 7),
            (2.0, 2.0, [{"pa": "pb", "pb": "pa"}.get(net, net) for net in loads], ["ctlg"] * 7),
            (10.0, 3.0, *alternate("pa", "outn", "vcp", 4)),
            (10.0, 3.0, *alternate("pb", "outp", "vcp", 4)),
            (10.965, 1.0, replica_strips, replica_gates),
        ], "pmos_bias", below=(6.0, ["ctl", "ctlg", "avss"], gate_line)),
        Row("p", "avdd", tail_islands, "tail"),
        Row("p", "avdd", cascode_islands, "input_cascodes"),
        pair_row("ABBA"),
        pair_row("BAAB"),
        Row("p", "tailr", [(95.335, 1.0, *alternate("tailr", "dr", "vicm", 6))], "replica_input"),
        Row("p", "avdd", [
            (7.0, 0.5, ["cira", "outn", "cira", "outn"], ["rng"] * 3),
            (7.0, 0.5, ["cifa", "outn"], ["avss"]),
            (2.0, 0.5, ["csop", "outp"], ["ph2b"]),
            (2.0, 0.5, ["csop", "vocm", "cson"], ["ph1b", "ph1b"]),
            (2.0, 0.5, ["csip", "vref", "csin"], ["ph1b", "ph1b"]),
            (2.0, 0.5, ["csip", "ctl", "csin"], ["ph2b", "ph2b"]),
            (2.0, 0.5, ["cson", "outn"], ["ph2b"]),
            (7.0, 0.5, ["cifb", "outp"], ["avss"]),
            (7.0, 0.5, ["cirb", "outp", "cirb", "outp"], ["rng"] * 3),
            (7.0, 0.5, ["cira", "vocm", "cirb"], ["rngb", "rngb"]),
            (2.0, 0.5, ["inp", "vicm", "inn"], ["rstb", "rstb"]),
            (2.0, 0.5, ["outp", "vocm", "outn"], ["rstb", "rstb"]),
            (2.0, 0.5, ["ctl", "vref"], ["rstb"]),
        ], "pmos_switches"),
    ]


PORTS = ["avdd", "avss", "ib", "inp", "inn", "outp", "outn", "vicm", "vocm",
         "rst", "rstb", "rng", "rngb", "ph1", "ph1b", "ph2", "ph2b"]

# Strap order, nearest the core first, for the spine and every channel. Each net of a
# mirrored pair sits between two quiet nets, with its twin beside the same kind of
# neighbours, so that no input picks up more of an output than the other input does. The
# first order put inn beside outp, which added 42 fF of feedback to one side only. The
# outputs keep away from the bias nets: with outp between ib and vbp, 170 fF put its carrier
# on the bias lines and the output common mode moved with dC. Each input is two straps from
# one output and four from the other, the same for both.
ORDER = ["outn", "avss", "inp", "vicm", "inn", "avdd", "outp", "vocm", "ib",
         "vbp", "cifa", "vcp", "cifb", "vcn", "cira", "vbt", "cirb", "vref",
         "da", "tailc", "db", "tailr", "fa", "tailrc", "fb", "dr", "pa", "foldr", "pb",
         "rng", "csop", "rngb", "cson", "ctl", "csip", "tail", "csin",
         "rst", "rstb", "ph2", "ph2b", "ph1b", "ph1"]


QUIET = {"vocm", "avss", "vicm", "avdd", "ib", "vbp", "vcp", "vcn", "vbt", "vref",
         "tailc", "tailr", "tailrc", "dr", "foldr", "rng", "rngb"}
SENSITIVE = ("inp", "inn", "outp", "outn")


def strap_order(nets):
    """Channel order after ORDER. A channel that carries an input or output also gets
    the quiet straps beside it in ORDER, drawn as shields, because in a short channel its
    next neighbour would otherwise be any signal that happens to be there."""
    nets = list(nets)
    for net in SENSITIVE:
        if net in nets:
            index = ORDER.index(net)
            for side in (index - 1, index + 1):
                if 0 <= side < len(ORDER) and ORDER[side] in QUIET and ORDER[side] not in nets:
                    nets.append(ORDER[side])
    return sorted(nets, key=lambda net: ORDER.index(net) if net in ORDER else len(ORDER))


def drop(canvas, box, metal, track_y, x=None, extend=0.0):
    """Strap a passive's terminal to its channel track: on its own metal out past the plates,
    down a via stack to met1, and along met1 to the track."""
    x = box.center().x if x is None else x
    up = track_y > box.center().y
    edge = box.top if up else box.bottom
    if extend:
        outer = edge + extend if up else edge - extend
        canvas.box(metal, box.left, edge, box.right, outer)
        edge = outer
    y = edge - 0.25 if up else edge + 0.25
    if metal != "met1":
        canvas.stack(x, y, metal)
    canvas.box("met1", x - STRAP_W / 2, min(y, track_y) - 0.16, x + STRAP_W / 2, max(y, track_y) + 0.16)
    canvas.via1(x, track_y)
    return x


def channel(base, nets):
    nets = strap_order(nets)
    return {net: base + 0.5 + k * TRACK_PITCH for k, net in enumerate(nets)}, base + len(nets) * TRACK_PITCH + 0.5


def passives(canvas, base, spine, reach):
    """Ci row, CMFB capacitors and gate-line resistor in one band above the rows, with a strap
    channel below and above it."""
    lower, band = channel(base, ["inp", "cira", "cifa", "avss", "ctl", "csip", "csin"])
    band += 3.0
    ci_origin = db.DPoint(4.0, band + 8.0)
    ci = ci_array(canvas.layout, canvas.top, ci_origin)
    pitch = CI_SIDE + MIM_GAP
    middle_gap = ci_origin.x + 4 * pitch + CI_SIDE + MIM_GAP / 2

    cmfb_x = ci_origin.x + len(CI_ORDER) * pitch + 22.0
    cmfb = cmfb_caps(canvas.layout, canvas.top, db.DPoint(cmfb_x, band + 8.0 + CI_SIDE / 2))
    band_top = ci_origin.y + CI_SIDE + 8.0
    upper, top = channel(band_top + 3.0, ["inn", "cirb", "cifb", "outp", "outn", "csop", "cson"])

    pins = []
    pins.append((drop(canvas, ci["inp"], "met4", lower["inp"], x=middle_gap), "inp"))
    pins.append((drop(canvas, ci["inn"], "met4", upper["inn"], x=middle_gap), "inn"))
    for net in ("cira", "cifa", "avss"):
        pins.append((drop(canvas, ci[net], "met3", lower[net]), net))
    for net in ("cirb", "cifb"):
        pins.append((drop(canvas, ci[net], "met3", upper[net]), net))
    for net in ("ctl", "csip", "csin"):
        pins.append((drop(canvas, cmfb[net], "met3", lower[net]), net))
    for net in ("outp", "outn", "csop", "cson"):
        pins.append((drop(canvas, cmfb[net], "met4", upper[net], extend=1.5), net))

    for tracks in (lower, upper):
        wire_tracks(canvas, tracks, [(x, net, 0.0) for x, net in pins], spine)
        for net, track_y in tracks.items():
            low, high = reach.get(net, (track_y, track_y))
            reach[net] = (min(low, track_y), max(high, track_y))
    return top


def core(path):
    canvas = Canvas("karcv_ca")
    spine = {net: -2.0 - k * SPINE_PITCH for k, net in enumerate(ORDER)}
    rows = core_rows()
    reach, rows_top = place_rows(canvas, rows, 0.0, 0.0, spine, row_gap=2.0)
    top = passives(canvas, rows_top + 1.0, spine, reach)
    # ph1 has no device in the core; its port stays for the block's pin order
    reach["ph1"] = (top - 2.0, top)
    draw_spine(canvas, spine, reach, ORDER, top)
    canvas.write(path)


if __name__ == "__main__":
    core(sys.argv[1])
