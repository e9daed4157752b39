"""Drawing primitives that the karcv layout scripts share: layers and rules, a rectangle
and cut helper, a finger row with its taps and strap tracks, a MIM unit, a res_high_po
body and a substrate tap. Plain klayout.db shapes, no PCells."""
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "hvi": (75, 20),
    "hvntm": (125, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "poly_res": (66, 13), "dnwell": (64, 18),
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


def alternate(first, second, gate, count):
    """Strips and gates of count fingers that alternate between two nets, starting on first."""
    strips = [first]
    for k in range(count):
        strips.append(second if k % 2 == 0 else first)
    return strips, [gate] * count


class Row:
    """One row of finger islands of one device kind, a body tap beside every island, gate bars
    below and straps up to the source/drain tracks above.

    An island is (w, l, strips, gates): len(strips) == len(gates) + 1, each a net name.
    """

    def __init__(self, kind, body, islands, name="", below=None, contacts="bar", both_ends=False):
        self.kind = kind
        self.body = body
        self.islands = islands
        self.name = name
        self.below = below
        self.contacts = contacts
        self.both_ends = both_ends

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
            for net in island[2] + (island[3] if self.both_ends else []):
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

    def gate_bar(self, canvas, run, by1, gate_pins):
        """Poly bar under a run of gates, contacted under the middle finger, or under every
        finger with a met1 bar along the contacts."""
        canvas.box("poly", run[0][0], by1, run[-1][1], by1 + BAR)
        middle = run[len(run) // 2]
        cx = (middle[0] + middle[1]) / 2
        gate_pins.append((cx, run[0][2], by1 + 0.39))
        if self.contacts == "bar":
            canvas.box("licon", cx - 0.085, by1 + 0.14, cx + 0.085, by1 + 0.31)
            canvas.box("li", cx - 0.165, by1 + 0.06, cx + 0.165, by1 + 0.39)
            canvas.box("mcon", cx - 0.085, by1 + 0.14, cx + 0.085, by1 + 0.31)
            canvas.box("npc", cx - 0.2, by1 + 0.04, cx + 0.2, by1 + 0.41)
            return
        for left, right, net in run:
            canvas.cuts("licon", left, by1 + 0.14, right, by1 + 0.31, 0.17, 0.17, 0.08)
            canvas.cuts("mcon", left, by1 + 0.14, right, by1 + 0.31, 0.17, 0.19, 0.08)
        reach = max(0.165, (run[0][1] - run[0][0]) / 2 - 0.005)
        first = (run[0][0] + run[0][1]) / 2 - reach
        last = (run[-1][0] + run[-1][1]) / 2 + reach
        canvas.box("li", first, by1 + 0.06, last, by1 + 0.39)
        canvas.box("met1", first, by1 + 0.06, last, by1 + 0.39)
        canvas.box("npc", first - 0.035, by1 + 0.04, last + 0.035, by1 + 0.41)

    def top_bar(self, canvas, run, by1, sd_pins):
        """Poly bar over a run of gates, each finger contacted and strapped up to its gate
        track in the channel above, so that the gate is fed from both ends."""
        canvas.box("poly", run[0][0], by1, run[-1][1], by1 + BAR)
        for left, right, net in run:
            cx = (left + right) / 2
            canvas.cuts("licon", left, by1 + 0.14, right, by1 + 0.31, 0.17, 0.17, 0.08)
            canvas.box("mcon", cx - 0.085, by1 + 0.14, cx + 0.085, by1 + 0.31)
            reach = max(0.165, (right - left) / 2 - 0.005)
            canvas.box("li", cx - reach, by1 + 0.06, cx + reach, by1 + 0.39)
            canvas.box("npc", cx - reach - 0.035, by1 + 0.04, cx + reach + 0.035, by1 + 0.41)
            sd_pins.append((cx, net, by1 + 0.06))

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
                    poly_top = y0 + w + (BAR_GAP + BAR if self.both_ends else ENDCAP)
                    canvas.box("poly", x, y0 - BAR_GAP, x + l, poly_top)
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
                    self.gate_bar(canvas, run, y0 - BAR_GAP - BAR, gate_pins)
                    if self.both_ends:
                        self.top_bar(canvas, run, y0 + w + BAR_GAP, sd_pins)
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
